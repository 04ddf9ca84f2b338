import argparse
import math
import os
import re
import struct
import subprocess
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from ..verilog import VerilogError, read_ports
from .__main__ import LOADS, REFERENCE, SLEWS
from .setup import SetupError, corners_of, load_toml

COMMAND = "python3 -m sudyn.characterize.views"
REFERENCE_SLEW = SLEWS[REFERENCE[0]]  # ns
REFERENCE_LOAD = LOADS[REFERENCE[1]]  # pF
PICTURE_LIMIT = 60_000  # bytes
PICTURE_SIDE = 640  # pixels along the longer side at most
PICTURE_SCALE = 50  # pixels per um
KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = {"rise": "rise_transition", "fall": "fall_transition"}
THRESHOLDS = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
ARROWS = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


class ViewError(ValueError):
    pass


# LIBERTY

@dataclass
class Table:
    slews: list  # ns
    loads: list  # pF, empty for a table over input transition alone
    values: list  # slew-major
    where: str = ""

    def at(self, slew, load=None):
        row = position(self.slews, slew, "input transition", self.where)
        if not self.loads:
            return self.values[row]
        return self.values[row * len(self.loads) + position(self.loads, load, "load", self.where)]

    def reference(self):
        return self.at(REFERENCE_SLEW, REFERENCE_LOAD if self.loads else None)


@dataclass
class Arc:
    pin: str
    sense: str
    tables: dict = field(default_factory=dict)  # cell_rise, rise_transition, ...
    energy: dict = field(default_factory=dict)  # rise, fall

    @property
    def edges(self):
        return [edge for edge in ("rise", "fall") if f"cell_{edge}" in self.tables]


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None  # pF
    max_capacitance: float = None  # pF
    function: str = ""
    energy: dict = field(default_factory=dict)  # rise, fall over input transition
    arcs: dict = field(default_factory=dict)  # related pin: Arc


@dataclass
class LibertyCell:
    name: str
    area: float
    leakage: float  # pW
    states: dict  # when: pW
    pins: dict

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]


@dataclass
class Library:
    path: Path
    name: str
    corner: str
    voltage: float
    temperature: float
    thresholds: dict  # percent of VDD
    cells: dict

    @property
    def label(self):
        return self.corner.split("_")[0]


def position(axis, value, what, where):
    for index, point in enumerate(axis):
        if math.isclose(point, value, rel_tol=1e-6, abs_tol=0.0):
            return index
    raise ViewError(f"{where}{': ' if where else ''}no {what} of {value:g} in the index "
                    f"({', '.join(f'{p:g}' for p in axis)})")


def text(value):
    return "" if value is None else str(getattr(value, "value", value)).strip().strip('"')


def numbers(value, where):
    if isinstance(value, list):
        value = ", ".join(text(item) for item in value)
    words = [w for w in re.split(r"[,\s]+", text(value)) if w]
    try:
        result = [float(word) for word in words]
    except ValueError:
        raise ViewError(f"{where}: cannot read '{text(value)}' as numbers") from None
    if not result or not all(math.isfinite(v) for v in result):
        raise ViewError(f"{where}: '{text(value)}' holds no finite numbers")
    return result


def number(group, name, where):
    value = group[name]
    if value is None:
        raise ViewError(f"{where}: no {name}")
    found = numbers(value, f"{where} {name}")
    if len(found) != 1:
        raise ViewError(f"{where}: {name} holds {len(found)} numbers, one expected")
    return found[0]


def templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            variables = [text(group[f"variable_{k}"]) for k in (1, 2, 3) if group[f"variable_{k}"] is not None]
            found[text(group.args[0])] = (variables, group)
    return found


