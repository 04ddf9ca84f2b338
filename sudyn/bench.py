import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path


def time_build(netlist, height, out):
    """Wall time of one build on one core, and whether it succeeded."""
    command = [sys.executable, "-m", "sudyn.cli", "build", str(netlist), "--height", height, "--out", str(out)]
    if shutil.which("taskset"):
        command = ["taskset", "-c", "0"] + command
    start = time.perf_counter()
    run = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return time.perf_counter() - start, run.returncode == 0, (run.stdout + run.stderr).strip().splitlines()


def count_devices(netlist):
    return sum(1 for line in Path(netlist).read_text().splitlines() if line[:1] in "Mm")


def main(argv=None):
    jobs = [item.rsplit(":", 1) for item in (argv if argv is not None else sys.argv[1:])]
    if not jobs or any(len(job) != 2 or job[1] not in ("single", "double") for job in jobs):
        print("usage: python -m sudyn.bench NETLIST:single|double ...", file=sys.stderr)
        return 2
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for netlist, height in jobs:
            seconds, ok, lines = time_build(netlist, height, Path(folder))
            # a build prints its size first and its folds after, a refusal its cause last
            rows.append((Path(netlist).stem, height, count_devices(netlist), seconds, "built" if ok else "failed",
                         (lines[0] if ok else lines[-1]) if lines else ""))
    print(f"{'cell':<20} {'height':<7} {'devices':>7} {'seconds':>8}  result")
    for name, height, devices, seconds, result, last in rows:
        print(f"{name:<20} {height:<7} {devices:>7} {seconds:>8.2f}  {result}: {last[:120]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
