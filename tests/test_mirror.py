# Current mirror generator
import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, ROOT, SIZED, run_generator, run_netlist
from gds import centroid, gates_by_net, layer, read, trace, unit_labels, units
from moopa import sizes as sizing
from moopa.cells import BODY, MIRRORS
from moopa.layout import run as klayout_run

GRID_NM = 5
DUMMY = "dummy"


def draw(sizes, out, cell):
    assert Path(sizes).is_file(), "%s is missing; run make sizing first" % sizes
    print("drawing %s from %s" % (cell, Path(sizes).name))
    result = run_generator(sizes, out, [cell])
    assert result.returncode == 0, result.stdout + result.stderr
    return out / (cell + ".gds")


def device_gates(placed):
    """Gate boxes of every device, dummies left out, by device name."""
    gates = {}
    for unit in placed:
        if unit.label != DUMMY:
            gates.setdefault(unit.label, []).extend(unit.gates)
    return gates


def check_common_centroid(cell, dbu, gates):
    centres = {name: centroid(boxes) for name, boxes in gates.items()}
    for name, (x, y) in sorted(centres.items()):
        print("%s: %s at (%.1f, %.1f) nm" % (cell, name, x * dbu * 1000, y * dbu * 1000))
    xs = [x for x, y in centres.values()]
    ys = [y for x, y in centres.values()]
    assert (max(xs) - min(xs)) * dbu * 1000 <= GRID_NM
    assert (max(ys) - min(ys)) * dbu * 1000 <= GRID_NM


def ring_net(cell, sizes=SIZED):
    reference = MIRRORS[cell]["devices"][0]
    return BODY[sizing.load(sizes)[reference].type]


def own_shapes(layout, top, name):
    """A layer of the top cell itself, without its PCell instances."""
    return db.Region(top.shapes(layer(layout, name)))


def instance_shapes(layout, top, name):
    """A layer of the PCell instances alone."""
    shapes = db.RecursiveShapeIterator(layout, top, layer(layout, name))
    shapes.min_depth = 1
    return db.Region(shapes)


def column_nets(path, cell):
    """Nets of the Metal1 source and drain columns of every device and of the dummies, by unit label."""
    dbu, placed = units(path, cell)
    layout = read(path)
    top = layout.cell(cell)
    l2n, layers = trace(layout, top)
    columns = [polygon.bbox() for polygon in instance_shapes(layout, top, "Metal1").each_merged()]
    nets = {}
    for unit in placed:
        for column in columns:
            if column.inside(unit.activ):
                centre = db.DPoint(column.center().x * dbu, column.center().y * dbu)
                net = l2n.probe_net(layers["Metal1"], centre)
                nets.setdefault(unit.label, set()).add(net.name if net else None)
    return nets


def corners(box):
    return box.left, box.bottom, box.right, box.top


@pytest.mark.parametrize("cell", sorted(MIRRORS))
def test_centroids_coincide(tmp_path, cell):
    path = draw(SIZED, tmp_path, cell)
    dbu, placed = units(path, cell)
    gates = device_gates(placed)
    assert sorted(gates) == sorted(MIRRORS[cell]["devices"])
    print("%s: row %s" % (cell, " ".join(unit.label for unit in placed)))
    check_common_centroid(cell, dbu, gates)


@pytest.mark.parametrize("case", ["mirror_units_1_1", "mirror_units_3_3"])
def test_two_odd_unit_counts_are_refused(tmp_path, case):
    sizes = CASES / (case + ".json")
    layout = run_generator(sizes, tmp_path, ["mirror_nmos"])
    netlist = run_netlist(sizes, tmp_path, ["mirror_nmos"])
    print(layout.stderr.strip())
    print(netlist.stderr.strip())
    for result in (layout, netlist):
        assert result.returncode != 0
        assert result.stderr.startswith("error: ")
        assert "M10 and M11" in result.stderr and "odd count" in result.stderr
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.spice"))


@pytest.mark.parametrize("case, rule", [("mirror_mixed_types", "one device type"),
                                        ("mirror_mixed_lengths", "one length")])
