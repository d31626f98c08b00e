# Input pair under the folded sources, joined through one channel
import math

import pya

from moopa import wire_rc
from moopa.cells import ROUTED
from moopa.layout import router
from moopa.layout.channel import check_clear, draw_routing
from moopa.layout.diffpair import PairLayout, pair_pattern
from moopa.layout.drawing import Drawing, dbu
from moopa.layout.guard_ring import ring_width
from moopa.layout.mirror import MirrorLayout
from moopa.layout.rows import PIN_LENGTH, STRAP_WIDTH
from moopa.sizes import SizeError, check_mirror, check_pair

# Nets of the primitives' straps in the cell
PAIR_NETS = ROUTED["input_fold"]["straps"]["diffpair_cross"]
SOURCE_NETS = ROUTED["input_fold"]["straps"]["mirror_pmos"]
MATCHED = ROUTED["input_fold"]["matched"]

# Columns of the input ports either side of the axis, counted from the drain columns
INPUT_OFFSET = 2

# Tracks past which a wider channel is not tried
MAX_TRACKS = 64


def draw_input_fold(kit, name, pair, sources):
    """Draw the input pair (M1, M2) cross-coupled in the bottom row and the folded sources (M4, M5) in the top row.

    Returns the drawing and the routing of the channel between the rows.
    """
    side_a, side_b = pair
    check_pair(side_a, side_b, kit.rule("Gat.a1"))
    if side_a.type != "nmos":
        raise SizeError("%s: the input pair is drawn from sg13_lv_nmos only" % side_a.name)
    pattern = check_mirror(list(sources), kit.rule("Gat.a1"))
    if sources[0].type != "pmos":
        raise SizeError("%s: the folded sources are drawn from sg13_lv_pmos only" % sources[0].name)

    drawing = Drawing(kit, name)
    lower = PairLayout(drawing.child(name + "_pair"), {"a": side_a, "b": side_b},
                       pair_pattern("cross", side_a.units))
    lower.draw()
    upper = MirrorLayout(drawing.child(name + "_sources"), {"a": sources[0], "b": sources[1]}, [pattern], False)
    upper.draw()
    return FoldLayout(drawing, lower, upper).draw()


