import re

import networkx
import pytest

from sudyn.route import LEAST, Channel, Overflow, Stripe, Terminal, Track, Wiring, open_columns, row_tracks
from sudyn.template import Template


def channel(template, wiring, terminals, pins=(), stripes=(), low=1000, high=2800):
    return Channel(0, wiring, list(stripes), {"n": [], "p": []}, terminals, set(pins),
                   template.keepout["metal1"], template.pitch_x, low, high)


def gate(net, x, side="np"):
    return Terminal(net, x, side, "poly", 1200, 2600)


def diffusion(net, x, side):
    return Terminal(net, x, side, "metal2", 500, 3200)


# WIRES

def test_straight_gate_in_one_column_takes_no_wire(template, wiring):
    route = channel(template, wiring, [gate("A", 1000)])
    route.make_wires()
    assert route.wires == []


def test_pin_in_one_column_takes_a_pad_not_a_trunk(template, wiring):
    route = channel(template, wiring, [gate("A", 1000), gate("B", 2020), diffusion("B", 1510, "n")], pins=["A"])
    route.make_wires()
    pad = next(w for w in route.wires if w.net == "A")
    assert [t.x for t in pad.terminals] == [1000]
    assert pad.x1 - pad.x0 == wiring.min_length


def test_straight_diffusion_pin_tries_its_stripe_first(template, wiring):
    route = channel(template, wiring, [diffusion("Y", 1510, "np")], pins=["Y"])
    route.make_wires()
    assert route.wires == [] and route.deferred == ["Y"]
    route.make_wires(padded={"Y"})
    assert [w.net for w in route.wires] == ["Y"]


# CAPACITY

def overlapping(count, wiring):
    """count nets whose trunks all cross x = 3000, each with its own input gate to land."""
    terminals = []
    for index in range(count):
        net = f"n{index}"
        terminals += [gate(net, 1000 + 510 * index), gate(net, 5000 + 510 * index)]
    return terminals


@pytest.mark.parametrize("extra, fits", [(0, True), (1, False)])
def test_channel_one_wire_past_its_capacity_overflows(template, wiring, extra, fits):
    low, high = 1000, 1000 + 3 * template.level_pitch
    count = template.levels(low, high) + extra
    route = channel(template, wiring, overlapping(count, wiring), low=low, high=high)
    if fits:
        route.route()
        ys = sorted(w.y for w in route.wires)
        assert all(b - a >= template.level_pitch for a, b in zip(ys, ys[1:]))
        return
    with pytest.raises(Overflow) as error:
        route.route()
    message = str(error.value)
    for index in range(count):
        assert re.search(rf"\bn{index} at x \d", message)


def test_levels_just_past_the_limit(template):
    pitch = template.level_pitch
    assert template.levels(1000, 1000 + 2 * pitch) == 3
    assert template.levels(1000, 1000 + 2 * pitch - 5) == 2
    assert template.levels(1000, 995) == 0


# VERTICAL CONSTRAINTS

def test_facing_diffusion_of_two_nets_keeps_via_cuts_apart(template, wiring):
    low, high = diffusion("a", 2000, "n"), diffusion("b", 2000, "p")
    gap = wiring.conflict(low, high)
    assert gap > wiring.via_step
    assert wiring.conflict(high, low) == gap and wiring.conflict(low, diffusion("a", 2000, "p")) == 0


@pytest.mark.parametrize("order", [0, 1])
def test_lower_terminal_puts_its_wire_below(template, wiring, order):
    terminals = [diffusion("a", 2000, "n"), diffusion("a", 3020, "n"),
                 diffusion("b", 2000, "p"), diffusion("b", 4040, "p")]
    if order:
        terminals.reverse()
    route = channel(template, wiring, terminals)
    route.make_wires()
    route.assign()
    a, b = (next(w for w in route.wires if w.net == net) for net in "ab")
    assert b.y - a.y >= wiring.conflict(diffusion("a", 2000, "n"), diffusion("b", 2000, "p"))


# a runs below b at x 1000 and above it at x 3000
CYCLE = [diffusion("a", 1000, "n"), diffusion("b", 1000, "p"), diffusion("b", 3000, "n"), diffusion("a", 3000, "p")]


def test_dogleg_breaks_a_cycle(template, wiring):
    route = channel(template, wiring, CYCLE + [diffusion("a", 2000, "n")])
    route.make_wires()
    route.assign()
    assert [w.net for w in route.wires].count("a") == 2


def test_cycle_without_dogleg_overflows(template, wiring):
    route = channel(template, wiring, CYCLE)
    route.make_wires()
    with pytest.raises(Overflow, match=r"cycle.*\ba\b.*\bb\b"):
        route.assign()


