# Common-centroid differential pair
from moopa.cells import BODY
from moopa.layout.drawing import Drawing
from moopa.layout.guard_ring import checked_width, ring_of
from moopa.layout.rows import CLEARANCE, STRAP_PITCH, STRAP_WIDTH, RowLayout
from moopa.sizes import SizeError, check_pair

STYLES = ("abba", "cross")


def pair_pattern(style, units):
    """Rows of side letters, from the top row down."""
    if style == "abba":
        return [["a", "b", "b", "a"] * (units // 2)]
    if style == "cross":
        return [["a", "b"] * (units // 2), ["b", "a"] * (units // 2)]
    raise SizeError("pair style '%s' is not one of %s" % (style, ", ".join(STYLES)))


def draw_pair(kit, name, side_a, side_b, style, ring_width=None):
    """Draw a differential pair of side_a and side_b as the top cell name, in a ring ring_width um wide."""
    if style not in STYLES:
        raise SizeError("pair style '%s' is not one of %s" % (style, ", ".join(STYLES)))
    check_pair(side_a, side_b, kit.rule("Gat.a1"))
    drawing = Drawing(kit, name, ring_width=ring_width)
    checked_width(drawing, drawing.ring_width)
    PairLayout(drawing, {"a": side_a, "b": side_b}, pair_pattern(style, side_a.units)).draw()
    return drawing


class PairLayout(RowLayout):
    def gate_net(self, letter):
        return "g" + letter

    def drain_net(self, letter):
        return "d" + letter

    def draw(self):
        self.check_span()
        rows = len(self.pattern)
        if rows == 1:
            centres = [0]
            gate_sides = [1]
            channels = [{"da": -1, "db": -2, "s": -3}]
        else:
            # Share the source strap in the middle of the channel and keep each row's drains on its own half
            offset = self.half + CLEARANCE + 2 * STRAP_PITCH + STRAP_WIDTH // 2
            centres = [offset, -offset]
            gate_sides = [1, -1]
            channels = [{"da": -1, "db": -2, "s": -3}, {"db": -1, "da": -2, "s": -3}]
        gate_orders = [{"ga": 1, "gb": 2}, {"gb": 1, "ga": 2}]

        for row, (letters, centre, side) in enumerate(zip(self.pattern, centres, gate_sides)):
            self.draw_row(row, letters, centre, side, gate_orders[row], channels[row])

        if rows == 2:
            self._join_rows()

        self.draw_straps()
        self.enclose(ring_of(self.type), BODY[self.type])

    def _join_rows(self):
        """Join the drain and gate straps of both rows on Metal3 at gaps on either side of the middle."""
        pitch = self.pitch(self.pattern[0][0])
        middle = self.row_width(self.pattern[0]) // 2
        places = {"da": middle - pitch, "db": middle + pitch, "ga": middle - 2 * pitch, "gb": middle + 2 * pitch}
        for net, x in places.items():
            self.jumper(x, self.strap_y(0, net), self.strap_y(1, net))
            for row in (0, 1):
                self.widen(row, net, x)
