# Channel router
import math
import re

import pytest

from moopa import wire_rc
from moopa.layout.router import (BOTTOM, LEFT, RIGHT, TOP, Channel, ChannelFull, Grid, NetFigures, Pin, RouteError,
                                  check_matched, route)
from moopa.pdk import Kit

GRID = Grid(pitch=0.5, width=0.2, via=0.19, endcap=0.05, side=0.005, least_length=0.72)


def two_pin(net, top, bottom):
    return [Pin(net, TOP, top), Pin(net, BOTTOM, bottom)]


def check_legal(routing):
    """Fail on trunks of two nets that share a track and a column, or branches of two nets that overlap in a column."""
    trunks = routing.trunks
    for index, first in enumerate(trunks):
        for second in trunks[index + 1:]:
            if first.track == second.track and first.left <= second.right and second.left <= first.right:
                assert first.net == second.net, "%s and %s share track %d" % (first.net, second.net, first.track)
                pytest.fail("two parts of %s share track %d" % (first.net, first.track))
    branches = routing.branches
    for index, first in enumerate(branches):
        for second in branches[index + 1:]:
            if first.column == second.column and first.net != second.net:
                apart = max(first.y1, second.y1) - min(first.y2, second.y2)
                assert apart >= GRID.pitch - GRID.pad - 1e-9, \
                    "%s and %s are %.3f um apart in column %d" % (first.net, second.net, apart, first.column)


def test_grid_takes_the_line_end_rule_over_the_plan_pitch():
    grid = Grid.from_kit(Kit())
    print(grid)

    # Via2 0.19 um, two endcaps of 0.05 um and the Metal2 space of 0.21 um ask for more than 0.48 um
    assert grid.pitch == pytest.approx(0.50)
    assert grid.width == pytest.approx(0.20)


def test_textbook_cycle_gets_a_dogleg():
    # Net a must lie above b in column 0 and below it in column 2
    channel = Channel("cycle", 4, 4, [Pin("a", TOP, 0), Pin("b", BOTTOM, 0), Pin("b", TOP, 2), Pin("a", BOTTOM, 2)])
    routing = route(channel, GRID)
    print("\n".join("%s" % trunk for trunk in routing.trunks))
    assert routing.doglegs == [("cycle", 1)]
    assert routing.density == 2
    assert routing.tracks_used == 3
    tracks = {trunk.left: trunk.track for trunk in routing.trunks if trunk.net == "a"}
    b_track = next(trunk.track for trunk in routing.trunks if trunk.net == "b")
    assert tracks[0] < b_track < tracks[1]
    check_legal(routing)


def test_cycle_without_a_free_column_fails():
    pins = [Pin("a", TOP, 0), Pin("b", BOTTOM, 0), Pin("b", TOP, 1), Pin("a", BOTTOM, 1)]
    with pytest.raises(RouteError, match="form a cycle, and no free column is left"):
        route(Channel("tight", 2, 4, pins), GRID)


def test_channel_without_cycles_uses_its_density():
    # Three nets cross column 3, and c must lie above a in column 1
    pins = (two_pin("a", 0, 1) + two_pin("b", 2, 5) + two_pin("c", 1, 4) + two_pin("d", 6, 8)
            + [Pin("a", TOP, 3), Pin("d", BOTTOM, 7)])
    routing = route(Channel("plain", 10, 6, pins), GRID)
    print(routing.tracks_used, routing.density)
    assert routing.density == 3
    assert routing.tracks_used == 3
    assert routing.doglegs == []
    tracks = {trunk.net: trunk.track for trunk in routing.trunks}
    assert tracks["c"] < tracks["a"]
    check_legal(routing)


def test_channel_with_one_net_more_than_its_tracks_fails():
    pins = []
    for index in range(4):
        pins += [Pin("n%d" % index, TOP, index), Pin("n%d" % index, BOTTOM, 8 - index)]
    routing = route(Channel("fits", 10, 4, pins), GRID)
    assert routing.tracks_used == 4
    with pytest.raises(ChannelFull) as failure:
        route(Channel("crowded", 10, 3, pins), GRID)
    print(failure.value)
    assert "channel crowded" in str(failure.value)
    assert "density 4" in str(failure.value)
    assert "3 tracks" in str(failure.value)


def test_vertical_constraints_past_the_tracks_fail():
    # A chain a over b over c needs three tracks though at most two trunks cross one column
    pins = [Pin("a", TOP, 1), Pin("b", BOTTOM, 1), Pin("b", TOP, 3), Pin("c", BOTTOM, 3), Pin("a", TOP, 0),
            Pin("c", BOTTOM, 4)]
    assert route(Channel("chain", 6, 3, pins), GRID).tracks_used == 3
    with pytest.raises(ChannelFull, match="channel chain has density 2 and holds 2 tracks"):
        route(Channel("chain", 6, 2, pins), GRID)


