import argparse
import csv
import itertools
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
from .setup import conditional_keepers
from .setup import footless as schematic_footless

COMMAND = "python3 -m sudyn.characterize.views"
REFERENCE_SLEW = SLEWS[REFERENCE[0]]  # ns
REFERENCE_LOAD = LOADS[REFERENCE[1]]  # pF
PICTURE_LIMIT = 60_000  # bytes
PICTURE_SCALE = 70  # pixels per um
LABEL_SIZE = 0.2  # um, 14 pixels at PICTURE_SCALE
KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
CHECKS = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
CONSTRAINTS = {"rise_constraint": "rise", "fall_constraint": "fall"}
INPUTS_HIGH_HEADER = ["cell", "inputs_high", "current_ua"]
INPUTS_HIGH = ("one", "every")
LATE_INPUT_HEADER = ["cell", "pin", "y_highest_v", "delay_ns"]
EVALUATION_HEADER = ["row", "where", "value", "unit", "netlist"]  # spec/values.csv of signoff sim
EVALUATION_BENCH = "benches/eccd_eval.sp"
COLD = 25.0  # C, the low end of the library's temperature range
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four"}
LATE_WORDS = "2 ns after CLK, at an input transition of 0.06 ns and a load of 5 fF,"
LEAKAGE_KINDS = ("precharge", "low", "high")  # CLK low; CLK high with Y low; CLK high with Y high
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
class Check:
    pin: str
    clock: str
    kind: str  # setup_rising, hold_rising, ...
    edge: str  # rise or fall of the constrained pin
    data_slews: list  # ns
    clock_slews: list  # ns
    values: list  # ns, data-slew-major
    where: str = ""

    @property
    def key(self):
        return self.clock, self.kind, self.edge

    def at(self, data_slew, clock_slew):
        row = position(self.data_slews, data_slew, "data transition", self.where)
        return self.values[row * len(self.clock_slews) + position(self.clock_slews, clock_slew, "clock transition",
                                                                  self.where)]

    def extremes(self):
        ends = lambda axis: list(dict.fromkeys((axis[0], axis[-1])))
        return [(data, clock) for data in ends(self.data_slews) for clock in ends(self.clock_slews)]


@dataclass
class Arc:
    pin: str
    sense: str
    tables: dict = field(default_factory=dict)  # cell_rise, rise_transition, ...
    energy: dict = field(default_factory=dict)  # rise, fall
    when: dict = field(default_factory=dict)  # rise, fall: condition of the energy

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
    when: dict = field(default_factory=dict)  # rise, fall: condition of the energy
    arcs: dict = field(default_factory=dict)  # related pin: Arc
    checks: list = field(default_factory=list)  # setup and hold constraints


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


def read_grid(group, known, where):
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
    return name, variables, axes, grid


def square(grid, axes, where):
    if len(grid) != len(axes[0]) or any(len(row) != len(axes[1]) for row in grid):
        raise ViewError(f"{where}: values are not {len(axes[0])} rows of {len(axes[1])}")


def read_table(group, known, where):
    where = f"{where} {group.group_name}"
    name, variables, axes, grid = read_grid(group, known, where)

    if len(variables) == 1 and variables[0] in SLEW_VARIABLES:
        flat = [v for row in grid for v in row]
        if len(flat) != len(axes[0]):
            raise ViewError(f"{where}: {len(flat)} values for {len(axes[0])} points")
        return Table(axes[0], [], flat, where)
    if len(variables) != 2 or set(variables) - SLEW_VARIABLES - LOAD_VARIABLES or \
            not (set(variables) & SLEW_VARIABLES and set(variables) & LOAD_VARIABLES):
        raise ViewError(f"{where}: template '{name}' is over {variables}, not input transition and load")
    square(grid, axes, where)
    if variables[0] in SLEW_VARIABLES:
        return Table(axes[0], axes[1], [v for row in grid for v in row], where)
    # load-major template: turn it slew-major
    return Table(axes[1], axes[0], [grid[j][i] for i in range(len(axes[1])) for j in range(len(axes[0]))], where)


def read_constraint(group, known, where):
    """Data slews, clock slews and data-slew-major values of a setup or hold table."""
    name, variables, axes, grid = read_grid(group, known, where)
    if sorted(variables) != sorted(CONSTRAINT_VARIABLES):
        raise ViewError(f"{where}: template '{name}' is over {variables}, not {' and '.join(CONSTRAINT_VARIABLES)}")
    square(grid, axes, where)
    if variables[0] == CONSTRAINT_VARIABLES[0]:
        return axes[0], axes[1], [v for row in grid for v in row]
    return axes[1], axes[0], [grid[j][i] for i in range(len(axes[1])) for j in range(len(axes[0]))]


def read_energy(group, known, where):
    """Energy tables of one internal_power group by edge, and its condition."""
    energy = {}
    for table in group.groups:
        edge = {"rise_power": "rise", "fall_power": "fall"}.get(table.group_name)
        if edge is None:
            raise ViewError(f"{where}: unexpected {table.group_name} in internal_power")
        if edge in energy:
            raise ViewError(f"{where}: two {table.group_name} tables")
        energy[edge] = read_table(table, known, where)
    if not energy:
        raise ViewError(f"{where}: internal_power with neither rise_power nor fall_power")
    return energy, " ".join(text(group["when"]).split())


