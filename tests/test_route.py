import re

import pytest

from sudyn.route import Overflow, Terminal, Wiring, constraints, route_channel
from sudyn.template import Template


@pytest.fixture(scope="module")
def template():
    return Template("double")


@pytest.fixture(scope="module")
def wiring(template):
    return Wiring(template)


def route(terminals, template, wiring, pins=()):
    return route_channel(0, terminals, set(pins), template.tracks(500, 500), wiring, template)


def at(net, x, side="n", layer="metal2"):
    return Terminal(net, x, side, layer)


# CONSTRAINT CYCLES

# a runs below b at x 1000 and above it at x 3000
CYCLE = [at("a", 1000, "n"), at("b", 1000, "p"), at("b", 3000, "n"), at("a", 3000, "p")]


def test_dogleg_breaks_a_cycle(template, wiring):
    result = route(CYCLE + [at("a", 2000, "n")], template, wiring)
    assert [s.net for s in result.segments].count("a") == 2

    graph = constraints(result.segments, wiring)
    assert graph.number_of_edges() > 0
    by_id = {id(s): s for s in result.segments}
    for lower, upper, data in graph.edges(data=True):
        assert by_id[upper].track >= by_id[lower].track + data["gap"]


def test_dogleg_routes_in_a_taller_channel(template, wiring):
    tracks = template.tracks(500, 500)
    tracks = tracks + [tracks[-1] + template.pitch_y]
    result = route_channel(0, CYCLE + [at("a", 2000, "n")], set(), tracks, wiring, template)
    low, high = sorted(s.track for s in result.segments if s.net == "a")
    (middle,) = [s.track for s in result.segments if s.net == "b"]
    assert low < middle < high


def test_cycle_without_dogleg_overflows(template, wiring):
    with pytest.raises(Overflow) as error:
        route(CYCLE, template, wiring)
    assert re.search(r"\ba\b", str(error.value)) and re.search(r"\bb\b", str(error.value))


# CAPACITY

def test_too_many_nets_overflow(template, wiring):
    count = len(template.tracks(500, 500)) + 2
    terminals = [at(f"n{i}", 1000 + 500 * i) for i in range(count)]
    terminals += [at(f"n{i}", 6000 + 500 * i) for i in range(count)]
    with pytest.raises(Overflow) as error:
        route(terminals, template, wiring)

    reach = wiring.reach["metal2"]
    message = str(error.value)
    for i in (count - 2, count - 1):
        x0, x1 = 1000 + 500 * i - reach, 6000 + 500 * i + reach
        assert f"n{i} at x {x0 / 1000:.3f}..{x1 / 1000:.3f}" in message
    assert "n0 " not in message


def test_crowded_terminals_overflow(template, wiring):
    gap = wiring.pad["metal2"] + wiring.space["metal2"] - 10
    with pytest.raises(Overflow, match="c at x"):
        route([at("c", 1000, "n"), at("c", 1000 + gap, "p")], template, wiring)


# SEGMENT LENGTHS

@pytest.mark.parametrize("x", [1000, 1200, 1440, 1700])
def test_pin_holds_a_track_with_its_via(template, wiring, x):
    result = route([at("y", x, "n", "poly")], template, wiring, pins=["y"])
    (pin,) = result.segments
    assert pin.pin
    assert pin.x1 - pin.x0 >= 360

    reach = wiring.reach["metal2"]
    assert any(pin.x0 <= k * 480 - reach and pin.x1 >= k * 480 + reach
               for k in range(pin.x0 // 480, pin.x1 // 480 + 2))


def test_short_segment_is_stretched(template, wiring):
    result = route([at("s", 1000, "n", "poly"), at("s", 1000, "p", "poly")], template, wiring)
    (segment,) = result.segments
    assert not segment.pin
    assert segment.x1 - segment.x0 >= wiring.min_length


# LEFT-EDGE PACKING

@pytest.mark.parametrize("slack, shared", [(0, True), (-5, False)])
def test_left_edge_spacing(template, wiring, slack, shared):
    reach = wiring.reach["metal2"]
    first = [at("a", 1000), at("a", 2000)]
    start = 2000 + reach + wiring.m1_space + slack + reach
    second = [at("b", start), at("b", start + 1000)]
    result = route(first + second, template, wiring)

    a, b = sorted(result.segments, key=lambda s: s.net)
    assert b.x0 - a.x1 == wiring.m1_space + slack
    assert (a.track == b.track) == shared