def matched_channel(**changes):
    pins = [Pin("p", BOTTOM, 3, -2.0), Pin("p", TOP, 1, 2.5), Pin("p", LEFT),
            Pin("q", BOTTOM, 6, -2.0), Pin("q", TOP, 8, 2.5), Pin("q", RIGHT)]
    values = dict(name="mirrored", columns=10, tracks=3, pins=pins, matched=[("p", "q")], left=-1.0, right=5.5)
    values.update(changes)
    return Channel(**values)


def test_matched_nets_come_out_as_mirror_images():
    routing = route(matched_channel(), GRID)
    first, second = (routing.lengths(net) for net in ("p", "q"))
    print(first, second)
    assert first == pytest.approx(second)
    trunks = {trunk.net: trunk for trunk in routing.trunks}
    assert trunks["p"].track == trunks["q"].track
    assert trunks["p"].x2 + trunks["q"].x1 == pytest.approx(2 * 2.25)
    figures = routing.figures(wire_rc.stack())
    check_matched(figures["p"], figures["q"])
    assert figures["p"].c_ff == pytest.approx(figures["q"].c_ff)
    check_legal(routing)


def test_matched_nets_whose_pins_are_not_mirror_images_fail():
    pins = [Pin("p", BOTTOM, 3), Pin("p", TOP, 1), Pin("q", BOTTOM, 6), Pin("q", TOP, 7)]
    with pytest.raises(RouteError, match="not mirror images about column 4.5"):
        route(matched_channel(pins=pins), GRID)


def test_matched_pair_in_a_cycle_gets_mirrored_doglegs():
    # Net a lies above p in column 2 and p above a in column 3, and the mirror image does the same with b and q
    pins = [Pin("a", TOP, 2), Pin("p", BOTTOM, 2), Pin("p", TOP, 3), Pin("a", BOTTOM, 3),
            Pin("b", TOP, 13), Pin("q", BOTTOM, 13), Pin("q", TOP, 12), Pin("b", BOTTOM, 12)]
    routing = route(Channel("twin", 16, 6, pins, matched=[("a", "b"), ("p", "q")]), GRID)
    columns = sorted(column for _, column in routing.doglegs)
    print(columns)
    assert len(columns) == 2 and columns[0] + columns[1] == 15
    figures = routing.figures(wire_rc.stack())
    check_matched(figures["a"], figures["b"])
    check_matched(figures["p"], figures["q"])
    check_legal(routing)


@pytest.mark.parametrize("first, second", [("p", "q"), ("q", "p")])
def test_unequal_matched_lengths_are_reported_in_either_order(first, second):
    longer = NetFigures(first, 10.0, 5.0, 3, 1.0, 1.0)
    shorter = NetFigures(second, 10.0, 4.5, 3, 1.0, 1.0)
    for pair in ((longer, shorter), (shorter, longer)):
        with pytest.raises(RouteError) as failure:
            check_matched(*pair)
        print(failure.value)
        assert "%s has 0.500 um more Metal3 than %s" % (first, second) in str(failure.value)


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_matched_via_counts_are_reported_in_either_order(order):
    pair = [NetFigures("p", 10.0, 5.0, 4, 1.0, 1.0), NetFigures("q", 10.0, 5.0, 3, 1.0, 1.0)]
    with pytest.raises(RouteError, match="p has 4 vias and q 3"):
        check_matched(*(pair if order == 0 else pair[::-1]))


def test_lengths_just_inside_the_tolerance_pass_and_just_past_it_fail():
    check_matched(NetFigures("p", 10.0, 5.0, 3, 1.0, 1.0), NetFigures("q", 10.001, 5.0, 3, 1.0, 1.0))
    with pytest.raises(RouteError, match="q has 0.002 um more Metal2 than p"):
        check_matched(NetFigures("p", 10.0, 5.0, 3, 1.0, 1.0), NetFigures("q", 10.002, 5.0, 3, 1.0, 1.0))


@pytest.mark.parametrize("pins, message", [
    ([Pin("a", TOP, 0)], "net a has one pin"),
    ([Pin("a", TOP, 0), Pin("b", TOP, 0), Pin("a", BOTTOM, 1), Pin("b", BOTTOM, 2)], "both have a pin in column 0"),
    ([Pin("a", TOP, 0), Pin("a", "middle", 1)], "side 'middle'"),
    ([Pin("a", TOP, 0), Pin("a", BOTTOM, 12)], "outside columns 0 to 9"),
    ([Pin("", TOP, 0), Pin("", BOTTOM, 1)], "a pin with no net"),
])
def test_bad_pins_fail(pins, message):
    with pytest.raises(RouteError, match=message):
        route(Channel("bad", 10, 4, pins), GRID)