def add_energy(owner, energy, when, where):
    twice = [edge for edge in energy if edge in owner.energy]
    if twice:
        raise ViewError(f"{where}: two {twice[0]}_power tables")
    owner.energy.update(energy)
    owner.when.update(dict.fromkeys(energy, when))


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
        if not related:
            raise ViewError(f"{where}: internal_power with no related_pin")
        here = f"{where} internal_power from {' '.join(related)}"
        energy, when = read_energy(power, known, here)
        for name in related:
            if name not in pin.arcs:
                raise ViewError(f"{where}: internal_power from {name}, which has no timing")
            add_energy(pin.arcs[name], energy, when, here)


def read_checks(pin, group, known, where):
    for timing in group.get_groups("timing"):
        related = text(timing["related_pin"]).split()
        if len(related) != 1:
            raise ViewError(f"{where}: a constraint needs one related_pin, not '{' '.join(related)}'")
        clock, kind = related[0], text(timing["timing_type"])
        if kind not in CHECKS:
            raise ViewError(f"{where}: timing_type '{kind}' to {clock} is not a setup or hold check")
        here = f"{where} {kind} to {clock}"
        if not timing.groups:
            raise ViewError(f"{here}: neither rise_constraint nor fall_constraint")
        for table in timing.groups:
            edge = CONSTRAINTS.get(table.group_name)
            if edge is None:
                raise ViewError(f"{here}: unexpected {table.group_name}")
            if any(check.key == (clock, kind, edge) for check in pin.checks):
                raise ViewError(f"{here}: two {table.group_name} tables")
            table_where = f"{here} {table.group_name}"
            pin.checks.append(Check(pin.name, clock, kind, edge, *read_constraint(table, known, table_where),
                                    table_where))


def condition(when, where):
    """The pins a Liberty when names, and its test on a state {pin: bool}."""
    tokens = re.findall(r"[A-Za-z_]\w*|\S", when)
    names = set()
    index = 0

    def take():
        nonlocal index
        if index >= len(tokens):
            raise ViewError(f"{where}: when '{when}' ends early")
        index += 1
        return tokens[index - 1]

    def either():
        terms = [both()]
        while index < len(tokens) and tokens[index] == "|":
            take()
            terms.append(both())
        return lambda state: any(term(state) for term in terms)

    def both():
        factors = [single()]
        while index < len(tokens) and tokens[index] == "&":
            take()
            factors.append(single())
        return lambda state: all(factor(state) for factor in factors)

    def single():
        token = take()
        if token == "!":
            inner = single()
            return lambda state: not inner(state)
        if token == "(":
            inner = either()
            if take() != ")":
                raise ViewError(f"{where}: unbalanced parentheses in when '{when}'")
            return inner
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            names.add(token)
            return lambda state: state[token]
        raise ViewError(f"{where}: cannot read '{token}' in when '{when}'")

    test = either()
    if index != len(tokens):
        raise ViewError(f"{where}: cannot read '{tokens[index]}' in when '{when}'")
    return names, test


def states_of(when, pins, where):
    """Every state of the pins for which when holds; an empty when holds in every state."""
    names, test = condition(when, where) if when else (set(), lambda state: True)
    unknown = sorted(names - set(pins))
    if unknown:
        raise ViewError(f"{where}: when '{when}' names {', '.join(unknown)}, which has no logic function")
    states = [dict(zip(pins, values)) for values in itertools.product((False, True), repeat=len(pins))]
    return [state for state in states if test(state)]


def read_cell(group, known, where):
    name = text(group.args[0])
    where = f"{where} cell {name}"
    states = {}
    for leakage in group.get_groups("leakage_power"):
        when = " ".join(text(leakage["when"]).split())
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
                energy, when = read_energy(power, known, f"{here} internal_power")
                add_energy(pin, energy, when, f"{here} internal_power")
            read_checks(pin, pin_group, known, here)
        else:
            read_output(pin, pin_group, known, here)
        pins[pin_name] = pin
    if not pins:
        raise ViewError(f"{where}: no pins")
    cell = LibertyCell(name, number(group, "area", where), number(group, "cell_leakage_power", where), states, pins)
    inputs = {pin.name for pin in pins.values() if pin.direction == "input"}
    for pin in cell.outputs:
        unknown = [related for related in pin.arcs if related not in inputs]
        if unknown:
            raise ViewError(f"{where}: arcs into {pin.name} from {unknown}, which are not input pins")

    # CONDITIONS AND CHECKS
    whens = [("leakage_power", when) for when in states]
    for pin in pins.values():
        whens += [(f"pin {pin.name} internal_power", when) for when in pin.when.values()]
        for related, arc in pin.arcs.items():
            whens += [(f"pin {pin.name} internal_power from {related}", when) for when in arc.when.values()]
        for check in pin.checks:
            if check.clock not in inputs or check.clock == pin.name:
                raise ViewError(f"{where} pin {pin.name}: {check.kind} to {check.clock}, which is not another "
                                "input pin")
    for what, when in whens:
        if when:
            unknown = sorted(condition(when, f"{where} {what}")[0] - inputs)
            if unknown:
                raise ViewError(f"{where} {what}: when '{when}' names {', '.join(unknown)}, which is not an "
                                "input pin")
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


