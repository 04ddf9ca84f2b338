import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .decks import Static, Sweep, corner_header, include
from .liberty import library_text
from .run import CharacterizeError, run_all, run_deck, run_static, run_sweep
from ..verilog import VerilogError, read_ports
from .setup import SetupError, cells_of, corners_of, lef_area, load_toml

SLEWS = [0.02, 0.06, 0.15, 0.4, 1.0]  # ns, 20 to 80 %
LOADS = [0.001, 0.005, 0.015, 0.035, 0.07]  # pF
REFERENCE = (1, 1)  # slew and load index of the datasheet's reference point


@dataclass
class CellResult:
    cell: object
    sides: dict = field(default_factory=dict)  # clock arc kind: data input held high
    arcs: dict = field(default_factory=dict)  # pin: {edge: [points]}
    capacitance: dict = field(default_factory=dict)
    pin_energy: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)


def clock_kinds(cell):
    # a footless gate sees every input low when CLK rises, so it has no CLK-rise arc
    return ["clock_fall"] if cell.footless else ["clock_rise", "clock_fall"]


def slowest(delays):
    """The key with the greatest delay; the first in order among equals."""
    if not delays:
        raise CharacterizeError("no side state to choose from")
    best = None
    for key, delay in delays.items():
        if best is None or delay > delays[best]:
            best = key
    return best


def supply_power(label, instances, corner, netlists, work):
    """Power (pW) that VDD gives to cells alone at DC; instances are SPICE lines naming their subcircuit last."""
    includes = [include(netlists, line.split()[-1]) for line in instances]
    deck = "\n".join([f"* {label} supply current", corner_header(corner), *includes, *instances,
                      f"vvdd VDD 0 {corner.vdd:g}", "vvss VSS 0 0",
                      ".control", "op", "print -i(vvdd)", ".endc", ".end"]) + "\n"
    output = run_deck(Path(work) / f"{label}.{corner.name}.supply", deck)
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "-i(vvdd)" and words[1] == "=":
            try:
                return float(words[2]) * corner.vdd * 1e12
            except ValueError:
                break
    raise CharacterizeError(f"{label} at {corner.name}: no supply current printed")


