import argparse
import json
import sys
from pathlib import Path

from .build import Builder
from .netlist import NetlistError, flatten, read_cell, read_netlist
from .place import PlacementError, fingers_of
from .verilog import VerilogError, read_ports
from .writers import write_gds, write_lef, write_site_lef


def cell_of(netlist, name):
    """The cell to build, flattened if it holds instances of other subcircuits."""
    subckt = read_cell(netlist, name)
    if subckt.instances:
        subckt = flatten(read_netlist(netlist), subckt.name)
    return subckt


def check_cell(netlist, subckt, verilog, module, ports):
    """Errors a designer meets first, each with the file and line it comes from."""
    lacking = {"netlist": [p for p in ports if p not in subckt.ports],
               "verilog": [p for p in subckt.ports if p not in ports]}
    if lacking["netlist"] or lacking["verilog"]:
        said = lambda names: names or "none"
        parts = [f"{netlist}:{subckt.line}: .SUBCKT {subckt.name} lacks {said(lacking['netlist'])}",
                 f"{verilog}: module {module} lacks {said(lacking['verilog'])}"]
        hint = ""
        if set(lacking["verilog"]) <= {"VDD", "VSS"} and not lacking["netlist"]:
            hint = " (a model states its power pins inside `ifdef USE_POWER_PINS, as cells/*.v do)"
        raise NetlistError("ports differ between the netlist and the Verilog model; " + "; ".join(parts) + hint)
    for device in subckt.devices:
        try:
            fingers_of(device, 10 ** 6)
        except PlacementError as error:
            raise NetlistError(f"{subckt.file}:{device.line}: {error}") from None


def build(args):
    netlist = Path(args.netlist)
    subckt = cell_of(netlist, args.cell)
    verilog = Path(args.verilog) if args.verilog else netlist.with_suffix(".v")
    module, ports, directions = read_ports(verilog, subckt.name)
    check_cell(netlist, subckt, verilog, module, ports)
    try:
        layout = Builder(subckt, ports, directions, args.height, args.limit).build()
    except PlacementError as error:
        raise PlacementError(f"{netlist}: {error}") from None
    out = Path(args.out)
    write_gds(layout, out / "gds" / f"{layout.name}.gds")
    write_lef(layout, out / "lef" / f"{layout.name}.lef")
    write_site_lef(out / "lef" / "sudyn_dh.lef")
    report = {"cell": layout.name, "height": args.height, "area_um2": round(layout.width * layout.height / 1e6, 4),
              **layout.report}
    (out / "reports").mkdir(parents=True, exist_ok=True)
    (out / "reports" / f"{layout.name}.json").write_text(json.dumps(report, indent=1) + "\n")
    print(f"{layout.name}: {layout.width / 1000:.2f} x {layout.height / 1000:.2f} um, "
          f"{report['wires']} wires, {report['tried']} placements tried, the first to route was number "
          f"{report['first_routed']}")
    for fold in report["folded"]:
        print(f"  {fold['device']} (w={fold['w_um']:g} um, ng={fold['ng']}) folded into {fold['fingers']} fingers "
              f"of {fold['finger_um']:.3f} um: {fold['reason']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sudyn")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="generate GDS and LEF from a netlist")
    command.add_argument("netlist")
    command.add_argument("--cell", help="the subcircuit to build, where the netlist holds more than one")
    command.add_argument("--verilog", help="model that states the port order (default: beside the netlist)")
    command.add_argument("--height", choices=("single", "double"), default="double")
    command.add_argument("--out", default="build")
    command.add_argument("--limit", type=int, default=200, help="placements routed, at two widths")
    args = parser.parse_args(argv)
    try:
        build(args)
    except (NetlistError, VerilogError, PlacementError, OSError) as error:
        print(f"sudyn: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
