import math
from dataclasses import replace
from pathlib import Path

import pytest

from sudyn.characterize.decks import LEAD, SETTLE, Static, Sweep
from sudyn.characterize.run import (POINT_FIELDS, TOGGLE_FIELDS, CharacterizeError, greatest, point_of, read_points,
                                    read_static, run_deck, spiceinit)
from sudyn.characterize import __main__ as characterize_command
from sudyn.characterize.setup import (Cell, Corner, SetupError, cell_names, cells_of, conditional_keepers, corners_of,
                                     footless, load_toml)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "characterize"
SETUP = CASES / "setup"

VDD = 1.2
CORNER = Corner("typ", "tt", VDD, 25.0)
CELL = Cell("case_or2", ["Y", "CLK", "A0", "A1", "VDD", "VSS"], ["CLK", "A0", "A1"], "Y", "CLK",
            "CLK & (A0 | A1)", False)


def case(name):
    return (CASES / name).read_text()


def with_point(text, index, **changes):
    """text with fields of its index-th point line replaced; None drops the field"""
    lines, seen = text.splitlines(), -1
    for number, line in enumerate(lines):
        if line.startswith("point "):
            seen += 1
            if seen == index:
                words = line.split()
                for name, value in changes.items():
                    words[1 + POINT_FIELDS.index(name)] = value
                lines[number] = " ".join(w for w in words if w is not None)
                return "\n".join(lines) + "\n"
    raise AssertionError(f"no point {index} in the case")


def with_toggle(text, pin, slew, **changes):
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words[:3] == ["toggle", pin, slew]:
            for name, value in changes.items():
                words[2 + TOGGLE_FIELDS.index(name)] = value
            lines[number] = " ".join(words)
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no toggle of {pin} at {slew} in the case")


def without(text, start):
    kept = [line for line in text.splitlines() if not line.startswith(start)]
    assert len(kept) == len(text.splitlines()) - 1, f"'{start}' is not exactly one line of the case"
    return "\n".join(kept) + "\n"


def with_leak(text, state, current=None, y=None):
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == ["leak", state]:
            words[2] = current or words[2]
            words[3] = y or words[3]
            lines[number] = " ".join(words)
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no leak {state} in the case")


def static():
    return Static(CELL, CORNER, "A0", [0.02, 0.15])


# SWEEP OUTPUT

def test_good_rise_sweep():
    points = read_points(case("sweep_rise.out"), "case", "rise", VDD, 4)
    assert [(p.slew, p.load) for p in points] == [(0.02, 0.001), (0.02, 0.015), (0.15, 0.001), (0.15, 0.015)]
    assert points[0].delay == pytest.approx(0.298 - 0.216667)
    assert points[0].transition == pytest.approx(0.317 - 0.281)
    assert points[3].delay == pytest.approx(0.512 - 0.325)
    assert points[0].pin_charge == pytest.approx(2.1e-3)


def test_good_fall_sweep():
    points = read_points(case("sweep_fall.out"), "case", "fall", VDD, 2)
    assert points[0].delay == pytest.approx(3.088 - 3.01667)
    assert points[0].transition == pytest.approx(3.104 - 3.072)
    assert points[1].transition == pytest.approx(3.199 - 3.102)


@pytest.mark.parametrize("value", ["1.2.3", "2.98E-10V", "$&t_out"])
def test_garbled_point_fails(value):
    with pytest.raises(CharacterizeError, match="cannot read"):
        read_points(with_point(case("sweep_rise.out"), 1, t_out=value), "case", "rise", VDD, 4)


def test_point_missing_a_field_fails():
    with pytest.raises(CharacterizeError, match="cannot read"):
        read_points(with_point(case("sweep_rise.out"), 2, t_high=None), "case", "rise", VDD, 4)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_point_not_a_number_fails(value):
    with pytest.raises(CharacterizeError, match="not a number"):
        read_points(with_point(case("sweep_rise.out"), 0, charge=value), "case", "rise", VDD, 4)


def test_missing_point_fails():
    text = without(case("sweep_rise.out"), "point 0.15e-9 0.015e-12")
    with pytest.raises(CharacterizeError, match="3 table points printed, 4 expected"):
        read_points(text, "case", "rise", VDD, 4)