class FoldLayout:
    def __init__(self, drawing, lower, upper):
        self.d = drawing
        self.lower = lower
        self.upper = upper
        self.grid = router.Grid.from_kit(drawing.kit)
        self.pitch = dbu(self.grid.pitch)
        self.stack = wire_rc.stack(drawing.kit)

    def axis(self, rows):
        """Centre of a primitive's rows in its own coordinates, which is its axis of symmetry."""
        width = rows.row_width(rows.pattern[0])
        if width % 2:
            raise router.RouteError("row of %s is %d nm wide, so its axis falls off the database grid"
                                    % (rows.d.top.name, width))
        return width // 2

    def draw(self):
        lower, upper, pitch = self.lower, self.upper, self.pitch
        lower_box = lower.d.top.bbox()
        upper_box = upper.d.top.bbox()

        # Centre both rows midway between two columns of the grid
        half_width = max(self.axis(lower) - lower_box.left, upper_box.right - self.axis(upper),
                         self.axis(upper) - upper_box.left, lower_box.right - self.axis(lower))
        self.column = math.ceil(half_width / pitch)
        middle = self.column * pitch + pitch // 2
        self.lower_x = middle - self.axis(lower)
        self.upper_x = middle - self.axis(upper)

        # Keep the NWell clear of the substrate ring, then make room for the tracks the channel needs
        well = upper.d.region("NWell").bbox()
        self.upper_y = lower.ring.top + self.d.rule("NW.f") - well.bottom
        routing = self.route()
        while routing is None:
            self.upper_y += pitch
            routing = self.route()
        self.routing = routing
        self.d.place(lower.d.top, self.lower_x, 0)
        self.d.place(upper.d.top, self.upper_x, self.upper_y)

        # Check the branches against the primitives' own Metal3, then draw the channel
        check_clear(self.d, routing)
        figures = routing.figures(self.stack)
        router.check_matched(figures[MATCHED[0]], figures[MATCHED[1]])
        draw_routing(self.d, routing)
        self.ports()
        return self.d, routing

    # Channel

    def channel_edges(self):
        """Heights in nm of the lower row's top Metal2 and of the upper row's bottom Metal2."""
        bottom = self.lower.d.region("Metal2").bbox().top
        top = self.upper.d.region("Metal2").bbox().bottom + self.upper_y
        return bottom, top

    def track_range(self):
        """Heights in nm of the highest and lowest grid tracks that keep the metal space to both rows."""
        bottom, top = self.channel_edges()
        clearance = self.d.rule("Mn.b") + dbu(self.grid.width) // 2
        highest = math.floor((top - clearance) / self.pitch) * self.pitch
        lowest = math.ceil((bottom + clearance) / self.pitch) * self.pitch
        return highest, lowest

    def capacity(self):
        highest, lowest = self.track_range()
        return max(0, (highest - lowest) // self.pitch + 1)

    def edges(self):
        """Left, right, bottom and top of the cell in nm."""
        lower_box = self.lower.d.top.bbox().moved(self.lower_x, 0)
        upper_box = self.upper.d.top.bbox().moved(self.upper_x, self.upper_y)
        both = lower_box + upper_box
        return both.left, both.right, both.bottom, both.top

    def route(self):
        """Route f1 and f2 from the pair's drain straps to the sources' drain straps and out at the channel's ends.

        Returns None while the rows leave too few tracks between them.
        """
        capacity = self.capacity()
        if capacity < 1:
            return None
        pitch = self.pitch
        left, right, _, _ = self.edges()
        first_column = math.ceil(left / pitch)
        columns = math.floor(right / pitch) - first_column + 1
        highest, _ = self.track_range()
        drain = self.column - first_column
        pins = []
        for offset, (net, side) in enumerate(((MATCHED[0], router.LEFT), (MATCHED[1], router.RIGHT))):
            lower_strap, = (strap for strap, found in PAIR_NETS.items() if found == net)
            upper_strap, = (strap for strap, found in SOURCE_NETS.items() if found == net)
            pins += [router.Pin(net, router.BOTTOM, drain + offset, self.um(self.lower.strap_y(0, lower_strap))),
                     router.Pin(net, router.TOP, drain + offset,
                                self.um(self.upper.strap_y(0, upper_strap) + self.upper_y)),
                     router.Pin(net, side)]
        channel = router.Channel(self.d.top.name, columns, capacity, pins, [MATCHED], axis=drain + 0.5,
                                 x=self.um(first_column * pitch), top=self.um(highest), left=self.um(left),
                                 right=self.um(right))
        try:
            return router.route(channel, self.grid)
        except router.ChannelFull:
            if capacity >= MAX_TRACKS:
                raise
            return None

    def um(self, value):
        return value / 1000

    # Ports

    def column_x(self, offset):
        return self.column * self.pitch + offset * self.pitch

    def stub(self, net, x, y, end):
        """Run Metal3 from a Via2 on a strap at x, y to the cell's edge at height end and label its end."""
        half = dbu(self.grid.width) // 2
        via = dbu(self.grid.via) // 2
        pad = dbu(self.grid.pad) // 2
        self.d.box("Via2", x - via, y - via, x + via, y + via)
        if end > y:
            self.d.box("Metal3", x - half, y - pad, x + half, end)
            pin = pya.Box(x - half, end - PIN_LENGTH, x + half, end)
        else:
            self.d.box("Metal3", x - half, end, x + half, y + pad)
            pin = pya.Box(x - half, end, x + half, end + PIN_LENGTH)
        self.d.port("Metal3", net, pin)

    def ports(self):
        lower, upper = self.lower, self.upper
        left, right, bottom, top = self.edges()
        half = dbu(self.grid.width) // 2

        # Label f1 and f2 at the channel's ends
        for trunk in self.routing.trunks:
            x1, x2, y = dbu(trunk.x1), dbu(trunk.x2), dbu(trunk.y)
            if x1 == left:
                self.d.port("Metal2", trunk.net, pya.Box(x1, y - half, x1 + PIN_LENGTH, y + half))
            if x2 == right:
                self.d.port("Metal2", trunk.net, pya.Box(x2 - PIN_LENGTH, y - half, x2, y + half))

        # Bring the tail and the inputs down through the substrate ring, and vbp up through the NWell ring
        self.stub(PAIR_NETS["s"], self.column_x(0), lower.strap_y(0, "s"), bottom)
        self.stub(PAIR_NETS["ga"], self.column_x(-INPUT_OFFSET), lower.strap_y(1, "ga"), bottom)
        self.stub(PAIR_NETS["gb"], self.column_x(1 + INPUT_OFFSET), lower.strap_y(1, "gb"), bottom)
        self.stub(SOURCE_NETS["g"], self.column_x(0), upper.strap_y(0, "g") + self.upper_y, top)

        # Tie the sources' strap to both sides of the NWell ring
        width = ring_width(self.d)
        ring = upper.ring.moved(self.upper_x, self.upper_y)
        y, strap_left, strap_right = upper.straps[(0, "s")]
        y += self.upper_y
        via = self.d.rule("V1.a") // 2
        for outer, end, middle in ((ring.left, strap_left + self.upper_x, ring.left + width // 2),
                                   (ring.right, strap_right + self.upper_x, ring.right - width // 2)):
            self.d.box("Metal2", outer, y - STRAP_WIDTH // 2, end, y + STRAP_WIDTH // 2)
            self.d.box("Via1", middle - via, y - via, middle + via, y + via)

        # Label vss and vdd on the rings' outer sides at the axis
        middle = self.column_x(0) + self.pitch // 2
        pair_ring = lower.ring.moved(self.lower_x, 0)
        self.d.port("Metal1", "vss", pya.Box(middle - 2 * width, pair_ring.bottom, middle + 2 * width,
                                             pair_ring.bottom + width))
        self.d.port("Metal1", "vdd", pya.Box(middle - 2 * width, ring.top - width, middle + 2 * width, ring.top))


def net_figures(routing, stack):
    """Figures of every routed net as a dictionary for the route file."""
    return {net: {"metal2_um": item.metal2_um, "metal3_um": item.metal3_um, "vias": item.vias,
                  "r_ohm": item.r_ohm, "c_ff": item.c_ff}
            for net, item in routing.figures(stack).items()}
