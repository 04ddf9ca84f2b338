import os
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from sudyn.rules import layer
from sudyn.verilog import read_ports

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "generator"
CELL = "sudyn_sfld_or8_1"
NETLIST = ROOT / "cells" / f"{CELL}.cdl"
MODEL = ROOT / "cells" / f"{CELL}.v"
RAILS = ("VDD", "VSS")


def sudyn(*args):
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "sudyn.cli", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def build(out):
    run = sudyn("build", NETLIST, "--out", out)
    assert run.returncode == 0, run.stderr
    return out


def lef_pins(text):
    """Rectangles of every PIN, in nm, in the order of the LEF."""
    pins, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
            pins[name] = []
        elif words[:1] == ["END"] and words[1:] == [name]:
            name = None
        elif name and words[:1] == ["RECT"]:
            pins[name].append(tuple(round(float(v) * 1000) for v in words[1:5]))
    return pins


def size(text):
    words = next(line.split() for line in text.splitlines() if line.split()[:1] == ["SIZE"])
    return round(float(words[1]) * 1000), round(float(words[3]) * 1000)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def library(built):
    return gdstk.read_gds(str(built / "gds" / f"{CELL}.gds"), unit=1e-9)


@pytest.fixture(scope="module")
def lef(built):
    return (built / "lef" / f"{CELL}.lef").read_text()


# GDS

def test_nothing_on_nbulay(library):
    number, datatype = layer("nbulay_drw")
    (cell,) = library.top_level()
    assert [p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)] == []


def test_labels_sit_on_pins_of_their_net(library, lef):
    (cell,) = library.top_level()
    pin_layer, text_layer = layer("metal1_pin"), layer("metal1_text")
    pins = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == pin_layer]
    pins = [tuple(round(v) for corner in box for v in corner) for box in pins]
    labels = [l for l in cell.labels if (l.layer, l.texttype) == text_layer]
    rects = lef_pins(lef)
    _, ports, _ = read_ports(MODEL)
    assert {l.text for l in labels} == set(ports)

    inside = lambda x, y, box: box[0] <= x <= box[2] and box[1] <= y <= box[3]
    covers = lambda outer, box: outer[0] <= box[0] and outer[1] <= box[1] and outer[2] >= box[2] and outer[3] >= box[3]
    for label in labels:
        x, y = (round(v) for v in label.origin)
        homes = [box for box in pins if inside(x, y, box)]
        assert homes, f"label {label.text} at {x}, {y} is on no pin shape"
        for box in homes:
            assert any(covers(rect, box) for rect in rects[label.text]), f"pin under {label.text} is another net"
            if label.text not in RAILS:
                assert box[2] - box[0] >= 360
                assert (box[1] + box[3]) % (2 * 420) == 0


# LEF

def test_lef_pins_follow_the_model(lef):
    _, ports, _ = read_ports(MODEL)
    assert ports == ["Y", "CLK"] + [f"A{i}" for i in range(8)] + ["VDD", "VSS"]
    assert list(lef_pins(lef)) == ports


def test_lef_frame(built, lef):
    width, height = size(lef)
    assert width % 480 == 0
    assert height == 7560
    lines = [line.strip() for line in lef.splitlines()]
    assert "SITE sudyn_dh ;" in lines
    assert "SYMMETRY X ;" in lines
    assert size((built / "lef" / "sudyn_dh.lef").read_text()) == (480, 7560)


def test_build_is_deterministic(built, lef, tmp_path):
    again = build(tmp_path)
    assert (again / "lef" / f"{CELL}.lef").read_bytes() == (built / "lef" / f"{CELL}.lef").read_bytes()


# SIGNOFF LIST

def test_signoff_port_order_matches_models():
    central = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())
    model = central["library"]["verilog"]
    assert central["cell"]
    for cell in central["cell"]:
        _, ports, _ = read_ports(ROOT / model.format(cell=cell["name"]), cell["name"])
        assert cell["ports"].split() == ports, cell["name"]


# REFUSED NETLISTS

@pytest.mark.parametrize("name", ["m2", "extra_port"])
def test_cli_refuses_netlist(tmp_path, name):
    netlist = CASES / f"{name}.cdl"
    run = sudyn("build", netlist, "--out", tmp_path)
    assert run.returncode != 0
    named = [path.name for path in (netlist, netlist.with_suffix(".v")) if path.name in run.stderr]
    assert named, run.stderr


def test_no_via_on_the_middle_rail(library):
    (cell,) = library.top_level()
    middle, half = 3780, 220
    vias = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer("via1_drw")]
    assert vias
    for (x0, y0), (x1, y1) in vias:
        assert round(y0) >= middle + half or round(y1) <= middle - half
