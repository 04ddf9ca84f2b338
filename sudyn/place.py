import itertools
import math
from dataclasses import dataclass, field

import networkx

from .route import TRACKED
from .rules import grid, rule
from .template import nm

RAILS = ("VSS", "VDD")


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

    def facing(self, net):
        """This finger turned so that its left diffusion is net, or None."""
        if self.left == net:
            return self
        if self.right == net:
            return self.flipped()
        return None

    @property
    def shape(self):
        return (self.gate, self.left, self.right, self.w, self.l)


@dataclass
class Chain:
    kind: str
    fingers: list

    @property
    def nets(self):
        return [self.fingers[0].left] + [finger.right for finger in self.fingers]


# FINGERS

def contacted_width():
    return nm(rule("Cnt.a")) + 2 * nm(rule("Cnt.c"))


def fingers_of(device, cap):
    w = nm(device.w)
    least = contacted_width()
    if w < least * device.ng:
        raise PlacementError(
            f"{device.name}: w={device.w:g} um in {device.ng} finger(s) is narrower than a contacted finger "
            f"({least / 1000:.2f} um); keep W at {least / 1000:.2f} um a finger or more and make the device "
            f"weaker with a longer L")
    step = nm(grid())
    count = device.ng
    while True:
        width = w // count
        if width < least:
            raise PlacementError(f"{device.name}: w={device.w:g} um does not fold into fingers of at most "
                                 f"{cap / 1000:g} um that hold a contact")
        if width * count == w and width % step == 0 and width <= cap:
            break
        count += 1
    fingers = []
    for index in range(count):
        left, right = (device.source, device.drain) if index % 2 == 0 else (device.drain, device.source)
        fingers.append(Finger(device.name, index, device.kind, device.gate, left, right, width, nm(device.l)))
    return fingers


# DIFFUSION CHAINS

def euler_chains(fingers, rails=RAILS):
    graph = networkx.MultiGraph()
    for finger in sorted(fingers, key=lambda f: (f.device, f.index)):
        graph.add_edge(finger.left, finger.right, finger=finger)

    chains = []
    for component in sorted(networkx.connected_components(graph), key=lambda c: sorted(c)):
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
        chains += [Chain(trail[0].kind, trail) for trail in trails]
    return chains


# SLOTS

@dataclass(frozen=True)
class Slot:
    """One gate column: at most one N finger and one P finger."""
    n: Finger | None
    p: Finger | None

    def finger(self, side):
        return self.n if side == "n" else self.p

    @property
    def straight(self):
        """One poly line serves both gates: one net at one L."""
        return straight(self.n, self.p)


def straight(n, p):
    return n is not None and p is not None and n.gate == p.gate and n.l == p.l


def inner_nets(fingers, ports=()):
    """Inner nodes of series stacks: nets that join the diffusion of exactly two fingers of two
    devices and nothing else, no gate, no port, no rail and no third finger.

    The two fingers of such a node are placed side by side, so that the node is one diffusion
    column that they share, with no contact and no wire."""
    ends = {}
    for finger in fingers:
        for net in (finger.left, finger.right):
            ends.setdefault(net, []).append(finger.device)
    gates = {finger.gate for finger in fingers}
    return frozenset(net for net, devices in ends.items()
                     if len(devices) == 2 and devices[0] != devices[1]
                     and net not in gates and net not in ports and net not in RAILS)


def row_options(open_net, remaining, inner=frozenset()):
    """Fingers that may take the next slot of a row, each once by shape; a row starts on no inner
    node of a stack, so that a stack is never entered at its middle."""
    if not remaining:
        return []
    seen, options = set(), []
    if open_net is not None:
        candidates = [f.facing(open_net) for f in remaining]
        candidates = [f for f in candidates if f is not None]
    else:
        degree = {}
        for f in remaining:
            for net in (f.left, f.right):
                degree[net] = degree.get(net, 0) + 1
        ends = {net for net, count in degree.items() if count % 2}
        candidates = [g for f in remaining for g in (f, f.flipped())
                      if (not ends or g.left in ends) and g.left not in inner]
    for finger in candidates:
        if finger.shape not in seen:
            seen.add(finger.shape)
            options.append(finger)
    return options


