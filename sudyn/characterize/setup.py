import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..netlist import NetlistError, read_cell
from ..verilog import read_ports


class SetupError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list  # logic inputs, clock first
    output: str
    clock: str
    function: str
    footless: bool
    bias: dict = field(default_factory=dict)
    fixture: str = ""
    area: float = 0.0
    keepers: tuple = ()  # gates of the conditional keepers, inner nets of the schematic

    @property
    def data(self):
        return [pin for pin in self.inputs if pin != self.clock]


def load_toml(path, root="."):
    """A signoff configuration with its includes (paths from the project's root), lists of tables joined."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SetupError(f"{path}: {error}") from None
    merged = {}
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_toml(Path(root) / include, root).items():
            join(merged, key, value)
    for key, value in data.items():
        join(merged, key, value)
    return merged


def join(merged, key, value):
    known = merged.get(key)
    if isinstance(value, list) and isinstance(known, list):
        merged[key] = known + value
    elif isinstance(value, dict) and isinstance(known, dict):
        merged[key] = {**known, **value}
    else:
        merged[key] = value


def corners_of(config):
    corners = {}
    for entry in config.get("corner", []):
        name = entry["name"]
        known = corners.get(name, {})
        corners[name] = {**known, **entry}
    out = []
    for name, entry in corners.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise SetupError(f"corner {name} lacks {', '.join(missing)}")
        if entry["process"] not in ("tt", "ss", "ff", "sf", "fs"):
            raise SetupError(f"corner {name}: unknown process {entry['process']}")
        out.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                          entry.get("res", "typ"), entry.get("cap", "typ")))
    return out


def lef_area(path):
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", Path(path).read_text(), re.M)
    if not match:
        raise SetupError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def assigned(path, output):
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    match = re.search(rf"\bassign\s+{output}\s*=\s*([^;]+);", text)
    if not match:
        raise SetupError(f"{path}: no assignment of {output}")
    return " ".join(match.group(1).split())


def footless(path, name, clock, data):
    """True where inputs alone can pull a node that a clock-gated pmos precharges down to VSS.

    Such a gate has no foot, and nothing cuts its pull-down from the dynamic node in precharge.
    """
    try:
        subckt = read_cell(path, name)
    except (OSError, NetlistError) as error:
        raise SetupError(f"{name}: {error}") from None
    nmos = [d for d in subckt.devices if d.kind == "nmos"]
    precharged = precharged_nodes(subckt, clock)
    if not precharged:
        raise SetupError(f"{name}: no pmos gated by {clock} precharges a node")
    reached, frontier = set(precharged), list(precharged)
    while frontier:
        net = frontier.pop()
        for device in nmos:
            if device.gate in data and net in (device.drain, device.source):
                other = device.source if device.drain == net else device.drain
                if other == "VSS":
                    return True
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
    return False


def precharged_nodes(subckt, clock):
    return {d.drain if d.source == "VDD" else d.source
            for d in subckt.devices if d.kind == "pmos" and d.gate == clock and "VDD" in (d.drain, d.source)}


def conditional_keepers(path, name, clock):
    """Gates of the conditional keepers: pmos devices from VDD to a precharged node whose gate is an inner
    net, so that logic inside the cell, not a port, turns them on (the delayed-clock keeper of a
    conditional-keeper gate). A feedback keeper's gate is the output, a port, and is not one."""
    try:
        subckt = read_cell(path, name)
    except (OSError, NetlistError) as error:
        raise SetupError(f"{name}: {error}") from None
    precharged = precharged_nodes(subckt, clock)
    return tuple(sorted({d.gate for d in subckt.devices
                         if d.kind == "pmos" and d.gate != clock and d.gate not in subckt.ports
                         and {d.drain, d.source} & {"VDD"} and {d.drain, d.source} & precharged}))


def cell_names(config):
    """Every cell of a configuration: those of [library] in their order, then each [[cell]] that adds one."""
    names = list(config.get("library", {}).get("cells", []))
    for entry in config.get("cell", []):
        if "name" not in entry:
            raise SetupError("a [[cell]] without a name")
        if entry["name"] not in names:
            names.append(entry["name"])
    return names


def cells_of(config, root="."):
    """The domino cells of a configuration that have logic, in its order."""
    root = Path(root)
    names = cell_names(config)
    library = config.get("library", {})
    entries = {entry["name"]: entry for entry in config.get("cell", [])}
    cells = []
    for name in names:
        entry = {**library, **entries.get(name, {})}
        if entry.get("bench"):
            continue
        verilog = root / entry.get("verilog", "cells/{cell}.v").format(cell=name)
        _, ports, directions = read_ports(verilog, name)
        if "ports" in entry:
            ports = entry["ports"].split()
        bias = dict(entry.get("bias", {}))
        supplies = {"VDD", "VSS"}
        outputs = [p for p in ports if directions.get(p) == "OUTPUT"]
        inputs = [p for p in ports if directions.get(p) == "INPUT" and p not in bias]
        precharge = entry.get("precharge", "")
        match = re.fullmatch(r"\s*!\s*(\w+)\s*", precharge)
        if not match or match.group(1) not in inputs:
            raise SetupError(f"{name}: precharge must be '!CLOCK' on an input, not '{precharge}'")
        if len(outputs) != 1:
            raise SetupError(f"{name}: one output expected, found {outputs}")
        clock = match.group(1)
        inputs = [clock] + [p for p in inputs if p != clock]
        unknown = [p for p in ports if p not in directions and p not in supplies]
        if unknown:
            raise SetupError(f"{name}: ports with no direction: {unknown}")
        lef = root / "lef" / f"{name}.lef"
        schematic = root / entry.get("schematic", "cells/{cell}.cdl").format(cell=name)
        cells.append(Cell(name, ports, inputs, outputs[0], clock, assigned(verilog, outputs[0]),
                          footless(schematic, name, clock, inputs[1:]), bias, entry.get("fixture", ""),
                          lef_area(lef), conditional_keepers(schematic, name, clock)))
    return cells
