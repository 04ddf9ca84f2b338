from dataclasses import replace

import pytest

from sudyn.characterize import constraints
from sudyn.characterize.constraints import (EDGE, FALL, KINDS, PRECHARGE, STALE_PRECHARGE, STALE_RISE, Constraint, NoFlip, Trial, bisect,
                                            kinds_of, read_trials, search, worst)
from sudyn.characterize.run import CharacterizeError, greatest
from sudyn.characterize.setup import Cell, Corner

VDD = 1.2
CORNER = Corner("typ", "tt", VDD, 25.0)
CELL = Cell("case_or2", ["Y", "CLK", "A0", "A1", "VDD", "VSS"], ["CLK", "A0", "A1"], "Y", "CLK",
            "CLK & (A0 | A1)", False)


def threshold(limits, log=None):
    """An evaluator whose points pass at or above their limit."""
    def evaluate(trials):
        if log is not None:
            log.append(len(trials))
        return [value >= limits[point] for point, value in trials]
    return evaluate


# BISECTION

@pytest.mark.parametrize("limit", [-1.9, -0.26, 0.0, 0.731, 1.49])
def test_bisect_finds_the_passing_side(limit):
    found = bisect(threshold({"p": limit}), ["p"], -2.0, 1.5, 0.002)
    assert limit <= found["p"] < limit + 0.002


def test_bisect_runs_every_point_in_one_evaluation_per_round():
    log = []
    found = bisect(threshold({"a": -0.3, "b": 0.4}, log), ["a", "b"], -2.0, 1.5, 0.002)
    assert -0.3 <= found["a"] < -0.298 and 0.4 <= found["b"] < 0.402
    # both ends, then ceil(log2(3.5 / 0.002)) = 11 rounds
    assert log == [4] + [2] * 11


@pytest.mark.parametrize("limit", [1.5001, 1.6])
def test_limit_just_past_the_loose_end_fails(limit):
    with pytest.raises(CharacterizeError, match="fails at 1.5 ns"):
        bisect(threshold({"p": -0.2, "q": limit}), ["p", "q"], -2.0, 1.5, 0.002)


@pytest.mark.parametrize("limit", [-2.0, -2.0001, -3.0])
def test_no_flip_within_the_range_fails(limit):
    with pytest.raises(CharacterizeError, match="no flip lies within the range"):
        bisect(threshold({"p": limit}), ["p"], -2.0, 1.5, 0.002)


def test_limit_just_inside_the_strict_end_is_found():
    found = bisect(threshold({"p": -1.9999}), ["p"], -2.0, 1.5, 0.002)
    assert -1.9999 <= found["p"] < -1.9979


@pytest.mark.parametrize("low, high, resolution", [(1.0, 1.0, 0.002), (1.0, -1.0, 0.002), (-1.0, 1.0, 0.0)])
def test_bisect_refuses_a_bad_range(low, high, resolution):
    with pytest.raises(ValueError):
        bisect(threshold({"p": 0.0}), ["p"], low, high, resolution)


# WORST PIN

@pytest.mark.parametrize("limits, pin", [
    ({"A0": -0.25, "A1": -0.21}, "A1"),
    ({"A1": -0.21, "A0": -0.25}, "A1"),
    ({"A0": 0.10, "A1": 0.05}, "A0"),
    ({"A1": 0.05, "A0": 0.10}, "A0"),
    ({"A0": 0.1, "A1": 0.1}, "A0"),
    ({"A1": 0.1, "A0": 0.1}, "A1"),
    ({"A3": -1.0}, "A3"),
])
def test_worst_pin_is_the_most_demanding(limits, pin):
    assert greatest(limits, "pin") == pin


# The pruned search picks what a bisection of every point would pick, at the same value
@pytest.mark.parametrize("limits", [
    {"A0": -0.25, "A1": -0.21},
    {"A1": -0.21, "A0": -0.25},
    {"A0": 0.10, "A1": 0.05},
    {"A1": 0.05, "A0": 0.10},
    {"A0": 0.1, "A1": 0.1, "A2": 0.1},
    {"A0": 0.1, "A1": 0.1002, "A2": 0.1},  # within one step of the grid: A0 and A1 end on one value
    {"A0": 0.1, "A1": 0.1002, "A2": 0.1071},  # A2 one step above them
    {"A0": -1.0, "A1": -0.5, "A2": 0.0, "A3": 0.5, "A4": 1.0},  # each pin beats the one before
    {"A0": 1.0, "A1": 0.5, "A2": 0.0, "A3": -0.5, "A4": -1.0},
    {"A3": -1.0},
])
def test_worst_matches_the_bisection_of_every_point(limits):
    expected = bisect(threshold(limits), list(limits), -2.0, 1.5, 0.008)
    pin = greatest(expected, "pin")
    assert worst(threshold(limits), list(limits), -2.0, 1.5, 0.008) == (pin, expected[pin])


