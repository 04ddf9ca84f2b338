import re
from pathlib import Path

import pytest

from sudyn.characterize.cycle import (TOLERANCE, CycleError, compare, expected_cycle, measured_cycle, read_energies,
                                      read_values)

CASE = Path(__file__).resolve().parent / "cases" / "crosscheck" / "case_or2.lib"
DATA = ["A0", "A1"]
VDD = 1.2
LOAD = 5e-15  # F
TIMES = {"clock_rise": 1e-9, "data_rise": 4e-9, "clock_fall": 7e-9, "end": 10e-9}
OUTPUT = """Circuit: evaluating cycle
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
value ref_dc 2.0E-11
value q_vdd -2.5E-14
value q_ref -1.0E-19
"""
NAMES = ("ref_dc", "q_vdd", "q_ref")


def energies(path=CASE, slew=0.06, load=0.005):
    return read_energies(path, "case_or2", "CLK", DATA, "Y", slew, load)


def edited(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert text.count(old) >= count, f"'{old}' not in the case"
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new, count))
    return path


def without_group(tmp_path, start):
    """The case with the group that starts at the line `start` removed, nested braces included."""
    lines = CASE.read_text().splitlines()
    first = next(k for k, line in enumerate(lines) if line.strip() == start)
    depth, last = 0, first
    for last in range(first, len(lines)):
        depth += lines[last].count("{") - lines[last].count("}")
        if depth == 0:
            break
    path = tmp_path / "case.lib"
    path.write_text("\n".join(lines[:first] + lines[last + 1:]) + "\n")
    return path


# LIBERTY

def test_reads_the_reference_point():
    energy = energies()
    assert energy.side == "A1"
    assert (energy.clock_rise, energy.clock_fall) == pytest.approx((1e-15, 2e-15))
    assert (energy.data_rise, energy.output_fall) == pytest.approx((10e-15, -5e-15))
    assert (energy.idle, energy.low, energy.high) == pytest.approx((100e-12, 200e-12, 300e-12))


def test_side_input_follows_the_third_state(tmp_path):
    path = edited(tmp_path, '"CLK&!A0&A1"', '"CLK&A0&!A1"')
    energy = energies(path)
    assert energy.side == "A0" and energy.data_rise == pytest.approx(8e-15)


def test_third_state_must_name_one_input(tmp_path):
    with pytest.raises(CycleError, match="third leakage state"):
        energies(edited(tmp_path, '"CLK&!A0&A1"', '"CLK&A0&A1"'))


@pytest.mark.parametrize("old", ['"!CLK&!A0&!A1"', '"CLK&!A0&!A1"'])
def test_missing_leakage_state_fails(tmp_path, old):
    with pytest.raises(CycleError, match="leakage state"):
        energies(edited(tmp_path, old, '"!CLK&A0&!A1"'))


def test_two_leakage_states_fail(tmp_path):
    with pytest.raises(CycleError, match="three expected"):
        energies(without_group(tmp_path, "leakage_power () {"))


@pytest.mark.parametrize("start", ["rise_power (pin_energy_template) {", "fall_power (pin_energy_template) {"])
def test_missing_clock_energy_fails(tmp_path, start):
    text = CASE.read_text()
    line = next(line for line in text.splitlines() if line.strip().startswith(start))
    path = tmp_path / "case.lib"
    path.write_text(text.replace(line + "\n", "", 1))
    with pytest.raises(CycleError, match="pin CLK"):
        energies(path)


def test_clock_energy_needs_every_input_low(tmp_path):
    with pytest.raises(CycleError, match="pin CLK"):
        energies(edited(tmp_path, 'when : "!A0&!A1";', 'when : "!A0";'))


@pytest.mark.parametrize("anchor, related", [('when : "A0|A1";', "CLK"), ('when : "CLK&!A0";', "A1")])
def test_missing_output_energy_fails(tmp_path, anchor, related):
    text = CASE.read_text()
    at = text.index(anchor)
    begin = text.rindex("internal_power () {", 0, at)
    end = text.index("\n      }\n", at) + len("\n      }\n")
    path = tmp_path / "case.lib"
    path.write_text(text[:begin] + text[end:])
    with pytest.raises(CycleError, match=f"related to {related}"):
        energies(path)


