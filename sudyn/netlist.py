import re
from dataclasses import dataclass, replace

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PARAMETERS = ("w", "l", "ng", "m")
IGNORED = ("ad", "as", "pd", "ps", "nrd", "nrs")

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float  # um, all fingers
    l: float  # um
    ng: int
    line: int


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple[str, ...]
    line: int


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    instances: list[Instance]
    file: str
    line: int

    def nets(self):
        nets = set(self.ports)
        for device in self.devices:
            nets.update((device.drain, device.gate, device.source, device.bulk))
        for instance in self.instances:
            nets.update(instance.nets)
        return nets


class Netlist(dict):
    def __init__(self, file):
        super().__init__()
        self.file = file
        self.globals = []
        self.includes = []
        self.skipped = {}  # name -> reason


def parse_number(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(f"bad number {text}")
    return float(match[1]) * SCALES[(match[2] or "").lower()]


def _find(subckts, name):
    if name in subckts:
        return subckts[name]
    key = name.casefold()
    for subckt in subckts.values():
        if subckt.name.casefold() == key:
            return subckt
    return None


# STATEMENTS

def _statements(file, text):
    start, parts = 0, []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not parts:
                raise NetlistError(f"{file}:{number}: continuation line with no statement to continue")
            parts.append(line[1:])
            continue
        if parts:
            yield start, " ".join(parts)
        start, parts = number, [line]
    if parts:
        yield start, " ".join(parts)


def _decode(file, data):
    try:
        return data.decode("utf-8-sig")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise NetlistError(f"{file}:{line}: not UTF-8 text") from None


# READER

@dataclass
class _Call:
    owner: Subckt
    name: str
    nets: tuple[str, ...]
    cell: str
    parameters: bool
    line: int


class _Reader:
    def __init__(self, file, skip_unsupported):
        self.file = file
        self.skip_unsupported = skip_unsupported
        self.netlist = Netlist(file)
        self.defined = {}  # casefolded name -> Subckt
        self.calls = []
        self.unsupported = {}  # casefolded name -> reason
        self.current = None
        self.names = {}
        self.spellings = {}
        self.end = None

    def error(self, line, message):
        return NetlistError(f"{self.file}:{line}: {message}")

    def statement(self, line, text):
        if "$" in text or ";" in text:
            raise self.error(line, "'$' and ';' comments are not accepted, use a '*' line")
        tokens = re.sub(r"\s*=\s*", "=", text).split()
        head = tokens[0]
        letter = head[0].lower()

        if self.end is not None:
            raise self.error(line, f"{head} follows .END on line {self.end}")
        if letter == ".":
            self.control(line, head.lower(), tokens)
        elif self.current is None:
            raise self.error(line, f"{head} is outside any .SUBCKT")
        elif letter == "m":
            self.transistor(line, tokens)
        elif letter == "x":
            self.call(line, tokens)
        else:
            self.reject(self.current, line, f"unknown device {head}, only sg13_lv_nmos and sg13_lv_pmos are accepted")

    def control(self, line, keyword, tokens):
        current = self.current
        if keyword == ".subckt" and current is None:
            self.open(line, tokens)
        elif keyword == ".ends":
            if current is None:
                raise self.error(line, ".ENDS without .SUBCKT")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].casefold() != current.name.casefold()):
                raise self.error(line, f"{' '.join(tokens)} does not close .SUBCKT {current.name}")
            self.current = None
        elif current is not None:
            raise self.error(line, f"{tokens[0]} is not accepted inside .SUBCKT {current.name}")
        elif keyword == ".global":
            if len(tokens) < 2:
                raise self.error(line, ".GLOBAL names no net")
            self.netlist.globals.extend(tokens[1:])
        elif keyword in (".include", ".inc"):
            if len(tokens) != 2:
                raise self.error(line, f"{tokens[0]} needs exactly one file name")
            self.netlist.includes.append(tokens[1].strip("\"'"))
        elif keyword == ".end" and len(tokens) == 1:
            self.end = line
        else:
            raise self.error(line, f"{tokens[0]} is not accepted")

    def open(self, line, tokens):
        if len(tokens) < 2 or "=" in tokens[1]:
            raise self.error(line, ".SUBCKT has no name")
        name, ports = tokens[1], tokens[2:]
        if any("=" in port for port in ports):
            raise self.error(line, f"parameters on .SUBCKT {name} are not accepted")
        first = self.defined.get(name.casefold())
        if first is not None:
            raise self.error(line, f"duplicate .SUBCKT {name}, first defined on line {first.line}")

        subckt = Subckt(name, list(ports), [], [], self.file, line)
        self.netlist[name] = subckt
        self.defined[name.casefold()] = subckt
        self.current = subckt
        self.names = {}
        self.spellings = {}

        seen = set()
        for port in ports:
            if port in seen:
                raise self.error(line, f"port {port} is listed twice")
            seen.add(port)
            self.net(line, port)

    def net(self, line, net):
        spelling = self.spellings.setdefault(net.casefold(), net)
        if spelling != net:
            raise self.error(line, f"net {net} differs from net {spelling} only in case")

    def register(self, line, name):
        first = self.names.setdefault(name.casefold(), line)
        if first != line:
            raise self.error(line, f"duplicate name {name}, first used on line {first}")

    def split(self, line, name, tokens):
        positional, parameters = [], {}
        for token in tokens:
            if "=" not in token:
                if parameters:
                    raise self.error(line, f"{name}: {token} follows the parameters")
                positional.append(token)
                continue
            key, _, value = token.partition("=")
            if not key or not value:
                raise self.error(line, f"{name}: garbled parameter {token}")
            if key.lower() in parameters:
                raise self.error(line, f"{name}: parameter {key} is given twice")
            parameters[key.lower()] = (key, value)
        return positional, parameters

    def reject(self, owner, line, message):
        if not self.skip_unsupported:
            raise self.error(line, message)
        self.unsupported.setdefault(owner.name.casefold(), f"{self.file}:{line}: {message}")

    def transistor(self, line, tokens):
        name = tokens[0]
        positional, parameters = self.split(line, name, tokens[1:])
        if len(positional) != 5:
            raise self.error(line, f"{name}: expected four nodes and a model, found {len(positional)} fields")
        if positional[4].lower() not in MODELS:
            self.reject(self.current, line, f"{name}: unknown device model {positional[4]}")
            return
        self.device(line, name, positional, parameters)

    def call(self, line, tokens):
        name = tokens[0]
        positional, parameters = self.split(line, name, tokens[1:])
        if not positional:
            raise self.error(line, f"{name}: no subcircuit or model")
        if positional[-1].lower() in MODELS:
            if len(positional) != 5:
                raise self.error(line, f"{name}: expected four nodes and a model, found {len(positional)} fields")
            self.device(line, name, positional, parameters)
            return

        # Whether a call with parameters names a foreign device or one of our own
        # subcircuits is only known once the whole file has been read.
        self.register(line, name)
        for net in positional[:-1]:
            self.net(line, net)
        call = _Call(self.current, name, tuple(positional[:-1]), positional[-1], bool(parameters), line)
        self.calls.append(call)

    def device(self, line, name, positional, parameters):
        values = {"m": 1.0}
        ng = 1
        for key, (written, value) in parameters.items():
            if key not in PARAMETERS and key not in IGNORED:
                raise self.error(line, f"{name}: unknown parameter {written}")
            if key == "ng":
                if not (value.isascii() and value.isdigit()) or int(value) < 1:
                    raise self.error(line, f"{name}: ng={value} is not a positive integer")
                ng = int(value)
                continue
            try:
                values[key] = parse_number(value)
            except ValueError:
                raise self.error(line, f"{name}: bad number {written}={value}") from None
            if key == "m" and values[key] != 1.0:
                raise self.error(line, f"{name}: m={value} is not accepted, only m=1")

        sizes = {}
        for key in ("w", "l"):
            if key not in values:
                raise self.error(line, f"{name}: {key} is missing")
            sizes[key] = round(values[key] * 1e6, 6)
            if sizes[key] <= 0:
                raise self.error(line, f"{name}: {key} must be positive")

        self.register(line, name)
        for net in positional[:4]:
            self.net(line, net)
        model = positional[4]
        drain, gate, source, bulk = positional[:4]
        device = Device(name, MODELS[model.lower()], model, drain, gate, source, bulk,
                        sizes["w"], sizes["l"], ng, line)
        self.current.devices.append(device)

    def finish(self):
        if self.current is not None:
            raise self.error(self.current.line, f".SUBCKT {self.current.name} has no .ENDS")

        # Foreign devices are marked before any call is checked, so that a call of a cell
        # left out is reported as such and not as an unknown subcircuit.
        for call in self.calls:
            if call.parameters and call.cell.casefold() not in self.defined:
                self.reject(call.owner, call.line, f"{call.name}: unknown device model {call.cell}")

        for call in self.calls:
            if call.owner.name.casefold() in self.unsupported:
                continue
            target = self.defined.get(call.cell.casefold())
            if call.parameters:
                raise self.error(call.line, f"{call.name}: parameters on an instance of {target.name} are not accepted")
            if target is None:
                raise self.error(call.line, f"{call.name}: unknown subcircuit {call.cell}")
            reason = self.unsupported.get(target.name.casefold())
            if reason is not None:
                raise self.error(call.line, f"{call.name}: {target.name} was left out ({reason})")
            if len(call.nets) != len(target.ports):
                raise self.error(call.line, f"{call.name}: {len(call.nets)} nets for the {len(target.ports)} ports of {target.name}")
            call.owner.instances.append(Instance(call.name, target.name, call.nets, call.line))

        for key, reason in self.unsupported.items():
            name = self.defined[key].name
            del self.netlist[name]
            self.netlist.skipped[name] = reason
        if not self.netlist:
            raise self.error(0, "no usable .SUBCKT")

        state = {}
        for subckt in self.netlist.values():
            self.visit(subckt, state)
        return self.netlist

    def visit(self, subckt, state):
        state[subckt.name] = "open"
        for instance in subckt.instances:
            seen = state.get(instance.cell)
            if seen == "open":
                raise self.error(instance.line, f"{instance.name}: {instance.cell} would contain itself")
            if seen is None:
                self.visit(self.netlist[instance.cell], state)
        state[subckt.name] = "done"