def take(remaining, finger):
    for index, other in enumerate(remaining):
        if other.device == finger.device and other.index == finger.index:
            return remaining[:index] + remaining[index + 1:]
    raise KeyError(finger.device)


@dataclass(frozen=True)
class State:
    slots: tuple
    n_left: tuple
    p_left: tuple
    n_open: str | None
    p_open: str | None
    mixed: int = 0
    paired: int = 0
    plain: tuple = ()      # signature(slots)
    aliased: tuple = ()    # signature(slots, alias)
    facing: frozenset = frozenset()    # pairs of cycles() from the gates and the closed diffusion columns
    spans: dict = field(default_factory=dict, compare=False)    # (first, last) point of each net, as density()

    def pending(self):
        return {net for f in self.n_left + self.p_left for net in (f.gate, f.left, f.right)}

    def bound(self):
        return len(self.slots) + max(len(self.n_left), len(self.p_left))


def expand(state, alias=None, inner=frozenset()):
    alias = alias or {}
    shape = lambda f: f.shape if f else ()
    named = lambda f: (alias.get(f.gate, f.gate),) + f.shape[1:] if f else ()
    n_options = row_options(state.n_open, state.n_left, inner)
    p_options = row_options(state.p_open, state.p_left, inner)
    moves = [(n, p) for n in n_options for p in p_options]
    # an empty slot in a row is where its diffusion breaks, which it never does on an inner node
    n_held, p_held = state.n_open in inner, state.p_open in inner
    moves += [(n, None) for n in n_options] if not p_held else []
    moves += [(None, p) for p in p_options] if not n_held else []
    if not moves and not (n_held or p_held):
        moves = [(None, None)]    # both rows end on a net that nothing left continues
    result = []
    last = state.slots[-1] if state.slots else Slot(None, None)
    for n, p in moves:
        # the diffusion column left of the new slot is now closed
        column = facing_pair(last.n.right if last.n else n.left if n else None,
                             last.p.right if last.p else p.left if p else None)
        gate = (n.gate, p.gate) if n and p and n.gate != p.gate else None
        spans = add_spans(dict(state.spans), len(state.slots), (n, p))
        result.append(State(
            state.slots + (Slot(n, p),),
            take(state.n_left, n) if n else state.n_left,
            take(state.p_left, p) if p else state.p_left,
            n.right if n else None,
            p.right if p else None,
            state.mixed + (n is not None and p is not None and n.gate != p.gate),
            state.paired + straight(n, p),
            state.plain + ((shape(n), shape(p)),),
            state.aliased + ((named(n), named(p)),),
            state.facing | {pair for pair in (column, gate) if pair},
            spans,
        ))
    return result


def add_spans(spans, index, fingers):
    for finger in fingers:
        if finger is None:
            continue
        for net, at in ((finger.gate, 2 * index + 1), (finger.left, 2 * index), (finger.right, 2 * index + 2)):
            if net in RAILS:
                continue
            span = spans.get(net)
            spans[net] = (at, at) if span is None else (min(span[0], at), max(span[1], at))
    return spans


def facing_pair(n_net, p_net):
    if n_net and p_net and n_net != p_net and n_net not in RAILS and p_net not in RAILS:
        return n_net, p_net
    return None


def state_cycles(state):
    """cycles(state.slots), from the pairs closed so far and the open column at the right end."""
    last = state.slots[-1] if state.slots else Slot(None, None)
    end = facing_pair(last.n.right if last.n else None, last.p.right if last.p else None)
    return both_ways(state.facing | {end} if end else state.facing)


def both_ways(facing):
    return sum((b, a) in facing for a, b in facing) // 2


