import itertools
from dataclasses import dataclass, field

from .layout import primitives
from .place import (RAILS, Half, PlacementError, Spacing, check_rows, euler_chains, fingers_of, group_splits,
                    interchangeable, bisections, inner_nets, narrowed, signature, slot_orders)
from .route import LEAST, TRACKED, Channel, Overflow, Stripe, Terminal, Wiring, open_columns, row_tracks
from .rules import grid, rule
from .template import Template, nm, up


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
    vias: set = field(default_factory=set)

    def add(self, layer, x0, y0, x1, y1, net=""):
        self.shapes.append(Shape(layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), net))


@dataclass(frozen=True)
class Variant:
    least: int = TRACKED   # diffusion columns of a net in one row that take a track, 0 for none
    sides: str = "n"       # rows that take tracks
    down: bool = False     # a crossing goes straight down to its own net first


# the first three route every cell that routed before the P tracks
VARIANTS = (Variant(), Variant(down=True), Variant(0), Variant(LEAST, "np"), Variant(LEAST, "np", True))


class Builder:
    def __init__(self, subckt, ports, directions, height="double", limit=200):
        self.cell = subckt
        self.ports = ports
        self.directions = directions
        self.template = Template(height)
        self.template.check()
        self.spacing = Spacing(self.template)
        self.wiring = Wiring(self.template)
        self.limit = limit
        self.variants = VARIANTS
        self.pairings = 6
        self.search = 8
        self.grouped = 48
        missing = set(subckt.ports) ^ set(ports)
        if missing:
            raise PlacementError(f"{subckt.name}: ports differ between netlist and port order: {sorted(missing)}")
        for device in subckt.devices:
            wanted = "VSS" if device.kind == "nmos" else "VDD"
            if device.bulk != wanted:
                raise PlacementError(f"{subckt.name}: {device.name} bulk must be {wanted}, not {device.bulk}")
        for device in subckt.devices:
            fingers_of(device, 10 ** 6)
        self.gated = {d.gate for d in subckt.devices}
        self.alias = interchangeable(subckt.devices, ports)

    # SEARCH

    def caps(self):
        """Finger width limits of the N and P rows, widest first: the row's limit, each device's
        width and its halves and thirds down to a contacted finger."""
        template = self.template
        least = template.tap
        widths = {"nmos": set(), "pmos": set()}
        for device in self.cell.devices:
            w = nm(device.w) // device.ng
            widths[device.kind] |= {w // k // 5 * 5 for k in (1, 2, 3) if w // k >= least}
        n_caps = [template.wn_max] + sorted((w for w in widths["nmos"] if w < template.wn_max), reverse=True)
        p_caps = [template.wp_max] + sorted((w for w in widths["pmos"] if w < template.wp_max), reverse=True)
        pairs = [(n, p) for n in n_caps for p in p_caps]
        return sorted(set(pairs), key=lambda pair: (n_caps.index(pair[0]) + p_caps.index(pair[1]), -pair[0], -pair[1]))

    def build(self):
        """The narrowest placement that an estimate of its channels expects to route, then a
        bounded search over the narrower ones.

        Every candidate is tried at the least width its slots need and at one site more. The
        estimate places each channel's wires once in each order of its constraint graph, with no
        pin landed and no dogleg, and counts the wires left outside their bounds (at offset 0, the
        best of the variants). Candidates are routed in width order among those it expects to
        route, and then at most search narrower ones follow, fewest misfits first. Where it
        expects none to route, every candidate is routed, fewest misfits first.
        """
        failures = []
        queue = self.queue(failures)
        site = self.template.site
        tries = sorted((up(right + self.spacing.first, site) + extra * site, extra, number)
                       for extra in (0, 1) for number, (right, _, _) in enumerate(queue))
        misfits = {}

        def misfit(item):
            if item not in misfits:
                misfits[item] = self.estimate(queue[item[2]][2], item[0])
            return misfits[item]

        tried, best = 0, None
        for item in tries:
            if misfit(item) == 0:
                tried += 1
                best = self.attempt(queue, *item, failures)
                if best is not None:
                    break
        if best is None:
            for item in sorted((item for item in tries if misfit(item) > 0), key=lambda item: (misfit(item), item)):
                tried += 1
                best = self.attempt(queue, *item, failures)
                if best is not None:
                    break
        if best is None:
            detail = "; ".join(dict.fromkeys(failures[-4:]))
            raise PlacementError(f"{self.cell.name}: no placement routes ({len(queue)} placements tried at two "
                                 f"widths): {detail}")
        first = tried
        narrower = sorted((item for item in tries if item[0] < best["width"] and misfit(item) > 0),
                          key=lambda item: (misfit(item), item))
        for item in narrower[:self.search]:
            if item[0] >= best["width"]:
                continue
            tried += 1
            found = self.attempt(queue, *item, failures)
            if found is not None:
                best = found
        best["tried"], best["first"] = tried, first
        return self.draw(best)

    def variants_for(self, slot_lists):
        """Track choices of a candidate: a single-height cell has no crossing to take down."""
        return [v for v in self.variants if not (v.down and len(slot_lists) == 1)]

    def estimate(self, slot_lists, width):
        """Least misfits of a candidate over the variants, at offset 0."""
        halves = [Half(i, slots).lay(self.spacing, 0) for i, slots in enumerate(slot_lists)]
        least = None
        for variant in self.variants_for(slot_lists):
            try:
                count = self.route(halves, width, variant, estimate=True)
            except Overflow:
                continue
            least = count if least is None else min(least, count)
        return 10 ** 6 if least is None else least

    def attempt(self, queue, width, extra, number, failures):
        right, caps, slot_lists = queue[number]
        result = self.fit(slot_lists, right, extra, failures)
        if result is not None:
            result["caps"] = caps
        return result

    def queue(self, failures):
        folds, seen = [], set()
        for caps in self.caps():
            try:
                fingers = {kind: [f for d in self.cell.devices if d.kind == kind for f in fingers_of(d, cap)]
                           for kind, cap in zip(("nmos", "pmos"), caps)}
            except PlacementError as error:
                failures.append(str(error))
                continue
            folded = tuple(sorted((f.device, f.w) for kind in fingers.values() for f in kind))
            if folded not in seen:
                seen.add(folded)
                folds.append((caps, fingers))
        groups = []
        for order, (caps, fingers) in enumerate(folds):
            whole = fingers["nmos"] + fingers["pmos"]
            if self.template.height == "single":
                thin = narrowed(whole, self.cell.devices)
                parts = [[thin], [whole]] if thin != whole else [[whole]]
                kinds = [False] * len(parts)
            else:
                parts, kinds = [], []
                grouped = group_splits(whole, self.cell.devices, self.ports, self.alias)
                cuts = bisections(euler_chains(fingers["nmos"]), euler_chains(fingers["pmos"]))
                found = {tuple((f.device, f.index) for f in halves[0]) for halves in cuts}
                for halves in bisections(None, None, grouped=grouped, cuts=cuts):
                    thin = [narrowed(half, self.cell.devices) for half in halves]
                    by_groups = tuple((f.device, f.index) for f in halves[0]) not in found
                    for split in ([thin, halves] if thin != halves else [halves]):
                        parts.append(split)
                        kinds.append(by_groups)
            for number, (halves, by_groups) in enumerate(zip(parts, kinds)):
                bound = max(max(sum(f.kind == kind for f in half) for kind in ("nmos", "pmos")) for half in halves)
                groups.append((bound, order, number, caps, halves, by_groups))
        groups.sort(key=lambda item: (item[1], item[0], item[2]))
        marks, known = set(), {}
        keep = 12 if self.template.height == "single" else 6
        # the splits by groups have a count of their own, so that they never crowd out the others
        queues, limits = {False: [], True: []}, {False: self.limit, True: self.grouped}

        def orders_of(half, bound, inner):
            # a mirrored split offers the same two halves again; inner follows from the folding, which the
            # fingers of the half name
            key = (tuple(sorted(half, key=lambda f: (f.device, f.index))), bound)
            if key not in known:
                known[key] = slot_orders([f for f in half if f.kind == "nmos"], [f for f in half if f.kind == "pmos"],
                                         keep=keep, alias=self.alias, least=bound, inner=inner)
            return known[key]

        for bound, _, _, caps, halves, by_groups in groups:
            inner = inner_nets([f for half in halves for f in half], self.ports)
            queue = queues[by_groups]
            if len(queue) >= limits[by_groups]:
                continue
            orders = [orders_of(half, bound, inner) for half in halves]
            # the best few pairings of the halves' orders, so that more foldings are tried
            picks = sorted(itertools.product(*(range(len(o)) for o in orders)), key=lambda pick: (sum(pick), pick))
            for pick in picks[:self.pairings] if len(halves) == 2 else picks:
                choice = [o[k] for o, k in zip(orders, pick)]
                mark = tuple(signature(slots, self.alias) for slots in choice)
                if mark in marks:
                    continue
                marks.add(mark)
                width = max(Half(i, slots).lay(self.spacing, 0).right for i, slots in enumerate(choice))
                queue.append((width, len(marks), (width, caps, list(choice))))
        # narrowest first, and at one width in the order they were made
        chosen = [entry for kind in (False, True) for entry in sorted(queues[kind])[:limits[kind]]]
        return [item for *_, item in sorted(chosen)]

    def fit(self, slot_lists, right, extra, failures):
        """A column offset at which every half routes and every pin lands, at the least width plus
        extra sites; right is the last diffusion column at offset 0."""
        template, spacing = self.template, self.spacing
        for slots in slot_lists:
            check_rows(slots)
        base = right + spacing.first
        width = up(base, template.site) + extra * template.site
        variants = self.variants_for(slot_lists)
        for offset in range(0, width - base + 1, 40):
            halves = [Half(i, slots).lay(spacing, offset) for i, slots in enumerate(slot_lists)]
            for variant in list(variants):
                try:
                    return self.route(halves, width, variant)
                except Overflow as error:
                    failures.append(str(error))
                    # a channel too dense for its wires stays so at any offset; pins and crossings move with it
                    if error.kind == "channel":
                        variants.remove(variant)
            if not variants:
                break
        return None

    # TERMINALS AND STRIPES OF A HALF

    def row_span(self, side, w):
        t = self.template
        return (t.n_bottom, t.n_bottom + w) if side == "n" else (t.p_top - w, t.p_top)

    def contact_range(self, side, w):
        low, high = self.row_span(side, w)
        part = self.template.contact_part(w)
        return (low, low + part) if side == "n" else (high - part, high)

    def stripe_end(self, side, w):
        """Channel-side end of a diffusion column's stripe, local frame."""
        reach = self.template.stripe_reach(w)
        return self.template.n_bottom + reach if side == "n" else self.template.p_top - reach

    def via_y(self, side, w):
        end = self.stripe_end(side, w)
        inset = self.wiring.stripe_reach
        return end - inset if side == "n" else end + inset

    def rail_end(self, side):
        t = self.template
        return t.rail // 2 + t.stripe_rail_gap if side == "n" else t.row - t.rail // 2 - t.stripe_rail_gap

    def channel_rails(self, halves):
        """Rail nets that must reach the channel: tied gates, and a rail on the other row's diffusion."""
        needed = {net for net in RAILS if net in self.gated}
        for half in halves:
            for side, rail in (("n", "VDD"), ("p", "VSS")):
                if rail in half.sd_nets(side):
                    needed.add(rail)
        return needed

    def half_tracks(self, half, channel_rails, least=TRACKED, sides="n"):
        """The Metal2 tracks over the rows of a half named in sides, N row first."""
        tracks = []
        for side in ("n", "p"):
            if side not in sides:
                continue
            columns = [(x, net) for x, net in zip(half.sds, half.sd_nets(side))
                       if net is not None and (net not in RAILS or net in channel_rails)]
            tracks += row_tracks(columns, self.wiring, self.rail_end(side), least, side)
        return tracks

    @staticmethod
    def shared(half, side, index, inner):
        """Whether a diffusion column is the inner node of a stack between its two fingers: no contact
        and no stripe."""
        return half.sd_nets(side)[index] in inner and len(half.neighbours(side, index)) == 2

    def half_terminals(self, half, channel_rails, tracks=(), elsewhere=(), inner=frozenset()):
        """Terminals and stripes of a half. The columns of a track's net join on the track, and
        the net keeps one terminal nearest its other terminals, if it has any, is needed
        elsewhere or has a track over the other row; other columns under a track take their via
        past the innermost track of the row."""
        wiring = self.wiring
        on_track = {(track.side, track.net): track for track in tracks}
        terminals, stripes = [], []
        for index, slot in enumerate(half.slots):
            x = half.gates[index]
            n, p = slot.n, slot.p
            if slot.straight:
                terminals.append(Terminal(n.gate, x, "np", "poly", self.row_span("n", n.w)[1], self.row_span("p", p.w)[0]))
                continue
            if n:
                terminals.append(Terminal(n.gate, x, "n", "poly", n_from=self.row_span("n", n.w)[1]))
            if p:
                terminals.append(Terminal(p.gate, x, "p", "poly", p_from=self.row_span("p", p.w)[0]))
        nets = {side: half.sd_nets(side) for side in ("n", "p")}
        rails = {"n": "VSS", "p": "VDD"}
        for index, x in enumerate(half.sds):
            ends = {}
            for side in ("n", "p"):
                net = nets[side][index]
                if net is None or self.shared(half, side, index, inner):
                    continue
                w = half.sd_width(side, index)
                end = self.stripe_end(side, w)
                rail_y = 0 if side == "n" else self.template.row
                if net == rails[side] and net not in channel_rails:
                    width = primitives.stripe_width(abs(end - rail_y), nm(rule("Cnt.a")))
                    stripes.append(Stripe(net, x, width // 2, side, end, rail_y, None))
                    continue
                step = 1 if side == "n" else -1
                via, lifted = self.via_y(side, w), ""
                joined = (side, net) in on_track
                over = [track.y for track in tracks if track.side == side and track.covers(x, wiring)]
                if joined:
                    via = on_track[(side, net)].y
                elif over:
                    innermost = max(over) if side == "n" else min(over)
                    via, lifted = innermost + step * wiring.track_clear, side
                if joined or over:
                    reach = via + step * wiring.stripe_reach
                    end = max(end, reach) if side == "n" else min(end, reach)
                if not joined:
                    ends[side] = (net, via, lifted)
                # A rail that also reaches the channel runs into its rail; a signal stops M1.b short
                rail_end = rail_y if net in RAILS else self.rail_end(side)
                width = primitives.stripe_width(abs(end - self.rail_end(side)), self.template.trunk)
                stripes.append(Stripe(net, x, width // 2, side, end, rail_end, via))
            if "n" in ends and "p" in ends and ends["n"][0] == ends["p"][0]:
                terminals.append(Terminal(ends["n"][0], x, "np", "metal2", ends["n"][1], ends["p"][1],
                                          lifted=ends["n"][2] + ends["p"][2]))
                continue
            for side, (net, y, lifted) in ends.items():
                if side == "n":
                    terminals.append(Terminal(net, x, "n", "metal2", n_from=y, lifted=lifted))
                else:
                    terminals.append(Terminal(net, x, "p", "metal2", p_from=y, lifted=lifted))

        # KEPT TERMINALS OF TRACKED NETS
        for track in tracks:
            opposite = "p" if track.side == "n" else "n"
            other = on_track.get((opposite, track.net))
            others = [t.x for t in terminals if t.net == track.net]
            if not (others or other or track.net in elsewhere or track.net in self.ports):
                continue
            xs = open_columns(track, tracks, wiring)
            if other is not None:
                # two tracks of one net meet on one straight line where they share an open column
                shared = [x for x in xs if x in open_columns(other, tracks, wiring)]
                met = [t.x for t in terminals if t.net == track.net and t.x in shared and t.layer == "metal2"
                       and t.side == opposite and other.y in (t.n_from, t.p_from)]
                xs = met[:1] or shared or xs
            middle = sum(others) // len(others) if others else sum(xs) // len(xs)
            x = min(xs, key=lambda x: (abs(x - middle), x))
            lifted = track.side if any(t.inward(track) for t in tracks) else ""
            own = {"n_from": track.y} if track.side == "n" else {"p_from": track.y}
            facing = next((t for t in terminals if t.net == track.net and t.x == x and t.layer == "metal2"
                           and t.side == opposite), None)
            if facing is not None:
                # the net's own column or track facing it: one straight Metal2 line, as for any facing pair
                terminals.remove(facing)
                ends = {"n_from": facing.n_from, "p_from": facing.p_from, **own}
                terminals.append(Terminal(track.net, x, "np", "metal2", lifted=facing.lifted + lifted, **ends))
            else:
                terminals.append(Terminal(track.net, x, track.side, "metal2", lifted=lifted, **own))
        terminals = self.trim_rails(terminals, channel_rails)
        return terminals, stripes

    def trim_rails(self, terminals, channel_rails):
        """A rail net reaches the channel through the one stripe nearest its gates."""
        kept = []
        for net in sorted(channel_rails):
            gates = [t.x for t in terminals if t.net == net and t.layer == "poly"]
            sds = [t for t in terminals if t.net == net and t.layer == "metal2"]
            if not gates or not sds:
                continue
            middle = sum(gates) // len(gates)
            kept.append(min(sds, key=lambda t: (abs(t.x - middle), t.x)))
        return [t for t in terminals if t.net not in channel_rails or t.layer == "poly"] + kept

    # ROUTING

    def route(self, halves, width, variant=Variant(), estimate=False):
        template, wiring = self.template, self.wiring
        channel_rails = self.channel_rails(halves)
        used = [{net for slot in half.slots for f in (slot.n, slot.p) if f for net in (f.gate, f.left, f.right)}
                for half in halves]
        rows = [self.half_tracks(half, channel_rails, variant.least, variant.sides) if variant.least else []
                for half in halves]
        inner = inner_nets([f for half in halves for slot in half.slots for f in (slot.n, slot.p) if f], self.ports)
        parts = [self.half_terminals(half, channel_rails, rows[i], set().union(*used[:i], *used[i + 1:]), inner)
                 for i, half in enumerate(halves)]
        # a rail used as a gate in a half with none of its diffusion comes over from the other half
        orphans = set()
        for index, (terminals, _) in enumerate(parts):
            for net in sorted(channel_rails):
                gates = any(t.net == net and t.layer == "poly" for t in terminals)
                if gates and not any(t.net == net and t.layer == "metal2" for t in terminals):
                    others = [stripe for i, (_, stripes) in enumerate(parts) if i != index for stripe in stripes]
                    if not any(stripe.net == net and stripe.via is not None for stripe in others):
                        raise Overflow(index, [(net, 0, 0)], "has no diffusion to reach the gates of")
                    orphans.add(net)
        for net in sorted(orphans):
            for index, (terminals, stripes) in enumerate(parts):
                if any(t.net == net for t in terminals):
                    continue
                # the half that lends its diffusion keeps one stripe of the rail for the crossing
                ends = [stripe for stripe in stripes if stripe.net == net and stripe.via is not None]
                stripe = min(ends, key=lambda stripe: (abs(2 * stripe.x - width), stripe.side, stripe.x))
                side = {"n_from": stripe.via} if stripe.side == "n" else {"p_from": stripe.via}
                lifted = stripe.side if any(track.side == stripe.side and track.net != net and track.covers(stripe.x, wiring)
                                            for track in rows[index]) else ""
                terminals.append(Terminal(net, stripe.x, stripe.side, "metal2", lifted=lifted, **side))
        crossings = self.crossings(halves, parts, width, rows, variant.down, orphans) if len(halves) == 2 else {}
        channels = self.channels(halves, parts, rows, crossings, estimate)
        right = width - template.keepout["metal1"]
        for channel in channels:
            for wire in channel.wires:
                if wire.x1 > right:
                    raise Overflow(channel.name, [(wire.net, wire.x0, wire.x1)], "runs past the cell edge with")
        if estimate:
            return sum(channel.misfits for channel in channels)
        for channel in channels:
            for landing in channel.landings.values():
                if landing.tab and landing.tab[2] > right:
                    raise Overflow(channel.name, [(landing.net, landing.tab[0], landing.tab[2])], "runs past the cell edge with")
        return {"halves": halves, "channels": channels, "crossings": crossings, "width": width, "inner": inner}

    def channels(self, halves, parts, rows, crossings, estimate=False):
        template, wiring = self.template, self.wiring
        parts = [(self.cross(terminals, crossings, track), stripes) for (terminals, stripes), track in zip(parts, rows)]
        pins = self.pin_homes([terminals for terminals, _ in parts])
        channels = []
        for half, (terminals, stripes) in zip(halves, parts):
            actives = {side: [(x0, x1, self.row_span(side, w)[1 if side == "n" else 0])
                              for x0, x1, w in half.actives(side, self.spacing)] for side in ("n", "p")}
            channel = Channel(half.index, wiring, stripes, actives, terminals, pins[half.index],
                              template.keepout["metal1"], template.pitch_x,
                              template.n_bottom + wiring.activ_clear, template.p_top - wiring.activ_clear,
                              rows[half.index])
            if estimate:
                channel.misfits = channel.estimate()
            else:
                channel.route()
            channels.append(channel)
        return channels

    def cross(self, terminals, crossings, tracks):
        """Terminals of a half with the rail crossings added. A crossing over a column that
        holds an N terminal of its own net, or over its N row track, goes straight down to it,
        and one over an open column of its P row track ends on the track."""
        terminals = list(terminals)
        on_track = {(track.side, track.net): track for track in tracks}
        for net, x in crossings.items():
            joined = on_track.get(("p", net))
            if joined is not None and x in open_columns(joined, tracks, self.wiring, railward=True):
                # the track's own terminal in the channel goes where nothing else of the net needs it
                kept = [t for t in terminals if t.net == net and t.layer == "metal2" and t.side == "p"
                        and t.p_from == joined.y]
                if net not in self.ports and not any(t.net == net and t not in kept for t in terminals):
                    terminals = [t for t in terminals if t not in kept]
                continue
            track = on_track.get(("n", net))
            # the net's own P stripe in the column needs a wire, so the crossing joins that wire
            above = any(t.net == net and t.x == x and t.layer == "metal2" and t.side in ("p", "np") for t in terminals)
            if track is not None and x in open_columns(track, tracks, self.wiring) and not above:
                kept = [t for t in terminals if t.net == net and t.layer == "metal2" and t.n_from == track.y]
                terminals = [t for t in terminals if t not in kept]
                terminals += [Terminal(net, t.x, "p", "metal2", p_from=t.p_from, lifted=t.lifted.replace("n", ""))
                              for t in kept if t.side == "np"]
                lifted = "n" if any(other.inward(track) for other in tracks) else ""
                terminals.append(Terminal(net, x, "n", "metal2", n_from=track.y, lifted=lifted))
            below = None if above else next((t for t in terminals if t.net == net and t.x == x and t.layer == "metal2"
                                             and t.side == "n"), None)
            if below is not None:
                terminals.remove(below)
                terminals.append(Terminal(net, x, "np", "metal2", below.n_from, self.template.row, crossing=True,
                                          lifted=below.lifted))
            else:
                terminals.append(Terminal(net, x, "p", "metal2", p_from=self.template.row, crossing=True))
        return terminals

    def pin_homes(self, terminal_lists):
        homes = {index: set() for index in range(len(terminal_lists))}
        for net in self.ports:
            if net in RAILS:
                continue
            found = [i for i, terminals in enumerate(terminal_lists) if any(t.net == net for t in terminals)]
            if not found:
                raise PlacementError(f"{self.cell.name}: port {net} reaches no channel")
            # the half with most of the net's diffusion, where an output is driven
            weight = lambda i: (sum(t.net == net and t.layer == "metal2" and not t.crossing for t in terminal_lists[i]),
                                sum(t.net == net for t in terminal_lists[i]), -i)
            homes[max(found, key=weight)].add(net)
        return homes

    def crossings(self, halves, parts, width, rows, down=False, rails=()):
        """x of the Metal2 that carries each net used in both halves over the VDD rail.

        The crossing is kept inside the net's spans and away from other nets' branches and P
        row tracks, and with down it goes first to a column of the net's own N terminal or row
        track, where it runs straight down, or to an open column of its P row track, where it
        ends on the track, away from input gates.
        """
        wiring = self.wiring
        terminal_lists = [terminals for terminals, _ in parts]
        nets = [{t.net for t in terminals} for terminals in terminal_lists]
        wanted = sorted((nets[0] & nets[1]) - set(RAILS)) + sorted(rails)
        if not wanted:
            return {}
        clearance = wiring.pad["metal2"] + wiring.space["metal2"]
        blockers = [(t.x, t.net) for terminals in terminal_lists for t in terminals
                    if t.layer == "metal2" and t.side in ("p", "np")]
        own, below, lows, joins = {}, {}, {}, {}
        # a crossing passes over the P row of both halves
        p_tracks = [track for track_list in rows for track in track_list if track.side == "p"]
        for terminals, track_list in zip(terminal_lists, rows):
            half_below = {}
            for t in terminals:
                if t.layer == "metal2":
                    own.setdefault(t.net, set()).add(t.x)
                if t.layer == "metal2" and t.side == "n":
                    half_below.setdefault(t.net, set()).add(t.x)
            for track in track_list:
                own.setdefault(track.net, set()).update(track.xs)
                if track.side == "n":
                    half_below.setdefault(track.net, set()).update(open_columns(track, track_list, wiring))
                else:
                    joins.setdefault(track.net, set()).update(open_columns(track, track_list, wiring, railward=True))
            # a straight crossing must keep clear of other nets' branches in its own half
            for net, xs in half_below.items():
                below.setdefault(net, set()).update(xs)
                others = [t.x for t in terminals if t.layer == "metal2" and t.side == "n" and t.net != net]
                for x in xs:
                    lows.setdefault((net, x), []).extend(others)
        edge = self.template.keepout["metal2"] + wiring.pad["metal2"] // 2
        pool = sorted({x for half in halves for x in half.gates + half.sds if edge <= x <= width - edge})
        chosen = {}
        # Input gates of one row need landings beside them, which a crossing there can block
        gates = [t.x for terminals in terminal_lists for t in terminals
                 if t.layer == "poly" and t.side != "np" and t.net in self.ports]
        for net in wanted:
            spans = [(min(t.x for t in ts if t.net == net), max(t.x for t in ts if t.net == net)) for ts in terminal_lists]
            centre = sum(lo + hi for lo, hi in spans) // (2 * len(spans))
            best, best_cost = None, None
            for x in pool:
                straight = x in below.get(net, ()) or x in joins.get(net, ())
                crowd = sum(abs(g - x) < clearance + wiring.pad["poly"] for g in gates)
                # another net's branch from the N row beside a crossing must pass under it
                under = sum(abs(t.x - x) < clearance for ts in terminal_lists for t in ts
                            if t.side == "n" and t.layer == "metal2" and t.net != net)
                span = sum(max(0, lo - x, x - hi) for lo, hi in spans)
                cost = ((not straight, crowd, span, under) if down else (span, under, not straight, crowd)) + \
                    (x not in own.get(net, ()), abs(x - centre), x)
                if best_cost is not None and cost >= best_cost:
                    continue
                if any(abs(bx - x) < clearance and (bnet != net or bx != x) for bx, bnet in blockers):
                    continue
                if any(track.net != net and track.covers(x, wiring) for track in p_tracks):
                    continue
                if any(abs(ox - x) < clearance and ox != x for ox in own.get(net, ()) if not straight):
                    continue
                if straight and any(abs(lx - x) < clearance for lx in lows.get((net, x), ())):
                    continue    # a straight line would run beside another net's branch
                if any(abs(other - x) < clearance for other in chosen.values()):
                    continue
                best, best_cost = x, cost
            if best is None:
                raise Overflow("crossing", [(net, 0, 0)], "has no place for the rail crossing of")
            chosen[net] = best
        return chosen

    # GEOMETRY

    def draw(self, placement):
        template = self.template
        width, height = placement["width"], template.cell_height
        layout = Layout(self.cell.name, width, height, template, list(self.ports), dict(self.directions))
        layout.report = {
            "tried": placement["tried"], "first_routed": placement["first"], "width_um": width / 1000,
            "offset_um": placement["halves"][0].offset / 1000,
            "wires": sum(len(c.wires) for c in placement["channels"]),
            "caps_um": [c / 1000 for c in placement["caps"]],
            "row_tracks": {side: [track.net for channel in placement["channels"] for track in channel.row_tracks
                                  if track.side == side] for side in ("n", "p")},
            "crossings_um": {net: x / 1000 for net, x in sorted(placement["crossings"].items())},
            "folded": self.folds(placement),
        }
        self.draw_frame(layout)
        for half, channel in zip(placement["halves"], placement["channels"]):
            self.draw_half(layout, half, channel, placement.get("inner", frozenset()))
        self.draw_crossings(layout, placement)
        return layout

    def folds(self, placement):
        """Every device drawn in more fingers than its ng, with the reason for each fold."""
        counts, widths = {}, {}
        for half in placement["halves"]:
            for slot in half.slots:
                for finger in (slot.n, slot.p):
                    if finger is not None:
                        counts[finger.device] = counts.get(finger.device, 0) + 1
                        widths[finger.device] = finger.w
        caps = dict(zip(("nmos", "pmos"), placement["caps"]))
        limits = {"nmos": self.template.wn_max, "pmos": self.template.wp_max}
        folded = []
        for device in self.cell.devices:
            count = counts[device.name]
            if count <= device.ng:
                continue
            row = "N" if device.kind == "nmos" else "P"
            least = len(fingers_of(device, limits[device.kind]))
            capped = len(fingers_of(device, caps[device.kind]))
            reasons = []
            if least > device.ng and nm(device.w) // device.ng > limits[device.kind]:
                reasons.append(f"{nm(device.w) / device.ng / 1000:.3f} um a finger is wider than the {row} row's "
                               f"widest finger ({limits[device.kind] / 1000:.2f} um)")
            elif least > device.ng:
                reasons.append(f"w/ng = {nm(device.w) / device.ng:g} nm is no multiple of the {nm(grid())} nm grid")
            if capped > least:
                reasons.append(f"the narrowest placement that routes holds {row} fingers to "
                               f"{caps[device.kind] / 1000:.2f} um")
            if count > capped:
                other = "P" if row == "N" else "N"
                reasons.append(f"the {row} row of its half had slots to spare beside the {other} row, and "
                               f"narrower fingers leave more of the channel free")
            if not reasons:
                raise PlacementError(f"{device.name}: drawn in {count} fingers for no cause the fold report knows")
            reason = "; then ".join(reasons)
            folded.append({"device": device.name, "w_um": device.w, "ng": device.ng, "fingers": count,
                           "finger_um": widths[device.name] / 1000, "reason": reason})
        return folded

    def to_global(self, half, y):
        return y if half == 0 else self.template.cell_height - y

    def draw_frame(self, layout):
        t = self.template
        w, h = layout.width, layout.height
        for y, net in t.rails:
            layout.add("metal1_drw", 0, y - t.rail // 2, w, y + t.rail // 2, net)
            layout.add("metal1_pin", 0, y - t.rail // 2, w, y + t.rail // 2, net)
            layout.labels.append((net, w // 2, y))
            primitives.rail_tie(layout, y, w, net, t.tap_contacts(w))
        well = nm(rule("NW.e"))
        top = 2 * t.row - t.nwell if t.height == "double" else t.nwell_top_single
        layout.add("nwell_drw", -well, t.nwell, w + well, top)
        layout.add("psd_drw", 0, t.psd_bottom, w, t.psd_top)
        if t.height == "double":
            layout.add("psd_drw", 0, 2 * t.row - t.psd_top, w, 2 * t.row - t.psd_bottom)
        layout.add("prboundary", 0, 0, w, h)

    def draw_half(self, layout, half, channel, inner=frozenset()):
        t = self.template
        g = lambda y: self.to_global(half.index, y)
        box = lambda layer, x0, y0, x1, y1, net="": layout.add(layer, x0, g(y0), x1, g(y1), net)

        # DIFFUSION AND GATES
        for side in ("n", "p"):
            for x0, x1, w in half.actives(side, self.spacing):
                low, high = self.row_span(side, w)
                box("activ_drw", x0, low, x1, high)
        wires_at = {}
        for wire in channel.wires:
            for terminal in wire.terminals:
                wires_at.setdefault((terminal.net, terminal.x, terminal.layer), []).append(wire.y)
        end = nm(rule("Gat.c"))
        for index, slot in enumerate(half.slots):
            x = half.gates[index]
            straight = slot.straight
            padded = set()     # (net, y) of the pads drawn in this column
            for side, finger in (("n", slot.n), ("p", slot.p)):
                if finger is None:
                    continue
                low, high = self.row_span(side, finger.w)
                ys = wires_at.get((finger.gate, x, "poly"), [])
                if straight:
                    if side == "p":
                        continue
                    _, p_high = self.row_span("p", slot.p.w)
                    box("gatpoly_drw", x - finger.l // 2, low - end, x + finger.l // 2, p_high + end, finger.gate)
                elif side == "n":
                    top = max(ys) + t.poly_pad // 2 if ys else high + end
                    box("gatpoly_drw", x - finger.l // 2, low - end, x + finger.l // 2, top, finger.gate)
                else:
                    bottom = min(ys) - t.poly_pad // 2 if ys else low - end
                    box("gatpoly_drw", x - finger.l // 2, bottom, x + finger.l // 2, high + end, finger.gate)
                for y in ys if not straight or side == "n" else ():
                    if (finger.gate, y) in padded:
                        continue    # drawn for the N gate of the net, which the P gate at another L meets too
                    padded.add((finger.gate, y))
                    pad = max([t.poly_pad] + [f.l for f in (slot.n, slot.p) if f is not None and f.gate == finger.gate])
                    box("gatpoly_drw", x - pad // 2, y - t.poly_pad // 2, x + pad // 2, y + t.poly_pad // 2, finger.gate)
                    primitives.contact(layout, x, g(y))

        # DIFFUSION COLUMNS
        stripes = {(s.side, s.x): s for s in channel.stripes}
        for index, x in enumerate(half.sds):
            for side, net in (("n", half.sd_nets("n")[index]), ("p", half.sd_nets("p")[index])):
                if net is None or self.shared(half, side, index, inner):
                    continue
                w = half.sd_width(side, index)
                for y in primitives.contact_ys(*self.contact_range(side, w)):
                    primitives.contact(layout, x, g(y))
                stripe = stripes[(side, x)]
                y0, y1 = sorted((stripe.rail_end, stripe.end))
                box("metal1_drw", x - stripe.half_width, y0, x + stripe.half_width, y1, net)

        # BRANCHES AND STRAIGHT LINES
        drawn = set()
        for terminal in channel.terminals:
            if terminal.layer != "metal2":
                continue
            ys = wires_at.get((terminal.net, terminal.x, "metal2"), [])
            if terminal.side == "np":
                self.via(layout, terminal.x, g(terminal.n_from), terminal.net)
                if not terminal.crossing:
                    self.via(layout, terminal.x, g(terminal.p_from), terminal.net)
                    primitives.metal2(layout, terminal.x, g(terminal.n_from), g(terminal.p_from), terminal.net,
                                      ("stripe", "stripe"))
                for y in ys:
                    self.via(layout, terminal.x, g(y), terminal.net)
                continue
            # a crossing is drawn whole with the other half, and must not hide a stripe of its column
            if not ys or terminal.crossing or (terminal.net, terminal.x, terminal.side) in drawn:
                continue
            drawn.add((terminal.net, terminal.x, terminal.side))
            if terminal.side == "n":
                start, far = terminal.n_from, max(ys)
            else:
                start, far = terminal.p_from, min(ys)
            self.via(layout, terminal.x, g(start), terminal.net)
            primitives.metal2(layout, terminal.x, g(start), g(far), terminal.net)
            for y in ys:
                self.via(layout, terminal.x, g(y), terminal.net)
                if y != far:
                    cap = self.wiring.stripe_reach
                    layout.add("metal2_drw", terminal.x - cap, g(y) - self.wiring.m2_width // 2,
                               terminal.x + cap, g(y) + self.wiring.m2_width // 2, terminal.net)

        # ROW TRACKS
        for track in channel.row_tracks:
            box("metal2_drw", *track.box(self.wiring), track.net)
            for x in track.xs:
                self.via(layout, x, g(track.y), track.net)

        # WIRES AND PINS
        half_height = self.wiring.height // 2
        for wire in channel.wires:
            box("metal1_drw", wire.x0, wire.y - half_height, wire.x1, wire.y + half_height, wire.net)
        for net, landing in channel.landings.items():
            if landing.tab:
                x0, y0, x1, y1 = landing.tab
                box("metal1_drw", x0, y0, x1, y1, net)
                box("metal1_pin", x0, y0, x1, y1, net)
            else:
                wire = next(w for w in channel.wires if w.net == net and w.pin)
                box("metal1_pin", wire.x0, wire.y - half_height, wire.x1, wire.y + half_height, net)
            layout.labels.append((net, landing.x, g(landing.y)))

    def via(self, layout, x, y, net):
        if (x, y) not in layout.vias:
            layout.vias.add((x, y))
            primitives.via1(layout, x, y, net)

    def draw_crossings(self, layout, placement):
        for net, x in placement["crossings"].items():
            ends = []
            for channel in placement["channels"]:
                terminal = next((t for t in channel.terminals if t.net == net and t.crossing), None)
                if terminal is None:
                    track = next(t for t in channel.row_tracks if t.net == net and t.side == "p")
                    ends.append((self.to_global(channel.name, track.y), "open"))
                    continue
                if terminal.side == "np":
                    ends.append((self.to_global(channel.name, terminal.n_from), "stripe"))
                    continue
                wire = next(w for w in channel.wires if w.net == net and terminal in w.terminals)
                ends.append((self.to_global(channel.name, wire.y), "trunk"))
            ends.sort()
            for y, kind in ends:
                if kind != "open":
                    self.via(layout, x, y, net)
            primitives.metal2(layout, x, ends[0][0], ends[1][0], net, (ends[0][1], ends[1][1]))
