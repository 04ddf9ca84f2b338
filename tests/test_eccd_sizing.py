import csv
import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sudyn.verilog import read_ports

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "eccd_sizing"
CASES = Path(__file__).parent / "cases" / "eccd_sizing"

spec = importlib.util.spec_from_file_location("eccd_search", BENCHES / "search.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def passing():
    figures = {"y3_max_tt": 0.0599, "y2_pre_tt": 0.0999, "d_in_cold": 0.699e-9, "d_clk_cold": 0.9e-9}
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


@pytest.mark.parametrize("corner", list(bench.CORNERS))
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


@pytest.mark.parametrize("changed", [{"d_in_cold": 0.701e-9}, {"d_clk_cold": math.nan}, {"d_clk_cold": math.inf}])
def test_slow_or_missing_cold_evaluation_fails(changed):
    assert bench.failures({**passing(), **changed}) == ["evaluation cold"]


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


@pytest.mark.parametrize("fanin", [4, 8, 16])
def test_choice_takes_the_narrowest_trial_within_slack_in_either_order(fanin):
    rows = {
        "fast": row(300e-12, mn=0.96, mp=1.24, mpout=1.6),
        "near": row(314e-12),
        "slow": row(316e-12, mn=0.4, mp=0.3, mpout=0.6),
        "broken": row(200e-12, ["hold high ss"], mn=0.4, mp=0.3, mpout=0.6),
    }
    for order in (list(rows), list(reversed(rows))):
        table = {label: rows[label] for label in order}
        assert bench.choose(table, fanin) is rows["near"]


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
    assert bench.snap(0.2976) == 0.3
    for nm in range(300, 2000):
        width = bench.snap(nm / 1000)
        assert round(width * 1000) % 5 == 0, nm
        assert abs(width * 1000 - nm) <= 2.5, nm


@pytest.mark.parametrize("width", [0.2974, 0.2, 0.15])
def test_width_under_one_contact_is_refused(width):
    with pytest.raises(ValueError):
        bench.snap(width)


@pytest.mark.parametrize("width, kind, count", [
    (0.3, "n", 1), (0.96, "n", 1), (1.44, "n", 2), (1.92, "n", 2), (4.15, "n", 5), (7.68, "n", 8),
    (1.005, "n", 3), (0.3, "p", 1), (1.24, "p", 1), (1.6, "p", 2), (2.0, "p", 2),
])
def test_fingers_split_over_the_cap(width, kind, count):
    assert bench.fingers(width, kind) == count


@pytest.mark.parametrize("width", [0.965, 2.03])
def test_width_that_cannot_fold_is_refused(width):
    with pytest.raises(ValueError):
        bench.fingers(width, "n")


def test_m2_keeps_the_ratio_in_equal_fingers():
    for length in bench.GRID["l1"]:
        for ratio in bench.GRID["ratio"] + [24]:
            width = bench.m2_width({"l1": length, "ratio": ratio})
            count = bench.fingers(width, "n")
            assert count == math.ceil(ratio * bench.WEAK / 0.96 - 1e-9)
            assert (width / length) / (bench.WEAK / length) == pytest.approx(ratio, rel=0.01)


def test_every_device_is_at_least_one_contact_wide():
    sizes = {key: values[0] for key, values in bench.GRID.items()}
    text = bench.cells_text({**sizes, "l1": bench.GRID["l1"][-1], "ratio": bench.GRID["ratio"][0]}, 8)
    rows = re.findall(r" w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)$", text, re.MULTILINE)
    assert len(rows) == 19 + 3 + 1
    for width, length, count in rows:
        assert float(width) / int(count) >= 0.3 and float(length) >= 0.13


# NGSPICE OUTPUT

SWEEP_SIZES = {**bench.START, "l1": 0.13, "ratio": 12}  # M2 3.6 um, as the sweep cases assume


def fake_ngspice(tmp_path, monkeypatch, output, sweep=None):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    copy = f"cp '{CASES / sweep}' threshold.txt\n" if sweep else ""
    script.write_text(f"#!/bin/sh\ncat '{CASES / output}'\n{copy}")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def run_fake(tmp_path, monkeypatch, output, sweep=None):
    fake_ngspice(tmp_path, monkeypatch, output, sweep)
    return bench.run_bench(tmp_path / "run", "hold", "tt", bench.cells_text(SWEEP_SIZES, 8))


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


def test_run_folder_asks_ngspice_for_one_thread(tmp_path, monkeypatch):
    run_fake(tmp_path, monkeypatch, "hold_good.out", "sweep_good.txt")
    assert (tmp_path / "run" / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"


def test_footless_run_drops_only_its_clk_rise_case(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "delay_footless.out")
    figures = bench.run_footless(tmp_path / "run", "tt", bench.START)
    assert "d_clk" not in figures and figures["d_in"] == 9.355056e-11 and figures["d_pre"] == 1.205e-10


def test_footless_run_with_another_failed_case_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "delay_footless_broken.out")
    with pytest.raises(bench.MeasureFailed, match="d_pre"):
        bench.run_footless(tmp_path / "run", "tt", bench.START)


@pytest.mark.parametrize("sweep", ["sweep_garbled.txt", "sweep_failed.txt"])
def test_bad_threshold_sweep_raises(tmp_path, sweep):
    (tmp_path / "cells.sp").write_text(bench.cells_text(bench.START, 8))
    shutil.copy(CASES / sweep, tmp_path / "threshold.txt")
    with pytest.raises(Exception):
        bench.threshold(tmp_path / "threshold.txt", "tt")


# REFERENCE CURRENT AGAINST A LONE MNR1

def test_reference_current_is_the_leakage_of_mnr1(tmp_path):
    ngspice_folder(tmp_path)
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


# SECOND SIMULATION OF THE CHOSEN OR8 AT TT

CELLS = BENCHES.parent.parent / "cells"
VDD = bench.CORNERS["tt"]["vdd"]
GATE = "sudyn_eccd_or8_1"

# Relative and absolute tolerance of each figure against the second simulation
TOLERANCE = {
    "d_clk": (0.01, 1e-12),
    "d_in": (0.01, 1e-12),
    "d_pre": (0.01, 1e-12),
    "yl_max": (0.1, 0.2e-3),
    "yh_min": (0, 5e-3),
    "bp_fall": (0.02, 2e-3),
    "bp_max": (0.02, 2e-3),
    "yp_max": (0.1, 0.2e-3),
    "e_switch": (0.02, 0),
    "e_idle": (0.02, 0),
}


def reported(gate=GATE, corner="tt", path=BENCHES / "results.csv"):
    """Figures of one gate from the results table, in volts, seconds and joules."""
    with open(path, newline="") as handle:
        table = {line["figure"]: line for line in csv.DictReader(handle)}
    figures = {}
    for key, about, scale in bench.RESULTS:
        if key in TOLERANCE:
            figures[key] = float(table[f"{about}, {corner}"][gate]) / scale
    return figures


def disagreements(figures, measured):
    wrong = []
    for key, (relative, absolute) in TOLERANCE.items():
        value = figures.get(key, math.nan)
        if not abs(value - measured[key]) <= relative * abs(measured[key]) + absolute:
            wrong.append(key)
    return wrong


def read_waves(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: no header")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        values = line.split()
        if len(values) != len(names):
            raise ValueError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        for name, value in zip(names, values):
            columns[name].append(float(value))
    if len(columns["time"]) < 2:
        raise ValueError(f"{path}: no waveform")
    return columns


def crossing(time, wave, level, rising, after=0.0):
    """First time after `after` at which the wave passes level in the given sense."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = wave[index - 1], wave[index]
        if (before < level <= now) if rising else (before > level >= now):
            return time[index - 1] + (time[index] - time[index - 1]) * (level - before) / (now - before)
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def sample(time, wave, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            share = (at - time[index - 1]) / (time[index] - time[index - 1])
            return wave[index - 1] + share * (wave[index] - wave[index - 1])
    raise ValueError(f"no sample at {at}")


def extreme(time, wave, start, pick):
    return pick([value for moment, value in zip(time, wave) if moment >= start] + [sample(time, wave, start)])


def integral(time, wave, start, stop):
    """Trapezoidal integral over [start, stop], with the ends interpolated."""
    points = [(start, sample(time, wave, start))]
    points += [(moment, value) for moment, value in zip(time, wave) if start < moment < stop]
    points.append((stop, sample(time, wave, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def measure(delay, hold, swapped=False):
    """Figures of the results table from the second simulation's waveforms.

    With swapped set, each figure is taken on the other edge or in the other sense, which a good comparison
    must tell apart from the reported figure.
    """
    half, tenth = VDD / 2, VDD / 10
    time = delay["time"]
    edge = lambda name, rising, after=0.0: crossing(time, delay[name], half, rising, after)
    power = lambda name: [-VDD * current for current in delay[name]]
    if not swapped:
        figures = {
            "d_clk": edge("v(yedge)", True) - edge("v(clk)", True),
            "d_in": edge("v(yin)", True) - edge("v(a0)", True),
            "d_pre": edge("v(yin)", False) - edge("v(clk)", False),
            "e_switch": integral(time, power("i(vsupin)"), 3e-9, 7e-9),
            "e_idle": integral(time, power("i(vsupquiet)"), 3e-9, 7e-9),
        }
    else:
        figures = {
            "d_clk": edge("v(yedge)", False) - edge("v(clk)", False),
            "d_in": edge("v(yin)", False) - edge("v(a0)", False),
            "d_pre": edge("v(yin)", True) - edge("v(clk)", True),
            "e_switch": -integral(time, power("i(vsupin)"), 3e-9, 7e-9),
            "e_idle": -integral(time, power("i(vsupquiet)"), 3e-9, 7e-9),
        }

    time = hold["time"]
    fallen = crossing(time, hold["v(ypre)"], tenth, False)
    high_sense, low_sense = (min, max) if swapped else (max, min)
    figures.update({
        "yl_max": extreme(time, hold["v(ylow)"], 1e-9, high_sense),
        "yh_min": extreme(time, hold["v(yhigh)"], 3e-9, low_sense),
        "bp_fall": sample(time, hold["v(xpre.b)"], 1e-9 if swapped else 3e-9),
        "bp_max": extreme(time, hold["v(xpre.b)"], fallen, high_sense),
        "yp_max": extreme(time, hold["v(ypre)"], 3.5e-9, high_sense),
    })
    return figures


def ngspice_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    return folder


def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_waves(folder / f"{name}.txt")


def cell(name):
    """A cell's CDL for ngspice, which takes the kit's devices as subcircuits."""
    return re.sub(r"^M", "XM", (CELLS / f"{name}.cdl").read_text(), flags=re.MULTILINE)


def decks():
    setting = bench.CORNERS["tt"]
    head = f".lib cornerMOSlv.lib {setting['lib']}\n.temp {setting['temp']}\n{cell(GATE)}\n{cell('sudyn_eccd_ref')}\n"
    low = " ".join(["0"] * 7)
    clock = f"PWL(0 0 1n 0 1.04n {VDD} 3n {VDD} 3.04n 0 5n 0 5.04n {VDD} 7n {VDD} 7.04n 0)"
    delay = f"""* ECCD OR8 edges and supply current
{head}
VREF supref 0 {VDD}
XREF bias supref 0 sudyn_eccd_ref
VCLK clk 0 {clock}
VA0 a0 0 PWL(0 0 1.5n 0 1.54n {VDD} 3n {VDD} 3.04n 0 5.5n 0 5.54n {VDD} 7n {VDD} 7.04n 0)
VHIGH high 0 {VDD}
VSUPEDGE supedge 0 {VDD}
VSUPIN supin 0 {VDD}
VSUPQUIET supquiet 0 {VDD}
XEDGE yedge clk high {low} bias supedge 0 {GATE}
XIN yin clk a0 {low} bias supin 0 {GATE}
XQUIET yquiet clk 0 {low} bias supquiet 0 {GATE}
CEDGE yedge 0 5f
CIN yin 0 5f
CQUIET yquiet 0 5f
.control
set wr_vecnames
set wr_singlescale
tran 2p 7.2n 0 2p
wrdata delay.txt v(clk) v(a0) v(yedge) v(yin) i(vsupin) i(vsupquiet)
.endc
.end
"""
    hold = f"""* ECCD OR8 hold and precharge levels
{head}
VREF supref 0 {VDD}
XREF bias supref 0 sudyn_eccd_ref
VCLK clk 0 PWL(0 0 1n 0 1.04n {VDD})
VCLKPRE clkpre 0 PWL(0 0 1n 0 1.04n {VDD} 3n {VDD} 3.04n 0)
VHIGH high 0 {VDD}
VSUP sup 0 {VDD}
XLOW ylow clk 0 {low} bias sup 0 {GATE}
XHIGH yhigh clk high {low} bias sup 0 {GATE}
XPRE ypre clkpre high {" ".join(["high"] * 7)} bias sup 0 {GATE}
CLOW ylow 0 5f
CHIGH yhigh 0 5f
CPRE ypre 0 5f
.control
set wr_vecnames
set wr_singlescale
tran 10p 10.01u 0 20n
wrdata hold.txt v(ylow) v(yhigh) v(ypre) v(xpre.b)
.endc
.end
"""
    return delay, hold


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    folder = ngspice_folder(tmp_path_factory.mktemp("second"))
    delay, hold = decks()
    return run_deck(folder, "delay", delay), run_deck(folder, "hold", hold)


def test_second_simulation_agrees_with_the_results_table(second):
    measured = measure(*second)
    assert disagreements(reported(), measured) == [], (reported(), measured)


def test_other_edge_or_sense_is_told_apart(second):
    # Both extremes of the hold-high level sit at the rail, so its other sense may land either side of the band
    assert set(TOLERANCE) - {"yh_min"} <= set(disagreements(reported(), measure(*second, swapped=True)))


@pytest.mark.parametrize("key", list(TOLERANCE))
@pytest.mark.parametrize("factor", [2, 0.5])
def test_doubled_or_halved_figure_is_caught(second, key, factor):
    figures = reported()
    figures[key] *= factor
    assert disagreements(figures, measure(*second)) == [key]


@pytest.mark.parametrize("first, second_key", [
    ("d_clk", "d_pre"), ("d_in", "d_pre"), ("yl_max", "yh_min"), ("bp_fall", "bp_max"), ("e_switch", "e_idle"),
])
def test_swapped_figures_are_caught(second, first, second_key):
    figures = reported()
    figures[first], figures[second_key] = figures[second_key], figures[first]
    assert sorted(disagreements(figures, measure(*second))) == sorted([first, second_key])


# TOLERANCE EDGES, WITHOUT NGSPICE

def synthetic():
    return {key: 1e-10 if key.startswith("d_") else 0.3 for key in TOLERANCE}


@pytest.mark.parametrize("key", list(TOLERANCE))
@pytest.mark.parametrize("sign", [1, -1])
def test_figure_just_past_its_tolerance_disagrees(key, sign):
    measured = synthetic()
    relative, absolute = TOLERANCE[key]
    band = relative * measured[key] + absolute
    inside = {**measured, key: measured[key] + sign * band * 0.999}
    outside = {**measured, key: measured[key] + sign * band * 1.001}
    assert disagreements(inside, measured) == []
    assert disagreements(outside, measured) == [key]


def test_missing_reported_figure_disagrees():
    measured = synthetic()
    for key in TOLERANCE:
        figures = dict(measured)
        del figures[key]
        assert disagreements(figures, measured) == [key]
        assert disagreements({**measured, key: math.nan}, measured) == [key]


def test_reported_figures_are_read_in_si_units(tmp_path):
    path = tmp_path / "results.csv"
    rows = [["figure", GATE]]
    for key, about, scale in bench.RESULTS:
        rows += [[f"{about}, tt", f"{2 * scale:g}"], [f"{about}, ss", "nan"]]
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)
    assert reported(path=path) == {key: pytest.approx(2) for key in TOLERANCE}
    with pytest.raises(KeyError):
        reported(gate="sudyn_eccd_or4_1", path=path)


@pytest.mark.parametrize("text", [
    "",
    "v(y) time\n0 0\n1 1\n",
    "time v(y)\n0 0\n1\n",
    "time v(y)\n0 0\n1 x\n",
    "time v(y)\n0 0\n",
])
def test_garbled_waveform_file_raises(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_waves(path)


def test_crossing_sample_and_integral_on_a_ramp():
    time = [0.0, 1.0, 2.0, 3.0]
    wave = [0.0, 0.0, 1.0, 1.0]
    assert crossing(time, wave, 0.5, True) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        crossing(time, wave, 0.5, False)
    assert sample(time, wave, 1.25) == pytest.approx(0.25)
    assert integral(time, wave, 0.5, 2.5) == pytest.approx(0.5 + 0.5)
    assert extreme(time, wave, 1.5, min) == pytest.approx(0.5)


# TRIALS TABLES

def trials():
    rows = [
        row(300e-12, mn=0.96, mp=1.24, mpout=1.6),
        row(314e-12),
        row(math.inf, ["hold low ss", "reference ss"], mn=0.4, ratio=20),
    ]
    for number, entry in enumerate(rows):
        entry["figures"] = {column: 0.1 * number for column in bench.COLUMNS}
    return {bench.label_of(entry["sizes"]): entry for entry in rows}


def written(tmp_path, table=None):
    path = tmp_path / "trials.csv"
    bench.write_table(path, trials() if table is None else table)
    return path


def test_trials_table_reads_back_as_written(tmp_path):
    table = trials()
    again = bench.read_table(written(tmp_path, table))
    assert set(again) == set(table)
    for label, entry in table.items():
        assert again[label]["sizes"] == entry["sizes"]
        assert again[label]["problems"] == entry["problems"]
        assert again[label]["cost"] == pytest.approx(entry["cost"])
        assert again[label]["figures"] == pytest.approx(entry["figures"])
    assert bench.choose(again, 16)["sizes"] == bench.choose(table, 16)["sizes"]


def test_missing_trials_table_fails(tmp_path):
    with pytest.raises(OSError):
        bench.read_table(tmp_path / "absent.csv")


def edit(path, column, value, line=1):
    rows = list(csv.reader(path.open(newline="")))
    rows[line][rows[0].index(column)] = value
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)


@pytest.mark.parametrize("column, value", [
    ("mp", "x"), ("mp", ""), ("mp", "1.25"), ("mn", "0.961"), ("ratio", "16.5"), ("ratio", "24"),
    ("cost_ps", "nan"), ("cost_ps", "fast"), ("bp_max_ss", "low"),
])
def test_garbled_trials_table_fails(tmp_path, column, value):
    path = written(tmp_path)
    edit(path, column, value)
    with pytest.raises(ValueError):
        bench.read_table(path)


def test_grid_ends_still_read(tmp_path):
    path = written(tmp_path)
    edit(path, "mp", "1.24")
    edit(path, "ratio", "6", line=2)
    assert bench.read_table(path)


@pytest.mark.parametrize("text", ["", "mn,mp\n0.96,1.0\n"])
def test_trials_table_without_trials_or_columns_fails(tmp_path, text):
    path = tmp_path / "trials.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        bench.read_table(path)


def test_trials_table_with_header_only_fails(tmp_path):
    path = written(tmp_path, {})
    with pytest.raises(ValueError, match="no trials"):
        bench.read_table(path)


def chosen(fanin):
    return bench.choose(bench.read_table(BENCHES / f"trials_or{fanin}.csv"), fanin)["sizes"]


def test_tables_give_the_committed_netlists(tmp_path):
    gates = [(fanin, chosen(fanin)) for fanin in (8, 4, 16)]
    (tmp_path / "cells").mkdir()
    bench.write_netlists(gates, chosen(8), tmp_path / "cells", tmp_path / "sudyn_eccd.sp")
    assert (tmp_path / "sudyn_eccd.sp").read_text() == (BENCHES / "sudyn_eccd.sp").read_text()
    for path in (tmp_path / "cells").iterdir():
        assert path.read_bytes() == (CELLS / path.name).read_bytes(), path.name
    assert len(list((tmp_path / "cells").iterdir())) == 4
    assert all(bench.same_as_committed(fanin, sizes) for fanin, sizes in gates)


def test_another_trial_is_not_the_committed_netlist():
    sizes = chosen(16)
    other = next(value for value in bench.GRID["mpre"] if value != sizes["mpre"])
    assert not bench.same_as_committed(16, {**sizes, "mpre": other})
    assert not bench.same_as_committed(32, sizes)


def test_function_lists_up_to_four_inputs():
    assert bench.function_of(4) == "Y = CLK & (A0 | A1 | A2 | A3)"
    assert bench.function_of(5) == "Y = CLK & (A0 | ... | A4)"
    assert bench.function_of(16) == "Y = CLK & (A0 | ... | A15)"


# CELL NETLISTS AND MODELS

ECCD = [GATE, "sudyn_eccd_or4_1", "sudyn_eccd_or16_1", "sudyn_eccd_ref"]
WEAK = {"MK1", "MK2", "M1", "MNR2", "MPR"}


def layout_faults(text):
    """Devices of a CDL that the generator cannot draw as sized."""
    faults = []
    for name, model, width, length, count, rest in re.findall(
            r"^(\w+)(?: \S+){4} sg13_lv_(\w+) w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)(.*)$", text, re.MULTILINE):
        finger = round(float(width) * 1000) / int(count)
        cap = 960 if model == "nmos" else 1240
        if not 300 <= finger <= cap or finger % 5 or rest.strip():
            faults.append(name)
        elif name in WEAK and (finger != 300 or int(count) != 1):
            faults.append(name)
    return faults


@pytest.mark.parametrize("line, fault", [
    ("MN0 A A0 B VSS sg13_lv_nmos w=0.96u l=0.13u ng=1", False),
    ("MN0 A A0 B VSS sg13_lv_nmos w=0.965u l=0.13u ng=1", True),
    ("MN0 A A0 B VSS sg13_lv_nmos w=0.3u l=0.13u ng=1", False),
    ("MN0 A A0 B VSS sg13_lv_nmos w=0.295u l=0.13u ng=1", True),
    ("MN0 A A0 B VSS sg13_lv_nmos w=0.302u l=0.13u ng=1", True),
    ("M2 DYN B VSS VSS sg13_lv_nmos w=4.15u l=0.13u ng=5", False),
    ("M2 DYN B VSS VSS sg13_lv_nmos w=4.15u l=0.13u ng=4", True),
    ("MPOUT Y DYN VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1", False),
    ("MPOUT Y DYN VDD VDD sg13_lv_pmos w=1.245u l=0.13u ng=1", True),
    ("MPOUT Y DYN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 m=1", True),
    ("MK1 DYN VBIAS VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1", False),
    ("MK1 DYN VBIAS VDD VDD sg13_lv_pmos w=0.305u l=0.2u ng=1", True),
    ("M1 B B VSS VSS sg13_lv_nmos w=0.6u l=0.15u ng=2", True),
])
def test_layout_fault_just_past_each_limit(line, fault):
    assert layout_faults(line) == ([line.split()[0]] if fault else [])


@pytest.mark.parametrize("name", ECCD)
def test_every_device_can_be_drawn_as_sized(name):
    text = (CELLS / f"{name}.cdl").read_text()
    assert layout_faults(text) == []
    assert len(re.findall(r" w=", text)) == len(re.findall(r"^M", text, re.MULTILINE))


def sizes_of(name):
    text = (CELLS / f"{name}.cdl").read_text()
    return {device: size for device, size in re.findall(r"^(\w+)(?: \S+){5} (w=.*)$", text, re.MULTILINE)}


def test_or16_has_the_or8_devices_with_sixteen_inputs():
    or8, or16 = sizes_of(GATE), sizes_of("sudyn_eccd_or16_1")
    inputs = [f"MN{index}" for index in range(16)]
    assert set(or16) == set(or8) - {f"MN{index}" for index in range(8)} | set(inputs)
    assert {or16[device] for device in inputs} == {or8["MN0"]}


@pytest.mark.parametrize("name", ["sudyn_eccd_or4_1", "sudyn_eccd_or16_1"])
def test_gate_shares_the_reference_sizing_of_the_or8(name):
    or8, gate = sizes_of(GATE), sizes_of(name)
    assert gate["MN0"] == or8["MN0"] and gate["M1"] == or8["M1"]


@pytest.mark.parametrize("name", ECCD)
def test_cell_netlist_is_the_searched_one(name):
    searched = (BENCHES / "sudyn_eccd.sp").read_text()
    body = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends", searched, re.MULTILINE | re.DOTALL)
    text = (CELLS / f"{name}.cdl").read_text()
    cdl = re.search(rf"^\.SUBCKT {name} (.*?)\n(.*?)^\.ENDS", text, re.MULTILINE | re.DOTALL)
    assert cdl.group(1).split() == body.group(1).split()
    assert cdl.group(2).splitlines() == [line[1:] for line in body.group(2).splitlines()]
    assert " m=" not in text


@pytest.mark.parametrize("name", [GATE, "sudyn_eccd_or4_1", "sudyn_eccd_ref"])
def test_cell_model_has_the_netlist_port_order(name):
    module, ports, directions = read_ports(CELLS / f"{name}.v")
    header = re.search(rf"^\.SUBCKT {name} (.*)$", (CELLS / f"{name}.cdl").read_text(), re.MULTILINE)
    assert module == name and ports == header.group(1).split()
    assert directions["VBIAS"] == ("OUTPUT" if name == "sudyn_eccd_ref" else "INPUT")
