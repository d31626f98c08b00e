# Guard rings
import math

import pya

from moopa.check.layout import MAX_CONTACT_GAP_UM
from moopa.layout.drawing import GRID, contact_row, dbu, up
from moopa.sizes import SizeError

STACK = (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5"))


def ring_width(drawing):
    """Width of either ring, from the contact rules and the pSD enclosure of the substrate ring."""
    cut = drawing.rule("Cnt.a")
    enclosure = max(drawing.rule("Cnt.c"), drawing.rule("M1.c1"))
    return up(cut + 2 * enclosure + 2 * drawing.rule("pSD.c1"))


def checked_width(drawing, width):
    """The ring width in database units, the least one where width is None, failing on one too narrow or off grid."""
    least = ring_width(drawing)
    if width is None:
        return least
    if width < least:
        raise SizeError("%s: ring width %g um is under %g um, the least that holds a Cont (Cnt.a) with Cnt.c, M1.c1 "
                        "and pSD.c1 on both sides" % (drawing.top.name, width * drawing.layout.dbu,
                                                      least * drawing.layout.dbu))
    if width % (2 * GRID):
        raise SizeError("%s: ring width %g um is off the %g um grid, which keeps the ring's contacts on the drawing "
                        "grid" % (drawing.top.name, width * drawing.layout.dbu, 2 * GRID * drawing.layout.dbu))
    return width


def substrate_ring(drawing, inner, width=None, net="vss"):
    """Draw a closed p+ ring with contacts and Metal1 around the box inner, and label it as net."""
    width = checked_width(drawing, width)
    outer = _ring(drawing, inner, width, net)

    # Cover with pSD
    grow = drawing.rule("pSD.c1") * 2
    ring = pya.Region(outer.enlarged(grow, grow)) - pya.Region(inner.enlarged(-grow, -grow))
    drawing.top.shapes(drawing.layer("pSD")).insert(ring)
    return outer


def nwell_ring(drawing, inner, width=None, net="vdd"):
    """Draw a closed n+ ring in NWell with contacts and Metal1 around the box inner, and label it as net.

    The NWell covers the ring and everything inside it, so it is the body of every PMOS there.
    """
    width = checked_width(drawing, width)
    outer = _ring(drawing, inner, width, net)
    grow = drawing.rule("NW.e")
    drawing.box("NWell", outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow)
    return outer


# Ring of each device type, which ties its body
def ring_of(device_type):
    """The ring drawing function that suits MOS units of device_type."""
    return {"nmos": substrate_ring, "pmos": nwell_ring}[device_type]


def stack_pad(drawing):
    """Side of the square pads of a via stack, which holds one via of every level and meets Mn.d."""
    cut = max(drawing.rule("V1.a"), drawing.rule("Vn.a"))
    enclosure = max(drawing.rule("V1.c1"), drawing.rule("Vn.c1"))
    return up(max(cut + 2 * enclosure, dbu(math.sqrt(drawing.kit.rule("Mn.d")))))


def via_stack(drawing, x, y, upper="Metal5"):
    """Stack vias at x, y from Metal1 up to the metal upper, with a pad on every metal below it.

    Returns the Metal1 pad, which the caller runs to the ring.
    """
    half = stack_pad(drawing) // 2
    pad = drawing.box("Metal1", x - half, y - half, x + half, y + half)
    for via, metal in STACK:
        cut = drawing.rule("V1.a" if via == "Via1" else "Vn.a") // 2
        drawing.box(via, x - cut, y - cut, x + cut, y + cut)
        if metal == upper:
            break
        drawing.box(metal, x - half, y - half, x + half, y + half)
    return pad


def _ring(drawing, inner, width, net):
    """Activ and Metal1 sides, contacts and the port label shared by both rings."""
    cut = drawing.rule("Cnt.a")
    space = drawing.rule("Cnt.b")
    enclosure = max(drawing.rule("Cnt.c"), drawing.rule("M1.c1"))
    outer = pya.Box(inner.left - width, inner.bottom - width, inner.right + width, inner.top + width)

    # Draw the four sides
    sides = [
        pya.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        pya.Box(outer.left, inner.top, outer.right, outer.top),
        pya.Box(outer.left, inner.bottom, inner.left, inner.top),
        pya.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        for layer in ("Activ", "Metal1"):
            drawing.box(layer, side.left, side.bottom, side.right, side.top)

    # Place the contacts, keeping the side ones clear of the corners
    half = cut // 2
    for side in sides[:2]:
        y = side.center().y
        for x in contact_row(side.left, side.right, cut, space, enclosure):
            drawing.box("Cont", x - half, y - half, x + half, y + half)
    start, stop = inner.bottom - width // 2, inner.top + width // 2
    columns = contact_row(start, stop, cut, space, width // 2 + space)

    # Run the side columns into the corners, clear of the top and bottom rows by Cnt.b, where a wide ring would
    # otherwise leave more than the own check's MAX_CONTACT_GAP_UM between a row and a column
    corner = outer.left + width // 2
    rows = contact_row(outer.left, outer.right, cut, space, enclosure)
    gap = (columns[0] - start if columns else stop - start) + max(rows[0] - corner, 0)
    if gap > dbu(MAX_CONTACT_GAP_UM):
        columns = contact_row(start, stop, cut, space, half + space)
    for side in sides[2:]:
        x = side.center().x
        for y in columns:
            drawing.box("Cont", x - half, y - half, x + half, y + half)

    label = pya.Box(outer.left, outer.bottom, outer.left + 2 * width, inner.bottom)
    drawing.port("Metal1", net, label)
    return outer
