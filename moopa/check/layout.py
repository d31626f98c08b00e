# Own layout check of the matched primitives
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from moopa.pdk import GRID_UM, Kit

DUMMY = "dummy"
LABEL = ("Exchange0", "text")
CHECKS = ("labels", "ring", "dummies", "lines", "cuts", "centroids")
MAX_CONTACT_GAP_UM = 1.0
DUMMY_REACH = 2
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# Unit kinds, the layer of a body where it is a shape of its own, and what a unit is called in messages
MOS = "MOS"
CAPACITOR = "capacitor"
RESISTOR = "resistor"
BODY_LAYERS = {CAPACITOR: "MIM", RESISTOR: "PolyRes"}
UNIT_NAMES = {MOS: "units", CAPACITOR: "capacitor units", RESISTOR: "resistor segments"}
KIND_NAMES = {MOS: "MOS units", CAPACITOR: "capacitors", RESISTOR: "resistors"}

CUT_LAYERS = ("Cont", "Via1", "TopVia2", "Vmim")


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
    """One unit: its body (Activ, MIM or PolyRes) and the shapes whose area weights its centroid."""

    kind: str
    body: db.Polygon
    weights: list = field(default_factory=list)
    label: str = ""
    place: str = ""

    @property
    def box(self):
        return self.body.bbox()


class Primitive:
    """The shapes of one labelled cell, flattened into its own coordinates."""

    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.name = cell.name
        self.dbu = layout.dbu
        self.regions = {}
        for name in ("Activ", "GatPoly", "Metal1", "pSD", "NWell", *CUT_LAYERS, *BODY_LAYERS.values()):
            index = layout.find_layer(*kit.layer(name))
            region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
            self.regions[name] = region.merged()
        index = layout.find_layer(*kit.layer(*LABEL))
        self.labels = []
        for shape in cell.each_shape(index):
            if shape.is_text():
                self.labels.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))

        # MOS units are Activ with gates, and the rest of the Activ may be a ring
        gates = self.regions["Activ"] & self.regions["GatPoly"]
        self.units = []
        self.others = []
        for polygon in self.regions["Activ"].each():
            inside = gates & db.Region(polygon)
            if inside.is_empty():
                self.others.append(polygon)
            else:
                self.units.append(Unit(MOS, polygon, list(inside.each())))

        # Capacitors and resistors are their MIM or PolyRes shapes
        for kind, name in BODY_LAYERS.items():
            for polygon in self.regions[name].each():
                self.units.append(Unit(kind, polygon, [polygon]))

    @property
    def kinds(self):
        return sorted({unit.kind for unit in self.units}, key=list(UNIT_NAMES).index)

    @property
    def kind(self):
        """The one kind of unit in the cell, or None for a cell without units or with several kinds."""
        kinds = self.kinds
        return kinds[0] if len(kinds) == 1 else None

    def um(self, value):
        return value * self.dbu

    def place(self, point):
        return "(%.3f, %.3f) um" % (self.um(point.x), self.um(point.y))


def mixed_kinds(primitive):
    """A sentence naming the kinds of a cell that holds more than one, or an empty string."""
    kinds = primitive.kinds
    if len(kinds) < 2:
        return ""
    counts = ["%s (%d)" % (KIND_NAMES[kind], sum(unit.kind == kind for unit in primitive.units)) for kind in kinds]
    return "the cell mixes %s and %s, and a primitive holds units of one kind" % (", ".join(counts[:-1]),
                                                                                   counts[-1])


# Labels
def check_labels(primitive):
    """Give every unit its one label, failing on a label that names nothing or that lies on no unit."""
    problems = []
    mixed = mixed_kinds(primitive)
    if mixed:
        problems.append(mixed)
    for text, point in primitive.labels:
        if text != DUMMY and not NAME.fullmatch(text):
            problems.append("label %r at %s is not a device name" % (text, primitive.place(point)))
            continue
        holders = [unit for unit in primitive.units if unit.body.inside(point)]
        if len(holders) != 1:
            problems.append("device %s at %s is not found: %d units lie under its label"
                            % (text, primitive.place(point), len(holders)))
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
    return Result(primitive.name, "labels", True, "%d %s of %s and %d dummies"
                  % (sum(unit.label != DUMMY for unit in primitive.units), UNIT_NAMES[primitive.kind],
                     ", ".join(devices), sum(unit.label == DUMMY for unit in primitive.units)))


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
    if primitive.kind == CAPACITOR:
        return check_grid(primitive)
    problems = []
    rows = rows_of(primitive.units)
    if not rows:
        problems.append("no units")
    if primitive.kind == RESISTOR and len(rows) > 1:
        problems.append("the segments stand in %d rows, and a resistor primitive is one row" % len(rows))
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


