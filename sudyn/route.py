from dataclasses import dataclass, field

import networkx

from .layout import primitives
from .rules import rule
from .template import nm, up


class Overflow(ValueError):
    def __init__(self, channel, nets):
        self.channel = channel
        self.nets = nets
        spans = ", ".join(f"{net} at x {x0 / 1000:.3f}..{x1 / 1000:.3f}" for net, x0, x1 in nets)
        super().__init__(f"channel {channel} overflows: {spans}")


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int
    side: str        # "n" or "p": the device row the wire comes from
    layer: str       # "poly" or "metal2"


@dataclass
class Segment:
    net: str
    terminals: list
    x0: int
    x1: int
    pin: bool = False
    track: int = -1


@dataclass
class ChannelRoute:
    segments: list = field(default_factory=list)
    used: int = 0


class Wiring:
    def __init__(self, template):
        self.template = template
        contact, via = nm(rule("Cnt.a")), nm(rule("V1.a"))
        self.reach = {
            "poly": contact // 2 + nm(rule("M1.c1")),
            "metal2": via // 2 + nm(rule("V1.c1")),
        }
        # A branch ends on its trunk in a Metal2 pad with its endcaps at the sides, so that a
        # branch from the other row can stop one track away
        self.m2_width = primitives.metal2_width()
        self.stripe_reach = primitives.metal2_cap()
        self.pad = {
            "poly": template.poly_pad,
            "metal2": 2 * primitives.metal2_cap(),
        }
        self.pad_height = {
            "poly": template.poly_pad,
            "metal2": self.m2_width,
        }
        self.space = {"poly": nm(rule("Gat.b")), "metal2": nm(rule("Mn.b"))}
        self.m1_space = nm(rule("M1.b"))
        self.min_length = up(-(-nm(rule("M1.d")) * 1000 // template.trunk), 10)
        self.pin_length = max(nm(0.36), self.min_length)

    def conflict(self, lower, upper):
        if lower.layer != upper.layer or lower.net == upper.net:
            return 0
        layer = lower.layer
        if abs(lower.x - upper.x) >= self.pad[layer] + self.space[layer]:
            return 0
        need = self.pad_height[layer] + self.space[layer]
        return -(-need // self.template.pitch_y)


def segments_for(terminals, pins, wiring, template):
    by_net = {}
    for terminal in terminals:
        by_net.setdefault(terminal.net, []).append(terminal)
    segments = []
    for net in sorted(by_net):
        group = sorted(by_net[net], key=lambda t: t.x)
        if len(group) < 2 and net not in pins:
            continue
        x0 = min(t.x - wiring.reach[t.layer] for t in group)
        x1 = max(t.x + wiring.reach[t.layer] for t in group)
        segment = Segment(net, group, x0, x1, pin=net in pins)
        stretch(segment, wiring, template)
        segments.append(segment)
    return segments


def stretch(segment, wiring, template):
    length = wiring.pin_length if segment.pin else wiring.min_length
    if segment.pin:
        # Pins must hold one vertical track of the block with room for its via.
        reach = wiring.reach["metal2"]
        middle = (segment.x0 + segment.x1) // 2
        track = round(middle / template.pitch_x) * template.pitch_x
        segment.x0 = min(segment.x0, track - reach)
        segment.x1 = max(segment.x1, track + reach)
    short = length - (segment.x1 - segment.x0)
    if short > 0:
        segment.x0 -= short // 2
        segment.x1 += short - short // 2


def constraints(segments, wiring):
    graph = networkx.DiGraph()
    for segment in segments:
        graph.add_node(id(segment))
    owner = {}
    for segment in segments:
        for terminal in segment.terminals:
            owner.setdefault(terminal, []).append(segment)
    lows = [t for t in owner if t.side == "n"]
    highs = [t for t in owner if t.side == "p"]
    for low in lows:
        for high in highs:
            gap = wiring.conflict(low, high)
            if not gap:
                continue
            for a in owner[low]:
                for b in owner[high]:
                    if a is b:
                        continue
                    old = graph.edges[id(a), id(b)]["gap"] if graph.has_edge(id(a), id(b)) else 0
                    graph.add_edge(id(a), id(b), gap=max(gap, old))
    return graph


def dogleg(segments, cycle, wiring, template):
    members = {node for edge in cycle for node in edge[:2]}
    for segment in segments:
        if id(segment) not in members or len(segment.terminals) < 3:
            continue
        for cut in range(1, len(segment.terminals) - 1):
            left = Segment(segment.net, segment.terminals[:cut + 1], 0, 0, segment.pin)
            right = Segment(segment.net, segment.terminals[cut:], 0, 0, False)
            for part in (left, right):
                part.x0 = min(t.x - wiring.reach[t.layer] for t in part.terminals)
                part.x1 = max(t.x + wiring.reach[t.layer] for t in part.terminals)
                stretch(part, wiring, template)
            trial = [s for s in segments if s is not segment] + [left, right]
            graph = constraints(trial, wiring)
            before = len(list(networkx.simple_cycles(constraints(segments, wiring))))
            after = len(list(networkx.simple_cycles(graph)))
            if after < before:
                return trial
    return None


def crowded(name, terminals, wiring):
    """Terminals of one net whose vias or contacts would overlap without coinciding."""
    by_key = {}
    for terminal in terminals:
        by_key.setdefault((terminal.net, terminal.layer), set()).add(terminal.x)
    for (net, layer), xs in by_key.items():
        xs = sorted(xs)
        for a, b in zip(xs, xs[1:]):
            if b - a < wiring.pad[layer] + wiring.space[layer]:
                raise Overflow(name, [(net, a, b)])


def route_channel(name, terminals, pins, tracks, wiring, template, max_doglegs=8):
    crowded(name, terminals, wiring)
    segments = segments_for(terminals, pins, wiring, template)
    for _ in range(max_doglegs + 1):
        graph = constraints(segments, wiring)
        try:
            cycle = networkx.find_cycle(graph)
        except networkx.NetworkXNoCycle:
            break
        split = dogleg(segments, cycle, wiring, template)
        if split is None:
            members = {node for edge in cycle for node in edge[:2]}
            raise Overflow(name, sorted((s.net, s.x0, s.x1) for s in segments if id(s) in members))
        segments = split
    else:
        raise Overflow(name, [(s.net, s.x0, s.x1) for s in segments])

    placed = {}
    pending = sorted(segments, key=lambda s: (s.x0, s.x1, s.net))
    for track in range(len(tracks)):
        right = None
        for segment in list(pending):
            ready = all(
                pred in placed and placed[pred] + graph.edges[pred, id(segment)]["gap"] <= track
                for pred in graph.predecessors(id(segment))
            )
            if not ready:
                continue
            if right is not None and segment.x0 < right + wiring.m1_space:
                continue
            segment.track = track
            placed[id(segment)] = track
            right = segment.x1
            pending.remove(segment)
    if pending:
        raise Overflow(name, [(s.net, s.x0, s.x1) for s in pending])
    used = max((s.track for s in segments), default=-1) + 1
    return ChannelRoute(segments, used)