def limit_text(value):
    """A limit exactly as the Liberty gives it, so that it stays inside its table."""
    return repr(float(value) + 0.0)


def timing_checks(cell):
    lines = []
    for pin in cell.pins.values():
        for check in pin.checks:
            # IEEE 1364 takes a negative limit only in $setuphold or $recrem, each of which needs a partner
            # limit on the same data edge that the Liberty does not give, so such a check is left out
            limit = max(check.values)
            if limit < 0:
                continue
            data = f"{'pos' if check.edge == 'rise' else 'neg'}edge {pin.name}"
            clock = f"{'pos' if check.kind.endswith('rising') else 'neg'}edge {check.clock}"
            if check.kind.startswith("setup"):
                lines.append(f"    $setup({data}, {clock}, {limit_text(limit)});")
            else:
                lines.append(f"    $hold({clock}, {data}, {limit_text(limit)});")
    return lines


def specify(cell):
    lines = []
    for pin in cell.outputs:
        for arc in pin.arcs.values():
            where = f"{cell.name} {arc.pin} to {pin.name}"
            values = [delay(arc.tables[f"cell_{edge}"].reference(), where) for edge in arc.edges]
            # a lone table gives one delay for both edges of Y
            figures = f"({values[0]}, {values[1]})" if len(values) == 2 else values[0]
            lines.append(f"    ({arc.pin} {ARROWS[arc.sense]} {pin.name}) = {figures};")
    lines += timing_checks(cell)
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
import struct
import sys
import zlib
import klayout.db as db
import klayout.lay as lay

gds, png, name, layers, scale, label = sys.argv[1:7]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "2")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", label)
view.load_layout(gds, 0)
layout = view.cellview(0).layout()
cell = layout.cell(name)
if cell is None:
    sys.exit(f"{gds}: no cell {name}")
view.select_cell(cell.cell_index(), 0)
if layers:
    view.load_layer_props(layers)


# A live shape iterator keeps the view from drawing, so it is held only inside this function
def has_texts(index):
    shapes = cell.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.STexts
    return not shapes.at_end()


labelled = {(layout.get_info(index).layer, layout.get_info(index).datatype)
            for index in layout.layer_indexes() if has_texts(index)}

# Layers are drawn in the order of the list, so the text layers move to its end to keep every label on top
moved = []
while True:
    node = view.begin_layers()
    while not node.at_end() and (node.current().has_children() or
                                 (node.current().source_layer, node.current().source_datatype) not in labelled):
        node.next()
    if node.at_end():
        break
    moved.append(node.current().dup())
    view.delete_layer(node)
for properties in moved:
    view.insert_layer(view.end_layers(), properties)

view.max_hier()
box = cell.dbbox()
if box.empty():
    sys.exit(f"{gds}: cell {name} is empty")
box = box.enlarged(0.05 * max(box.width(), box.height()))
width, height = max(1, round(box.width() * float(scale))), max(1, round(box.height() * float(scale)))
pixels = view.get_pixels_with_options(width, height, 0, 0, 0, box)

# A layout picture has a few flat colours, so an indexed PNG holds it in far fewer bytes than RGB
raw = pixels.to_bytes()[8:]
colours, rows = {}, []
for y in range(height):
    row = bytearray(1)
    for x in range(4 * y * width, 4 * (y + 1) * width, 4):
        row.append(colours.setdefault(raw[x:x + 4], len(colours)) if len(colours) < 257 else 0)
    rows.append(bytes(row))
if len(colours) > 256:
    pixels.write_png(png)
else:
    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))
    palette = b"".join(bytes((value[2], value[1], value[0])) for value in colours)
    with open(png, "wb") as out:
        out.write(b"\\x89PNG\\r\\n\\x1a\\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0))
                  + chunk(b"PLTE", palette) + chunk(b"IDAT", zlib.compress(b"".join(rows), 9)) + chunk(b"IEND", b""))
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
                           str(PICTURE_SCALE), str(LABEL_SIZE)],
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


def sum_figure(terms, digits=3):
    """A sum to the last digit of its largest term, because the terms can cancel."""
    largest = max(abs(term) for term in terms)
    if largest == 0:
        return "0"
    return f"{sum(terms):.{max(0, digits - 1 - math.floor(math.log10(largest)))}f}"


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
        if sorted(check.key for check in twin.checks) != sorted(check.key for check in pin.checks):
            raise ViewError(f"{typical.name}: pin {name} has other constraints at another corner")
        if twin.when != pin.when or any(twin.arcs[related].when != arc.when for related, arc in pin.arcs.items()):
            raise ViewError(f"{typical.name}: pin {name} has other energies or conditions at another corner")