# two rankings of the beam: fewest columns of two gates first, or fewest nets over a column first
RANKINGS = {
    "aligned": lambda s, least: (max(s.bound(), least), state_cycles(s), s.mixed, -s.paired, len(s.slots),
                                 peak(s.spans, len(s.slots))),
    "dense": lambda s, least: (max(s.bound(), least), state_cycles(s), peak(s.spans, len(s.slots), s.pending()),
                               s.mixed, -s.paired, len(s.slots)),
}


def slot_orders(n_fingers, p_fingers, beam=24, keep=12, alias=None, least=0, inner=frozenset()):
    """Slot sequences of one half, best first, taken in turn from two beam searches.

    Each beam search runs over the slots from left to right and keeps the states that rank
    best, one by the columns where the N and P gates agree and one by channel density. Where
    the N and P networks are duals the first finds the common gate order of both Euler paths,
    since every aligned pair extends both rows. Orders of up to least slots count as equally
    short, because the other half of the cell is that long anyway.
    """
    # an inner node whose two fingers are both in this half keeps them side by side
    present = {}
    for finger in list(n_fingers) + list(p_fingers):
        for net in (finger.left, finger.right):
            present[net] = present.get(net, 0) + 1
    held = frozenset(net for net in inner if present.get(net) == 2)
    lists = [beam_search(n_fingers, p_fingers, lambda state: rank(state, least), beam, alias, held)
             for rank in RANKINGS.values()]
    result, seen = [], set()
    for state in itertools.chain.from_iterable(itertools.zip_longest(*lists)):
        if state is None:
            continue
        mark = state.aliased
        if mark not in seen:
            seen.add(mark)
            result.append(list(state.slots))
        if len(result) == keep:
            break
    return result


def beam_search(n_fingers, p_fingers, rank, beam, alias, inner=frozenset()):
    order = lambda fingers: tuple(sorted(fingers, key=lambda f: (f.device, f.index)))
    states = [State((), order(n_fingers), order(p_fingers), None, None)]
    done = []
    while states:
        grown = []
        for state in states:
            for child in expand(state, alias, inner):
                (done if not child.n_left and not child.p_left else grown).append(child)
        grown.sort(key=lambda s: (rank(s), s.plain))
        unique, seen = [], set()
        for state in grown:
            mark = (state.aliased, state.n_open or "", state.p_open or "")
            if mark in seen:
                continue
            seen.add(mark)
            unique.append(state)
        states = unique[:beam]
    done.sort(key=lambda s: (rank(s), s.plain))
    return done


def signature(slots, alias=None):
    """Slot contents by shape; nets that alias maps are counted as one, so that orders that
    only exchange such inputs are not kept twice."""
    alias = alias or {}
    shape = lambda f: (alias.get(f.gate, f.gate),) + f.shape[1:] if f else ()
    return tuple((shape(s.n), shape(s.p)) for s in slots)


def interchangeable(devices, ports):
    """Input ports that drive exactly one gate and touch no diffusion, mapped to one name.

    Slot orders that differ only by exchanging such inputs (the inputs of an OR) route alike.
    """
    gates, diffusion = {}, set()
    for device in devices:
        gates[device.gate] = gates.get(device.gate, 0) + 1
        diffusion |= {device.drain, device.source}
    return {net: "(input)" for net in ports if gates.get(net) == 1 and net not in diffusion}


def cycles(slots):
    """Pairs of nets that face each other both ways round, N below P in one column and P below
    N in another, which only a dogleg can route."""
    facing = set()
    for slot in slots:
        if slot.n and slot.p and slot.n.gate != slot.p.gate:
            facing.add((slot.n.gate, slot.p.gate))
    half = Half(0, list(slots))
    facing |= {facing_pair(n_net, p_net) for n_net, p_net in zip(half.sd_nets("n"), half.sd_nets("p"))} - {None}
    return both_ways(facing)


