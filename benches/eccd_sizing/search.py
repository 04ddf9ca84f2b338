import argparse
import csv
import math
import os
import random
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
LENGTH = 0.13
NARROWEST = 0.30  # one contact across the finger
WEAK = 0.30  # width of MK1, MK2, M1, MNR2 and MPR, which get their weakness from L
CAP = {"n": 0.96, "p": 1.24}

CORNERS = {
    "tt": {"lib": "mos_tt", "temp": 25, "vdd": 1.2},
    "ss": {"lib": "mos_ss", "temp": 125, "vdd": 1.08},
    "cold": {"lib": "mos_ss", "temp": 25, "vdd": 1.08},
}

# PASS LIMITS WITH MARGIN
HOLD_LOW_MAX = 0.06  # limit 0.12 V
HOLD_HIGH_MIN = 1.0  # limit 0.9 V, VDD 1.08 V at ss
PRECHARGE_Y_MAX = 0.06
THRESHOLD_MARGIN = 0.1  # B stays this far below the threshold of M2
REF_CURRENT_MAX = 50e-9  # limit 100 nA
REF_DROP = (0.05, 0.45)  # limit 0.03 V to 0.5 V
COLD_DELAY_MAX = 0.7e-9  # A0 rise to Y rise; the extracted limit is 1 ns at every supply and temperature

# SEARCH SPACE
GRID = {
    "mn": [0.4, 0.5, 0.6, 0.8, 0.96],
    "mp": [0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.24],
    "ln": [0.13, 0.15, 0.18, 0.2, 0.25, 0.3],
    "l1": [0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4],
    "ratio": [6, 8, 10, 12, 16, 20],
    "mdis": [0.5, 0.8, 0.96, 1.5, 1.92],
    "mpre": [0.3, 0.4, 0.5, 0.6],
    "lk1": [0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4],
    "lk2": [0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4],
    "mpout": [0.6, 0.8, 1.0, 1.24, 1.6],
    "lpr": [0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4],
}

FIXED = {
    "mk3": 0.0,
    "mnout": 0.4,
    "mnck": 0.5,
    "mpck": 0.3,
}

# SPOT CHECKS BEYOND THE GRID, FROM THE FASTEST OR8 TRIAL
EDGES = [{"mn": 1.44}, {"mn": 1.92}, {"mp": 1.6}, {"ratio": 24}, {"mpout": 2.0}]

# The minimum-length nmos has the highest threshold of the kit's lv devices, so the hand start takes
# the PDN and the mirror longer, where B reaches M2's threshold at ss and 25 C
START = {"mn": 0.96, "mp": 0.5, "ln": 0.2, "l1": 0.3, "ratio": 16, "mdis": 0.8, "mpre": 0.4, "lk1": 0.2,
         "lk2": 0.4, "mpout": 1.6, "lpr": 0.18}


def snap(width):
    """Round a width to the 5 nm grid, refusing anything narrower than one contact."""
    snapped = round(round(width * 200) / 200, 3)
    if snapped < NARROWEST:
        raise ValueError(f"w={width} is narrower than {NARROWEST} um")
    return snapped


