import pytest

from sudyn.build import Builder
from sudyn.netlist import Device, Subckt
from sudyn.place import (Finger, Half, PlacementError, Slot, Spacing, State, bisection, bisections, check_rows, cut,
                         cycles, density, euler_chains, even_out, expand, fingers_of, gathered, group_splits, groups,
                         inner_nets, narrowed, net_graph, peak, signature, slot_orders, state_cycles)
from sudyn.template import Template


def nmos(name, drain, gate, source, w=0.5):
    return Device(name, "nmos", "sg13_lv_nmos", drain, gate, source, "VSS", w, 0.13, 1, 1)


# DIFFUSION CHAINS

def test_or8_pull_down_is_one_chain():
    fingers = [Finger(f"MN{i}", 0, "nmos", f"A{i}", "VSS", "DYN", 500, 130) for i in range(8)]
    fingers.append(Finger("MNOUT", 0, "nmos", "DYN", "Y", "VSS", 500, 130))
    (chain,) = euler_chains(fingers)

    nets = chain.nets
    assert {nets[0], nets[-1]} == {"Y", "VSS"}
    inner = nets[1:] if nets[0] == "Y" else nets[:-1]
    assert all({a, b} == {"VSS", "DYN"} for a, b in zip(inner, inner[1:]))
    assert all(a.right == b.left for a, b in zip(chain.fingers, chain.fingers[1:]))
    assert sorted(f.device for f in chain.fingers) == sorted(f.device for f in fingers)


# FOLDING

def test_wide_device_folds_in_two():
    fingers = fingers_of(nmos("MN0", "Y", "A", "VSS", w=1.0), 500)
    assert [f.w for f in fingers] == [500, 500]
    assert [(f.left, f.right) for f in fingers] == [("VSS", "Y"), ("Y", "VSS")]


def test_width_off_the_grid_is_refused():
    with pytest.raises(PlacementError, match="MN0"):
        fingers_of(nmos("MN0", "Y", "A", "VSS", w=0.505), 500)


def test_device_order_does_not_change_fingers():
    devices = [nmos("MN0", "Y", "A", "VSS", w=1.0), nmos("MN1", "Y", "B", "VSS"), nmos("MN2", "X", "C", "Y", w=1.5)]
    forward = {f for d in devices for f in fingers_of(d, 500)}
    backward = {f for d in reversed(devices) for f in fingers_of(d, 500)}
    assert forward == backward
    assert len(forward) == 6



def test_fingers_below_a_contacted_width_are_refused():
    device = Device("M2", "nmos", "sg13_lv_nmos", "D", "G", "VSS", "VSS", 0.5, 0.13, 1, 1)
    with pytest.raises(PlacementError, match="hold a contact"):
        fingers_of(device, 300)


def test_fingers_at_the_contacted_width_are_kept():
    device = Device("M2", "nmos", "sg13_lv_nmos", "D", "G", "VSS", "VSS", 0.6, 0.13, 1, 1)
    assert [f.w for f in fingers_of(device, 300)] == [300, 300]


def pmos(name, drain, gate, source, w=1.12):
    return Device(name, "pmos", "sg13_lv_pmos", drain, gate, source, "VDD", w, 0.13, 1, 1)


def test_narrow_device_is_refused_with_advice():
    device = Device("MK1", "pmos", "sg13_lv_pmos", "DYN", "VBIAS", "VDD", "VDD", 0.2, 0.13, 1, 1)
    with pytest.raises(PlacementError, match=r"MK1.*0\.30 um.*longer L"):
        fingers_of(device, 1000)


# SLOTS

def test_nand2_gates_align_in_both_rows():
    devices = [nmos("MN0", "Y", "A", "X", 0.74), nmos("MN1", "X", "B", "VSS", 0.74),
               pmos("MP0", "Y", "A", "VDD"), pmos("MP1", "Y", "B", "VDD")]
    fingers = [f for d in devices for f in fingers_of(d, 2000)]
    slots = slot_orders([f for f in fingers if f.kind == "nmos"], [f for f in fingers if f.kind == "pmos"])[0]
    assert len(slots) == 2
    assert all(s.n.gate == s.p.gate for s in slots)
    check_rows(slots)


def test_unrelated_rows_share_columns():
    n = [f for d in [nmos(f"MN{i}", "D", f"A{i}", "VSS") for i in range(4)] for f in fingers_of(d, 2000)]
    p = [f for f in fingers_of(pmos("MP", "E", "C", "VDD"), 2000)]
    slots = slot_orders(n, p)[0]
    assert len(slots) == 4
    check_rows(slots)


