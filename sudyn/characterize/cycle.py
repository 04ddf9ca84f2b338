import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

TOLERANCE = 0.05  # share of the simulated cycle energy
POWER_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0}
ENERGY_UNIT = 1e-12  # J, from 1 pF and 1 V
SLEW_VARIABLES = {"input_transition_time", "input_net_transition"}
LOAD_VARIABLES = {"total_output_net_capacitance"}
MATCH = 1e-6  # relative, for finding an index point

# an aborted transient prints its measures over the part it ran
ABORTED = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)


class CycleError(ValueError):
    pass


@dataclass(frozen=True)
class CellEnergy:
    """A cell's Liberty energies at one slew and load, J, and its leakage states, W."""
    cell: str
    side: str
    clock_rise: float  # CLK pin, every input low
    clock_fall: float
    data_rise: float  # Y from the side input, CLK high
    output_fall: float  # Y from CLK, the side input falling with it
    idle: float  # precharged, every input low
    low: float  # CLK high, every input low
    high: float  # CLK high, the side input high


# NGSPICE OUTPUT

def read_values(output, names, label="ngspice"):
    """Numbers echoed as 'value NAME NUMBER'; an error line, an aborted run, a garbled or repeated value, or a
    missing name fails."""
    for line in output.splitlines():
        if re.match(r"\s*error\b", line, re.I) or re.search(r"\bfailed!?\s*$", line) or ABORTED.search(line):
            raise CycleError(f"{label}: {line.strip()}")
    values = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["value"]:
            continue
        if len(words) != 3 or words[1] in values:
            raise CycleError(f"{label}: cannot read '{line.strip()}'")
        try:
            number = float(words[2])
        except ValueError:
            raise CycleError(f"{label}: cannot read '{line.strip()}'") from None
        if not math.isfinite(number):
            raise CycleError(f"{label}: not a number in '{line.strip()}'")
        values[words[1]] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise CycleError(f"{label}: no {', '.join(missing)} printed")
    return values


# LIBERTY

def text(value):
    return "" if value is None else str(getattr(value, "value", value)).strip().strip('"')


def terms(condition):
    """A product of pins as {pin: level}, or None where the condition is not one."""
    found = {}
    for word in text(condition).replace(" ", "").split("&"):
        match = re.fullmatch(r"(!?)(\w+)", word)
        if not match or match.group(2) in found:
            return None
        found[match.group(2)] = not match.group(1)
    return found


def numbers(value, where):
    items = value if isinstance(value, list) else [value]
    words = [w for item in items for w in re.split(r"[,\s]+", text(item)) if w]
    try:
        found = [float(word) for word in words]
    except ValueError:
        raise CycleError(f"{where}: cannot read '{' '.join(words)}' as numbers") from None
    if not found or not all(math.isfinite(v) for v in found):
        raise CycleError(f"{where}: no finite numbers")
    return found


def position(axis, point, where):
    for k, value in enumerate(axis):
        if abs(value - point) <= MATCH * abs(point):
            return k
    raise CycleError(f"{where}: no index point at {point:g} in {axis}")


def table_value(group, templates, slew, load, where):
    """The table's value at exactly (slew ns, load pF); a one-axis table is over slew alone."""
    name = text(group.args[0]) if group.args else ""
    if name not in templates:
        raise CycleError(f"{where}: unknown template '{name}'")
    variables, template = templates[name]
    axes = []
    for k in range(1, len(variables) + 1):
        index = group[f"index_{k}"] if group[f"index_{k}"] is not None else template[f"index_{k}"]
        if index is None:
            raise CycleError(f"{where}: no index_{k}")
        axes.append(numbers(index, f"{where} index_{k}"))
    if group["values"] is None:
        raise CycleError(f"{where}: no values")
    flat = numbers(group["values"], f"{where} values")
    if len(flat) != math.prod(len(axis) for axis in axes):
        raise CycleError(f"{where}: {len(flat)} values for axes of {[len(axis) for axis in axes]}")
    if len(variables) == 1 and variables[0] in SLEW_VARIABLES:
        return flat[position(axes[0], slew, where)]
    if len(variables) == 2 and variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        return flat[position(axes[0], slew, where) * len(axes[1]) + position(axes[1], load, where)]
    if len(variables) == 2 and variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        return flat[position(axes[0], load, where) * len(axes[1]) + position(axes[1], slew, where)]
    raise CycleError(f"{where}: template '{name}' is over {variables}")


def read_library(path):
    try:
        library = parse_liberty(Path(path).read_text())
    except (OSError, LibertyParserError) as error:
        raise CycleError(f"{path}: {error}") from None
    except Exception as error:  # the parser raises bare errors on some broken files
        raise CycleError(f"{path}: not readable as Liberty ({type(error).__name__})") from None
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            variables = [text(group[f"variable_{k}"]) for k in (1, 2, 3) if group[f"variable_{k}"] is not None]
            templates[text(group.args[0])] = (variables, group)
    return library, templates


def find_cell(library, name, path):
    found = [group for group in library.get_groups("cell") if text(group.args[0]) == name]
    if len(found) != 1:
        raise CycleError(f"{path}: {len(found)} cells named {name}")
    return found[0]