@pytest.mark.parametrize("tool", ["generator", "netlist"])
def test_mixed_devices_are_refused(tmp_path, tool, case, rule):
    sizes = CASES / (case + ".json")
    run = run_generator if tool == "generator" else run_netlist
    result = run(sizes, tmp_path, ["mirror_nmos"])
    print(result.stdout.strip())
    print(result.stderr.strip())
    for written in tmp_path.glob("*.spice"):
        print(written.read_text())
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert "M10 and M11" in result.stderr and rule in result.stderr
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.spice"))


def netlist_devices(path):
    """Unit count and total gate width in um of every device of a rendered mirror, by device name."""
    counts, widths = {}, {}
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        name = line.split()[0][1:].rsplit("_", 1)[0]
        counts[name] = counts.get(name, 0) + 1
        widths[name] = widths.get(name, 0.0) + float(re.search(r"\bw=([0-9.]+)u", line).group(1))
    return counts, widths


@pytest.mark.parametrize("case", ["mirror_units_1_2", "mirror_units_2_1", "mirror_m10_wide", "mirror_m11_wide"])
def test_unequal_devices_reach_gds_and_netlist(tmp_path, case):
    sizes = CASES / (case + ".json")
    path = draw(sizes, tmp_path, "mirror_nmos")
    result = run_netlist(sizes, tmp_path, ["mirror_nmos"])
    assert result.returncode == 0, result.stderr

    # Compare the GDS, the netlist and the sizes file device by device
    dbu, placed = units(path, "mirror_nmos")
    gates = device_gates(placed)
    labels = unit_labels(path)
    rendered_counts, rendered_widths = netlist_devices(tmp_path / "mirror_nmos.spice")
    print("%s: row %s" % (case, " ".join(unit.label for unit in placed)))
    for name, device in sizing.load(sizes).items():
        drawn_width = sum(box.height() for box in gates[name]) * dbu
        print("%s: %d units, %.3f um drawn; %d units, %.3f um rendered; %d units, %.3f um sized"
              % (name, labels[name], drawn_width, rendered_counts[name], rendered_widths[name],
                 device.units, device.units * device.w_unit))
        assert labels[name] == rendered_counts[name] == device.units
        assert drawn_width == pytest.approx(device.units * device.w_unit)
        assert rendered_widths[name] == pytest.approx(device.units * device.w_unit)

    check_common_centroid(case, dbu, gates)


@pytest.mark.parametrize("cell", sorted(MIRRORS))
def test_dummies_at_both_ends(tmp_path, cell):
    path = draw(SIZED, tmp_path, cell)
    dbu, placed = units(path, cell)
    print("%s: row %s" % (cell, " ".join(unit.label for unit in placed)))
    assert placed[0].label == DUMMY and placed[-1].label == DUMMY
    assert [unit.label for unit in placed].count(DUMMY) == 2

    # Check that the dummy gates, and only they, are on the ring net
    dbu, gates = gates_by_net(path, cell)
    body = ring_net(cell)
    dummies = sorted(corners(gate) for unit in (placed[0], placed[-1]) for gate in unit.gates)
    print("%s: %d dummy gates, %s gates on %s" % (cell, len(dummies), len(gates.get(body, [])), body))
    assert dummies
    assert sorted(corners(box) for box in gates.get(body, [])) == dummies

    # Check that the dummy sources and drains are tied to the ring too
    nets = column_nets(path, cell)
    print("%s: dummy columns on %s" % (cell, sorted(nets[DUMMY], key=str)))
    assert nets[DUMMY] == {body}


def ring_polygon(region, cell, layer):
    polygons = list(region.each_merged())
    print("%s: ring %s in %d polygon(s), holes %s" % (cell, layer, len(polygons),
                                                      [polygon.holes() for polygon in polygons]))
    assert len(polygons) == 1 and polygons[0].holes() == 1
    return polygons[0]