def fingers(width, kind):
    """Fewest fingers of at least 0.30 um and at most the cap, each on the 5 nm grid."""
    total = round(width * 1000)
    for count in range(1, total // round(NARROWEST * 1000) + 1):
        each = total // count
        if each * count == total and each % 5 == 0 and each <= CAP[kind] * 1000:
            return count
    raise ValueError(f"cannot fold w={width}")


def m2_width(sizes):
    """M2 at the length of M1, W = M * WEAK folded into equal fingers on the grid."""
    width = sizes["ratio"] * WEAK
    count = math.ceil(round(width * 1000) / (CAP["n"] * 1000))
    return round(count * snap(width / count), 3)


def device(name, kind, drain, gate, source, width, length=LENGTH, prefix="X"):
    bulk = "VSS" if kind == "n" else "VDD"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return (f"{prefix}{name} {drain} {gate} {source} {bulk} {model} "
            f"w={snap(width):g}u l={length:g}u ng={fingers(snap(width), kind)}")


def gate_devices(sizes, fanin):
    size = {**FIXED, **sizes}
    rows = [("MP", "p", "A", "Y", "VDD", size["mp"], LENGTH)]
    rows += [(f"MN{index}", "n", "A", f"A{index}", "B", size["mn"], size["ln"]) for index in range(fanin)]
    rows += [
        ("M1", "n", "B", "B", "VSS", WEAK, size["l1"]),
        ("MDIS", "n", "B", "CLKB", "VSS", size["mdis"], LENGTH),
        ("M2", "n", "DYN", "B", "VSS", m2_width(size), size["l1"]),
        ("MPRE", "p", "DYN", "CLK", "VDD", size["mpre"], LENGTH),
        ("MK1", "p", "DYN", "VBIAS", "VDD", WEAK, size["lk1"]),
        ("MK2", "p", "DYN", "Y", "VDD", WEAK, size["lk2"]),
    ]
    if size["mk3"] > 0:
        rows.append(("MK3", "n", "DYN", "Y", "VSS", size["mk3"], LENGTH))
    rows += [
        ("MNOUT", "n", "Y", "DYN", "VSS", size["mnout"], LENGTH),
        ("MPOUT", "p", "Y", "DYN", "VDD", size["mpout"], LENGTH),
        ("MNCK", "n", "CLKB", "CLK", "VSS", size["mnck"], LENGTH),
        ("MPCK", "p", "CLKB", "CLK", "VDD", size["mpck"], LENGTH),
    ]
    return rows


def ref_devices(sizes, widest=8):
    return [
        ("MPR", "p", "VBIAS", "VBIAS", "VDD", WEAK, sizes["lpr"]),
        ("MNR1", "n", "VBIAS", "VSS", "X", sizes["mn"] * widest, sizes["ln"]),
        ("MNR2", "n", "X", "X", "VSS", WEAK, sizes["l1"]),
    ]


def subckt(name, ports, rows, prefix="X"):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [device(*row, prefix=prefix) for row in rows]
    return "\n".join(lines + [".ends"]) + "\n"


def gate_name(fanin):
    return f"sudyn_eccd_or{fanin}_1"


def gate_ports(fanin):
    return ["Y", "CLK"] + [f"A{index}" for index in range(fanin)] + ["VBIAS", "VDD", "VSS"]


def cells_text(sizes, fanin):
    name = gate_name(fanin)
    others = " ".join(["AREST"] * (fanin - 1))
    m2 = m2_width(sizes)
    return "\n".join([
        subckt(name, gate_ports(fanin), gate_devices(sizes, fanin)),
        subckt("sudyn_eccd_ref", ["VBIAS", "VDD", "VSS"], ref_devices(sizes)),
        ".subckt dut Y CLK A0 AREST VBIAS VDD VSS",
        f"X1 Y CLK A0 {others} VBIAS VDD VSS {name}",
        ".ends",
        ".subckt m2probe d g s",
        f"X1 d g s s sg13_lv_nmos w={m2:g}u l={sizes['l1']:g}u ng={fingers(m2, 'n')}",
        ".ends",
        "",
    ])


def sfld_text(sizes):
    """Footless OR8 from its CDL, with a wrapper of the same ports as the ECCD bench."""
    source = (ROOT / "cells" / "sudyn_sfld_or8_1.cdl").read_text()
    body = re.sub(r"^M", "XM", source, flags=re.MULTILINE)
    return "\n".join([
        body,
        subckt("sudyn_eccd_ref", ["VBIAS", "VDD", "VSS"], ref_devices(sizes)),
        ".subckt dut Y CLK A0 AREST VBIAS VDD VSS",
        "X1 Y CLK A0 AREST AREST AREST AREST AREST AREST AREST VDD VSS sudyn_sfld_or8_1",
        ".ends",
        "",
    ])


# NGSPICE RUNS

class BenchError(RuntimeError):
    pass


class MeasureFailed(BenchError):
    def __init__(self, folder, names, figures):
        super().__init__(f"{folder}: measurements failed: {', '.join(names)}")
        self.names = names
        self.figures = figures


def run_bench(folder, bench, corner, cells):
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    # Ask for one thread here, because ngspice starts two OpenMP threads by default and ignores OMP_NUM_THREADS
    (folder / ".spiceinit").write_text(pdk.read_text() + "\nset num_threads=1\n")
    shutil.copy(HERE / f"{bench}.sp", folder / f"{bench}.sp")
    setting = CORNERS[corner]
    (folder / "corner.inc").write_text(
        f".lib cornerMOSlv.lib {setting['lib']}\n.temp {setting['temp']}\n"
        f".param vdd={setting['vdd']}\n.csparam vhalf={{vdd/2}}\n.csparam vtenth={{vdd/10}}\n")
    (folder / "cells.sp").write_text(cells)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"{folder}: ngspice exited with {result.returncode}")
    figures, failed = {}, []
    for line in result.stdout.splitlines():
        named = re.match(r"^(\w+)\s+=", line)
        if named:
            match = re.match(r"^(\w+)\s+=\s+([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(?:\s|$)", line)
            if not match:
                raise BenchError(f"{folder}: cannot read '{line.strip()}'")
            figures[match.group(1)] = float(match.group(2))
        elif re.match(r"^\s*meas\s.*\bfailed!?\s*$", line):
            failed.append(line.split()[2])
    if bench == "hold" and (folder / "threshold.txt").exists():
        figures["vth_m2"] = threshold(folder / "threshold.txt", corner)
    vdd = setting["vdd"]
    for charge, energy in (("q_switch", "e_switch"), ("q_idle", "e_idle")):
        if charge in figures:
            figures[energy] = -figures[charge] * vdd
    if failed:
        raise MeasureFailed(folder, failed, figures)
    return figures


