import re


class VerilogError(ValueError):
    pass


DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def read_ports(path, module=None):
    """Port order and directions of a module, with its power pins."""
    text = open(path, encoding="utf-8").read()
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"^\s*`(ifdef|ifndef|else|endif|timescale|celldefine|endcelldefine)\b[^\n]*", "", text, flags=re.M)
    modules = list(re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S))
    if not modules:
        raise VerilogError(f"{path}: no module")
    if module is not None:
        modules = [m for m in modules if m.group(1) == module]
        if not modules:
            raise VerilogError(f"{path}: no module {module}")
    match = modules[0]
    ports = [p.strip() for p in match.group(2).split(",") if p.strip()]
    for port in ports:
        if not re.fullmatch(r"[A-Za-z_]\w*", port):
            raise VerilogError(f"{path}: cannot read port '{port}' of {match.group(1)}")
    directions = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", match.group(3)):
        for name in names.replace("wire", "").replace("reg", "").split(","):
            directions[name.strip()] = DIRECTIONS[kind]
    missing = [p for p in ports if p not in directions]
    if missing:
        raise VerilogError(f"{path}: ports without a direction in {match.group(1)}: {missing}")
    return match.group(1), ports, directions
