import os
import shutil
import subprocess
import sys

import pytest

from common import CONFIG, CORNER, LOAD, NETLISTS, ROOT, SLEW, cycle_energies, present, run_cycles
from sudyn.characterize import crosscheck
from sudyn.characterize.cycle import CycleError, compare, read_energies

PATCH = ROOT / "tests" / "faults" / "energy_old_convention.patch"
COPIED = ("sudyn", "cells", "lef", "verilog")


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """A copy of the package and its inputs with the old energy convention patched in."""
    copy = tmp_path_factory.mktemp("old_convention") / "copy"
    for name in COPIED:
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    (copy / "signoff").mkdir()
    for path in (ROOT / "signoff").glob("*.toml"):
        shutil.copy(path, copy / "signoff" / path.name)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(present(PATCH))], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"the patch does not apply: {done.stdout}{done.stderr}"
    return copy


def characterise(copy, name, folder):
    """Liberty of one cell at typical from the patched copy."""
    out, work = folder / "lib", folder / "work"
    command = [sys.executable, "-m", "sudyn.characterize", str(CONFIG.relative_to(ROOT)), "--cell", name,
               "--corner", CORNER, "--netlists", str(NETLISTS), "--out", str(out), "--work", str(work),
               "--jobs", "2"]
    env = {**os.environ, "PYTHONPATH": str(copy), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True, env=env)
    assert done.returncode == 0, f"the patched characteriser failed: {done.stderr[-2000:]}"
    return present(out / f"sudyn_{CORNER}.lib")


def test_patch_is_marked_as_a_test_bug():
    first = present(PATCH).read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


@pytest.mark.parametrize("name", ["sudyn_sfld_or8_1", "sudyn_eccd_or8_1"])
def test_old_convention_fails_the_cycle_check(name, tmp_path, config, corner, netlists, patched):
    liberty = characterise(patched, name, tmp_path)
    cell = crosscheck.cell_of(config, name)

    # The old states of a gate that is not footless have no CLK high with every input low, which both
    # cycles need, so the check refuses that Liberty. Any other refusal is a broken run, not a catch.
    try:
        energy = read_energies(liberty, name, cell.clock, cell.data, cell.output, SLEW, LOAD)
    except CycleError as error:
        low = "&".join([cell.clock] + [f"!{pin}" for pin in cell.data])
        assert f"no leakage state {low}" in str(error), f"the patched Liberty is not readable: {error}"
        print(f"{name}, old convention: {error}")
        return

    cycles = run_cycles(tmp_path / "cycles", config, corner, netlists, {name: energy})
    misses = []
    for evaluating in (True, False):
        label = f"{name} {'evaluating' if evaluating else 'idle'} cycle, old convention"
        measured, expected = cycle_energies(cycles[(name, evaluating)], energy, evaluating, corner.vdd, label)
        print(f"{label}: simulated {measured * 1e15:.5g} fJ, Liberty {expected * 1e15:.5g} fJ "
              f"({(expected - measured) / measured:+.2%})")
        try:
            compare(measured, expected, label=label)
        except CycleError as error:
            misses.append(str(error))
    assert misses, f"the cycle check passed {name} with the old energy convention"
