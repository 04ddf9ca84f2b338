import csv
import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "eccd_sizing"
CASES = Path(__file__).parent / "cases" / "eccd_sizing"

spec = importlib.util.spec_from_file_location("eccd_search", BENCHES / "search.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def passing():
    figures = {"y3_max_tt": 0.0599, "y2_pre_tt": 0.0999}
    for corner in bench.CORNERS:
        figures.update({f"yl_max_{corner}": 0.0599, f"yh_min_{corner}": 1.0001, f"vth_m2_{corner}": 0.38,
                        f"bp_max_{corner}": 0.2799, f"yp_max_{corner}": 0.0599, f"iref_{corner}": 49.9e-9,
                        f"drop_{corner}": 0.0501})
    return figures


# PASS LIMITS

@pytest.mark.parametrize("drop", [0.0501, 0.4499])
def test_figures_just_inside_every_limit_pass(drop):
    figures = {**passing(), "drop_tt": drop, "drop_ss": drop}
    assert bench.failures(figures) == []


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("key, value, limit", [
    ("yl_max", 0.0601, "hold low"),
    ("yh_min", 0.9999, "hold high"),
    ("yp_max", 0.0601, "precharge"),
    ("bp_max", 0.2801, "precharge"),
    ("iref", 50.1e-9, "reference"),
    ("drop", 0.0499, "reference"),
    ("drop", 0.4501, "reference"),
])
def test_figure_just_past_a_limit_fails_by_name(corner, key, value, limit):
    figures = {**passing(), f"{key}_{corner}": value}
    assert bench.failures(figures) == [f"{limit} {corner}"]


def test_missing_or_nan_figure_fails():
    for key in passing():
        absent = passing()
        del absent[key]
        assert bench.failures(absent), f"{key} absent passes"
        assert bench.failures({**passing(), key: math.nan}), f"{key} NaN passes"


# COST AND CHOICE

def row(cost, problems=(), **sizes):
    return {"sizes": {**bench.START, **sizes}, "cost": cost, "problems": list(problems)}


def test_cost_is_the_slower_delay_and_missing_delay_is_infinite():
    assert bench.cost({"d_clk_tt": 310e-12, "d_in_tt": 320e-12}) == 320e-12
    assert bench.cost({"d_clk_tt": 310e-12}) == math.inf
    assert bench.cost({"d_clk_tt": 310e-12, "d_in_tt": -1e-12}) == math.inf


def test_choice_takes_the_narrowest_trial_within_slack_in_either_order():
    rows = {
        "fast": row(300e-12, mn=0.96, mp=1.24, mpout=1.6),
        "near": row(314e-12),
        "slow": row(316e-12, mn=0.4, mp=0.3, mpout=0.6),
        "broken": row(200e-12, ["hold high ss"], mn=0.4, mp=0.3, mpout=0.6),
    }
    for order in (list(rows), list(reversed(rows))):
        table = {label: rows[label] for label in order}
        assert bench.choose(table, 8) is rows["near"]


def test_choice_without_a_passing_trial_is_none():
    assert bench.choose({}, 8) is None
    assert bench.choose({"broken": row(200e-12, ["reference tt"])}, 8) is None


@pytest.mark.parametrize("end", [0, -1])
def test_refinement_reaches_the_same_trial_from_either_end(monkeypatch, tmp_path, end):
    target = {key: values[len(values) // 2] for key, values in bench.GRID.items()}
    trap = {**target, "ratio": bench.GRID["ratio"][len(bench.GRID["ratio"]) // 2 + 1]}

    def evaluate(trials, fanin, work):
        results = {}
        for label, sizes in trials:
            steps = sum(abs(bench.GRID[key].index(sizes[key]) - bench.GRID[key].index(target[key]))
                        for key in bench.GRID)
            figures = passing()
            figures["d_clk_tt"] = figures["d_in_tt"] = (300 + 10 * steps) * 1e-12
            if sizes == trap:
                figures.update({"d_clk_tt": 100e-12, "d_in_tt": 100e-12, "yh_min_ss": 0.5})
            results[label] = figures
        return results

    monkeypatch.setattr(bench, "evaluate", evaluate)
    start = {key: values[end] for key, values in bench.GRID.items()}
    table, best = bench.search(8, tmp_path, 0, 40, 13, list(bench.GRID), start)
    assert best["sizes"] == target
    assert bench.label_of(trap) in table
    chosen = bench.choose(table, 8)
    assert not chosen["problems"] and chosen["cost"] <= 1.05 * best["cost"]


# WIDTH GRID AND FINGERS

def test_snap_rounds_to_the_nearest_grid_step():
    assert bench.snap(0.4024) == 0.4
    assert bench.snap(0.4026) == 0.405
    assert bench.snap(0.234) == 0.23
    assert bench.snap(0.236) == 0.24
    assert bench.snap(0.2949) == 0.29
    for nm in range(100, 2000):
        width = bench.snap(nm / 1000)
        assert round(width * 1000) % (10 if width < 0.3 else 5) == 0, nm
        assert abs(width * 1000 - nm) <= (5 if nm < 300 else 2.5), nm


@pytest.mark.parametrize("width, kind, count", [
    (0.96, "n", 1), (1.44, "n", 2), (1.92, "n", 2), (4.0, "n", 5), (7.68, "n", 8), (1.005, "n", 3),
    (1.24, "p", 1), (1.6, "p", 2), (2.0, "p", 2),
])
def test_fingers_split_over_the_cap(width, kind, count):
    assert bench.fingers(width, kind) == count


def test_width_that_cannot_fold_is_refused():
    with pytest.raises(ValueError):
        bench.fingers(0.965, "n")


# NGSPICE OUTPUT

def run_fake(tmp_path, monkeypatch, output, sweep=None):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    copy = f"cp '{CASES / sweep}' threshold.txt\n" if sweep else ""
    script.write_text(f"#!/bin/sh\ncat '{CASES / output}'\n{copy}")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return bench.run_bench(tmp_path / "run", "hold", "tt", bench.cells_text(bench.START, 8))


def test_good_output_parses(tmp_path, monkeypatch):
    figures = run_fake(tmp_path, monkeypatch, "hold_good.out", "sweep_good.txt")
    assert figures["iref"] == 1.7e-11 and figures["drop"] == 0.084
    assert figures["yl_max"] == 1.1e-3 and figures["bp_max"] == 0.261 and figures["dynp_min"] == 1.198
    target = 1e-7 * 3.6 / 0.13
    assert figures["vth_m2"] == pytest.approx(0.38 + 0.01 * (target - 2.5e-6) / 0.5e-6)


@pytest.mark.parametrize("output", ["hold_garbled.out", "hold_failed.out"])
def test_bad_output_raises(tmp_path, monkeypatch, output):
    with pytest.raises(Exception):
        run_fake(tmp_path, monkeypatch, output, "sweep_good.txt")


@pytest.mark.parametrize("sweep", ["sweep_garbled.txt", "sweep_failed.txt"])
def test_bad_threshold_sweep_raises(tmp_path, sweep):
    (tmp_path / "cells.sp").write_text(bench.cells_text(bench.START, 8))
    shutil.copy(CASES / sweep, tmp_path / "threshold.txt")
    with pytest.raises(Exception):
        bench.threshold(tmp_path / "threshold.txt", "tt")


# REFERENCE CURRENT AGAINST A LONE MNR1

def test_reference_current_is_the_leakage_of_mnr1(tmp_path):
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, tmp_path / ".spiceinit")
    netlist = (BENCHES / "sudyn_eccd.sp").read_text()
    reference = re.search(r"^\.subckt sudyn_eccd_ref .*?^\.ends", netlist, re.MULTILINE | re.DOTALL).group(0)
    mnr1 = re.search(r"^XMNR1(?: \S+){4} (.*)$", reference, re.MULTILINE).group(1)
    iref = re.search(r"^let iref = .*$", (BENCHES / "hold.sp").read_text(), re.MULTILINE).group(0)
    setting = bench.CORNERS["tt"]

    # MNR1's source sits on the MNR2 diode, so the lone device takes the run's source voltage as well as its
    # drain voltage. With the source grounded it draws about ten times more.
    (tmp_path / "ref.sp").write_text(f"""* reference current check
.lib cornerMOSlv.lib {setting['lib']}
.temp {setting['temp']}
{reference}
VREF vddref 0 {setting['vdd']}
XREF vbias vddref 0 sudyn_eccd_ref
VLD dlone 0 0
VLS slone 0 0
XLONE dlone 0 slone 0 {mnr1}
.control
op
{iref}
let vbias = v(vbias)
let vx = v(xref.x)
print iref vbias vx
alter vld dc = vbias
alter vls dc = vx
op
let ilone = -i(vld)
print ilone
.endc
.end
""")
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "ref.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    assert {"iref", "vbias", "vx", "ilone"} <= set(values), result.stdout + result.stderr

    assert 0 < values["vx"] < values["vbias"] < setting["vdd"]
    assert 1 / 1.5 < values["iref"] / values["ilone"] < 1.5
    with open(BENCHES / "results.csv", newline="") as handle:
        reported = {line["figure"]: line for line in csv.DictReader(handle)}
    figure = float(reported["reference supply current (nA), tt"]["sudyn_eccd_or8_1"]) * 1e-9
    assert figure == pytest.approx(values["iref"], rel=0.05)
