from pathlib import Path

import pytest

from sudyn.build import LEAST, Builder, Variant
from sudyn.netlist import read_cell
from sudyn.place import Half
from sudyn.route import Overflow
from sudyn.template import up
from sudyn.verilog import read_ports

CASES = Path(__file__).resolve().parent / "cases" / "generator"


@pytest.fixture(scope="module")
def routed():
    """Every placement of the P-side front end at double height that routes with tracks over both rows,
    where A and B both have P columns in each half and cross the VDD rail."""
    cell = read_cell(CASES / "prowtrack.cdl")
    _, ports, directions = read_ports(CASES / "prowtrack.v")
    builder = Builder(cell, ports, directions, "double", limit=40)
    results = []
    for right, _, slot_lists in builder.queue([]):
        halves = [Half(i, slots).lay(builder.spacing, 0) for i, slots in enumerate(slot_lists)]
        width = up(right + builder.spacing.first, builder.template.site) + builder.template.site
        for down in (False, True):
            try:
                results.append(builder.route(halves, width, Variant(LEAST, "np", down)))
            except Overflow:
                pass
    assert results
    return builder, results


def test_no_crossing_passes_over_another_nets_p_track(routed):
    builder, results = routed
    checked = 0
    for result in results:
        tracks = [track for channel in result["channels"] for track in channel.row_tracks if track.side == "p"]
        assert {track.net for track in tracks} == {"A", "B"}
        for net, x in result["crossings"].items():
            assert not any(track.net != net and track.covers(x, builder.wiring) for track in tracks), (net, x)
            checked += 1
    assert checked


def test_a_crossing_ends_on_its_own_p_track(routed):
    builder, results = routed
    joins = 0
    for result in results:
        for net, x in result["crossings"].items():
            for channel in result["channels"]:
                if any(t.net == net and t.crossing for t in channel.terminals):
                    continue
                track = next(t for t in channel.row_tracks if t.net == net and t.side == "p")
                assert x in track.xs
                joins += 1
    assert joins
