# Own layout check of the matched primitives
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from moopa.pdk import GRID_UM, Kit

DUMMY = "dummy"
LABEL = ("Exchange0", "text")
CHECKS = ("labels", "ring", "dummies", "centroids")
MAX_CONTACT_GAP_UM = 1.0
DUMMY_REACH = 2
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class CheckError(RuntimeError):
    """A layout that the check can't read or judge at all."""


@dataclass
class Result:
    cell: str
    check: str
    passed: bool
    text: str

    def line(self):
        return "%-16s %-10s %-4s %s" % (self.cell, self.check, "pass" if self.passed else "FAIL", self.text)


@dataclass
class Unit:
    label: str
    activ: db.Polygon
    gates: list = field(default_factory=list)

    @property
    def box(self):
        return self.activ.bbox()


class Primitive:
    """The shapes of one labelled cell, flattened into its own coordinates."""

    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.name = cell.name
        self.dbu = layout.dbu
        self.regions = {}
        for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell"):
            index = layout.find_layer(*kit.layer(name))
            region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
            self.regions[name] = region.merged()
        index = layout.find_layer(*kit.layer(*LABEL))
        self.labels = []
        for shape in cell.each_shape(index):
            if shape.is_text():
                self.labels.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
        gates = self.regions["Activ"] & self.regions["GatPoly"]
        self.units = []
        self.others = []
        for polygon in self.regions["Activ"].each():
            inside = gates & db.Region(polygon)
            if inside.is_empty():
                self.others.append(polygon)
            else:
                self.units.append(Unit("", polygon, [gate.bbox() for gate in inside.each()]))

    def um(self, value):
        return value * self.dbu


# Labels
def check_labels(primitive):
    """Give every unit its one label, failing on a label that names nothing or that lies on no unit."""
    problems = []
    for text, point in primitive.labels:
        if text != DUMMY and not NAME.fullmatch(text):
            problems.append("label %r at (%.3f, %.3f) um is not a device name"
                            % (text, primitive.um(point.x), primitive.um(point.y)))
            continue
        holders = [unit for unit in primitive.units if unit.activ.inside(point)]
        if len(holders) != 1:
            problems.append("device %s at (%.3f, %.3f) um is not found: %d units lie under its label"
                            % (text, primitive.um(point.x), primitive.um(point.y), len(holders)))
            continue
        if holders[0].label:
            problems.append("the unit at %s holds the labels %s and %s" % (holders[0].box, holders[0].label, text))
        holders[0].label = text
    for unit in primitive.units:
        if not unit.label:
            problems.append("the unit at %s has no device label" % unit.box)
    devices = sorted({unit.label for unit in primitive.units if unit.label and unit.label != DUMMY})
    if problems:
        return Result(primitive.name, "labels", False, "; ".join(problems))
    return Result(primitive.name, "labels", True, "%d units of %s and %d dummies"
                  % (sum(unit.label != DUMMY for unit in primitive.units), ", ".join(devices),
                     sum(unit.label == DUMMY for unit in primitive.units)))


# Rows and dummies
def rows_of(units):
    """Units grouped into rows of overlapping height, each from left to right, rows from the top down."""
    rows = []
    for unit in sorted(units, key=lambda unit: -unit.box.top):
        for row in rows:
            if any(unit.box.bottom < other.box.top and other.box.bottom < unit.box.top for other in row):
                row.append(unit)
                break
        else:
            rows.append([unit])
    return [sorted(row, key=lambda unit: unit.box.center().x) for row in rows]


def check_dummies(primitive):
    problems = []
    rows = rows_of(primitive.units)
    if not rows:
        problems.append("no units")
    for number, row in enumerate(rows, 1):
        if not any(unit.label != DUMMY for unit in row):
            problems.append("row %d holds only dummies" % number)
            continue
        for end, unit in (("left", row[0]), ("right", row[-1])):
            if unit.label != DUMMY:
                problems.append("row %d has no dummy at its %s end (%s is there)" % (number, end, unit.label))
        problems += dummy_spacing(primitive, number, row)
    if problems:
        return Result(primitive.name, "dummies", False, "; ".join(problems))
    return Result(primitive.name, "dummies", True, "%d %s, each with a dummy at both ends"
                  % (len(rows), "row" if len(rows) == 1 else "rows"))


