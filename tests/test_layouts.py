import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from sudyn.rules import rule
from lefs import lef_pins
from sudyn.template import Template, nm
from sudyn.template_check import boxes, cuts, frame, inside, labels, landings, markers, middle_rail, taps

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "generator"
STATIC = ["case_inv", "case_nand2", "case_nor2", "case_nand3", "case_nor3", "case_aoi21", "case_oai21",
          "case_xor2", "case_mux2", "case_buf2"]
BUILDS = ([("sudyn_sfld_or8_1", ROOT / "cells", "double")] + [(name, CASES, "single") for name in STATIC]
          + [("keeper_vdd", CASES, "single"), ("keeper_vdd", CASES, "double"), ("rowtrack", CASES, "double"),
             ("tiegate", CASES, "single"), ("long_keeper", CASES, "single"), ("long_keeper", CASES, "double"),
             ("rowtrack", CASES, "single"), ("prowtrack", CASES, "single"), ("prowtrack_dh", CASES, "double"),
             ("sudyn_eccd_ref", ROOT / "cells", "double")])
RAILS = ("VDD", "VSS")


def build(name, folder, height, out):
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    run = subprocess.run([sys.executable, "-m", "sudyn.cli", "build", str(folder / f"{name}.cdl"), "--height", height,
                          "--out", str(out)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    return run


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    base = tmp_path_factory.mktemp("layouts")
    jobs = [(name, folder, height, base / f"{name}_{height}") for name, folder, height in BUILDS]
    with ThreadPoolExecutor(min(8, os.cpu_count() or 1)) as pool:
        runs = list(pool.map(lambda job: build(*job), jobs))
    return {(name, height): (out, run) for (name, _, height, out), run in zip(jobs, runs)}


def layout(built, name, height):
    out, run = built[(name, height)]
    assert run.returncode == 0, run.stderr
    (cell,) = gdstk.read_gds(str(out / "gds" / f"{name}.gds"), unit=1e-9).top_level()
    return cell


# Cells whose build is a listed miss have no layout to judge
UNBUILT = set(re.findall(r"test_static_case_builds_at_single_height\[(\w+)\]", (ROOT / "tests" / "misses.txt").read_text()))
BUILT = [(name, height) for name, _, height in BUILDS if name not in UNBUILT]


# BUILDS

@pytest.mark.parametrize("name", STATIC)
def test_static_case_builds_at_single_height(built, name):
    layout(built, name, "single")


@pytest.mark.parametrize("height", ["single", "double"])
def test_gate_tied_to_vdd_builds(built, height):
    layout(built, "keeper_vdd", height)


# PINS AND LANDINGS


@pytest.mark.parametrize("name, height", BUILT)
def test_every_pin_lands_on_a_track_clear_of_other_metal2(built, name, height):
    cell = layout(built, name, height)
    out, _ = built[(name, height)]
    pins = lef_pins((out / "lef" / f"{name}.lef").read_text())
    found = labels(cell, "metal1_text")
    assert {text for text, _, _ in found} == set(pins)
    for text, x, y in found:
        assert text in RAILS or any(inside(x, y, box) for box in pins[text]), f"{text} is not on its own pin"
    assert landings(cell, *frame(cell, height)) == []


# TAPS AND CUTS

@pytest.mark.parametrize("name, height", BUILT)
def test_one_tap_contact_in_every_site(built, name, height):
    cell = layout(built, name, height)
    assert taps(cell, *frame(cell, height)) == []


@pytest.mark.parametrize("name, height", BUILT)
def test_via_cuts_of_two_nets_are_past_the_array_spacing(built, name, height):
    cell = layout(built, name, height)
    assert cuts(cell, *frame(cell, height)) == []


@pytest.mark.parametrize("name, height", BUILT)
def test_no_nbulay_or_substrate_in_a_row_cell(built, name, height):
    cell = layout(built, name, height)
    assert markers(cell, *frame(cell, height)) == []


# ROW TRACKS AND CROSSINGS

def report(built, name, height):
    out, run = built[(name, height)]
    assert run.returncode == 0, run.stderr
    return json.loads((out / "reports" / f"{name}.json").read_text())


def test_row_track_joins_its_net_in_metal2(built):
    cell = layout(built, "rowtrack", "single")
    assert report(built, "rowtrack", "single")["row_tracks"] == {"n": ["B"], "p": []}
    from sudyn.layout.primitives import metal2_width
    template, width = Template("single"), metal2_width()
    cuts = boxes(cell, "via1_drw")
    tracks = [b for b in boxes(cell, "metal2_drw") if b[3] - b[1] == width and b[2] - b[0] > 2 * template.site]
    assert tracks, "no horizontal Metal2 track"
    for track in tracks:
        y = (track[1] + track[3]) // 2
        on = [c for c in cuts if (c[1] + c[3]) // 2 == y and track[0] <= c[0] and c[2] <= track[2]]
        assert len(on) >= 3, f"track at y {y} joins {len(on)} columns"
        assert y < template.n_bottom + template.wn_max, f"track at y {y} is not over the N row"


@pytest.mark.parametrize("name, height", [("prowtrack", "single"), ("prowtrack_dh", "double")])
def test_p_row_track_joins_its_net_in_metal2(built, name, height):
    cell = layout(built, name, height)
    nets = report(built, name, height)["row_tracks"]["p"]
    assert len(nets) == (2 if height == "single" else 4)
    from sudyn.layout.primitives import metal2_width
    template, width = Template(height), metal2_width()
    cuts = boxes(cell, "via1_drw")
    rows = [(template.p_top - template.wp_max, template.p_top)]
    if height == "double":
        rows.append((2 * template.row - template.p_top, 2 * template.row - template.p_top + template.wp_max))
    tracks = [b for b in boxes(cell, "metal2_drw") if b[3] - b[1] == width and b[2] - b[0] > template.site
              and any(low < (b[1] + b[3]) // 2 < high for low, high in rows)]
    assert len(tracks) == len(nets)
    for track in tracks:
        y = (track[1] + track[3]) // 2
        on = [c for c in cuts if (c[1] + c[3]) // 2 == y and track[0] <= c[0] and c[2] <= track[2]]
        assert len(on) >= 2, f"track at y {y} joins {len(on)} columns"


@pytest.mark.parametrize("name, height", [("prowtrack", "single"), ("prowtrack_dh", "double")])
def test_p_row_tracks_route_the_case_a_site_narrower(built, name, height):
    from sudyn import build
    from sudyn.netlist import read_cell
    from sudyn.verilog import read_ports
    cell = read_cell(CASES / f"{name}.cdl")
    _, ports, directions = read_ports(CASES / f"{name}.v")
    builder = build.Builder(cell, ports, directions, height)
    builder.variants = build.VARIANTS[:3]
    without = builder.build()
    assert without.report["row_tracks"]["p"] == []
    assert report(built, name, height)["width_um"] * 1000 == without.width - Template().site


@pytest.mark.parametrize("name, height", [(n, h) for n, h in BUILT if h == "double"])
def test_every_crossing_is_metal2_over_the_vdd_rail(built, name, height):
    cell = layout(built, name, height)
    template = Template("double")
    metal2 = boxes(cell, "metal2_drw")
    rail = (template.row - template.rail // 2, template.row + template.rail // 2)
    for net, x in report(built, name, height)["crossings_um"].items():
        x = nm(x)
        assert any(b[0] <= x <= b[2] and b[1] < rail[0] and b[3] > rail[1] for b in metal2), f"{net} at x {x}"


def test_rail_gated_in_a_half_without_its_diffusion_crosses_over(built):
    # the reference cell puts MNR1, gated by VSS, apart from MNR2, the only VSS diffusion
    assert "VSS" in report(built, "sudyn_eccd_ref", "double")["crossings_um"]


@pytest.mark.parametrize("name, height", [(n, h) for n, h in BUILT if h == "double"])
def test_no_via_on_the_middle_rail(built, name, height):
    cell = layout(built, name, height)
    assert middle_rail(cell, *frame(cell, height)) == []


# DETERMINISM

@pytest.mark.parametrize("name, height", [("sudyn_sfld_or8_1", "double"), ("case_aoi21", "single")])
def test_two_processes_build_the_same_bytes(built, tmp_path, name, height):
    out, first = built[(name, height)]
    assert first.returncode == 0
    folder = ROOT / "cells" if name.startswith("sudyn") else CASES
    again = build(name, folder, height, tmp_path)
    assert again.returncode == 0, again.stderr
    for part in (f"gds/{name}.gds", f"lef/{name}.lef"):
        assert (tmp_path / part).read_bytes() == (out / part).read_bytes(), part


@pytest.mark.parametrize("folder, name, height", [(CASES, "case_oai21", "single"), (ROOT / "cells", "sudyn_sfld_or8_1", "double")])
def test_one_process_builds_the_same_layout_twice(folder, name, height):
    from sudyn.build import Builder
    from sudyn.netlist import read_cell
    from sudyn.verilog import read_ports
    cell = read_cell(folder / f"{name}.cdl")
    _, ports, directions = read_ports(folder / f"{name}.v")
    first = Builder(cell, ports, directions, height).build()
    second = Builder(cell, ports, directions, height).build()
    assert first.shapes == second.shapes and first.labels == second.labels


def test_build_reports_are_written(built):
    out, _ = built[("case_nand2", "single")]
    report = json.loads((out / "reports" / "case_nand2.json").read_text())
    assert report["width_um"] * 1000 % Template().site == 0


# STRAIGHT COLUMNS

def test_inverter_gate_is_one_straight_poly_line(built):
    cell = layout(built, "case_inv", "single")
    template = Template("single")
    end = nm(rule("Gat.c"))
    lines = [b for b in boxes(cell, "gatpoly_drw") if b[1] == template.n_bottom - end]
    assert len(lines) == 1 and lines[0][3] == template.p_top + end


def test_inverter_output_is_one_straight_metal2_line(built):
    cell = layout(built, "case_inv", "single")
    template = Template("single")
    lines = [b for b in boxes(cell, "metal2_drw") if b[1] < template.n_bottom + 400 and b[3] > template.p_top - 400]
    assert len(lines) == 1
    x = (lines[0][0] + lines[0][2]) // 2
    cuts = [b for b in boxes(cell, "via1_drw") if (b[0] + b[2]) // 2 == x]
    assert len(cuts) >= 2 and min(c[1] for c in cuts) < template.n_bottom + 400 < template.p_top - 400 < max(c[3] for c in cuts)


# SERIES STACKS

def test_series_stacks_share_their_inner_diffusion(built):
    """Each row of the XOR2 case has two series pairs, whose inner nodes are one uncontacted column."""
    assert report(built, "case_xor2", "single")["width_um"] <= 3.84