def read_table(group, known, where):
    where = f"{where} {group.group_name}"
    name = text(group.args[0]) if group.args else ""
    if name not in known:
        raise ViewError(f"{where}: unknown template '{name}'")
    variables, template = known[name]
    axes = []
    for k, variable in enumerate(variables, start=1):
        index = group[f"index_{k}"] if group[f"index_{k}"] is not None else template[f"index_{k}"]
        if index is None:
            raise ViewError(f"{where}: no index_{k}")
        axes.append(numbers(index, f"{where} index_{k}"))
    rows = group["values"]
    if rows is None:
        raise ViewError(f"{where}: no values")
    grid = [numbers(row, f"{where} values") for row in (rows if isinstance(rows, list) else [rows])]

    if len(variables) == 1 and variables[0] in SLEW_VARIABLES:
        flat = [v for row in grid for v in row]
        if len(flat) != len(axes[0]):
            raise ViewError(f"{where}: {len(flat)} values for {len(axes[0])} points")
        return Table(axes[0], [], flat, where)
    if len(variables) != 2 or set(variables) - SLEW_VARIABLES - LOAD_VARIABLES or \
            not (set(variables) & SLEW_VARIABLES and set(variables) & LOAD_VARIABLES):
        raise ViewError(f"{where}: template '{name}' is over {variables}, not input transition and load")
    if len(grid) != len(axes[0]) or any(len(row) != len(axes[1]) for row in grid):
        raise ViewError(f"{where}: values are not {len(axes[0])} rows of {len(axes[1])}")
    if variables[0] in SLEW_VARIABLES:
        return Table(axes[0], axes[1], [v for row in grid for v in row], where)
    # load-major template: turn it slew-major
    return Table(axes[1], axes[0], [grid[j][i] for i in range(len(axes[1])) for j in range(len(axes[0]))], where)


def read_energy(group, known, where):
    energy = {}
    for table in group.groups:
        edge = {"rise_power": "rise", "fall_power": "fall"}.get(table.group_name)
        if edge is None:
            raise ViewError(f"{where}: unexpected {table.group_name} in internal_power")
        energy[edge] = read_table(table, known, where)
    return energy


def read_output(pin, group, known, where):
    for timing in group.get_groups("timing"):
        related = text(timing["related_pin"]).split()
        named = " ".join(related)
        if not related:
            raise ViewError(f"{where}: timing with no related_pin")
        kind = text(timing["timing_type"]) or "combinational"
        if kind != "combinational":
            raise ViewError(f"{where}: timing_type {kind} from {named} is not a combinational arc")
        sense = text(timing["timing_sense"])
        if sense not in ARROWS:
            raise ViewError(f"{where}: timing from {named} has timing_sense '{sense}'")
        tables = {}
        for table in timing.groups:
            if table.group_name not in (*DELAYS, *TRANSITIONS.values()):
                raise ViewError(f"{where}: unexpected {table.group_name} in timing from {named}")
            tables[table.group_name] = read_table(table, known, f"{where} timing from {named}")
        if not any(name in tables for name in DELAYS):
            raise ViewError(f"{where}: timing from {named} has neither cell_rise nor cell_fall")
        for name in related:
            if name in pin.arcs:
                raise ViewError(f"{where}: two timing groups from {name}")
            pin.arcs[name] = Arc(name, sense, dict(tables))
    for power in group.get_groups("internal_power"):
        related = text(power["related_pin"]).split()
        energy = read_energy(power, known, f"{where} internal_power from {' '.join(related)}")
        for name in related:
            if name not in pin.arcs:
                raise ViewError(f"{where}: internal_power from {name}, which has no timing")
            pin.arcs[name].energy.update(energy)