def run_footless(folder, corner, sizes):
    """Delay bench of the footless OR8, whose CLK-rise case has no Y edge."""
    # A0 high through precharge breaks the footless rule, and y1 then never makes the edge that d_clk measures
    try:
        return run_bench(folder, "delay", corner, sfld_text(sizes))
    except MeasureFailed as error:
        if set(error.names) - {"d_clk", "d_clk2"}:
            raise
        return error.figures


def threshold(path, corner):
    """Gate voltage at 100 nA times W/L with the drain at VDD."""
    rows = [tuple(map(float, line.split())) for line in path.read_text().splitlines() if line.strip()]
    cells = (path.parent / "cells.sp").read_text()
    probe = re.search(r"^X1 d g s s \S+ w=([0-9.]+)u l=([0-9.]+)u", cells, re.MULTILINE)
    target = 1e-7 * float(probe.group(1)) / float(probe.group(2))
    for (v0, i0), (v1, i1) in zip(rows, rows[1:]):
        if i0 < target <= i1:
            return v0 + (v1 - v0) * (target - i0) / (i1 - i0)
    raise BenchError(f"{path}: the sweep never reaches {target:.3g} A")


# EVALUATION

POOL = ThreadPoolExecutor(max_workers=int(os.environ.get("SIZING_JOBS", "3")))  # ngspice processes, one thread each


def evaluate(trials, fanin, work, benches=(("delay", "tt"), ("delay", "cold"), ("hold", "tt"), ("hold", "ss"),
                                         ("hold", "cold"))):
    jobs = {}
    for label, sizes in trials:
        cells = cells_text(sizes, fanin)
        for bench, corner in benches:
            folder = work / f"or{fanin}" / label / f"{bench}_{corner}"
            jobs[(label, bench, corner)] = POOL.submit(run_bench, folder, bench, corner, cells)
    results = {}
    for (label, bench, corner), job in jobs.items():
        # A measurement that failed leaves its figure out, so the trial fails its limits
        try:
            figures = job.result()
        except MeasureFailed as error:
            figures = error.figures
        results.setdefault(label, {}).update({f"{key}_{corner}": value for key, value in figures.items()})
    return results