def test_extra_point_fails():
    with pytest.raises(CharacterizeError, match="4 table points printed, 3 expected"):
        read_points(case("sweep_rise.out"), "case", "rise", VDD, 3)


def test_failed_measurement_fails():
    with pytest.raises(CharacterizeError, match="out of interval and 2 more"):
        read_points(case("sweep_failed.out"), "case", "rise", VDD, 2)


# 10 % of 1.2 V is 0.12 V
@pytest.mark.parametrize("name, edge, index, before, fails", [
    ("sweep_rise.out", "rise", 0, "0.121", True),
    ("sweep_rise.out", "rise", 0, "0.119", False),
    ("sweep_rise.out", "rise", 0, "-0.121", True),
    ("sweep_rise.out", "rise", 0, "-0.119", False),
    ("sweep_fall.out", "fall", 1, "1.079", True),
    ("sweep_fall.out", "fall", 1, "1.081", False),
    ("sweep_fall.out", "fall", 1, "1.321", True),
    ("sweep_fall.out", "fall", 1, "1.319", False),
])
def test_output_off_its_starting_rail(name, edge, index, before, fails):
    text = with_point(case(name), index, before=before)
    count = 4 if edge == "rise" else 2
    if fails:
        with pytest.raises(CharacterizeError, match="before the edge"):
            read_points(text, "case", edge, VDD, count)
    else:
        assert len(read_points(text, "case", edge, VDD, count)) == count


@pytest.mark.parametrize("name, edge, after, fails", [
    ("sweep_rise.out", "rise", "1.079", True),
    ("sweep_rise.out", "rise", "1.081", False),
    ("sweep_fall.out", "fall", "0.121", True),
    ("sweep_fall.out", "fall", "0.119", False),
])
def test_output_off_its_final_rail(name, edge, after, fails):
    text = with_point(case(name), 1, after=after)
    count = 4 if edge == "rise" else 2
    if fails:
        with pytest.raises(CharacterizeError, match="at the end"):
            read_points(text, "case", edge, VDD, count)
    else:
        assert len(read_points(text, "case", edge, VDD, count)) == count


@pytest.mark.parametrize("t_out", ["2.16667E-10", "2.1E-10"])
def test_non_positive_delay_fails(t_out):
    text = with_point(case("sweep_rise.out"), 0, t_out=t_out)
    with pytest.raises(CharacterizeError, match="before the input"):
        read_points(text, "case", "rise", VDD, 4)


# ENERGY OF ONE POINT

def values(**changes):
    base = dict(slew=0.06e-9, load=0.005e-12, before=0.0, after=VDD, t_in=0.25e-9, t_out=0.5e-9,
                t_low=0.45e-9, t_high=0.55e-9, charge=-40e-15, t_start=0.2e-9, q_pin=-2.4e-15, t_end=2.7e-9)
    return {**base, **changes}


FALLING = {"before": VDD, "after": 0.0, "t_high": 0.45e-9, "t_low": 0.6e-9}


# Worked by hand at 1.2 V with 40 fC drawn from the start of the input's edge (0.2 ns) to the end (2.7 ns),
# 48 fJ. An end state of 12 uW (1.2e7 pW) leaks 30 fJ over those 2.5 ns, so 18 fJ is switching, less the
# 5 fF load at 1.44 V^2 (7.2 fJ) for a rising Y. A falling Y has no load term.
@pytest.mark.parametrize("edge, changes, leakage, energy, transition", [
    ("rise", {}, 1.2e7, 10.8e-3, 0.1),
    ("fall", FALLING, 1.2e7, 18.0e-3, 0.15),
    ("rise", {}, 0.0, 40.8e-3, 0.1),
    ("rise", {"t_end": 3.7e-9}, 1.2e7, -1.2e-3, 0.1),
    ("rise", {"t_start": 0.1e-9}, 1.2e7, 9.6e-3, 0.1),
    ("rise", {"load": 0.015e-12}, 1.2e7, -3.6e-3, 0.1),
    ("fall", {**FALLING, "load": 0.015e-12}, 1.2e7, 18.0e-3, 0.15),
])
def test_point_energy_by_hand(edge, changes, leakage, energy, transition):
    point = point_of(values(**changes), "case", edge, VDD).less(leakage, VDD, edge)
    assert point.energy == pytest.approx(energy, rel=1e-9)
    assert point.delay == pytest.approx(0.25)
    assert point.transition == pytest.approx(transition)
    assert point.pin_charge == pytest.approx(2.4e-3)


