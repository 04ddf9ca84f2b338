from pathlib import Path

import pytest

from sudyn.characterize import crosscheck
from sudyn.characterize.windows import WindowError, judge_inside, judge_outside, levels, read_constraints

CASE = Path(__file__).resolve().parent / "cases" / "crosscheck" / "case_or2.lib"
VDD = 1.2
LIMIT = 0.1 * VDD
PINS = ["A0", "A1"]
CELL = crosscheck.Cell("case_or2", ("Y", "CLK", "A0", "A1", "VDD", "VSS"), (), "CLK", ("A0", "A1"), "Y")


def constraints(kind, path=CASE, data_slew=1.0):
    return read_constraints(path, "case_or2", "CLK", PINS, kind, data_slew)


def results(highest, kind="setup_rising", offset=-0.3e-9):
    """Planned offsets and echoed values for {(pin, case): highest Y}."""
    planned, values = {}, {}
    for (pin, case), y in highest.items():
        stem = f"{kind}.{pin}.{case}"
        planned[(pin, case)] = offset
        values.update({f"{stem}.t_clock": 2e-9, f"{stem}.t_data": 2e-9 + offset, f"{stem}.y_max": y})
    return planned, values


def passing(worst="A1"):
    return {(pin, case): (0.5 if case == "outside" and pin == worst else 0.01) for pin in PINS
            for case in ("inside", "outside")}


# LIBERTY

def test_reads_each_pin_at_the_slowest_data_slew():
    assert constraints("setup_rising") == {"A0": {0.02: -0.3, 1.0: -0.4}, "A1": {0.02: -0.3, 1.0: -0.45}}
    assert constraints("hold_rising")["A1"] == {0.02: -0.7, 1.0: -0.8}
    assert constraints("setup_rising", data_slew=0.02)["A0"] == {0.02: -0.1, 1.0: -0.2}


def test_missing_kind_fails():
    with pytest.raises(WindowError, match="0 timing groups"):
        constraints("setup_falling")


def test_swapped_table_edge_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(CASE.read_text().replace("fall_constraint", "rise_constraint", 1))
    with pytest.raises(WindowError, match="fall_constraint expected"):
        constraints("setup_rising", path)


def test_other_related_pin_fails(tmp_path):
    text = CASE.read_text()
    at = text.index("timing_type : hold_rising;")
    start = text.rindex('related_pin : "CLK";', 0, at)
    path = tmp_path / "case.lib"
    path.write_text(text[:start] + 'related_pin : "A1";' + text[start + len('related_pin : "CLK";'):])
    with pytest.raises(WindowError, match="not CLK"):
        constraints("hold_rising", path)


def test_data_slew_must_be_an_index_point():
    with pytest.raises(WindowError, match="no index point"):
        constraints("setup_rising", data_slew=0.5)


# JUDGEMENT

def test_inside_just_below_the_limit_passes():
    highest = passing()
    highest[("A0", "inside")] = LIMIT - 1e-4
    assert judge_inside("setup_rising", VDD, *results(highest), PINS)[("A0", "inside")] == LIMIT - 1e-4


@pytest.mark.parametrize("pin", PINS)
def test_inside_at_the_limit_fails(pin):
    highest = passing()
    highest[(pin, "inside")] = LIMIT
    with pytest.raises(WindowError, match=f"{pin} 20 ps inside"):
        judge_inside("setup_rising", VDD, *results(highest), PINS)


def test_inside_ignores_the_outside_runs():
    highest = {(pin, case): 0.01 for pin in PINS for case in ("inside", "outside")}
    judge_inside("setup_rising", VDD, *results(highest), PINS)


def outside_loads(light, heavy):
    """Planned offsets and the values of two loads, with the highest Y outside on A1 at each."""
    planned, first = results({**passing(), ("A1", "outside"): light})
    _, second = results({**passing(), ("A1", "outside"): heavy})
    return planned, {"1fF": first, "70fF": second}


@pytest.mark.parametrize("light, heavy", [(LIMIT, 0.01), (0.01, LIMIT)])
def test_one_load_outside_is_enough(light, heavy):
    planned, loads = outside_loads(light, heavy)
    highest = judge_outside("setup_rising", VDD, planned, loads, PINS)
    assert (highest["1fF"][("A1", "outside")], highest["70fF"][("A1", "outside")]) == (light, heavy)


@pytest.mark.parametrize("worst", PINS)
def test_one_pin_outside_is_enough(worst):
    planned, values = results(passing(worst))
    judge_outside("setup_rising", VDD, planned, {"1fF": values}, PINS)
    judge_outside("setup_rising", VDD, planned, {"1fF": values}, PINS[::-1])


@pytest.mark.parametrize("light, heavy, worst", [(LIMIT - 1e-4, 0.01, "1fF"), (0.01, LIMIT - 1e-4, "70fF")])
def test_outside_just_below_the_limit_at_every_load_fails(light, heavy, worst):
    planned, loads = outside_loads(light, heavy)
    with pytest.raises(WindowError, match=rf"outside the limit at 1fF, 70fF \(highest 0.12 V, A1 at {worst}\)"):
        judge_outside("setup_rising", VDD, planned, loads, PINS)


def test_outside_needs_a_load():
    planned, _ = results(passing())
    with pytest.raises(WindowError, match="no loads"):
        judge_outside("setup_rising", VDD, planned, {}, PINS)