def test_reference_point_must_be_in_the_table():
    with pytest.raises(CycleError, match="no index point"):
        energies(slew=0.07)
    with pytest.raises(CycleError, match="no index point"):
        energies(load=0.004)


def test_unknown_power_unit_fails(tmp_path):
    with pytest.raises(CycleError, match="leakage_power_unit"):
        energies(edited(tmp_path, '"1pW"', '"1pJ"'))


def test_missing_or_broken_liberty_fails(tmp_path):
    with pytest.raises(CycleError):
        energies(tmp_path / "absent.lib")
    broken = tmp_path / "broken.lib"
    broken.write_text(CASE.read_text()[:2000])
    with pytest.raises(CycleError):
        energies(broken)


# CYCLE SUMS

def test_evaluating_sum():
    energy = energies()
    static = 100e-12 * 4e-9 + 200e-12 * 3e-9 + 300e-12 * 3e-9
    expected = 1e-15 + 10e-15 - 5e-15 + LOAD * VDD ** 2 + static
    assert expected_cycle(energy, True, TIMES, LOAD, VDD) == pytest.approx(expected, rel=1e-12)


def test_idle_sum():
    energy = energies()
    expected = 1e-15 + 2e-15 + 100e-12 * 4e-9 + 200e-12 * 6e-9
    assert expected_cycle(energy, False, TIMES, LOAD, VDD) == pytest.approx(expected, rel=1e-12)


def test_edges_out_of_order_fail():
    with pytest.raises(CycleError):
        expected_cycle(energies(), True, {**TIMES, "data_rise": 8e-9}, LOAD, VDD)
    with pytest.raises(CycleError):
        expected_cycle(energies(), False, {**TIMES, "clock_fall": 0.5e-9}, LOAD, VDD)


def test_measured_leaves_out_the_fixture():
    values = read_values(OUTPUT, NAMES)
    assert measured_cycle(values, VDD, 10e-9) == pytest.approx(VDD * (2.5e-14 + 1e-19) - VDD * 2e-11 * 10e-9)


# COMPARISON

@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(factor):
    with pytest.raises(CycleError):
        compare(30e-15, 30e-15 * factor)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_tolerance_fails(sign):
    with pytest.raises(CycleError, match="limit 5%"):
        compare(30e-15, 30e-15 * (1 + sign * (TOLERANCE + 1e-4)))


@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_the_tolerance_passes(sign):
    share = compare(30e-15, 30e-15 * (1 + sign * (TOLERANCE - 1e-4)))
    assert share == pytest.approx(sign * (TOLERANCE - 1e-4))


def test_no_energy_drawn_fails():
    with pytest.raises(CycleError, match="positive"):
        compare(0.0, 0.0)
    with pytest.raises(CycleError):
        compare(float("nan"), 1e-15)


# NGSPICE OUTPUT

def test_reads_values():
    assert read_values(OUTPUT, NAMES) == {"ref_dc": 2e-11, "q_vdd": -2.5e-14, "q_ref": -1e-19}


@pytest.mark.parametrize("garbled", [
    "value q_vdd -2.5E-14 C",
    "value q_vdd",
    "value q_vdd abc",
    "value q_vdd nan",
    "value ref_dc 1E-11",
    "Error: q_vdd: no such vector",
    "meas tran q_vdd integ i(vvdd) failed!",
    'doAnalyses: TRAN:  Timestep too small; time = 1.1e-09, timestep = 1.25e-24: trouble with node "va7#branch"',
    "tran simulation(s) aborted",
])
def test_garbled_output_fails(garbled):
    with pytest.raises(CycleError):
        read_values(OUTPUT + garbled + "\n", NAMES)


def test_missing_value_fails():
    with pytest.raises(CycleError, match="no q_ref"):
        read_values(re.sub(r"value q_ref .*\n", "", OUTPUT), NAMES)