def test_point_has_no_energy_before_its_leakage_is_known():
    assert math.isnan(point_of(values(), "case", "rise", VDD).energy)


@pytest.mark.parametrize("t_start", [2.7e-9, 2.8e-9])
def test_point_ending_before_its_edge_fails(t_start):
    with pytest.raises(CharacterizeError, match="ends before"):
        point_of(values(t_start=t_start), "case", "rise", VDD)


# STATIC OUTPUT

POWER = {"idle": 420.0, "low": 432.0, "high_A0": 444.0, "high_A1": 456.0, "held_A0": 468.0, "held_A1": 468.0,
         "precharge_one": 2.04e8, "precharge_every": 2.4e8}


def test_good_static():
    capacitance, energy, power = read_static(case("static.out"), static(), VDD)
    assert capacitance["CLK"] == pytest.approx((2.0e-3, 2.1e-3))
    assert capacitance["A0"] == pytest.approx((1.5e-3, 1.6e-3 / VDD))
    assert capacitance["A1"] == pytest.approx((1.7e-3 / VDD, 1.5e-3 / VDD))
    assert power == pytest.approx(POWER)

    # CLK rises into the low state: 1.2 V * -6e-16 C less 432 pW * 2.03333 ns; falls into the idle state:
    # 1.2 V * 3.4e-15 C less 420 pW * 2.03234 ns
    rises, falls = energy["CLK"]
    assert rises[0] == pytest.approx(-7.208784e-4, rel=1e-5)
    assert falls[0] == pytest.approx(4.079146e-3, rel=1e-5)

    # A0 rises with A1 holding Y: 1.2 V * 5e-17 C less 468 pW * 2.03333 ns, and has no legal fall
    [rises] = energy["A0"]
    assert len(rises) == 2
    assert rises[0] == pytest.approx(5.90484e-5, rel=1e-5)


def test_footless_static_has_no_precharge_states():
    footless = Static(replace(CELL, footless=True), CORNER, "A0", [0.02, 0.15])
    text = without(without(case("static.out"), "leak precharge_one"), "leak precharge_every")
    _, _, power = read_static(text, footless, VDD)
    assert set(power) == set(POWER) - {"precharge_one", "precharge_every"}
    with pytest.raises(CharacterizeError, match="no leakage printed for the precharge_one state"):
        read_static(text, static(), VDD)


def test_fall_capacitance_comes_with_clock():
    with pytest.raises(CharacterizeError, match="no fall of A1 with CLK"):
        read_static(without(case("static.out"), "with_clock A1"), static(), VDD)


@pytest.mark.parametrize("text", ["with_clock A1 -1.5e-15fF", "with_clock A1", "with_clock A1 nan"])
def test_garbled_fall_with_clock_fails(text):
    garbled = case("static.out").replace("with_clock A1 -1.5e-15", text)
    with pytest.raises(CharacterizeError, match="cannot read 'with_clock A1"):
        read_static(garbled, static(), VDD)


# Y held within 0.12 V of its level (VDD for a data pin, 0 for CLK)
@pytest.mark.parametrize("pin, y_min, y_max, fails", [
    ("A0", "1.079", "1.2", True),
    ("A0", "1.081", "1.2", False),
    ("CLK", "-0.002", "0.121", True),
    ("CLK", "-0.002", "0.119", False),
])
def test_y_moving_while_a_pin_toggles(pin, y_min, y_max, fails):
    text = with_toggle(case("static.out"), pin, "0.15", y_min=y_min, y_max=y_max)
    if fails:
        with pytest.raises(CharacterizeError, match=f"while {pin} toggled, not held"):
            read_static(text, static(), VDD)
    else:
        read_static(text, static(), VDD)


