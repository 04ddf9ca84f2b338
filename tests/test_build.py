import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from sudyn.rules import layer
from lefs import lef_pins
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


def size(text):
    words = next(line.split() for line in text.splitlines() if line.split()[:1] == ["SIZE"])
    return round(float(words[1]) * 1000), round(float(words[3]) * 1000)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def lef(built):
    return (built / "lef" / f"{CELL}.lef").read_text()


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


# SIGNOFF LIST

@pytest.mark.parametrize("config", ["central", "sudyn"])
def test_signoff_port_order_matches_models(config):
    read = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    model = read["library"]["verilog"]
    assert read["cell"]
    for cell in read["cell"]:
        _, ports, _ = read_ports(ROOT / model.format(cell=cell["name"]), cell["name"])
        assert cell["ports"].split() == ports, cell["name"]


def make_list(name):
    match = re.search(rf"^{name} = (.*)$", (ROOT / "Makefile").read_text(), re.M)
    assert match, f"no {name} in the Makefile"
    return match.group(1).split()


def test_stages_share_out_the_cells_of_the_configurations():
    central = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())
    library = tomllib.loads((ROOT / "signoff" / "sudyn.toml").read_text())
    assert central["library"]["cells"] == make_list("CENTRAL")
    assert [cell["name"] for cell in library["cell"]] == make_list("CENTRAL") + make_list("EXTENSION")


# REFUSED NETLISTS

@pytest.mark.parametrize("name", ["m2", "extra_port", "garbled", "missing"])
def test_cli_refuses_netlist(tmp_path, name):
    netlist = CASES / f"{name}.cdl"
    run = sudyn("build", netlist, "--out", tmp_path)
    assert run.returncode != 0
    named = [path.name for path in (netlist, netlist.with_suffix(".v")) if path.name in run.stderr]
    assert named, run.stderr
    assert not (tmp_path / "gds").exists()


@pytest.fixture(scope="module")
def library(built):
    return gdstk.read_gds(str(built / "gds" / f"{CELL}.gds"), unit=1e-9)


def test_no_via_on_the_middle_rail(library):
    (cell,) = library.top_level()
    middle, half = 3780, 220
    vias = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer("via1_drw")]
    assert vias
    for (x0, y0), (x1, y1) in vias:
        assert round(y0) >= middle + half or round(y1) <= middle - half
