# Matched rppd resistors in one row of segments
import pya

from moopa.cells import LETTERS
from moopa.layout.drawing import LIBRARY, Drawing, up
from moopa.layout.guard_ring import checked_width, ring_width, substrate_ring
from moopa.layout.rows import CLEARANCE, PIN_LENGTH, STRAP_PITCH, STRAP_WIDTH, UnitLayout
from moopa.sizes import check_resistors

DEVICE = "rppd"
RING = "vss"
BOTTOM, TOP = 0, 1


def least_length():
    """The least segment length in um that the kit's rppd PCell declares (its Lmin)."""
    library = pya.Library.library_by_name(LIBRARY)
    declaration = library.layout().pcell_declaration(DEVICE) if library else None
    if declaration is None:
        raise RuntimeError("the kit's %s library has no PCell %s; is KLAYOUT_PATH set to the kit's klayout folder?"
                           % (LIBRARY, DEVICE))
    value = {parameter.name: parameter.default for parameter in declaration.get_parameters()}.get("Lmin")
    if not isinstance(value, str) or not value.endswith("u"):
        raise RuntimeError("the kit's %s PCell declares no Lmin in um (%r)" % (DEVICE, value))
    return float(value[:-1])


def draw_resistors(kit, name, resistors, ring_width=None):
    """Draw one resistor, or a matched pair interleaved, as the top cell name, in a ring ring_width um wide."""
    pattern = check_resistors(resistors, kit.rule("Rppd.a"), least_length())
    drawing = Drawing(kit, name, ring_width=ring_width)
    checked_width(drawing, drawing.ring_width)
    ResistorLayout(drawing, dict(zip(LETTERS, resistors)), [pattern]).draw()
    return drawing


class ResistorLayout(UnitLayout):
    """Resistors drawn as equal rppd segments in one row, each joined in series on Metal2 tracks.

    Each resistor's segments are joined in the order of the row, alternately over the top and the bottom
    heads, from its port letter + "1" to its port letter + "2". Both ports run out to the same place past
    the end of the row, so that the paths of a pair of equal counts hold the same length of Metal2.
    """

    def __init__(self, drawing, devices, pattern):
        cells = {}
        for letter, resistor in devices.items():
            cells[letter] = drawing.pcell(DEVICE, {"w": "%gu" % resistor.w, "l": "%gu" % resistor.l})
        geometry = {letter: self._measure(drawing, cell) for letter, cell in cells.items()}
        super().__init__(drawing, devices, pattern, cells, geometry)
        self.gap = self._gap(geometry[pattern[0][0]])

    @staticmethod
    def _measure(drawing, cell):
        bodies = drawing.shapes_of(cell, "PolyRes")
        heads = sorted(set(drawing.shapes_of(cell, "Metal1")), key=lambda box: box.bottom)
        cuts = drawing.shapes_of(cell, "Cont")
        if len(bodies) != 1 or len(heads) != 2 or not cuts:
            raise RuntimeError("the kit's %s PCell no longer draws one straight body with a head at each end" % DEVICE)

        # Keep the heads and cuts relative to the body's lower left corner
        body = bodies[0]
        return {
            "body": body,
            "heads": [head.moved(-body.left, -body.bottom) for head in heads],
            "cuts": [cut.moved(-body.left, -body.bottom) for cut in cuts],
        }

    def _gap(self, geometry):
        """Space between neighbouring bodies, the same for every segment and both dummies."""
        d = self.d
        metal = min(head.left for head in geometry["heads"])
        cut = min(cut.left for cut in geometry["cuts"])
        gap = up(max(d.rule("Gat.b"), d.rule("M1.b") - 2 * metal, d.rule("Cnt.b") - 2 * cut))

        # Keep the neighbours' pSD, EXTBlock and SalBlock overlapping, so that they merge and leave no slot
        overlap = 2 * min(d.rule("Rppd.b"), d.rule("Rppd.d"), d.rule("Sal.c"))
        if gap >= overlap:
            raise RuntimeError("rppd segments %d nm apart would leave slots in pSD, EXTBlock and SalBlock, "
                               "which overlap by twice Rppd.b, Rppd.d and Sal.c (%d nm)" % (gap, overlap))
        return gap

    def span(self):
        sides = [self.pattern[0][0]] + self.pattern[0] + [self.pattern[0][-1]]
        bodies = [self.geometry[letter]["body"] for letter in sides]
        width = sum(body.width() for body in bodies) + (len(bodies) - 1) * self.gap
        return width, max(body.height() for body in bodies)

    def draw(self):
        self.check_span()
        row = self.place_row(0, self.pattern[0], self.gap, lambda letter: 0)
        letters = list(self.devices)

        # Give every resistor an inner track on one side and an outer one on the other
        slots = {letter: {TOP: index + 1, BOTTOM: len(letters) - index} for index, letter in enumerate(letters)}

        # Run the ports out past the dummies' centres, far enough that the pins lie beyond every via
        ends = (self.centre(row[0]) - PIN_LENGTH, self.centre(row[-1]) + PIN_LENGTH)
        for letter in letters:
            self._join(letter, [unit for unit in row if unit.side == letter], slots[letter], ends)

        self.draw_straps(labelled=[letter + end for letter in letters for end in "12"],
                         right_pins=[letter + "2" for letter in letters])
        self.enclose(substrate_ring, RING)

    def centre(self, unit):
        return unit.x + unit.geometry["body"].width() // 2

    def heads(self, unit):
        return [head.moved(unit.x, unit.y) for head in unit.geometry["heads"]]

    def track(self, unit, side, slot):
        """Centre line of track number slot over the top or under the bottom heads."""
        if side == TOP:
            return self.heads(unit)[TOP].top + CLEARANCE + STRAP_WIDTH // 2 + (slot - 1) * STRAP_PITCH
        return self.heads(unit)[BOTTOM].bottom - CLEARANCE - STRAP_WIDTH // 2 - (slot - 1) * STRAP_PITCH

    def _join(self, letter, units, slots, ends):
        """Join the segments of one resistor in series, leaving each one over the head opposite its entry."""
        entry = letter + "1"
        for index, unit in enumerate(units):
            last = index == len(units) - 1
            leave = TOP if index % 2 == 0 else BOTTOM
            leaving = letter + "2" if last else "%s_%d" % (letter, index + 1)
            for side, net in ((1 - leave, entry), (leave, leaving)):
                head = self.heads(unit)[side]
                self.riser_to(0, net, self.centre(unit), head.center().y, self.track(unit, side, slots[side]))
            entry = leaving

        self.widen(0, letter + "1", ends[0])
        self.widen(0, letter + "2", ends[1])

    def tie_dummy(self, unit, inner):
        """Tie both heads of a dummy to the side of the ring beside it with Metal1."""
        overlap = ring_width(self.d) // 2
        for head in self.heads(unit):
            if unit.x == 0:
                self.d.box("Metal1", inner.left - overlap, head.bottom, head.right, head.top)
            else:
                self.d.box("Metal1", head.left, head.bottom, inner.right + overlap, head.top)
