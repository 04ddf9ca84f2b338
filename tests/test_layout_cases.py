import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "generator"
DECK = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")

# cell, height, Metal2 row tracks the placement needs
BUILDS = [("rowtrack", "double", 1), ("tiegate", "single", 0)]


def build(name, height, out):
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    run = subprocess.run([sys.executable, "-m", "sudyn.cli", "build", str(CASES / f"{name}.cdl"),
                          "--height", height, "--out", str(out)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return json.loads((out / "reports" / f"{name}.json").read_text())


def drc(gds, folder):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    run = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), str(Path(root) / DECK), f"--path={gds}",
                          f"--run_dir={folder}", "--no_density"], capture_output=True, text=True, timeout=600)
    return run.stdout + run.stderr


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cases")
    return out, {name: build(name, height, out) for name, height, _ in BUILDS}


@pytest.mark.parametrize("name, height, rows", BUILDS)
def test_case_needs_its_row_tracks(built, name, height, rows):
    _, reports = built
    assert reports[name]["row_tracks_used"] == rows


def test_cases_pass_the_kit_deck(built):
    out, _ = built
    with ThreadPoolExecutor(len(BUILDS)) as pool:
        logs = list(pool.map(lambda b: drc(out / "gds" / f"{b[0]}.gds", out / f"drc_{b[0]}"), BUILDS))
    for (name, _, _), log in zip(BUILDS, logs):
        assert "No DRC violations" in log, f"{name}: {log[-1500:]}"


# ECCD netlists with first-guess sizes, as the plan's cells need them routed
@pytest.mark.parametrize("name, height", [("eccd_or8_probe", "double"), ("eccd_or4_probe", "single")])
def test_eccd_probe_routes(tmp_path, name, height):
    build(name, height, tmp_path)
