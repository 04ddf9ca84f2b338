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
BUILDS = [("rowtrack", "double"), ("prowtrack", "double"), ("tiegate", "double"), ("keeper_vdd", "double"), ("long_keeper", "single"),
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
@pytest.mark.parametrize("name, height", [("eccd_or8_probe", "double"), ("eccd_or4_probe", "single"),
                                          ("eccd_ao24_probe", "double")])
def test_eccd_probe_routes(tmp_path, name, height):
    gds = build(name, height, tmp_path, "--limit", "40")
    log = drc(gds, tmp_path / "drc")
    assert "No DRC violations" in log, log[-1500:]


# An N and a P gate of one net at different L: each gate is drawn at its own L over its diffusion
@pytest.mark.parametrize("name, height", [("mixed_l", "single"), ("mixed_l_dh", "double")])
def test_gates_of_one_net_keep_their_own_l(tmp_path, name, height):
    import gdstk
    from sudyn.rules import layer
    library = gdstk.read_gds(str(build(name, height, tmp_path)), unit=1e-9)
    (cell,) = library.top_level()
    shapes = lambda key: [p.bounding_box() for p in cell.get_polygons() if (p.layer, p.datatype) == layer(key)]
    gates, actives = shapes("gatpoly_drw"), shapes("activ_drw")
    nwell = shapes("nwell_drw")
    lengths = {"n": set(), "p": set()}
    for (ax0, ay0), (ax1, ay1) in actives:
        inside = any(wy0 <= ay0 and ay1 <= wy1 for (_, wy0), (_, wy1) in nwell)
        for (gx0, gy0), (gx1, gy1) in gates:
            if gx0 > ax0 and gx1 < ax1 and gy0 < ay0 and gy1 > ay1:   # a poly line across this diffusion
                lengths["p" if inside else "n"].add(round(gx1 - gx0))
    assert lengths == {"n": {180}, "p": {250}}, lengths