# Capacitor grid
def lines_of(values, reach):
    """Values grouped into lines, a new line starting where the next value lies over reach beyond the last."""
    lines = []
    for value in sorted(values):
        if lines and value - lines[-1][-1] <= reach:
            lines[-1].append(value)
        else:
            lines.append([value])
    return lines


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def centre(box):
    """Centre of a box in database units, unrounded."""
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def grid_axes(units):
    """Columns and rows of an array, each placed at the median centre of its units."""
    width = min(unit.box.width() for unit in units)
    height = min(unit.box.height() for unit in units)
    columns = [median(line) for line in lines_of([centre(unit.box)[0] for unit in units], width // 2)]
    rows = [median(line) for line in lines_of([centre(unit.box)[1] for unit in units], height // 2)]
    return columns, rows


def nearest(value, lines):
    return min(range(len(lines)), key=lambda index: abs(value - lines[index]))


def off_pitch(positions, tolerance):
    """The pitch of evenly meant positions, and (index, offset) of each position off it by over tolerance."""
    pitch = (positions[-1] - positions[0]) / (len(positions) - 1)
    offsets = [(index, position - positions[0] - index * pitch) for index, position in enumerate(positions)]
    return pitch, [(index, offset) for index, offset in offsets if abs(offset) > tolerance]


def check_grid(primitive):
    """Units on a full grid at one pitch in x and one in y, with only dummies on its outermost places.

    Places are counted from 1 at the lower left, columns from the left and rows from the bottom.
    """
    units = primitive.units
    problems = []
    sizes = sorted({(unit.box.width(), unit.box.height()) for unit in units})
    if len(sizes) > 1:
        problems.append("the units are not of one size (%s um)"
                        % ", ".join("%.3f x %.3f" % (primitive.um(w), primitive.um(h)) for w, h in sizes))

    # Group the unit centres into columns and rows, each placed at the median of its units
    width = min(size[0] for size in sizes)
    height = min(size[1] for size in sizes)
    columns, rows = grid_axes(units)
    if len(columns) < 3 or len(rows) < 3:
        problems.append("the units stand in %d columns and %d rows, and an array with dummies all round needs "
                        "3 or more of each" % (len(columns), len(rows)))
        return Result(primitive.name, "dummies", False, "; ".join(problems))

    # Hold the columns and rows to one pitch each
    tolerance = GRID_UM / primitive.dbu + 1e-9
    pitch_x, columns_off = off_pitch(columns, tolerance)
    pitch_y, rows_off = off_pitch(rows, tolerance)
    for name, pitch, off in (("column", pitch_x, columns_off), ("row", pitch_y, rows_off)):
        for index, offset in off:
            problems.append("%s %d lies %.1f nm off the pitch of %.3f um"
                            % (name, index + 1, primitive.um(offset) * 1000, primitive.um(pitch)))

    # Give each unit its place, within half the space between units
    reach_x = (pitch_x - width) / 2
    reach_y = (pitch_y - height) / 2
    places = {}
    for unit in units:
        x, y = centre(unit.box)
        column, row = nearest(x, columns), nearest(y, rows)
        dx, dy = x - columns[column], y - rows[row]
        if abs(dx) > reach_x + 1e-9 or abs(dy) > reach_y + 1e-9:
            problems.append("%s at %s lies (%.3f, %.3f) um off its place (column %d, row %d), over half the "
                            "space between units" % (unit.label, primitive.place(unit.box.center()),
                                                     primitive.um(dx), primitive.um(dy), column + 1, row + 1))
        places.setdefault((column, row), []).append(unit)

    # Fill every place, with only dummies on the outermost ones
    last_column, last_row = len(columns) - 1, len(rows) - 1
    active = 0
    for row in range(len(rows)):
        for column in range(len(columns)):
            held = places.get((column, row), [])
            outer = column in (0, last_column) or row in (0, last_row)
            corner = column in (0, last_column) and row in (0, last_row)
            where = "the %s place (column %d, row %d) at %s" % (
                "corner" if corner else "edge" if outer else "inner", column + 1, row + 1,
                primitive.place(db.Point(round(columns[column]), round(rows[row]))))
            if not held:
                problems.append("%s holds no unit" % where)
            elif len(held) > 1:
                problems.append("%s holds %d units" % (where, len(held)))
            for unit in held:
                if unit.label != DUMMY:
                    active += 1
                    if outer:
                        problems.append("%s holds %s, where only a dummy may stand" % (where, unit.label))
    if not active:
        problems.append("the array holds only dummies")
    if problems:
        return Result(primitive.name, "dummies", False, "; ".join(problems))
    return Result(primitive.name, "dummies", True, "%d x %d places at a pitch of %.3f x %.3f um, with only dummies "
                  "on the %d outer places" % (len(columns), len(rows), primitive.um(pitch_x), primitive.um(pitch_y),
                                              2 * (len(columns) + len(rows)) - 4))


# Places
def locate(primitive):
    """Name the place of every unit.

    A capacitor's place is its column and row, counted from 1 at the lower left, and a place in a row of
    MOS units or resistor segments is its row, counted from the top, and its place from the left.
    """
    if not primitive.units:
        return
    if primitive.kind == CAPACITOR:
        columns, rows = grid_axes(primitive.units)
        for unit in primitive.units:
            x, y = centre(unit.box)
            unit.place = "column %d, row %d" % (nearest(x, columns) + 1, nearest(y, rows) + 1)
        return
    for number, row in enumerate(rows_of(primitive.units), 1):
        for index, unit in enumerate(row, 1):
            unit.place = "row %d, place %d" % (number, index)


def named(unit):
    return "%s in %s" % (unit.label, unit.place)


# Lines
# The generators centre MOS units on their row and stand resistor segments on its lower edge
LEAST_UNITS_ON_A_LINE = 3
ROW_LINES = {MOS: "centre line", RESISTOR: "lower edge"}
ROW_LEVELS = {MOS: lambda box: (box.bottom + box.top) / 2, RESISTOR: lambda box: box.bottom}


def row_offsets(primitive):
    """Offsets of every unit from its place on its row's pitch and from the line across the row.

    Returns (unit, axis, offset, line) for each unit and axis, and the rows too short to judge.
    """
    offsets, problems = [], []
    for number, row in enumerate(rows_of(primitive.units), 1):
        if len(row) < LEAST_UNITS_ON_A_LINE:
            problems.append("row %d holds %d units, too few to set its lines" % (number, len(row)))
            continue

        # Take away the widths of the units to the left, so that units placed one gap apart fall on one pitch
        starts, passed = [], 0
        for unit in row:
            starts.append(unit.box.left - passed)
            passed += unit.box.width()
        pitch = median([second - first for first, second in zip(starts, starts[1:])])
        origin = median([start - index * pitch for index, start in enumerate(starts)])
        levels = [ROW_LEVELS[primitive.kind](unit.box) for unit in row]
        level = median(levels)
        for index, unit in enumerate(row):
            offsets.append((unit, "x", starts[index] - origin - index * pitch, "its place on the row's pitch"))
            offsets.append((unit, "y", levels[index] - level, "the row's %s" % ROW_LINES[primitive.kind]))
    return offsets, problems


def grid_offsets(primitive):
    """Offsets of every unit of an array from the line of its column and of its row, each their median.

    Returns (unit, axis, offset, line) for each unit and axis, and the lines too short to judge.
    """
    offsets, problems = [], []
    for axis, lines, name in zip("xy", grid_axes(primitive.units), ("column", "row")):
        members = {}
        for unit in primitive.units:
            value = centre(unit.box)["xy".index(axis)]
            members.setdefault(nearest(value, lines), []).append((unit, value))
        for index in sorted(members):
            if len(members[index]) < LEAST_UNITS_ON_A_LINE:
                problems.append("%s %d holds %d units, too few to set its line" % (name, index + 1,
                                                                                   len(members[index])))
                continue
            line = median([value for unit, value in members[index]])
            offsets += [(unit, axis, value - line, "its %s's line" % name) for unit, value in members[index]]
    return offsets, problems


def check_lines(primitive):
    """Every unit, dummies included, within one grid step of its lines."""
    locate(primitive)
    if primitive.kind == CAPACITOR:
        offsets, problems = grid_offsets(primitive)
    else:
        offsets, problems = row_offsets(primitive)
    tolerance = GRID_UM / primitive.dbu + 1e-9
    for unit, axis, offset, line in offsets:
        if abs(offset) > tolerance:
            side = ("right of" if offset > 0 else "left of") if axis == "x" else ("above" if offset > 0 else "below")
            problems.append("%s lies %.1f nm %s %s" % (named(unit), abs(primitive.um(offset)) * 1000, side, line))
    if not offsets and not problems:
        problems.append("no units")
    if problems:
        return Result(primitive.name, "lines", False, "; ".join(problems))
    farthest = max(abs(offset) for unit, axis, offset, line in offsets)
    lines = "their columns and rows" if primitive.kind == CAPACITOR else \
        "their places on the pitch and the row's %s" % ROW_LINES[primitive.kind]
    return Result(primitive.name, "lines", True, "%d units within %g nm of %s, the farthest %.1f nm off"
                  % (len(primitive.units), GRID_UM * 1000, lines, primitive.um(farthest) * 1000))


# Cuts
def usual(values):
    """The value that most entries share, the greater one where two are shared equally often."""
    tally = Counter(values)
    return max(tally, key=lambda value: (tally[value], value))


def head_name(body, head):
    """Where a resistor head lies on its body: lower, upper, left or right."""
    x, y = centre(head.bbox())
    middle_x, middle_y = centre(body)
    if body.height() >= body.width():
        return "upper head" if y > middle_y else "lower head"
    return "right head" if x > middle_x else "left head"


def terminal_cuts(primitive, unit):
    """Cut counts of one unit by (layer, terminal).

    A capacitor counts the TopVia2 and Vmim over its MIM. A MOS unit counts the Cont in its Activ and on its
    gate poly, and a resistor segment those on each GatPoly head. Both count the Via1 on the Metal1 that
    holds those contacts, which is their risers.
    """
    regions = primitive.regions
    body = db.Region(unit.body)
    if unit.kind == CAPACITOR:
        return {(name, "top plate"): regions[name].inside(body).count() for name in ("TopVia2", "Vmim")}
    if unit.kind == MOS:
        gate = regions["GatPoly"].interacting(body)
        terminals = [("source and drain", "source and drain risers", regions["Cont"].inside(body)),
                     ("gate", "gate riser", regions["Cont"].inside(gate))]
    else:
        terminals = []
        for head in regions["GatPoly"].interacting(body).each():
            name = head_name(unit.box, head)
            terminals.append((name, name + "'s riser", regions["Cont"].inside(db.Region(head))))
    counts = Counter()
    for terminal, riser, contacts in terminals:
        counts[("Cont", terminal)] += contacts.count()
    for terminal, riser, contacts in terminals:
        counts[("Via1", riser)] += regions["Via1"].inside(regions["Metal1"].interacting(contacts)).count()
    return dict(counts)


def sibling_groups(units):
    """Units grouped with those of their own device and of every device drawn at the same unit size.

    A device's size is the body size that most of its units have.
    """
    sizes = {}
    for unit in units:
        sizes.setdefault(unit.label, []).append((unit.box.width(), unit.box.height()))
    groups = {}
    for unit in units:
        groups.setdefault(usual(sizes[unit.label]), []).append(unit)
    return sorted(groups.values(), key=lambda group: min(unit.label for unit in group))


def check_cuts(primitive):
    """Equal cut counts on each terminal of matched units, and at least one cut on every terminal."""
    locate(primitive)
    units = [unit for unit in primitive.units if unit.label != DUMMY]
    if not units:
        return Result(primitive.name, "cuts", False, "no units besides dummies to compare")
    problems, summaries = [], []
    for group in sibling_groups(units):
        devices = " and ".join(sorted({unit.label for unit in group}))
        counts = [terminal_cuts(primitive, unit) for unit in group]
        keys = list(dict.fromkeys(key for count in counts for key in count))
        summary = []
        for layer, terminal in keys:
            values = [count.get((layer, terminal), 0) for count in counts]
            reference = usual(values)
            if not any(values):
                problems.append("no unit of %s has a %s on its %s" % (devices, layer, terminal))
                continue
            for unit, value in zip(group, values):
                if value != reference:
                    problems.append("%s has %d %s on its %s, %s than the %d on %d of its %d siblings"
                                    % (named(unit), value, layer, terminal, "fewer" if value < reference else "more",
                                       reference, values.count(reference), len(group) - 1))
                elif not value:
                    problems.append("%s has no %s on its %s" % (named(unit), layer, terminal))
            summary.append("%d %s on the %s" % (reference, layer, terminal))
        summaries.append("%s, %d units, each with %s" % (devices, len(group), ", ".join(summary)))
    if problems:
        return Result(primitive.name, "cuts", False, "; ".join(problems))
    return Result(primitive.name, "cuts", True, "; ".join(summaries))


# Centroids
def moments(polygon):
    """Area and first moments in x and y of a polygon, its holes taken away, in database units."""
    total = [0.0, 0.0, 0.0]
    loops = [list(polygon.each_point_hull())]
    loops += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for number, points in enumerate(loops):
        loop = [0.0, 0.0, 0.0]
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            loop[0] += cross / 2
            loop[1] += (first.x + second.x) * cross / 6
            loop[2] += (first.y + second.y) * cross / 6

        # Count the hull in and the holes out, whichever way round their points run
        sign = (1 if loop[0] > 0 else -1) * (1 if number == 0 else -1)
        total = [value + sign * part for value, part in zip(total, loop)]
    return tuple(total)


def centroid(polygons):
    """Area-weighted centre of polygons, in database units."""
    area = sx = sy = 0.0
    for polygon in polygons:
        part, x, y = moments(polygon)
        area += part
        sx += x
        sy += y
    return sx / area, sy / area


def spread(centres):
    """The larger spread of named centres, over x and y, as (spread, axis, lowest name, highest name)."""
    worst = None
    for axis, name in ((0, "x"), (1, "y")):
        ordered = sorted(centres.items(), key=lambda item: item[1][axis])
        (low, first), (high, last) = ordered[0], ordered[-1]
        distance = round(last[axis] - first[axis], 6)
        if worst is None or distance > worst[0]:
            worst = (distance, name, low, high)
    return worst


def check_centroids(primitive):
    devices = {}
    for unit in primitive.units:
        if unit.label != DUMMY:
            devices.setdefault(unit.label, []).extend(unit.weights)
    centres = {name: centroid(polygons) for name, polygons in sorted(devices.items())}

    # Hold one resistor of segments to the centre of its dummies, which stand at the ends of its row
    dummies = [unit.body for unit in primitive.units if unit.label == DUMMY]
    if primitive.kind == RESISTOR and len(devices) == 1:
        if not dummies:
            return Result(primitive.name, "centroids", False, "found one resistor, %s, and no dummies to centre it on"
                          % next(iter(devices)))
        centres["the dummies"] = centroid(dummies)
    elif len(devices) < 2:
        return Result(primitive.name, "centroids", False,
                      "found %d device, and a matched primitive needs two or more" % len(devices))
    distance, axis, low, high = spread(centres)
    places = ", ".join("%s (%.4f, %.4f)" % (name, primitive.um(x), primitive.um(y))
                       for name, (x, y) in centres.items())
    text = "%s um; %s and %s %.1f nm apart in %s" % (places, low, high, primitive.um(distance) * 1000, axis)
    return Result(primitive.name, "centroids", distance <= GRID_UM / primitive.dbu + 1e-9, text)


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
        units.insert(unit.body)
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
    if primitive.kind is None:
        return Result(primitive.name, "ring", False, "%s, so the ring that suits them can't be told"
                      % mixed_kinds(primitive))

    # Tell NMOS from PMOS by their implant, and hold their well to it
    # Capacitors and resistors always take a substrate ring, because rppd bodies lie under pSD too.
    wells = primitive.regions["NWell"]
    implant = primitive.regions["pSD"]
    problems = []
    pmos = False
    if primitive.kind == MOS:
        flags = [(db.Region(unit.body) - implant).is_empty() for unit in primitive.units]
        if any(flags) and not all(flags):
            return Result(primitive.name, "ring", False, "NMOS and PMOS units, or units with part of their pSD, "
                          "are enclosed together")
        pmos = all(flags)
        if pmos and not (units - wells).is_empty():
            problems.append("PMOS units lie outside an NWell")
        if not pmos and not (units & wells).is_empty():
            problems.append("NMOS units lie in an NWell")
    if pmos:
        kind = "NWell"
        if not (ring_region & implant).is_empty():
            problems.append("pSD lies on the ring")
        if not (ring_region - wells).is_empty() or not (db.Region(hole) - wells).is_empty():
            problems.append("the NWell does not cover the ring and everything inside it")
    else:
        kind = "substrate"
        if not (ring_region - implant).is_empty():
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
            results.append(check_lines(primitive))
            results.append(check_cuts(primitive))
            results.append(check_centroids(primitive))
        else:
            for name in ("dummies", "lines", "cuts", "centroids"):
                results.append(Result(primitive.name, name, False, "not judged, because the labels did not match"))
    return results
