# Common-centroid cap_cmim unit array
import math

import pya

from moopa.cells import CAPACITOR_PORTS
from moopa.layout.drawing import GRID, Drawing
from moopa.layout.guard_ring import checked_width, ring_width, stack_pad, substrate_ring, via_stack
from moopa.layout.rows import DUMMY, UnitLayout
from moopa.sizes import CAPACITOR_LETTERS, SizeError, check_capacitors

PORT_LENGTH = 1000

# The kit's second terminal (MINUS), the bottom plate on Metal5, takes bottom (out in the amplifier), because it
# has the larger capacitance to the substrate. The kit's cap_cmim model notes that PLUS is the top plate, and Magic
# extracts every unit with its TopMetal1 plate first. The extraction of cmim_array from the sizing at 491761c
# (signoff run with drc, lvs and pex) gave bottom 31.3 fF to vss, and top_a and top_b 12.0 fF each to vss,
# 8.9 fF each to bottom and 28.2 fF to one another.
TOP_A, TOP_B, BOTTOM, RING = CAPACITOR_PORTS
TOPS = dict(zip(CAPACITOR_LETTERS, (TOP_A, TOP_B)))


def draw_capacitor_array(kit, name, capacitors, ring_width=None):
    """Draw two capacitors of equal units as one common-centroid array, the top cell name.

    The ring is ring_width um wide, or as narrow as the rules allow where that is None.
    """
    pattern = check_capacitors(capacitors, kit.rule("MIM.a"))
    drawing = Drawing(kit, name, ring_width=ring_width)
    checked_width(drawing, drawing.ring_width)
    ArrayLayout(drawing, dict(zip(CAPACITOR_LETTERS, capacitors)), pattern).draw()
    return drawing


def even(value):
    """Round a length in database units up to an even number of grid steps."""
    return int(math.ceil(value / (2 * GRID))) * 2 * GRID


