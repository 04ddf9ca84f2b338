import os
import subprocess
import sys
from pathlib import Path

import pytest

from sudyn.build import Layout
from sudyn.layout import primitives
from sudyn.template import Template
from sudyn.writers import write_gds

DECK = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")


def sheet():
    layout = Layout("sudyn_primitives", 0, 0, Template(), [], {})
    primitives.ntap1(layout, 0, 0, 1000, 1000, "VDD")
    primitives.ptap1(layout, 4000, 0, 1000, 1000, "VSS")
    primitives.ptap1(layout, 7000, 0, 500, 500, "VSS")
    return layout


@pytest.mark.parametrize("tie", [primitives.ntap1, primitives.ptap1])
def test_ties_below_the_minimum_area_are_refused(tie):
    layout = Layout("small", 0, 0, Template(), [], {})
    with pytest.raises(ValueError, match="minimum"):
        tie(layout, 0, 0, 300, 300, "X")


def test_ntap1_keeps_the_kit_nbulay():
    shapes = [s for s in sheet().shapes if s.layer == "nbulay_drw"]
    assert len(shapes) == 1
    x0, y0, x1, y1 = shapes[0].box
    assert (x1 - x0, y1 - y0) == (1480, 1480)


def test_contact_array_uses_wide_spacing_past_four_rows():
    layout = Layout("array", 0, 0, Template(), [], {})
    primitives.contact_array(layout, 0, 0, 2000, 2000)
    xs = sorted({s.box[0] for s in layout.shapes if s.layer == "cont_drw"})
    assert len(xs) >= 4 and xs[1] - xs[0] == 160 + 200


def test_ties_pass_the_kit_deck(tmp_path):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    gds = tmp_path / "sudyn_primitives.gds"
    write_gds(sheet(), gds)
    run = subprocess.run(
        [os.environ.get("PYTHON_EXE", sys.executable), str(Path(root) / DECK), f"--path={gds}",
         f"--run_dir={tmp_path / 'drc'}", "--no_density"],
        capture_output=True, text=True, timeout=600,
    )
    log = run.stdout + run.stderr
    assert "No DRC violations" in log, log[-2000:]


def test_metal2_extension_reaches_the_area_exactly():
    # 200 nm wide, a 145 nm endcap at the stripe and a 290 by 200 nm pad at the trunk
    width, cap = 200, 145
    enough = (144000 - (290 - width) * width) // width - cap
    assert primitives.metal2_extension(enough) == 0
    assert primitives.metal2_extension(enough - 10) == 10
    assert primitives.metal2_extension(enough - 10, ("stripe", "open")) == 0


def test_branch_ends_in_a_pad_with_side_endcaps():
    layout = Layout("branch", 0, 0, Template(), [], {})
    primitives.metal2(layout, 1000, 0, 2000, "N")
    boxes = sorted(s.box for s in layout.shapes)
    assert (1000 - 145, 2000 - 100, 1000 + 145, 2000 + 100) in boxes
    assert (1000 - 100, -145, 1000 + 100, 2000) in boxes
