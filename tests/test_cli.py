"""The build command's errors and fold report, as a designer meets them."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from sudyn.cli import cell_of

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "tests" / "cases" / "netlist"
GENERATOR = ROOT / "tests" / "cases" / "generator"


def sudyn(*args):
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "sudyn.cli", "build", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def refused(run, out):
    assert run.returncode != 0, run.stdout
    assert run.stderr.startswith("sudyn: "), run.stderr
    assert "Traceback" not in run.stderr
    assert not out.exists(), "a refused netlist wrote files"
    return run.stderr


# ERRORS THAT NAME THE CAUSE

def test_two_subcircuits_without_cell_are_refused_and_named(tmp_path):
    path = NETLISTS / "two_cells.cdl"
    error = refused(sudyn(path, "--out", tmp_path / "out"), tmp_path / "out")
    assert f"{path.relative_to(ROOT)}:0: " in error or f"{path}:0: " in error
    assert "my_inv (line 2)" in error and "my_other (line 6)" in error
    assert "--cell" in error


def test_two_subcircuits_build_with_cell(tmp_path):
    run = sudyn(NETLISTS / "two_cells.cdl", "--cell", "my_other", "--out", tmp_path)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "gds" / "my_other.gds").is_file()
    assert not (tmp_path / "gds" / "my_inv.gds").exists()


def test_narrow_device_is_refused_with_file_and_line(tmp_path):
    path = NETLISTS / "narrow_finger.cdl"
    error = refused(sudyn(path, "--out", tmp_path / "out"), tmp_path / "out")
    assert error.startswith(f"sudyn: {path}:4: MN0: "), error
    assert "narrower than a contacted finger (0.30 um)" in error


@pytest.mark.parametrize("width, refused_here", [("0.295u", True), ("0.3u", False)])
def test_contacted_finger_limit(tmp_path, width, refused_here):
    text = (NETLISTS / "narrow_finger.cdl").read_text().replace("w=0.2u", f"w={width}")
    netlist = tmp_path / "narrow_finger.cdl"
    netlist.write_text(text)
    (tmp_path / "narrow_finger.v").write_text((NETLISTS / "narrow_finger.v").read_text())
    run = sudyn(netlist, "--height", "single", "--out", tmp_path / "out")
    if refused_here:
        refused(run, tmp_path / "out")
    else:
        assert run.returncode == 0, run.stderr


def test_port_lists_that_differ_name_both_files_and_what_each_lacks(tmp_path):
    netlist, model = NETLISTS / "port_mismatch.cdl", NETLISTS / "port_mismatch.v"
    error = refused(sudyn(netlist, "--out", tmp_path / "out"), tmp_path / "out")
    assert f"{netlist}:2: .SUBCKT port_mismatch lacks ['B7']" in error, error
    assert f"{model}: module port_mismatch lacks ['A7']" in error, error


@pytest.mark.parametrize("model_ports, netlist_lacks, model_lacks", [
    ("A0, A1, A2, A3, A4, A5, A6, A7, B8", "['B8']", "none"),
    ("A0, A1, A2, A3, A4, A5, A6", "none", "['A7']"),
])
def test_port_lists_that_differ_on_one_side(tmp_path, model_ports, netlist_lacks, model_lacks):
    netlist, model = tmp_path / "port_mismatch.cdl", tmp_path / "port_mismatch.v"
    netlist.write_text((NETLISTS / "port_mismatch.cdl").read_text())
    text = (NETLISTS / "port_mismatch.v").read_text()
    model.write_text(text.replace("A0, A1, A2, A3, A4, A5, A6, B7", model_ports)
                     .replace(" | B7", ""))
    error = refused(sudyn(netlist, "--out", tmp_path / "out"), tmp_path / "out")
    assert f"{netlist}:2: .SUBCKT port_mismatch lacks {netlist_lacks};" in error, error
    assert f"{model}: module port_mismatch lacks {model_lacks}" in error, error


def test_model_without_power_pins_gets_a_hint(tmp_path):
    netlist = tmp_path / "my_inv.cdl"
    netlist.write_text((NETLISTS / "two_cells.cdl").read_text().split(".SUBCKT my_other")[0])
    (tmp_path / "my_inv.v").write_text("module my_inv (Y, A);\n  output Y;\n  input A;\n  assign Y = ~A;\nendmodule\n")
    error = refused(sudyn(netlist, "--out", tmp_path / "out"), tmp_path / "out")
    assert "module my_inv lacks ['VDD', 'VSS']" in error and "USE_POWER_PINS" in error


def test_missing_netlist_is_refused(tmp_path):
    error = refused(sudyn(tmp_path / "nokit.cdl", "--out", tmp_path / "out"), tmp_path / "out")
    assert "nokit.cdl" in error


# HIERARCHY

def test_hierarchical_cell_is_flattened():
    cell = cell_of(NETLISTS / "hier_and2.cdl", None)
    assert cell.instances == []
    assert sorted(d.name for d in cell.devices) == ["XINV_MN0", "XINV_MP0", "XNAND_MN0", "XNAND_MN1",
                                                    "XNAND_MP0", "XNAND_MP1"]


def test_hierarchical_cell_builds(tmp_path):
    run = sudyn(NETLISTS / "hier_and2.cdl", "--height", "single", "--out", tmp_path)
    assert run.returncode == 0, run.stderr
    report = json.loads((tmp_path / "reports" / "hier_and2.json").read_text())
    assert {fold["device"] for fold in report["folded"]} <= {"XINV_MN0", "XINV_MP0", "XNAND_MN0", "XNAND_MN1",
                                                             "XNAND_MP0", "XNAND_MP1"}


def test_one_finger_a_row_builds_at_double_height(tmp_path):
    run = sudyn(GENERATOR / "inv_dh.cdl", "--out", tmp_path)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "gds" / "inv_dh.gds").is_file()


# THE FOLD REPORT

def build_report(tmp_path, name, height):
    run = sudyn(GENERATOR / f"{name}.cdl", "--height", height, "--out", tmp_path)
    assert run.returncode == 0, run.stderr
    return run.stdout, json.loads((tmp_path / "reports" / f"{name}.json").read_text())


def fold_lines(stdout):
    return [line.strip() for line in stdout.splitlines()[1:]]


@pytest.mark.parametrize("name, device, fingers, reason", [
    ("fold_wide", "MN0", 4, "2.000 um a finger is wider than the N row's widest finger (0.96 um)"),
    ("fold_grid", "MN0", 3, "w/ng = 622.5 nm is no multiple of the 5 nm grid"),
])
def test_fold_report_names_device_fingers_and_reason(tmp_path, name, device, fingers, reason):
    stdout, report = build_report(tmp_path, name, "single")
    (fold,) = [fold for fold in report["folded"] if fold["device"] == device]
    assert fold["fingers"] == fingers
    assert fold["reason"].startswith(reason)
    lines = fold_lines(stdout)
    assert len(lines) == len(report["folded"])
    (line,) = [line for line in lines if line.startswith(f"{device} ")]
    assert f"folded into {fingers} fingers" in line and reason in line


def test_unfolded_device_is_not_reported(tmp_path):
    stdout, report = build_report(tmp_path, "case_inv", "single")
    assert report["folded"] == [] and fold_lines(stdout) == []


def test_wide_output_pmos_keeps_the_pull_down_whole(tmp_path):
    """The footless OR8 with 0.8 um pull-downs and a 1.2 um output pmos: no unfolded placement
    routes at 3.36 um, one does at 3.84, and the placer once took a 5.28 um one that folds every
    pull-down device in two because it tried every placement at its own width first."""
    stdout, report = build_report(tmp_path, "sfld_wide_pout", "double")
    assert report["width_um"] <= 3.84, report["width_um"]
    folded = {fold["device"] for fold in report["folded"]}
    assert not folded & {f"MN{i}" for i in range(8)}, report["folded"]
    assert len(fold_lines(stdout)) == len(report["folded"])
