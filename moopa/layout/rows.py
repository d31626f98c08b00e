# Rows of matched units with their straps
import pya

from moopa.layout.drawing import DBU, contact_row, snap, up
from moopa.sizes import check_extent

DUMMY = "dummy"
LABEL = ("Exchange0", "text")
STRAP_WIDTH = 300
STRAP_PITCH = 600
PIN_LENGTH = 4 * STRAP_WIDTH
CLEARANCE = 300
RING_MARGIN = 500
COLUMN_OVERLAP = 100
SOURCE = "s"


class Unit:
    """One placed unit: a kit PCell at x, y with its own wiring."""

    def __init__(self, side, geometry, row, x, centre, gate_side=1, y=None):
        self.side = side
        self.geometry = geometry
        self.row = row
        self.x = x
        self.y = y
        self.centre = centre
        self.gate_side = gate_side
        self.pad = None
        self.pad_far = None
        self.column = None


class UnitLayout:
    """Lettered devices drawn as units of kit PCells, each unit labelled, with Metal2 straps and a guard ring.

    A subclass gives every letter a PCell in cells and its measured shapes in geometry, where geometry["body"]
    is the box that the own layout check reads as the unit (Activ, MIM or PolyRes) and whose centre holds
    the unit's label. It ties its dummies to the ring in tie_dummy.
    """

    def __init__(self, drawing, devices, pattern, cells, geometry):
        self.d = drawing
        self.devices = devices
        self.pattern = pattern
        self.cells = cells
        self.geometry = geometry
        self.via = drawing.rule("V1.a")
        self.via_enclosure = max(drawing.rule("V1.c1"), drawing.rule("Vn.c1"))
        self.riser = self.via + 2 * self.via_enclosure
        self.units = []
        self.straps = {}

    def place_unit(self, letter, dummy, x, y, row, centre=None, gate_side=1):
        """Place the PCell of letter with its body's lower left corner at x, y and label the unit."""
        geometry = self.geometry[letter]
        body = geometry["body"]
        unit = Unit(DUMMY if dummy else letter, geometry, row, x, centre, gate_side, y)
        self.d.place(self.cells[letter], x - body.left, y - body.bottom)
        label = DUMMY if dummy else self.devices[letter].name
        self.d.text(*LABEL, label, x + body.width() // 2, y + body.height() // 2)
        self.units.append(unit)
        return unit

    def place_row(self, row, letters, gap, bottom):
        """Place one row of letters from x = 0 with a dummy at each end, bodies gap apart.

        bottom(letter) gives the height of a body's lower edge.
        """
        sides = [letters[0]] + letters + [letters[-1]]
        units = []
        x = 0
        for index, letter in enumerate(sides):
            dummy = index in (0, len(sides) - 1)
            units.append(self.place_unit(letter, dummy, x, bottom(letter), row))
            x += self.geometry[letter]["body"].width() + gap
        return units

    def place_grid(self, pattern, dummy_letter, pitch_x, pitch_y):
        """Place rows of letters, from the top row down, in a full grid centred on the origin with a ring of dummies.

        Every place has the same pitch in x and in y, and pitch minus a body's size must be an even number of
        grid steps, so that the grid is symmetric about the origin. Returns the units by (row, column).
        """
        letters = [[None] * (len(pattern[0]) + 2)] + [[None] + list(row) + [None] for row in pattern]
        letters.append(letters[0])
        rows, columns = len(letters), len(letters[0])
        body = self.geometry[dummy_letter]["body"]
        grid = {}
        for row, row_letters in enumerate(letters):
            for column, letter in enumerate(row_letters):
                dummy = letter is None
                x = (2 * column - columns) * pitch_x // 2 + (pitch_x - body.width()) // 2
                y = (rows - 2 - 2 * row) * pitch_y // 2 + (pitch_y - body.height()) // 2
                unit = self.place_unit(dummy_letter if dummy else letter, dummy, x, y, row)
                unit.column = column
                grid[(row, column)] = unit
        return grid

    # Straps

    def riser_to(self, row, net, x, start, strap):
        """Run Metal1 up or down from height start to a Via1 on the strap of net at height strap."""
        d = self.d
        half = self.riser // 2
        reach = strap + (half if strap > start else -half)
        d.box("Metal1", x - half, start, x + half, reach)
        d.box("Via1", x - self.via // 2, strap - self.via // 2, x + self.via // 2, strap + self.via // 2)
        self.widen(row, net, x, strap)

    def widen(self, row, net, x, strap=None):
        """Stretch the strap of net in a row to reach x."""
        key = (row, net)
        span = self.straps.setdefault(key, [strap, x, x])
        span[1] = min(span[1], x)
        span[2] = max(span[2], x)

    def strap_y(self, row, net):
        return self.straps[(row, net)][0]

    def jumper(self, x, low, high, metal="Metal3", via="Via2"):
        """Join two straps at heights low and high with a vertical run on metal at x."""
        half = self.riser // 2
        self.d.box(metal, x - half, min(low, high) - half, x + half, max(low, high) + half)
        for y in (low, high):
            self.d.box(via, x - self.via // 2, y - self.via // 2, x + self.via // 2, y + self.via // 2)

    def draw_straps(self, labelled_row=0, hidden=(), labelled=None, right_pins=()):
        """Draw every strap on Metal2 and label the straps of one row as ports, apart from the hidden nets.

        labelled, where given, names the nets to label instead, in whichever row their strap lies. A port
        pin lies at the left end of its strap, or at the right end for the nets in right_pins.
        """
        d = self.d
        reach = self.via // 2 + self.via_enclosure
        least = up(d.kit.rule("Mn.d") / (STRAP_WIDTH * DBU * DBU) / 2)
        boxes = {}
        for (row, net), (y, left, right) in self.straps.items():
            # Stretch a strap of one riser, such as the drain of a one-unit device, to the least Metal2 area
            half = max(reach, least - (right - left) // 2)
            box = d.box("Metal2", left - half, y - STRAP_WIDTH // 2, right + half, y + STRAP_WIDTH // 2)
            wanted = net in labelled if labelled is not None else row == labelled_row and net not in hidden
            if wanted:
                boxes[net] = box
        for net, box in boxes.items():
            if net in right_pins:
                pin = pya.Box(max(box.left, box.right - PIN_LENGTH), box.bottom, box.right, box.top)
            else:
                pin = pya.Box(box.left, box.bottom, min(box.right, box.left + PIN_LENGTH), box.top)
            d.port("Metal2", net, pin)

    def check_span(self):
        """Stop on units and dummies that would span more than the bound, before any of them is placed."""
        width, height = self.span()
        check_extent([device.name for device in self.devices.values()], width * DBU, height * DBU)

    def span(self):
        """Width and height of the placed units and dummies in database units."""
        raise NotImplementedError

    # Ring and dummies

    def enclose(self, ring, net):
        """Tie the dummies to a guard ring drawn by ring around everything placed so far."""
        inner = self.d.top.bbox().enlarged(RING_MARGIN, RING_MARGIN)
        inner = pya.Box(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top))
        for unit in self.units:
            if unit.side == DUMMY:
                self.tie_dummy(unit, inner)
        self.ring = ring(self.d, inner, width=self.d.ring_width, net=net)
        return self.ring

    def tie_dummy(self, unit, inner):
        raise NotImplementedError


class RowLayout(UnitLayout):
    """Units of lettered MOS devices in rows, a dummy at each end of a row, with gate and channel straps on Metal2.

    A subclass names the nets: gate_net(letter) for the gate strap of a device and drain_net(letter) for
    its drain strap. Sources share the strap SOURCE.
    """

    def __init__(self, drawing, devices, pattern):
        types = {device.type for device in devices.values()}
        if len(types) != 1:
            raise ValueError("one row layout draws one device type, not %s" % ", ".join(sorted(types)))
        self.type = types.pop()
        cells = {}
        for letter, device in devices.items():
            params = {"model": "sg13_lv_%s" % self.type, "w": "%gu" % device.w_unit, "l": "%gu" % device.l,
                      "ng": str(device.fingers)}
            cells[letter] = drawing.pcell(self.type, params)
        self.d = drawing
        geometry = {letter: self._measure(cell) for letter, cell in cells.items()}
        super().__init__(drawing, devices, pattern, cells, geometry)
        self.half = max(geometry["activ"].height() for geometry in self.geometry.values()) // 2
        self.gap = up(drawing.rule("Act.b"))
        self.cut = drawing.rule("Cnt.a")

    def _measure(self, cell):
        activ = self.d.shapes_of(cell, "Activ")
        largest = max(activ, key=lambda box: box.area())
        if largest.left != 0 or largest.bottom != 0:
            raise RuntimeError("the kit's %s PCell no longer starts its Activ at the origin" % self.type)

        # Drop repeated shapes, because the pmos PCell draws some Metal1 columns twice
        return {
            "activ": largest,
            "body": largest,
            "columns": sorted(set(self.d.shapes_of(cell, "Metal1")), key=lambda box: box.left),
            "fingers": sorted(set(self.d.shapes_of(cell, "GatPoly")), key=lambda box: box.left),
        }

    def pitch(self, letter):
        return self.geometry[letter]["activ"].width() + self.gap

    def gate_net(self, letter):
        raise NotImplementedError

    def drain_net(self, letter):
        raise NotImplementedError

    # Rows and their straps

    def draw_row(self, row, letters, centre, gate_side, gate_slots, channel_slots):
        """Place one row with a dummy at each end and run every unit's gate and columns to its straps."""
        row_units = self.place_row(row, letters, self.gap,
                                   lambda letter: centre - self.geometry[letter]["activ"].height() // 2)
        for unit in row_units:
            unit.centre = centre
            unit.gate_side = gate_side
        for unit in row_units:
            self._gate_bar(unit)
        for unit in row_units:
            if unit.side == DUMMY:
                continue
            width = unit.geometry["activ"].width()
            strap = self._strap_y(unit, gate_slots[self.gate_net(unit.side)], gate=True)
            self.riser_to(unit.row, self.gate_net(unit.side), unit.x + width // 2, unit.pad.center().y, strap)
            # Take even columns as sources, so that a unit's outer columns are both sources
            for index, column in enumerate(unit.geometry["columns"]):
                net = SOURCE if index % 2 == 0 else self.drain_net(unit.side)
                strap = self._strap_y(unit, channel_slots[net], gate=False)
                edge = unit.centre - unit.gate_side * (unit.geometry["activ"].height() // 2 - COLUMN_OVERLAP)
                self.riser_to(unit.row, net, unit.x + column.center().x, edge, strap)
        return row_units

    def row_width(self, letters):
        sides = [letters[0]] + letters + [letters[-1]]
        return sum(self.pitch(letter) for letter in sides) - self.gap

    def span(self):
        tallest = max(geometry["activ"].height() for geometry in self.geometry.values())
        return max(self.row_width(letters) for letters in self.pattern), len(self.pattern) * tallest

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

    def tie_dummy(self, unit, inner):
        """Tie a dummy's gate, source and drain to the ring with one Metal1 plate."""
        columns = unit.geometry["columns"]
        height = unit.geometry["activ"].height()
        low = unit.centre - unit.gate_side * (height // 2)
        high = unit.pad_far
        if unit.x == 0:
            left, right = inner.left - self.gap, unit.x + columns[-1].right
        else:
            left, right = unit.x + columns[0].left, inner.right + self.gap
        self.d.box("Metal1", left, low, right, high)
