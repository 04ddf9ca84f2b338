import itertools
from dataclasses import dataclass, replace

import networkx

from .layout import primitives
from .rules import grid, rule
from .template import nm, up


class Overflow(ValueError):
    def __init__(self, channel, nets, reason="overflows", kind="place"):
        self.channel = channel
        self.nets = nets
        self.kind = kind  # "channel" where the wires do not fit whatever the pins and crossings do
        spans = ", ".join(f"{net} at x {x0 / 1000:.3f}..{x1 / 1000:.3f}" for net, x0, x1 in nets)
        super().__init__(f"channel {channel} {reason}: {spans}")


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int
    side: str        # "n" or "p": the row the wire comes from; "np": a straight line from both rows
    layer: str       # "poly" or "metal2"
    n_from: int = 0  # local y where the wire leaves the N row (via centre or diffusion edge)
    p_from: int = 0
    crossing: bool = False   # Metal2 from the other half, over the VDD rail
    lifted: str = ""         # rows ("n", "p") whose via sits past a row track, where Metal2 must not grow railward


@dataclass
class Wire:
    net: str
    terminals: list
    x0: int
    x1: int
    pin: bool = False
    low: int = 0
    high: int = 0
    y: int = 0

    def overlaps(self, other, space):
        return self.x1 + space > other.x0 and other.x1 + space > self.x0


@dataclass(frozen=True)
class Stripe:
    """Metal1 of a diffusion column, as far as it reaches into the channel."""
    net: str
    x: int
    half_width: int
    side: str
    end: int         # channel-side end, local y
    rail_end: int    # rail-side end, local y
    via: int | None  # centre of its Via1, if the stripe has one


@dataclass(frozen=True)
class Track:
    """Metal2 over the N or P row of a half that joins the diffusion columns of one net."""
    net: str
    xs: tuple
    y: int       # local
    side: str = "n"

    def box(self, wiring):
        cap, half = wiring.stripe_reach, wiring.m2_width // 2
        return (min(self.xs) - cap, self.y - half, max(self.xs) + cap, self.y + half)

    def covers(self, x, wiring, reach=None):
        """True where the Metal2 of another net's column at x would come within Mn.b of it."""
        x0, _, x1, _ = self.box(wiring)
        reach = wiring.m2_width // 2 + wiring.space["metal2"] if reach is None else reach
        return x + reach > x0 and x - reach < x1

    def inward(self, other):
        """True where other lies on the same row as this track, nearer the channel."""
        if other.side != self.side or other is self:
            return False
        return other.y > self.y if self.side == "n" else other.y < self.y


TRACKED = 3   # N diffusion columns of one net that take a row track in the first tries
LEAST = 2     # diffusion columns of one net in one row that can take a track


def row_tracks(columns, wiring, rail_end, least=TRACKED, side="n"):
    """Metal2 tracks over one row for the nets with the most diffusion columns (least each).

    columns holds (x, net) of every column of the row that would take a Via1. The first track
    runs at the rail end of the stripes, and a second one track_clear further into the row on
    stripes that reach it. The first net must keep a column outside the second track, where
    its branch or crossing can pass it, so the pair is stacked the way that allows this, or
    the second track is left out. Every other column under a track takes its via past the
    innermost one.
    """
    counts = {}
    for x, net in columns:
        counts.setdefault(net, []).append(x)
    ranked = [(net, tuple(sorted(xs))) for net, xs in sorted(counts.items(), key=lambda item: (-len(item[1]), item[0]))
              if len(xs) >= least]
    step = 1 if side == "n" else -1
    first = rail_end + step * wiring.via_m1[1]
    if not ranked:
        return []
    if len(ranked) > 1:
        for (outer, outer_xs), (inner, inner_xs) in (ranked[:2], ranked[1::-1]):
            second = Track(inner, inner_xs, first + step * wiring.track_clear, side)
            if any(not second.covers(x, wiring) for x in outer_xs):
                return [Track(outer, outer_xs, first, side), second]
    return [Track(ranked[0][0], ranked[0][1], first, side)]


