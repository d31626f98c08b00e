# GDS reading for the tests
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
