# Drawing on the kit's layers
import math

import pya

from moopa.pdk import GRID_UM
from moopa.sizes import check_ring_width

DBU = 0.001
GRID = round(GRID_UM / DBU)
LIBRARY = "SG13_dev"


def dbu(value_um):
    return int(round(value_um / DBU))


def up(value):
    """Round a length in database units up to the drawing grid."""
    return int(math.ceil(value / GRID)) * GRID


def snap(value):
    return int(round(value / GRID)) * GRID


class Drawing:
    """A top cell and the kit layers that the generators draw on."""

    def __init__(self, kit, name, parent=None, ring_width=None):
        """A top cell name, whose guard ring is ring_width um wide, or the least width where that is None."""
        self.kit = kit

        # Check the width in um, because dbu() would round a width off the grid onto it
        ring_width = check_ring_width(name, ring_width)
        self.ring_width = None if ring_width is None else dbu(ring_width)
        self.pins = []
        if parent is None:
            self.layout = pya.Layout()
            self.layout.dbu = DBU
            self.layout.technology_name = "sg13g2"
            self._layers = {}
        else:
            self.layout = parent.layout
            self._layers = parent._layers
        self.top = self.layout.create_cell(name)
        self.ports = parent is None

    def child(self, name):
        """A drawing of a cell of its own in the same layout, for a primitive that a larger cell places.

        Its ports are left out, because the cell that places it labels its own.
        """
        return Drawing(self.kit, name, parent=self)

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._layers:
            number, datatype = self.kit.layer(name, purpose)
            self._layers[key] = self.layout.layer(number, datatype)
        return self._layers[key]

    def rule(self, name):
        return dbu(self.kit.rule(name))

    def box(self, name, left, bottom, right, top, purpose="drawing"):
        box = pya.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.top.shapes(self.layer(name, purpose)).insert(box)
        return box

    def text(self, name, purpose, label, x, y):
        self.top.shapes(self.layer(name, purpose)).insert(pya.Text(label, pya.Trans(x, y)))

    def port(self, metal, label, box):
        """Label a port on a metal, as a pin shape and a text in the top cell."""
        if not self.ports:
            return
        self.box(metal, box.left, box.bottom, box.right, box.top, "pin")
        self.text(metal, "text", label, box.center().x, box.center().y)
        self.pins.append((label, metal, box))

    def pcell(self, device, params):
        cell = self.layout.create_cell(device, LIBRARY, params)
        if cell is None:
            raise RuntimeError("the kit's %s library has no PCell %s; is KLAYOUT_PATH set to the kit's klayout folder?"
                               % (LIBRARY, device))
        return cell

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))

    def region(self, name, purpose="drawing"):
        """Every shape on a layer in the top cell and the cells it places, in the top cell's coordinates."""
        return pya.Region(self.top.begin_shapes_rec(self.layer(name, purpose)))

    def shapes_of(self, cell, name, purpose="drawing"):
        boxes = [shape.box for shape in cell.each_shape(self.layer(name, purpose)) if shape.is_box()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    def write(self, path):
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        # Leave out the time stamps, so that one build gives the same bytes every time
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def contact_row(start, stop, size, space, margin):
    """Centres of evenly spread cuts between start and stop, at least margin from either end."""
    room = stop - start - 2 * margin
    if room < size:
        return []
    count = 1 + (room - size) // (size + space)
    spread = (room - size) - (count - 1) * (size + space)
    first = start + margin + size // 2 + snap(spread / 2)
    return [first + index * (size + space) for index in range(count)]
