# Guard rings
import pya

from moopa.layout.drawing import contact_row, up


def ring_width(drawing):
    """Width of either ring, from the contact rules and the pSD enclosure of the substrate ring."""
    cut = drawing.rule("Cnt.a")
    enclosure = max(drawing.rule("Cnt.c"), drawing.rule("M1.c1"))
    return up(cut + 2 * enclosure + 2 * drawing.rule("pSD.c1"))


def substrate_ring(drawing, inner, width=None, net="vss"):
    """Draw a closed p+ ring with contacts and Metal1 around the box inner, and label it as net."""
    width = width or ring_width(drawing)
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
    width = width or ring_width(drawing)
    outer = _ring(drawing, inner, width, net)
    grow = drawing.rule("NW.e")
    drawing.box("NWell", outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow)
    return outer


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
    for side in sides[2:]:
        x = side.center().x
        for y in contact_row(side.bottom - width // 2, side.top + width // 2, cut, space, width // 2 + space):
            drawing.box("Cont", x - half, y - half, x + half, y + half)

    label = pya.Box(outer.left, outer.bottom, outer.left + 2 * width, inner.bottom)
    drawing.port("Metal1", net, label)
    return outer
