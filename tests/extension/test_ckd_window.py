"""Second simulations of the conditional-keeper OR8, written apart from the characteriser and the bench.

Stage 2 runs them on the fresh extension Liberty and the extracted netlist, at the typical corner:
- the late-rise limit (setup_rising, rise_constraint): the input 20 ps inside it keeps the large keeper off
  and switches Y at both loads of the search, 20 ps outside it lets the keeper turn on at one of them, and
  with the limit's sign flipped the outside run no longer turns it on (a swapped sense);
- the enabling delay of benches/ckd_enable.sp, against a run of the schematic: within 35 %, and the opposite
  edge, which a swapped edge would measure, lies further away.
"""
import os
import re
from pathlib import Path

import pytest

from sudyn.characterize import crosscheck
from sudyn.characterize.cycle import find_cell, find_pin, read_library, text
from sudyn.characterize.windows import constraint_table

ROOT = Path(__file__).resolve().parents[2]
NAME = "sudyn_ckd_or8_1"
CONFIG = ROOT / "signoff" / "sudyn.toml"
NETLISTS = ROOT / "build" / "extracted"
CORNER = "typ_1p20V_25C"
LIBERTY = Path(os.environ.get("EXTENSION_LIBERTY", ROOT / "build" / "lib" / f"sudyn_ext_{CORNER}.lib"))
KEEPER_GATE = "kb"  # gate of MK2 in cells/sudyn_ckd_or8_1.cdl
DATA_SLEW = 1.0  # ns, the slowest of the table
CLOCK_SLEWS = (0.02, 1.0)  # ns
LOADS = (1e-15, 70e-15)  # the ends of the tables, where the limit is searched
STEP = 20e-12
SHARE = 0.1  # of VDD: Y must come this close to VDD, and the keeper's gate must not drop further
SECOND_SIMULATION_BAND = 0.35