def read_cell(group, known, where):
    name = text(group.args[0])
    where = f"{where} cell {name}"
    states = {}
    for leakage in group.get_groups("leakage_power"):
        when = text(leakage["when"])
        if when in states:
            raise ViewError(f"{where}: two leakage states '{when}'")
        states[when] = number(leakage, "value", f"{where} leakage_power")
    pins = {}
    for pin_group in group.groups:
        if pin_group.group_name in ("leakage_power", "pg_pin"):
            continue
        if pin_group.group_name != "pin":
            raise ViewError(f"{where}: unexpected group {pin_group.group_name}")
        pin_name = text(pin_group.args[0])
        here = f"{where} pin {pin_name}"
        direction = text(pin_group["direction"])
        if direction not in ("input", "output"):
            raise ViewError(f"{here}: direction '{direction}'")
        pin = Pin(pin_name, direction, function=" ".join(text(pin_group["function"]).split()))
        if pin_group["capacitance"] is not None:
            pin.capacitance = number(pin_group, "capacitance", here)
        if pin_group["max_capacitance"] is not None:
            pin.max_capacitance = number(pin_group, "max_capacitance", here)
        if direction == "input":
            for power in pin_group.get_groups("internal_power"):
                pin.energy.update(read_energy(power, known, f"{here} internal_power"))
            if pin_group.get_groups("timing"):
                raise ViewError(f"{here}: timing on an input pin")
        else:
            read_output(pin, pin_group, known, here)
        pins[pin_name] = pin
    if not pins:
        raise ViewError(f"{where}: no pins")
    cell = LibertyCell(name, number(group, "area", where), number(group, "cell_leakage_power", where), states, pins)
    for pin in cell.outputs:
        unknown = [related for related in pin.arcs if related not in pins or pins[related].direction != "input"]
        if unknown:
            raise ViewError(f"{where}: arcs into {pin.name} from {unknown}, which are not input pins")
    return cell


def read_library(path):
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise ViewError(f"{path}: {error.strerror}") from None
    try:
        library = parse_liberty(source)
    except LibertyParserError as error:
        raise ViewError(f"{path}: not a Liberty file ({str(error).splitlines()[0][:160]})") from None
    if library.group_name != "library":
        raise ViewError(f"{path}: top group is {library.group_name}, not library")
    for name, unit in UNITS.items():
        if text(library[name]) != unit:
            raise ViewError(f"{path}: {name} is '{text(library[name])}', {unit} expected")
    load_unit = library["capacitive_load_unit"]
    if not isinstance(load_unit, list) or [str(v).lower() for v in load_unit] != ["1", "pf"]:
        raise ViewError(f"{path}: capacitive_load_unit is {load_unit}, (1,pf) expected")
    known = templates(library)
    cells = {}
    for group in library.get_groups("cell"):
        cell = read_cell(group, known, str(path))
        if cell.name in cells:
            raise ViewError(f"{path}: cell {cell.name} twice")
        cells[cell.name] = cell
    if not cells:
        raise ViewError(f"{path}: no cells")
    thresholds = {}
    for name in THRESHOLDS:
        values = {number(library, f"{name}_{edge}", str(path)) for edge in ("rise", "fall")}
        if len(values) != 1:
            raise ViewError(f"{path}: {name} differs between rise and fall")
        thresholds[name] = values.pop()
    corner = text(library["default_operating_conditions"]) or text(library.args[0])
    return Library(path, text(library.args[0]), corner, number(library, "nom_voltage", str(path)),
                   number(library, "nom_temperature", str(path)), thresholds, cells)


def cell_of(library, name):
    if name not in library.cells:
        raise ViewError(f"{library.path}: no cell {name} (it holds {', '.join(library.cells)})")
    return library.cells[name]


# VERILOG

def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def read_model(path):
    """Text, module name, port order and directions of a hand-written model."""
    path = Path(path)
    try:
        source = path.read_text()
        module, ports, directions = read_ports(path)
    except OSError as error:
        raise ViewError(f"{path}: {error.strerror}") from None
    except VerilogError as error:
        raise ViewError(str(error)) from None
    if re.search(r"`timescale|\bspecify\b", source):
        raise ViewError(f"{path}: the model already has a timescale or a specify block")
    return source, module, ports, directions