def failures(figures):
    problems = []
    for corner in CORNERS:
        get = lambda key: figures.get(f"{key}_{corner}", math.nan)
        if not get("yl_max") < HOLD_LOW_MAX:
            problems.append(f"hold low {corner}")
        if not get("yh_min") > HOLD_HIGH_MIN:
            problems.append(f"hold high {corner}")
        if not get("bp_max") < get("vth_m2") - THRESHOLD_MARGIN or not get("yp_max") < PRECHARGE_Y_MAX:
            problems.append(f"precharge {corner}")
        if not get("iref") < REF_CURRENT_MAX or not REF_DROP[0] < get("drop") < REF_DROP[1]:
            problems.append(f"reference {corner}")
    if not figures.get("d_in_cold", math.inf) <= COLD_DELAY_MAX or not figures.get("d_clk_cold", math.inf) < math.inf:
        problems.append("evaluation cold")
    if not figures.get("y3_max_tt", math.inf) < HOLD_LOW_MAX:
        problems.append("noise tt")
    if not figures.get("y2_pre_tt", math.inf) < 0.1:
        problems.append("return low tt")
    return problems


def cost(figures):
    delays = [figures.get("d_clk_tt", math.nan), figures.get("d_in_tt", math.nan)]
    if any(math.isnan(value) or value <= 0 for value in delays):
        return math.inf
    return max(delays)


def total_width(sizes, fanin):
    widths = {"n": 0.0, "p": 0.0}
    for _, kind, _, _, _, width, _ in gate_devices(sizes, fanin):
        widths[kind] += snap(width)
    return widths


def choose(table, fanin, slack=1.05):
    """Smallest gate among the passing trials within 5 % of the fastest."""
    passing = [row for row in table.values() if not row["problems"]]
    if not passing:
        return None
    fastest = min(row["cost"] for row in passing)
    near = [row for row in passing if row["cost"] <= slack * fastest]
    return min(near, key=lambda row: (sum(total_width(row["sizes"], fanin).values()), row["cost"]))


def neighbours(sizes, keys):
    for key in keys:
        values = GRID[key]
        index = values.index(sizes[key])
        for step in (-1, 1):
            if 0 <= index + step < len(values):
                yield key, {**sizes, key: values[index + step]}


def label_of(sizes):
    return "_".join(f"{key}{sizes[key]:g}" for key in GRID)


def search(fanin, work, samples, rounds, seed, keys, start):
    generator = random.Random(seed)
    table = {}

    def run(candidates):
        fresh = [(label_of(sizes), sizes) for sizes in candidates if label_of(sizes) not in table]
        unique = dict(fresh)
        for label, figures in evaluate(list(unique.items()), fanin, work).items():
            table[label] = {"sizes": unique[label], "figures": figures,
                            "problems": failures(figures), "cost": cost(figures)}

    def best():
        passing = [row for row in table.values() if not row["problems"]]
        return min(passing, key=lambda row: row["cost"]) if passing else None

    # RANDOM SAMPLES AROUND THE GRID
    candidates = [start] + [{key: generator.choice(GRID[key]) for key in GRID} for _ in range(samples)]
    run(candidates)

    # COORDINATE REFINEMENT FROM THE BEST PASSING POINT
    for _ in range(rounds):
        current = best()
        if current is None:
            break
        run([sizes for _, sizes in neighbours(current["sizes"], keys)])
        if best() is current:
            break
    return table, best()


COLUMNS = ["d_clk_tt", "d_in_tt", "d_clk_cold", "d_in_cold"] + [
    f"{key}_{corner}" for key in ("yl_max", "yh_min", "bp_max", "vth_m2", "iref", "drop") for corner in CORNERS]


