import pytest

from sudyn.build import Builder
from sudyn.netlist import read_cell
from sudyn.route import Terminal
from pathlib import Path

from sudyn.place import Column, Row

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def builder():
    cell = read_cell(ROOT / "tests" / "cases" / "generator" / "rowtrack.cdl")
    ports = ["Y", "A0", "A1", "A2", "A3", "VDD", "VSS"]
    return Builder(cell, ports, {p: "INOUT" for p in ports})


def channel_of(terminals, width=500):
    rows = {}
    for side, kind in (("n", "nmos"), ("p", "pmos")):
        rows[side] = Row(kind, 0)
        rows[side].columns = [Column(x, "B", "sd", width) for x in (1000, 2020)]
    return {"terminals": terminals, **rows}


def test_row_track_keeps_one_link_near_the_other_terminals(builder):
    terminals = [Terminal("B", x, "p", "metal2") for x in (1000, 2020, 3040)]
    terminals += [Terminal("B", 2800, "n", "poly"), Terminal("C", 500, "n", "poly")]
    kept, moved = builder.use_row_track(terminals, "p", "B", set(), {})
    assert moved == [1000, 2020, 3040]
    links = [t for t in kept if t.net == "B" and t.layer == "metal2"]
    assert [t.x for t in links] == [3040]


def test_row_track_of_a_local_net_needs_no_link(builder):
    terminals = [Terminal("B", x, "n", "metal2") for x in (1000, 2020)] + [Terminal("C", 500, "n", "poly")]
    kept, moved = builder.use_row_track(terminals, "n", "B", set(), {})
    assert moved == [1000, 2020] and [t.net for t in kept] == ["C"]


@pytest.mark.parametrize("crossing, allowed", [(1000 - 500, False), (1000 - 501, True), (2020 + 500, False), (2020 + 501, True)])
def test_p_row_track_keeps_clear_of_crossings(builder, crossing, allowed):
    terminals = [Terminal("B", x, "p", "metal2") for x in (1000, 2020)]
    choices = list(builder.row_choices(channel_of(terminals), {"X": crossing}))
    assert ({"p": "B"} in choices) is allowed


def test_row_tracks_clear_the_via_pads(builder):
    wiring = builder.wiring
    for kind in ("nmos", "pmos"):
        row = Row(kind, 0)
        row.columns = [Column(1000, "B", "sd", 500), Column(1510, "C", "sd", 300)]
        y = builder.row_track_y(row)
        for column in row.columns:
            via = builder.via_y(row, column.w)
            gap = abs(via - y) - wiring.stripe_reach - wiring.m2_width // 2
            assert gap >= wiring.space["metal2"]


@pytest.mark.parametrize("width, fits", [(500, True), (345, True), (340, False), (300, False)])
def test_row_tracks_keep_off_the_edges(builder, width, fits):
    terminals = [Terminal("B", x, side, "metal2") for x in (1000, 2020) for side in "np"]
    choices = list(builder.row_choices(channel_of(terminals, width), {}))
    assert ({"n": "B"} in choices) is fits and ({"p": "B"} in choices) is fits
