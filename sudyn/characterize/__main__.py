import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .constraints import Constraint, kinds_of, search
from .decks import LEAD, MAX_STEP, SETTLE, SLEW_HIGH, SLEW_LOW, Static, Sweep, circuit, corner_header, include
from .liberty import inputs_high_text, late_input_text, library_text
from .run import CharacterizeError, greatest, refuse_problems, run_all, run_deck, run_static, run_sweep
from ..verilog import VerilogError, read_ports
from .setup import SetupError, cell_names, cells_of, corners_of, lef_area, load_toml

SLEWS = [0.02, 0.06, 0.15, 0.4, 1.0]  # ns, 20 to 80 %
LOADS = [0.001, 0.005, 0.015, 0.035, 0.07]  # pF
REFERENCE = (1, 1)  # slew and load index of the datasheet's reference point
CONSTRAINT_SLEWS = [SLEWS[0], SLEWS[-1]]  # data and clock slews of the constraint tables


@dataclass
class CellResult:
    cell: object
    side: str = ""  # slowest data input, falling with CLK
    arcs: dict = field(default_factory=dict)  # pin: {edge: [points]}
    capacitance: dict = field(default_factory=dict)
    pin_energy: dict = field(default_factory=dict)  # pin: (rise, fall) lists, fall empty where none is legal
    states: dict = field(default_factory=dict)  # DC state name: power (pW) with the fixture
    leakage: dict = field(default_factory=dict)  # Liberty condition: power (pW) of the cell alone
    inputs_high: dict = field(default_factory=dict)  # one, every: VDD current (uA) through precharge
    constraints: dict = field(default_factory=dict)  # kind: (searched pin, {(data, clock): ns})
    late: tuple = ()  # (pin, Y's highest V, delay ns or None) of one input rising once the keepers are on


def latest_arrivals(table, slews, constraint_slews):
    """{slew: ns from CLK's rise to the input's} at the limit of a late_rise table, read at the fastest
    clock slew and interpolated linearly over the data slew as static timing reads it, held at the ends."""
    clock = constraint_slews[0]
    points = sorted((data, limit) for (data, slew), limit in table.items() if slew == clock)
    if len(points) < 2:
        raise CharacterizeError(f"late_rise table has {len(points)} data slews at clock slew {clock:g} ns")
    arrivals = {}
    for slew in slews:
        if slew <= points[0][0]:
            limit = points[0][1]
        elif slew >= points[-1][0]:
            limit = points[-1][1]
        else:
            (x0, y0), (x1, y1) = next((a, b) for a, b in zip(points, points[1:]) if a[0] <= slew <= b[0])
            limit = y0 + (y1 - y0) * (slew - x0) / (x1 - x0)
        # the limit is CLK's rise less the input's, so the input may come that much after CLK
        arrivals[slew] = -limit
    return arrivals


LATE_INPUT = 2.0  # ns after CLK's rise, when the large keeper of a conditional-keeper gate is long on


def late_input(cell, corner, pin, slew, load, netlists, work):
    """(Y's highest in V, delay in ns or None) of one input rising LATE_INPUT after CLK, alone, once every
    conditional keeper has turned on: whether one branch still switches Y, and how slowly."""
    vdd = corner.vdd
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    t0 = SETTLE * 1e9 + LATE_INPUT - ramp / 2
    stop = t0 + ramp + 3.0
    waves = {p: "pwl(0 0 1 0)" for p in cell.inputs}
    waves[cell.clock] = f"pwl(0 0 {SETTLE - LEAD / 2:g} 0 {SETTLE + LEAD / 2:g} {vdd:g})"
    waves[pin] = f"pwl(0 0 {t0:.6g}n 0 {t0 + ramp:.6g}n {vdd:g})"
    lines = [f"* {cell.name} at {corner.name}: {pin} rises {LATE_INPUT:g} ns after CLK"]
    lines += circuit(cell, corner, netlists, waves)
    # circuit() loads the output with 1 fF; this run takes the reference load
    lines = [f"cload {cell.output} 0 {load:g}p" if line == f"cload {cell.output} 0 1f" else line for line in lines]
    if f"cload {cell.output} 0 {load:g}p" not in lines:
        raise CharacterizeError(f"{cell.name}: no load line on {cell.output} to set")
    lines += [".control", "set noaskquit", f"tran 1p {stop:.6g}n 0 {MAX_STEP:g}",
              f"meas tran t_in when v({pin})={vdd / 2:g} rise=1",
              f"meas tran y_top max v({cell.output}) from={t0:.6g}n to={stop:.6g}n",
              "echo late $&y_top",
              f"if y_top > {0.9 * vdd:g}",
              f"  meas tran t_out when v({cell.output})={vdd / 2:g} rise=1",
              "  let delay = t_out - t_in",
              "  echo delay $&delay",
              "end", ".endc", ".end"]
    label = f"{cell.name}.{corner.name}.late_{pin}"
    return read_late(run_deck(Path(work) / label, "\n".join(lines) + "\n"), label, vdd)


