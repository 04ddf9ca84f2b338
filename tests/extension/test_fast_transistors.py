import fnmatch
import os
import re
import tomllib
from itertools import product
from pathlib import Path

import pytest

from sudyn.characterize import crosscheck
from sudyn.characterize.decks import corner_header, include
from sudyn.characterize.setup import Corner

ROOT = Path(__file__).resolve().parents[2]
NETLISTS = ROOT / "build" / "extracted"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CELLS = ("sudyn_eccd_ref", "sudyn_eccd_or4_1", "sudyn_eccd_or8_1", "sudyn_eccd_or16_1", "sudyn_sfld_or8_1",
         "sudyn_sfld_or16_1", "sudyn_ckd_or8_1")
BENCHES = ("eccd_eval", "block_latch", "hold")

# The specification's corners are tt and ss, so signoff never runs fast transistors; these are the
# four ends of its supply and temperature range with the kit's ff models
POINTS = list(product((1.08, 1.2), (25, 125)))


def pending_rows():
    keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]
    return [key.split(":", 2)[2] for key in keys if key.startswith("sudyn:spec:")]


def rows_of(bench):
    """(figure, min, max) of every specification row on one bench, less those that signoff/pending holds."""
    rows = []
    pending = pending_rows()
    for path in (ROOT / "signoff" / "sudyn.toml", ROOT / "signoff" / "sudyn.limits.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            held = any(fnmatch.fnmatchcase(row["name"], pattern) for pattern in pending)
            if row["figure"].startswith(f"{bench}.") and not row.get("stretch") and not held:
                rows.append((row["figure"].split(".", 1)[1], row.get("min"), row.get("max")))
    if not rows:
        pytest.fail(f"no specification row on the bench {bench}")
    return rows


def deck_of(bench, vdd, temp):
    decks = {entry["name"]: entry["deck"] for entry in tomllib.loads((ROOT / "signoff" / "sudyn.toml").read_text())["bench"]}
    body = (ROOT / decks[bench]).read_text().splitlines()
    corner = Corner(f"ff_{vdd:g}V_{temp:g}C", "ff", vdd, temp)
    lines = [body[0], corner_header(corner)]
    for name in CELLS:
        netlist = NETLISTS / f"{name}.spice"
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing; these checks run after make extract-extension")
        lines.append(include(NETLISTS, name))
    for line in body[1:]:
        lines.append(f'.include "{STDCELL}"' if line.split() == [".include", "sg13g2_stdcell.spice"] else line)
    return "\n".join(lines) + "\n"


def printed(output, name, label):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)(?:\s|$)", output, re.MULTILINE)
    if len(found) != 1:
        pytest.fail(f"{label}: {name} printed {len(found)} times")
    return float(found[0])


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fast")
    jobs = [(folder / f"{bench}_{vdd:g}V_{temp:g}C", deck_of(bench, vdd, temp))
            for bench in BENCHES for vdd, temp in POINTS]
    runs = iter(crosscheck.simulate_all(jobs))
    return {(bench, vdd, temp): next(runs) for bench in BENCHES for vdd, temp in POINTS}


@pytest.mark.parametrize("vdd, temp", POINTS)
@pytest.mark.parametrize("bench", BENCHES)
def test_rows_hold_with_fast_transistors(outputs, bench, vdd, temp):
    label = f"{bench} at ff, {vdd:g} V, {temp:g} C"
    for name, low, high in rows_of(bench):
        value = printed(outputs[(bench, vdd, temp)], name, label)
        assert low is None or value >= low, f"{label}: {name} = {value:g} under {low:g}"
        assert high is None or value <= high, f"{label}: {name} = {value:g} over {high:g}"
