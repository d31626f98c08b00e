# Routed channels in a drawing
import pya

from moopa.layout.drawing import DBU, dbu
from moopa.layout.router import BRANCH_LAYER, TRUNK_LAYER, VIA, RouteError


def wires(routing):
    """Boxes in database units of every trunk and branch, by net and layer."""
    grid = routing.grid
    half = dbu(grid.width) // 2
    found = []
    for trunk in routing.trunks:
        y = dbu(trunk.y)
        found.append((trunk.net, TRUNK_LAYER, pya.Box(dbu(trunk.x1), y - half, dbu(trunk.x2), y + half)))
    for branch in routing.branches:
        x = dbu(branch.x)
        found.append((branch.net, BRANCH_LAYER, pya.Box(x - half, dbu(branch.y1), x + half, dbu(branch.y2))))
    return found


def check_clear(drawing, routing):
    """Stop where a branch comes within the metal space of Metal3 that the placed primitives already hold."""
    space = drawing.rule("Mn.b")
    held = drawing.region(BRANCH_LAYER).merged()
    for net, layer, box in wires(routing):
        if layer != BRANCH_LAYER:
            continue
        near = held & pya.Region(box.enlarged(space - 1, space - 1))
        if not near.is_empty():
            spot = near.bbox()
            raise RouteError("channel %s: the %s branch of net %s at x = %.3f um comes within %.3f um of the "
                             "primitives' own Metal3 near (%.3f, %.3f) um"
                             % (routing.channel.name, BRANCH_LAYER, net, box.center().x / 1000, space / 1000,
                                spot.center().x / 1000, spot.center().y / 1000))


def draw_routing(drawing, routing):
    """Draw the trunks, branches and vias of a routed channel into the drawing's top cell."""
    least = drawing.kit.rule("Mn.d") / DBU ** 2
    for net, layer, box in wires(routing):
        if box.area() < least:
            raise RouteError("channel %s: a %s wire of net %s has %.4f um2, under the least area %.4f um2"
                             % (routing.channel.name, layer, net, box.area() * DBU ** 2, least * DBU ** 2))
        drawing.box(layer, box.left, box.bottom, box.right, box.top)
    half = dbu(routing.grid.via) // 2
    for x, y in sorted({(dbu(via.x), dbu(via.y)) for via in routing.vias}):
        drawing.box(VIA, x - half, y - half, x + half, y + half)