def dummy_spacing(primitive, number, row):
    """An end dummy may sit at most DUMMY_REACH times as far from its row as the units sit from each other.

    Without two units side by side in the row, the nearer end holds the farther one.
    """
    gaps = [right.box.left - left.box.right for left, right in zip(row, row[1:])]
    if len(gaps) < 2:
        return []
    spacing = max(gaps[1:-1] or [min(gaps[0], gaps[-1])])
    problems = []
    for end, gap in (("left", gaps[0]), ("right", gaps[-1])):
        if gap > DUMMY_REACH * spacing:
            problems.append("row %d: the %s dummy is %.3f um from its row, over %g times the %.3f um between units"
                            % (number, end, primitive.um(gap), DUMMY_REACH, primitive.um(spacing)))
    return problems


# Centroids
def centroid(boxes):
    """Area-weighted centre of gate boxes, in database units."""
    area = sum(box.area() for box in boxes)
    return (sum(box.center().x * box.area() for box in boxes) / area,
            sum(box.center().y * box.area() for box in boxes) / area)


def check_centroids(primitive):
    devices = {}
    for unit in primitive.units:
        if unit.label != DUMMY:
            devices.setdefault(unit.label, []).extend(unit.gates)
    if len(devices) < 2:
        return Result(primitive.name, "centroids", False,
                      "found %d device, and a matched primitive needs two or more" % len(devices))
    centres = {name: centroid(boxes) for name, boxes in sorted(devices.items())}
    tolerance = GRID_UM / primitive.dbu
    worst = None
    for axis, name in ((0, "x"), (1, "y")):
        ordered = sorted(centres.items(), key=lambda item: item[1][axis])
        (low, first), (high, last) = ordered[0], ordered[-1]
        spread = last[axis] - first[axis]
        if worst is None or spread > worst[0]:
            worst = (spread, name, low, high)
    spread, axis, low, high = worst
    places = ", ".join("%s (%.4f, %.4f)" % (name, primitive.um(x), primitive.um(y))
                       for name, (x, y) in centres.items())
    text = "%s um; %s and %s %.1f nm apart in %s" % (places, low, high, primitive.um(spread) * 1000, axis)
    return Result(primitive.name, "centroids", spread <= tolerance + 1e-9, text)


# Guard ring
def enclosing_hole(polygon, inside):
    """The hole of polygon that holds the whole region inside, or None."""
    for index in range(polygon.holes()):
        hole = db.Polygon(list(polygon.each_point_hole(index)))
        if (inside - db.Region(hole)).is_empty():
            return hole
    return None