def test_slot_orders_are_deterministic():
    n = [f for d in [nmos(f"MN{i}", "D", f"A{i}", "VSS") for i in range(5)] for f in fingers_of(d, 2000)]
    p = [f for f in fingers_of(pmos("MP", "D", "C", "VDD"), 2000)]
    assert slot_orders(n, p) == slot_orders(list(reversed(n)), p)


def test_adjacent_fingers_must_share_diffusion():
    a, b = fingers_of(nmos("MN0", "Y", "A", "VSS"), 2000)[0], fingers_of(nmos("MN1", "Z", "B", "Q"), 2000)[0]
    with pytest.raises(PlacementError, match="meets"):
        check_rows([Slot(a, None), Slot(b, None)])


# FINGER WIDTHS

@pytest.mark.parametrize("order", [0, 1])
def test_finger_caps_start_widest_and_try_each_width(order):
    devices = [nmos("MN0", "Y", "A", "VSS", 0.74), nmos("MN1", "Y", "B", "VSS", 0.5),
               pmos("MP0", "Y", "A", "VDD", 1.12), pmos("MP1", "Y", "B", "VDD", 0.6)]
    if order:
        devices.reverse()
    cell = Subckt("c", ["Y", "A", "B", "VDD", "VSS"], devices, [], "c.cdl", 1)
    builder = Builder(cell, cell.ports, {p: "INOUT" for p in cell.ports}, "single")
    caps = builder.caps()
    template = builder.template
    assert caps[0] == (template.wn_max, template.wp_max)
    assert {c[0] for c in caps} >= {740, 500, 370} and {c[1] for c in caps} >= {1120, 600, 560}
    assert all(c[0] >= 300 and c[1] >= 300 for c in caps)


# HALVES

def or_fingers(count, drain="DYN"):
    devices = [nmos(f"MN{i}", drain, f"A{i}", "VSS") for i in range(count)]
    return [f for d in devices for f in fingers_of(d, 2000)]


def test_net_too_wide_for_one_half_is_cut_across_both():
    n = or_fingers(8)
    p = fingers_of(pmos("MPRE", "DYN", "CLK", "VDD", 0.5), 2000)
    lower, upper = bisection(euler_chains(n), euler_chains(p))
    assert {f.kind for f in lower + upper} == {"nmos", "pmos"}
    assert abs(sum(f.kind == "nmos" for f in lower) - sum(f.kind == "nmos" for f in upper)) <= 1
    assert any(f.right == "DYN" or f.left == "DYN" for f in lower)
    assert any(f.right == "DYN" or f.left == "DYN" for f in upper)


def test_split_keeps_two_clusters_whole():
    # a pull-down into node B and a mirror of B share only B
    n = [f for d in [nmos(f"MN{i}", "A", f"A{i}", "B") for i in range(4)] for f in fingers_of(d, 2000)]
    n += [f for d in [nmos(f"MO{i}", "Y", "C", "VSS") for i in range(4)] for f in fingers_of(d, 2000)]
    lower, upper = bisection(euler_chains(n), [])
    groups = [{f.device[:2] for f in half} for half in (lower, upper)]
    assert sorted(groups, key=sorted) == [{"MN"}, {"MO"}]


def test_split_is_the_same_from_any_finger_order():
    n = or_fingers(6) + fingers_of(nmos("MOUT", "Y", "DYN", "VSS"), 2000)
    p = fingers_of(pmos("MPRE", "DYN", "CLK", "VDD", 0.5), 2000) + fingers_of(pmos("MPO", "Y", "DYN", "VDD"), 2000)
    forward = bisections(euler_chains(n), euler_chains(p))
    backward = bisections(euler_chains(list(reversed(n))), euler_chains(list(reversed(p))))
    mark = lambda found: [[sorted((f.device, f.index) for f in half) for half in pair] for pair in found]
    assert mark(forward) == mark(backward)


def test_every_split_is_offered_mirrored():
    n = or_fingers(4)
    found = bisections(euler_chains(n), [])
    marks = {tuple(tuple(sorted(f.device for f in half)) for half in pair) for pair in found}
    assert all((upper, lower) in marks for lower, upper in marks)


