import pytest

from sudyn.build import Builder
from sudyn.netlist import Device, Subckt
from sudyn.place import Finger, PlacementError, Slot, check_rows, euler_chains, fingers_of, slot_orders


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
