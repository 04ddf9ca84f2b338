import argparse
import json
import sys
from pathlib import Path

from .build import Builder
from .netlist import NetlistError, read_cell
from .place import PlacementError
from .verilog import VerilogError, read_ports
from .writers import write_gds, write_lef, write_site_lef


def build(args):
    netlist = Path(args.netlist)
    subckt = read_cell(netlist, args.cell)
    verilog = Path(args.verilog) if args.verilog else netlist.with_suffix(".v")
    module, ports, directions = read_ports(verilog, subckt.name)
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
          f"{report['wires']} wires, {report['tried']} placements tried")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sudyn")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="generate GDS and LEF from a netlist")
    command.add_argument("netlist")
    command.add_argument("--cell")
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