def check_ring(primitive):
    units = db.Region()
    for unit in primitive.units:
        units.insert(unit.activ)
    if units.is_empty():
        return Result(primitive.name, "ring", False, "no units to enclose")

    # Find the one closed diffusion loop with every unit inside it
    rings = [(polygon, enclosing_hole(polygon, units)) for polygon in primitive.others]
    rings = [(polygon, hole) for polygon, hole in rings if hole is not None]
    if len(rings) != 1:
        return Result(primitive.name, "ring", False, "%d closed diffusion rings around the units, not 1; "
                      "a ring is missing, open or cut" % len(rings))
    ring, hole = rings[0]
    ring_region = db.Region(ring)

    # Tell the devices' kind from their implant, and hold their well to it
    wells = primitive.regions["NWell"]
    implant = primitive.regions["pSD"]
    pmos = [(db.Region(unit.activ) - implant).is_empty() for unit in primitive.units]
    if any(pmos) and not all(pmos):
        return Result(primitive.name, "ring", False, "NMOS and PMOS units, or units with part of their pSD, "
                      "are enclosed together")
    problems = []
    if all(pmos) and not (units - wells).is_empty():
        problems.append("PMOS units lie outside an NWell")
    if not any(pmos) and not (units & wells).is_empty():
        problems.append("NMOS units lie in an NWell")
    if all(pmos):
        kind = "NWell"
        if not (ring_region & primitive.regions["pSD"]).is_empty():
            problems.append("pSD lies on the ring")
        if not (ring_region - wells).is_empty() or not (db.Region(hole) - wells).is_empty():
            problems.append("the NWell does not cover the ring and everything inside it")
    else:
        kind = "substrate"
        if not (ring_region - primitive.regions["pSD"]).is_empty():
            problems.append("pSD does not cover the ring")
        if not (ring_region & wells).is_empty():
            problems.append("the ring touches an NWell")

    # Cover the closed diffusion with Metal1, which makes the Metal1 a closed loop too
    if not (ring_region - primitive.regions["Metal1"]).is_empty():
        problems.append("Metal1 leaves part of the ring's diffusion bare, so the Metal1 loop is open or cut")

    # Check the contacts along the ring
    gap = largest_contact_gap(primitive, ring, hole)
    if gap is None:
        problems.append("the ring is not a rectangle, so its contacts can't be followed")
    elif gap > MAX_CONTACT_GAP_UM:
        problems.append("contacts along the ring leave a gap of %.2f um, over %.2f um" % (gap, MAX_CONTACT_GAP_UM))
    if problems:
        return Result(primitive.name, "ring", False, "%s ring: %s" % (kind, "; ".join(problems)))
    return Result(primitive.name, "ring", True, "%s ring closed around %d units in diffusion and Metal1, "
                  "contacts at most %.2f um apart" % (kind, len(primitive.units), gap))


def largest_contact_gap(primitive, ring, hole):
    """Largest distance in um between neighbouring contacts along the centre line of a rectangular ring."""
    outer = ring.bbox()
    inner = hole.bbox()
    if ring.num_points_hull() != 4 or hole.num_points() != 4:
        return None
    left, right = (outer.left + inner.left) / 2, (outer.right + inner.right) / 2
    bottom, top = (outer.bottom + inner.bottom) / 2, (outer.top + inner.top) / 2
    width, height = right - left, top - bottom
    perimeter = 2 * (width + height)

    # Project every contact on the ring onto the loop, counter-clockwise from the lower left corner
    places = []
    for cut in (primitive.regions["Cont"] & db.Region(ring)).each():
        x, y = cut.bbox().center().x, cut.bbox().center().y
        distances = {"bottom": abs(y - bottom), "right": abs(x - right), "top": abs(y - top), "left": abs(x - left)}
        side = min(distances, key=distances.get)
        if side == "bottom":
            places.append(min(max(x - left, 0), width))
        elif side == "right":
            places.append(width + min(max(y - bottom, 0), height))
        elif side == "top":
            places.append(width + height + min(max(right - x, 0), width))
        else:
            places.append(2 * width + height + min(max(top - y, 0), height))
    if not places:
        return primitive.um(perimeter)
    places.sort()
    gaps = [second - first for first, second in zip(places, places[1:])]
    gaps.append(perimeter - places[-1] + places[0])
    return primitive.um(max(gaps))


# Files
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError("GDS %s is missing" % path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError("GDS %s can't be read: %s" % (path, str(error).splitlines()[0]))
    if layout.cells() == 0:
        raise CheckError("GDS %s holds no cells" % path)
    return layout


def check_file(path, kit=None):
    """Results of every check on every labelled cell of one GDS."""
    kit = kit or Kit()
    layout = read_layout(path)
    index = layout.find_layer(*kit.layer(*LABEL))
    labelled = []
    if index is not None:
        labelled = [cell for cell in layout.each_cell() if not cell.shapes(index).is_empty()]
    if not labelled:
        raise CheckError("GDS %s has no device labels on %s %s, so its primitives can't be found"
                         % (path, *LABEL))
    results = []
    for cell in sorted(labelled, key=lambda cell: cell.name):
        primitive = Primitive(layout, cell, kit)
        labels = check_labels(primitive)
        results.append(labels)
        results.append(check_ring(primitive))
        if labels.passed:
            results.append(check_dummies(primitive))
            results.append(check_centroids(primitive))
        else:
            for name in ("dummies", "centroids"):
                results.append(Result(primitive.name, name, False, "not judged, because the labels did not match"))
    return results