def edge_of(sense, edge):
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return {"rise": "fall", "fall": "rise"}[edge]
    return "any edge"


def biased(cell, logic):
    return any(pin.direction == "input" and pin_use(cell, pin, logic).startswith("keeper")
               for pin in cell.pins.values())


def schematic_of(config, name):
    entries = {entry["name"]: entry for entry in (config or {}).get("cell", [])}
    entry = {**(config or {}).get("library", {}), **entries.get(name, {})}
    return Path(entry.get("schematic", "cells/{cell}.cdl").format(cell=name))


def footless_cell(config, name, logic):
    """Read from the schematic of the configuration, as the characteriser reads it."""
    schematic = schematic_of(config, name)
    try:
        return schematic_footless(schematic, name, *logic)
    except SetupError as error:
        raise ViewError(f"{schematic}: {error}") from None


def keepers_of(config, name, logic):
    """Gates of the conditional keepers, read from the schematic of the configuration as the characteriser
    reads them."""
    schematic = schematic_of(config, name)
    try:
        return conditional_keepers(schematic, name, logic[0])
    except SetupError as error:
        raise ViewError(f"{schematic}: {error}") from None


def table_rows(path, header):
    """Rows of a small CSV after its header, every row as long as the header; '#' lines are comments."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ViewError(f"{path}: {error.strerror}") from None
    rows = [[item.strip() for item in row] for row in csv.reader(lines)]
    if not rows or rows[0] != header:
        raise ViewError(f"{path}: the header is not {','.join(header)}")
    for row in rows[1:]:
        if len(row) != len(header):
            raise ViewError(f"{path}: row '{','.join(row)}' has {len(row)} fields, {len(header)} expected")
    return rows[1:]


def late_input_path(library):
    return library.path.with_name(f"{library.path.stem}.late_input.csv")


def late_input(library, name):
    """(pin, Y's highest in V, delay in ns or None) of one input rising once a gate's keepers are on."""
    path = late_input_path(library)
    found = {}
    for row in table_rows(path, LATE_INPUT_HEADER):
        cell, pin, highest, delay = row
        if cell in found:
            raise ViewError(f"{path}: two rows of {cell}")
        highest = numbers(highest, f"{path} {cell} y_highest_v")
        delay = numbers(delay, f"{path} {cell} delay_ns") if delay else None
        if len(highest) != 1 or (delay is not None and len(delay) != 1):
            raise ViewError(f"{path}: {cell} holds more than one number in a field")
        found[cell] = (pin, highest[0], None if delay is None else delay[0])
    if name not in found:
        raise ViewError(f"{path}: no row of {name}")
    return found[name]


def kind_of(cell, logic, footless, keepers=()):
    gate = f"OR{len(logic[1])}"
    if keepers:
        return f"a conditional-keeper domino {gate} gate"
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


def inputs_high_path(library):
    return library.path.with_name(f"{library.path.stem}.inputs_high.csv")


def inputs_high(library, name):
    """VDD current (uA) of a gate with one or every input high through precharge."""
    path = inputs_high_path(library)
    currents = {}
    for row in table_rows(path, INPUTS_HIGH_HEADER):
        cell, count, value = row
        if count not in INPUTS_HIGH:
            raise ViewError(f"{path}: inputs_high '{count}' of {cell}, not {' or '.join(INPUTS_HIGH)}")
        if (cell, count) in currents:
            raise ViewError(f"{path}: two rows {cell},{count}")
        found = numbers(value, f"{path} {cell},{count}")
        if len(found) != 1:
            raise ViewError(f"{path}: {cell},{count} holds {len(found)} numbers, one expected")
        currents[(cell, count)] = found[0]
    missing = [count for count in INPUTS_HIGH if (name, count) not in currents]
    if missing:
        raise ViewError(f"{path}: no row {name},{missing[0]}")
    return {count: currents[(name, count)] for count in INPUTS_HIGH}


def cold_evaluation(path, name, corner, vdd):
    """ps from the slowest input's rise to Y of an ECCD gate at one corner's process and supply and at 25 C."""
    row_name = "eval_" + name.removeprefix("sudyn_").removesuffix("_1")
    found = []
    for row in table_rows(path, EVALUATION_HEADER):
        row_of, where, value, unit, netlist = row
        if row_of != row_name:
            continue
        words = where.split()
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not words or set(settings) != {"temp", "vdd"} or len(settings) != len(words) - 1:
            raise ViewError(f"{path}: {row_name} at '{where}' is not 'CORNER temp=T vdd=V'")
        if unit != "ps" or netlist != "layout":
            raise ViewError(f"{path}: {row_name} at '{where}' is in {unit} on the {netlist} netlist, not ps on the layout")
        point = numbers(settings["temp"], f"{path} {row_name}") + numbers(settings["vdd"], f"{path} {row_name}")
        if (words[0] == corner and math.isclose(point[0], COLD, abs_tol=1e-6)
                and math.isclose(point[1], vdd, abs_tol=1e-6)):
            found += numbers(value, f"{path} {row_name} at {where}")
    if len(found) != 1:
        raise ViewError(f"{path}: {len(found)} values of {row_name} at {corner}, {COLD:g} C and {vdd:g} V, one expected")
    return found[0]


def cold_section(libraries, corners, name, evaluation):
    """One sentence where the gate is slower at 25 C than its slow corner's Liberty, else nothing."""
    slow = [(lib, cell) for lib, (label, cell) in zip(libraries, corners) if lib.temperature > COLD]
    lines = []
    for library, cell in slow:
        cold = cold_evaluation(evaluation, name, library.corner, library.voltage)
        delays = [arc.tables["cell_rise"].reference() * 1000 for pin in cell.outputs for related, arc in pin.arcs.items()
                  if related != domino(cell)[0] and "cell_rise" in arc.tables]
        if not delays:
            raise ViewError(f"{name}: no input-rise arc in {library.path}")
        if cold > max(delays):
            lines += [f"At the process and supply of ``{library.corner}`` but {COLD:g} C, the slowest input takes "
                      f"{cold:.0f} ps to Y on the extracted netlist (``{EVALUATION_BENCH}``, ``{shown(evaluation)}``), "
                      f"more than the {max(delays):.0f} ps of the {library.label} column, so that Liberty is "
                      "optimistic for this gate below its temperature.", ""]
    return lines


def sources(libraries, gds, tables, currents=(), late=()):
    point = (f", read at an input transition of {REFERENCE_SLEW:g} ns and a load of "
             f"{figure(REFERENCE_LOAD * 1000)} fF" if tables else "")
    if currents:
        point += (", and the currents with inputs high through precharge from "
                  f"{' and '.join(f'``{shown(path)}``' for path in currents)}")
    if late:
        point += (", and the input that rises once the large keeper is on from "
                  f"{' and '.join(f'``{shown(path)}``' for path in late)}")
    lines = [f"The figures come from {' and '.join(f'``{shown(lib.path)}``' for lib in libraries)}{point}. "
             f"The picture is drawn from ``{shown(gds)}``.", ""]
    rows = [[lib.label, f"``{lib.corner}``", f"{lib.voltage:g}", f"{lib.temperature:g}", f"``{lib.name}``"]
            for lib in libraries]
    lines += list_table(["Column", "Corner", "VDD (V)", "Temperature (C)", "Library"], rows)
    volts = sorted(lib.voltage for lib in libraries)
    degrees = sorted(lib.temperature for lib in libraries)
    return lines + [f"Every cell is designed for VDD from {volts[0]:g} to {volts[-1]:g} V and from {degrees[0]:g} to "
                    f"{degrees[-1]:g} C, the span of the {COUNTS.get(len(libraries), len(libraries))} corners.", ""]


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


def timing_section(libraries, corners):
    typical = corners[0][1]
    thresholds = libraries[0].thresholds
    header = ["Arc"]
    for quantity in ("Delay", "Transition"):
        header += [f"{quantity} {label} (ps)" for label, _ in corners]
    rows = []
    for pin in typical.outputs:
        for related, arc in pin.arcs.items():
            for edge in arc.edges:
                row = [f"{related} {edge_of(arc.sense, edge)} to {pin.name} {edge}"]
                for name in (f"cell_{edge}", TRANSITIONS[edge]):
                    for _, cell in corners:
                        table = cell.pins[pin.name].arcs[related].tables.get(name)
                        row.append("" if table is None else figure(table.reference() * 1000))
                rows.append(row)
    lines = title("Timing", "-")
    lines += [f"Delays run from {thresholds['input_threshold_pct']:g} % of the input to "
              f"{thresholds['output_threshold_pct']:g} % of the output, and transitions from "
              f"{thresholds['slew_lower_threshold_pct']:g} % to {thresholds['slew_upper_threshold_pct']:g} %.", ""]
    return lines + list_table(header, rows)


def pin_list(pins, inputs):
    start = inputs.index(pins[0]) if pins[0] in inputs else -1
    if len(pins) > 2 and start >= 0 and inputs[start:start + len(pins)] == pins:
        return f"{pins[0]}..{pins[-1]}"
    return " and ".join(pins) if len(pins) == 2 else ", ".join(pins)


def check_words(pins, check, inputs):
    verb = check.edge if len(pins) > 1 else f"{check.edge}s"
    bound = "at the latest, before" if check.kind.startswith("setup") else "at the earliest, after"
    clock_edge = "rises" if check.kind.endswith("rising") else "falls"
    return f"{pin_list(pins, inputs)} {verb}, {bound} {check.clock} {clock_edge}"


def constraints_section(corners, logic, footless, keepers=()):
    clock, inputs = logic
    typical = corners[0][1]
    needed = [("setup_rising", "fall")] + ([("setup_falling", "fall"), ("hold_rising", "rise")] if footless else [])
    needed += [("setup_rising", "rise")] if keepers else []
    for pin in inputs:
        found = {(check.kind, check.edge) for check in typical.pins[pin].checks if check.clock == clock}
        missing = [f"{kind} {edge}_constraint" for kind, edge in needed if (kind, edge) not in found]
        if missing:
            raise ViewError(f"{typical.name}: {pin} has no {missing[0]} to {clock}")

    rows = []
    keys = list(dict.fromkeys(check.key for pin in typical.pins.values() for check in pin.checks))
    for key in keys:
        groups = {}  # tables at every corner: pins
        for pin in typical.pins.values():
            checks = [next((check for check in cell.pins[pin.name].checks if check.key == key), None)
                      for _, cell in corners]
            if checks[0] is not None:
                tables = tuple((tuple(c.data_slews), tuple(c.clock_slews), tuple(c.values)) for c in checks)
                groups.setdefault(tables, []).append((pin.name, checks))
        for members in groups.values():
            pins, checks = [name for name, _ in members], members[0][1]
            for k, (data, clock_slew) in enumerate(checks[0].extremes()):
                rows.append([check_words(pins, checks[0], inputs) if k == 0 else "", f"{data:g}", f"{clock_slew:g}"]
                            + [figure(check.at(data, clock_slew) * 1000) for check in checks])

    header = ["Check", "Input transition (ns)", f"{clock} transition (ns)"] + [f"{label} (ps)" for label, _ in corners]
    lines = title("Constraints", "-")
    lines += [f"Every OR input must keep the constraints below against {clock}. The figures are read at the ends of "
              "each table, and a negative figure lets the input move that long past the edge of "
              f"{clock}, after it for a setup time and before it for a hold time.", ""]
    return lines + list_table(header, rows)


def energy_of(cell, pin, related, edge):
    owner = cell.pins[pin] if related is None else cell.pins[pin].arcs[related]
    return owner.energy.get(edge), owner.when.get(edge, "")


def cycle_energies(cell, logic, voltage):
    """Energies (pJ) of an idle and of an evaluating cycle at the reference point, and the input it takes."""
    clock, inputs = logic
    output = cell.outputs[0]
    pins = [clock, *inputs]

    def need(pin, related, edge, rule, words):
        what = f"{edge}_power of {pin}" if related is None else f"{edge}_power from {related} to {pin}"
        if related is not None and related not in cell.pins[pin].arcs:
            raise ViewError(f"{cell.name}: no arc from {related} to {pin}, so a cycle cannot be summed")
        table, when = energy_of(cell, pin, related, edge)
        if table is None:
            raise ViewError(f"{cell.name}: no {what}, so a cycle cannot be summed")
        states = states_of(when, pins, f"{cell.name} {what}")
        if not states or not all(rule(state) for state in states):
            raise ViewError(f"{cell.name}: the {what} holds for '{when or 'every state'}', not only with {words}")
        return table.reference()

    idle_rule = lambda state: not any(state[pin] for pin in inputs)
    clock_rise = need(clock, None, "rise", idle_rule, "every input low")
    clock_fall = need(clock, None, "fall", idle_rule, "every input low")
    falling = need(output.name, clock, "fall", lambda state: any(state[pin] for pin in inputs), "an input high")
    rises = {pin: need(output.name, pin, "rise", lambda state, pin=pin: not any(state[other] for other in inputs
                                                                                  if other != pin),
                       "every other input low") for pin in inputs}
    worst = max(rises, key=rises.get)
    return [clock_rise, clock_fall], [clock_rise, rises[worst], falling, REFERENCE_LOAD * voltage ** 2], worst


def energy_section(libraries, corners, logic):
    clock, inputs = logic
    typical = corners[0][1]
    output = typical.outputs[0]
    events = [(f"{clock} {edge}", clock, None, edge) for edge in ("rise", "fall") if edge in typical.pins[clock].energy]
    events += [(f"{related} {edge_of(arc.sense, edge)} to {output.name} {edge}", output.name, related, edge)
               for related, arc in output.arcs.items() for edge in ("rise", "fall") if edge in arc.energy]
    events += [(f"{pin.name} {edge}", pin.name, None, edge) for pin in typical.pins.values() if pin.name != clock
               for edge in ("rise", "fall") if edge in pin.energy]
    rows = []
    for words, pin, related, edge in events:
        when = energy_of(typical, pin, related, edge)[1]
        row = [words, f"``{when}``" if when else "every state"]
        for _, cell in corners:
            table = energy_of(cell, pin, related, edge)[0]
            row.append("" if table is None else figure(table.reference() * 1000))
        rows.append(row)
    lines = title("Energy", "-")
    lines += ["Every energy is drawn from VDD from the start of the switching edge to the end of the run, less the "
              "leakage of the state that the run ends in. The energy of a rising output also leaves out the "
              "C·VDD² of its load. Each figure holds in the state that its condition (``when``) names, and the "
              f"pin energies are read at {REFERENCE_SLEW:g} ns.", ""]
    lines += list_table(["Edge", "Condition"] + [f"{label} (fJ)" for label, _ in corners], rows)

    sums = [cycle_energies(cell, logic, lib.voltage) for lib, (_, cell) in zip(libraries, corners)]
    rows = [[f"evaluating ({clock} rise, input rise, {clock} fall with {output.name} high)"]
            + [sum_figure([term * 1000 for term in evaluating]) for _, evaluating, _ in sums],
            [f"idle ({clock} rise and fall, every input low)"]
            + [sum_figure([term * 1000 for term in idle]) for idle, _, _ in sums]]
    chosen = " and ".join(f"{worst} at {label}" for (_, _, worst), (label, _) in zip(sums, corners))
    if len({worst for _, _, worst in sums}) == 1:
        chosen = sums[0][2]
    lines += list_table(["Cycle"] + [f"{label} (fJ)" for label, _ in corners], rows)
    lines += [f"An evaluating cycle takes the input of the largest energy ({chosen}) and includes the C·VDD² of "
              f"a {figure(REFERENCE_LOAD * 1000)} fF load. The leakage over the time spent in each state comes on top.",
              ""]
    return lines


def legal_states(cell, logic):
    """The leakage states by kind (precharge, low, high), each with its inputs high and its value."""
    clock, inputs = logic
    where = f"{cell.name} leakage_power"
    found = {}
    for when, value in cell.states.items():
        states = states_of(when, [clock, *inputs], where)
        if len(states) != 1:
            raise ViewError(f"{where}: '{when or 'every state'}' is not one state of {', '.join([clock, *inputs])}")
        high = tuple(pin for pin in inputs if states[0][pin])
        if high and not states[0][clock]:
            raise ViewError(f"{where}: '{when}' holds {' and '.join(high)} high while {clock} is low, "
                            "which the input rule forbids")
        kind = "high" if high else "low" if states[0][clock] else "precharge"
        if kind in found:
            raise ViewError(f"{where}: two states of the kind '{kind}'")
        found[kind] = (high, value)
    missing = [kind for kind in LEAKAGE_KINDS if kind not in found]
    if missing:
        raise ViewError(f"{where}: no state of the kind '{missing[0]}'")
    return found


def leakage_section(corners, logic=None):
    header = ["State"] + [f"{label} (nW)" for label, _ in corners]
    if logic is None:
        rows = [["drawn from VDD"] + [figure(cell.leakage / 1000) for _, cell in corners]]
        return title("Supply power", "-") + list_table(header, rows)

    clock, _ = logic
    found = [legal_states(cell, logic) for _, cell in corners]
    highs = [" and ".join(states["high"][0]) + " high" for states in found]
    held = highs[0] if len(set(highs)) == 1 else \
        ", ".join(f"{high} ({label})" for high, (label, _) in zip(highs, corners))
    words = {"precharge": f"precharge, {clock} low and every input low",
             "low": f"evaluation, {clock} high and every input low",
             "high": f"evaluation, {held}"}
    levels = {"precharge": "low", "low": "low", "high": "high"}
    output = corners[0][1].outputs[0].name
    rows = [[words[kind], levels[kind]] + [figure(states[kind][1] / 1000) for states in found]
            for kind in LEAKAGE_KINDS]
    rows.append(["whole cell (``cell_leakage_power``)", ""] + [figure(cell.leakage / 1000) for _, cell in corners])
    lines = title("Leakage", "-")
    lines += ["The states are the three that the input rule allows. The characteriser holds the output high "
              "through the slowest single input of each corner.", ""]
    return lines + list_table([header[0], output] + header[1:], rows)


def rules_section(cell, logic, footless, currents, late=()):
    clock, inputs = logic
    lines = title("Input rules", "-")
    lines += [f"- Every input must be low whenever {clock} is low.",
              f"- While {clock} is high an input stays low or rises once.",
              f"- An input falls only at the end of evaluation, at the latest together with {clock}."]
    if late:
        lines.append(f"- An input rises early enough to pull the dynamic node down before the large keeper turns "
                     f"on: the setup of its rise to {clock} rising under Constraints, a negative figure, gives "
                     f"how long after {clock} it may rise, and its delay under Timing is taken at that latest "
                     "arrival.")
    for pin in cell.pins.values():
        if pin.direction == "input" and pin.name != clock and pin.name not in inputs:
            lines.append(f"- {pin.name} must come from the ``sudyn_eccd_ref`` of the block, on the same supply.")
    lines += ["", "The constraints under Figures give how far each edge may move against "
              f"{clock}." + (" The gate has no foot, so these rules must hold." if footless else ""), ""]
    if late:
        pin = late[0][1][0]
        if all(delay is not None for _, (_, _, delay) in late):
            delays = " and ".join(f"{figure(delay * 1000)} ps ({label})" for label, (_, _, delay) in late)
            lines += [f"One input that rises once the large keeper is on still switches {cell.outputs[0].name}, more "
                      f"slowly: {pin} rising {LATE_WORDS} has a delay of {delays}.", ""]
        else:
            highest = " and ".join(f"{figure(top)} V ({label})" for label, (_, top, _) in late)
            lines += [f"One input that rises once the large keeper is on does not switch {cell.outputs[0].name}: "
                      f"with {pin} rising {LATE_WORDS} {cell.outputs[0].name} reaches only {highest}.", ""]
    if currents:
        fixture = ", less the reference's own current" if biased(cell, logic) else ""
        lines += [f"An input that stays high through precharge is tolerated. The gate then draws the current below "
                  f"from VDD for as long as {clock} is low{fixture}.", ""]
        header = ["Inputs high through precharge"] + [f"{label} (uA)" for label, _ in currents]
        rows = [[f"{count} input"] + [figure(values[count]) for _, values in currents] for count in INPUTS_HIGH]
        lines += list_table(header, rows)
    return lines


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


def datasheet(name, libraries, model, gds, picture_name, config=None, benches=None, evaluation=None):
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
    footless = bool(logic) and footless_cell(config, name, logic)
    corners = [(lib.label, cell) for lib, cell in zip(libraries, cells)]
    if len({label for label, _ in corners}) != len(corners):
        raise ViewError(f"two Liberty files of the corner {corners[0][0]}")
    footed = bool(logic) and not footless
    keepers = keepers_of(config, name, logic) if logic else ()
    currents = [(label, inputs_high(lib, name)) for lib, (label, _) in zip(libraries, corners)] if footed else []
    late = [(label, late_input(lib, name)) for lib, (label, _) in zip(libraries, corners)] if keepers else []
    tables = [inputs_high_path(lib) for lib in libraries] if footed else []
    late_tables = [late_input_path(lib) for lib in libraries] if keepers else []
    inputs = ([shown(lib.path) for lib in libraries] + [shown(path) for path in tables + late_tables]
              + [shown(gds)])
    lines = [f".. Generated by {COMMAND} from {', '.join(inputs[:-1])} and {inputs[-1]}; do not edit.", ""]
    lines += title(name, "=")

    # DESIGN
    if logic:
        clock, _ = logic
        output = typical.outputs[0]
        lines += [f"``{name}`` is {kind_of(typical, logic, footless, keepers)} of {typical.area:.2f} um2. Its output follows "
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
        lines += rules_section(typical, logic, footless, currents, late)

    # FIGURES
    lines += title("Figures", "-") + sources(libraries, gds, bool(logic), tables, late_tables)
    if footed:
        if evaluation is None:
            raise ViewError(f"{name}: no evaluation values over the supply and temperature range are given")
        lines += cold_section(libraries, corners, name, evaluation)
    if logic:
        lines += timing_section(libraries, corners)
        lines += constraints_section(corners, logic, footless, keepers)
        lines += energy_section(libraries, corners, logic)
    lines += leakage_section(corners, logic)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


# COMMAND LINE

def libraries_of(config, folder, library="sudyn"):
    """Liberty of every corner of the configuration, LIBRARY_CORNER.lib, the typical one first."""
    corners = corners_of(config)
    typical = [corner for corner in corners if corner.process == "tt"]
    if len(typical) != 1:
        raise ViewError(f"{len(typical)} typical (tt) corners in the configuration, one expected")
    ordered = typical + [corner for corner in corners if corner is not typical[0]]
    libraries = []
    for corner in ordered:
        read = read_library(Path(folder) / f"{library}_{corner.name}.lib")
        if read.corner != corner.name or not math.isclose(read.voltage, corner.vdd, abs_tol=1e-6):
            raise ViewError(f"{read.path}: corner {read.corner} at {read.voltage:g} V, "
                            f"not {corner.name} at {corner.vdd:g} V")
        libraries.append(read)
    return libraries


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="Verilog views with specify blocks, and datasheets, from the Liberty")
    parser.add_argument("--config", default="signoff/central.toml", help="configuration naming the corners and benches")
    parser.add_argument("--lib", default="lib", help="folder of the Liberty files, LIBRARY_CORNER.lib")
    parser.add_argument("--library", default="sudyn", help="library whose Liberty files are read")
    parser.add_argument("--cell", action="append", help="cell name (default: every cell of the typical Liberty)")
    parser.add_argument("--models", default="cells")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--benches", default="doc/benches.rst")
    parser.add_argument("--evaluation", default="benches/eccd_eval.csv",
                        help="values of the ECCD evaluation rows, as signoff sim writes them")
    parser.add_argument("--layers", default=str(KIT_LAYERS), help="KLayout layer properties of the pictures")
    parser.add_argument("--verilog", default="verilog")
    parser.add_argument("--datasheets", default="doc/datasheets")
    args = parser.parse_args(argv)
    try:
        config = load_toml(args.config)
        libraries = libraries_of(config, args.lib, args.library)
        names = args.cell or list(libraries[0].cells)
        views, sheets = {}, {}
        for name in names:
            model = Path(args.models) / f"{name}.v"
            module, views[name] = verilog_view(libraries[0], model)
            if module != name:
                raise ViewError(f"{model}: module {module}, not {name}")
            sheets[name] = datasheet(name, libraries, model, Path(args.gds) / f"{name}.gds", f"{name}.png",
                                     config, args.benches, args.evaluation)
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
