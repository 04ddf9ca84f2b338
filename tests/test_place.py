import pytest

from sudyn.netlist import Device
from sudyn.place import Finger, PlacementError, euler_chains, fingers_of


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