def find_pin(cell, name, where):
    found = [group for group in cell.get_groups("pin") if text(group.args[0]) == name]
    if len(found) != 1:
        raise CycleError(f"{where}: {len(found)} pins named {name}")
    return found[0]


def leakage_states(cell, clock, data, unit, where):
    """Idle, evaluating-low and evaluating-high leakage (W) and the side input named by the third state."""
    groups = cell.get_groups("leakage_power")
    states = []
    for group in groups:
        product = terms(group["when"])
        if product is None or group["value"] is None:
            raise CycleError(f"{where}: leakage state '{text(group['when'])}' is not a product of pins with a value")
        states.append((product, numbers(group["value"], f"{where} leakage")[0] * unit))
    pins = [clock, *data]

    def state(clock_level, high):
        wanted = {pin: (pin == clock and clock_level) or pin in high for pin in pins}
        for product, value in states:
            if product == wanted:
                return value
        condition = "&".join(pin if level else f"!{pin}" for pin, level in wanted.items())
        raise CycleError(f"{where}: no leakage state {condition}")

    if len(states) < 3:
        raise CycleError(f"{where}: {len(states)} leakage states, three expected")
    third = states[2][0]
    high = [pin for pin in data if third.get(pin)]
    if set(third) != set(pins) or not third.get(clock) or len(high) != 1:
        raise CycleError(f"{where}: the third leakage state is not CLK with one input high")
    side = high[0]
    return side, state(False, ()), state(True, ()), state(True, (side,))


def power_table(groups, related, edge, templates, slew, load, where, when=None):
    """The one internal_power table of an edge, from a related pin (and a when, for input pins)."""
    found = []
    for group in groups:
        if related is not None and text(group["related_pin"]).split() != [related]:
            continue
        if when is not None and terms(group["when"]) != when:
            continue
        found += [table for table in group.groups if table.group_name == f"{edge}_power"]
    if len(found) != 1:
        source = f" related to {related}" if related else ""
        raise CycleError(f"{where}: {len(found)} {edge}_power tables{source}, one expected")
    return table_value(found[0], templates, slew, load, f"{where} {edge}_power")


def read_energies(path, name, clock, data, output, slew, load):
    """The energies of one cell at a slew (ns) and load (pF)."""
    library, templates = read_library(path)
    unit = POWER_UNITS.get(text(library["leakage_power_unit"]))
    if unit is None:
        raise CycleError(f"{path}: leakage_power_unit '{text(library['leakage_power_unit'])}' unknown")
    cell = find_cell(library, name, path)
    where = f"{path} {name}"
    side, idle, low, high = leakage_states(cell, clock, data, unit, where)

    every_low = {pin: False for pin in data}
    clock_groups = find_pin(cell, clock, where).get_groups("internal_power")
    clock_rise = power_table(clock_groups, None, "rise", templates, slew, load, f"{where} pin {clock}", every_low)
    clock_fall = power_table(clock_groups, None, "fall", templates, slew, load, f"{where} pin {clock}", every_low)
    output_groups = find_pin(cell, output, where).get_groups("internal_power")
    data_rise = power_table(output_groups, side, "rise", templates, slew, load, f"{where} pin {output}")
    output_fall = power_table(output_groups, clock, "fall", templates, slew, load, f"{where} pin {output}")
    return CellEnergy(name, side, clock_rise * ENERGY_UNIT, clock_fall * ENERGY_UNIT, data_rise * ENERGY_UNIT,
                      output_fall * ENERGY_UNIT, idle, low, high)


# CYCLES

def expected_cycle(energy, evaluating, times, load, vdd):
    """Liberty's energy (J) of one cycle, with edges starting at times (s) and the load (F) on Y.

    Each arc leaves out the leakage of the state it ends in from the start of its edge, so that leakage is
    added back from there to the next edge.
    """
    rise, fall, end = times["clock_rise"], times["clock_fall"], times["end"]
    if not 0 <= rise < fall < end:
        raise CycleError(f"cycle edges out of order: {times}")
    static = energy.idle * (rise + end - fall)
    if not evaluating:
        return energy.clock_rise + energy.clock_fall + static + energy.low * (fall - rise)
    data = times["data_rise"]
    if not rise < data < fall:
        raise CycleError(f"data edge at {data:g} s is not inside evaluation")
    static += energy.low * (data - rise) + energy.high * (fall - data)
    return energy.clock_rise + energy.data_rise + energy.output_fall + load * vdd * vdd + static


def measured_cycle(values, vdd, end):
    """Energy (J) from VDD and the fixture's supply over the run, less the fixture's own DC current."""
    return vdd * (-values["q_vdd"] - values["q_ref"]) - vdd * values["ref_dc"] * end


def compare(measured, expected, tolerance=TOLERANCE, label="cycle"):
    """Share by which Liberty's sum misses the simulated energy; past the tolerance it fails."""
    if not (math.isfinite(measured) and math.isfinite(expected)):
        raise CycleError(f"{label}: not a number")
    if measured <= 0:
        raise CycleError(f"{label}: the simulated cycle draws {measured:.4g} J, not a positive energy")
    share = (expected - measured) / measured
    if abs(share) > tolerance:
        raise CycleError(f"{label}: Liberty sums to {expected * 1e15:.5g} fJ, the simulation draws "
                         f"{measured * 1e15:.5g} fJ ({share:+.1%}, limit {tolerance:.0%})")
    return share