def read_late(output, label, vdd):
    """(Y's highest in V, delay in ns or None) printed by a late_input run."""
    refuse_problems(output, label)
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words and words[0] in ("late", "delay"):
            try:
                if len(words) != 2 or words[0] in found:
                    raise ValueError
                found[words[0]] = float(words[1])
                if not math.isfinite(found[words[0]]):
                    raise ValueError
            except ValueError:
                raise CharacterizeError(f"{label}: cannot read '{line.strip()}'") from None
    if "late" not in found:
        raise CharacterizeError(f"{label}: no highest Y printed")
    rises = found["late"] > 0.9 * vdd
    if rises != ("delay" in found):
        raise CharacterizeError(f"{label}: Y reached {found['late']:.3g} V, and a delay was {'not ' if rises else ''}printed")
    return found["late"], (found["delay"] * 1e9 if rises else None)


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


def characterize(cells, corners, netlists, work, jobs, references=(), library="sudyn"):
    """Liberty text per corner name."""
    reference_slew, reference_load = SLEWS[REFERENCE[0]], LOADS[REFERENCE[1]]
    results = {(corner.name, cell.name): CellResult(cell) for corner in corners for cell in cells}

    # SIDE STATES: the slowest single input falling with CLK, at the reference point
    probes = [Sweep(cell, corner, "clock_fall", cell.clock, side, [reference_slew], [reference_load], probe=True)
              for corner in corners for cell in cells for side in cell.data]
    measured = run_all([(run_sweep, (probe, netlists, work)) for probe in probes], jobs)
    delays = {}
    for probe, points in zip(probes, measured):
        delays.setdefault((probe.corner.name, probe.cell.name), {})[probe.side] = points[0].delay
    for key, by_side in delays.items():
        results[key].side = greatest(by_side, "side state")

    # TABLES, DC STATES AND CONSTRAINTS
    sweeps, statics, constraints = [], [], []
    for corner in corners:
        for cell in cells:
            result = results[(corner.name, cell.name)]
            sweeps.append(Sweep(cell, corner, "clock_fall", cell.clock, result.side, SLEWS, LOADS))
            # a gate with a window times its inputs at their latest arrival, once the window is known
            for pin in cell.data if not cell.keepers else ():
                sweeps.append(Sweep(cell, corner, "data_rise", pin, "", SLEWS, LOADS))
            statics.append(Static(cell, corner, result.side, SLEWS))
            statics += [Static(cell, corner, result.side, SLEWS[:1], bias=pin) for pin in cell.bias]
            constraints += [Constraint(cell, corner, kind, (LOADS[0], LOADS[-1])) for kind in kinds_of(cell)]
    fixtures = [(cell, corner) for corner in corners for cell in cells if cell.fixture.strip()]
    jobs_list = [(search, (constraint, netlists, work, reference_slew, CONSTRAINT_SLEWS))
                 for constraint in constraints]
    jobs_list += [(run_sweep, (sweep, netlists, work)) for sweep in sweeps]
    jobs_list += [(run_static, (static, netlists, work)) for static in statics]
    jobs_list += [(supply_power, (f"{cell.name}.fixture", [l for l in cell.fixture.splitlines() if l.strip()],
                                  corner, netlists, work)) for cell, corner in fixtures]
    jobs_list += [(supply_power, (name, [f"xref {' '.join(ports)} {name}"], corner, netlists, work))
                  for corner in corners for name, _, ports, _ in references]
    done = iter(run_all(jobs_list, jobs))
    for constraint in constraints:
        results[(constraint.corner.name, constraint.cell.name)].constraints[constraint.kind.name] = next(done)
    for sweep in sweeps:
        edge = "fall" if sweep.kind == "clock_fall" else "rise"
        results[(sweep.corner.name, sweep.cell.name)].arcs.setdefault(sweep.pin, {})[edge] = next(done)
    for static in statics:
        capacitance, energy, states = next(done)
        result = results[(static.corner.name, static.cell.name)]
        result.capacitance.update(capacitance)
        if not static.bias:
            result.pin_energy.update(energy)
            result.states = states
    fixture_power = {(cell.name, corner.name): next(done) for cell, corner in fixtures}
    reference_power = done

    # INPUTS AT THEIR LATEST ARRIVAL, where a late_rise check bounds it
    late, beyond = [], []
    for corner in corners:
        for cell in [c for c in cells if c.keepers]:
            _, table = results[(corner.name, cell.name)].constraints["late_rise"]
            arrivals = latest_arrivals(table, SLEWS, CONSTRAINT_SLEWS)
            late += [Sweep(cell, corner, "data_rise", pin, "", SLEWS, LOADS, arrivals=arrivals) for pin in cell.data]
            beyond.append((cell, corner, cell.data[0]))
    jobs_list = [(run_sweep, (sweep, netlists, work)) for sweep in late]
    jobs_list += [(late_input, (cell, corner, pin, reference_slew, reference_load, netlists, work))
                  for cell, corner, pin in beyond]
    done_late = iter(run_all(jobs_list, jobs))
    for sweep in late:
        results[(sweep.corner.name, sweep.cell.name)].arcs.setdefault(sweep.pin, {})["rise"] = next(done_late)
    for cell, corner, pin in beyond:
        results[(corner.name, cell.name)].late = (pin, *next(done_late))

    for corner in corners:
        for cell in cells:
            result = results[(corner.name, cell.name)]
            states, static = result.states, Static(cell, corner, result.side)

            # Each arc's energy is taken less the leakage of the state it ends in, with the fixture in
            # both, so the fixture's own current cancels
            for pin, edges in result.arcs.items():
                for edge, points in edges.items():
                    end = states["idle"] if edge == "fall" else states[f"high_{pin}"]
                    edges[edge] = [point.less(end, corner.vdd, edge) for point in points]

            # A data input's rise is taken from its own arc, at the reference point, where DYN falls
            # under it and adds its Miller charge; its fall with CLK gives the fall
            for pin in cell.data:
                point = result.arcs[pin]["rise"][REFERENCE[0] * len(LOADS) + REFERENCE[1]]
                result.capacitance[pin] = (point.pin_charge / corner.vdd, result.capacitance[pin][1])

            # The leakage states keep the fixture's current, as signoff's arcs measure every source of the
            # run; the supply currents with inputs high through precharge are the cell's alone
            own = fixture_power.get((cell.name, corner.name), 0.0)
            legal = {"idle": static.condition(False, ()), "low": static.condition(True, ()),
                     f"high_{result.side}": static.condition(True, (result.side,))}
            result.leakage = {when: states[name] for name, when in legal.items()}
            if min(result.leakage.values()) <= own:
                raise CharacterizeError(f"{cell.name} at {corner.name}: leakage not above its fixture's {own:.4g} pW")
            if not cell.footless:
                result.inputs_high = {count: (states[f"precharge_{count}"] - own) / corner.vdd * 1e-6
                                      for count in ("one", "every")}

    texts = {}
    for corner in corners:
        refs = [(name, area, [p for p in ports if directions[p] == "OUTPUT"], next(reference_power))
                for name, area, ports, directions in references]
        corner_results = [results[(corner.name, cell.name)] for cell in cells]
        texts[corner.name] = (library_text(f"{library}_{corner.name}", corner, SLEWS, LOADS, CONSTRAINT_SLEWS,
                                           corner_results, refs),
                              inputs_high_text(corner_results),
                              late_input_text(corner_results, LATE_INPUT, reference_slew, reference_load))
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
    parser.add_argument("--library", default="sudyn", help="library name, also of the files LIBRARY_CORNER.lib")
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
        if not re.fullmatch(r"[A-Za-z]\w*", args.library):
            raise SetupError(f"library name '{args.library}' is no Liberty identifier")
        entries = {entry["name"]: entry for entry in config.get("cell", [])}
        references = []
        for name in cell_names(config) if not args.cell else []:
            if entries.get(name, {}).get("bench"):
                _, ports, directions = read_ports(Path("cells") / f"{name}.v", name)
                references.append((name, lef_area(Path("lef") / f"{name}.lef"), ports, directions))
        start = time.perf_counter()
        texts, _ = characterize(cells, corners, args.netlists, args.work, args.jobs, references, args.library)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner, (text, currents, late) in texts.items():
            files = [(out / f"{args.library}_{corner}.lib", text),
                     (out / f"{args.library}_{corner}.inputs_high.csv", currents)]
            # only a library with a conditional-keeper gate has a late input to report
            files += [(out / f"{args.library}_{corner}.late_input.csv", late)] if late else []
            for path, content in files:
                path.write_text(content)
                print(f"wrote {path}")
        print(f"characterised {len(cells)} cells at {len(corners)} corners in {time.perf_counter() - start:.0f} s "
              f"on {args.jobs} workers")
    except (SetupError, CharacterizeError, VerilogError, OSError) as error:
        print(f"sudyn.characterize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