def read_netlist(path, *, skip_unsupported=False):
    file = str(path)
    with open(path, "rb") as stream:
        text = _decode(file, stream.read())
    reader = _Reader(file, skip_unsupported)
    for line, statement in _statements(file, text):
        reader.statement(line, statement)
    return reader.finish()


def read_cell(path, name=None, *, skip_unsupported=False):
    netlist = read_netlist(path, skip_unsupported=skip_unsupported)
    if name is not None:
        subckt = _find(netlist, name)
        if subckt is None:
            raise NetlistError(f"{netlist.file}:0: no .SUBCKT {name}")
        return subckt
    used = {instance.cell.casefold() for subckt in netlist.values() for instance in subckt.instances}
    tops = [subckt for subckt in netlist.values() if subckt.name.casefold() not in used]
    if len(tops) > 1:
        names = ", ".join(f"{subckt.name} (line {subckt.line})" for subckt in tops)
        raise NetlistError(f"{netlist.file}:0: {len(tops)} subcircuits could be the cell: {names}; "
                           f"name one of them (--cell NAME in the build command)")
    return tops[0]


# FLATTENING

def flatten(subckts, name):
    top = _find(subckts, name)
    if top is None:
        file = next((subckt.file for subckt in subckts.values()), "-")
        raise NetlistError(f"{file}:0: no .SUBCKT {name}")
    shared = {net.casefold() for net in getattr(subckts, "globals", ())}
    flat = Subckt(top.name, list(top.ports), [], [], top.file, top.line)

    # A prefixed inner name can equal a name written one level up (x1_n above, n inside x1).
    # Every flat name remembers where it came from, and two sources for one name are a fault.
    sources = {}

    def claim(kind, prefix, inner, line):
        if kind == "net" and inner.casefold() in shared:
            flat_name, source = inner, ("global", inner.casefold())
        else:
            flat_name, source = prefix + inner, (prefix, inner)
        first = sources.setdefault((kind, flat_name.casefold()), source)
        if first != source:
            raise NetlistError(f"{top.file}:{line}: flattening {top.name} gives two {kind}s named {flat_name}")
        return flat_name

    def expand(cell, prefix, outer, line, stack):
        def net(inner, here):
            if inner in outer:
                return outer[inner]
            return claim("net", prefix, inner, here)

        for device in cell.devices:
            here = line or device.line
            flat.devices.append(replace(
                device, name=claim("device", prefix, device.name, here),
                drain=net(device.drain, here), gate=net(device.gate, here),
                source=net(device.source, here), bulk=net(device.bulk, here)))

        for instance in cell.instances:
            child = _find(subckts, instance.cell)
            where = f"{cell.file}:{instance.line}: {instance.name}"
            if child is None:
                raise NetlistError(f"{where}: unknown subcircuit {instance.cell}")
            if len(instance.nets) != len(child.ports):
                raise NetlistError(f"{where}: {len(instance.nets)} nets for the {len(child.ports)} ports of {child.name}")
            if child.name in stack:
                raise NetlistError(f"{where}: {child.name} would contain itself")
            mapping = {port: net(outer_net, line or instance.line) for port, outer_net in zip(child.ports, instance.nets)}
            expand(child, f"{prefix}{instance.name}_", mapping, instance.line, stack | {child.name})

    ports = {port: claim("net", "", port, top.line) for port in top.ports}
    expand(top, "", ports, 0, {top.name})
    return flat