# BOUNDS

def test_wire_clears_stripes_of_every_net(template, wiring):
    stripe = Stripe("a", 1510, 105, "n", 900, 400, 755)
    route = channel(template, wiring, [diffusion("a", 1510, "n"), gate("a", 2020)], stripes=[stripe], low=0)
    route.make_wires()
    (wire,) = route.wires
    route.bounds(wire)
    assert wire.low == 900 + wiring.m1_space + wiring.height // 2


def test_wire_past_the_channel_has_no_room(template, wiring):
    route = channel(template, wiring, [gate("a", 1000), gate("a", 2020)], low=2000, high=1990)
    route.make_wires()
    with pytest.raises(Overflow, match="no room"):
        route.assign()


# ROW TRACKS

def test_track_needs_three_columns(wiring):
    assert row_tracks([(0, "B"), (1000, "B")], wiring, 400) == []
    tracks = row_tracks([(0, "B"), (1000, "B"), (2000, "B")], wiring, 400)
    assert tracks == [Track("B", (0, 1000, 2000), 400 + wiring.via_m1[1])]


@pytest.mark.parametrize("order", [1, -1])
def test_tracks_go_to_the_nets_with_most_columns(wiring, order):
    columns = [(0, "A"), (500, "B"), (1000, "A"), (1500, "B"), (2000, "A"), (2500, "B"), (3000, "B"),
               (3500, "C"), (4000, "C"), (4500, "C")][::order]
    first, second = row_tracks(columns, wiring, 400)
    assert (first.net, second.net) == ("B", "A")
    assert second.y - first.y == wiring.track_clear


def test_third_net_takes_no_track(wiring):
    columns = [(x, "A") for x in (0, 1000, 2000, 3000)] + [(x, "B") for x in (500, 1500, 2500)]
    columns += [(x, "C") for x in (5000, 6000, 7000)]
    assert [track.net for track in row_tracks(columns, wiring, 400)] == ["A", "B"]


@pytest.mark.parametrize("order", [1, -1])
def test_lower_track_keeps_a_column_outside_the_upper(wiring, order):
    # B has more columns but all inside A's span, so A goes below and B above
    columns = ([(x, "A") for x in (0, 2000, 4000)] + [(x, "B") for x in (1000, 1500, 2500, 3000)])[::order]
    lower, upper = row_tracks(columns, wiring, 400)
    assert (lower.net, upper.net) == ("A", "B")
    assert open_columns(lower, [lower, upper], wiring) == [0, 4000]
    assert open_columns(upper, [lower, upper], wiring) == [1000, 1500, 2500, 3000]


def test_interleaved_nets_keep_one_track(wiring):
    columns = [(x, "A") for x in (0, 1000, 2000)] + [(x, "B") for x in (200, 1200, 2200)]
    assert [track.net for track in row_tracks(columns, wiring, 400)] == ["A"]


# P ROW TRACKS

P_RAIL_END = 3380


@pytest.mark.parametrize("side, rail_end, step", [("n", 400, 1), ("p", P_RAIL_END, -1)])
def test_two_columns_take_a_track_and_one_does_not(wiring, side, rail_end, step):
    assert row_tracks([(0, "B"), (1000, "C")], wiring, rail_end, LEAST, side) == []
    (track,) = row_tracks([(0, "B"), (1000, "B"), (2000, "C")], wiring, rail_end, LEAST, side)
    assert track == Track("B", (0, 1000), rail_end + step * wiring.via_m1[1], side)


@pytest.mark.parametrize("order", [1, -1])
def test_p_tracks_go_to_the_nets_with_most_columns(wiring, order):
    columns = [(0, "A"), (500, "B"), (1000, "A"), (1500, "B"), (2500, "B"), (3500, "C"), (4000, "C")][::order]
    first, second = row_tracks(columns, wiring, P_RAIL_END, LEAST, "p")
    assert (first.net, second.net) == ("B", "A")
    assert first.y == P_RAIL_END - wiring.via_m1[1] and first.y - second.y == wiring.track_clear


def test_third_p_track_is_never_made(wiring):
    columns = [(x, "A") for x in (0, 1000, 2000)] + [(x, "B") for x in (500, 1500)] + [(x, "C") for x in (5000, 6000)]
    assert [track.net for track in row_tracks(columns, wiring, P_RAIL_END, LEAST, "p")] == ["A", "B"]


def test_p_columns_open_to_the_channel_and_to_the_rail(wiring):
    first = Track("A", (0, 4000), 3235, "p")
    second = Track("B", (1500, 2500), 3235 - wiring.track_clear, "p")
    tracks = [first, second, Track("C", (1000, 2000), 545)]
    assert open_columns(first, tracks, wiring) == [0, 4000]
    assert open_columns(first, tracks, wiring, railward=True) == [0, 4000]
    assert open_columns(second, tracks, wiring) == [1500, 2500]
    assert open_columns(second, tracks, wiring, railward=True) == []