@pytest.mark.parametrize("names", [("MX", "MY"), ("MY", "MX")])
def test_row_is_evened_by_the_finger_that_cuts_least(names):
    # three fingers below and one above: of the two that may move, the one with fewer ties goes
    tied, loose = names
    fingers = [Finger("MA", 0, "nmos", "G", "P", "VSS", 500, 130), Finger("MB", 0, "nmos", "G", "P", "VSS", 500, 130),
               Finger(tied, 0, "nmos", "G", "P", "VSS", 500, 130), Finger(loose, 0, "nmos", "H", "Q", "VSS", 500, 130),
               Finger("MC", 0, "nmos", "H", "Q", "VSS", 500, 130)]
    graph = net_graph(fingers)
    kind = {node: "nmos" for node in graph}
    lower = {("MA", 0), ("MB", 0), (tied, 0), (loose, 0)}
    assert even_out(graph, lower, kind) == {("MA", 0), ("MB", 0), (tied, 0)}


def test_even_rows_are_left_alone():
    fingers = [Finger(f"M{i}", 0, "nmos", "G", "P", "VSS", 500, 130) for i in range(3)]
    graph = net_graph(fingers)
    kind = {node: "nmos" for node in graph}
    assert even_out(graph, {("M0", 0), ("M1", 0)}, kind) == {("M0", 0), ("M1", 0)}
    assert even_out(graph, {("M0", 0), ("M1", 0), ("M2", 0)}, kind) in ({("M0", 0), ("M1", 0)}, {("M0", 0), ("M2", 0)},
                                                                         {("M1", 0), ("M2", 0)})


def test_trunk_nets_weigh_more_when_cut():
    a = Finger("M0", 0, "nmos", "G", "X", "VSS", 500, 130)
    b = Finger("M1", 0, "nmos", "H", "X", "VSS", 500, 130)
    c = Finger("M2", 0, "nmos", "G", "Y", "VSS", 500, 130)
    graph = net_graph([a, b, c])
    assert graph.edges[("M0", 0), ("M1", 0)]["weight"] == 1
    assert graph.edges[("M0", 0), ("M2", 0)]["weight"] == 2


@pytest.mark.parametrize("count, weight", [(5, 2 / 4), (6, 0.5 / 5)])
def test_net_on_a_row_track_weighs_least(count, weight):
    # 5 fingers give B five sides, short of three shared columns; 6 give six
    fingers = [Finger(f"M{i}", 0, "nmos", f"A{i}", "B", "VSS", 500, 130) for i in range(count)]
    graph = net_graph(fingers)
    assert graph.edges[("M0", 0), ("M1", 0)]["weight"] == pytest.approx(weight)


def two_clusters(first, second):
    # a pull-down into B and two devices on C, one of each side of the cut
    fingers = [Finger(f"MN{i}", 0, "nmos", f"A{i}", "B", "VSS", 500, 130) for i in range(4)]
    fingers += [Finger(first, 0, "nmos", "C", "Y", "VSS", 500, 130), Finger(second, 0, "nmos", "C", "Z", "VSS", 500, 130)]
    lower = fingers[:2] + fingers[4:5]
    return [lower, [f for f in fingers if f not in lower]]


@pytest.mark.parametrize("names", [("MX", "MY"), ("MY", "MX")])
def test_gathering_moves_every_device_of_a_net(names):
    halves = two_clusters(*names)
    found = gathered(halves, 8)
    assert found
    for lower, upper in found:
        assert lower and upper
    sides = [{f.device for f in lower} & set(names) for lower, _ in found]
    assert set(names) in sides or set() in sides


def test_gathering_that_lengthens_a_row_past_the_slack_is_left_out():
    halves = two_clusters("MX", "MY")
    longest = lambda pair: max(sum(f.kind == "nmos" for f in half) for half in pair)
    assert all(longest(pair) <= longest(halves) + 1 for pair in gathered(halves, 8, slack=1))
    assert any(longest(pair) == longest(halves) + 1 for pair in gathered(halves, 8, slack=1))
    assert all(longest(pair) <= longest(halves) for pair in gathered(halves, 8, slack=0))


# RANKING

def test_facing_nets_both_ways_round_count_as_a_cycle():
    up = Slot(Finger("M0", 0, "nmos", "P", "X", "VSS", 500, 130), Finger("M1", 0, "pmos", "Q", "Y", "VDD", 500, 130))
    down = Slot(Finger("M2", 0, "nmos", "Q", "VSS", "Z", 500, 130), Finger("M3", 0, "pmos", "P", "VDD", "W", 500, 130))
    assert cycles([up]) == 0
    assert cycles([up, down]) == cycles([down, up]) == 1


