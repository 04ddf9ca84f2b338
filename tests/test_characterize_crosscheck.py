import os
import shutil
import subprocess
from pathlib import Path

import pytest

from sudyn.characterize.__main__ import LOADS, REFERENCE, SLEWS, supply_power
from sudyn.characterize.decks import Static, Sweep
from sudyn.characterize.run import run_static, run_sweep
from sudyn.characterize.setup import cells_of, corners_of, load_toml

ROOT = Path(__file__).resolve().parent.parent
CELL = "sudyn_eccd_or4_1"
BIAS_CELL = "sudyn_eccd_ref"
SIDE = "A0"
SLEW = SLEWS[REFERENCE[0]]  # ns, 20 to 80 %
LOAD = LOADS[REFERENCE[1]]  # pF

IDLE = "!CLK&!A0&!A1&!A2&!A3"
PRECHARGED = "!CLK&A0&!A1&!A2&!A3"
EVALUATED = "CLK&A0&!A1&!A2&!A3"

# own cycle, s
RISE_AT = 0.5e-9
FALL_AT = 3.5e-9
END = 6.5e-9

# Our own analyses differ from the package's, so the tolerances below cover solver and quadrature error, and
# each lies far inside a factor of 2. The energy bound is a quarter of the load's C*VDD^2 (1.8 fJ at typ), since
# a load term dropped, doubled or put on the fall arc moves an arc by 7.2 fJ. The two arcs differ by tens of fJ
# (the CLK-fall arc is below zero once the precharged state's static current is left out), so a swap shows too.
CAPACITANCE_SHARE = 0.05  # quasi-static and transient CLK charge agree to about 1 %
LEAKAGE_SHARE = 0.02  # both are operating points of the same circuit
ENERGY_SHARE_OF_LOAD = 0.25
# The OR4's CLK edges draw about 0.1 and 4.6 fJ at typ with Y held, so 0.3 fJ catches a swap of the edges or a
# factor of 2 on the fall
PIN_ENERGY_FJ = 0.3


def kit_folder():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file() or not (folder / "models" / "cornerMOSlv.lib").is_file():
        pytest.fail(f"no ihp-sg13g2 ngspice models under {folder}")
    return folder


