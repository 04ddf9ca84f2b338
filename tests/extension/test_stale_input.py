import os
import re
from pathlib import Path

import pytest

from sudyn.characterize import crosscheck
from sudyn.characterize.decks import corner_header, include
from sudyn.characterize.setup import corners_of, load_toml
from sudyn.characterize.windows import read_constraints

ROOT = Path(__file__).resolve().parents[2]
NAME = "sudyn_sfld_or16_1"
PIN = "A0"
CONFIG = ROOT / "signoff" / "sudyn.toml"
NETLISTS = ROOT / "build" / "extracted"
LIBRARIES = Path(os.environ.get("EXTENSION_LIBERTY_DIR", ROOT / "build" / "lib"))
DATA_SLEWS = (0.02, 1.0)  # ns, the ends of the tables
CLOCK_SLEWS = (0.02, 1.0)
LOADS = (1e-15, 70e-15)
# ns between CLK's fall and its next rise, 50 % to 50 %: the half period of the block's 5 ns clock, and
# the 1 ns of a fast clock
PRECHARGES = (2.5, 1.0)
FIRST_FALL = 2.0  # ns, CLK's first fall, after an evaluation with the input high
WATCH = 3.0  # ns after CLK's next rise
SHARE = 0.1  # of VDD, the characteriser's criterion


def safe_side(value):
    """A setup limit moved 5 % or 2 ps, whichever is larger, to the side that leaves more time."""
    return value + max(0.05 * abs(value), 0.002)


def ramp(slew):
    return slew / 0.6


def deck(corner, points, precharge):
    """One run per (data slew, clock slew, setup, load): an evaluation with the pin high, a precharge with it
    still high, and its fall `setup` ns before CLK rises again."""
    vdd = corner.vdd
    ports = "Y CLK " + " ".join(f"A{index}" for index in range(16)) + " VDD VSS"
    lines = [f"* stale input of {NAME} at {corner.name}", corner_header(corner), include(NETLISTS, NAME),
             f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", "vCLK CLK 0 pwl(0 0 1 0)", f"v{PIN} {PIN} 0 pwl(0 0 1 0)"]
    lines += [f"v{pin} {pin} 0 0" for pin in ports.split()[2:-2] if pin != PIN]
    lines += [f"xdut {ports} {NAME}", "cload Y 0 1f", ".control", "set noaskquit"]
    for number, (data_slew, clock_slew, setup, load) in enumerate(points):
        rise = FIRST_FALL + precharge
        clock, data = ramp(clock_slew) / 2, ramp(data_slew) / 2
        fall = rise - setup
        lines += [f"alter @vCLK[pwl] = [ 0 {vdd:g} {FIRST_FALL - clock:g}n {vdd:g} {FIRST_FALL + clock:g}n 0 "
                  f"{rise - clock:g}n 0 {rise + clock:g}n {vdd:g} ]",
                  f"alter @v{PIN}[pwl] = [ 0 {vdd:g} {fall - data:g}n {vdd:g} {fall + data:g}n 0 ]",
                  f"alter cload {load:g}",
                  f"tran 1p {rise + WATCH:g}n 0 5p",
                  f"meas tran y_first find v(Y) at={FIRST_FALL - clock:g}n",
                  f"meas tran y_top max v(Y) from={rise:g}n to={rise + WATCH:g}n",
                  f"echo point {number} $&y_first $&y_top", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module", params=PRECHARGES, ids=lambda precharge: f"{precharge:g}ns")
def runs(request, tmp_path_factory):
    """{(corner, data slew, clock slew, load): (setup ns, Y after the first evaluation, highest Y after CLK's rise)}."""
    for path in [NETLISTS / f"{NAME}.spice"]:
        if not path.is_file():
            pytest.fail(f"{path} is missing; these checks run after make characterize-extension")
    folder = tmp_path_factory.mktemp("stale")
    precharge = request.param
    config = load_toml(CONFIG, ROOT)
    jobs, plans = [], []
    for corner in corners_of(config):
        library = LIBRARIES / f"sudyn_ext_{corner.name}.lib"
        if not library.is_file():
            pytest.fail(f"{library} is missing; these checks run after make characterize-extension")
        points = []
        for data_slew in DATA_SLEWS:
            limits = read_constraints(library, NAME, "CLK", [PIN], "setup_rising", data_slew)[PIN]
            points += [(data_slew, clock_slew, safe_side(limits[clock_slew]), load)
                       for clock_slew in CLOCK_SLEWS for load in LOADS]
        plans.append((corner, points))
        jobs.append((folder / corner.name, deck(corner, points, precharge)))
    found = {}
    for (corner, points), output in zip(plans, crosscheck.simulate_all(jobs)):
        values = {int(words[1]): (float(words[2]), float(words[3])) for words in
                  (line.split() for line in output.splitlines()) if words[:1] == ["point"] and len(words) == 4}
        if sorted(values) != list(range(len(points))):
            pytest.fail(f"{corner.name}: {len(values)} of {len(points)} points printed")
        for number, (data_slew, clock_slew, setup, load) in enumerate(points):
            found[(corner, data_slew, clock_slew, load)] = (setup, *values[number])
    return found


def test_stale_input_at_its_setup_limit_lets_y_fall(runs):
    """A0 high through an evaluation and the precharge after it, falling at setup_rising less 5 % or 2 ps,
    must leave Y below 10 % of VDD through the next evaluation at every table end, load and corner."""
    stale = []
    for (corner, data_slew, clock_slew, load), (setup, first, top) in runs.items():
        assert first > (1 - SHARE) * corner.vdd, f"{corner.name}: Y at {first:.3g} V after the first evaluation"
        if top >= SHARE * corner.vdd:
            stale.append(f"{corner.name} {data_slew:g}/{clock_slew:g} ns {load * 1e15:g} fF: setup {setup * 1e3:.1f} ps, "
                         f"Y {top:.3g} V")
    assert not stale, "stale 1 at the Liberty's setup_rising: " + "; ".join(stale)