def read_table(path):
    """Trials as write_table left them, so that a gate can be chosen again without simulating it."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in list(GRID) + ["cost_ps"] + COLUMNS + ["problems"]
                   if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        table = {}
        for number, line in enumerate(reader, start=2):
            try:
                sizes = {key: type(GRID[key][0])(line[key]) for key in GRID}
                figures = {column: float(line[column]) for column in COLUMNS}
                value = float(line["cost_ps"]) * 1e-12
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            outside = [key for key in GRID if sizes[key] not in GRID[key]]
            if outside or math.isnan(value):
                raise ValueError(f"{path}:{number}: {', '.join(outside) or 'cost'} off the grid")
            problems = [problem for problem in line["problems"].split("; ") if problem]
            table[label_of(sizes)] = {"sizes": sizes, "figures": figures, "problems": problems, "cost": value}
    if not table:
        raise ValueError(f"{path}: no trials")
    return table


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(list(GRID) + ["cost_ps"] + COLUMNS + ["problems"])
        for row in sorted(table.values(), key=lambda row: (bool(row["problems"]), row["cost"])):
            figures = row["figures"]
            writer.writerow([row["sizes"][key] for key in GRID]
                            + [f"{row['cost'] * 1e12:.1f}"]
                            + [f"{figures.get(column, math.nan):.4g}" for column in COLUMNS]
                            + ["; ".join(row["problems"])])


RESULTS = [
    ("d_clk", "delay CLK rise to Y rise, input high before CLK (ps)", 1e12),
    ("d_in", "delay A0 rise to Y rise, CLK high (ps)", 1e12),
    ("d_pre", "delay CLK fall to Y fall (ps)", 1e12),
    ("yl_max", "hold low, highest Y (V)", 1),
    ("yh_min", "hold high, lowest Y (V)", 1),
    ("dynh_max", "hold high, highest DYN (V)", 1),
    ("bp_fall", "precharge all high, B at CLK fall (V)", 1),
    ("bp_max", "precharge all high, highest B after Y falls (V)", 1),
    ("vth_m2", "threshold of M2 at 100 nA W/L (V)", 1),
    ("yp_max", "precharge all high, highest Y (V)", 1),
    ("iref", "reference supply current (nA)", 1e9),
    ("drop", "VDD - VBIAS (V)", 1),
    ("e_switch", "energy per 4 ns cycle, Y switching (fJ)", 1e15),
    ("e_idle", "energy per 4 ns cycle, every input low (fJ)", 1e15),
]


def function_of(fanin):
    inputs = [f"A{index}" for index in range(fanin)]
    shown = inputs if fanin <= 4 else [inputs[0], "...", inputs[-1]]
    return f"Y = CLK & ({' | '.join(shown)})"


def cell_text(header, name, ports, rows):
    """Cell CDL with the kit's devices as M lines."""
    lines = [f"* {header}", f".SUBCKT {name} {' '.join(ports)}"]
    lines += [device(*row, prefix="") for row in rows]
    return "\n".join(lines + [".ENDS"]) + "\n"


def write_netlists(gates, reference, cells=ROOT / "cells", netlist=HERE / "sudyn_eccd.sp"):
    """Bench netlist of every gate and the reference, and the cell CDL of each."""
    text = [f"* ECCD OR gates and their reference, sized by {Path(__file__).name}"]
    for fanin, sizes in gates:
        name = gate_name(fanin)
        text.append(subckt(name, gate_ports(fanin), gate_devices(sizes, fanin)))
        header = f"ECCD OR{fanin}, {function_of(fanin)}, keeper MK1 biased from VBIAS"
        (cells / f"{name}.cdl").write_text(cell_text(header, name, gate_ports(fanin), gate_devices(sizes, fanin)))
    ports, rows = ["VBIAS", "VDD", "VSS"], ref_devices(reference)
    text.append(subckt("sudyn_eccd_ref", ports, rows))
    header = "ECCD keeper bias reference, VBIAS for MK1 of every ECCD gate"
    (cells / "sudyn_eccd_ref.cdl").write_text(cell_text(header, "sudyn_eccd_ref", ports, rows))
    netlist.write_text("\n".join(text))


def same_as_committed(fanin, sizes, path=HERE / "sudyn_eccd.sp"):
    """Whether a gate taken from its trials table gives the netlist already written."""
    name = gate_name(fanin)
    committed = re.search(rf"^\.subckt {name} .*?^\.ends\n", path.read_text(), re.MULTILINE | re.DOTALL)
    return committed is not None and committed.group(0) == subckt(name, gate_ports(fanin), gate_devices(sizes, fanin))


