# Interdigitated current mirror
from moopa.cells import BODY, GATE, LETTERS
from moopa.layout.drawing import Drawing
from moopa.layout.guard_ring import checked_width, ring_of
from moopa.layout.rows import STRAP_PITCH, RowLayout
from moopa.sizes import check_mirror


def draw_mirror(kit, name, devices, diode=False, ring_width=None):
    """Draw a mirror of devices, the reference first, as the top cell name, in a ring ring_width um wide."""
    pattern = check_mirror(devices, kit.rule("Gat.a1"))
    drawing = Drawing(kit, name, ring_width=ring_width)
    checked_width(drawing, drawing.ring_width)
    MirrorLayout(drawing, dict(zip(LETTERS, devices)), [pattern], diode).draw()
    return drawing


class MirrorLayout(RowLayout):
    def __init__(self, drawing, devices, pattern, diode):
        super().__init__(drawing, devices, pattern)
        self.diode = diode

    def gate_net(self, letter):
        return GATE

    def drain_net(self, letter):
        return "d" + letter

    def draw(self):
        self.check_span()
        letters = list(self.devices)
        channels = {self.drain_net(letter): -1 - index for index, letter in enumerate(letters)}
        channels["s"] = -1 - len(letters)
        self.draw_row(0, self.pattern[0], 0, 1, {GATE: 1}, channels)

        # Join the reference drain to the gate past the end of the row
        if self.diode:
            reference = self.drain_net(letters[0])
            x = self.row_width(self.pattern[0]) + STRAP_PITCH
            self.jumper(x, self.strap_y(0, reference), self.strap_y(0, GATE))
            self.widen(0, reference, x)
            self.widen(0, GATE, x)

        hidden = [self.drain_net(letters[0])] if self.diode else []
        self.draw_straps(hidden=hidden)
        self.enclose(ring_of(self.type), BODY[self.type])
