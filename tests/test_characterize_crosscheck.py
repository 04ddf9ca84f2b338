import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sudyn.characterize.__main__ import LOADS, REFERENCE, SLEWS, supply_power
from sudyn.characterize.cycle import CellEnergy, expected_cycle
from sudyn.characterize.decks import Static, Sweep
from sudyn.characterize.run import run_static, run_sweep
from sudyn.characterize.setup import cells_of, corners_of, load_toml

ROOT = Path(__file__).resolve().parent.parent
CELL = "sudyn_eccd_or4_1"
BIAS_CELL = "sudyn_eccd_ref"
SIDE = "A0"
SLEW = SLEWS[REFERENCE[0]]  # ns, 20 to 80 %
LOAD = LOADS[REFERENCE[1]]  # pF
WORKERS = 2

# own cycle, edge starts in s
CLOCK_RISE = 0.5e-9
DATA_RISE = 3.5e-9
CLOCK_FALL = 6.5e-9
END = 9.5e-9

# Our decks differ from the package's in model sections, windows and quadrature, so each tolerance covers
# that and lies far inside a factor of 2. The energy bound is a quarter of the load's C*VDD^2 (1.8 fJ at
# typ), since a load term dropped, doubled or put on the fall arc moves an energy by 7.2 fJ. The A0 arc
# (about 18 fJ) and the CLK-fall arc (about 21 fJ) lie more than 1.8 fJ apart, so a swap of the two shows.
LEAKAGE_SHARE = 0.02  # operating points of the same circuit, and the legal states lie 40 % apart or more
CAPACITANCE_SHARE = 0.05  # quasi-static and transient CLK charge agree to about 1 %
DELAY_SHARE = 0.02  # the arcs' delays differ by 40 %
ENERGY_SHARE_OF_LOAD = 0.25
# CLK's rise draws about -0.8 fJ and its fall about 4.1 fJ at typ with Y held low, so 0.3 fJ catches a swap
# of the two edges or a factor of 2 on either
PIN_ENERGY_FJ = 0.3

STATES = {  # name: inputs high, Y high
    "idle": ((), False),
    "low": (("CLK",), False),
    f"high_{SIDE}": (("CLK", SIDE), True),
    "precharge_one": ((SIDE,), False),
    "precharge_every": (("A0", "A1", "A2", "A3"), False),
}
LEGAL = ("idle", "low", f"high_{SIDE}")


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


def ramp():
    return SLEW * 1e-9 / 0.6


def pulse(rise, fall, vdd):
    return f"pwl(0 0 {rise:g} 0 {rise + ramp():g} {vdd:g} {fall:g} {vdd:g} {fall + ramp():g} 0)"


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
        # the reference has a supply of its own, so the cell's current can be read apart from it
        return "\n".join([
            f"* {title}",
            f".lib {self.kit}/models/cornerMOSlv.lib mos_{self.corner.process}",
            f".temp {self.corner.temp:g}",
            f'.include "{self.netlists / (CELL + ".spice")}"',
            f'.include "{self.netlists / (BIAS_CELL + ".spice")}"',
            f"xdut {' '.join(self.cell.ports)} {CELL}",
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
        # an aborted transient still prints its measures over the part it ran
        errors = [line for line in output.splitlines()
                  if line.lstrip().lower().startswith("error") or line.rstrip().endswith("failed!")
                  or "timestep too small" in line.lower() or "simulation(s) aborted" in line.lower()]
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
    jobs = [
        (run_sweep, Sweep(cell, corner, "clock_fall", cell.clock, SIDE, [SLEW], [LOAD])),
        (run_sweep, Sweep(cell, corner, "data_rise", SIDE, "", [SLEW], [LOAD])),
        (run_static, Static(cell, corner, SIDE, [SLEW])),
    ]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, task, bench.netlists, work) for function, task in jobs]
        futures.append(pool.submit(supply_power, f"{cell.name}.fixture", [cell.fixture], corner, bench.netlists,
                                   work))
        [fall], [rise], (capacitance, pin_energy, states), fixture = [future.result() for future in futures]
    return {"fall": fall.less(states["idle"], corner.vdd, "fall"),
            "rise": rise.less(states[f"high_{SIDE}"], corner.vdd, "rise"),
            "capacitance": capacitance, "pin_energy": pin_energy, "states": states, "fixture": fixture}


# OWN DECKS