def test_straight_net_takes_no_track():
    routing = route(Channel("straight", 4, 2, two_pin("a", 1, 1) + two_pin("b", 0, 3)), GRID)
    assert [trunk.net for trunk in routing.trunks] == ["b"]
    assert routing.tracks_used == 1


def test_synthetic_channels_route_legally_and_repeat():
    from moopa.layout.router_bench import run, synthetic
    channel = synthetic(100)
    routing = route(channel, GRID)
    print(routing.density, routing.tracks_used, len(routing.doglegs))
    assert routing.tracks_used >= routing.density
    check_legal(routing)
    assert synthetic(100).pins == channel.pins
    first, = run([10], grid=GRID)
    assert dict(first)["nets"] == 10


def test_bench_command_refuses_a_garbled_size():
    from moopa.layout.router_bench import main
    assert main(["--sizes", "ten"]) == 1


def test_matched_nets_that_overlap_fail():
    # p spans columns 2 to 6 and its mirror image q columns 3 to 7, so the two can't share a track
    pins = [Pin("p", BOTTOM, 2), Pin("p", TOP, 6), Pin("q", BOTTOM, 7), Pin("q", TOP, 3)]
    with pytest.raises(RouteError, match="matched nets p/q overlap"):
        route(Channel("overlap", 10, 4, pins, matched=[("p", "q")]), GRID)


def test_matched_nets_that_face_each_other_in_a_column_fail():
    pins = [Pin("p", TOP, 4), Pin("q", BOTTOM, 4), Pin("q", TOP, 5), Pin("p", BOTTOM, 5), Pin("p", LEFT),
            Pin("q", RIGHT)]
    with pytest.raises(RouteError, match="matched nets p/q cross in column 4"):
        route(Channel("facing", 10, 4, pins, matched=[("p", "q")]), GRID)


# Refused pins and channels
@pytest.mark.parametrize("pins, message", [
    ([Pin("a", TOP, 1.5), Pin("a", BOTTOM, 2)], "net a has a top pin in column 1.5, which must be a whole number"),
    ([Pin("a", TOP, "3"), Pin("a", BOTTOM, 2)], "net a has a top pin in column '3', which must be a whole number"),
    ([Pin("a", TOP, 1), Pin("a", BOTTOM, True)], "net a has a bottom pin in column True, which must be a whole"),
    ([Pin("a", TOP, 1), Pin("a", LEFT, 0.5)], "net a has a left pin, which must be a whole number"),
    ([Pin("a", TOP, 1, math.nan), Pin("a", BOTTOM, 2)],
     "net a has a top pin in column 1 at y = nan, which must be a finite number of um"),
    ([Pin("a", TOP, 1), Pin("a", BOTTOM, 2, math.inf)], "net a has a bottom pin in column 2 at y = inf, which must"),
    ([Pin("a", TOP, 1, True), Pin("a", BOTTOM, 2)], "net a has a top pin in column 1 at y = True, which must"),
])
def test_pin_off_the_grid_or_not_a_number_fails(pins, message):
    print("must fail with: %s" % message)
    with pytest.raises(RouteError, match="channel bad: " + re.escape(message)):
        route(Channel("bad", 4, 2, pins), GRID)


@pytest.mark.parametrize("changes, message", [
    (dict(columns=8.5), "columns = 8.5, which must be a whole number"),
    (dict(columns=True), "columns = True, which must be a whole number"),
    (dict(tracks="2"), "tracks = '2', which must be a whole number"),
    (dict(x=math.nan), "x = nan, which must be a finite number of um"),
    (dict(top=None), "top = None, which must be a finite number of um"),
    (dict(axis=math.nan), "axis = nan, which must"),
    (dict(left=math.nan), "left = nan, which must"),
    (dict(right=math.inf), "right = inf, which must"),
    (dict(top_edge=math.nan), "top_edge = nan, which must"),
    (dict(bottom_edge=False), "bottom_edge = False, which must"),
])
def test_channel_field_that_is_not_a_number_fails(changes, message):
    values = dict(name="bad", columns=4, tracks=2, pins=two_pin("a", 1, 2))
    values.update(changes)
    print("%r must fail with: %s" % (changes, message))
    with pytest.raises(RouteError, match="channel bad: " + re.escape(message)):
        route(Channel(**values), GRID)


