# GDS reading for the tests
import functools
import re
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from conftest import CASES
from moopa.check.layout import check_file
from moopa.layout.drawing import Drawing
from moopa.layout.guard_ring import substrate_ring
from moopa.pdk import Kit

CONDUCTORS = [("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"),
              ("Metal2", "Via2"), ("Via2", "Metal3"), ("Metal3", "Via3"), ("Via3", "Metal4"),
              ("Metal4", "Via4"), ("Via4", "Metal5"), ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"),
              ("TopMetal1", "TopVia2"), ("TopVia2", "TopMetal2")]
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
BODIES = ("Activ", "MIM", "PolyRes")


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def gates_by_net(path, cell_name):
    """Gate areas (GatPoly over Activ) of a cell, keyed by the port name of the net that drives each gate.

    The nets are traced from the drawn poly, contacts, metals and vias, and named by the port texts,
    so the result does not rely on the generator's own device labels.
    """
    kit = Kit()
    layout = read(path)
    top = layout.cell(cell_name)
    assert top is not None, "%s has no cell %s" % (path, cell_name)
    l2n, layers = trace(layout, top)

    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("GatPoly"))))
    gates = {}
    for gate in (poly & activ).each_merged():
        box = gate.bbox()
        probe = db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu)
        net = l2n.probe_net(layers["GatPoly"], probe)
        assert net is not None, "gate at %s is on no net" % probe
        gates.setdefault(net.name or "", []).append(box)
    return layout.dbu, gates


def trace(layout, top):
    """Nets of a cell traced through poly, contacts, metals and vias up to TopMetal2 and named by the port texts.

    MIM and Vmim are left out, so the plates of a capacitor stay apart. Returns the extracted LayoutToNetlist
    and its conductor layers by name, for probing.
    """
    kit = Kit()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in dict.fromkeys(name for pair in CONDUCTORS for name in pair):
        layers[name] = l2n.make_layer(layout.layer(*kit.layer(name)), name)
        l2n.connect(layers[name])
    for lower, upper in CONDUCTORS:
        l2n.connect(layers[lower], layers[upper])
    for metal in LABELLED:
        text = l2n.make_text_layer(layout.layer(*kit.layer(metal, "text")), metal + "_text")
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    return l2n, layers


Unit = namedtuple("Unit", "label activ gates")


def units(path, cell_name):
    """Placed units of a cell from left to right, as Unit(label, Activ box, gate boxes).

    A unit is an Activ drawn inside a PCell instance, and it takes the one device label lying inside it.
    Every gate area (GatPoly over Activ) must fall inside exactly one unit.
    """
    kit = Kit()
    layout = read(path)
    top = layout.cell(cell_name)
    assert top is not None, "%s has no cell %s" % (path, cell_name)
    shapes = db.RecursiveShapeIterator(layout, top, layout.layer(*kit.layer("Activ")))
    shapes.min_depth = 1
    activ = db.Region(shapes)
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("GatPoly"))))
    gates = [gate.bbox() for gate in (poly & activ).each_merged()]
    labels = [(shape.text.string, db.Point(shape.text.x, shape.text.y))
              for shape in top.each_shape(layout.layer(*kit.layer("Exchange0", "text")))]

    placed = []
    for polygon in activ.each_merged():
        box = polygon.bbox()
        inside = [label for label, point in labels if box.contains(point)]
        assert len(inside) == 1, "unit Activ %s holds the labels %s" % (box, inside)
        placed.append(Unit(inside[0], box, [gate for gate in gates if gate.inside(box)]))
    assert len(placed) == len(labels), "%d units for %d labels" % (len(placed), len(labels))
    assert sum(len(unit.gates) for unit in placed) == len(gates), "a gate lies in no unit"
    placed.sort(key=lambda unit: unit.activ.left)
    return layout.dbu, placed


def centroid(boxes):
    """Area-weighted centre of a list of boxes, in database units."""
    area = sum(box.area() for box in boxes)
    x = sum(box.center().x * box.area() for box in boxes) / area
    y = sum(box.center().y * box.area() for box in boxes) / area
    return x, y


def unit_labels(path):
    """Texts on the primitives' device label layer, by text."""
    kit = Kit()
    layout = read(path)
    labels = {}
    for cell in layout.each_cell():
        for shape in cell.each_shape(layout.layer(*kit.layer("Exchange0", "text"))):
            labels[shape.text.string] = labels.get(shape.text.string, 0) + 1
    return labels


# Editing copies of a GDS
Label = namedtuple("Label", "shape text point")


@functools.cache
def kit():
    return Kit()


def layer(layout, name, purpose="drawing"):
    return layout.layer(*kit().layer(name, purpose))


