# Drawing of routed channels
import pytest

from moopa.layout.channel import check_clear, draw_routing
from moopa.layout.drawing import Drawing
from moopa.layout.router import BOTTOM, TOP, Channel, Grid, Pin, RouteError, Routing, Trunk, route
from moopa.pdk import Kit

GRID = Grid.from_kit(Kit())


def straight(x=0.0):
    """A routing of one straight branch in column 0 at x, from -2 um to 2 um."""
    channel = Channel("clear", 1, 2, [Pin("a", TOP, 0, 2.0), Pin("a", BOTTOM, 0, -2.0)], x=x)
    return route(channel, GRID)


@pytest.mark.parametrize("gap_nm, fails", [(210, False), (205, True)])
def test_branch_near_the_primitives_metal3_fails_just_past_the_space(gap_nm, fails):
    drawing = Drawing(Kit(), "clear")
    half = 100
    drawing.box("Metal3", half + gap_nm, -1000, half + gap_nm + 300, 1000)
    if fails:
        with pytest.raises(RouteError, match="comes within 0.210 um of the primitives' own Metal3"):
            check_clear(drawing, straight())
    else:
        check_clear(drawing, straight())


def test_wire_under_the_least_area_is_refused():
    routing = straight()
    short = Routing(routing.channel, GRID, 1, 1, [Trunk("a", 0, 0, 0, -0.3, 0.3, 0.0)], [], [], [], {})
    with pytest.raises(RouteError, match="under the least area 0.1440 um2"):
        draw_routing(Drawing(Kit(), "short"), short)


def test_drawn_channel_holds_each_wire_and_via_once():
    drawing = Drawing(Kit(), "drawn")
    routing = route(Channel("drawn", 4, 2, [Pin("a", TOP, 0, 2.0), Pin("a", BOTTOM, 3, -2.0)]), GRID)
    draw_routing(drawing, routing)
    counts = {layer: drawing.region(layer).count() for layer in ("Metal2", "Metal3", "Via2")}
    print(counts)
    assert counts == {"Metal2": 1, "Metal3": 2, "Via2": 4}