def check_model(cell, model, ports, directions):
    signals = {port: directions[port].lower() for port in ports if directions[port] != "INOUT"}
    pins = {pin.name: pin.direction for pin in cell.pins.values()}
    if signals != pins:
        raise ViewError(f"{model}: ports {signals} differ from the pins of {cell.name} in the Liberty {pins}")
    source = re.sub(r"//[^\n]*", "", Path(model).read_text())
    for pin in cell.outputs:
        match = re.search(rf"\bassign\s+{pin.name}\s*=\s*([^;]+);", source)
        assigned = " ".join(match.group(1).split()) if match else ""
        if assigned.replace(" ", "").replace("~", "!") != pin.function.replace(" ", ""):
            raise ViewError(f"{model}: {pin.name} = '{assigned}', the Liberty has '{pin.function}'")


def delay(value, where):
    if value < 0:
        raise ViewError(f"{where}: negative delay {value:g} ns")
    return f"{value:.3f}"


def specify(cell):
    lines = []
    for pin in cell.outputs:
        for arc in pin.arcs.values():
            where = f"{cell.name} {arc.pin} to {pin.name}"
            values = [delay(arc.tables[f"cell_{edge}"].reference(), where) for edge in arc.edges]
            # a lone table gives one delay for both edges of Y
            figures = f"({values[0]}, {values[1]})" if len(values) == 2 else values[0]
            lines.append(f"    ({arc.pin} {ARROWS[arc.sense]} {pin.name}) = {figures};")
    if not lines:
        return []
    return ["  specify", *lines, "  endspecify"]


def verilog_view(library, model):
    """The model with a specify block from the Liberty at the reference point."""
    model = Path(model)
    source, name, ports, directions = read_model(model)
    cell = cell_of(library, name)
    check_model(cell, model, ports, directions)
    lines = source.splitlines()
    block = specify(cell)
    if block:
        ends = [k for k, line in enumerate(lines) if re.match(r"\s*endmodule\b", line)]
        if len(ends) != 1:
            raise ViewError(f"{model}: {len(ends)} endmodule lines, one expected")
        lines[ends[0]:ends[0]] = ([""] if lines[ends[0] - 1].strip() else []) + block
    head = [f"// Generated by {COMMAND} from {shown(library.path)} and {shown(model)}; do not edit.",
            "`timescale 1ns/1ps"]
    return name, "\n".join(head + lines) + "\n"


# PICTURE

RENDER = """
import sys
import klayout.db as db
import klayout.lay as lay

gds, png, name, layers, scale, side = sys.argv[1:7]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
layout = view.cellview(0).layout()
cell = layout.cell(name)
if cell is None:
    sys.exit(f"{gds}: no cell {name}")
view.select_cell(cell.cell_index(), 0)
if layers:
    view.load_layer_props(layers)
view.max_hier()
box = cell.dbbox()
if box.empty():
    sys.exit(f"{gds}: cell {name} is empty")
box = box.enlarged(0.05 * max(box.width(), box.height()))
factor = min(float(scale), float(side) / max(box.width(), box.height()))
width, height = max(1, round(box.width() * factor)), max(1, round(box.height() * factor))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
"""


def labelled(png, comment):
    """PNG bytes with a tEXt Comment chunk after IHDR."""
    if png[:8] != b"\x89PNG\r\n\x1a\n" or png[12:16] != b"IHDR":
        raise ViewError("the renderer wrote no PNG")
    data = b"Comment\x00" + comment.encode("latin-1")
    chunk = struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))
    end = 8 + 12 + struct.unpack(">I", png[8:12])[0]
    return png[:end] + chunk + png[end:]