def test_missing_toggle_fails():
    text = without(case("static.out"), "toggle A1 0.15")
    with pytest.raises(CharacterizeError, match="1 toggles of A1 printed, 2 expected"):
        read_static(text, static(), VDD)


def test_garbled_toggle_fails():
    text = with_toggle(case("static.out"), "A0", "0.02", q_rise="-1.8E-15fF")
    with pytest.raises(CharacterizeError, match="cannot read 'toggle A0"):
        read_static(text, static(), VDD)


def test_failed_operating_point_fails():
    failure = ("Error: Transient op failed, timestep too small\n"
               "Error: The operating point could not be simulated successfully.\n"
               "    Any of the following steps may fail.!\n"
               "doAnalyses: OP:  Timestep too small; cause unrecorded.\n"
               "op simulation(s) aborted\n"
               "Error: &i_leak: no such variable.\n"
               "Error: &y_end: no such variable.\n"
               "leak high_A0\n")
    text = case("static.out").replace("leak high_A0 -3.7E-10 1.2\n", failure)
    assert text != case("static.out")
    with pytest.raises(CharacterizeError, match="Transient op failed"):
        read_static(text, static(), VDD)


# ngspice prints no error line when a transient stops short, and its measures still come out
ABORTED = ('doAnalyses: TRAN:  Timestep too small; time = 3.1e-09, timestep = 1.25e-24: trouble with node '
           '"va7#branch"\n\ntran simulation(s) aborted\n')


def test_aborted_toggle_fails():
    text = case("static.out").replace("toggle CLK 0.15", ABORTED + "toggle CLK 0.15")
    with pytest.raises(CharacterizeError, match="Timestep too small"):
        read_static(text, static(), VDD)


def test_aborted_sweep_fails():
    with pytest.raises(CharacterizeError, match="Timestep too small"):
        read_points(ABORTED + case("sweep_rise.out"), "case", "rise", VDD, 4)


def test_static_deck_tightens_its_tolerances():
    deck = static().deck("build/extracted")
    assert deck.index(".option reltol=1e-5 chgtol=1e-18 trtol=1\n") < deck.index(".control\n")
    assert "method" not in deck


@pytest.mark.parametrize("state", list(POWER))
def test_missing_leakage_state_fails(state):
    text = without(case("static.out"), f"leak {state} ")
    with pytest.raises(CharacterizeError, match=f"no leakage printed for the {state} state"):
        read_static(text, static(), VDD)


@pytest.mark.parametrize("state, y, fails", [
    ("high_A1", "1.079", True),
    ("high_A1", "1.081", False),
    ("idle", "0.121", True),
    ("idle", "0.119", False),
    ("low", "0.121", True),
    ("low", "-0.119", False),
    ("precharge_every", "0.121", True),
    ("precharge_every", "-0.119", False),
])
def test_y_in_the_wrong_leakage_state(state, y, fails):
    text = with_leak(case("static.out"), state, y=y)
    if fails:
        with pytest.raises(CharacterizeError, match=f"in the {state} state"):
            read_static(text, static(), VDD)
    else:
        read_static(text, static(), VDD)


def test_data_toggle_with_y_low_fails():
    text = case("static.out")
    for slew in ("0.02", "0.15"):
        text = with_toggle(text, "A0", slew, y_min="-0.003", y_max="0.003")
    with pytest.raises(CharacterizeError, match="A0"):
        read_static(text, static(), VDD)


def test_leakage_into_the_supply_fails():
    text = with_leak(case("static.out"), "idle", current="3.5E-10")
    with pytest.raises(CharacterizeError, match="idle"):
        read_static(text, static(), VDD)


def test_legal_states_and_their_conditions():
    names = [name for name, _, _, _ in static().states()]
    assert names == list(POWER)
    assert static().condition(True, ("A1",)) == "CLK&!A0&A1"
    assert static().condition(False, ()) == "!CLK&!A0&!A1"
    footless = Static(replace(CELL, footless=True), CORNER, "A0", [0.02])
    assert [name for name, _, _, _ in footless.states()] == names[:-2]


# SIDE STATE

