# Common-centroid differential pair
import pya

from moopa.layout.drawing import Drawing, contact_row, snap, up
from moopa.layout.guard_ring import substrate_ring
from moopa.sizes import SizeError, check_pair

STYLES = ("abba", "cross")
DUMMY = "dummy"
STRAP_WIDTH = 300
STRAP_PITCH = 600
CLEARANCE = 300
RING_MARGIN = 500
COLUMN_OVERLAP = 100


class Unit:
    """One placed unit: a kit PCell with its own gate bar and wiring."""

    def __init__(self, side, geometry, row, x, centre, gate_side):
        self.side = side
        self.geometry = geometry
        self.row = row
        self.x = x
        self.centre = centre
        self.gate_side = gate_side
        self.pad = None
        self.pad_far = None


def pair_pattern(style, units):
    """Rows of side letters, from the top row down."""
    if style == "abba":
        return [["a", "b", "b", "a"] * (units // 2)]
    if style == "cross":
        return [["a", "b"] * (units // 2), ["b", "a"] * (units // 2)]
    raise SizeError("pair style '%s' is not one of %s" % (style, ", ".join(STYLES)))


def draw_pair(kit, name, side_a, side_b, style):
    """Draw a differential pair of side_a and side_b as the top cell name."""
    if style not in STYLES:
        raise SizeError("pair style '%s' is not one of %s" % (style, ", ".join(STYLES)))
    check_pair(side_a, side_b, kit.rule("Gat.a1"))
    if side_a.type != "nmos":
        raise SizeError("%s: the pair is drawn from sg13_lv_nmos only" % side_a.name)
    drawing = Drawing(kit, name)
    devices = {"a": side_a, "b": side_b}
    pair = PairLayout(drawing, devices, pair_pattern(style, side_a.units))
    pair.draw()
    return drawing


class PairLayout:
    def __init__(self, drawing, devices, pattern):
        self.d = drawing
        self.devices = devices
        self.pattern = pattern
        self.cells = {}
        for side, device in devices.items():
            params = {"model": "sg13_lv_nmos", "w": "%gu" % device.w_unit, "l": "%gu" % device.l,
                      "ng": str(device.fingers)}
            self.cells[side] = drawing.pcell("nmos", params)
        self.geometry = {side: self._measure(cell) for side, cell in self.cells.items()}
        self.width = max(geometry["activ"].width() for geometry in self.geometry.values())
        self.half = max(geometry["activ"].height() for geometry in self.geometry.values()) // 2
        self.gap = up(drawing.rule("Act.b"))
        self.pitch = self.width + self.gap
        self.via = drawing.rule("V1.a")
        self.via_enclosure = max(drawing.rule("V1.c1"), drawing.rule("Vn.c1"))
        self.riser = self.via + 2 * self.via_enclosure
        self.cut = drawing.rule("Cnt.a")
        self.units = []
        self.straps = {}

    def _measure(self, cell):
        activ = self.d.shapes_of(cell, "Activ")
        largest = max(activ, key=lambda box: box.area())
        if largest.left != 0 or largest.bottom != 0:
            raise RuntimeError("the kit's nmos PCell no longer starts its Activ at the origin")
        return {
            "activ": largest,
            "columns": [box for box in self.d.shapes_of(cell, "Metal1")],
            "fingers": [box for box in self.d.shapes_of(cell, "GatPoly")],
        }

    # Rows and their straps

    def draw(self):
        d = self.d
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
        gate_orders = [{"a": 1, "b": 2}, {"b": 1, "a": 2}]

        for row, (letters, centre, side) in enumerate(zip(self.pattern, centres, gate_sides)):
            self._draw_row(row, letters, centre, side, gate_orders[row], channels[row])

        if rows == 2:
            self._join_rows()

        self._label_ports()
        inner = d.top.bbox().enlarged(RING_MARGIN, RING_MARGIN)
        inner = pya.Box(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top))
        for unit in self.units:
            if unit.side == DUMMY:
                self._tie_dummy(unit, inner)
        substrate_ring(d, inner)

    def _draw_row(self, row, letters, centre, side, gate_order, channel):
        sides = [letters[0]] + letters + [letters[-1]]
        row_units = []
        for index, letter in enumerate(sides):
            dummy = index in (0, len(sides) - 1)
            geometry = self.geometry[letter]
            unit = Unit(DUMMY if dummy else letter, geometry, row, index * self.pitch, centre, side)
            self.d.place(self.cells[letter], unit.x, centre - geometry["activ"].height() // 2)
            row_units.append(unit)
            self.units.append(unit)
            label = DUMMY if dummy else self.devices[letter].name
            self.d.text("Exchange0", "text", label, unit.x + self.width // 2, centre)

        for unit in row_units:
            self._gate_bar(unit)
        for unit in row_units:
            if unit.side == DUMMY:
                continue
            strap = self._strap_y(unit, gate_order[unit.side], gate=True)
            self._riser(unit.row, "g" + unit.side, unit.x + self.width // 2, unit.pad.center().y, strap)
            # Take even columns as sources, so that a unit's outer columns are both sources
            for index, column in enumerate(unit.geometry["columns"]):
                net = "s" if index % 2 == 0 else "d" + unit.side
                strap = self._strap_y(unit, channel[net], gate=False)
                x = unit.x + column.center().x
                edge = unit.centre - unit.gate_side * (unit.geometry["activ"].height() // 2 - COLUMN_OVERLAP)
                self._riser(unit.row, net, x, edge, strap)

    def _strap_y(self, unit, slot, gate):
        """Centre line of strap number slot on the gate side (gate) or the channel side of a row."""
        if gate:
            base = unit.pad_far + unit.gate_side * (CLEARANCE + STRAP_WIDTH // 2)
            return base + unit.gate_side * (slot - 1) * STRAP_PITCH
        base = unit.centre - unit.gate_side * (self.half + CLEARANCE + STRAP_WIDTH // 2)
        return base + unit.gate_side * (slot + 1) * STRAP_PITCH

    def _gate_bar(self, unit):
        d = self.d
        side = unit.gate_side
        height = unit.geometry["activ"].height()
        enclosure = d.rule("Cnt.d")
        gap = up(max(d.rule("Gat.c"), d.rule("Gat.d"), d.rule("Cnt.e") - enclosure,
                     d.rule("M1.b") + d.rule("M1.c1") - enclosure))
        bar_height = self.cut + 2 * enclosure
        near = unit.centre + side * (self.half + gap)
        far = near + side * bar_height
        fingers = [pya.Box(unit.x + box.left, 0, unit.x + box.right, 0) for box in unit.geometry["fingers"]]
        for finger in fingers:
            d.box("GatPoly", finger.left, unit.centre + side * (height // 2), finger.right, near)
        left, right = fingers[0].left, fingers[-1].right
        if right - left < bar_height:
            middle = (left + right) // 2
            left, right = middle - bar_height // 2, middle + bar_height // 2
        d.box("GatPoly", left, near, right, far)

        # Contact the bar and cover the cuts with a pad
        half = self.cut // 2
        y = (near + far) // 2
        xs = contact_row(left, right, self.cut, d.rule("Cnt.b"), enclosure)
        for x in xs:
            d.box("Cont", x - half, y - half, x + half, y + half)
        cover = d.rule("M1.c1")
        unit.pad = d.box("Metal1", xs[0] - half - cover, y - half - cover, xs[-1] + half + cover, y + half + cover)
        unit.pad_far = unit.pad.top if side > 0 else unit.pad.bottom

    def _riser(self, row, net, x, start, strap):
        """Run Metal1 up or down from height start to a Via1 on the strap of net at height strap."""
        d = self.d
        half = self.riser // 2
        reach = strap + (half if strap > start else -half)
        d.box("Metal1", x - half, start, x + half, reach)
        d.box("Via1", x - self.via // 2, strap - self.via // 2, x + self.via // 2, strap + self.via // 2)
        key = (row, net)
        span = self.straps.setdefault(key, [strap, x, x])
        span[1] = min(span[1], x)
        span[2] = max(span[2], x)

    def _join_rows(self):
        """Join the drain and gate straps of both rows on Metal3 at gaps on either side of the middle."""
        d = self.d
        row_width = len(self.pattern[0]) + 2
        middle = (row_width * self.pitch - self.gap) // 2
        places = {"da": middle - self.pitch, "db": middle + self.pitch,
                  "ga": middle - 2 * self.pitch, "gb": middle + 2 * self.pitch}
        half = self.riser // 2
        for net, x in places.items():
            ends = [self.straps[(row, net)][0] for row in (0, 1)]
            d.box("Metal3", x - half, min(ends) - half, x + half, max(ends) + half)
            for row in (0, 1):
                span = self.straps[(row, net)]
                span[1] = min(span[1], x)
                span[2] = max(span[2], x)
                y = span[0]
                d.box("Via2", x - self.via // 2, y - self.via // 2, x + self.via // 2, y + self.via // 2)

    def _label_ports(self):
        d = self.d
        reach = self.via // 2 + self.via_enclosure
        boxes = {}
        for (row, net), (y, left, right) in self.straps.items():
            box = d.box("Metal2", left - reach, y - STRAP_WIDTH // 2, right + reach, y + STRAP_WIDTH // 2)
            if row == 0:
                boxes[net] = box
        for net, box in boxes.items():
            pin = pya.Box(box.left, box.bottom, min(box.right, box.left + 4 * STRAP_WIDTH), box.top)
            d.port("Metal2", net, pin)

    def _tie_dummy(self, unit, inner):
        """Tie a dummy's gate, source and drain to the ring with one Metal1 plate."""
        columns = unit.geometry["columns"]
        height = unit.geometry["activ"].height()
        low = unit.centre - unit.gate_side * (height // 2)
        high = unit.pad_far
        if unit.x < self.pitch:
            left, right = inner.left - self.gap, unit.x + columns[-1].right
        else:
            left, right = unit.x + columns[0].left, inner.right + self.gap
        self.d.box("Metal1", left, low, right, high)
