import itertools
from dataclasses import dataclass, field

import networkx

from .rules import grid, rule
from .template import nm


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str
    gate: str
    left: str
    right: str
    w: int
    l: int

    def flipped(self):
        return Finger(self.device, self.index, self.kind, self.gate, self.right, self.left, self.w, self.l)


@dataclass
class Chain:
    kind: str
    w: int
    fingers: list

    @property
    def nets(self):
        return [self.fingers[0].left] + [finger.right for finger in self.fingers]

    def reversed(self):
        return Chain(self.kind, self.w, [finger.flipped() for finger in reversed(self.fingers)])


@dataclass
class Column:
    x: int
    net: str
    kind: str            # "sd" or "gate"
    w: int = 0
    l: int = 0
    device: str = ""


@dataclass
class Row:
    kind: str            # "nmos" or "pmos"
    half: int            # 0 lower, 1 upper
    chains: list = field(default_factory=list)
    offset: int = 0
    columns: list = field(default_factory=list)
    actives: list = field(default_factory=list)    # (x0, x1, w)

    @property
    def rail(self):
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def width(self):
        return max((w for _, _, w in self.actives), default=0)

    @property
    def right(self):
        return max((x1 for _, x1, _ in self.actives), default=0)


# FINGERS

def fingers_of(device, cap):
    w = nm(device.w)
    count = device.ng
    step = nm(grid())
    least = nm(rule("Cnt.a")) + 2 * nm(rule("Cnt.c"))
    while True:
        width = w // count
        if width < least:
            raise PlacementError(f"{device.name}: w={device.w} does not fold into fingers of at most "
                                 f"{cap / 1000} um that hold a contact")
        if width * count == w and width % step == 0 and width <= cap:
            if width < 300 and width % (2 * step):
                count += 1
                continue
            break
        count += 1
        if count > 64:
            raise PlacementError(f"{device.name}: cannot fold w={device.w} into fingers of at most {cap / 1000} um")
    fingers = []
    drain, source = device.drain, device.source
    for index in range(count):
        left, right = (source, drain) if index % 2 == 0 else (drain, source)
        fingers.append(Finger(device.name, index, device.kind, device.gate, left, right, width, nm(device.l)))
    return fingers


# DIFFUSION CHAINS

def euler_chains(fingers, rails=("VSS", "VDD")):
    graph = networkx.MultiGraph()
    for finger in fingers:
        graph.add_edge(finger.left, finger.right, finger=finger)

    chains = []
    for component in networkx.connected_components(graph):
        sub = graph.subgraph(component).copy()
        odd = sorted(node for node, degree in sub.degree() if degree % 2)
        virtual = "__virtual__"
        for node in odd:
            sub.add_edge(virtual, node, finger=None)
        if odd:
            start = virtual
        else:
            start = next((net for net in rails if net in sub), sorted(sub.nodes)[0])
        trail, trails = [], []
        for a, b, key in networkx.eulerian_circuit(sub, source=start, keys=True):
            finger = sub.edges[a, b, key]["finger"]
            if finger is None:
                if trail:
                    trails.append(trail)
                trail = []
                continue
            trail.append(finger if finger.left == a else finger.flipped())
        if trail:
            trails.append(trail)
        for trail in trails:
            chains.append(Chain(trail[0].kind, trail[0].w, trail))
    return chains


def split_chain(chain, at):
    return Chain(chain.kind, chain.w, chain.fingers[:at]), Chain(chain.kind, chain.w, chain.fingers[at:])


# ROW GEOMETRY

class Spacing:
    def __init__(self, template):
        self.template = template
        self.contact = nm(rule("Cnt.a"))
        self.contact_gate = nm(rule("Cnt.f"))
        self.enclosure = nm(rule("Cnt.c"))
        self.activ_space = nm(rule("Act.b"))
        self.poly_space = nm(rule("Gat.b"))
        self.keepout = template.keepout["activ"] + self.contact // 2 + self.enclosure

    def sd_to_gate(self, l):
        return self.contact // 2 + self.contact_gate + l // 2

    def chain_break(self):
        return 2 * (self.contact // 2 + self.enclosure) + self.activ_space


def lay_row(row, spacing, first_x):
    row.columns, row.actives = [], []
    x = first_x + row.offset
    for number, chain in enumerate(row.chains):
        if number:
            x += spacing.chain_break()
        start = x
        row.columns.append(Column(x, chain.fingers[0].left, "sd", chain.w))
        for finger in chain.fingers:
            x += spacing.sd_to_gate(finger.l)
            row.columns.append(Column(x, finger.gate, "gate", chain.w, finger.l, finger.device))
            x += spacing.sd_to_gate(finger.l)
            row.columns.append(Column(x, finger.right, "sd", chain.w))
        half = spacing.contact // 2 + spacing.enclosure
        row.actives.append((start - half, x + half, chain.w))
    return x


# CANDIDATE PLACEMENTS

def chain_variants(chains, rails):
    yield list(chains)
    if not chains:
        return
    longest = max(range(len(chains)), key=lambda i: len(chains[i].fingers))
    chain = chains[longest]
    nets = chain.nets
    cuts = [i for i in range(1, len(chain.fingers)) if nets[i] in rails]
    if not cuts:
        cuts = list(range(1, len(chain.fingers)))
    cuts.sort(key=lambda i: abs(2 * i - len(chain.fingers)))
    for cut in cuts[:3]:
        left, right = split_chain(chain, cut)
        yield chains[:longest] + [left, right] + chains[longest + 1:]


def orientations(chains, limit):
    count = 0
    for order in itertools.permutations(range(len(chains))):
        for flips in itertools.product((False, True), repeat=len(chains)):
            yield [chains[i].reversed() if flip else chains[i] for i, flip in zip(order, flips)]
            count += 1
            if count >= limit:
                return


def shapes(n_chains, p_chains, height):
    rails = ("VSS", "VDD")
    for n_variant in chain_variants(n_chains, rails):
        for p_variant in chain_variants(p_chains, rails):
            if height == "single":
                yield ((n_variant, p_variant),)
                continue
            for n_mask in range(1 << len(n_variant)):
                for p_mask in range(1 << len(p_variant)):
                    halves = []
                    for half in range(2):
                        halves.append(([c for i, c in enumerate(n_variant) if (n_mask >> i & 1) == half],
                                       [c for i, c in enumerate(p_variant) if (p_mask >> i & 1) == half]))
                    yield tuple(halves)


def candidates(n_chains, p_chains, height, limit=20000, flips=8):
    """Placements as (half, n chains, p chains, n offset, p offset), at most limit of them."""
    seen = 0
    for shape in shapes(n_chains, p_chains, height):
        per_half = [list(itertools.product(orientations(n, flips), orientations(p, flips))) for n, p in shape]
        for choice in itertools.product(*per_half):
            yield choice
            seen += 1
            if seen >= limit:
                return

