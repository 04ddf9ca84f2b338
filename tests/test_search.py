from pathlib import Path

import pytest

from sudyn.build import Builder
from sudyn.cli import cell_of
from sudyn.place import PlacementError
from sudyn.route import Channel, Overflow, Stripe, Terminal
from sudyn.template import Template
from sudyn.verilog import read_ports

ROOT = Path(__file__).resolve().parents[1]
INV = ROOT / "tests" / "cases" / "generator" / "case_inv.cdl"


def channel(template, wiring, terminals, stripes=(), low=0, high=2800):
    return Channel(0, wiring, list(stripes), {"n": [], "p": []}, terminals, set(),
                   template.keepout["metal1"], template.pitch_x, low, high)


def spanning(count, x):
    """count nets whose wires all run over column x."""
    terminals = []
    for index in range(count):
        net = f"n{index}"
        terminals += [Terminal(net, x - 2000 + 300 * index, "np", "poly", 1200, 2600),
                      Terminal(net, x + 2000 + 300 * index, "np", "poly", 1200, 2600)]
    return terminals


# CAPACITY OF A COLUMN

def stripe_at(x, end):
    return Stripe("s", x, 105, "n", end, 400, None)


@pytest.mark.parametrize("extra, crowded", [(0, False), (1, True)])
def test_column_one_net_past_its_capacity_is_crowded(template, wiring, extra, crowded):
    end = 1500
    low = end + wiring.m1_space + wiring.height // 2
    route = channel(template, wiring, spanning(3 + extra, 4000), [stripe_at(4000, end)],
                    high=low + 2 * template.level_pitch)
    route.make_wires()
    assert route.capacity(4000) == 3
    assert bool(route.crowded()) == crowded
    if crowded:
        with pytest.raises(Overflow, match="too little room") as error:
            route.route()
        assert error.value.kind == "channel"


@pytest.mark.parametrize("gap, counted", [(0, False), (-1, True)])
def test_stripe_counts_within_metal1_space_of_the_column(template, wiring, gap, counted):
    end = 1500
    reach = 105 + wiring.m1_space
    route = channel(template, wiring, [], [stripe_at(4000 + reach + gap, end)], high=2800)
    free = template.levels(0, 2800)
    assert (route.capacity(4000) < free) == counted


# ESTIMATE

@pytest.mark.parametrize("extra, misfits", [(0, 0), (1, 1)])
def test_estimate_counts_wires_past_the_channel(template, wiring, extra, misfits):
    low, high = 1000, 1000 + 3 * template.level_pitch
    count = template.levels(low, high) + extra
    route = channel(template, wiring, spanning(count, 4000), low=low, high=high)
    assert route.estimate() == misfits


def test_estimate_of_a_cycle_is_every_wire(template, wiring):
    # a above b at one column and below it at another, with no column left for a dogleg
    terminals = [Terminal("a", 1000, "n", "metal2", 800, 3000), Terminal("b", 1000, "p", "metal2", 800, 3000),
                 Terminal("b", 1510, "n", "metal2", 800, 3000), Terminal("a", 1510, "p", "metal2", 800, 3000)]
    route = channel(template, wiring, terminals, low=1000, high=2800)
    assert route.estimate() == len(route.wires) == 2


# SEARCH ORDER

class Stub(Builder):
    """A builder whose candidates, estimates and routes are given: (width, misfits, routes) each."""

    def __init__(self, candidates, search=2):
        self.candidates = candidates
        self.search = search
        self.template = Template("single")
        self.spacing = type("Spacing", (), {"first": 0})()
        self.routed = []
        self.cell = type("Cell", (), {"name": "stub"})()

    def queue(self, failures):
        return [(width, (0, 0), [[number]]) for number, (width, _, _) in enumerate(self.candidates)]

    def estimate(self, slot_lists, width):
        misfits = self.candidates[slot_lists[0][0]][1]
        return misfits + (width > self.candidates[slot_lists[0][0]][0])

    def attempt(self, queue, width, extra, number, failures):
        if extra:
            return None
        self.routed.append(number)
        return {"width": width, "number": number} if self.candidates[number][2] else None

    def draw(self, result):
        return result


def test_narrowest_expected_candidate_is_routed_first():
    site = Template("single").site
    stub = Stub([(3 * site, 0, True), (2 * site, 0, True), (site, 2, False)])
    result = stub.build()
    assert result["number"] == 1 and stub.routed == [1, 2]
    assert result["tried"] == 2


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_search_takes_fewest_misfits_first(first, second):
    site = Template("single").site
    stub = Stub([(4 * site, 0, True), (site, first, first < second), (2 * site, second, second < first)], search=1)
    result = stub.build()
    assert stub.routed[0] == 0
    assert result["number"] == (1 if first < second else 2)


def test_search_stops_at_its_count():
    site = Template("single").site
    # the one narrower candidate that routes comes third by misfits, past a search of two
    stub = Stub([(5 * site, 0, True), (site, 1, False), (2 * site, 2, False), (3 * site, 3, True)], search=2)
    result = stub.build()
    assert result["number"] == 0 and stub.routed == [0, 1, 2]


def test_nothing_expected_routes_every_candidate_by_misfits():
    site = Template("single").site
    stub = Stub([(site, 3, False), (2 * site, 1, False), (3 * site, 2, True)], search=0)
    result = stub.build()
    assert stub.routed == [1, 2] and result["number"] == 2


def test_no_candidate_routes_fails():
    site = Template("single").site
    stub = Stub([(site, 0, False), (2 * site, 1, False)])
    with pytest.raises(PlacementError, match="no placement routes"):
        stub.build()


def test_real_cell_routes_its_first_candidate():
    subckt = cell_of(INV, None)
    _, ports, directions = read_ports(INV.with_suffix(".v"), subckt.name)
    layout = Builder(subckt, ports, directions, "single").build()
    assert layout.report["tried"] == 1


# SPLITS BY GROUPS ON A COUNT OF THEIR OWN

ECCD = ROOT / "cells" / "sudyn_eccd_or8_1.cdl"


def marks(queue):
    from sudyn.place import signature
    return [tuple(signature(slots) for slots in slot_lists) for _, _, slot_lists in queue]


@pytest.fixture(scope="module")
def eccd_queue():
    # the ECCD OR8 has splits by groups (its inputs four a half) that no Kernighan-Lin cut finds
    subckt = cell_of(ECCD, None)
    _, ports, directions = read_ports(ECCD.with_suffix(".v"), subckt.name)
    builder = Builder(subckt, ports, directions, "double", limit=12)
    builder.grouped = 0
    return builder, marks(builder.queue([]))


@pytest.mark.parametrize("grouped", [1, 4])
def test_balanced_splits_never_crowd_out_the_cuts(eccd_queue, grouped):
    builder, cuts = eccd_queue
    builder.grouped = grouped
    both = marks(builder.queue([]))
    assert len(cuts) == builder.limit
    assert [m for m in both if m in cuts] == cuts
    assert len(both) == len(cuts) + grouped
