import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "generator"
DECK = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")

# Double-height cases that no signoff configuration draws
BUILDS = [("rowtrack", "double"), ("tiegate", "double"), ("keeper_vdd", "double"), ("long_keeper", "single"),
          ("long_keeper", "double")]


def build(name, height, out, *options):
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    run = subprocess.run([sys.executable, "-m", "sudyn.cli", "build", str(CASES / f"{name}.cdl"),
                          "--height", height, "--out", str(out), *options], cwd=ROOT, env=env, capture_output=True,
                         text=True, timeout=900)
    assert run.returncode == 0, run.stderr
    return out / "gds" / f"{name}.gds"


def drc(gds, folder):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    run = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), str(Path(root) / DECK), f"--path={gds}",
                          f"--run_dir={folder}", "--no_density"], capture_output=True, text=True, timeout=600)
    return run.stdout + run.stderr


def test_double_height_cases_pass_the_kit_deck(tmp_path):
    with ThreadPoolExecutor(len(BUILDS)) as pool:
        layouts = list(pool.map(lambda case: build(*case, tmp_path / "_".join(case)), BUILDS))
        logs = list(pool.map(lambda gds: drc(gds, gds.parent.parent / "drc"), layouts))
    for gds, log in zip(layouts, logs):
        assert "No DRC violations" in log, f"{gds.name}: {log[-1500:]}"


# ECCD netlists with first-guess sizes, as the plan's cells need them routed. The limit keeps a
# failing probe under a minute; the default limit takes minutes to fail on the OR8.
@pytest.mark.parametrize("name, height", [("eccd_or8_probe", "double"), ("eccd_or4_probe", "single")])
def test_eccd_probe_routes(tmp_path, name, height):
    gds = build(name, height, tmp_path, "--limit", "40")
    log = drc(gds, tmp_path / "drc")
    assert "No DRC violations" in log, log[-1500:]