def characterize(cells, corners, netlists, work, jobs, references=()):
    """Liberty text per corner name."""
    reference_slew, reference_load = SLEWS[REFERENCE[0]], LOADS[REFERENCE[1]]
    results = {(corner.name, cell.name): CellResult(cell) for corner in corners for cell in cells}

    # SIDE STATES: the slowest single input high, at the reference point
    probes = [Sweep(cell, corner, kind, cell.clock, side, [reference_slew], [reference_load], probe=True)
              for corner in corners for cell in cells for kind in clock_kinds(cell) for side in cell.data]
    measured = run_all([(run_sweep, (probe, netlists, work)) for probe in probes], jobs)
    delays = {}
    for probe, points in zip(probes, measured):
        delays.setdefault((probe.corner.name, probe.cell.name, probe.kind), {})[probe.side] = points[0].delay
    for (corner, cell, kind), by_side in delays.items():
        results[(corner, cell)].sides[kind] = slowest(by_side)

    # TABLES
    sweeps, statics = [], []
    for corner in corners:
        for cell in cells:
            result = results[(corner.name, cell.name)]
            for kind in clock_kinds(cell):
                sweeps.append(Sweep(cell, corner, kind, cell.clock, result.sides[kind], SLEWS, LOADS))
            for pin in cell.data:
                sweeps.append(Sweep(cell, corner, "data_rise", pin, "", SLEWS, LOADS))
            side = result.sides.get("clock_rise", result.sides["clock_fall"])
            statics.append(Static(cell, corner, side, SLEWS))
            statics += [Static(cell, corner, side, SLEWS[:1], bias=pin) for pin in cell.bias]
    jobs_list = [(run_sweep, (sweep, netlists, work)) for sweep in sweeps]
    jobs_list += [(run_static, (static, netlists, work)) for static in statics]
    fixtures = [(cell, corner) for corner in corners for cell in cells if cell.fixture.strip()]
    jobs_list += [(supply_power, (f"{cell.name}.fixture", [l for l in cell.fixture.splitlines() if l.strip()],
                                  corner, netlists, work)) for cell, corner in fixtures]
    jobs_list += [(supply_power, (name, [f"xref {' '.join(ports)} {name}"], corner, netlists, work))
                  for corner in corners for name, _, ports, _ in references]
    done = run_all(jobs_list, jobs)
    for sweep, points in zip(sweeps, done[:len(sweeps)]):
        edge = "fall" if sweep.kind == "clock_fall" else "rise"
        results[(sweep.corner.name, sweep.cell.name)].arcs.setdefault(sweep.pin, {})[edge] = points
    for static, (capacitance, energy, leakage) in zip(statics, done[len(sweeps):len(sweeps) + len(statics)]):
        result = results[(static.corner.name, static.cell.name)]
        result.capacitance.update(capacitance)
        if not static.bias:
            result.pin_energy.update(energy)
            result.leakage = leakage

    # A data input's rise is taken from its own arc, at the reference point, where DYN falls under it and
    # adds its Miller charge; the toggle with Y steady gives its fall
    for sweep in sweeps:
        if sweep.kind != "data_rise":
            continue
        result = results[(sweep.corner.name, sweep.cell.name)]
        point = result.arcs[sweep.pin]["rise"][REFERENCE[0] * len(LOADS) + REFERENCE[1]]
        result.capacitance[sweep.pin] = (point.pin_charge / sweep.corner.vdd, result.capacitance[sweep.pin][1])

    # the fixture's own supply current is not the cell's
    fixture_power = done[len(sweeps) + len(statics):len(sweeps) + len(statics) + len(fixtures)]
    for (cell, corner), power in zip(fixtures, fixture_power):
        result = results[(corner.name, cell.name)]
        result.leakage = {when: value - power for when, value in result.leakage.items()}
        if min(result.leakage.values()) <= 0:
            raise CharacterizeError(f"{cell.name} at {corner.name}: leakage not above its fixture's {power:.4g} pW")
    reference_power = iter(done[len(sweeps) + len(statics) + len(fixtures):])

    texts = {}
    for corner in corners:
        refs = [(name, area, [p for p in ports if directions[p] == "OUTPUT"], next(reference_power))
                for name, area, ports, directions in references]
        texts[corner.name] = library_text(f"sudyn_{corner.name}", corner, SLEWS, LOADS,
                                          [results[(corner.name, cell.name)] for cell in cells], refs)
    return texts, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sudyn.characterize",
                                     description="Liberty of the domino cells from their extracted netlists")
    parser.add_argument("config", help="signoff configuration that names the cells, corners and fixtures")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--cell", action="append", help="cell name (default: every cell with logic)")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/characterize")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        config = load_toml(args.config)
        corners = [c for c in corners_of(config) if not args.corner or c.name in args.corner]
        cells = [c for c in cells_of(config) if not args.cell or c.name in args.cell]
        if args.corner and len(corners) != len(args.corner):
            raise SetupError(f"unknown corner among {args.corner}")
        if args.cell and len(cells) != len(args.cell):
            raise SetupError(f"unknown cell, or one with no logic, among {args.cell}")
        library = config.get("library", {})
        entries = {entry["name"]: entry for entry in config.get("cell", [])}
        references = []
        for name in library.get("cells", []) if not args.cell else []:
            if entries.get(name, {}).get("bench"):
                _, ports, directions = read_ports(Path("cells") / f"{name}.v", name)
                references.append((name, lef_area(Path("lef") / f"{name}.lef"), ports, directions))
        start = time.perf_counter()
        texts, _ = characterize(cells, corners, args.netlists, args.work, args.jobs, references)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner, text in texts.items():
            (out / f"sudyn_{corner}.lib").write_text(text)
            print(f"wrote {out / f'sudyn_{corner}.lib'}")
        print(f"characterised {len(cells)} cells at {len(corners)} corners in {time.perf_counter() - start:.0f} s "
              f"on {args.jobs} workers")
    except (SetupError, CharacterizeError, VerilogError, OSError) as error:
        print(f"sudyn.characterize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