@pytest.mark.parametrize("delays, side", [
    ({"A0": 0.20, "A1": 0.31}, "A1"),
    ({"A1": 0.31, "A0": 0.20}, "A1"),
    ({"A0": 0.31, "A1": 0.20}, "A0"),
    ({"A1": 0.20, "A0": 0.31}, "A0"),
    ({"A0": 0.25, "A1": 0.25}, "A0"),
    ({"A1": 0.25, "A0": 0.25}, "A1"),
    ({"A0": 0.25}, "A0"),
])
def test_slowest(delays, side):
    assert greatest(delays, "side state") == side


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacterizeError):
        greatest({}, "side state")


# SETUP

def test_case_configuration():
    config = load_toml(SETUP / "case.toml", SETUP)
    assert corners_of(config) == [Corner("typ", "tt", 1.2, 25.0),
                                  Corner("slow", "ss", 1.08, 100.0, "wcs", "wcs")]
    [cell] = cells_of(config, SETUP)
    assert cell.name == "case_or2"
    assert cell.inputs == ["CLK", "A0", "A1"] and cell.data == ["A0", "A1"]
    assert cell.output == "Y" and cell.clock == "CLK" and not cell.footless
    assert cell.function == "CLK & (A0 | A1)"
    assert cell.bias == {"VBIAS": "open"} and cell.fixture == "xref VBIAS VDD VSS case_ref"
    assert cell.area == pytest.approx(2.88 * 7.56)


def test_central_configuration():
    config = load_toml(ROOT / "signoff" / "central.toml", ROOT)
    assert [(c.name, c.process, c.vdd) for c in corners_of(config)] == [
        ("typ_1p20V_25C", "tt", 1.2), ("slow_1p08V_125C", "ss", 1.08)]
    cells = {c.name: c for c in cells_of(config, ROOT)}
    assert list(cells) == ["sudyn_sfld_or8_1", "sudyn_eccd_or8_1", "sudyn_eccd_or4_1"]
    assert cells["sudyn_sfld_or8_1"].footless and not cells["sudyn_eccd_or4_1"].footless
    assert cells["sudyn_eccd_or4_1"].inputs == ["CLK", "A0", "A1", "A2", "A3"]


def test_library_configuration():
    config = load_toml(ROOT / "signoff" / "sudyn.toml", ROOT)
    assert [c.name for c in corners_of(config)] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert cell_names(config) == ["sudyn_sfld_or8_1", "sudyn_eccd_or8_1", "sudyn_eccd_or4_1", "sudyn_eccd_ref",
                                  "sudyn_sfld_or16_1", "sudyn_eccd_or16_1", "sudyn_ckd_or8_1"]
    cells = {c.name: c for c in cells_of(config, ROOT)}
    keeper = cells["sudyn_ckd_or8_1"]
    assert keeper.footless and keeper.keepers == ("KB",) and keeper.data == [f"A{i}" for i in range(8)]
    assert all(not c.keepers for name, c in cells.items() if name != "sudyn_ckd_or8_1")
    wide = cells["sudyn_sfld_or16_1"]
    assert wide.footless and wide.data == [f"A{i}" for i in range(16)]
    biased = cells["sudyn_eccd_or16_1"]
    assert not biased.footless and biased.data == [f"A{i}" for i in range(16)] and biased.bias == {"VBIAS": "open"}
    assert wide.area == pytest.approx(5.28 * 7.56)


@pytest.mark.parametrize("library, cells, names", [
    (["b", "a"], ["a", "c", "d"], ["b", "a", "c", "d"]),
    ([], ["c", "a"], ["c", "a"]),
    (["a", "b"], ["b", "a"], ["a", "b"]),
    ([], [], []),
])
def test_cell_names_take_the_library_then_each_added_cell(library, cells, names):
    config = {"library": {"cells": library}, "cell": [{"name": name} for name in cells]}
    assert cell_names(config) == names


def test_cell_without_a_name_fails():
    with pytest.raises(SetupError, match="without a name"):
        cell_names({"cell": [{"name": "a"}, {"ports": "Y A"}]})


FOOTLESS = CASES / "footless"