def present(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; these checks run after make characterize-extension")
    return Path(path)


@pytest.fixture(scope="module")
def config():
    return crosscheck.read_toml(present(CONFIG), ROOT)


@pytest.fixture(scope="module")
def corner(config):
    return crosscheck.corner_of(config, CORNER)


@pytest.fixture(scope="module")
def cell(config):
    present(NETLISTS / f"{NAME}.spice")
    return crosscheck.cell_of(config, NAME)


def late_limits(path, cell):
    """{pin: {clock slew: ns}} of the rise_constraint of setup_rising at DATA_SLEW."""
    library, templates = read_library(path)
    found = {}
    for pin in cell.data:
        where = f"{path} {NAME} pin {pin}"
        groups = [group for group in find_pin(find_cell(library, NAME, path), pin, where).get_groups("timing")
                  if text(group["timing_type"]) == "setup_rising"]
        tables = [table for group in groups for table in group.groups if table.group_name == "rise_constraint"]
        if len(tables) != 1:
            pytest.fail(f"{where}: {len(tables)} rise_constraint tables of setup_rising, one expected")
        data_axis, clock_axis, rows = constraint_table(tables[0], templates, where)
        found[pin] = dict(zip(clock_axis, rows[data_axis.index(DATA_SLEW)]))
    return found


def window_deck(cell, corner, runs, load):
    """runs: (label, data 50 % less CLK 50 %, s, clock slew ns); one transient each."""
    vdd = corner.vdd
    lines = crosscheck.circuit(f"late rise of {NAME}", cell, corner, NETLISTS)
    for pin in (cell.clock, *cell.data):
        lines.append(f"v{pin} {pin} 0 pwl(0 0 1 0)")
    lines += [f"cload {cell.output} 0 {load:.6g}", ".control"]
    data_ramp = crosscheck.ramp(DATA_SLEW * 1e-9)
    for label, pin, offset, clock_slew in runs:
        clock_ramp = crosscheck.ramp(clock_slew * 1e-9)
        clock_at = 1.5e-9 + data_ramp
        data_at = clock_at + offset
        stop = data_at + data_ramp + 3e-9
        lines += [f"alter @v{cell.clock}[pwl] = [ 0 0 {clock_at - clock_ramp / 2:.6g} 0 "
                  f"{clock_at + clock_ramp / 2:.6g} {vdd:g} {stop + 1e-9:.6g} {vdd:g} ]",
                  f"alter @v{pin}[pwl] = [ 0 0 {data_at - data_ramp / 2:.6g} 0 {data_at + data_ramp / 2:.6g} {vdd:g} "
                  f"{stop + 1e-9:.6g} {vdd:g} ]",
                  f"tran 1p {stop:.6g} 0 5p",
                  f"meas tran gap when v({pin})={vdd / 2:g} rise=1",
                  f"meas tran clk when v({cell.clock})={vdd / 2:g} rise=1",
                  f"meas tran y_top max v({cell.output}) from={clock_at:.6g} to={stop:.6g}",
                  f"meas tran k_low min v(xdut.{KEEPER_GATE}) from={clock_at:.6g} to={stop:.6g}",
                  "let separation = gap - clk",
                  f"echo value {label}.separation $&separation",
                  f"echo value {label}.y_top $&y_top", f"echo value {label}.k_low $&k_low",
                  f"alter @v{pin}[pwl] = [ 0 0 1 0 ]", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def values_of(output):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "value":
            found[words[1]] = float(words[2])
    return found


@pytest.fixture(scope="module")
def windows(tmp_path_factory, cell, corner):
    """{(sign, load): {label: value}} of runs 20 ps inside and outside the limit of every pin."""
    limits = late_limits(present(LIBERTY), cell)
    folder = tmp_path_factory.mktemp("ckd_window")
    plans, jobs = [], []
    for sign in (1, -1):
        for load in LOADS:
            runs = []
            for pin in cell.data:
                for clock_slew in CLOCK_SLEWS:
                    arrival = -sign * limits[pin][clock_slew] * 1e-9  # data 50 % after CLK 50 %
                    runs += [(f"{pin}.{clock_slew:g}.inside", pin, arrival - STEP, clock_slew),
                             (f"{pin}.{clock_slew:g}.outside", pin, arrival + STEP, clock_slew)]
            plans.append(((sign, load), {label: offset for label, _, offset, _ in runs}))
            jobs.append((folder / f"{sign:+d}.{load * 1e15:g}fF", window_deck(cell, corner, runs, load)))
    outputs = crosscheck.simulate_all(jobs)
    found = {}
    for (key, planned), output in zip(plans, outputs):
        values = values_of(output)
        for label, offset in planned.items():
            missing = [f"{label}.{name}" for name in ("separation", "y_top", "k_low") if f"{label}.{name}" not in values]
            assert not missing, f"no {missing[0]} printed"
            assert abs(values[f"{label}.separation"] - offset) < 1e-12, f"{label}: input not where planned"
        found[key] = values
    return found, limits


def failed(values, label, vdd):
    """Y short of 90 % of VDD, or the large keeper's gate below 90 %: the criterion of the limit."""
    return values[f"{label}.y_top"] < (1 - SHARE) * vdd or values[f"{label}.k_low"] < (1 - SHARE) * vdd


def test_inside_the_late_rise_limit_keeps_the_keeper_off(windows, cell, corner):
    found, limits = windows
    print(f"{NAME} late-rise limits at data slew {DATA_SLEW:g} ns: "
          + ", ".join(f"{pin} {row}" for pin, row in limits.items()))
    for load in LOADS:
        values = found[(1, load)]
        bad = [f"{pin}.{slew:g}" for pin in cell.data for slew in CLOCK_SLEWS
               if failed(values, f"{pin}.{slew:g}.inside", corner.vdd)]
        lowest = min(values[f"{pin}.{slew:g}.inside.k_low"] for pin in cell.data for slew in CLOCK_SLEWS)
        print(f"{load * 1e15:g} fF, 20 ps inside: lowest keeper gate {lowest:.3f} V")
        assert not bad, f"20 ps inside the limit at {load * 1e15:g} fF the keeper turned on or Y stayed low: {bad}"


def test_outside_the_late_rise_limit_turns_the_keeper_on(windows, cell, corner):
    found, _ = windows
    for slew in CLOCK_SLEWS:
        hit = [(pin, load) for pin in cell.data for load in LOADS
               if failed(found[(1, load)], f"{pin}.{slew:g}.outside", corner.vdd)]
        assert hit, f"20 ps outside the limit at clock slew {slew:g} ns nothing turned the keeper on"


def test_flipped_sign_is_caught(windows, cell, corner):
    found, _ = windows
    hit = [(pin, load) for pin in cell.data for load in LOADS
           if failed(found[(-1, load)], f"{pin}.{CLOCK_SLEWS[0]:g}.outside", corner.vdd)]
    assert not hit, "with the limit's sign flipped the input still met the keeper, so a swapped sense would pass"


# ENABLING DELAY

def schematic_deck(corner, edge):
    """The schematic of cells/ with every input low; CLK's 50 % edge to the keeper gate's 90 % (rise edge) or
    its 10 % short of VDD on the way back up (fall edge)."""
    vdd = corner.vdd
    text_ = (ROOT / "cells" / f"{NAME}.cdl").read_text()
    body = "\n".join(("X" + line[1:]) if line[:1] in "Mm" else line for line in text_.splitlines())
    models = crosscheck.kit_folder() / "models"
    clock = (f"pwl(0 0 1n 0 1.02n {vdd:g})" if edge == "rise" else f"pwl(0 {vdd:g} 3n {vdd:g} 3.02n 0)")
    target = f"v(x1.{KEEPER_GATE}) val={0.9 * vdd:g} {'fall' if edge == 'rise' else 'rise'}=1"
    reference = f"v(clk) val={vdd / 2:g} {edge}=1"
    return "\n".join([f"* enabling delay of {NAME}, schematic, CLK {edge}",
                      f".lib {models}/cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}", body,
                      f"vdd vdd 0 {vdd:g}", f"vclk clk 0 {clock}",
                      "x1 y clk 0 0 0 0 0 0 0 0 vdd 0 " + NAME, "cy y 0 5f",
                      ".control", "tran 1p 8n 0 5p", f"meas tran delay trig {reference} targ {target}",
                      "echo value delay $&delay", ".endc", ".end"]) + "\n"


def bench_deck(corner):
    """benches/ckd_enable.sp with the kit's corner and the extracted cell, as a bench runs."""
    models = crosscheck.kit_folder() / "models"
    deck = (ROOT / "benches" / "ckd_enable.sp").read_text()
    header = [f".lib {models}/cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", f'.include "{crosscheck.netlist(NETLISTS, NAME)}"']
    first, rest = deck.split("\n", 1)
    return "\n".join([first, *header, rest])


def test_enabling_delay_agrees_with_the_schematic(tmp_path, corner, cell):
    outputs = crosscheck.simulate_all([(tmp_path / "bench", bench_deck(corner)),
                                       (tmp_path / "rise", schematic_deck(corner, "rise")),
                                       (tmp_path / "fall", schematic_deck(corner, "fall"))])
    found = re.search(r"^enable_ps_ckd_or8\s*=\s*(\S+)", outputs[0], re.M)
    assert found, "the bench printed no enable_ps_ckd_or8"
    bench = float(found.group(1)) * 1e-12
    rise, fall = (values_of(output)["delay"] for output in outputs[1:])
    print(f"enabling delay: bench on the extracted netlist {bench * 1e12:.1f} ps, schematic {rise * 1e12:.1f} ps "
          f"(the opposite edge {fall * 1e12:.1f} ps)")
    assert abs(bench - rise) <= SECOND_SIMULATION_BAND * rise, "bench and schematic disagree"
    assert abs(bench - rise) < abs(bench - fall), "the bench lies nearer the opposite edge"
    assert abs(fall - rise) > SECOND_SIMULATION_BAND * rise or abs(bench - fall) > SECOND_SIMULATION_BAND * fall, \
        "the opposite edge is too close to tell a swapped edge"


# ONE INPUT ONCE THE LARGE KEEPER IS ON

def test_late_input_agrees_with_a_second_run(tmp_path, cell, corner):
    """The delay of lib/sudyn_ext_CORNER.late_input.csv against a run written here: A0 at 0.06 ns, 2 ns after
    CLK's 50 % rise, 5 fF, delay from A0's 50 % to Y's 50 %."""
    rows = [line.split(",") for line in LIBERTY.with_name(f"{LIBERTY.stem}.late_input.csv").read_text().splitlines()
            if line and not line.startswith("#")]
    assert rows[0] == ["cell", "pin", "y_highest_v", "delay_ns"]
    [(pin, _, delay)] = [(row[1], row[2], row[3]) for row in rows[1:] if row[0] == NAME]
    vdd, edge = corner.vdd, crosscheck.ramp(0.06e-9)
    lines = crosscheck.circuit(f"late input of {NAME}", cell, corner, NETLISTS)
    lines += [f"v{cell.clock} {cell.clock} 0 pwl(0 0 1.99n 0 2.01n {vdd:g})",
              f"v{pin} {pin} 0 pwl(0 0 {4e-9 - edge / 2:.6g} 0 {4e-9 + edge / 2:.6g} {vdd:g})"]
    lines += [f"v{other} {other} 0 0" for other in cell.data if other != pin]
    lines += [f"cload {cell.output} 0 5f", ".control", "tran 1p 8n 0 5p",
              f"meas tran delay trig v({pin}) val={vdd / 2:g} rise=1 targ v({cell.output}) val={vdd / 2:g} rise=1",
              "echo value delay $&delay", ".endc", ".end"]
    [output] = crosscheck.simulate_all([(tmp_path / "late", "\n".join(lines) + "\n")])
    second = values_of(output)["delay"]
    print(f"{pin} 2 ns after CLK: {float(delay) * 1e3:.1f} ps in the table, {second * 1e12:.1f} ps here")
    assert delay, "the table says Y does not rise; this run does not judge that case"
    assert abs(float(delay) * 1e-9 - second) <= 0.05 * second