def density(slots, pending=()):
    """Most nets that span one column, a first estimate of the channel; nets in pending still
    have fingers to place and are counted to the right end."""
    spans = {}
    for index, slot in enumerate(slots):
        add_spans(spans, index, (slot.n, slot.p))
    return peak(spans, len(slots), pending)


def peak(spans, length, pending=()):
    end = 2 * length
    # net count over each column point from 0 to end, as a running sum
    step = [0] * (end + 2)
    for net, (low, high) in spans.items():
        if net in pending:
            high = end + 1
        if high > low:
            step[low] += 1
            step[min(high, end) + 1] -= 1
    most = count = 0
    for change in step[:end + 1]:
        count += change
        most = max(most, count)
    return most


# HALVES OF A DOUBLE-HEIGHT CELL

SEED = 13


def net_graph(fingers):
    """Fingers joined by the signal nets they share. A cut net weighs 2 where it would need a
    trunk in both halves (a gate, or more than two fingers), 1 between two fingers, and 1/2
    where it has about TRACKED N diffusion columns or more, which a row track joins and a
    crossing reaches straight down."""
    graph = networkx.Graph()
    order = sorted(fingers, key=lambda f: (f.device, f.index))
    for finger in order:
        graph.add_node((finger.device, finger.index))
    members, columns = {}, {}
    for finger in order:
        for net, role in ((finger.gate, "gate"), (finger.left, "sd"), (finger.right, "sd")):
            if net not in RAILS:
                members.setdefault(net, {}).setdefault((finger.device, finger.index), set()).add(role)
        if finger.kind == "nmos":
            for net in {finger.left, finger.right} - set(RAILS):
                columns[net] = columns.get(net, 0) + 1
    for net in sorted(members):
        nodes = sorted(members[net])
        if len(nodes) < 2:
            continue
        trunk = len(nodes) > 2 or any("gate" in roles for roles in members[net].values())
        # most columns are shared by two fingers, so 2 * TRACKED finger sides stand for TRACKED columns
        weight = 0.5 if columns.get(net, 0) >= 2 * TRACKED else 2 if trunk else 1
        for a, b in itertools.combinations(nodes, 2):
            old = graph.edges[a, b]["weight"] if graph.has_edge(a, b) else 0
            graph.add_edge(a, b, weight=old + weight / (len(nodes) - 1))
    return graph


def cut(graph, lower):
    # the edge list is read once per graph, because the bisection asks for thousands of cuts
    edges = graph.graph.get("edges")
    if edges is None:
        edges = graph.graph["edges"] = [(a, b, data["weight"]) for a, b, data in graph.edges(data=True)]
    return sum(weight for a, b, weight in edges if (a in lower) != (b in lower))


def even_out(graph, lower, kind):
    """Moves fingers from the fuller half of each row until the rows differ by one at most,
    each time the finger whose move adds least to the cut."""
    lower = set(lower)
    for row in ("nmos", "pmos"):
        while True:
            below = sorted((node for node in lower if kind[node] == row), key=str)
            above = sorted((node for node in graph if node not in lower and kind[node] == row), key=str)
            if abs(len(below) - len(above)) <= 1:
                break
            heavy = below if len(below) > len(above) else above
            node = min(heavy, key=lambda node: (cut(graph, lower ^ {node}), str(node)))
            lower ^= {node}
    return lower