def hole(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


@pytest.mark.parametrize("cell", sorted(MIRRORS))
def test_ring_is_closed(tmp_path, cell):
    path = draw(SIZED, tmp_path, cell)
    layout = read(path)
    top = layout.cell(cell)
    body = ring_net(cell)
    dbu, placed = units(path, cell)
    every_unit = db.Region([unit.activ for unit in placed])
    devices = db.Region([unit.activ for unit in placed if unit.label != DUMMY])
    assert not devices.is_empty()

    # Check the ring's own Activ, which is the only Activ of the top cell
    activ = own_shapes(layout, top, "Activ")
    ring = ring_polygon(activ, cell, "Activ")
    assert (every_unit - hole(ring)).is_empty()

    # Find the ring's Metal1 by its port text among the straps' risers and pads
    # The dummies' tie plates belong to it, so only the devices lie in its hole.
    texts = [shape.text for shape in top.each_shape(layer(layout, "Metal1", "text"))]
    spots = [db.Point(text.x, text.y) for text in texts if text.string == body]
    assert len(spots) == 1, [text.string for text in texts]
    metal = db.Region([polygon for polygon in own_shapes(layout, top, "Metal1").each_merged()
                       if polygon.inside(spots[0])])
    assert (devices - hole(ring_polygon(metal, cell, "Metal1"))).is_empty()

    # Check the implant or well around the ring
    if body == "vdd":
        nwell = db.Region(top.begin_shapes_rec(layer(layout, "NWell")))
        filled = db.Region(db.Polygon(list(ring.each_point_hull())))
        print("%s: NWell leaves %d nm2 of the ring and its inside bare" % (cell, (filled - nwell).area()))
        assert (filled - nwell).is_empty()
    else:
        implant = db.Region(top.begin_shapes_rec(layer(layout, "pSD")))
        print("%s: pSD leaves %d nm2 of the ring bare" % (cell, (activ - implant).area()))
        assert (activ - implant).is_empty()


@pytest.mark.parametrize("case", ["mirror_missing", "mirror_garbled"])
def test_bad_sizes_file_fails(tmp_path, case):
    sizes = CASES / (case + ".json")
    assert sizes.exists() != (case == "mirror_missing")
    layout = run_generator(sizes, tmp_path, list(MIRRORS))
    netlist = run_netlist(sizes, tmp_path, list(MIRRORS))
    print(layout.stderr.strip())
    print(netlist.stderr.strip())
    for result in (layout, netlist):
        assert result.returncode != 0
        assert result.stderr.startswith("error: ") and sizes.name in result.stderr
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.spice"))


MIRROR_SCRIPT = """\
# Draw a mirror of M10 and M11
import sys

sys.path.insert(0, {root!r})

from moopa import sizes  # noqa: E402
from moopa.layout.mirror import draw_mirror  # noqa: E402
from moopa.pdk import Kit  # noqa: E402

devices = sizes.load({sizes!r})
draw_mirror(Kit(), {cell!r}, [devices["M10"], devices["M11"]], diode={diode!r}).write({out!r})
print("wrote {out}")
"""


def draw_by_script(out, cell, diode):
    """Run draw_mirror in KLayout from a script of its own, with the kit found as make layout finds it."""
    assert SIZED.is_file(), "%s is missing; run make sizing first" % SIZED
    path = out / (cell + ".gds")
    script = out / "draw_mirror.py"
    script.write_text(MIRROR_SCRIPT.format(root=str(ROOT), sizes=str(SIZED), cell=cell, diode=diode,
                                           out=str(path)))
    print("drawing %s (diode %s)" % (cell, diode))
    result = klayout_run.run(script, out, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path


@pytest.mark.parametrize("diode, reference_drain", [(True, "g"), (False, "da")])
def test_diode_joins_reference_drain_to_gate(tmp_path, diode, reference_drain):
    cell = "mirror_diode" if diode else "mirror_plain"
    path = draw_by_script(tmp_path, cell, diode)

    # Check the column nets, the plain mirror showing that the probe tells the drains apart
    nets = column_nets(path, cell)
    print("%s: column nets %s" % (cell, {name: sorted(found, key=str) for name, found in sorted(nets.items())}))
    assert nets == {"M10": {"s", reference_drain}, "M11": {"s", "db"}, DUMMY: {"vss"}}
    dbu, gates = gates_by_net(path, cell)
    assert sorted(gates) == ["g", "vss"]

    # Check the port labels, and that no text on any layer names da in the diode mirror
    layout = read(path)
    top = layout.cell(cell)
    ports = sorted(shape.text.string for shape in top.each_shape(layer(layout, "Metal2", "text")))
    texts = {shape.text.string for index in layout.layer_indexes() for shape in top.each_shape(index)
             if shape.is_text()}
    print("%s: Metal2 ports %s" % (cell, ports))
    assert ports == (["db", "g", "s"] if diode else ["da", "db", "g", "s"])
    assert ("da" in texts) != diode