def test_outside_fails_on_a_load_without_results():
    planned, loads = outside_loads(LIMIT, 0.01)
    del loads["70fF"]["setup_rising.A0.inside.y_max"]
    with pytest.raises(WindowError, match="70fF: no result for A0 inside"):
        judge_outside("setup_rising", VDD, planned, loads, PINS)


def test_missing_or_garbled_result_fails():
    planned, values = results(passing())
    del values["setup_rising.A0.inside.y_max"]
    with pytest.raises(WindowError, match="no result for A0 inside"):
        levels("setup_rising", planned, values, PINS)
    planned, values = results(passing())
    values["setup_rising.A1.outside.t_data"] = float("nan")
    with pytest.raises(WindowError, match="not a number"):
        levels("setup_rising", planned, values, PINS)
    with pytest.raises(WindowError, match="no pins"):
        levels("setup_rising", planned, values, [])
    planned, values = results(passing())
    del planned[("A1", "outside")]
    with pytest.raises(WindowError, match="not planned"):
        judge_inside("setup_rising", VDD, planned, values, PINS)


def test_edge_off_its_plan_fails():
    planned, values = results(passing())
    values["setup_rising.A0.outside.t_data"] += 2e-12
    with pytest.raises(WindowError, match="planned"):
        judge_inside("setup_rising", VDD, planned, values, PINS)


# RUNS

def data_and_clock(run, clock_edge, data_edge):
    """50 % times of the reference clock edge and the data edge of a run's sources."""
    def crossing(points, rising):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if (v0 < VDD / 2 <= v1) if rising else (v0 > VDD / 2 >= v1):
                return t0 + (VDD / 2 - v0) / (v1 - v0) * (t1 - t0)
        raise AssertionError("no crossing")
    return (crossing(run.sources["CLK"], clock_edge == "rise"), crossing(run.sources[run.pin], data_edge == "rise"))


@pytest.mark.parametrize("kind, clock_edge, data_edge, inside, outside", [
    ("setup_rising", "rise", "fall", 0.28e-9, 0.32e-9),
    ("setup_falling", "fall", "fall", 0.28e-9, 0.32e-9),
    ("hold_rising", "rise", "rise", -0.28e-9, -0.32e-9),
])
def test_runs_move_the_input_around_the_limit(kind, clock_edge, data_edge, inside, outside):
    value = -0.3e-9
    for case, offset in (("inside", inside), ("outside", outside)):
        run = crosscheck.constraint_run(CELL, VDD, kind, value, "A0", case, 1e-9, 0.02e-9)
        clock, data = data_and_clock(run, clock_edge, data_edge)
        assert data - clock == pytest.approx(offset, abs=1e-15)
        assert run.offset == pytest.approx(offset, abs=1e-15)
        assert min(points[1][0] for points in run.sources.values()) == pytest.approx(crosscheck.LEAD)


def test_falling_setup_has_the_next_rise():
    run = crosscheck.constraint_run(CELL, VDD, "setup_falling", -2e-9, "A0", "inside", 1e-9, 1e-9)
    levels = [level for _, level in run.sources["CLK"]]
    assert levels == [VDD, VDD, 0, 0, VDD]
    fall = (run.sources["CLK"][1][0] + run.sources["CLK"][2][0]) / 2
    rise = (run.sources["CLK"][3][0] + run.sources["CLK"][4][0]) / 2
    assert rise - fall == pytest.approx(crosscheck.NEXT_RISE)
    assert run.stop >= rise + crosscheck.EVALUATION_WINDOW


def test_rising_setup_follows_an_evaluation_with_the_input_high():
    run = crosscheck.constraint_run(CELL, VDD, "setup_rising", -0.3e-9, "A0", "inside", 1e-9, 1e-9)
    assert [level for _, level in run.sources["CLK"]] == [VDD, VDD, 0, 0, VDD]
    assert run.sources["A0"][0][1] == VDD and run.sources["A0"][-1][1] == 0
    fall = (run.sources["CLK"][1][0] + run.sources["CLK"][2][0]) / 2
    rise = (run.sources["CLK"][3][0] + run.sources["CLK"][4][0]) / 2
    assert rise - fall == pytest.approx(crosscheck.STALE_PRECHARGE)


def test_unknown_kind_or_case_fails():
    with pytest.raises(ValueError):
        crosscheck.constraint_run(CELL, VDD, "hold_falling", 0, "A0", "inside", 1e-9, 1e-9)
    with pytest.raises(ValueError):
        crosscheck.constraint_run(CELL, VDD, "setup_rising", 0, "A0", "between", 1e-9, 1e-9)


def test_configuration_gives_the_corner_and_cell():
    root = Path(__file__).resolve().parent.parent
    config = crosscheck.read_toml(root / "signoff" / "central.toml", root)
    corner = crosscheck.corner_of(config, "typ_1p20V_25C")
    assert (corner.process, corner.vdd, corner.temp) == ("tt", 1.2, 25.0)
    cell = crosscheck.cell_of(config, "sudyn_eccd_or8_1")
    assert cell.clock == "CLK" and cell.data == tuple(f"A{k}" for k in range(8))
    assert cell.fixture == ("xref VBIAS VDD VSS sudyn_eccd_ref",)
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.corner_of(config, "nokit_corner")
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.cell_of(config, "sudyn_eccd_ref")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="no extracted netlist"):
        crosscheck.netlist(tmp_path, "sudyn_eccd_or8_1")