def test_worst_matches_the_bisection_on_random_limits():
    import random
    draw = random.Random(20261224)
    for _ in range(200):
        count = draw.randint(1, 16)
        limits = {f"A{i}": round(draw.uniform(-1.94, 1.44), draw.choice([1, 2, 4])) for i in range(count)}
        expected = bisect(threshold(limits), list(limits), -2.0, 1.5, 0.008)
        pin = greatest(expected, "pin")
        assert worst(threshold(limits), list(limits), -2.0, 1.5, 0.008) == (pin, expected[pin])


def test_worst_of_alike_points_costs_one_bisection_and_one_round():
    log = []
    limits = {f"A{i}": -0.2 for i in range(16)}
    assert worst(threshold(limits, log), list(limits), -2.0, 1.5, 0.008)[0] == "A0"
    # both ends of every pin, nine rounds of the leader alone, one round of the other fifteen
    assert log == [32] + [1] * 9 + [15]


@pytest.mark.parametrize("limit", [1.5001, 1.6])
def test_worst_just_past_the_loose_end_fails(limit):
    with pytest.raises(CharacterizeError, match="fails at 1.5 ns"):
        worst(threshold({"p": -0.2, "q": limit}), ["p", "q"], -2.0, 1.5, 0.008)


@pytest.mark.parametrize("limit", [-2.0, -2.0001])
def test_worst_without_a_flip_fails(limit):
    with pytest.raises(NoFlip, match="no flip lies within the range"):
        worst(threshold({"p": -0.2, "q": limit}), ["p", "q"], -2.0, 1.5, 0.008)


@pytest.mark.parametrize("low, high, resolution", [(1.0, 1.0, 0.002), (1.0, -1.0, 0.002), (-1.0, 1.0, 0.0)])
def test_worst_refuses_a_bad_range(low, high, resolution):
    with pytest.raises(ValueError):
        worst(threshold({"p": 0.0}), ["p"], low, high, resolution)
    with pytest.raises(ValueError):
        worst(threshold({}), [], -2.0, 1.5, 0.008)


def test_worst_of_nothing_fails():
    with pytest.raises(CharacterizeError):
        greatest({}, "pin")


# NGSPICE OUTPUT

GOOD = "Circuit: * case\ntrial 0 1.2e-03\nNote: x\ntrial 1 0.9\ntrial 2 0.11\n"


def test_good_trials():
    assert read_trials(GOOD, "case", 3) == [1.2e-3, 0.9, 0.11]


@pytest.mark.parametrize("text, count", [
    (GOOD, 4),
    (GOOD.replace("trial 1 0.9\n", ""), 3),
    (GOOD.replace("trial 2", "trial 1"), 3),
    (GOOD.replace("trial 2", "trial 3"), 3),
    ("", 1),
])
def test_missing_trial_fails(text, count):
    with pytest.raises(CharacterizeError):
        read_trials(text, "case", count)


@pytest.mark.parametrize("line", ["trial 1 0.9V", "trial 1", "trial one 0.9", "trial 1 nan", "trial 1 0.9 0.1",
                                  "trial 1 $&y_max"])
def test_garbled_trial_fails(line):
    with pytest.raises(CharacterizeError, match="cannot read"):
        read_trials(GOOD.replace("trial 1 0.9", line), "case", 3)


def test_failed_measurement_fails():
    text = GOOD + "Error: measure  y_max  (MAX) : out of interval\n"
    with pytest.raises(CharacterizeError, match="out of interval"):
        read_trials(text, "case", 3)


# RUNS

