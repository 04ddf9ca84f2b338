import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .decks import OUTPUT_THRESHOLD


class CharacterizeError(RuntimeError):
    pass


POINT_FIELDS = ("slew", "load", "before", "after", "t_in", "t_out", "t_low", "t_high",
                "charge", "static_end", "q_pin", "t_end")


@dataclass(frozen=True)
class Point:
    slew: float  # ns
    load: float  # pF
    delay: float  # ns
    transition: float  # ns
    energy: float  # pJ, less static current and the load's CV^2
    pin_charge: float  # pC drawn from the related pin's driver over the whole run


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
        if re.search(r"\bfailed!?\s*$", line) or re.match(r"\s*Error\b", line, re.I):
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
    # Energy is drawn from the input's threshold on, where the cell enters its final state, and that
    # state's static current is left out from there, because Liberty's leakage of the state holds it.
    # An ECCD gate precharging with an input high draws such a current through MP, the PDN and MDIS, and
    # its CLK-fall energy comes out below zero since MP turns on only after Y falls.
    supplied = -values["charge"]
    static = -values["static_end"] * (values["t_end"] - values["t_in"])
    energy = vdd * (supplied - static)
    if edge == "rise":
        energy -= values["load"] * vdd * vdd
    return Point(values["slew"] * 1e9, values["load"] * 1e12, delay * 1e9,
                 abs(values["t_high"] - values["t_low"]) * 1e9, energy * 1e12, -values["q_pin"] * 1e12)


def run_sweep(sweep, netlists, work):
    folder = Path(work) / sweep.label
    output = run_deck(folder, sweep.deck(netlists))
    return read_points(output, sweep.label, sweep.output_edge, sweep.corner.vdd, len(sweep.slews) * len(sweep.loads))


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


TOGGLE_FIELDS = ("slew", "y_min", "y_max", "q_rise", "q_fall", "q_vdd_rise", "q_vdd_fall",
                 "i_before", "i_high", "i_after", "t_start", "t_mid", "t_end")


def read_static(output, static, vdd):
    """Capacitance (pF) and pin energy (pJ) per pin and slew, and leakage (pW) per state."""
    label = static.label
    refuse_problems(output, label)
    toggles, leakage, falls_with_clock = {}, {}, {}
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
                if len(words) != 4 or words[1] in leakage:
                    raise ValueError
                leakage[words[1]] = (float(words[2]), float(words[3]))
                if not all(math.isfinite(v) for v in leakage[words[1]]):
                    raise ValueError
        except ValueError:
            raise CharacterizeError(f"{label}: cannot read '{line.strip()}'") from None
    pins = [pin for pin, _ in static.toggles()]
    for pin in pins:
        if len(toggles.get(pin, [])) != len(static.slews):
            raise CharacterizeError(f"{label}: {len(toggles.get(pin, []))} toggles of {pin} printed, "
                                    f"{len(static.slews)} expected")
    capacitance, energy = {}, {}
    for pin in pins:
        rises, falls = [], []
        for values in toggles[pin]:
            level = vdd * static.held(pin)
            if max(abs(values["y_max"] - level), abs(values["y_min"] - level)) > 0.1 * vdd:
                raise CharacterizeError(f"{label}: Y went from {values['y_min']:.3g} to {values['y_max']:.3g} V "
                                        f"while {pin} toggled, not held at {level:g} V")
            rises.append(vdd * (-values["q_vdd_rise"] + values["i_high"] * (values["t_mid"] - values["t_start"])))
            falls.append(vdd * (-values["q_vdd_fall"] + values["i_after"] * (values["t_end"] - values["t_mid"])))
        # capacitance at the fastest edge, the charge the pin's driver delivers over the swing
        first = toggles[pin][0]
        capacitance[pin] = (abs(first["q_rise"]) / vdd * 1e12, abs(first["q_fall"]) / vdd * 1e12)
        energy[pin] = ([e * 1e12 for e in rises], [e * 1e12 for e in falls])
    for pin, _ in static.with_clock():
        if pin not in falls_with_clock:
            raise CharacterizeError(f"{label}: no fall of {pin} with CLK printed")
        capacitance[pin] = (capacitance[pin][0], abs(falls_with_clock[pin]) / vdd * 1e12)
    power = {}
    for name, when, _, _, y_state in (static.states() if not static.bias else []):
        if name not in leakage:
            raise CharacterizeError(f"{label}: no leakage printed for the {name} state")
        current, y = leakage[name]
        expected = vdd * y_state
        if abs(y - expected) > 0.1 * vdd:
            raise CharacterizeError(f"{label}: Y at {y:.3g} V in the {name} state, not {expected:g} V")
        if current > 0:
            raise CharacterizeError(f"{label}: the {name} state returns {current:.3g} A to VDD")
        power[when] = -current * vdd * 1e12
    return capacitance, energy, power


def run_static(static, netlists, work):
    output = run_deck(Path(work) / static.label, static.deck(netlists))
    return read_static(output, static, static.corner.vdd)