def device_labels(layout, top):
    """Device labels of a cell in the order they were drawn, as Label(shape, text, point)."""
    shapes = top.shapes(layer(layout, "Exchange0", "text"))
    return [Label(shape, shape.text.string, db.Point(shape.text.x, shape.text.y)) for shape in shapes.each()]


def unit_instance(layout, top, point):
    """The unit instance of the top cell whose body (Activ, MIM or PolyRes) holds point."""
    return unit_body(layout, top, point)[0]


def unit_body(layout, top, point):
    """The unit instance that holds point, with the box of its body in the top cell."""
    found = []
    for instance in top.each_inst():
        for name in BODIES:
            box = instance.cell.bbox_per_layer(layer(layout, name)).transformed(instance.trans)
            if box.contains(point):
                found.append((instance, box))
                break
    assert len(found) == 1, "%d unit instances hold %s" % (len(found), point)
    return found[0]


def unit_box(layout, top, point):
    """Body box of the unit instance that holds point."""
    return unit_body(layout, top, point)[1]


def move_unit(layout, top, label, dx, dy):
    """Move the PCell instance under a label, and the label with it, by (dx, dy) in database units."""
    unit_instance(layout, top, label.point).transform(db.Trans(dx, dy))
    label.shape.transform(db.Trans(dx, dy))


def top_row(layout, top):
    """Labels of a cell's top row, from left to right."""
    labels = device_labels(layout, top)
    height = max(label.point.y for label in labels)
    return sorted((label for label in labels if label.point.y == height), key=lambda label: label.point.x)


def end_dummy(layout, top, end):
    """The label of the dummy at the left or right end of a cell's top row."""
    row = top_row(layout, top)
    dummy = row[0] if end == "left" else row[-1]
    assert dummy.text == "dummy", "the top row ends in %s" % dummy.text
    return dummy


def flatten_unit(layout, top, label):
    """Flatten the PCell instance under a label into the top cell, so that its own cuts can be edited.

    Returns the box of the unit's body.
    """
    instance, box = unit_body(layout, top, label.point)
    instance.flatten()
    return box


def cuts_beside(layout, top, name, box, side):
    """The top cell's own shapes on one layer straight above or below a box, the nearest first."""
    found = []
    for shape in top.shapes(layer(layout, name)).each():
        cut = shape.bbox()
        beside = cut.bottom >= box.top if side == "above" else cut.top <= box.bottom
        if beside and box.left < cut.center().x < box.right:
            found.append(shape)
    return sorted(found, key=lambda shape: abs(shape.bbox().center().y - box.center().y))