def test_kinds_by_footing():
    assert [k.name for k in kinds_of(CELL)] == ["setup_rising"]
    assert [k.name for k in kinds_of(replace(CELL, footless=True))] == ["setup_rising", "setup_falling",
                                                                          "hold_rising"]
    assert [k.name for k in kinds_of(replace(CELL, footless=True, keepers=("KB",)))] == [
        "setup_rising", "setup_falling", "hold_rising", "late_rise"]
    # the late rise is a setup to CLK rise of the input's rise, beside the setup of its fall
    assert (KINDS["late_rise"].timing_type, KINDS["late_rise"].data_edge) == ("setup_rising", "rise")
    assert (KINDS["setup_rising"].timing_type, KINDS["setup_rising"].data_edge) == ("setup_rising", "fall")


def test_late_rise_runs_watch_y_and_every_keeper_gate(tmp_path):
    cell = replace(CELL, footless=True, keepers=("KB", "KC"))
    constraint = Constraint(cell, CORNER, KINDS["late_rise"], (0.001, 0.07))
    assert constraint.values == 6
    deck = constraint.deck(tmp_path, [Trial("A0", 0.02, 0.02, -0.3)])
    assert "meas tran k_low1_1 min v(xdut.KC)" in deck and "let y_gap0 = 1.2 - y_top0" in deck
    assert "echo trial 0 $y_high0 $y_high1 $k_drop0_0 $k_drop0_1 $k_drop1_0 $k_drop1_1" in deck
    # Y must rise, so the run starts from Y low
    assert ".nodeset v(Y)=0" in deck


def middle(points):
    (t0, _), (t1, _) = points[-2:]
    return (t0 + t1) / 2


# The value's sense: a larger setup moves the input's fall earlier, a larger hold its rise later, so the
# least passing value is the limit
@pytest.mark.parametrize("kind, value, clock, data", [
    ("late_rise", -0.3, EDGE, EDGE + 0.3),
    ("late_rise", 0.0, EDGE, EDGE),
    ("setup_rising", 0.3, STALE_RISE, STALE_RISE - 0.3),
    ("setup_rising", -0.3, STALE_RISE, STALE_RISE + 0.3),
    ("setup_falling", -0.5, FALL + PRECHARGE, FALL + 0.5),
    ("hold_rising", -0.2, EDGE, EDGE - 0.2),
])
def test_edges_of_a_trial(kind, value, clock, data):
    constraint = Constraint(replace(CELL, footless=True), CORNER, KINDS[kind])
    waves, _, (begin, end), stop = constraint.plan(Trial("A1", 0.06, 0.4, value))
    assert middle(waves["CLK"]) == pytest.approx(clock)
    assert middle(waves["A1"]) == pytest.approx(data)
    assert waves["A1"][-1][1] == (1 if kind in ("hold_rising", "late_rise") else 0)
    assert waves["A0"] == [(1.0, 0.0)]
    # the clock's slew sets its ramp, the data slew the input's, 20 to 80 %
    assert waves["CLK"][-1][0] - waves["CLK"][-2][0] == pytest.approx(0.4 / 0.6)
    assert waves["A1"][-1][0] - waves["A1"][-2][0] == pytest.approx(0.06 / 0.6)
    assert begin < end <= stop


def test_setup_rising_starts_after_an_evaluation_with_the_input_high(tmp_path):
    constraint = Constraint(CELL, CORNER, KINDS["setup_rising"])
    waves, start, (begin, _), _ = constraint.plan(Trial("A1", 0.06, 0.4, 0.3))
    assert start == 1 and waves["CLK"][0][1] == 1 and waves["A1"][0][1] == 1
    assert middle(waves["CLK"][:2]) == pytest.approx(STALE_RISE - STALE_PRECHARGE) and begin == STALE_RISE
    assert f".nodeset v(Y)={CORNER.vdd:g}" in constraint.deck(tmp_path, [Trial("A1", 0.06, 0.4, 0.3)])


def test_inputs_rising_together_share_the_trial_edge():
    cell = replace(CELL, footless=True)
    together = Constraint(cell, CORNER, KINDS["hold_rising"], together=True)
    waves, _, _, _ = together.plan(Trial("A0", 0.06, 0.4, -0.2))
    assert waves["A0"] == waves["A1"] and middle(waves["A1"]) == pytest.approx(EDGE - 0.2)
    assert together.label.endswith("hold_rising.together")
    alone = Constraint(cell, CORNER, KINDS["hold_rising"])
    assert alone.plan(Trial("A0", 0.06, 0.4, -0.2))[0]["A1"] == [(1.0, 0.0)]