def write_results(path, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure"] + [name for name, _ in columns])
        for key, about, scale in RESULTS:
            for corner in CORNERS:
                values = [figures.get(f"{key}_{corner}", math.nan) * scale for _, figures in columns]
                writer.writerow([f"{about}, {corner}"] + [f"{value:.4g}" for value in values])


def main():
    parser = argparse.ArgumentParser(description="Schematic sizing search of the ECCD OR gates")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "eccd_sizing")
    parser.add_argument("--samples", type=int, default=64, help="random trials of the OR8")
    parser.add_argument("--rounds", type=int, default=6, help="refinement rounds of each gate")
    parser.add_argument("--seed", type=int, default=13)
    parser.add_argument("--reuse", nargs="+", default=[], choices=["or8", "or4", "or16"],
                        help="choose these gates again from their trials tables instead of searching them")
    arguments = parser.parse_args()
    reused = {int(gate[2:]) for gate in arguments.reuse}

    # OR8 SEARCH
    if 8 in reused:
        table = read_table(HERE / "trials_or8.csv")
    else:
        table, _ = search(8, arguments.work, arguments.samples, arguments.rounds, arguments.seed, list(GRID), START)
        write_table(HERE / "trials_or8.csv", table)
    or8 = choose(table, 8)
    print(f"OR8: {len(table)} trials, {sum(not row['problems'] for row in table.values())} pass")
    if or8 is None:
        return 1
    if 8 not in reused:
        fastest = min((row for row in table.values() if not row["problems"]), key=lambda row: row["cost"])
        edges = [(label_of({**fastest["sizes"], **change}), {**fastest["sizes"], **change}) for change in EDGES]
        measured = evaluate(edges, 8, arguments.work)
        spots = {label: {"sizes": sizes, "figures": measured[label], "problems": failures(measured[label]),
                         "cost": cost(measured[label])} for label, sizes in edges}
        write_table(HERE / "trials_edges.csv", {"fastest": fastest, **spots})
    print("OR8 chosen:", or8["sizes"], f"{or8['cost'] * 1e12:.1f} ps")

    # OR4 AND OR16 REFINEMENT, SHARING THE PDN, MIRROR INPUT AND REFERENCE
    shared = ("mn", "ln", "l1", "lpr")
    free = [key for key in GRID if key not in shared]
    chosen = {8: or8}
    for fanin in (4, 16):
        path = HERE / f"trials_or{fanin}.csv"
        if fanin in reused:
            refined = read_table(path)
        else:
            refined, _ = search(fanin, arguments.work, 0, arguments.rounds, arguments.seed, free, or8["sizes"])
            write_table(path, refined)
        chosen[fanin] = choose(refined, fanin)
        print(f"OR{fanin}: {len(refined)} trials, {sum(not row['problems'] for row in refined.values())} pass")
        if chosen[fanin] is None:
            return 1
        print(f"OR{fanin} chosen:", chosen[fanin]["sizes"], f"{chosen[fanin]['cost'] * 1e12:.1f} ps")

    # A tie in the choice could pick another trial from a table than the search did
    changed = [fanin for fanin in reused if not same_as_committed(fanin, chosen[fanin]["sizes"])]
    if changed:
        print("taken from a trials table but not the committed netlist:", ", ".join(f"OR{fanin}" for fanin in changed))
        return 1

    # FINAL FIGURES AT BOTH CORNERS
    every = tuple((bench, corner) for bench in ("delay", "hold") for corner in CORNERS)
    final = {fanin: evaluate([("chosen", chosen[fanin]["sizes"])], fanin, arguments.work, every)["chosen"]
             for fanin in (8, 4, 16)}
    footless = {}
    for corner in CORNERS:
        folder = arguments.work / "sfld_or8" / f"delay_{corner}"
        figures = run_footless(folder, corner, or8["sizes"])
        footless.update({f"{key}_{corner}": value for key, value in figures.items()})
    write_netlists([(fanin, chosen[fanin]["sizes"]) for fanin in (8, 4, 16)], or8["sizes"])
    write_results(HERE / "results.csv", [(gate_name(fanin), final[fanin]) for fanin in (8, 4, 16)]
                  + [("sudyn_sfld_or8_1", footless)])
    for fanin in (8, 4, 16):
        widths = total_width(chosen[fanin]["sizes"], fanin)
        print(f"OR{fanin} width", {kind: round(value, 3) for kind, value in widths.items()})
        print(f"OR{fanin} problems at both corners:", failures(final[fanin]) or "none")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
