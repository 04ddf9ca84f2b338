import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

SLEW_SPAN = 0.6  # 20 to 80 % of a straight ramp
REFERENCE_SLEW = 0.06e-9  # s
REFERENCE_LOAD = 5e-15  # F
MAX_STEP = 2e-12
RUN_LIMIT = 600  # s per ngspice process

# The cycle tightens ngspice's tolerances and step, because the idle cycle of the footless OR8 is almost all
# leakage (about 1.6 aJ), and the defaults leave it about 3 % high
CYCLE_OPTIONS = "reltol=1e-5 chgtol=1e-18 trtol=1"
CYCLE_STEP = 1e-12

# evaluating and idle cycles, s
CLOCK_RISE = 1e-9
DATA_RISE = 4e-9
CLOCK_FALL = 7e-9
CYCLE_END = 10e-9

# constraint runs, s
LEAD = 1e-9  # from the run's start to the first edge
EVALUATION_WINDOW = 3e-9
NEXT_RISE = 2e-9  # CLK fall to the next CLK rise, 50 % to 50 %
STALE_PRECHARGE = 3e-9  # the same before a setup_rising run's CLK rise
STEP_OUT = 20e-12


class CrosscheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    fixture: tuple  # SPICE lines
    clock: str
    data: tuple
    output: str


# CONFIGURATION

def read_toml(path, root):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrosscheckError(f"{path}: {error}") from None
    merged = {}
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in read_toml(Path(root) / include, root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        known = merged.get(key)
        merged[key] = known + value if isinstance(value, list) and isinstance(known, list) else value
    return merged


def corner_of(config, name):
    entry = {}
    for row in config.get("corner", []):
        if row.get("name") == name:
            entry.update(row)
    missing = [key for key in ("process", "vdd", "temp") if key not in entry]
    if missing:
        raise CrosscheckError(f"corner {name}: no {', '.join(missing)} in the configuration")
    return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                  entry.get("res", "typ"), entry.get("cap", "typ"))


def cell_of(config, name):
    entries = [row for row in config.get("cell", []) if row.get("name") == name]
    if len(entries) != 1 or "ports" not in entries[0]:
        raise CrosscheckError(f"cell {name}: not exactly one entry with ports in the configuration")
    entry = entries[0]
    ports = tuple(entry["ports"].split())
    match = re.fullmatch(r"\s*!\s*(\w+)\s*", entry.get("precharge", ""))
    if not match or match.group(1) not in ports:
        raise CrosscheckError(f"cell {name}: no precharge clock among its ports")
    clock = match.group(1)
    others = {clock, "Y", "VDD", "VSS", *entry.get("bias", {})}
    data = tuple(port for port in ports if port not in others)
    if not data or "Y" not in ports:
        raise CrosscheckError(f"cell {name}: no data inputs or no Y among {ports}")
    fixture = tuple(line.strip() for line in entry.get("fixture", "").splitlines() if line.strip())
    return Cell(name, ports, fixture, clock, data, "Y")


# DECKS

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CrosscheckError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file() or not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise CrosscheckError(f"no ihp-sg13g2 ngspice models under {folder}")
    return folder


def netlist(netlists, name):
    path = (Path(netlists) / f"{name}.spice").resolve()
    if not path.is_file():
        raise CrosscheckError(f"no extracted netlist {path}")
    return path


def circuit(title, cell, corner, netlists):
    """Cell, fixture on a supply of its own (VREF), and the kit's corner."""
    models = kit_folder() / "models"
    lines = [f"* {title}",
             f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
             f".lib {models}/cornerRES.lib res_{corner.res}",
             f".lib {models}/cornerCAP.lib cap_{corner.cap}",
             f".temp {corner.temp:g}",
             f'.include "{netlist(netlists, cell.name)}"']
    for line in cell.fixture:
        lines.append(f'.include "{netlist(netlists, line.split()[-1])}"')
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")

    # The fixture runs from VREF so that its own DC current can be read and taken off
    for line in cell.fixture:
        words = line.split()
        lines.append(" ".join(["VREF" if word == "VDD" else word for word in words[:-1]] + words[-1:]))
    lines += [f"vvdd VDD 0 {corner.vdd:g}", f"vvref VREF 0 {corner.vdd:g}", "vvss VSS 0 0"]
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def ramp(slew):
    return slew / SLEW_SPAN