def test_branch_past_a_p_track_starts_low_enough_to_need_no_metal2_above(template, wiring):
    lifted = Terminal("A", 1000, "p", "metal2", p_from=2800, lifted="p")
    plain = Terminal("A", 2000, "p", "metal2", p_from=2800)
    route = channel(template, wiring, [lifted, plain], high=3300)
    route.make_wires()
    route.bounds(route.wires[0])
    assert route.wires[0].high == 2800 - wiring.lifted_length


@pytest.mark.parametrize("side", ["n", "p"])
def test_branch_from_one_row_stops_short_of_another_nets_track_over_the_other(template, wiring, side):
    pad = wiring.stripe_reach + wiring.space["metal2"]
    track = Track("B", (3000, 4000), 3235 if side == "n" else 545, "p" if side == "n" else "n")
    x0 = track.box(wiring)[0]
    near, far = x0 - pad + 5, x0 - pad
    ends = {"n_from": 1000} if side == "n" else {"p_from": 2800}
    results = []
    for x in (near, far):
        route = Channel(0, wiring, [], {"n": [], "p": []}, [Terminal("A", x, side, "metal2", **ends), gate("A", x - 1000)],
                        set(), template.keepout["metal1"], template.pitch_x, 0, 3780, [track])
        route.make_wires()
        route.bounds(route.wires[0])
        results.append((route.wires[0].low, route.wires[0].high))
    clear = wiring.m2_width + wiring.space["metal2"]
    if side == "n":
        assert results[0][1] == track.y - clear and results[1][1] > track.y - clear
    else:
        assert results[0][0] == track.y + clear and results[1][0] < track.y + clear


def test_track_covers_only_columns_within_metal2_space(wiring):
    track = Track("B", (1000, 2000), 545)
    x0, _, x1, _ = track.box(wiring)
    reach = wiring.m2_width // 2 + wiring.space["metal2"]
    assert track.covers(x0 - reach + 1, wiring) and not track.covers(x0 - reach, wiring)
    assert track.covers(x1 + reach - 1, wiring) and not track.covers(x1 + reach, wiring)


def test_lifted_branch_starts_high_enough_to_need_no_metal2_below(template, wiring):
    from sudyn.layout.primitives import metal2_extension
    assert metal2_extension(wiring.lifted_length) == 0
    assert metal2_extension(wiring.lifted_length - 10) > 0
    lifted = Terminal("A", 1000, "n", "metal2", n_from=1000, lifted="n")
    plain = Terminal("A", 2000, "n", "metal2", n_from=1000)
    route = channel(template, wiring, [lifted, plain], low=0)
    route.make_wires()
    route.bounds(route.wires[0])
    assert route.wires[0].low == 1000 + wiring.lifted_length


def test_track_metal2_blocks_landings_of_other_nets(template, wiring):
    track = Track("B", (1000, 2000), 1500)
    route = Channel(0, wiring, [], {"n": [], "p": []}, [gate("A", 1440, "n")], {"A"}, template.keepout["metal1"],
                    template.pitch_x, 1000, 2800, [track])
    boxes = route.metal2()
    assert ("B", track.box(wiring), None) in boxes
    assert route.blockers("A", 1440, 1500, boxes) == ["B"]
    assert route.blockers("A", 1440, 1500 + wiring.landing_gap, boxes) == []


def test_dogleg_keeps_landing_orders_on_the_right_wires(template, wiring):
    # X below Y at 1000, Y below X at 2400: X is cut at 1700, and an order that the landing of
    # pin P at 3400 put on X goes to the part of X beside it
    terminals = [diffusion("X", 1000, "n"), diffusion("Y", 1200, "p"), diffusion("X", 1700, "n"),
                 diffusion("Y", 2200, "n"), diffusion("X", 2400, "p"), gate("P", 3400, "n")]
    route = channel(template, wiring, terminals, pins=["P"])
    route.make_wires()
    index = {w.net: i for i, w in enumerate(route.wires)}
    route.forced = [(index["X"], index["P"], 455)]
    route.choice = {index["P"]: 3360}
    cycle = networkx.find_cycle(route.vertical())
    assert route.dogleg(cycle)
    pin = next(i for i, w in enumerate(route.wires) if w.net == "P")
    (a, b, _), = route.forced
    assert b == pin and route.wires[a].net == "X"
    assert route.wires[a].x1 == max(w.x1 for w in route.wires if w.net == "X")
    assert route.choice == {pin: 3360}
