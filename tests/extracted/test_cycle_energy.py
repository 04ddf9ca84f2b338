import pytest

from common import CELLS, LOAD, SLEW, cycle_energies, run_cycles
from sudyn.characterize import crosscheck
from sudyn.characterize.cycle import compare, read_energies


@pytest.fixture(scope="module")
def energies(config, liberty):
    found = {}
    for name in CELLS:
        cell = crosscheck.cell_of(config, name)
        found[name] = read_energies(liberty, name, cell.clock, cell.data, cell.output, SLEW, LOAD)
    return found


@pytest.fixture(scope="module")
def cycles(tmp_path_factory, config, corner, netlists, energies):
    return run_cycles(tmp_path_factory.mktemp("cycles"), config, corner, netlists, energies)


@pytest.mark.parametrize("evaluating", [True, False], ids=["evaluating", "idle"])
@pytest.mark.parametrize("name", CELLS)
def test_cycle_energy(name, evaluating, energies, cycles, corner):
    label = f"{name} {'evaluating' if evaluating else 'idle'} cycle"
    measured, expected = cycle_energies(cycles[(name, evaluating)], energies[name], evaluating, corner.vdd, label)
    print(f"{label}: simulated {measured * 1e15:.5g} fJ, Liberty {expected * 1e15:.5g} fJ "
          f"({(expected - measured) / measured:+.2%})")
    compare(measured, expected, label=label)