# Top edge at 0.5 um and bottom edge at -1 um, one pitch past the two tracks, unless given
@pytest.mark.parametrize("pins, edges, message", [
    ([Pin("a", TOP, 1, -50.0), Pin("a", BOTTOM, 2)], dict(bottom_edge=-2.0),
     "net a has a top pin in column 1 at y = -50.000 um, below the channel's top edge at 0.500 um"),
    ([Pin("a", TOP, 1), Pin("a", BOTTOM, 2, 50.0)], dict(top_edge=2.0),
     "net a has a bottom pin in column 2 at y = 50.000 um, above the channel's bottom edge at -1.000 um"),
    ([Pin("a", TOP, 1, 0.499), Pin("a", BOTTOM, 2)], {},
     "net a has a top pin in column 1 at y = 0.499 um, below the channel's top edge at 0.500 um"),
    ([Pin("a", TOP, 1), Pin("a", BOTTOM, 2, -0.999)], {},
     "net a has a bottom pin in column 2 at y = -0.999 um, above the channel's bottom edge at -1.000 um"),
    ([Pin("a", TOP, 1, 2.999), Pin("a", BOTTOM, 2)], dict(top_edge=3.0),
     "net a has a top pin in column 1 at y = 2.999 um, below the channel's top edge at 3.000 um"),
    ([Pin("a", TOP, 1), Pin("a", BOTTOM, 2, -2.999)], dict(bottom_edge=-3.0),
     "net a has a bottom pin in column 2 at y = -2.999 um, above the channel's bottom edge at -3.000 um"),
])
def test_pin_inside_the_channel_or_past_it_fails(pins, edges, message):
    print("must fail with: %s" % message)
    with pytest.raises(RouteError, match="channel bad: " + re.escape(message)):
        route(Channel("bad", 4, 2, pins, **edges), GRID)


@pytest.mark.parametrize("top, bottom, edges", [(0.5, -1.0, {}), (3.0, -3.0, dict(top_edge=3.0, bottom_edge=-3.0))])
def test_pins_on_the_channel_edges_pass(top, bottom, edges):
    routing = route(Channel("edges", 4, 2, [Pin("a", TOP, 1, top), Pin("a", BOTTOM, 2, bottom)], **edges), GRID)
    ends = sorted(end for branch in routing.branches for end in (branch.y1, branch.y2))
    print(routing.branches)
    assert ends[0] == pytest.approx(bottom - GRID.pad / 2)
    assert ends[-1] == pytest.approx(top + GRID.pad / 2)


@pytest.mark.parametrize("pins, message", [
    ([Pin("a", TOP, 1), Pin("a", TOP, 1)], "net a has a top pin in column 1 twice"),
    ([Pin("a", TOP, 1), Pin("a", BOTTOM, 3, -2.0), Pin("a", BOTTOM, 3, -3.0)],
     "net a has a bottom pin in column 3 twice"),
    ([Pin("a", TOP, 1), Pin("a", LEFT), Pin("a", LEFT)], "net a has a left pin twice"),
])
def test_pin_given_twice_fails(pins, message):
    with pytest.raises(RouteError, match="channel bad: " + message):
        route(Channel("bad", 4, 2, pins), GRID)


@pytest.mark.parametrize("net, marks", [('a"', "'\"'"), ("a'", "\"'\""), ("a/b", "'/'"), ("a'/b", "\"'\" and '/'")])
def test_net_holding_a_reserved_character_fails(net, marks):
    # A net a/b beside the matched pair of a and b takes the pair's name, and a" takes a lower part's
    pins = two_pin("a", 0, 1) + two_pin("b", 9, 8) + two_pin(net, 4, 5)
    message = "channel bad: net %s holds %s, which the router keeps for the names of split nets and matched pairs" \
              % (net, marks)
    print("must fail with: %s" % message)
    with pytest.raises(RouteError, match=re.escape(message)):
        route(Channel("bad", 10, 2, pins, matched=[("a", "b")]), GRID)


@pytest.mark.parametrize("sizes, message", [
    ("", "--sizes '' lists no net count"),
    ("abc", "--sizes 'abc': 'abc' is not a whole number of nets above zero"),
    ("1.5", "--sizes '1.5': '1.5' is not a whole number of nets above zero"),
    ("0", "--sizes '0': '0' is not a whole number of nets above zero"),
    ("10,-3", "--sizes '10,-3': '-3' is not a whole number of nets above zero"),
    ("10,,20", "--sizes '10,,20': '' is not a whole number of nets above zero"),
])
def test_bench_command_refuses_sizes_that_are_not_counts(sizes, message, capsys):
    from moopa.layout.router_bench import main
    status = main(["--sizes", sizes])
    output = capsys.readouterr()
    print("--sizes %r: exit %d, %s" % (sizes, status, output.err.strip()))
    assert status == 1
    assert output.out == ""
    assert output.err == "error: %s\n" % message
