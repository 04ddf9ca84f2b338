import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .decks import OUTPUT_THRESHOLD


class CharacterizeError(RuntimeError):
    pass


# An aborted transient still prints its measures over the part it ran, with no error line
ABORTED = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)


POINT_FIELDS = ("slew", "load", "before", "after", "t_in", "t_out", "t_low", "t_high",
                "charge", "t_start", "q_pin", "t_end")


@dataclass(frozen=True)
class Point:
    slew: float  # ns
    load: float  # pF
    delay: float  # ns
    transition: float  # ns
    supplied: float  # pC from VDD, from the start of the input's edge to the end of the run
    window: float  # ns over which supplied is drawn
    pin_charge: float  # pC drawn from the related pin's driver over the whole run
    energy: float = math.nan  # pJ, less the end state's leakage and a rising output's load CV^2

    def less(self, leakage, vdd, edge):
        """The point with its energy, the end state's leakage (pW) taken off over the window."""
        energy = vdd * self.supplied - leakage * self.window * 1e-9
        if edge == "rise":
            energy -= self.load * vdd * vdd
        return replace(self, energy=energy)


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = kit.read_text()
    except OSError as error:
        raise CharacterizeError(f"kit .spiceinit not readable: {error}") from None
    # the kit's models otherwise take every core
    return text + "\nset num_threads=1\n"