def states_deck(bench):
    vdd, cell = bench.vdd, bench.cell
    # With CLK high and every input low, MK2 holds DYN only while Y is low, and from Y high the operating
    # point settles with Y high. It starts from Y low for that reason.
    lines = [bench.header("supply current of the DC states"), f".nodeset v({cell.output})=0"]
    lines += [f"v{pin} {pin} 0 0" for pin in cell.inputs]
    lines += [".control"]
    for name, (high, _) in STATES.items():
        lines += [f"alter v{pin} {vdd if pin in high else 0:g}" for pin in cell.inputs]
        inputs = "".join(f" - i(v{pin})" for pin in high)
        lines += ["op", f"let cell_{name} = -i(vvdd){inputs}", f"let bias_{name} = -i(vvref)", f"let y_{name} = v(Y)",
                  f"echo value cell_{name} $&cell_{name}", f"echo value bias_{name} $&bias_{name}",
                  f"echo value y_{name} $&y_{name}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


CAPACITANCE_STEPS = 60


def capacitance_levels(vdd):
    return [vdd * k / CAPACITANCE_STEPS for k in range(CAPACITANCE_STEPS + 1)]


def capacitance_deck(bench):
    """Small-signal capacitance of CLK at each DC level, every data input low."""
    # Y starts low for the same reason as in the DC states
    lines = [bench.header("small-signal capacitance of CLK"), ".nodeset v(Y)=0"]
    lines += ["vCLK CLK 0 dc 0 ac 1"] + [f"v{pin} {pin} 0 0" for pin in bench.cell.data]
    levels = " ".join(f"{v:.4f}" for v in capacitance_levels(bench.vdd))
    lines += [".control", f"foreach level {levels}",
              "  alter vCLK dc = $level", "  op", "  ac lin 1 1e6 1e6",
              "  let c = -imag(i(vCLK)) / 6.283185307e6", "  echo value c_$level $&c", "  destroy all",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drawn(name, start, stop):
    """Charge from VDD and the reference's supply over a window."""
    return [f"meas tran q_{name} integ i(vvdd) from={start:g} to={stop:g}",
            f"meas tran q_bias_{name} integ i(vvref) from={start:g} to={stop:g}",
            f"let drawn_{name} = -q_{name} - q_bias_{name}", f"echo value drawn_{name} $&drawn_{name}"]


def clock_pin_deck(bench):
    """CLK rises and falls with every data input low, Y held low."""
    vdd = bench.vdd
    lines = [bench.header("CLK toggling with Y low"), f"vCLK CLK 0 {pulse(CLOCK_RISE, DATA_RISE, vdd)}"]
    lines += [f"v{pin} {pin} 0 0" for pin in bench.cell.data]
    lines += [".control", f"tran 1p {CLOCK_FALL:g} 0 5p",
              f"meas tran y_max max v(Y) from=0 to={CLOCK_FALL:g}", "echo value y_max $&y_max"]
    lines += drawn("rise", CLOCK_RISE, DATA_RISE) + drawn("fall", DATA_RISE, CLOCK_FALL)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_deck(bench):
    """One evaluating cycle: CLK rises, A0 rises, CLK falls with A0 falling with it."""
    vdd = bench.vdd
    lines = [bench.header("one evaluating cycle"), f"vCLK CLK 0 {pulse(CLOCK_RISE, CLOCK_FALL, vdd)}",
             f"v{SIDE} {SIDE} 0 {pulse(DATA_RISE, CLOCK_FALL, vdd)}"]
    lines += [f"v{pin} {pin} 0 0" for pin in bench.cell.data if pin != SIDE]
    half = f"{vdd / 2:g}"
    lines += [f"cload Y 0 {LOAD:g}p", ".control", f"tran 1p {END:g} 0 5p",
              f"meas tran clock_fall when v(CLK)={half} fall=1",
              f"meas tran data_rise when v({SIDE})={half} rise=1",
              f"meas tran y_rise when v(Y)={half} rise=1",
              f"meas tran y_fall when v(Y)={half} fall=1",
              f"meas tran y_before max v(Y) from=0 to={DATA_RISE:g}",
              f"meas tran y_end find v(Y) at={END - 1e-12:g}"]
    lines += drawn("all", 0, END) + drawn("clock_rise", CLOCK_RISE, DATA_RISE)
    lines += drawn("data_rise", DATA_RISE, CLOCK_FALL) + drawn("clock_fall", CLOCK_FALL, END)
    lines += [f"echo value {name} $&{name}"
              for name in ("clock_fall", "data_rise", "y_rise", "y_fall", "y_before", "y_end")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def own(bench):
    decks = {"states": states_deck, "capacitance": capacitance_deck, "clock_pin": clock_pin_deck,
             "cycle": cycle_deck}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(bench.simulate, name, deck(bench)) for name, deck in decks.items()}
        values = {name: future.result() for name, future in futures.items()}
    vdd = bench.vdd
    states = values["states"]
    for name, (_, y_high) in STATES.items():
        y = states[f"y_{name}"]
        assert (y > 0.9 * vdd) if y_high else (y < 0.1 * vdd), f"Y at {y:.3g} V in the {name} state"
    assert values["clock_pin"]["y_max"] < 0.1 * vdd
    cycle = values["cycle"]
    assert cycle["y_before"] < 0.1 * vdd and cycle["y_end"] < 0.1 * vdd
    return values


# OPERATING POINTS

def own_power(own, bench, name, with_bias=True):
    """Power (W) of one DC state, with or without the reference."""
    states = own["states"]
    return (states[f"cell_{name}"] + (states[f"bias_{name}"] if with_bias else 0.0)) * bench.vdd


@pytest.mark.parametrize("name", LEGAL + ("precharge_one", "precharge_every"))
def test_state_power(characterised, own, bench, name):
    assert characterised["states"][name] == pytest.approx(own_power(own, bench, name) * 1e12, rel=LEAKAGE_SHARE)


@pytest.mark.parametrize("name", LEGAL)
def test_leakage_keeps_the_reference(characterised, own, bench, name):
    """The static run's state holds the fixture's current, and taking that away leaves the cell's own."""
    cell_only = characterised["states"][name] - characterised["fixture"]
    assert cell_only == pytest.approx(own_power(own, bench, name, with_bias=False) * 1e12, rel=LEAKAGE_SHARE)
    assert characterised["states"][name] == pytest.approx(own_power(own, bench, name) * 1e12, rel=LEAKAGE_SHARE)


# CLOCK CAPACITANCE

def test_clock_capacitance(characterised, own, bench):
    """CLK's charge over its swing with every data input low, as the integral of small-signal capacitance."""
    vdd = bench.vdd
    samples = [own["capacitance"][f"c_{v:.4f}"] for v in capacitance_levels(vdd)]
    charge = sum((a + b) / 2 for a, b in zip(samples, samples[1:])) * vdd / CAPACITANCE_STEPS
    expected = charge / vdd * 1e12
    rise, fall = characterised["capacitance"]["CLK"]
    assert rise == pytest.approx(expected, rel=CAPACITANCE_SHARE)
    assert fall == pytest.approx(expected, rel=CAPACITANCE_SHARE)


# CLOCK PIN ENERGY

def test_clock_pin_energy(characterised, own, bench):
    """CLK's rise into the low state and its fall into idle, each less that state's leakage over its window."""
    vdd, values = bench.vdd, own["clock_pin"]
    rise = vdd * values["drawn_rise"] - own_power(own, bench, "low") * (DATA_RISE - CLOCK_RISE)
    fall = vdd * values["drawn_fall"] - own_power(own, bench, "idle") * (CLOCK_FALL - DATA_RISE)
    [characterised_rise], [characterised_fall] = characterised["pin_energy"]["CLK"]
    assert characterised_rise * 1e3 == pytest.approx(rise * 1e15, abs=PIN_ENERGY_FJ)
    assert characterised_fall * 1e3 == pytest.approx(fall * 1e15, abs=PIN_ENERGY_FJ)


# ARCS

def load_energy(bench):
    return LOAD * 1e-12 * bench.vdd ** 2


def test_data_rise_arc(characterised, own, bench):
    """A0 rising with CLK high, against our cycle from A0's edge to CLK's fall."""
    vdd, cycle = bench.vdd, own["cycle"]
    state = own_power(own, bench, f"high_{SIDE}")
    energy = vdd * cycle["drawn_data_rise"] - state * (CLOCK_FALL - DATA_RISE) - load_energy(bench)
    point = characterised["rise"]
    assert point.energy == pytest.approx(energy * 1e12, abs=ENERGY_SHARE_OF_LOAD * load_energy(bench) * 1e12)
    assert point.delay == pytest.approx((cycle["y_rise"] - cycle["data_rise"]) * 1e9, rel=DELAY_SHARE)


def test_clock_fall_arc(characterised, own, bench):
    """CLK and A0 falling together from evaluation, against our cycle from that edge to its end."""
    vdd, cycle = bench.vdd, own["cycle"]
    energy = vdd * cycle["drawn_clock_fall"] - own_power(own, bench, "idle") * (END - CLOCK_FALL)
    point = characterised["fall"]
    assert point.energy == pytest.approx(energy * 1e12, abs=ENERGY_SHARE_OF_LOAD * load_energy(bench) * 1e12)
    assert point.delay == pytest.approx((cycle["y_fall"] - cycle["clock_fall"]) * 1e9, rel=DELAY_SHARE)


# ONE CLOCK CYCLE

def test_cycle_energy(characterised, own, bench):
    """CLK rise pin energy, both arcs, the load's C*VDD^2 and each state's leakage against our whole cycle."""
    states = characterised["states"]
    [clock_rise], [clock_fall] = characterised["pin_energy"]["CLK"]
    energy = CellEnergy(CELL, SIDE, clock_rise * 1e-12, clock_fall * 1e-12, characterised["rise"].energy * 1e-12,
                        characterised["fall"].energy * 1e-12, states["idle"] * 1e-12, states["low"] * 1e-12,
                        states[f"high_{SIDE}"] * 1e-12)
    times = {"clock_rise": CLOCK_RISE, "data_rise": DATA_RISE, "clock_fall": CLOCK_FALL, "end": END}
    expected = expected_cycle(energy, True, times, LOAD * 1e-12, bench.vdd)
    measured = bench.vdd * own["cycle"]["drawn_all"]
    assert expected == pytest.approx(measured, abs=ENERGY_SHARE_OF_LOAD * load_energy(bench))