def narrowed(fingers, devices):
    """The fingers of one half with its shorter row folded narrower, widest device first, for
    as long as that row stays no longer than the other. A narrower row leaves more of the
    channel free. Devices with fingers in the other half keep theirs."""
    by_name = {d.name: d for d in devices}
    result = list(fingers)
    for kind, other in (("nmos", "pmos"), ("pmos", "nmos")):
        while True:
            row = [f for f in result if f.kind == kind]
            spare = sum(f.kind == other for f in result) - len(row)
            counts = {}
            for f in row:
                counts[f.device] = counts.get(f.device, 0) + 1
            whole = [(f.w, f.device) for f in row if f.index == 0 and counts[f.device] == len(fingers_of(by_name[f.device], f.w))]
            refold = None
            for w, name in sorted(set(whole), key=lambda item: (-item[0], item[1])):
                count = counts[name]
                try:
                    new = fingers_of(by_name[name], w * count // (count + 1))
                except PlacementError:
                    continue
                if len(new) - count <= spare:
                    refold = (name, new)
                    break
            if spare <= 0 or refold is None:
                break
            result = [f for f in result if f.device != refold[0]] + refold[1]
    return result


def groups(devices, ports=()):
    """Devices that go to one half together, each group a sorted list of names.

    An N and a P device on one gate that share a signal diffusion net are a dual static pair,
    and two devices joined by a node that nothing else touches (no gate, no port, no third
    device) are one series stack.
    """
    parent = {d.name: d.name for d in devices}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    def join(a, b):
        parent[root(a)] = root(b)

    for n in devices:
        for p in devices:
            if n.kind == "nmos" and p.kind == "pmos" and n.gate == p.gate and \
                    ({n.source, n.drain} & {p.source, p.drain}) - set(RAILS):
                join(n.name, p.name)
    gates = {d.gate for d in devices}
    users = {}
    for device in devices:
        for net in {device.source, device.drain}:
            users.setdefault(net, set()).add(device.name)
    for net, names in sorted(users.items()):
        if len(names) == 2 and net not in RAILS and net not in gates and net not in ports:
            join(*sorted(names))
    found = {}
    for device in devices:
        found.setdefault(root(device.name), []).append(device.name)
    return sorted(sorted(names) for names in found.values())


def group_splits(fingers, devices, ports=(), alias=None, bounds=3, most=4096):
    """Splits of whole groups between the halves, lower half first: for each of the bounds
    least row lengths, the split whose busier half has the fewest nets, then the one with the
    fewest nets in both halves.

    Groups of one shape (the inputs of a PDN with their branches) are counted, not named, and
    shared evenly between the halves, so that an OR16 puts eight inputs in each half. Where
    the splits still number more than most, none is offered and the Kernighan-Lin cuts stand
    alone.
    """
    alias = alias or {}
    by_device = {d.name: d for d in devices}
    members = {}
    for finger in fingers:
        members.setdefault(finger.device, []).append(finger)
    classes = {}
    for names in groups(devices, ports):
        shape = tuple(sorted((by_device[n].kind, by_device[n].w, by_device[n].l, len(members[n]),
                              alias.get(by_device[n].gate, by_device[n].gate), by_device[n].source, by_device[n].drain)
                             for n in names))
        classes.setdefault(shape, []).append(names)
    classes = list(classes.values())
    # a class of several groups of one shape (a PDN's inputs with their branches) is shared evenly
    choices = [sorted({len(c) // 2, (len(c) + 1) // 2}) if len(c) > 1 else [0, 1] for c in classes]
    if math.prod(len(c) for c in choices) > most:
        return []
    rows = lambda names: (sum(f.kind == "nmos" for n in names for f in members[n]),
                          sum(f.kind == "pmos" for n in names for f in members[n]))
    nets_of = lambda names: {net for n in names for net in (by_device[n].gate, by_device[n].source,
                                                            by_device[n].drain)} - set(RAILS)
    everything = [n for c in classes for g in c for n in g]
    best = {}
    for counts in itertools.product(*choices):
        lower = [n for c, k in zip(classes, counts) for g in c[:k] for n in g]
        if not lower or len(lower) == len(everything):
            continue
        upper = [n for n in everything if n not in lower]
        bound = max(rows(lower) + rows(upper))
        shared = len(nets_of(lower) & nets_of(upper))
        mark = (max(len(nets_of(lower)), len(nets_of(upper))), shared, sorted(lower))
        if bound not in best or mark < best[bound]:
            best[bound] = mark
    result = []
    for bound in sorted(best)[:bounds]:
        lower = set(best[bound][-1])
        result.append([[f for f in fingers if f.device in lower], [f for f in fingers if f.device not in lower]])
    return result


def bisections(n_chains, p_chains, moves=4, grouped=(), cuts=None):
    """Ways to share the fingers between the halves, lower half first, each also mirrored.

    First the splits by groups given in grouped. Then the Kernighan-Lin cuts, with the
    shorter row padded and with both rows even, from both starts of the P row (its first half
    below, or above). Then a bounded local search around the first cut: the least-cut splits
    that gather one signal net's devices into either half. A caller that has the cuts of the
    same chains already (the result with no grouped) passes them in cuts.
    """
    found, seen = [], set()

    def offer(halves):
        for pair in (halves, halves[::-1]):
            mark = tuple(tuple((f.device, f.index) for f in half) for half in pair)
            if mark not in seen and all(pair):
                seen.add(mark)
                found.append(pair)

    for halves in grouped:
        offer(halves)
    if cuts is not None:
        for halves in cuts:
            offer(halves)
        return found
    first = None
    for pad, flip in itertools.product((True, False), (False, True)):
        halves = bisection(n_chains, p_chains, flip, pad)
        first = first or halves
        offer(halves)
    for halves in gathered(first, moves):
        offer(halves)
    return found


def gathered(halves, count, slack=3):
    """The count splits of least cut that move every device of one signal net of two devices
    or more into one half, where the longer row grows by slack fingers at most."""
    fingers = [f for half in halves for f in half]
    graph = net_graph(fingers)
    lower = {(f.device, f.index) for f in halves[0]}
    length = lambda part: max(sum(f.kind == kind and ((f.device, f.index) in part) == below for f in fingers)
                              for kind in ("nmos", "pmos") for below in (True, False))
    longest = length(lower) + slack
    nets = sorted({net for f in fingers for net in (f.gate, f.left, f.right)} - set(RAILS))
    options = []
    for net in nets:
        devices = {f.device for f in fingers if net in (f.gate, f.left, f.right)}
        if len(devices) < 2:
            continue
        members = {(f.device, f.index) for f in fingers if f.device in devices}
        for below, part in ((True, lower | members), (False, lower - members)):
            if part != lower and 0 < len(part) < len(fingers) and length(part) <= longest:
                options.append((round(cut(graph, part), 6), length(part), net, below, part))
    options.sort(key=lambda option: option[:4])
    return [[[f for f in fingers if (f.device, f.index) in part], [f for f in fingers if (f.device, f.index) not in part]]
            for *_, part in options[:count]]


def bisection(n_chains, p_chains, flip=False, pad=True):
    """The two halves of a double-height cell, lower first, by a Kernighan-Lin min cut.

    The bisection keeps the number of nodes in each half, so with pad the shorter row is padded
    with unconnected nodes to let its fingers move freely. It starts from the constructive order
    (the Euler chains of each row, the first half of every row below), and then each row is
    evened out by moving the finger that adds least to the cut.
    """
    fingers = [f for chain in n_chains + p_chains for f in chain.fingers]
    graph = net_graph(fingers)
    kind = {(f.device, f.index): f.kind for f in fingers}
    rows = {"nmos": [(f.device, f.index) for chain in n_chains for f in chain.fingers],
            "pmos": [(f.device, f.index) for chain in p_chains for f in chain.fingers]}
    short = min(rows, key=lambda row: (len(rows[row]), row))
    long = "pmos" if short == "nmos" else "nmos"
    for number in range(len(rows[long]) - len(rows[short]) if pad else 0):
        node = ("~", number)
        graph.add_node(node)
        kind[node] = short
        rows[short].append(node)
    lower = set()
    for name, row in rows.items():
        middle = (len(row) + 1) // 2
        lower |= set(row[middle:] if flip and name == "pmos" else row[:middle])
    upper = set(graph) - lower
    if lower and upper:
        # rows of one finger each leave the upper half empty in the constructive order: nothing to cut
        found = networkx.algorithms.community.kernighan_lin_bisection(graph, (lower, upper), weight="weight", seed=SEED)
        lower = set(max(found, key=lambda part: (len(part & lower), sorted(part, key=str))))

    lower = even_out(graph, lower, kind)
    by_node = {(f.device, f.index): f for f in fingers}
    return [[by_node[node] for node in sorted(lower, key=str) if node in by_node],
            [by_node[node] for node in sorted(set(graph) - lower, key=str) if node in by_node]]


# COLUMN GEOMETRY

class Spacing:
    def __init__(self, template):
        self.template = template
        self.contact = nm(rule("Cnt.a"))
        self.contact_gate = nm(rule("Cnt.f"))
        self.enclosure = nm(rule("Cnt.c"))
        self.half_contact = self.contact // 2 + self.enclosure
        self.first = template.keepout["activ"] + self.half_contact

    def sd_to_gate(self, l):
        return self.contact // 2 + self.contact_gate + l // 2


@dataclass
class Half:
    """The slots of one half with their x positions, in the half's own frame."""
    index: int
    slots: list
    offset: int = 0
    gates: list = field(default_factory=list)       # x of each slot
    sds: list = field(default_factory=list)         # x of each diffusion column, len(slots) + 1

    def lay(self, spacing, offset):
        self.offset = offset
        x = spacing.first + offset
        self.sds, self.gates = [x], []
        for slot in self.slots:
            l = max((f.l for f in (slot.n, slot.p) if f is not None), default=nm(rule("Gat.a")))
            x += spacing.sd_to_gate(l)
            self.gates.append(x)
            x += spacing.sd_to_gate(l)
            self.sds.append(x)
        return self

    @property
    def right(self):
        return self.sds[-1]

    def row(self, side):
        return [slot.finger(side) for slot in self.slots]

    def sd_nets(self, side):
        """Net of each diffusion column of a row, None where the row has no diffusion."""
        fingers = self.row(side)
        nets = []
        for index in range(len(fingers) + 1):
            left = fingers[index - 1] if index > 0 else None
            right = fingers[index] if index < len(fingers) else None
            nets.append(left.right if left else right.left if right else None)
        return nets

    def neighbours(self, side, index):
        fingers = self.row(side)
        return [f for f in (fingers[index - 1] if index > 0 else None,
                            fingers[index] if index < len(fingers) else None) if f is not None]

    def sd_width(self, side, index):
        """Height of the contacts of a diffusion column: the narrower finger where the width steps."""
        return min((f.w for f in self.neighbours(side, index)), default=0)

    def actives(self, side, spacing):
        """(x0, x1, w) of every finger's diffusion.

        Where two fingers of different widths share a column, both stop at the contact's edge
        instead of enclosing it, so that neither corner comes within Gat.d of the other's gate.
        """
        result = []
        fingers = self.row(side)
        for index, finger in enumerate(fingers):
            if finger is None:
                continue
            ends = []
            for sd, other in ((self.sds[index], fingers[index - 1] if index > 0 else None),
                              (self.sds[index + 1], fingers[index + 1] if index + 1 < len(fingers) else None)):
                reach = spacing.contact // 2 if other is not None and other.w != finger.w else spacing.half_contact
                ends.append(reach)
            result.append((self.sds[index] - ends[0], self.sds[index + 1] + ends[1], finger.w))
        return result


def check_rows(slots):
    """Adjacent fingers of a row share their diffusion net."""
    for side in ("n", "p"):
        previous = None
        for slot in slots:
            finger = slot.finger(side)
            if finger is not None and previous is not None and previous.right != finger.left:
                raise PlacementError(f"{finger.device}: diffusion {finger.left} meets {previous.right}")
            previous = finger