def spice_copy(name, folder):
    # the kit's MOSFETs are subcircuits, so each device line of the CDL becomes an instance
    lines = [("X" + line if line[:1] in "mM" else line)
             for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines()]
    (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")


class Bench:
    def __init__(self, folder):
        self.kit = kit_folder()
        self.folder = folder
        self.netlists = folder / "netlists"
        self.netlists.mkdir()
        for name in (CELL, BIAS_CELL):
            spice_copy(name, self.netlists)
        config = load_toml(ROOT / "signoff" / "central.toml", ROOT)
        self.corner = next(c for c in corners_of(config) if c.process == "tt")
        self.cell = next(c for c in cells_of(config, ROOT) if c.name == CELL)
        self.vdd = self.corner.vdd

    def header(self, title):
        cell = self.cell
        return "\n".join([
            f"* {title}",
            f".lib {self.kit}/models/cornerMOSlv.lib mos_{self.corner.process}",
            f".temp {self.corner.temp:g}",
            f'.include "{self.netlists / (CELL + ".spice")}"',
            f'.include "{self.netlists / (BIAS_CELL + ".spice")}"',
            f"xdut {' '.join(cell.ports)} {CELL}",
            f"xbias VBIAS VREF VSS {BIAS_CELL}",
            f"vvdd VDD 0 {self.vdd:g}",
            f"vvref VREF 0 {self.vdd:g}",
            "vvss VSS 0 0",
        ])

    def simulate(self, name, deck):
        """Values echoed as 'value NAME NUMBER'; any ngspice error fails the test."""
        folder = self.folder / name
        folder.mkdir()
        (folder / ".spiceinit").write_text((self.kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
        (folder / "own.sp").write_text(deck)
        env = {**os.environ, "OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2"}
        done = subprocess.run(["ngspice", "-b", "own.sp"], cwd=folder, capture_output=True, text=True,
                              env=env, timeout=120)
        output = done.stdout + done.stderr
        errors = [line for line in output.splitlines()
                  if line.lstrip().lower().startswith("error") or line.rstrip().endswith("failed!")]
        assert done.returncode == 0 and not errors, f"{name}: {errors[:3]} (exit {done.returncode})"
        values = {}
        for line in output.splitlines():
            words = line.split()
            if words[:1] == ["value"]:
                assert len(words) == 3, f"{name}: cannot read '{line}'"
                values[words[1]] = float(words[2])
        return values


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return Bench(tmp_path_factory.mktemp("crosscheck"))


@pytest.fixture(scope="module")
def characterised(bench):
    work = bench.folder / "characterize"
    cell, corner = bench.cell, bench.corner
    [rise] = run_sweep(Sweep(cell, corner, "clock_rise", cell.clock, SIDE, [SLEW], [LOAD]), bench.netlists, work)
    [fall] = run_sweep(Sweep(cell, corner, "clock_fall", cell.clock, SIDE, [SLEW], [LOAD]), bench.netlists, work)
    capacitance, pin_energy, leakage = run_static(Static(cell, corner, SIDE, [SLEW]), bench.netlists, work)
    fixture = supply_power(f"{cell.name}.fixture", [cell.fixture], corner, bench.netlists, work)
    return {"rise": rise, "fall": fall, "capacitance": capacitance, "leakage": leakage, "fixture": fixture,
            "pin_energy": pin_energy}


# OPERATING POINTS

@pytest.fixture(scope="module")
def states(bench):
    vdd = bench.vdd
    lines = [bench.header("supply current of three states")]
    lines += [f"v{pin} {pin} 0 0" for pin in bench.cell.inputs]
    lines += [".control"]
    for name, high in (("idle", ()), ("precharged", (SIDE,)), ("evaluated", ("CLK", SIDE))):
        lines += [f"alter v{pin} {vdd if pin in high else 0:g}" for pin in bench.cell.inputs]
        lines += ["op", f"let cell_{name} = -i(vvdd)", f"let bias_{name} = -i(vvref)", f"let y_{name} = v(Y)",
                  f"echo value cell_{name} $&cell_{name}", f"echo value bias_{name} $&bias_{name}",
                  f"echo value y_{name} $&y_{name}", "destroy all"]
    lines += [".endc", ".end"]
    values = bench.simulate("states", "\n".join(lines) + "\n")
    assert values["y_idle"] < 0.1 * vdd and values["y_precharged"] < 0.1 * vdd
    assert values["y_evaluated"] > 0.9 * vdd
    return values


def test_leakage_states(characterised, states, bench):
    for name, when in (("idle", IDLE), ("precharged", PRECHARGED), ("evaluated", EVALUATED)):
        own = (states[f"cell_{name}"] + states[f"bias_{name}"]) * bench.vdd * 1e12
        assert characterised["leakage"][when] == pytest.approx(own, rel=LEAKAGE_SHARE), name


def test_idle_leakage_leaves_out_the_bias_reference(characterised, states, bench):
    """The Liberty's leakage is the static run's less the fixture's own current, as characterize() takes it."""
    own = states["cell_idle"] * bench.vdd * 1e12
    assert characterised["leakage"][IDLE] - characterised["fixture"] == pytest.approx(own, rel=LEAKAGE_SHARE)


# CLOCK CAPACITANCE

def test_clock_capacitance(characterised, bench):
    """CLK's charge over its swing with every data input low, as the integral of small-signal capacitance."""
    vdd = bench.vdd
    steps = 60
    levels = [vdd * k / steps for k in range(steps + 1)]
    lines = [bench.header("small-signal capacitance of CLK")]
    lines += ["vCLK CLK 0 dc 0 ac 1"] + [f"v{pin} {pin} 0 0" for pin in bench.cell.data]
    lines += [".control", f"foreach level {' '.join(f'{v:.4f}' for v in levels)}",
              "  alter vCLK dc = $level", "  op", "  ac lin 1 1e6 1e6",
              "  let c = -imag(i(vCLK)) / 6.283185307e6", "  echo value c_$level $&c", "  destroy all",
              "end", ".endc", ".end"]
    values = bench.simulate("clock_capacitance", "\n".join(lines) + "\n")
    samples = [values[f"c_{v:.4f}"] for v in levels]
    charge = sum((a + b) / 2 for a, b in zip(samples, samples[1:])) * vdd / steps
    own = charge / vdd * 1e12
    rise, fall = characterised["capacitance"]["CLK"]
    assert rise == pytest.approx(own, rel=CAPACITANCE_SHARE)
    assert fall == pytest.approx(own, rel=CAPACITANCE_SHARE)


# CLOCK PIN ENERGY

def test_clock_pin_energy(characterised, bench):
    """CLK toggling with every input low, Y held low: the supply energy of each edge on its own."""
    vdd = bench.vdd
    ramp = SLEW * 1e-9 / 0.6
    clock = f"pwl(0 0 {RISE_AT:g} 0 {RISE_AT + ramp:g} {vdd:g} {FALL_AT:g} {vdd:g} {FALL_AT + ramp:g} 0)"
    lines = [bench.header("CLK toggling with Y low"), f"vCLK CLK 0 {clock}"]
    lines += [f"v{pin} {pin} 0 0" for pin in bench.cell.data]
    lines += [".control", f"tran 1p {END:g} 0 5p",
              f"meas tran y_max max v(Y) from={RISE_AT:g} to={END:g}",
              f"meas tran q_rise integ i(vvdd) from={RISE_AT:g} to={FALL_AT:g}",
              f"meas tran q_fall integ i(vvdd) from={FALL_AT:g} to={END:g}",
              "echo value y_max $&y_max", "echo value q_rise $&q_rise", "echo value q_fall $&q_fall",
              ".endc", ".end"]
    values = bench.simulate("clock_pin", "\n".join(lines) + "\n")
    assert values["y_max"] < 0.1 * vdd
    # the leakage over these few ns is below 1e-5 fJ, far under the tolerance
    own_rise, own_fall = -values["q_rise"] * vdd * 1e15, -values["q_fall"] * vdd * 1e15
    [rise], [fall] = characterised["pin_energy"]["CLK"]
    assert rise * 1e3 == pytest.approx(own_rise, abs=PIN_ENERGY_FJ)
    assert fall * 1e3 == pytest.approx(own_fall, abs=PIN_ENERGY_FJ)


# ONE CLOCK CYCLE

@pytest.fixture(scope="module")
def cycle(bench, states):
    """Supply charge of one cycle with A0 high: precharged, CLK rises, evaluated, CLK falls, precharged."""
    vdd = bench.vdd
    ramp = SLEW * 1e-9 / 0.6
    clock = f"pwl(0 0 {RISE_AT:g} 0 {RISE_AT + ramp:g} {vdd:g} {FALL_AT:g} {vdd:g} {FALL_AT + ramp:g} 0)"
    lines = [bench.header("one clock cycle"), f"vCLK CLK 0 {clock}"]
    lines += [f"v{pin} {pin} 0 {vdd if pin == SIDE else 0:g}" for pin in bench.cell.data]
    lines += [f"cload Y 0 {LOAD:g}p", ".control", f"tran 1p {END:g} 0 5p",
              f"meas tran clock_rise when v(CLK)={vdd / 2:g} rise=1",
              f"meas tran clock_fall when v(CLK)={vdd / 2:g} fall=1",
              f"meas tran y_rise when v(Y)={vdd / 2:g} rise=1",
              f"meas tran y_fall when v(Y)={vdd / 2:g} fall=1",
              f"meas tran y_high when v(Y)={0.8 * vdd:g} rise=1",
              f"meas tran y_low when v(Y)={0.2 * vdd:g} fall=1"]
    windows = {"all": ("0", f"{END:g}"), "rise": ("clock_rise", f"{FALL_AT:g}"), "fall": ("clock_fall", f"{END:g}")}
    for name, (start, stop) in windows.items():
        lines += [f"meas tran q_{name} integ i(vvdd) from={start} to={stop}",
                  f"meas tran q_bias_{name} integ i(vvref) from={start} to={stop}",
                  f"let drawn_{name} = -q_{name} - q_bias_{name}", f"echo value drawn_{name} $&drawn_{name}"]
    times = ("clock_rise", "clock_fall", "y_rise", "y_fall", "y_high", "y_low")
    lines += [f"echo value {name} $&{name}" for name in times]
    lines += [".endc", ".end"]
    values = bench.simulate("cycle", "\n".join(lines) + "\n")
    values["precharged"] = states["cell_precharged"] + states["bias_precharged"]
    values["evaluated"] = states["cell_evaluated"] + states["bias_evaluated"]
    return values


def load_energy(bench):
    return LOAD * 1e-12 * bench.vdd ** 2


def test_clock_arc_energies(characterised, cycle, bench):
    """Each arc against our cycle cut at the clock's edges, with the final state's own current left out from
    the clock's threshold on, as the package defines its arcs."""
    vdd = bench.vdd
    rise = vdd * (cycle["drawn_rise"] - cycle["evaluated"] * (FALL_AT - cycle["clock_rise"])) - load_energy(bench)
    fall = vdd * (cycle["drawn_fall"] - cycle["precharged"] * (END - cycle["clock_fall"]))
    tolerance = ENERGY_SHARE_OF_LOAD * load_energy(bench) * 1e12
    assert characterised["rise"].energy == pytest.approx(rise * 1e12, abs=tolerance)
    assert characterised["fall"].energy == pytest.approx(fall * 1e12, abs=tolerance)
    assert characterised["rise"].delay == pytest.approx((cycle["y_rise"] - cycle["clock_rise"]) * 1e9, rel=0.02)
    assert characterised["fall"].delay == pytest.approx((cycle["y_fall"] - cycle["clock_fall"]) * 1e9, rel=0.02)


def test_clock_cycle_energy(characterised, cycle, bench):
    """Both clock arcs and the load's C*VDD^2 against the whole cycle less each input state's own current."""
    vdd = bench.vdd
    precharged = cycle["clock_rise"] + END - cycle["clock_fall"]
    evaluated = cycle["clock_fall"] - cycle["clock_rise"]
    static = cycle["precharged"] * precharged + cycle["evaluated"] * evaluated
    own = vdd * (cycle["drawn_all"] - static)
    arcs = (characterised["rise"].energy + characterised["fall"].energy) * 1e-12 + load_energy(bench)
    tolerance = ENERGY_SHARE_OF_LOAD * load_energy(bench)
    assert arcs == pytest.approx(own, abs=tolerance)