@pytest.mark.parametrize("name, data, expected", [
    ("footless_or2", ["A0", "A1"], True),
    ("footed_or2", ["A0", "A1"], False),
    ("footless_ao22", ["A0", "B0", "A1", "B1"], True),
    ("footless_ao22", ["A0", "A1"], False),
    ("static_or2", ["A0"], False),
])
def test_footless_by_its_pull_down(name, data, expected):
    assert footless(FOOTLESS / f"{name}.cdl", name, "CLK", data) is expected


@pytest.mark.parametrize("path, name, keepers", [
    (FOOTLESS / "keeper_or2.cdl", "keeper_or2", ("KB",)),  # K2 drawn with VDD as its drain; MPX pulls up X, no precharged node
    (FOOTLESS / "footless_or2.cdl", "footless_or2", ()),
    (SETUP / "cells" / "case_or2.cdl", "case_or2", ()),
    (ROOT / "cells" / "sudyn_ckd_or8_1.cdl", "sudyn_ckd_or8_1", ("KB",)),
    (ROOT / "cells" / "sudyn_sfld_or8_1.cdl", "sudyn_sfld_or8_1", ()),
    (ROOT / "cells" / "sudyn_eccd_or8_1.cdl", "sudyn_eccd_or8_1", ()),
])
def test_conditional_keepers_are_read_from_the_schematic(path, name, keepers):
    assert conditional_keepers(path, name, "CLK") == keepers


def test_keepers_of_a_garbled_schematic_fail():
    with pytest.raises(SetupError, match="garbled"):
        conditional_keepers(FOOTLESS / "garbled_or2.cdl", "garbled_or2", "CLK")


def test_eccd_is_not_footless():
    assert not footless(SETUP / "cells" / "case_or2.cdl", "case_or2", "CLK", ["A0", "A1"])
    assert footless(ROOT / "cells" / "sudyn_sfld_or8_1.cdl", "sudyn_sfld_or8_1", "CLK", [f"A{i}" for i in range(8)])


@pytest.mark.parametrize("name, clock, message", [
    ("garbled_or2", "CLK", "garbled"),
    ("absent_or2", "CLK", "absent_or2"),
    ("footless_or2", "PHI", "no pmos gated by PHI"),
])
def test_footing_that_cannot_be_read_fails(name, clock, message):
    with pytest.raises(SetupError, match=message):
        footless(FOOTLESS / f"{name}.cdl", name, clock, ["A0"])


def test_missing_include_fails():
    with pytest.raises(SetupError, match="nowhere.toml"):
        load_toml(SETUP / "missing_include.toml", SETUP)


def test_garbled_toml_fails():
    with pytest.raises(SetupError, match="garbled.toml"):
        load_toml(SETUP / "garbled.toml", SETUP)


def test_missing_configuration_fails():
    with pytest.raises(SetupError, match="absent.toml"):
        load_toml(SETUP / "absent.toml", SETUP)


def test_corner_without_vdd_fails():
    with pytest.raises(SetupError, match="corner typ lacks vdd"):
        corners_of(load_toml(SETUP / "no_vdd.toml", SETUP))


def test_unknown_process_fails():
    with pytest.raises(SetupError, match="unknown process typical"):
        corners_of(load_toml(SETUP / "unknown_process.toml", SETUP))


@pytest.mark.parametrize("precharge", ["!CLKB", "!VBIAS", "!Y", "CLK", "", "!CLK & !A0"])
def test_precharge_naming_no_input_fails(precharge, tmp_path):
    text = (SETUP / "case.toml").read_text().replace('precharge = "!CLK"', f'precharge = "{precharge}"')
    assert precharge in text
    (tmp_path / "case.toml").write_text(text)
    with pytest.raises(SetupError, match="precharge must be"):
        cells_of(load_toml(tmp_path / "case.toml", SETUP), SETUP)


# COMMAND LINE

def fake_characterize(calls):
    def characterize(cells, corners, netlists, work, jobs, references=(), library="sudyn"):
        calls.append(([cell.name for cell in cells], [corner.name for corner in corners], references, library))
        late = "cell,pin,y_highest_v,delay_ns\n" if any(cell.keepers for cell in cells) else None
        return {corner.name: (f"library ({library}_{corner.name}) {{}}\n", "cell,inputs_high,current_ua\n", late)
                for corner in corners}, {}
    return characterize


