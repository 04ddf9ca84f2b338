import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sudyn.build import Builder
from sudyn.netlist import read_cell
from sudyn.verilog import read_ports
from sudyn.writers import write_gds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "generator"
DECK = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")

BUILDS = [("rowtrack", "double"), ("tiegate", "single")]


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
    for name, height in BUILDS:
        build(name, height, out)
    return out


@pytest.fixture(scope="module")
def forced(tmp_path_factory):
    """The rowtrack case drawn with a Metal2 track over a row wherever one is allowed."""
    original = Builder.row_choices

    def with_tracks(self, channel, crossings):
        choices = [choice for choice in original(self, channel, crossings) if choice]
        yield from choices or [{}]

    patch = pytest.MonkeyPatch()
    patch.setattr(Builder, "row_choices", with_tracks)
    try:
        cell = read_cell(CASES / "rowtrack.cdl")
        _, ports, directions = read_ports(CASES / "rowtrack.v")
        layout = Builder(cell, ports, directions, "double").build()
    finally:
        patch.undo()
    out = tmp_path_factory.mktemp("forced")
    write_gds(layout, out / "gds" / "rowtrack.gds")
    return out, layout


def test_forced_case_has_row_tracks(forced):
    _, layout = forced
    assert layout.report["row_tracks_used"] >= 1


def test_cases_pass_the_kit_deck(built, forced):
    jobs = [(built / "gds" / f"{name}.gds", built / f"drc_{name}") for name, _ in BUILDS]
    jobs.append((forced[0] / "gds" / "rowtrack.gds", forced[0] / "drc"))
    with ThreadPoolExecutor(len(jobs)) as pool:
        logs = list(pool.map(lambda job: drc(*job), jobs))
    for (gds, _), log in zip(jobs, logs):
        assert "No DRC violations" in log, f"{gds.name}: {log[-1500:]}"


# ECCD netlists with first-guess sizes, as the plan's cells need them routed
@pytest.mark.parametrize("name, height", [("eccd_or8_probe", "double"), ("eccd_or4_probe", "single")])
def test_eccd_probe_routes(tmp_path, name, height):
    build(name, height, tmp_path)