def open_columns(track, tracks, wiring, railward=False):
    """Columns of a track that no other track of its row passes over on the channel side, or on
    the rail side with railward."""
    between = [other for other in tracks if (track.inward(other) if not railward else other.inward(track))]
    return [x for x in track.xs if not any(other.covers(x, wiring) for other in between)]


@dataclass
class Landing:
    net: str
    x: int
    y: int
    tab: tuple | None = None     # extra Metal1 (x0, y0, x1, y1) from a stripe to the track


class Wiring:
    def __init__(self, template):
        self.template = template
        contact, via = nm(rule("Cnt.a")), nm(rule("V1.a"))
        self.height = template.trunk
        self.m1_space = nm(rule("M1.b"))
        self.reach = {
            "poly": contact // 2 + nm(rule("M1.c1")),
            "metal2": via // 2 + nm(rule("V1.c1")),
        }
        self.m2_width = primitives.metal2_width()
        self.stripe_reach = primitives.metal2_cap()
        self.pad = {"poly": template.poly_pad, "metal2": 2 * primitives.metal2_cap()}
        self.pad_height = {"poly": template.poly_pad, "metal2": self.m2_width}
        self.space = {"poly": nm(rule("Gat.b")), "metal2": nm(rule("Mn.b"))}
        self.min_length = up(-(-nm(rule("M1.d")) * 1000 // self.height), 10)
        self.activ_clear = template.pad_margin
        self.via_step = via + nm(rule("V1.b"))
        # Magic reads Via1 cuts exactly V1.b apart as one contact array and joins their nets,
        # so cuts of two nets stay one grid step further apart
        self.via_apart = self.via_step + nm(grid())
        self.landing_half = (self.m2_width // 2, via // 2 + nm(rule("M2.c1")))
        # a landing's centre above or below the wire whose branch ends beside it
        self.landing_gap = self.landing_half[1] + self.space["metal2"] + self.m2_width // 2
        # landings of two pins closer than this in x must lie apart in height
        self.landing_near = 2 * self.landing_half[0] + self.space["metal2"]
        self.via_m1 = (via // 2 + nm(rule("V1.c")), via // 2 + nm(rule("V1.c1")))
        # a via of another net's column above a row track, from the track's centre
        self.track_clear = max(self.landing_gap, self.via_apart)
        # shortest branch that meets Mn.d without Metal2 added below its via
        self.lifted_length = next(length for length in itertools.count(self.via_step, 10)
                                  if primitives.metal2_extension(length) == 0)

    def conflict(self, lower, upper):
        """Centre-to-centre height needed between the wires of two facing terminals, or 0."""
        if lower.layer != upper.layer or lower.net == upper.net:
            return 0
        layer = lower.layer
        if abs(lower.x - upper.x) >= self.pad[layer] + self.space[layer]:
            return 0
        if layer == "metal2":
            return max(self.pad_height[layer] + self.space[layer], self.via_apart)
        return self.pad_height[layer] + self.space[layer]


def spaced(a, b, space):
    """Rectangles closer than space in both directions."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    return dx < space and dy < space


# WIRES

def extent(terminals, wiring):
    return (min(t.x - wiring.reach[t.layer] for t in terminals),
            max(t.x + wiring.reach[t.layer] for t in terminals))


def stretch(x0, x1, length, keepout):
    short = length - (x1 - x0)
    if short > 0:
        x0 -= short // 2
        x1 += short - short // 2
    if x0 < keepout:
        x1 += keepout - x0
        x0 = keepout
    return x0, x1


class Channel:
    """The space between the N and P rows of one half, local frame, routed gridless."""

    def __init__(self, name, wiring, stripes, actives, terminals, pins, keepout, pitch, floor, ceiling, tracks=()):
        self.name = name
        self.row_tracks = list(tracks)
        self.floor, self.ceiling = floor, ceiling
        self.wiring = wiring
        self.stripes = stripes
        self.actives = actives          # side -> [(x0, x1, edge)] edge is the channel-side y
        self.terminals = terminals
        self.pins = pins
        self.keepout = keepout
        self.pitch = pitch
        self.wires = []
        self.deferred = []
        self.landings = {}
        self.forced = []
        self.budget = 0
        self.apart = {}
        self.choice = {}
        self._overlap_key, self._overlap = None, []

    # WIRES FROM TERMINALS

    def make_wires(self, padded=()):
        """One wire for each net with terminals in two columns, and for each pin.

        A pin whose only terminals are diffusion in one column first tries a landing on its own
        stripe; padded names the pins that found none and take a pad after all.
        """
        wiring = self.wiring
        by_net = {}
        for terminal in self.terminals:
            by_net.setdefault(terminal.net, []).append(terminal)
        wires, self.deferred = [], []
        for net in sorted(by_net):
            group = sorted(by_net[net], key=lambda t: (t.x, t.side))
            columns = {t.x for t in group}
            pin = net in self.pins
            # two gates of the net at different L in one column meet on a pad of their own
            split = len({t.side for t in group if t.layer == "poly"}) > 1
            if len(columns) < 2 and not pin and not split and not any(t.crossing and t.side != "np" for t in group):
                continue
            if len(columns) < 2 and all(t.layer == "metal2" and not t.crossing for t in group) and net not in padded:
                self.deferred.append(net)
                continue
            x0, x1 = stretch(*extent(group, wiring), wiring.min_length, self.keepout)
            wires.append(Wire(net, group, x0, x1, pin))
        self.wires = wires
        return wires

    # BOUNDS

    def stripe_room(self, x0, x1):
        """Lowest and highest centre of a wire from x0 to x1 that clears the stripes beside it."""
        wiring = self.wiring
        half = wiring.height // 2
        low, high = self.floor, self.ceiling
        # Stripes of the wire's own net count too: the deck's M1.b does not know nets
        for stripe in self.stripes:
            if stripe.x + stripe.half_width + wiring.m1_space <= x0 or stripe.x - stripe.half_width - wiring.m1_space >= x1:
                continue
            if stripe.side == "n":
                low = max(low, stripe.end + wiring.m1_space + half)
            else:
                high = min(high, stripe.end - wiring.m1_space - half)
        return low, high

    def bounds(self, wire):
        wiring = self.wiring
        low, high = self.stripe_room(wire.x0, wire.x1)
        for terminal in wire.terminals:
            if terminal.layer == "poly":
                for side in ("n", "p"):
                    for x0, x1, edge in self.actives[side]:
                        if x1 + wiring.activ_clear <= terminal.x or x0 - wiring.activ_clear >= terminal.x:
                            continue
                        if side == "n":
                            low = max(low, edge + wiring.activ_clear)
                        else:
                            high = min(high, edge - wiring.activ_clear)
            else:
                if terminal.side in ("n", "np"):
                    low = max(low, terminal.n_from + (wiring.lifted_length if "n" in terminal.lifted else wiring.via_step))
                if terminal.side in ("p", "np"):
                    high = min(high, terminal.p_from - (wiring.lifted_length if "p" in terminal.lifted else wiring.via_step))
                if terminal.side == "np":
                    continue
                # a branch and its pad stay clear of another net's track over the far row
                pad = wiring.stripe_reach + wiring.space["metal2"]
                clear = wiring.m2_width + wiring.space["metal2"]
                for track in self.row_tracks:
                    if track.net == wire.net or track.side == terminal.side or not track.covers(terminal.x, wiring, pad):
                        continue
                    if track.side == "p":
                        high = min(high, track.y - clear)
                    else:
                        low = max(low, track.y + clear)
        wire.low, wire.high = low, high

    # CAPACITY

    def capacity(self, x):
        """Wires of other nets that fit over each other at x, between the stripe ends around it."""
        return self.wiring.template.levels(*self.stripe_room(x, x))

    def crowded(self):
        """Columns where more nets run through than the column has room for, with the nets there.

        Every wire that spans a column clears the stripes in it, and wires of other nets keep a
        pitch apart, so this holds whatever the heights, doglegs and landings turn out to be.
        """
        found = []
        for x in sorted({stripe.x for stripe in self.stripes}):
            nets = sorted({wire.net for wire in self.wires if wire.x0 <= x <= wire.x1})
            if len(nets) > self.capacity(x):
                found.append((x, nets))
        return found

    def estimate(self):
        """Wires left outside their bounds by the best first-order placement, with no pin landed
        and no dogleg; every wire where a bound is empty or the constraints form a cycle.

        No wire is placed, so this is cheap enough to rank every candidate by it.
        """
        self.make_wires()
        for wire in self.wires:
            self.bounds(wire)
        if any(wire.low > wire.high for wire in self.wires) or self.crowded():
            return len(self.wires)
        graph = self.vertical()
        if not networkx.is_directed_acyclic_graph(graph):
            return len(self.wires)
        near = self.neighbours(graph)
        return min(sum(not self.wires[i].low <= y <= self.wires[i].high for i, y in self.place(near, direction, order).items())
                   for direction, order in self.orders(graph))

    # CONSTRAINTS

    def vertical(self):
        """Graph of wires that must lie below others, with the height between them."""
        graph = networkx.DiGraph()
        for a, b, gap in self.forced:
            old = graph.edges[a, b]["gap"] if graph.has_edge(a, b) else 0
            graph.add_edge(a, b, gap=max(gap, old))
        owners = {}
        for index, wire in enumerate(self.wires):
            graph.add_node(index)
            for terminal in wire.terminals:
                owners.setdefault(terminal, []).append(index)
        lows = [t for t in owners if t.side == "n"]
        highs = [t for t in owners if t.side == "p"]
        for low in lows:
            for high in highs:
                gap = self.wiring.conflict(low, high)
                if not gap:
                    continue
                for a in owners[low]:
                    for b in owners[high]:
                        if a != b:
                            old = graph.edges[a, b]["gap"] if graph.has_edge(a, b) else 0
                            graph.add_edge(a, b, gap=max(gap, old))
        return graph

    def dogleg(self, cycle):
        members = {node for edge in cycle for node in edge[:2]}
        for index in sorted(members):
            wire = self.wires[index]
            # a pin's landing is chosen on its whole span, so a pin wire is never cut
            if len({t.x for t in wire.terminals}) < 3 or wire.pin:
                continue
            xs = sorted({t.x for t in wire.terminals})
            for cut in xs[1:-1]:
                left = [t for t in wire.terminals if t.x <= cut]
                right = [t for t in wire.terminals if t.x >= cut]
                parts = []
                for part, pin in ((left, wire.pin), (right, False)):
                    x0, x1 = stretch(*extent(part, self.wiring), self.wiring.min_length, self.keepout)
                    parts.append(Wire(wire.net, part, x0, x1, pin))
                before = len(list(networkx.simple_cycles(self.vertical())))
                saved = (self.wires, self.forced, self.apart, self.choice)
                self.wires = saved[0][:index] + parts + saved[0][index + 1:]
                # orders and spacings from the landings name wires by index, so later indices
                # move up by one, and an order on the cut wire goes to the part beside the landing
                shift = lambda i: i + 1 if i > index else i
                self.choice = {shift(i): x for i, x in saved[3].items()}

                def part(i, pin):
                    if i != index:
                        return shift(i)
                    x = self.choice.get(shift(pin), (parts[0].x0 + parts[1].x1) // 2)
                    gaps = [max(p.x0 - x, x - p.x1, 0) for p in parts]
                    return index + (gaps[1] < gaps[0])

                self.forced = [(part(a, b), part(b, a), gap) for a, b, gap in saved[1]]
                self.apart = {(part(a, b), part(b, a)): gap for (a, b), gap in saved[2].items()}
                if len(list(networkx.simple_cycles(self.vertical()))) < before:
                    return True
                self.wires, self.forced, self.apart, self.choice = saved
        return False

    # ASSIGNMENT

    def orders(self, graph):
        wires = self.wires
        n_count = lambda i: sum(t.side == "n" for t in wires[i].terminals) - sum(t.side == "p" for t in wires[i].terminals)
        keys = [
            lambda i: (wires[i].x0, wires[i].x1, wires[i].net),
            lambda i: (-n_count(i), wires[i].x0, wires[i].net),
            lambda i: (wires[i].high, wires[i].x0, wires[i].net),
            lambda i: (wires[i].high - wires[i].low, wires[i].x0, wires[i].net),
        ]
        for key in keys:
            yield "up", list(networkx.lexicographical_topological_sort(graph, key=key))
        reverse = graph.reverse(copy=True)
        for key in keys:
            yield "down", list(networkx.lexicographical_topological_sort(reverse, key=key))

    def neighbours(self, graph):
        """For each wire: the wires below it with their gaps, those above it, and the wires of
        other nets it must keep apart from, with the height each needs."""
        space = self.wiring.height + self.wiring.m1_space
        below = [[(j, graph.edges[j, i]["gap"]) for j in graph.predecessors(i)] for i in range(len(self.wires))]
        above = [[(j, graph.edges[i, j]["gap"]) for j in graph.successors(i)] for i in range(len(self.wires))]
        apart = [[(j, space) for j in self.overlapping(i)] for i in range(len(self.wires))]
        for (a, j), gap in self.apart.items():
            apart[a].append((j, gap))
        return below, above, apart

    def lowest(self, near, index, placed, direction="up"):
        """The height nearest its own side at which a wire clears every placed one."""
        wire = self.wires[index]
        below, above, apart = near
        if direction == "up":
            y = wire.low
            for pred, gap in below[index]:
                if pred in placed:
                    y = max(y, placed[pred] + gap)
        else:
            y = wire.high
            for succ, gap in above[index]:
                if succ in placed:
                    y = min(y, placed[succ] - gap)
        others = sorted((placed[j], need) for j, need in apart[index] if j in placed)
        moved = True
        while moved:
            moved = False
            for other_y, need in (others if direction == "up" else reversed(others)):
                if abs(y - other_y) < need:
                    y = other_y + need if direction == "up" else other_y - need
                    moved = True
        return y

    def overlapping(self, index):
        """Wires of other nets whose Metal1 comes within M1.b of this one's in x."""
        key = tuple((w.net, w.x0, w.x1) for w in self.wires)
        if self._overlap_key != key:
            self._overlap_key = key
            self._overlap = [[j for j, other in enumerate(self.wires)
                               if other.net != wire.net and other.overlaps(wire, self.wiring.m1_space)]
                              for wire in self.wires]
        return self._overlap[index]

    def place(self, near, direction, order):
        placed = {}
        for index in order:
            placed[index] = self.lowest(near, index, placed, direction)
        return placed

    def search(self, graph, near):
        """Wires placed bottom up in every order the graph allows, until one fits.

        Placing a wire only raises the others, so a branch ends as soon as a wire that is free
        to go next no longer fits under its upper bound.
        """
        wires = self.wires
        preds = {i: set(graph.predecessors(i)) for i in range(len(wires))}
        count = 0

        def grow(placed):
            nonlocal count
            if len(placed) == len(wires):
                return placed
            count += 1
            if count > self.budget:
                return None
            ready = [i for i in range(len(wires)) if i not in placed and preds[i] <= placed.keys()]
            heights = {i: self.lowest(near, i, placed) for i in ready}
            if any(heights[i] > wires[i].high for i in ready):
                return None
            for i in sorted(ready, key=lambda i: (wires[i].high - heights[i], wires[i].x0, i)):
                found = grow({**placed, i: heights[i]})
                if found is not None:
                    return found
            return None

        found = grow({})
        self.budget = max(0, self.budget - count)
        return found

    def assign(self, max_doglegs=8):
        for _ in range(max_doglegs + 1):
            graph = self.vertical()
            try:
                cycle = networkx.find_cycle(graph)
            except networkx.NetworkXNoCycle:
                break
            if not self.dogleg(cycle):
                members = sorted({n for edge in cycle for n in edge[:2]})
                raise Overflow(self.name, [(self.wires[i].net, self.wires[i].x0, self.wires[i].x1) for i in members],
                               "has a constraint cycle that no dogleg breaks", kind="channel")
        else:
            raise Overflow(self.name, [(w.net, w.x0, w.x1) for w in self.wires], "has too many constraint cycles", kind="channel")
        for wire in self.wires:
            self.bounds(wire)
        bad = [w for w in self.wires if w.low > w.high]
        if bad:
            raise Overflow(self.name, [(w.net, w.x0, w.x1) for w in bad], "has no room for", kind="channel")
        worst = None
        near = self.neighbours(graph)
        for direction, order in self.orders(graph):
            placed = self.place(near, direction, order)
            over = [i for i, y in placed.items() if not self.wires[i].low <= y <= self.wires[i].high]
            if not over:
                for index, y in placed.items():
                    self.wires[index].y = y
                return graph
            if worst is None or len(over) < len(worst):
                worst = over
        placed = self.search(graph, near)
        if placed is not None:
            for index, y in placed.items():
                self.wires[index].y = y
            return graph
        crowd = set(worst)
        for index in worst:
            crowd |= {j for j, other in enumerate(self.wires) if other.overlaps(self.wires[index], self.wiring.m1_space)}
        raise Overflow(self.name, sorted((self.wires[i].net, self.wires[i].x0, self.wires[i].x1) for i in crowd), kind="channel")

    # METAL2 AND LANDINGS

    def metal2(self):
        """Metal2 of the half as routed: (net, box, owner), where owner is (wire index, side) of a
        branch or pad that a change of wire height can move, and None for a fixed line."""
        wiring = self.wiring
        half, cap = wiring.m2_width // 2, wiring.stripe_reach
        boxes = []
        for index, wire in enumerate(self.wires):
            for terminal in wire.terminals:
                if terminal.layer != "metal2" or terminal.side == "np":
                    continue
                x = terminal.x
                boxes.append((wire.net, (x - cap, wire.y - half, x + cap, wire.y + half), (index, "pad")))
                if terminal.side == "n":
                    far = terminal.n_from - cap - primitives.metal2_extension(abs(wire.y - terminal.n_from))
                    boxes.append((wire.net, (x - half, far, x + half, wire.y), (index, "n")))
                else:
                    far = terminal.p_from + cap + primitives.metal2_extension(abs(terminal.p_from - wire.y))
                    boxes.append((wire.net, (x - half, wire.y, x + half, far), (index, "p")))
        for terminal in self.terminals:
            if terminal.side == "np" and terminal.layer == "metal2":
                boxes.append((terminal.net, (terminal.x - half, terminal.n_from - cap, terminal.x + half,
                                             terminal.p_from + cap), None))
        for track in self.row_tracks:
            boxes.append((track.net, track.box(wiring), None))
        return boxes

    def blockers(self, net, x, y, boxes):
        """Metal2 of other nets within Mn.b of a landing at (x, y)."""
        wx, wy = self.wiring.landing_half
        box = (x - wx, y - wy, x + wx, y + wy)
        space = self.wiring.space["metal2"]
        found = [other for other, rect, _ in boxes if other != net and spaced(box, rect, space)]
        for other in self.landings.values():
            if other.net != net and spaced(box, (other.x - wx, other.y - wy, other.x + wx, other.y + wy), space):
                found.append(other.net)
        return found

    def tracks(self, x0, x1):
        first = up(x0, self.pitch)
        return list(range(first, x1 + 1, self.pitch))

    # LANDINGS AS CONSTRAINTS

    def landing_options(self, index):
        """(track, x0, x1, orders, loose) for a landing of a pin wire, best first, where loose
        names the wires that only need to keep apart from it in height.

        A landing at track x needs the branches and pads of other nets clear of it by Mn.b: a wire
        whose branch comes up from the N row there must lie below the pin wire, one from the P row
        above it. A straight line there, or a wire that would have to go both ways, rules x out.
        """
        wiring = self.wiring
        wire = self.wires[index]
        reach = wiring.via_m1[1]
        wx = wiring.landing_half[0]
        space = wiring.space["metal2"]
        gap = wiring.landing_gap
        middle = (wire.x0 + wire.x1) // 2
        body = wx + space + wiring.m2_width // 2       # a branch passing the landing's height
        pad = wx + space + wiring.stripe_reach          # a branch's pad on its wire
        options = []
        for x in self.tracks(wire.x0 + reach - 2 * self.pitch, wire.x1 - reach + 2 * self.pitch):
            x0, x1 = min(wire.x0, x - reach), max(wire.x1, x + reach)
            if x0 < self.keepout:
                continue
            way, loose, fixed = {}, set(), False
            for other_index, other in enumerate(self.wires):
                if other.net == wire.net:
                    continue
                for terminal in other.terminals:
                    if terminal.layer != "metal2" or terminal.side == "np":
                        continue
                    distance = abs(terminal.x - x)
                    if distance >= pad:
                        continue
                    if distance >= body:
                        loose.add(other_index)
                        continue
                    below = terminal.side == "n"
                    if way.setdefault(other_index, below) != below:
                        fixed = True
            for terminal in self.terminals:
                if terminal.layer == "metal2" and terminal.side == "np" and terminal.net != wire.net:
                    fixed |= abs(terminal.x - x) < body
            if fixed:
                continue
            orders = [(other, index, gap) if below else (index, other, gap) for other, below in sorted(way.items())]
            apart = sorted(loose - set(way))
            # a longer pad overlaps its neighbours, which costs more than an order
            longer = (x1 - x0) - (wire.x1 - wire.x0)
            options.append((longer, len(orders) + len(apart), abs(x - middle), x, x0, x1, orders, apart))
        options.sort(key=lambda option: option[:4])
        return [option[3:] for option in options]

    def choose(self, picks):
        """Sets the forced orders and extents of the pin wires for one pick of landing per pin."""
        wiring = self.wiring
        self.forced, self.apart = [], {}
        apart = wiring.landing_half[1] * 2 + wiring.space["metal2"]
        for index, (x, x0, x1, orders, loose) in picks.items():
            wire = self.wires[index]
            wire.x0, wire.x1 = x0, x1
            self.forced += orders
            self.choice[index] = x
            for other in loose:
                self.apart[(index, other)] = self.apart[(other, index)] = wiring.landing_gap
        for a, b in itertools.combinations(sorted(picks), 2):
            if abs(picks[a][0] - picks[b][0]) < wiring.landing_near:
                self.apart[(a, b)] = self.apart[(b, a)] = apart

    def first_picks(self, pins, options):
        """A landing for each pin, on a track that no other pin has taken where there is one."""
        near = self.wiring.landing_near
        taken, pick = [], {}
        for index in sorted(pins, key=lambda i: (len(options[i]), self.wires[i].x0, i)):
            free = [k for k, option in enumerate(options[index]) if all(abs(option[0] - x) >= near for x in taken)]
            pick[index] = free[0] if free else 0
            taken.append(options[index][pick[index]][0])
        return pick

    def land(self, boxes=None):
        """Landings for the pins of the half at the tracks chosen; returns the pins that have none."""
        self.landings = {}
        boxes = self.metal2() if boxes is None else boxes
        missing = []
        for index, wire in enumerate(self.wires):
            if not wire.pin:
                continue
            x = self.choice.get(index)
            if x is None or self.blockers(wire.net, x, wire.y, boxes):
                missing.append(wire.net)
            else:
                self.landings[wire.net] = Landing(wire.net, x, wire.y)
        for net in self.deferred:
            if net in self.pins and self.stripe_landing(net, boxes) is None:
                missing.append(net)
        return missing

    def route(self, rounds=8, budget=400):
        """Wires, their heights and the pin landings; the order search takes at most budget
        steps over all rounds."""
        self.budget = budget
        padded = set()
        while True:
            self.make_wires(padded)
            crowded = self.crowded()
            if crowded:
                x, nets = crowded[0]
                raise Overflow(self.name, [(net, x, x) for net in nets], "has too little room at a column for", kind="channel")
            pins = [i for i, w in enumerate(self.wires) if w.pin]
            bases = {i: (self.wires[i].x0, self.wires[i].x1) for i in pins}
            options = {i: self.landing_options(i) for i in pins}
            empty = [self.wires[i] for i in pins if not options[i]]
            if empty:
                raise Overflow(self.name, [(w.net, w.x0, w.x1) for w in empty], "has no track landing for")
            pick = self.first_picks(pins, options)
            error = None
            original = self.wires
            for _ in range(rounds):
                # each round starts from the wires before any dogleg
                self.wires = [replace(wire) for wire in original]
                for i in pins:
                    self.wires[i].x0, self.wires[i].x1 = bases[i]
                self.choice = {}
                self.choose({i: options[i][pick[i]] for i in pins})
                try:
                    self.assign()
                except Overflow as overflow:
                    error = overflow
                    stuck = {net for net, _, _ in overflow.nets}
                    movable = [i for i in pins if self.wires[i].net in stuck and pick[i] + 1 < len(options[i])]
                    movable = movable or [i for i in pins if pick[i] + 1 < len(options[i])]
                    if not movable:
                        break
                    pick[movable[0]] += 1
                    continue
                missing = self.land()
                if not missing:
                    return self
                error = Overflow(self.name, [(net, 0, 0) for net in missing], "has no track landing for")
                if any(net in self.deferred for net in missing):
                    break
                movable = [i for i in pins if self.wires[i].net in missing and pick[i] + 1 < len(options[i])]
                if not movable:
                    break
                pick[movable[0]] += 1
            new = {net for net in self.deferred if net in self.pins and net not in self.landings}
            if error is None or not new or new <= padded:
                if error is not None and any(net in self.pins for net, _, _ in error.nets):
                    # a pin's wire reaches as far as its landing, and landings move with the offset
                    error.kind = "place"
                raise error or Overflow(self.name, [], "does not route")
            padded |= new

    def stripe_landing(self, net, boxes):
        """A landing on the rail end of the net's own stripe, with a short tab where it is off the track."""
        wiring = self.wiring
        side_x, reach = wiring.via_m1
        for stripe in sorted(self.stripes, key=lambda s: (s.side, s.x)):
            if stripe.net != net:
                continue
            step = 1 if stripe.side == "n" else -1
            y = stripe.rail_end + step * reach
            if stripe.via is not None and 0 < abs(stripe.via - y) < wiring.via_step:
                continue
            for x in sorted(self.tracks(stripe.x - self.pitch, stripe.x + self.pitch), key=lambda t: (abs(t - stripe.x), t)):
                tab = (min(x, stripe.x) - side_x, y - reach, max(x, stripe.x) + side_x, y + reach)
                if tab[0] < self.keepout:
                    continue
                if any(s.net != net and spaced(tab, (s.x - s.half_width, min(s.end, s.rail_end), s.x + s.half_width,
                                                    max(s.end, s.rail_end)), wiring.m1_space) for s in self.stripes):
                    continue
                if self.blockers(net, x, y, boxes):
                    continue
                self.landings[net] = Landing(net, x, y, tab if x != stripe.x else None)
                return self.landings[net]
        return None
