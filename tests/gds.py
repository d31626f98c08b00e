# GDS reading for the tests
from collections import namedtuple

import klayout.db as db

from moopa.pdk import Kit

CONDUCTORS = [("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"),
              ("Metal2", "Via2"), ("Via2", "Metal3")]
LABELLED = ("Metal1", "Metal2", "Metal3")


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
    """Nets of a cell traced through poly, contacts, metals and vias and named by the port texts.

    Returns the extracted LayoutToNetlist and its conductor layers by name, for probing.
    """
    kit = Kit()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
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