def fake_runs(limits, log):
    """An evaluator per constraint whose trials pass at or above the limit of its mode, alone or together."""
    def evaluator(constraint, netlists, work):
        limit = limits[constraint.together]
        def evaluate(trials):
            log.append((constraint.together, [point[0] for point, _ in trials]))
            return [value >= limit for _, value in trials]
        return evaluate
    return evaluator


def run_search(monkeypatch, kind, limits, log):
    monkeypatch.setattr(constraints, "evaluator", fake_runs(limits, log))
    constraint = Constraint(replace(CELL, footless=True), CORNER, KINDS[kind])
    return search(constraint, "netlists", "work", 0.06, [0.02, 1.0])


def test_hold_that_no_input_alone_reaches_is_searched_with_every_input(monkeypatch):
    log = []
    pin, table = run_search(monkeypatch, "hold_rising", {False: -2.5, True: -0.3}, log)
    assert pin == "A0" and len(table) == 4
    assert all(-0.3 <= value < -0.298 for value in table.values())
    assert log[0] == (False, ["A0", "A1", "A0", "A1"])
    assert all(together and set(pins) == {"A0"} for together, pins in log[1:])


@pytest.mark.parametrize("limit", [-1.999, -0.3])
def test_hold_that_one_input_reaches_stays_with_that_input(monkeypatch, limit):
    log = []
    _, table = run_search(monkeypatch, "hold_rising", {False: limit, True: -0.1}, log)
    assert all(limit <= value < limit + 0.002 for value in table.values())
    assert not any(together for together, _ in log)


@pytest.mark.parametrize("limits", [{False: -2.0, True: -2.0}, {False: -2.5, True: -3.0}])
def test_hold_that_no_run_reaches_fails(monkeypatch, limits):
    with pytest.raises(NoFlip, match="no flip lies within the range"):
        run_search(monkeypatch, "hold_rising", limits, [])


@pytest.mark.parametrize("kind", ["setup_rising", "setup_falling"])
def test_setup_without_a_flip_fails_and_is_not_retried(monkeypatch, kind):
    log = []
    with pytest.raises(NoFlip):
        run_search(monkeypatch, kind, {False: -5.0, True: 0.0}, log)
    assert not any(together for together, _ in log)


def test_hold_failing_at_its_loose_end_is_not_retried(monkeypatch):
    log = []
    with pytest.raises(CharacterizeError, match="fails at 0 ns") as error:
        run_search(monkeypatch, "hold_rising", {False: 0.1, True: -0.3}, log)
    assert not isinstance(error.value, NoFlip) and len(log) == 1


@pytest.mark.parametrize("kind", list(KINDS))
def test_every_trial_of_the_range_fits_its_run(kind, tmp_path):
    constraint = Constraint(replace(CELL, footless=True), CORNER, KINDS[kind])
    trials = [Trial("A0", data, clock, value) for data in (0.02, 1.0) for clock in (0.02, 1.0)
              for value in (KINDS[kind].low, KINDS[kind].high)]
    deck = constraint.deck(tmp_path, trials)
    assert deck.count("\ntran ") == len(trials)
    assert ("meas tran y_top0 max v(Y)" if kind == "late_rise" else "meas tran y_max0 max v(Y)") in deck


def test_trial_outside_its_run_fails(tmp_path):
    constraint = Constraint(CELL, CORNER, KINDS["setup_rising"])
    with pytest.raises(CharacterizeError, match="outside its run"):
        constraint.deck(tmp_path, [Trial("A0", 1.0, 0.02, 4.5)])


def test_trial_passes_only_at_every_load():
    text = "trial 0 0.01 0.2\ntrial 1 0.3 0.02\ntrial 2 0.05 0.06\n"
    assert read_trials(text, "case", 3, per_trial=2) == [0.2, 0.3, 0.06]
    with pytest.raises(CharacterizeError, match="cannot read"):
        read_trials(text.replace("trial 1 0.3 0.02", "trial 1 0.3"), "case", 3, per_trial=2)


def test_every_load_runs_in_each_trial(tmp_path):
    constraint = Constraint(CELL, CORNER, KINDS["setup_rising"], (0.001, 0.07))
    deck = constraint.deck(tmp_path, [Trial("A0", 0.02, 0.02, 0.1)])
    assert deck.count("\ntran ") == 2
    assert "alter cload 0.001e-12" in deck and "alter cload 0.07e-12" in deck
    assert "echo trial 0 $y_high0 $y_high1" in deck