def test_command_names_the_files_by_the_library(tmp_path, monkeypatch):
    calls = []
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(characterize_command, "characterize", fake_characterize(calls))
    assert characterize_command.main(["signoff/sudyn.toml", "--library", "sudyn_ext", "--cell", "sudyn_sfld_or16_1",
                                      "--out", str(tmp_path)]) == 0
    assert calls == [(["sudyn_sfld_or16_1"], ["typ_1p20V_25C", "slow_1p08V_125C"], [], "sudyn_ext")]
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "sudyn_ext_slow_1p08V_125C.inputs_high.csv", "sudyn_ext_slow_1p08V_125C.lib",
        "sudyn_ext_typ_1p20V_25C.inputs_high.csv", "sudyn_ext_typ_1p20V_25C.lib"]
    assert (tmp_path / "sudyn_ext_typ_1p20V_25C.lib").read_text().startswith("library (sudyn_ext_typ_1p20V_25C)")


def test_command_writes_the_late_input_of_a_conditional_keeper(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(characterize_command, "characterize", fake_characterize([]))
    assert characterize_command.main(["signoff/sudyn.toml", "--library", "sudyn_ext", "--cell", "sudyn_ckd_or8_1",
                                      "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir() if "late_input" in path.name) == [
        "sudyn_ext_slow_1p08V_125C.late_input.csv", "sudyn_ext_typ_1p20V_25C.late_input.csv"]


def test_command_takes_the_reference_of_a_library_without_a_cell_list(tmp_path, monkeypatch):
    calls = []
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(characterize_command, "characterize", fake_characterize(calls))
    assert characterize_command.main(["signoff/sudyn.toml", "--out", str(tmp_path)]) == 0
    [(cells, _, references, library)] = calls
    assert cells == ["sudyn_sfld_or8_1", "sudyn_eccd_or8_1", "sudyn_eccd_or4_1", "sudyn_sfld_or16_1", "sudyn_eccd_or16_1",
                     "sudyn_ckd_or8_1"]
    assert [reference[0] for reference in references] == ["sudyn_eccd_ref"] and library == "sudyn"
    assert (tmp_path / "sudyn_typ_1p20V_25C.lib").is_file()


@pytest.mark.parametrize("library", ["", "1sudyn", "sudyn ext", "sudyn/ext", "sudyn-ext"])
def test_command_refuses_a_library_name_liberty_cannot_hold(tmp_path, monkeypatch, capsys, library):
    calls = []
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(characterize_command, "characterize", fake_characterize(calls))
    assert characterize_command.main(["signoff/sudyn.toml", "--library", library, "--out", str(tmp_path)]) == 1
    assert "no Liberty identifier" in capsys.readouterr().err
    assert not calls and not any(tmp_path.iterdir())


def test_command_refuses_a_cell_the_configuration_lacks(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(characterize_command, "characterize", fake_characterize(calls))
    assert characterize_command.main(["signoff/central.toml", "--cell", "sudyn_sfld_or16_1",
                                      "--out", str(tmp_path)]) == 1
    assert "unknown cell" in capsys.readouterr().err and not calls


# SIMULATOR AND KIT

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacterizeError, match="ngspice is not on the path"):
        run_deck(tmp_path / "run", "* nothing\n.end\n")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacterizeError, match="spiceinit not readable"):
        spiceinit()


# INPUTS AT THEIR LATEST ARRIVAL

@pytest.mark.parametrize("fast, slow", [(-0.4, -0.2), (-0.2, -0.4)])
def test_latest_arrival_follows_the_late_rise_table(fast, slow):
    table = {(0.02, 0.02): fast, (1.0, 0.02): slow, (0.02, 1.0): 5.0, (1.0, 1.0): 5.0}
    arrivals = characterize_command.latest_arrivals(table, [0.02, 0.51, 1.0], [0.02, 1.0])
    # read at the fastest clock slew; a negative setup lets the input come that long after CLK
    assert arrivals[0.02] == pytest.approx(-fast) and arrivals[1.0] == pytest.approx(-slow)
    assert arrivals[0.51] == pytest.approx(-(fast + slow) / 2)


def test_latest_arrival_is_held_beyond_the_table():
    table = {(0.06, 0.02): -0.3, (0.4, 0.02): -0.1}
    arrivals = characterize_command.latest_arrivals(table, [0.02, 1.0], [0.02, 1.0])
    assert arrivals == {0.02: pytest.approx(0.3), 1.0: pytest.approx(0.1)}


def test_latest_arrival_without_the_clock_column_fails():
    with pytest.raises(CharacterizeError, match="1 data slews"):
        characterize_command.latest_arrivals({(0.02, 0.02): -0.3, (1.0, 1.0): -0.1}, [0.02], [0.02, 1.0])


def arrival_sweep(arrivals, slews=(0.02, 1.0)):
    return Sweep(replace(CELL, footless=True, keepers=("KB",)), CORNER, "data_rise", "A1", "", list(slews),
                 [0.001, 0.07], arrivals=arrivals)


def test_arrival_sweep_puts_each_input_at_its_latest_arrival(tmp_path):
    deck = arrival_sweep({0.02: 0.4, 1.0: 0.25}).deck(tmp_path)
    ramps = {0.02: 0.02 / 0.6, 1.0: 1.0 / 0.6}
    for slew, arrival in ((0.02, 0.4), (1.0, 0.25)):
        t0 = SETTLE * 1e9 + arrival - ramps[slew] / 2
        # the input's 50 % point lies the arrival after CLK's, which is at SETTLE
        assert f"alter @vA1[pwl] = [ 0 0 {t0 * 1e-9:.9g} 0 {(t0 + ramps[slew]) * 1e-9:.9g} 1.2 ]" in deck
    assert f"alter @vCLK[pwl] = [ 0 0 {SETTLE - LEAD / 2:g} 0 {SETTLE + LEAD / 2:g} 1.2 1 1.2 ]" in deck
    # the charge is taken from the input's start, or from the end of CLK's edge where the input starts sooner
    assert f"integ i(vvdd) from={SETTLE + 0.4e-9 - 0.01e-9 / 0.6:.9g}" in deck
    assert f"integ i(vvdd) from={SETTLE + LEAD / 2:.9g}" in deck
    assert deck.count("\n  tran ") == 2 and deck.count("echo point") == 2


def test_arrival_too_early_for_its_run_fails(tmp_path):
    with pytest.raises(ValueError, match="starts the input before its run"):
        arrival_sweep({0.02: -2.7, 1.0: 0.2}).deck(tmp_path)


def test_arrivals_for_other_slews_fail(tmp_path):
    with pytest.raises(ValueError, match="arrivals for"):
        arrival_sweep({0.02: 0.4}).deck(tmp_path)


@pytest.mark.parametrize("output, expected", [
    ("late 1.2\ndelay 2.4e-10\n", (1.2, pytest.approx(0.24))),
    ("late 0.01\n", (0.01, None)),
])
def test_late_input_run_is_read(output, expected):
    assert characterize_command.read_late(output, "case", 1.2) == expected


@pytest.mark.parametrize("output, message", [
    ("", "no highest Y"),
    ("late 1.2\n", "a delay was not printed"),
    ("late 0.5\ndelay 2.4e-10\n", "a delay was printed"),
    ("late high\n", "cannot read"),
    ("late 1.2\nlate 1.1\ndelay 1e-10\n", "cannot read"),
    ("late 1.2\ndelay 1e-10\nError: measure t_out failed\n", "measure t_out"),
])
def test_late_input_run_missing_or_garbled_fails(output, message):
    with pytest.raises(CharacterizeError, match=message):
        characterize_command.read_late(output, "case", 1.2)


def test_late_input_table_only_where_a_keeper_was_run():
    from sudyn.characterize.liberty import late_input_text
    plain = characterize_command.CellResult(CELL)
    keeper = characterize_command.CellResult(replace(CELL, name="ckd"), late=("A0", 1.2, 0.24))
    assert late_input_text([plain], 2.0, 0.06, 0.005) is None
    text = late_input_text([plain, keeper], 2.0, 0.06, 0.005)
    assert text.splitlines()[-2:] == ["cell,pin,y_highest_v,delay_ns", "ckd,A0,1.2,0.24"]
    assert "2 ns after CLK, at 0.06 ns and 5 fF" in text