def test_density_counts_pending_nets_to_the_end():
    slot = Slot(Finger("M0", 0, "nmos", "G", "X", "VSS", 500, 130), None)
    assert density([slot]) == 0
    assert density([slot], {"X"}) == 1


# GATE LENGTHS

def test_long_gate_widens_only_its_own_column():
    spacing = Spacing(Template("single"))
    short = Finger("M0", 0, "pmos", "A", "X", "VDD", 500, 130)
    long = Finger("M1", 0, "pmos", "B", "VDD", "Y", 300, 400)
    half = Half(0, [Slot(None, short), Slot(None, long)]).lay(spacing, 0)
    assert half.sds[1] - half.sds[0] == 2 * spacing.sd_to_gate(130)
    assert half.sds[2] - half.sds[1] == 2 * spacing.sd_to_gate(400)
    assert half.gates[1] - half.sds[1] == spacing.sd_to_gate(400) > spacing.sd_to_gate(130)


@pytest.mark.parametrize("n_l, p_l, joined", [(130, 130, True), (180, 250, False), (250, 180, False),
                                               (130, 135, False)])
def test_one_poly_line_joins_only_gates_of_one_l(n_l, p_l, joined):
    n = Finger("MN", 0, "nmos", "A", "Y", "VSS", 740, n_l)
    p = Finger("MP", 0, "pmos", "A", "Y", "VDD", 1120, p_l)
    assert Slot(n, p).straight is joined
    assert Slot(n, Finger("MQ", 0, "pmos", "B", "Y", "VDD", 1120, n_l)).straight is False
    assert Slot(n, None).straight is False and Slot(None, p).straight is False


# FOLDING PER HALF