def add_cut_between(layout, top, name, shapes):
    """Add a cut on one layer midway between the two nearest of shapes, and return its box."""
    pairs = [(first.bbox(), second.bbox()) for index, first in enumerate(shapes) for second in shapes[index + 1:]]
    first, second = min(pairs, key=lambda pair: pair[0].center().sq_distance(pair[1].center()))
    box = first.moved((second.left - first.left) // 2, (second.bottom - first.bottom) // 2)
    top.shapes(layer(layout, name)).insert(box)
    return box


def remove_unit(layout, top, label):
    """Delete the PCell instance under a label and the label."""
    unit_instance(layout, top, label.point).delete()
    label.shape.delete()


def ring_boxes(layout, top):
    """Outer box and hole of the guard ring drawn in the top cell's own Activ."""
    activ = db.Region(top.shapes(layer(layout, "Activ"))).merged()
    rings = [polygon for polygon in activ.each() if polygon.holes() == 1]
    assert len(rings) == 1, "the top cell's own Activ holds %d rings" % len(rings)
    hole = db.Polygon(list(rings[0].each_point_hole(0)))
    return rings[0].bbox(), hole.bbox()


def ring_sides(outer, inner):
    """The four side boxes of a ring as the generator draws them, by side."""
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def across(box, side, at, width):
    """A strip of width across a ring side box, starting at position at along the side."""
    if side in ("bottom", "top"):
        return db.Box(at, box.bottom, at + width, box.top)
    return db.Box(box.left, at, box.right, at + width)


def along(box, side):
    """The middle of a ring side box, measured along the side."""
    return box.center().x if side in ("bottom", "top") else box.center().y


def cut(layout, top, name, box):
    """Clear a box out of the top cell's own shapes on one layer."""
    shapes = top.shapes(layer(layout, name))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


def add(layout, top, name, region):
    top.shapes(layer(layout, name)).insert(region)


def shapes_inside(layout, top, name, box):
    """The top cell's own shapes on one layer whose centres lie in box."""
    shapes = top.shapes(layer(layout, name))
    return [shape for shape in shapes.each() if box.contains(shape.bbox().center())]


def remove_inside(layout, top, name, box):
    """Delete the top cell's own shapes on one layer whose centres lie in box, and return how many."""
    doomed = shapes_inside(layout, top, name, box)
    for shape in doomed:
        shape.delete()
    return len(doomed)


def judge(layout, path):
    """Write an edited layout and run the check on it in-process, by check."""
    layout.write(str(path))
    results = check_file(path)
    for result in results:
        print(result.line())
    return {result.check: result for result in results}


def failed(results):
    return {check for check, result in results.items() if not result.passed}


def counted(text, unit, cuts):
    """The count that a failed cuts check gives for a unit, and the count of its siblings.

    cuts reads as the check words it, for example "Cont on its gate".
    """
    layer_name, terminal = cuts.split(" on its ")
    found = re.search(r"%s has (\d+) %s on its %s, \w+ than the (\d+) on" % (re.escape(unit), layer_name, terminal),
                      text)
    assert found, "no count of %s for %s" % (cuts, unit)
    return int(found.group(1)), int(found.group(2))


def garble(case, source, path):
    """Write the bad GDS of a case to path, from a clean source GDS."""
    # Keep the garbage under another extension, because git ignores every GDS
    if case == "garbage":
        path.write_bytes((CASES / "garbled_gds.bin").read_bytes())
    elif case == "truncated":
        data = source.read_bytes()
        path.write_bytes(data[:len(data) // 2])
    elif case == "no labels":
        layout = read(source)
        for cell in layout.each_cell():
            cell.shapes(layer(layout, "Exchange0", "text")).clear()
        layout.write(str(path))
    elif case == "no cells":
        db.Layout().write(str(path))


def tie_plates(layout, top, inner):
    """The dummies' Metal1 tie plates, which reach from the ring's hole across its left or right edge."""
    plates = []
    for shape in top.shapes(layer(layout, "Metal1")).each():
        box = shape.bbox()
        crosses = box.left < inner.left < box.right or box.left < inner.right < box.right
        if crosses and inner.bottom < box.bottom and box.top < inner.top:
            plates.append(shape)
    return sorted(plates, key=lambda shape: (shape.bbox().left, -shape.bbox().top))



# Capacitor arrays and resistor rows drawn in the form of the generators
# A cmim unit is its MIM on a Metal5 bottom plate under a TopMetal1 top plate joined by Vmim cuts, and an rppd
# segment is its PolyRes body between GatPoly heads with contacts and Metal1, under pSD and a SalBlock, as in the
# kit's PCells. Every capacitor unit that is not a dummy takes TopVia2s on its plate, and every such segment
# a Metal1 riser with a Via1 on each head.
DUMMY = "dummy"
CMIM_SIDE_UM = 8.0
VMIM_UM = 0.42
VMIM_PITCH_UM = 1.26
TOPVIA2_UM = 0.9
VIA1_UM = 0.19
RISER_UM = 0.29
RPPD_WIDTH_UM = 0.5
RPPD_LENGTH_UM = 4.0
RING_MARGIN_UM = 1.0

# Patterns list rows from the top, with a letter for each device and d for a dummy
CMIM_ARRAY = {"cell": "cmim_array", "unit": "cmim", "devices": {"A": "CM1", "B": "CM2"},
              "pattern": ("dddddd", "dABABd", "dBABAd", "dABABd", "dBABAd", "dddddd")}
RPPD_PAIR = {"cell": "rppd_pair", "unit": "rppd", "devices": {"A": "RIN", "B": "RFB"}, "pattern": ("dABBAABBAd",)}
RB = {"cell": "rb", "unit": "rppd", "devices": {"A": "RB"}, "pattern": ("dAAAAd",)}
PASSIVES = (CMIM_ARRAY, RPPD_PAIR, RB)


def to_dbu(value_um):
    return round(value_um / 0.001)


def cmim_unit(drawing):
    side = CMIM_SIDE_UM
    boxes = [("MIM", 0, 0, side, side), ("Metal5", -0.6, -0.6, side + 0.6, side + 0.6),
             ("TopMetal1", 0.22, 0.22, side - 0.22, side - 0.22)]
    starts = [0.64 + index * VMIM_PITCH_UM for index in range(6)]
    boxes += [("Vmim", x, y, x + VMIM_UM, y + VMIM_UM) for x in starts for y in starts]
    return unit_cell(drawing, "cmim_unit", boxes)


def cmim_wiring(drawing, left, bottom):
    """Three TopVia2s in a column right of the plate's centre, as a TopMetal2 line takes them."""
    x = CMIM_SIDE_UM / 2 + 2
    for y in (CMIM_SIDE_UM / 2 - 2, CMIM_SIDE_UM / 2, CMIM_SIDE_UM / 2 + 2):
        square(drawing, "TopVia2", left, bottom, x, y, TOPVIA2_UM)


def rppd_unit(drawing):
    width, length = RPPD_WIDTH_UM, RPPD_LENGTH_UM
    boxes = [("PolyRes", 0, 0, width, length), ("SalBlock", -0.2, 0, width + 0.2, length),
             ("pSD", -0.18, -0.61, width + 0.18, length + 0.61),
             ("GatPoly", 0, -0.43, width, 0), ("Metal1", 0.02, -0.43, width - 0.02, -0.13),
             ("Cont", 0.07, -0.36, width - 0.07, -0.2),
             ("GatPoly", 0, length, width, length + 0.43), ("Metal1", 0.02, length + 0.13, width - 0.02, length + 0.43),
             ("Cont", 0.07, length + 0.2, width - 0.07, length + 0.36)]
    return unit_cell(drawing, "rppd_unit", boxes)


def rppd_wiring(drawing, left, bottom):
    """A Metal1 riser from the middle of each head to 0.47 um past it, with a Via1 at its end."""
    x = RPPD_WIDTH_UM / 2
    length = RPPD_LENGTH_UM
    for start, end, via in ((-0.28, -0.9, -0.755), (length + 0.28, length + 0.9, length + 0.755)):
        drawing.box("Metal1", left + to_dbu(x - RISER_UM / 2), bottom + to_dbu(start), left + to_dbu(x + RISER_UM / 2),
                    bottom + to_dbu(end))
        square(drawing, "Via1", left, bottom, x, via, VIA1_UM)


def square(drawing, name, left, bottom, x, y, size):
    """A square cut of size centred at x, y in um from a unit's lower left corner."""
    half = size / 2
    drawing.box(name, left + to_dbu(x - half), bottom + to_dbu(y - half), left + to_dbu(x + half),
                bottom + to_dbu(y + half))


# Unit cell, body size, pitch in x and y and the wiring of each unit kind, in um
UNITS = {"cmim": (cmim_unit, (CMIM_SIDE_UM, CMIM_SIDE_UM), (10.0, 10.0), cmim_wiring),
         "rppd": (rppd_unit, (RPPD_WIDTH_UM, RPPD_LENGTH_UM), (1.5, 6.0), rppd_wiring)}


def unit_cell(drawing, name, boxes):
    """A subcell of boxes given in um as (layer, left, bottom, right, top)."""
    cell = drawing.layout.create_cell(name)
    for layer_name, *corners in boxes:
        cell.shapes(drawing.layer(layer_name)).insert(db.Box(*map(to_dbu, corners)))
    return cell


def place_units(drawing, array, x=0, y=0):
    """Place a unit at each letter of an array's pattern, labelled at the centre of its body.

    Every unit but the dummies is wired.
    """
    make, (width, height), (pitch_x, pitch_y), wiring = UNITS[array["unit"]]
    cell = make(drawing)
    rows = array["pattern"]
    for number, row in enumerate(rows):
        for column, letter in enumerate(row):
            left = x + to_dbu(column * pitch_x)
            bottom = y + to_dbu((len(rows) - 1 - number) * pitch_y)
            drawing.place(cell, left, bottom)
            label = DUMMY if letter == "d" else array["devices"][letter]
            drawing.text("Exchange0", "text", label, left + to_dbu(width / 2), bottom + to_dbu(height / 2))
            if letter != "d":
                wiring(drawing, left, bottom)


def ring_around(drawing):
    """Enclose everything drawn so far in the generators' substrate ring."""
    margin = to_dbu(RING_MARGIN_UM)
    substrate_ring(drawing, drawing.top.bbox().enlarged(margin, margin))


def draw_passive(folder, array):
    """Draw a capacitor array or resistor row in its ring into folder/CELL.gds, and return the path."""
    drawing = Drawing(kit(), array["cell"])
    place_units(drawing, array)
    ring_around(drawing)
    path = Path(folder) / (array["cell"] + ".gds")
    drawing.write(path)
    return path


def draw_mixed(folder, name="mixed"):
    """Draw the capacitor array with a resistor row beside it in one ring, into folder/NAME.gds."""
    drawing = Drawing(kit(), name)
    place_units(drawing, CMIM_ARRAY)
    place_units(drawing, RPPD_PAIR, x=drawing.top.bbox().right + to_dbu(2 * RING_MARGIN_UM))
    ring_around(drawing)
    path = Path(folder) / (name + ".gds")
    drawing.write(path)
    return path