def centred_row(centre, room, size, space):
    """Centres of cuts spread evenly about centre within room, so that a half turn maps the row onto itself."""
    pitch = even(size + space)
    if room < size:
        return []
    count = 1 + (room - size) // pitch
    return [centre + (2 * index - count + 1) * pitch // 2 for index in range(count)]


class ArrayLayout(UnitLayout):
    """Units of the capacitors a and b in a full grid inside a ring of dummies.

    The bottom plates of a and b are one Metal5 sheet, brought out on a Metal4 strap. Each column holds
    a TopMetal2 line of a right of its centre and one of b left of it, each with TopVia2s onto its own
    units only. The lines of a run down to a trunk below the array and those of b up to a trunk above it.
    """

    def __init__(self, drawing, devices, pattern):
        first = devices["a"]
        cell = drawing.pcell("cmim", {"w": "%gu" % first.w, "l": "%gu" % first.l})
        self.d = drawing
        geometry = self._measure(cell)
        super().__init__(drawing, devices, pattern, dict.fromkeys(devices, cell), dict.fromkeys(devices, geometry))
        self.rows = len(pattern)
        self.columns = len(pattern[0])
        body, plate, bottom = geometry["body"], geometry["plate"], geometry["bottom"]
        self.enclosure = (max(body.left - bottom.left, bottom.right - body.right),
                          max(body.bottom - bottom.bottom, bottom.top - body.top))
        self.inset = (min(plate.left - body.left, body.right - plate.right),
                      min(plate.bottom - body.bottom, body.top - plate.top))
        self.band = even(max(drawing.rule("TV1.a") + drawing.rule("TV1.c"), stack_pad(drawing)))
        self.grid = {}

    def _measure(self, cell):
        shapes = {name: self.d.shapes_of(cell, name) for name in ("MIM", "TopMetal1", "Metal5")}
        if any(len(boxes) != 1 for boxes in shapes.values()):
            raise RuntimeError("the kit's cmim PCell no longer draws one MIM, TopMetal1 and Metal5 box each")
        body = shapes["MIM"][0]
        if body.left != 0 or body.bottom != 0:
            raise RuntimeError("the kit's cmim PCell no longer starts its MIM at the origin")
        return {"body": body, "plate": shapes["TopMetal1"][0], "bottom": shapes["Metal5"][0]}

    def names(self):
        return " and ".join(device.name for device in self.devices.values())

    # Pitch and lines

    def gaps(self):
        """Space between bodies in x and in y, from the MIM, TopMetal1 and Metal5 rules."""
        d = self.d
        body = self.geometry["a"]["body"]

        def spaced(metal5):
            return [even(max(d.rule("MIM.b"), d.rule("TM1.b") - 2 * inset, 2 * enclosure + metal5))
                    for inset, enclosure in zip(self.inset, self.enclosure)]

        gap_x, gap_y = spaced(max(d.rule("Mn.b"), d.rule("Mn.e")))
        sheet = min(self.columns * body.width() + (self.columns - 1) * gap_x + 2 * self.enclosure[0],
                    self.rows * body.height() + (self.rows - 1) * gap_y + 2 * self.enclosure[1])

        # Keep the dummies' Metal5 at Mn.f from the bottom plate once the plate is wide enough for it
        if sheet >= d.rule("Mn.f_w"):
            gap_x, gap_y = spaced(d.rule("Mn.f"))
        return gap_x, gap_y

    def lines(self, gap):
        """Space between columns, and the offset of the two TopMetal2 lines from a column's centre and their width.

        The space is widened where the lines of neighbouring columns would come closer than TM2.b, and the
        lines are evenly spaced across the array where their TopVia2s still fit on the plates.
        """
        d = self.d
        body, plate = self.geometry["a"]["body"], self.geometry["a"]["plate"]
        width = even(max(d.rule("TM2.a"), d.rule("TV2.a") + 2 * d.rule("TV2.d")))
        half = min(body.width() // 2 - plate.left, plate.right - body.width() // 2)
        height = 2 * min(body.height() // 2 - plate.bottom, plate.top - body.height() // 2)
        least = even(width + d.rule("TM2.b")) // 2
        reach = (half - d.rule("TV2.a") // 2 - d.rule("TV2.c")) // GRID * GRID
        size = "%g x %g um" % (self.devices["a"].w, self.devices["a"].l)
        if reach < least:
            raise SizeError("%s: units of %s leave no room on their TopMetal1 plates for two TopMetal2 lines a column "
                            "at TM2.a and TM2.b with TopVia2s at TV2.c" % (self.names(), size))
        if height < d.rule("TV2.a") + 2 * max(d.rule("TV2.c"), d.rule("TV2.d")):
            raise SizeError("%s: units of %s have TopMetal1 plates too short for a TopVia2 at TV2.c and TV2.d"
                            % (self.names(), size))
        gap = max(gap, even(2 * least + width + d.rule("TM2.b") - body.width()))
        pitch = body.width() + gap
        spread = (pitch - width - d.rule("TM2.b")) // 2 // GRID * GRID
        return gap, min(max(pitch // 4 // GRID * GRID, least), spread, reach), width

    # Drawing

    def draw(self):
        body = self.geometry["a"]["body"]
        gap_x, gap_y = self.gaps()
        gap_x, offset, width = self.lines(gap_x)
        pitch_x, pitch_y = body.width() + gap_x, body.height() + gap_y
        self.pitches = pitch_x, pitch_y
        self.check_span()
        self.grid = self.place_grid(self.pattern, "a", pitch_x, pitch_y)

        active = [unit for unit in self.units if unit.side != DUMMY]
        self.active = self._bounds(active)
        self.outer = self._bounds(self.units).enlarged(self.enclosure[0] + self.band, self.enclosure[1] + self.band)
        self._bottom_plate()
        self._frame(gap_x, gap_y)
        for letter, side in zip(CAPACITOR_LETTERS, (1, -1)):
            self._top_lines(letter, side, offset, width)
        self.enclose(substrate_ring, RING)

    def span(self):
        """Width and height of the full grid with its ring of dummies, once draw has found the pitches."""
        body = self.geometry["a"]["body"]
        pitch_x, pitch_y = self.pitches
        return ((self.columns + 1) * pitch_x + body.width(), (self.rows + 1) * pitch_y + body.height())

    def _bounds(self, units):
        box = pya.Box()
        for unit in units:
            box += self.body(unit)
        return box

    def body(self, unit):
        return self.geometry["a"]["body"].moved(unit.x, unit.y)

    def plate(self, unit):
        """The unit's TopMetal1 plate, cut to be symmetric about the unit's centre."""
        body = self.body(unit)
        plate = self.geometry["a"]["plate"].moved(unit.x, unit.y)
        centre = body.center()
        half_x = min(centre.x - plate.left, plate.right - centre.x)
        half_y = min(centre.y - plate.bottom, plate.top - centre.y)
        return pya.Box(centre.x - half_x, centre.y - half_y, centre.x + half_x, centre.y + half_y)

    def _bottom_plate(self):
        """Merge the active units' Metal5 into one sheet and bring it out on a Metal4 strap to both sides."""
        d = self.d
        sheet = self.active.enlarged(*self.enclosure)
        d.box("Metal5", sheet.left, sheet.bottom, sheet.right, sheet.top)

        # Run the strap along the middle, where the sheet fills the gap between two rows
        cut, space, cover = d.rule("Vn.a"), d.rule("Vn.b"), d.rule("Vn.c1")
        pitch = even(cut + space)
        half = (pitch + cut) // 2 + cover
        strap = d.box("Metal4", self.outer.left - PORT_LENGTH, -half, self.outer.right + PORT_LENGTH, half)
        for x in centred_row(0, sheet.width() - 2 * cover, cut, space):
            for y in (-pitch // 2, pitch // 2):
                d.box("Via4", x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2)
        d.port("Metal4", BOTTOM, pya.Box(strap.left, strap.bottom, strap.left + PORT_LENGTH, strap.top))

    def _frame(self, gap_x, gap_y):
        """Join the dummies' Metal5 into one frame around the sheet, with a band outside for their ties."""
        hole = self.active.enlarged(gap_x - self.enclosure[0], gap_y - self.enclosure[1])
        self.d.top.shapes(self.d.layer("Metal5")).insert(pya.Region(self.outer) - pya.Region(hole))

    def _top_lines(self, letter, side, offset, width):
        """Draw the TopMetal2 lines of one capacitor, right of each column's centre for side 1, and its trunk.

        The lines of side 1 run from the top edge of the upper active row down to a trunk below the array,
        those of side -1 from the bottom edge of the lower active row up to a trunk above it.
        """
        d = self.d
        cut = d.rule("TV2.a")
        ends = [self.plate(self.grid[(row, 1)]) for row in (1, self.rows)]
        start = ends[0].top if side > 0 else ends[1].bottom
        trunk = self.outer.bottom - width if side > 0 else self.outer.top + width
        lines = []
        for column in range(1, self.columns + 1):
            x = self.body(self.grid[(1, column)]).center().x + side * offset
            lines.append(d.box("TopMetal2", x - width // 2, start, x + width // 2, trunk))
            for row in range(1, self.rows + 1):
                unit = self.grid[(row, column)]
                if unit.side != letter:
                    continue
                plate = self.plate(unit)
                room = plate.height() - 2 * max(d.rule("TV2.c"), d.rule("TV2.d"))
                for y in centred_row(plate.center().y, room, cut, d.rule("TV2.b")):
                    d.box("TopVia2", x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2)

        edge = self.outer.bottom if side > 0 else self.outer.top
        box = d.box("TopMetal2", lines[0].left, trunk, lines[-1].right, edge)
        d.port("TopMetal2", TOPS[letter], box)

    def _outward(self, unit):
        """Axis and sense in which a dummy of the outer ring faces away from the array."""
        if unit.row == 0:
            return 1, 1
        if unit.row == self.rows + 1:
            return 1, -1
        return 0, 1 if unit.column == self.columns + 1 else -1

    def tie_dummy(self, unit, inner):
        """Tie a dummy's top plate to its own Metal5 outside the MIM, and tie the frame down at the corners."""
        d = self.d
        body = self.body(unit)
        plate = self.plate(unit)
        axis, sense = self._outward(unit)
        cut = d.rule("TV1.a")
        if sense > 0:
            near = (body.right, body.top)[axis] + self.enclosure[axis]
        else:
            near = (body.left, body.bottom)[axis] - self.enclosure[axis]
        far = near + sense * (cut + d.rule("TV1.d"))
        middle = near + sense * cut // 2
        if axis == 1:
            d.box("TopMetal1", plate.left, plate.center().y, plate.right, far)
            for x in centred_row(plate.center().x, plate.width() - 2 * d.rule("TV1.d"), cut, d.rule("TV1.b")):
                d.box("TopVia1", x - cut // 2, middle - cut // 2, x + cut // 2, middle + cut // 2)
        else:
            d.box("TopMetal1", plate.center().x, plate.bottom, far, plate.top)
            for y in centred_row(plate.center().y, plate.height() - 2 * d.rule("TV1.d"), cut, d.rule("TV1.b")):
                d.box("TopVia1", middle - cut // 2, y - cut // 2, middle + cut // 2, y + cut // 2)

        # Stack vias down to Metal1 in the frame's corners and run Metal1 out to the ring
        if unit.row in (0, self.rows + 1) and unit.column in (0, self.columns + 1):
            right = unit.column > 0
            reach_x, reach_y = self.enclosure[0] + self.band // 2, self.enclosure[1] + self.band // 2
            x = body.right + reach_x if right else body.left - reach_x
            y = body.top + reach_y if unit.row == 0 else body.bottom - reach_y
            pad = via_stack(d, x, y)
            ring = inner.right + ring_width(d) // 2 if right else inner.left - ring_width(d) // 2
            d.box("Metal1", x, pad.bottom, ring, pad.top)