def folded(fingers):
    widths = {}
    for f in fingers:
        widths.setdefault(f.device, []).append(f.w)
    return {name: sorted(ws) for name, ws in widths.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_shorter_row_folds_widest_device_first(order):
    devices = [nmos(f"MN{i}", "A", f"A{i}", "B", 0.96) for i in range(4)]
    devices += [pmos("MP", "A", "Y", "VDD", 1.0), pmos("MQ", "Q", "Y", "VDD", 0.6)][::order]
    fingers = [f for d in devices for f in fingers_of(d, 2000)]
    result = folded(narrowed(fingers, devices))
    assert result["MP"] == [500, 500] and result["MQ"] == [300, 300]
    assert all(result[f"MN{i}"] == [960] for i in range(4))


@pytest.mark.parametrize("count, folds", [(1, [1000]), (2, [500, 500])])
def test_row_folds_only_while_it_stays_no_longer(count, folds):
    devices = [nmos(f"MN{i}", "A", f"A{i}", "B", 0.96) for i in range(count)] + [pmos("MP", "A", "Y", "VDD", 1.0)]
    fingers = [f for d in devices for f in fingers_of(d, 2000)]
    assert folded(narrowed(fingers, devices))["MP"] == folds


def test_device_split_between_halves_keeps_its_fingers():
    devices = [nmos(f"MN{i}", "A", f"A{i}", "B", 0.96) for i in range(4)] + [pmos("MP", "A", "Y", "VDD", 1.2)]
    wide = fingers_of(devices[-1], 600)
    fingers = [f for d in devices[:-1] for f in fingers_of(d, 2000)] + wide[:1]
    assert folded(narrowed(fingers, devices))["MP"] == [600]


@pytest.mark.parametrize("names", [("MX", "MY"), ("MY", "MX")])
def test_gathered_splits_come_least_cut_first(names):
    halves = two_clusters(*names)
    fingers = [f for half in halves for f in half]
    graph = net_graph(fingers)
    cuts = [cut(graph, {(f.device, f.index) for f in lower}) for lower, _ in gathered(halves, 8)]
    assert len(cuts) > 1 and cuts == sorted(cuts)


# SPLIT BY GROUPS

def pmos(name, drain, gate, source, w=0.5):
    return Device(name, "pmos", "sg13_lv_pmos", drain, gate, source, "VDD", w, 0.13, 1, 1)


def test_dual_pair_and_series_stack_are_groups():
    devices = [nmos("MNA", "Y", "A", "X"), nmos("MNB", "X", "B", "VSS"), pmos("MPA", "Y", "A", "VDD"),
               pmos("MPB", "Y", "B", "VDD")]
    assert groups(devices, ["A", "B", "Y"]) == [["MNA", "MNB", "MPA"], ["MPB"]]


@pytest.mark.parametrize("third, ports", [(True, []), (False, ["X"])])
def test_node_with_a_third_device_or_a_port_is_no_stack(third, ports):
    devices = [nmos("MN1", "Y", "A", "X"), nmos("MN2", "X", "B", "VSS")]
    if third:
        devices.append(nmos("MN3", "X", "C", "VSS"))
    assert all(len(group) == 1 for group in groups(devices, ports))


def or_gate(count):
    devices = [nmos(f"MN{i}", "DYN", f"A{i}", "VSS") for i in range(count)]
    devices += [pmos("MPRE", "DYN", "CLK", "VDD"), nmos("MNOUT", "Y", "DYN", "VSS"), pmos("MPOUT", "Y", "DYN", "VDD")]
    return devices


def split_fingers(devices):
    return [f for d in devices for f in fingers_of(d, 500)]


def test_inputs_are_shared_evenly_between_the_halves():
    devices = or_gate(16)
    alias = {f"A{i}": "(input)" for i in range(16)}
    (halves, *_) = group_splits(split_fingers(devices), devices, alias=alias)
    inputs = [sum(f.device.startswith("MN") and f.device[2:].isdigit() for f in half) for half in halves]
    assert sorted(inputs) == [8, 9] or sorted(inputs) == [8, 8]
    together = [{f.device for f in half} >= {"MNOUT", "MPOUT"} or not {f.device for f in half} & {"MNOUT", "MPOUT"}
                for half in halves]
    assert all(together)


@pytest.mark.parametrize("first", ["MNX", "MNY"])
def test_split_of_least_row_length_comes_first(first):
    # two unequal devices: the even split puts them apart whichever is listed first
    devices = [nmos("MNX", "P", "G", "VSS", w=1.0), nmos("MNY", "Q", "H", "VSS", w=1.0), nmos("MNZ", "P", "H", "VSS")]
    devices.sort(key=lambda d: d.name != first)
    (halves, *_) = group_splits(split_fingers(devices), devices)
    lengths = sorted(len(half) for half in halves)
    assert lengths == [2, 3]


@pytest.mark.parametrize("most, offered", [(2 ** 5, True), (2 ** 5 - 1, False)])
def test_too_many_splits_offer_none(most, offered):
    devices = [nmos(f"MN{i}", f"D{i}", f"G{i}", "VSS") for i in range(5)]
    assert bool(group_splits(split_fingers(devices), devices, most=most)) == offered


def input_counts(halves, prefix):
    return sorted(sum(f.device.startswith(prefix) and f.device[len(prefix):].isdigit() for f in half)
                  for half in halves)


@pytest.mark.parametrize("most, offered", [(4, True), (3, False)])
def test_balanced_splits_past_most_offer_none(most, offered):
    # 16 inputs shared 8 and 8, MPRE and the output pair either way: 1 * 2 * 2 splits
    devices = or_gate(16)
    alias = {f"A{i}": "(input)" for i in range(16)}
    found = group_splits(split_fingers(devices), devices, alias=alias, most=most)
    assert bool(found) == offered
    assert all(input_counts(halves, "MN") == [8, 8] for halves in found)


@pytest.mark.parametrize("first", ["six", "three"])
def test_every_pdn_is_balanced(first):
    # six inputs on D go 3 and 3, three on E go 1 and 2, whichever is listed first
    six = [nmos(f"MX{i}", "D", f"A{i}", "VSS") for i in range(6)]
    three = [nmos(f"MY{i}", "E", f"B{i}", "VSS") for i in range(3)]
    devices = six + three if first == "six" else three + six
    alias = {**{f"A{i}": "(a)" for i in range(6)}, **{f"B{i}": "(b)" for i in range(3)}}
    found = group_splits(split_fingers(devices), devices, alias=alias, bounds=10)
    assert found
    assert all(input_counts(halves, "MX") == [3, 3] and input_counts(halves, "MY") == [1, 2] for halves in found)


@pytest.mark.parametrize("reverse", [False, True])
def test_split_with_the_lighter_busier_channel_comes_first(reverse):
    # {M0, M1, M2} shares one net but leaves six nets in its half; {M0, M1, M3} shares two and
    # leaves five and four, so it comes first at the least row length
    devices = [nmos("M0", "F", "C", "VSS"), nmos("M1", "B", "G", "VSS"), nmos("M2", "E", "D", "VSS"),
               nmos("M3", "A", "C", "VSS"), nmos("M4", "A", "C", "VSS"), nmos("M5", "C", "A", "VSS")]
    if reverse:
        devices.reverse()
    (halves, *_) = group_splits(split_fingers(devices), devices)
    lower = {f.device for f in halves[0]}
    assert lower in ({"M0", "M1", "M3"}, {"M2", "M4", "M5"})


# INCREMENTAL RANKING OF THE BEAM

def test_beam_states_keep_cycles_density_and_signature_of_their_slots():
    # an XOR-like half: two nets face each other both ways round, and pins span columns
    devices = [nmos("MNA", "X", "A", "VSS"), nmos("MNB", "Y", "B", "X"), nmos("MNC", "Y", "A", "VSS"),
               pmos("MPA", "Y", "B", "VDD"), pmos("MPB", "Z", "A", "Y"), pmos("MPC", "VDD", "B", "Z")]
    fingers = [f for d in devices for f in fingers_of(d, 500)]
    n = [f for f in fingers if f.kind == "nmos"]
    p = [f for f in fingers if f.kind == "pmos"]
    alias = {"A": "(input)"}
    states, seen, crossed = [State((), tuple(n), tuple(p), None, None)], 0, 0
    while states:
        grown = [child for state in states for child in expand(state, alias)]
        for state in grown:
            seen += 1
            crossed += cycles(state.slots) > 0
            assert state_cycles(state) == cycles(state.slots)
            assert peak(state.spans, len(state.slots)) == density(state.slots)
            assert peak(state.spans, len(state.slots), state.pending()) == density(state.slots, state.pending())
            assert state.plain == signature(state.slots) and state.aliased == signature(state.slots, alias)
        states = [state for state in grown if state.n_left or state.p_left][:40]
    assert seen > 100 and crossed > 0



# SERIES STACKS

def stack_fingers():
    """Two branches of two series nmos each between A and B, a pmos on A and a diode on B."""
    fingers = []
    for i in range(2):
        fingers.append(Finger(f"MA{i}", 0, "nmos", f"A{i}", "A", f"S{i}", 500, 130))
        fingers.append(Finger(f"MB{i}", 0, "nmos", f"B{i}", f"S{i}", "B", 500, 130))
    fingers.append(Finger("MP", 0, "pmos", "Y", "A", "VDD", 500, 130))
    fingers.append(Finger("M1", 0, "nmos", "B", "B", "VSS", 500, 130))
    return fingers


def test_inner_node_of_a_stack():
    assert inner_nets(stack_fingers(), ports=("A0", "A1", "B0", "B1", "Y")) == {"S0", "S1"}


@pytest.mark.parametrize("extra, ports, gone", [
    # a third device on the node
    (Finger("MC", 0, "nmos", "C", "S0", "VSS", 500, 130), (), "S0"),
    # a gate on the node
    (Finger("MC", 0, "pmos", "S0", "VDD", "Q", 500, 130), (), "S0"),
    # the node is a port
    (None, ("S0",), "S0"),
])
def test_node_with_more_than_two_fingers_is_no_inner_node(extra, ports, gone):
    fingers = stack_fingers() + ([extra] if extra else [])
    found = inner_nets(fingers, ports)
    assert gone not in found and "S1" in found


def test_folded_device_node_and_rails_are_no_inner_nodes():
    # two fingers of one device meet on D; a series pair meets on VSS
    fingers = [Finger("MN", 0, "nmos", "G", "D", "Q", 500, 130), Finger("MN", 1, "nmos", "G", "Q", "D", 500, 130),
               Finger("MX", 0, "nmos", "H", "R", "VSS", 500, 130), Finger("MY", 0, "nmos", "H", "VSS", "T", 500, 130)]
    assert inner_nets(fingers) == frozenset()


@pytest.mark.parametrize("reverse", [False, True])
def test_stacks_stay_whole_in_every_order(reverse):
    fingers = stack_fingers()
    inner = inner_nets(fingers, ("A0", "A1", "B0", "B1", "Y"))
    n = [f for f in fingers if f.kind == "nmos"]
    orders = slot_orders(list(reversed(n)) if reverse else n, [f for f in fingers if f.kind == "pmos"], inner=inner)
    assert orders
    for slots in orders:
        half = Half(0, slots)
        nets = half.sd_nets("n")
        for net in inner:
            # each inner node is one column, shared by the two fingers of its stack
            columns = [index for index, found in enumerate(nets) if found == net]
            assert len(columns) == 1 and len(half.neighbours("n", columns[0])) == 2, (net, nets)