def run_deck(folder, text):
    """Run one deck in its own folder and return ngspice's output."""
    if shutil.which("ngspice") is None:
        raise CharacterizeError("ngspice is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    env = {**os.environ, "OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0:
        raise CharacterizeError(f"{folder}: ngspice exited with {done.returncode}")
    return output


def problems(output):
    found = []
    for line in output.splitlines():
        if re.search(r"\bfailed!?\s*$", line) or re.match(r"\s*Error\b", line, re.I) or ABORTED.search(line):
            found.append(line.strip())
    return found


def refuse_problems(output, label):
    trouble = problems(output)
    if trouble:
        raise CharacterizeError(f"{label}: {trouble[0]}" + (f" and {len(trouble) - 1} more" if len(trouble) > 1 else ""))


def read_points(output, label, edge, vdd, count):
    """Table points of a sweep, checked for a full swing from the right rail."""
    refuse_problems(output, label)
    points = []
    for line in output.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()[1:]
        if len(fields) != len(POINT_FIELDS):
            raise CharacterizeError(f"{label}: cannot read '{line.strip()}'")
        try:
            values = dict(zip(POINT_FIELDS, (float(f) for f in fields)))
        except ValueError:
            raise CharacterizeError(f"{label}: cannot read '{line.strip()}'") from None
        if not all(math.isfinite(v) for v in values.values()):
            raise CharacterizeError(f"{label}: not a number in '{line.strip()}'")
        points.append(point_of(values, label, edge, vdd))
    if len(points) != count:
        raise CharacterizeError(f"{label}: {len(points)} table points printed, {count} expected")
    return points


def point_of(values, label, edge, vdd):
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    where = f"{label} at slew {values['slew'] * 1e9:g} ns, load {values['load'] * 1e12:g} pF"
    if abs(values["before"] - start) > 0.1 * vdd:
        raise CharacterizeError(f"{where}: output at {values['before']:.3g} V before the edge, not at {start:g} V")
    if abs(values["after"] - end) > 0.1 * vdd:
        raise CharacterizeError(f"{where}: output at {values['after']:.3g} V at the end, not at {end:g} V")
    delay = values["t_out"] - values["t_in"]
    if delay <= 0:
        raise CharacterizeError(f"{where}: output crosses {OUTPUT_THRESHOLD:.0%} before the input")
    window = values["t_end"] - values["t_start"]
    if window <= 0:
        raise CharacterizeError(f"{where}: run ends before the input's edge starts")
    return Point(values["slew"] * 1e9, values["load"] * 1e12, delay * 1e9,
                 abs(values["t_high"] - values["t_low"]) * 1e9, -values["charge"] * 1e12, window * 1e9,
                 -values["q_pin"] * 1e12)


def run_sweep(sweep, netlists, work):
    folder = Path(work) / sweep.label
    output = run_deck(folder, sweep.deck(netlists))
    return read_points(output, sweep.label, sweep.output_edge, sweep.corner.vdd, len(sweep.slews) * len(sweep.loads))


def greatest(values, what):
    """The key with the greatest value; the first in order among equals."""
    if not values:
        raise CharacterizeError(f"no {what} to choose from")
    return max(values, key=values.get)


def run_all(jobs, workers):
    """Run (function, arguments) jobs on a pool; the first failure is raised after all have ended."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        results, errors = [], []
        for future in futures:
            try:
                results.append(future.result())
            except CharacterizeError as error:
                errors.append(error)
                results.append(None)
    if errors:
        raise CharacterizeError("; ".join(str(e) for e in errors[:3]) +
                                (f" and {len(errors) - 3} more" if len(errors) > 3 else ""))
    return results


TOGGLE_FIELDS = ("slew", "y_min", "y_max", "q_rise", "q_fall", "q_vdd_rise", "q_vdd_fall", "t_start", "t_mid", "t_end")


def read_static(output, static, vdd):
    """Capacitance (pF) and pin energy (pJ) per pin and slew, and DC power (pW) per state name."""
    label = static.label
    refuse_problems(output, label)
    toggles, states, falls_with_clock = {}, {}, {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] not in ("toggle", "leak", "with_clock"):
            continue
        try:
            if words[0] == "with_clock":
                if len(words) != 3 or words[1] in falls_with_clock:
                    raise ValueError
                falls_with_clock[words[1]] = float(words[2])
                if not math.isfinite(falls_with_clock[words[1]]):
                    raise ValueError
            elif words[0] == "toggle":
                if len(words) != 2 + len(TOGGLE_FIELDS):
                    raise ValueError
                values = dict(zip(TOGGLE_FIELDS, (float(w) for w in words[2:])))
                if not all(math.isfinite(v) for v in values.values()):
                    raise ValueError
                toggles.setdefault(words[1], []).append(values)
            else:
                if len(words) != 4 or words[1] in states:
                    raise ValueError
                states[words[1]] = (float(words[2]), float(words[3]))
                if not all(math.isfinite(v) for v in states[words[1]]):
                    raise ValueError
        except ValueError:
            raise CharacterizeError(f"{label}: cannot read '{line.strip()}'") from None

    # DC STATES
    power = {}
    for name, _, _, y_state in (static.states() if not static.bias else []):
        if name not in states:
            raise CharacterizeError(f"{label}: no leakage printed for the {name} state")
        current, y = states[name]
        expected = vdd * y_state
        if abs(y - expected) > 0.1 * vdd:
            raise CharacterizeError(f"{label}: Y at {y:.3g} V in the {name} state, not {expected:g} V")
        if current > 0:
            raise CharacterizeError(f"{label}: the {name} state returns {current:.3g} A to VDD")
        power[name] = -current * vdd * 1e12

    # PIN CAPACITANCE AND ENERGY
    runs = static.toggles()
    for pin, _, _ in runs:
        if len(toggles.get(pin, [])) != len(static.slews):
            raise CharacterizeError(f"{label}: {len(toggles.get(pin, []))} toggles of {pin} printed, "
                                    f"{len(static.slews)} expected")
    capacitance, energy = {}, {}
    for pin, _, ends in runs:
        edges = [[] for _ in ends]
        for values in toggles[pin]:
            level = vdd * static.held(pin)
            if max(abs(values["y_max"] - level), abs(values["y_min"] - level)) > 0.1 * vdd:
                raise CharacterizeError(f"{label}: Y went from {values['y_min']:.3g} to {values['y_max']:.3g} V "
                                        f"while {pin} toggled, not held at {level:g} V")
            spans = [(values["q_vdd_rise"], values["t_mid"] - values["t_start"]),
                     (values["q_vdd_fall"], values["t_end"] - values["t_mid"])]
            for edge, end, (charge, span) in zip(edges, ends, spans):
                edge.append((-charge * vdd - power[end] * 1e-12 * span) * 1e12)
        # capacitance at the fastest edge, the charge the pin's driver delivers over the swing
        first = toggles[pin][0]
        capacitance[pin] = (abs(first["q_rise"]) / vdd * 1e12, abs(first["q_fall"]) / vdd * 1e12)
        if ends:
            energy[pin] = tuple(edges)
    for pin, _ in static.with_clock():
        if pin not in falls_with_clock:
            raise CharacterizeError(f"{label}: no fall of {pin} with CLK printed")
        capacitance[pin] = (capacitance[pin][0], abs(falls_with_clock[pin]) / vdd * 1e12)
    return capacitance, energy, power


def run_static(static, netlists, work):
    output = run_deck(Path(work) / static.label, static.deck(netlists))
    return read_static(output, static, static.corner.vdd)
