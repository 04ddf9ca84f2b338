import itertools
from dataclasses import dataclass, field

from .layout import primitives
from .place import (Column, PlacementError, Row, Spacing, candidates, euler_chains, fingers_of, lay_row)
from .route import Overflow, Terminal, Wiring, route_channel
from .rules import rule
from .template import Template, nm, up

SUPPLIES = ("VDD", "VSS")


@dataclass
class Shape:
    layer: str
    box: tuple           # x0, y0, x1, y1 in nm
    net: str = ""


@dataclass
class Layout:
    name: str
    width: int
    height: int
    template: Template
    ports: list
    directions: dict
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)    # (net, x, y)
    report: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1, net=""):
        self.shapes.append(Shape(layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), net))


def shifted(row, offset):
    if not offset:
        return row
    moved = Row(row.kind, row.half, row.chains, offset)
    moved.columns = [Column(c.x + offset, c.net, c.kind, c.w, c.l, c.device) for c in row.columns]
    moved.actives = [(x0 + offset, x1 + offset, w) for x0, x1, w in row.actives]
    return moved


class Builder:
    def __init__(self, subckt, ports, directions, height="double", limit=1000):
        self.cell = subckt
        self.ports = ports
        self.directions = directions
        self.template = Template(height)
        self.template.check()
        self.spacing = Spacing(self.template)
        self.wiring = Wiring(self.template)
        self.limit = limit
        self.first_x = self.template.keepout["activ"] + self.spacing.contact // 2 + self.spacing.enclosure
        self.column_step = 2 * self.spacing.sd_to_gate(nm(rule("Gat.a")))
        missing = set(subckt.ports) ^ set(ports)
        if missing:
            raise PlacementError(f"{subckt.name}: ports differ between netlist and port order: {sorted(missing)}")
        for device in subckt.devices:
            wanted = "VSS" if device.kind == "nmos" else "VDD"
            if device.bulk != wanted:
                raise PlacementError(f"{subckt.name}: {device.name} bulk must be {wanted}, not {device.bulk}")

    # SEARCH

    def caps(self):
        template = self.template
        widths = {"nmos": set(), "pmos": set()}
        for device in self.cell.devices:
            widths[device.kind].add(nm(device.w) // device.ng)
        n_caps = [template.wn_max] + sorted((w for w in widths["nmos"] if w < template.wn_max), reverse=True)
        p_caps = [template.wp_max] + sorted((w for w in widths["pmos"] if w < template.wp_max), reverse=True)
        pairs = [(n, p) for n in n_caps for p in p_caps]
        return sorted(set(pairs), key=lambda pair: (n_caps.index(pair[0]) + p_caps.index(pair[1]), -pair[0] - pair[1]))

    def build(self):
        failures = []
        seen = set()
        for caps in self.caps():
            try:
                fingers = {kind: [f for d in self.cell.devices if d.kind == kind for f in fingers_of(d, cap)]
                           for kind, cap in zip(("nmos", "pmos"), caps)}
            except PlacementError as error:
                failures.append(str(error))
                continue
            folded = tuple(tuple(f.w for f in fingers[kind]) for kind in ("nmos", "pmos"))
            if folded in seen:
                continue
            seen.add(folded)
            chains = {kind: [chain for width in sorted({f.w for f in group}, reverse=True)
                             for chain in euler_chains([f for f in group if f.w == width])]
                      for kind, group in fingers.items()}
            best = self.search(chains, failures)
            if best is not None:
                best["caps"] = caps
                return self.draw(best)
        detail = "; ".join(sorted(set(failures))[-6:])
        raise PlacementError(f"{self.cell.name}: no placement routes after {self.limit} tries for each folding: {detail}")

    def search(self, chains, failures):
        template = self.template
        pool = []
        for choice in candidates(chains["nmos"], chains["pmos"], template.height, self.limit * 4):
            base = []
            for half, (n_chains, p_chains) in enumerate(choice):
                pair = [Row("nmos", half, list(n_chains)), Row("pmos", half, list(p_chains))]
                for row in pair:
                    lay_row(row, self.spacing, self.first_x)
                base.append(pair)
            for offsets in self.offsets(base, self.column_step):
                rows = []
                for pair, (n_offset, p_offset) in zip(base, offsets):
                    for row, offset in zip(pair, (n_offset, p_offset)):
                        rows.append(shifted(row, offset))
                width = up(max(r.right for r in rows) + template.keepout["activ"], template.site)
                excess = self.excess(rows)
                pool.append((excess > 0, width, excess, len(pool), rows))
        pool.sort(key=lambda item: item[:4])
        best = None
        tried = 0
        for crowded, width, _, _, rows in pool[:self.limit]:
            if best is not None and (crowded, width) > (False, best["width"]):
                break
            tried += 1
            try:
                result = self.try_placement(rows)
            except Overflow as error:
                failures.append(str(error))
                continue
            if best is None or result["score"] < best["score"]:
                best = result
        if best is not None:
            best["tried"] = tried
        return best

    def excess(self, rows):
        """Nets over the tracks of the most crowded channel, estimated from terminal spans."""
        worst = 0
        for half in {r.half for r in rows}:
            pair = [r for r in rows if r.half == half]
            spans = {}
            for row in pair:
                for column in row.columns:
                    if column.kind == "sd" and column.net == row.rail:
                        continue
                    lo, hi = spans.get(column.net, (column.x, column.x))
                    spans[column.net] = (min(lo, column.x), max(hi, column.x))
            events = sorted([(lo, 1) for lo, hi in spans.values()] + [(hi + 1, -1) for lo, hi in spans.values()])
            density = peak = 0
            for _, change in events:
                density += change
                peak = max(peak, density)
            n_row = next(r for r in pair if r.kind == "nmos")
            p_row = next(r for r in pair if r.kind == "pmos")
            capacity = len(self.template.tracks(n_row.width, p_row.width)) + 2    # and a Metal2 track over each row
            worst = max(worst, peak - capacity)
        return worst

    def offsets(self, base, step, most=6):
        per_half = []
        for n_row, p_row in base:
            spread = abs(n_row.right - p_row.right) // step
            shifts = range(min(spread, most) + 1)
            if n_row.right >= p_row.right:
                per_half.append([(0, k * step) for k in shifts])
            else:
                per_half.append([(k * step, 0) for k in shifts])
        return itertools.product(*per_half)

    def try_placement(self, rows):
        template = self.template
        halves = sorted({r.half for r in rows})

        channels = {}
        for half in halves:
            n_row = next(r for r in rows if r.half == half and r.kind == "nmos")
            p_row = next(r for r in rows if r.half == half and r.kind == "pmos")
            gated = {c.net for row in (n_row, p_row) for c in row.columns if c.kind == "gate"}
            terminals = []
            for row, side in ((n_row, "n"), (p_row, "p")):
                for column in row.columns:
                    if column.kind == "gate":
                        terminals.append(Terminal(column.net, column.x, side, "poly"))
                    elif column.net != row.rail or column.net in gated:
                        # A gate tied to a supply reaches it through a stripe of that supply
                        if column.net in SUPPLIES and column.net != row.rail:
                            raise Overflow(half, [(column.net, column.x, column.x)])
                        terminals.append(Terminal(column.net, column.x, side, "metal2"))
            channels[half] = {"n": n_row, "p": p_row, "terminals": terminals, "row_tracks": {}, "gated": gated}

        crossings = self.crossings(channels) if len(halves) == 2 else {}
        for half, channel in channels.items():
            for net, x in crossings.items():
                channel["terminals"].append(Terminal(net, x, "p", "metal2"))

        pins = self.pin_channels(channels)
        width_right = max(r.right for r in rows) + template.keepout["activ"]
        used = rows_used = 0
        for half, channel in channels.items():
            tracks = template.tracks(channel["n"].width, channel["p"].width)
            route = None
            for choice in self.row_choices(channel, crossings):
                terminals, moved = channel["terminals"], {}
                for side, net in choice.items():
                    terminals, moved[side] = self.use_row_track(terminals, side, net, pins[half], crossings)
                try:
                    route = route_channel(half, terminals, pins[half], tracks, self.wiring, template)
                except Overflow as error:
                    failure = error
                    continue
                channel["row_tracks"] = {side: (choice[side], moved[side]) for side in choice}
                break
            if route is None:
                raise failure
            for segment in route.segments:
                if segment.x0 < template.keepout["metal1"]:
                    raise Overflow(half, [(segment.net, segment.x0, segment.x1)])
                width_right = max(width_right, segment.x1 + template.keepout["metal1"])
            channel["route"], channel["tracks"] = route, tracks
            used += route.used
            rows_used += len(channel["row_tracks"])
        for x in crossings.values():
            width_right = max(width_right, x + self.wiring.pad["metal2"] // 2 + template.keepout["metal2"])
        width = up(width_right, template.site)
        return {"score": (width, rows_used, used), "rows": rows, "channels": channels, "crossings": crossings, "width": width}

    # METAL2 TRACKS OVER THE ROWS

    def row_candidates(self, channel, side):
        counts = {}
        for t in channel["terminals"]:
            if t.side == side and t.layer == "metal2" and t.net not in SUPPLIES:
                counts[t.net] = counts.get(t.net, 0) + 1
        return sorted((net for net, count in counts.items() if count > 1), key=lambda net: (-counts[net], net))[:3]

    def row_choices(self, channel, crossings):
        """Nets that may leave the channel for a Metal2 track over their row, fewest first."""
        yield {}
        clearance = self.wiring.pad["metal2"] + self.wiring.space["metal2"]
        n_nets = self.row_candidates(channel, "n") if self.row_track_fits(channel["n"]) else []
        p_nets = []
        for net in self.row_candidates(channel, "p") if self.row_track_fits(channel["p"]) else []:
            xs = [t.x for t in channel["terminals"] if t.net == net and t.side == "p" and t.layer == "metal2"]
            # A track over a P row would cut the Metal2 crossings of the VDD rail
            if all(x < min(xs) - clearance or x > max(xs) + clearance for other, x in crossings.items() if other != net):
                p_nets.append(net)
        for net in n_nets:
            yield {"n": net}
        for net in p_nets:
            yield {"p": net}
        for n_net in n_nets:
            for p_net in p_nets:
                if n_net != p_net:
                    yield {"n": n_net, "p": p_net}

    def use_row_track(self, terminals, side, net, pins, crossings):
        """Moves the stripes of one net in a row onto a Metal2 track over it, keeping one link."""
        on_row = lambda t: t.net == net and t.side == side and t.layer == "metal2"
        moved = sorted(t.x for t in terminals if on_row(t))
        others = [t.x for t in terminals if t.net == net and not on_row(t)]
        kept = [t for t in terminals if not on_row(t)]
        if others or net in pins or net in crossings:
            lo, hi = (min(others), max(others)) if others else (moved[0], moved[0])
            link = min(moved, key=lambda x: (max(0, lo - x, x - hi), x))
            kept.append(Terminal(net, link, side, "metal2"))
        return kept, moved

    def row_track_fits(self, row):
        """The track keeps Mn.b to the cell edge or the middle rail, where a neighbour's Metal2 may lie."""
        if not any(c.kind == "sd" for c in row.columns):
            return False
        y, half = self.row_track_y(row), self.wiring.m2_width // 2
        keep = self.template.keepout["metal2"]
        if row.kind == "nmos":
            return y - half >= keep
        return y + half <= self.template.row - keep

    def row_track_y(self, row):
        """Local y of the Metal2 track, beyond every branch of the row by Mn.b."""
        offset = self.wiring.space["metal2"] + self.wiring.m2_width // 2
        edges = []
        for column in row.columns:
            if column.kind != "sd":
                continue
            via = self.via_y(row, column.w)
            # The shortest branch runs to the nearest track of the channel, and is the one lengthened most
            low, high = self.row_span(row, column.w)
            first = self.template.tracks(*((high - self.template.n_bottom, 0) if row.kind == "nmos"
                                           else (0, self.template.p_top - low)))
            nearest = first[0] if row.kind == "nmos" else first[-1]
            reach = self.wiring.stripe_reach + primitives.metal2_extension(abs(nearest - via))
            edges.append(via - reach if row.kind == "nmos" else via + reach)
        if row.kind == "nmos":
            return ((min(edges) - offset) // 5) * 5
        return -((-(max(edges) + offset)) // 5) * 5

    def crossings(self, channels):
        nets_by_channel = [{} for _ in channels]
        blockers = []
        own = {}
        for index, channel in enumerate(channels.values()):
            for t in channel["terminals"]:
                nets_by_channel[index].setdefault(t.net, []).append(t.x)
                if t.layer == "metal2":
                    own.setdefault(t.net, set()).add(t.x)
                if t.side == "p" and t.layer == "metal2":
                    blockers.append((t.x, t.net))
        wanted = sorted(set.intersection(*(set(n) for n in nets_by_channel)))
        if not wanted:
            return {}
        xs = sorted({x for nets in nets_by_channel for group in nets.values() for x in group})
        # Crossings stay on the contact grid of the rows, so that they meet the vias of
        # their own net either exactly or a whole column away.
        step = self.column_step
        keep = self.template.keepout["metal2"] + self.wiring.pad["metal2"] // 2
        pool = sorted({x for x in range(self.first_x, xs[-1] + 2 * step, step)} | set(xs))
        pool = [x for x in pool if x >= keep]
        clearance = self.wiring.pad["metal2"] + self.wiring.space["metal2"]
        chosen = {}
        for net in wanted:
            spans = [(min(n[net]), max(n[net])) for n in nets_by_channel]
            centre = sum(lo + hi for lo, hi in spans) // (2 * len(spans))
            best, best_cost = None, None
            for x in pool:
                cost = (sum(max(0, lo - x, x - hi) for lo, hi in spans), abs(x - centre))
                if best_cost is not None and cost >= best_cost:
                    continue
                if any(abs(bx - x) < clearance and (bnet != net or bx != x) for bx, bnet in blockers):
                    continue
                if any(abs(ox - x) < clearance and ox != x for ox in own.get(net, ())):
                    continue
                if any(abs(other - x) < clearance for other in chosen.values()):
                    continue
                best, best_cost = x, cost
            if best is None:
                raise Overflow("crossing", [(net, 0, 0)])
            chosen[net] = best
        return chosen

    def pin_channels(self, channels):
        pins = {half: set() for half in channels}
        for net in self.ports:
            if net in SUPPLIES:
                continue
            homes = [h for h, c in channels.items() if any(t.net == net for t in c["terminals"])]
            if not homes:
                raise PlacementError(f"{self.cell.name}: port {net} reaches no channel")
            pins[homes[0]].add(net)
        return pins

    # GEOMETRY

    def draw(self, placement):
        template = self.template
        width, height = placement["width"], template.cell_height
        layout = Layout(self.cell.name, width, height, template, list(self.ports), dict(self.directions))
        layout.report = {"tried": placement["tried"], "width_um": width / 1000,
                         "tracks_used": placement["score"][2], "row_tracks_used": placement["score"][1], "caps_um": [c / 1000 for c in placement["caps"]]}
        self.draw_frame(layout)
        for row in placement["rows"]:
            self.draw_row(layout, row, placement)
        for half, channel in placement["channels"].items():
            self.draw_channel(layout, half, channel, placement)
            self.draw_row_track(layout, half, channel)
        self.draw_crossings(layout, placement)
        return layout

    def to_global(self, half, y):
        return y if half == 0 else self.template.cell_height - y

    def draw_frame(self, layout):
        t = self.template
        w, h = layout.width, layout.height
        rails = [(0, "VSS"), (t.row, "VDD")] + ([(2 * t.row, "VSS")] if t.height == "double" else [])
        for y, net in rails:
            layout.add("metal1_drw", 0, y - t.rail // 2, w, y + t.rail // 2, net)
            layout.add("metal1_pin", 0, y - t.rail // 2, w, y + t.rail // 2, net)
            layout.labels.append((net, w // 2, y))
            primitives.rail_tie(layout, y, w, net, t.pitch_x)
        well = nm(rule("NW.e"))
        top = 2 * t.row - t.nwell if t.height == "double" else t.nwell_top_single
        layout.add("nwell_drw", -well, t.nwell, w + well, top)
        layout.add("psd_drw", 0, t.psd_bottom, w, t.psd_top)
        if t.height == "double":
            layout.add("psd_drw", 0, 2 * t.row - t.psd_top, w, 2 * t.row - t.psd_bottom)
        layout.add("prboundary", 0, 0, w, h)

    def row_span(self, row, w):
        t = self.template
        if row.kind == "nmos":
            return t.n_bottom, t.n_bottom + w
        return t.p_top - w, t.p_top

    def stripe_end(self, row, w):
        """Channel-side end of a diffusion stripe, local frame."""
        low, high = self.row_span(row, w)
        over = self.template.stripe_overhang
        return high + over if row.kind == "nmos" else low - over

    def via_y(self, row, w):
        end = self.stripe_end(row, w)
        inset = nm(rule("V1.c1")) + nm(rule("V1.a")) // 2
        return end - inset if row.kind == "nmos" else end + inset

    def draw_row(self, layout, row, placement):
        t = self.template
        gated = placement["channels"][row.half]["gated"]
        g = lambda y: self.to_global(row.half, y)
        for x0, x1, w in row.actives:
            low, high = self.row_span(row, w)
            primitives.diffusion(layout, x0, g(low), x1, g(high))
        rail_y = 0 if row.kind == "nmos" else t.row
        rail_edge = t.rail // 2 if row.kind == "nmos" else t.row - t.rail // 2
        cap = nm(rule("M1.c1"))
        for column in row.columns:
            low, high = self.row_span(row, column.w)
            if column.kind == "gate":
                end = nm(rule("Gat.c"))
                y0, y1 = (low - end, high) if row.kind == "nmos" else (low, high + end)
                primitives.gate(layout, column.x, column.l, g(y0), g(y1), column.net)
                continue
            if row.half:
                bottom, top = (t.cell_height - y for y in primitives.contact_column(layout, column.x, g(high), g(low)))
                bottom, top = min(bottom, top), max(bottom, top)
            else:
                bottom, top = primitives.contact_column(layout, column.x, low, high)
            if column.net == row.rail and column.net not in gated:
                y0, y1 = (rail_y, top + cap) if row.kind == "nmos" else (bottom - cap, rail_y)
                primitives.stripe(layout, column.x, g(y0), g(y1), column.net)
                continue
            # Stripes of signal nets reach toward the rail up to M1.b, which leaves room for the via
            end = self.stripe_end(row, column.w)
            gap = -t.rail // 2 if column.net == row.rail else t.stripe_rail_gap
            y0, y1 = (rail_edge + gap, max(end, top + cap)) if row.kind == "nmos" else (min(end, bottom - cap), rail_edge - gap)
            primitives.stripe(layout, column.x, g(y0), g(y1), column.net, t.trunk)

    def draw_channel(self, layout, half, channel, placement):
        t = self.template
        g = lambda y: self.to_global(half, y)
        rows = {"n": channel["n"], "p": channel["p"]}
        tracks = channel["tracks"]
        for segment in channel["route"].segments:
            y = tracks[segment.track]
            layout.add("metal1_drw", segment.x0, g(y - t.trunk // 2), segment.x1, g(y + t.trunk // 2), segment.net)
            if segment.pin:
                layout.add("metal1_pin", segment.x0, g(y - t.trunk // 2), segment.x1, g(y + t.trunk // 2), segment.net)
                middle = round(((segment.x0 + segment.x1) // 2) / t.pitch_x) * t.pitch_x
                layout.labels.append((segment.net, middle, g(y)))
            for terminal in segment.terminals:
                row = rows[terminal.side]
                column_w = self.column_width(row, terminal.x)
                if terminal.layer == "poly":
                    low, high = self.row_span(row, column_w)
                    l = self.column_length(row, terminal.x)
                    if terminal.side == "n":
                        y0, y1 = high, y + t.poly_pad // 2
                    else:
                        y0, y1 = y - t.poly_pad // 2, low
                    primitives.gate(layout, terminal.x, l, min(g(y0), g(y1)), max(g(y0), g(y1)), terminal.net)
                    primitives.poly_contact(layout, terminal.x, g(y), l, terminal.net)
                    continue
                primitives.via1(layout, terminal.x, g(y), terminal.net)
                column_w = self.stripe_width(row, terminal.x, terminal.net)
                if column_w is None:
                    continue
                y_via = self.via_y(row, column_w)
                primitives.via1(layout, terminal.x, g(y_via), terminal.net)
                primitives.metal2(layout, terminal.x, g(y_via), g(y), terminal.net)

    def column_width(self, row, x):
        return next((c.w for c in row.columns if c.x == x), None)

    def stripe_width(self, row, x, net):
        return next((c.w for c in row.columns if c.x == x and c.kind == "sd" and c.net == net), None)

    def column_length(self, row, x):
        return next(c.l for c in row.columns if c.x == x and c.kind == "gate")

    def draw_row_track(self, layout, half, channel):
        g = lambda y: self.to_global(half, y)
        width = self.wiring.m2_width
        for side, (net, xs) in channel["row_tracks"].items():
            row = channel[side]
            y = self.row_track_y(row)
            layout.add("metal2_drw", xs[0] - width // 2, g(y) - width // 2, xs[-1] + width // 2, g(y) + width // 2, net)
            for x in xs:
                y_via = self.via_y(row, self.stripe_width(row, x, net))
                primitives.via1(layout, x, g(y_via), net)
                primitives.metal2(layout, x, g(y_via), g(y), net, ("stripe", "open"))

    def draw_crossings(self, layout, placement):
        channels = placement["channels"]
        for net, x in placement["crossings"].items():
            ys = []
            for half, channel in channels.items():
                segment = next(s for s in channel["route"].segments
                               if s.net == net and any(t.x == x and t.side == "p" and t.layer == "metal2" for t in s.terminals))
                ys.append(self.to_global(half, channel["tracks"][segment.track]))
            primitives.metal2(layout, x, min(ys), max(ys), net, ("trunk", "trunk"))