def cycle_deck(cell, corner, netlists, side, evaluating, slew=REFERENCE_SLEW, load=REFERENCE_LOAD):
    """One whole clock cycle, with the side input rising in evaluation and falling with CLK, or every input low."""
    vdd, edge = corner.vdd, ramp(slew)
    clock = [(0, 0), (CLOCK_RISE, 0), (CLOCK_RISE + edge, vdd), (CLOCK_FALL, vdd), (CLOCK_FALL + edge, 0)]
    pulse = [(0, 0), (DATA_RISE, 0), (DATA_RISE + edge, vdd), (CLOCK_FALL, vdd), (CLOCK_FALL + edge, 0)]
    name = "evaluating" if evaluating else "idle"
    lines = circuit(f"{name} cycle of {cell.name} at {corner.name}", cell, corner, netlists)
    lines.append(f"vclock {cell.clock} 0 {pwl(clock)}")
    for pin in cell.data:
        lines.append(f"v{pin} {pin} 0 {pwl(pulse) if evaluating and pin == side else 0}")
    lines.append(f"cload {cell.output} 0 {load:.6g}")

    half = vdd / 2
    lines += [f".option {CYCLE_OPTIONS}", ".control", "op",
              "let ref_dc = -i(vvref)", "echo value ref_dc $&ref_dc", "destroy all",
              f"tran 1p {CYCLE_END:g} 0 {CYCLE_STEP:g}",
              f"meas tran q_vdd integ i(vvdd) from=0 to={CYCLE_END:g}",
              f"meas tran q_ref integ i(vvref) from=0 to={CYCLE_END:g}",
              f"meas tran y_evaluated find v({cell.output}) at={CLOCK_FALL:g}",
              f"meas tran y_peak max v({cell.output}) from=0 to={CYCLE_END:g}",
              f"meas tran y_end find v({cell.output}) at={CYCLE_END:g}",
              f"meas tran clock_rise when v({cell.clock})={half:g} rise=1",
              f"meas tran clock_fall when v({cell.clock})={half:g} fall=1"]
    for value in ("q_vdd", "q_ref", "y_evaluated", "y_peak", "y_end", "clock_rise", "clock_fall"):
        lines.append(f"echo value {value} $&{value}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_times(slew=REFERENCE_SLEW):
    """Start of each edge of the cycle, and its end, s."""
    return {"clock_rise": CLOCK_RISE, "data_rise": DATA_RISE, "clock_fall": CLOCK_FALL, "end": CYCLE_END,
            "ramp": ramp(slew)}


@dataclass(frozen=True)
class ConstraintRun:
    kind: str  # setup_rising, setup_falling or hold_rising
    pin: str
    case: str  # inside or outside
    sources: dict  # pin: PWL points
    stop: float  # s
    offset: float  # data 50 % less the reference clock edge's 50 %, s

    @property
    def label(self):
        return f"{self.kind}.{self.pin}.{self.case}"

    @property
    def reference(self):
        return "fall" if self.kind == "setup_falling" else "rise"

    @property
    def data_edge(self):
        return "rise" if self.kind == "hold_rising" else "fall"


def constraint_run(cell, vdd, kind, value, pin, case, data_slew, clock_slew):
    """An moved STEP_OUT inside or outside the limit `value` (s) of a constraint to CLK."""
    if case not in ("inside", "outside"):
        raise ValueError(f"unknown case {case}")
    if kind not in ("setup_rising", "setup_falling", "hold_rising"):
        raise ValueError(f"unknown constraint kind {kind}")
    data_edge, clock_edge = ramp(data_slew), ramp(clock_slew)
    step = STEP_OUT if case == "outside" else -STEP_OUT

    # A setup limit is the latest fall of An, a hold limit the earliest rise
    offset = value - step if kind == "hold_rising" else -value + step

    # reference clock edge at 0, then shifted so that the first edge starts LEAD into the run
    if kind == "setup_falling":
        clock = [(-clock_edge / 2, vdd), (clock_edge / 2, 0), (NEXT_RISE - clock_edge / 2, 0),
                 (NEXT_RISE + clock_edge / 2, vdd)]
        window_end = NEXT_RISE + EVALUATION_WINDOW
    elif kind == "setup_rising":
        # an evaluation with the input high, then a precharge with it still high, as the input rule reaches it
        clock = [(-STALE_PRECHARGE - clock_edge / 2, vdd), (-STALE_PRECHARGE + clock_edge / 2, 0),
                 (-clock_edge / 2, 0), (clock_edge / 2, vdd)]
        window_end = EVALUATION_WINDOW
    else:
        clock = [(-clock_edge / 2, 0), (clock_edge / 2, vdd)]
        window_end = 0.0
    before, after = (0, vdd) if kind == "hold_rising" else (vdd, 0)
    data = [(offset - data_edge / 2, before), (offset + data_edge / 2, after)]
    shift = LEAD - min(clock[0][0], data[0][0])
    clock = [(0, clock[0][1])] + [(time + shift, level) for time, level in clock]
    data = [(0, before)] + [(time + shift, level) for time, level in data]
    stop = max(window_end + shift, clock[-1][0], data[-1][0]) + 0.2e-9
    return ConstraintRun(kind, pin, case, {cell.clock: clock, pin: data}, stop, offset)


def constraint_deck(cell, corner, netlists, runs, title, load=REFERENCE_LOAD):
    """Every run in one process, one transient each, with the sources altered between them."""
    half = corner.vdd / 2
    lines = circuit(title, cell, corner, netlists)
    for pin in (cell.clock, *cell.data):
        lines.append(f"v{pin} {pin} 0 pwl(0 0 1 0)")
    lines += [f"cload {cell.output} 0 {load:.6g}", ".control"]
    for run in runs:
        for pin in (cell.clock, *cell.data):
            points = run.sources.get(pin, [(0, 0)])
            points = points + [(run.stop + 1e-9, points[-1][1])]
            flat = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
            lines.append(f"alter @v{pin}[pwl] = [ {flat} ]")
        lines += [f"tran 1p {run.stop:.6g} 0 {MAX_STEP:g}",
                  f"meas tran t_clock when v({cell.clock})={half:g} {run.reference}=1",
                  f"meas tran t_rise when v({cell.clock})={half:g} rise=1",
                  f"meas tran t_data when v({run.pin})={half:g} {run.data_edge}=1"]
        if run.kind == "hold_rising":
            lines.append(f"meas tran y_max max v({cell.output}) from=0 to=$&t_rise")
        else:
            lines += [f"let t_window = t_rise + {EVALUATION_WINDOW:g}",
                      f"meas tran y_max max v({cell.output}) from=$&t_rise to=$&t_window"]
        lines += [f"echo value {run.label}.{name} $&{name}" for name in ("t_clock", "t_data", "y_max")]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def simulate(folder, deck):
    """ngspice output of one deck, run in its own folder with one thread."""
    if shutil.which("ngspice") is None:
        raise CrosscheckError("ngspice is not on the path")
    kit = kit_folder()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    env = {**os.environ, "OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2"}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env,
                              timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise CrosscheckError(f"{folder}: ngspice ran past {RUN_LIMIT} s") from None
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    if done.returncode != 0:
        raise CrosscheckError(f"{folder}: ngspice exited with {done.returncode}")
    return output


def simulate_all(jobs, workers=2):
    """(folder, deck) pairs run on a small pool; outputs in the same order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))