def picture(gds, name, out, layers=KIT_LAYERS, limit=PICTURE_LIMIT):
    """A small PNG of a cell's layout, drawn by KLayout."""
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise ViewError(f"{gds}: no layout of {name} to draw, so the cell must be built first")
    if layers and not Path(layers).is_file():
        raise ViewError(f"{layers}: no layer properties")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    out.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([python, "-c", RENDER, str(gds), str(out), name, str(layers or ""),
                           str(PICTURE_SCALE), str(PICTURE_SIDE)],
                          capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if done.returncode != 0 or not out.is_file():
        message = (done.stderr.strip().splitlines() or ["no output"])[-1]
        raise ViewError(f"{gds}: KLayout under {python} drew no picture ({message})")
    png = labelled(out.read_bytes(), f"Generated by {COMMAND} from {shown(gds)}")
    if len(png) > limit:
        out.unlink()
        raise ViewError(f"{out}: {len(png)} bytes, more than {limit}")
    out.write_bytes(png)
    return out


# DATASHEET

def figure(value, digits=3):
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for k, item in enumerate(row):
            lines.append(f"   {'* -' if k == 0 else '  -'} {item}".rstrip())
    return lines + [""]


def title(words, mark):
    return [words, mark * len(words), ""]


def domino(cell):
    """Clock and OR inputs of a function CLOCK & (A | B ...), or None for a cell with no logic."""
    outputs = cell.outputs
    if not any(pin.function for pin in outputs):
        return None
    if len(outputs) != 1:
        raise ViewError(f"{cell.name}: {len(outputs)} outputs, a domino cell has one")
    match = re.fullmatch(r"(\w+)\s*&\s*\(([\w\s|]+)\)|(\w+)\s*&\s*(\w+)", outputs[0].function)
    if not match:
        raise ViewError(f"{cell.name}: function '{outputs[0].function}' is not CLOCK & (A | ...)")
    clock = match.group(1) or match.group(3)
    inputs = (match.group(2) or match.group(4)).replace("|", " ").split()
    return clock, inputs


def same_pins(typical, other):
    if set(other.pins) != set(typical.pins):
        raise ViewError(f"{typical.name}: pins differ between the corners")
    for name, pin in typical.pins.items():
        twin = other.pins[name]
        if twin.direction != pin.direction or set(twin.arcs) != set(pin.arcs) \
                or any(twin.arcs[related].edges != arc.edges for related, arc in pin.arcs.items()):
            raise ViewError(f"{typical.name}: pin {name} has other arcs at another corner")


def edge_of(sense, edge):
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return {"rise": "fall", "fall": "rise"}[edge]
    return "any edge"


def footless_in(config, name):
    """A cell is footless where its configuration gives signoff the footless rule as legal."""
    entries = {entry["name"]: entry for entry in (config or {}).get("cell", [])}
    return bool({**(config or {}).get("library", {}), **entries.get(name, {})}.get("legal"))


def biased(cell, logic):
    return any(pin.direction == "input" and pin_use(cell, pin, logic).startswith("keeper")
               for pin in cell.pins.values())


def kind_of(cell, logic, footless):
    gate = f"OR{len(logic[1])}"
    if footless:
        return f"a footless domino {gate} gate"
    if biased(cell, logic):
        return f"an enhanced current-comparison domino (ECCD) {gate} gate"
    return f"a domino {gate} gate"


def pin_use(cell, pin, logic):
    if pin.direction == "output":
        return "gate output" if logic else "bias output, analog"
    if logic and pin.name == logic[0]:
        return "clock, precharge while low"
    if logic and pin.name in logic[1]:
        return "OR input"
    return "keeper bias, no logic function"


def sources(libraries, gds, tables):
    point = (f", read at an input transition of {REFERENCE_SLEW:g} ns and a load of "
             f"{figure(REFERENCE_LOAD * 1000)} fF" if tables else "")
    lines = [f"The figures come from {' and '.join(f'``{shown(lib.path)}``' for lib in libraries)}{point}. "
             f"The picture is drawn from ``{shown(gds)}``.", ""]
    rows = [[lib.label, f"``{lib.corner}``", f"{lib.voltage:g}", f"{lib.temperature:g}", f"``{lib.name}``"]
            for lib in libraries]
    return lines + list_table(["Column", "Corner", "VDD (V)", "Temperature (C)", "Library"], rows)


def pins_section(corners, model_ports, logic):
    typical = corners[0][1]
    measured = any(cell.pins[name].capacitance is not None for _, cell in corners for name in cell.pins)
    header = ["Pin", "Direction", "Use"] + ([f"Capacitance {label} (fF)" for label, _ in corners] if measured else [])
    blank = [""] * len(header[3:])
    rows = []
    for pin in typical.pins.values():
        row = [pin.name, pin.direction, pin_use(typical, pin, logic)]
        if measured:
            values = [cell.pins[pin.name].capacitance for _, cell in corners]
            row += ["" if value is None else figure(value * 1000) for value in values]
        rows.append(row)
    rows += [[port, "inout", "supply"] + blank for port, direction in model_ports if direction == "INOUT"]
    lines = title("Pins", "-") + list_table(header, rows)
    for pin in typical.outputs:
        limits = [cell.pins[pin.name].max_capacitance for _, cell in corners]
        if len(set(limits)) == 1 and limits[0] is not None:
            lines += [f"{pin.name} is characterised up to a load of {figure(limits[0] * 1000)} fF.", ""]
        elif all(limit is not None for limit in limits):
            each = " and ".join(f"{figure(limit * 1000)} fF ({label})" for limit, (label, _) in zip(limits, corners))
            lines += [f"{pin.name} is characterised up to a load of {each}.", ""]
    return lines


def arcs_section(libraries, corners):
    typical = corners[0][1]
    thresholds = libraries[0].thresholds
    header = ["Arc"]
    for quantity, unit in (("Delay", "ps"), ("Transition", "ps"), ("Energy", "fJ")):
        header += [f"{quantity} {label} ({unit})" for label, _ in corners]
    rows = []
    for pin in typical.outputs:
        for related, arc in pin.arcs.items():
            for edge in arc.edges:
                row = [f"{related} {edge_of(arc.sense, edge)} to {pin.name} {edge}"]
                for kind in ("delay", "transition", "energy"):
                    for _, cell in corners:
                        other = cell.pins[pin.name].arcs[related]
                        table = {"delay": other.tables.get(f"cell_{edge}"),
                                 "transition": other.tables.get(TRANSITIONS[edge]),
                                 "energy": other.energy.get(edge)}[kind]
                        row.append("" if table is None else figure(table.reference() * 1000))
                rows.append(row)
    lines = title("Timing and energy", "-")
    lines += [f"Delays run from {thresholds['input_threshold_pct']:g} % of the input to "
              f"{thresholds['output_threshold_pct']:g} % of the output, and transitions from "
              f"{thresholds['slew_lower_threshold_pct']:g} % to {thresholds['slew_upper_threshold_pct']:g} %. "
              "The energy of an edge leaves out the static current and, for a rising output, the energy "
              "C·VDD² drawn to charge the load.", ""]
    lines += list_table(header, rows)
    inputs = [pin for pin in typical.pins.values() if pin.energy]
    if inputs:
        header = ["Pin"] + [f"{edge.capitalize()} {label} (fJ)" for edge in ("rise", "fall") for label, _ in corners]
        rows = []
        for pin in inputs:
            row = [pin.name]
            for edge in ("rise", "fall"):
                for _, cell in corners:
                    table = cell.pins[pin.name].energy.get(edge)
                    row.append("" if table is None else figure(table.reference() * 1000))
            rows.append(row)
        lines += [f"An input edge that leaves the output where it is takes the energy below, at "
                  f"{REFERENCE_SLEW:g} ns.", ""]
        lines += list_table(header, rows)
    return lines


def leakage_section(corners):
    header = ["State"] + [f"{label} (nW)" for label, _ in corners]
    states = list(dict.fromkeys(when for _, cell in corners for when in cell.states))
    rows = [[f"``{when}``"] + [figure(cell.states[when] / 1000) if when in cell.states else ""
                               for _, cell in corners] for when in states]
    if states:
        rows.append(["whole cell (``cell_leakage_power``)"] + [figure(cell.leakage / 1000) for _, cell in corners])
        lines = title("Leakage", "-")
        if any(when not in cell.states for _, cell in corners for when in states):
            lines += ["A blank means that the corner's Liberty has no such state. The characteriser holds "
                      "the output high through the slowest input of each corner.", ""]
        return lines + list_table(header, rows)
    rows = [["drawn from VDD"] + [figure(cell.leakage / 1000) for _, cell in corners]]
    return title("Supply power", "-") + list_table(["State"] + header[1:], rows)


def rules_section(cell, logic, footless):
    clock, inputs = logic
    lines = title("Input rules", "-")
    lines.append(f"- The inputs are monotonic. While {clock} is high every input is low or rises once, "
                 f"and an input falls only while {clock} is low.")
    if footless:
        lines.append(f"- The gate is footless, so every input must be low whenever {clock} is low.")
    elif biased(cell, logic):
        lines.append("- An input may stay high through precharge, and the gate then draws the static current of "
                     "the precharged state with that input high (see Leakage).")
    for pin in cell.pins.values():
        if pin.direction == "input" and pin.name != clock and pin.name not in inputs:
            lines.append(f"- {pin.name} must come from the ``sudyn_eccd_ref`` of the block, on the same supply.")
    return lines + [""]


def bench_rows(config, name):
    """The deck of a cell with no logic and the names of its specification rows."""
    entries = {entry["name"]: entry for entry in config.get("cell", [])}
    bench = entries.get(name, {}).get("bench")
    if not bench:
        raise ViewError(f"{name} has no logic function and no bench in the configuration")
    decks = {entry["name"]: entry.get("deck", "") for entry in config.get("bench", [])}
    rows = [spec["name"] for spec in config.get("spec", []) if spec.get("figure", "").startswith(f"{bench}.")]
    if not decks.get(bench) or not rows:
        raise ViewError(f"bench {bench} of {name} has no deck or no rows in the configuration")
    return decks[bench], rows


def datasheet(name, libraries, model, gds, picture_name, config=None, benches=None):
    """reStructuredText datasheet of one cell; the first Liberty is the typical corner."""
    cells = [cell_of(lib, name) for lib in libraries]
    for other in cells[1:]:
        same_pins(cells[0], other)
    _, module, ports, directions = read_model(model)
    if module != name:
        raise ViewError(f"{model}: module {module}, not {name}")
    check_model(cells[0], model, ports, directions)
    typical = cells[0]
    logic = domino(typical)
    footless = footless_in(config, name)
    corners = [(lib.label, cell) for lib, cell in zip(libraries, cells)]
    if len({label for label, _ in corners}) != len(corners):
        raise ViewError(f"two Liberty files of the corner {corners[0][0]}")
    inputs = [shown(lib.path) for lib in libraries] + [shown(gds)]
    lines = [f".. Generated by {COMMAND} from {', '.join(inputs[:-1])} and {inputs[-1]}; do not edit.", ""]
    lines += title(name, "=")

    # DESIGN
    if logic:
        clock, _ = logic
        output = typical.outputs[0]
        lines += [f"``{name}`` is {kind_of(typical, logic, footless)} of {typical.area:.2f} um2. Its output follows "
                  f"``{output.name} = {output.function}``. It precharges while {clock} is low and evaluates "
                  f"while {clock} is high.", ""]
        bias = [pin.name for pin in typical.pins.values() if pin_use(typical, pin, logic).startswith("keeper")]
        if bias:
            lines += [f"The keeper MK1 is biased by {' and '.join(bias)}, and the sizes come from "
                      "``doc/eccd_sizing.rst``.", ""]
    else:
        deck, rows = bench_rows(config or {}, name)
        try:
            described = Path(benches).read_text() if benches else ""
        except OSError as error:
            raise ViewError(f"{benches}: {error.strerror}") from None
        missing = [row for row in rows if f"``{row}``" not in described]
        if missing:
            raise ViewError(f"{benches}: no rows {missing} of {name}")
        outputs = " and ".join(pin.name for pin in typical.outputs)
        lines += [f"``{name}`` is the bias source of the ECCD gates, {typical.area:.2f} um2. It drives {outputs}, "
                  "the gate of MK1 in every ECCD gate of a block, and one reference serves the whole block "
                  "on the same supply. It has no logic function and no timing arcs.", "",
                  f"It is judged at DC by ``{deck}``, whose rows {' and '.join(f'``{r}``' for r in rows)} "
                  f"are given in ``{shown(benches)}``.", ""]
    lines += [f".. image:: {picture_name}", f"   :alt: layout of {name}", ""]

    # PINS AND RULES
    lines += pins_section(corners, [(port, directions[port]) for port in ports], logic)
    if logic:
        lines += rules_section(typical, logic, footless)

    # FIGURES
    lines += title("Figures", "-") + sources(libraries, gds, bool(logic))
    if logic:
        lines += arcs_section(libraries, corners)
    lines += leakage_section(corners)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


# COMMAND LINE

def libraries_of(config, folder):
    """Liberty of every corner of the configuration, the typical one first."""
    corners = corners_of(config)
    typical = [corner for corner in corners if corner.process == "tt"]
    if len(typical) != 1:
        raise ViewError(f"{len(typical)} typical (tt) corners in the configuration, one expected")
    ordered = typical + [corner for corner in corners if corner is not typical[0]]
    libraries = []
    for corner in ordered:
        library = read_library(Path(folder) / f"sudyn_{corner.name}.lib")
        if library.corner != corner.name or not math.isclose(library.voltage, corner.vdd, abs_tol=1e-6):
            raise ViewError(f"{library.path}: corner {library.corner} at {library.voltage:g} V, "
                            f"not {corner.name} at {corner.vdd:g} V")
        libraries.append(library)
    return libraries


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="Verilog views with specify blocks, and datasheets, from the Liberty")
    parser.add_argument("--config", default="signoff/central.toml", help="configuration naming the corners and benches")
    parser.add_argument("--lib", default="lib", help="folder of the Liberty files, sudyn_CORNER.lib")
    parser.add_argument("--cell", action="append", help="cell name (default: every cell of the typical Liberty)")
    parser.add_argument("--models", default="cells")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--benches", default="doc/benches.rst")
    parser.add_argument("--layers", default=str(KIT_LAYERS), help="KLayout layer properties of the pictures")
    parser.add_argument("--verilog", default="verilog")
    parser.add_argument("--datasheets", default="doc/datasheets")
    args = parser.parse_args(argv)
    try:
        config = load_toml(args.config)
        libraries = libraries_of(config, args.lib)
        names = args.cell or list(libraries[0].cells)
        views, sheets = {}, {}
        for name in names:
            model = Path(args.models) / f"{name}.v"
            module, views[name] = verilog_view(libraries[0], model)
            if module != name:
                raise ViewError(f"{model}: module {module}, not {name}")
            sheets[name] = datasheet(name, libraries, model, Path(args.gds) / f"{name}.gds", f"{name}.png",
                                     config, args.benches)
        for name in names:
            picture(Path(args.gds) / f"{name}.gds", name, Path(args.datasheets) / f"{name}.png", args.layers)
        Path(args.verilog).mkdir(parents=True, exist_ok=True)
        for name in names:
            (Path(args.verilog) / f"{name}.v").write_text(views[name])
            (Path(args.datasheets) / f"{name}.rst").write_text(sheets[name])
            print(f"wrote {Path(args.verilog) / f'{name}.v'} and {Path(args.datasheets) / f'{name}.rst'}")
    except (ViewError, SetupError, OSError) as error:
        print(f"{COMMAND.split()[-1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
