# Capacitor array generator
from collections import Counter

import klayout.db as db
import pytest

from conftest import CASES, SIZED, run_check, run_generator, run_netlist
from gds import kit, layer, read, trace
from moopa import sizes as sizing
from moopa.cells import CAPACITOR_ARRAYS, CAPACITOR_PORTS
from moopa.sizes import Capacitor, SizeError, capacitor_pattern, check_capacitors

CELL = "cmim_array"
DUMMY = "dummy"
TOP_A, TOP_B, BOTTOM, RING = CAPACITOR_PORTS
QUARTER = CASES / "cmim_units_2.json"


def pair(first=None, second=None):
    values = {"w": 8.0, "l": 8.0, "units": 8}
    return [Capacitor("CM1", **{**values, **(first or {})}), Capacitor("CM2", **{**values, **(second or {})})]


def places(pattern, letter):
    return [(row, column) for row, letters in enumerate(pattern) for column, found in enumerate(letters)
            if found == letter]


def moments(points):
    """Mean row and column, and the mean squares and product about the array's centre."""
    rows = [row for row, column in points]
    columns = [column for row, column in points]
    count = len(points)
    return (sum(rows) / count, sum(columns) / count, sum(row * row for row in rows) / count,
            sum(column * column for column in columns) / count,
            sum(row * column for row, column in points) / count)


# Pattern

@pytest.mark.parametrize("units", [2, 4, 6, 8, 12])
def test_pattern_shares_one_centroid(units):
    pattern = capacitor_pattern(units)
    rows, columns = len(pattern), len(pattern[0])
    print("%d units a side: %d x %d, %s" % (units, rows, columns, " / ".join(" ".join(row) for row in pattern)))
    assert rows % 2 == 0 and columns % 2 == 0 and rows <= columns
    assert all(len(row) == columns for row in pattern)
    a, b = places(pattern, "a"), places(pattern, "b")
    assert len(a) == len(b) == units
    assert moments(a)[:2] == pytest.approx(moments(b)[:2])
    assert moments(a)[:2] == pytest.approx(((rows - 1) / 2, (columns - 1) / 2))

    # Check which symmetry exchanges the two capacitors
    turned = {(rows - 1 - row, columns - 1 - column) for row, column in a}
    mirrored = {(row, columns - 1 - column) for row, column in a}
    folded = rows % 4 == 0 or columns % 4 == 0
    print("half turn exchanges a and b: %s, mirror in x: %s" % (turned == set(b), mirrored == set(b)))
    assert (turned == set(b)) == folded
    assert folded or mirrored == set(b)


def test_pattern_of_eight_units():
    pattern = capacitor_pattern(8)
    assert [" ".join(row) for row in pattern] == ["a b a b", "b a b a", "b a b a", "a b a b"]

    # Check that the squared and cross gradient terms cancel too
    centred = {letter: [(row - 1.5, column - 1.5) for row, column in places(pattern, letter)] for letter in "ab"}
    print("moments a %s, b %s" % (moments(centred["a"]), moments(centred["b"])))
    assert moments(centred["a"]) == pytest.approx(moments(centred["b"]))


@pytest.mark.parametrize("units", [1, 3, 7])
def test_odd_count_has_no_pattern(units):
    with pytest.raises(SizeError, match="%d units a side can't share one centroid" % units):
        capacitor_pattern(units)


# Size checks

@pytest.mark.parametrize("which", [0, 1])
def test_odd_count_is_refused(which):
    sides = [{}, {}]
    sides[which] = {"units": 7}
    name = ("CM1", "CM2")[which]
    with pytest.raises(SizeError, match="%s: 7 units can't share a centroid.*even unit count" % name):
        check_capacitors(pair(*sides))


@pytest.mark.parametrize("key, first, second", [("w", 8.0, 6.0), ("w", 6.0, 8.0), ("l", 8.0, 7.0), ("l", 7.0, 8.0)])
def test_unequal_unit_sizes_are_refused_in_both_orders(key, first, second):
    with pytest.raises(SizeError, match="CM1 and CM2: units of .* can't share one array, which needs one unit size"):
        check_capacitors(pair({key: first}, {key: second}))


@pytest.mark.parametrize("first, second", [(8, 6), (6, 8)])
def test_unequal_unit_counts_are_refused_in_both_orders(first, second):
    with pytest.raises(SizeError, match="CM1 and CM2: %d and %d units .* the same unit count" % (first, second)):
        check_capacitors(pair({"units": first}, {"units": second}))


@pytest.mark.parametrize("key", ["w", "l"])
def test_unit_under_mim_a_is_refused(key):
    least = kit().rule("MIM.a")
    check_capacitors(pair({key: least}, {key: least}), least)
    with pytest.raises(SizeError, match=r"CM1: unit %s of 1.13 um is under MIM.a \(1.14 um\)" % key):
        check_capacitors(pair({key: 1.13}, {key: 1.13}), least)


def test_unit_off_grid_is_refused():
    with pytest.raises(SizeError, match="CM1: unit w of 8.005 um is off the 0.01 um grid"):
        check_capacitors(pair({"w": 8.005}, {"w": 8.005}))


# Generator and netlist on sizes they can't use

def refused(sizes, folder, tools):
    """Run the generator, the netlist or both on a sizes file that they must refuse, and return the processes."""
    results = []
    if "generator" in tools:
        results.append(run_generator(sizes, folder, [CELL]))
    if "netlist" in tools:
        results.append(run_netlist(sizes, folder, [CELL]))
    for result in results:
        print(result.stderr.strip())
        assert result.returncode == 1
        assert result.stderr.startswith("error: ")
    assert not list(folder.glob("*.gds")) and not list(folder.glob("*.spice"))
    return results


GARBLED = [
    ("cmim_w_text", "capacitor CM2 needs a positive 'w', not '8'"),
    ("cmim_no_units", "capacitor CM2 needs a positive 'units', not None"),
    ("cmim_units_fraction", "capacitor CM2 needs a positive 'units', not 2.5"),
    ("cmim_list", "capacitor CM2 is not a table"),
    ("cmim_no_cm2", "the sizes file has no capacitor CM2"),
    ("garbled", "is not valid JSON"),
]


@pytest.mark.parametrize("case, words", GARBLED)
def test_garbled_entry_stops_the_netlist(tmp_path, case, words):
    sizes = CASES / (case + ".json")
    for result in refused(sizes, tmp_path, ("netlist",)):
        assert sizes.name in result.stderr and words in result.stderr


# The generator starts KLayout and takes seconds, so only the wrong type and the missing key go through it
@pytest.mark.parametrize("case, words", GARBLED[:2])
def test_garbled_entry_stops_the_generator(tmp_path, case, words):
    sizes = CASES / (case + ".json")
    for result in refused(sizes, tmp_path, ("generator",)):
        assert sizes.name in result.stderr and words in result.stderr


def test_odd_count_stops_the_netlist(tmp_path):
    for result in refused(CASES / "cmim_units_3.json", tmp_path, ("netlist",)):
        assert "CM1: 3 units can't share a centroid" in result.stderr


def test_units_past_the_bound_stop_the_generator_and_the_netlist(tmp_path):
    sizes = CASES / "cmim_units_257.json"
    for result in refused(sizes, tmp_path, ("generator", "netlist")):
        assert "%s: the 'units' of capacitor CM2 is 257, over the bound of 256 units" % sizes in result.stderr


def test_units_at_the_bound_are_drawn_and_pass_the_check(tmp_path):
    result = run_generator(CASES / "cmim_units_256.json", tmp_path, [CELL])
    assert result.returncode == 0, result.stdout + result.stderr
    result = run_check(tmp_path / (CELL + ".gds"))
    assert result.returncode == 0
    assert "pass 512 capacitor units of CM1, CM2" in result.stdout


@pytest.mark.parametrize("case, words", [
    ("cmim_least", None),
    ("cmim_too_narrow", "CM1 and CM2: units of 6.17 x 2.4 um leave no room on their TopMetal1 plates for two "
                        "TopMetal2 lines a column at TM2.a and TM2.b with TopVia2s at TV2.c"),
    ("cmim_too_short", "CM1 and CM2: units of 6.18 x 2.39 um have TopMetal1 plates too short for a TopVia2 "
                       "at TV2.c and TV2.d"),
])
def test_least_unit_is_drawn(tmp_path, case, words):
    result = run_generator(CASES / (case + ".json"), tmp_path, [CELL])
    print(result.stdout.strip())
    print(result.stderr.strip())
    if words is None:
        assert result.returncode == 0 and (tmp_path / (CELL + ".gds")).is_file()
    else:
        assert result.returncode == 1 and words in result.stderr


# Drawn cells

@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """The array drawn and rendered from the sizing and from the quarter case, by name."""
    cells = {}
    for name, sizes in (("sized", SIZED), ("quarter", QUARTER)):
        assert sizes.is_file(), "%s is missing; run make sizing first" % sizes
        out = tmp_path_factory.mktemp(name)
        print("drawing %s from %s" % (CELL, sizes.name))
        result = run_generator(sizes, out, [CELL])
        assert result.returncode == 0, result.stdout + result.stderr
        result = run_netlist(sizes, out, [CELL])
        assert result.returncode == 0, result.stderr
        capacitors = sizing.load_capacitors(sizes, CAPACITOR_ARRAYS[CELL]["capacitors"])
        cells[name] = (out, capacitors)
    return cells


class Array:
    """Units of a drawn array by place, from the top row down, with its traced nets."""

    def __init__(self, path):
        self.layout = read(path)
        self.top = self.layout.cell(CELL)
        shapes = db.RecursiveShapeIterator(self.layout, self.top, layer(self.layout, "MIM"))
        self.bodies = [polygon.bbox() for polygon in db.Region(shapes).each()]
        labels = [(shape.text.string, db.Point(shape.text.x, shape.text.y))
                  for shape in self.top.each_shape(layer(self.layout, "Exchange0", "text"))]
        xs = sorted({body.center().x for body in self.bodies})
        ys = sorted({body.center().y for body in self.bodies}, reverse=True)
        self.shape = (len(ys), len(xs))
        self.units = {}
        for body in self.bodies:
            inside = [text for text, point in labels if body.contains(point)]
            assert len(inside) == 1, "MIM %s holds the labels %s" % (body, inside)
            self.units[(ys.index(body.center().y), xs.index(body.center().x))] = (inside[0], body)
        assert len(labels) == len(self.bodies), "%d labels for %d units" % (len(labels), len(self.bodies))
        self.l2n, self.layers = trace(self.layout, self.top)
        self.centre = db.Box()
        for body in self.bodies:
            self.centre += body
        self.centre = self.centre.center()

    def net(self, name, point):
        found = self.l2n.probe_net(self.layers[name], db.DPoint(point.x * self.layout.dbu, point.y * self.layout.dbu))
        return found.name if found else None

    def region(self, metal, net_name):
        net = self.l2n.netlist().circuit_by_name(CELL).net_by_name(net_name)
        assert net is not None, "no net %s" % net_name
        return self.l2n.shapes_of_net(net, self.layers[metal], True)


@pytest.mark.parametrize("case", ["sized", "quarter"])
def test_units_lie_at_their_places(drawn, case):
    out, capacitors = drawn[case]
    array = Array(out / (CELL + ".gds"))
    pattern = capacitor_pattern(capacitors[0].units)
    names = dict(zip("ab", (capacitor.name for capacitor in capacitors)))
    rows, columns = array.shape
    print("%s: %d x %d units" % (case, rows, columns))
    for row in range(rows):
        print("  " + " ".join("%-5s" % array.units[(row, column)][0] for column in range(columns)))
    assert (rows, columns) == (len(pattern) + 2, len(pattern[0]) + 2)
    for (row, column), (label, body) in array.units.items():
        outer = row in (0, rows - 1) or column in (0, columns - 1)
        assert label == (DUMMY if outer else names[pattern[row - 1][column - 1]])
        assert (body.width(), body.height()) == (round(capacitors[0].w * 1000), round(capacitors[0].l * 1000))

    # Check one pitch in x and one in y
    for axis in (0, 1):
        edges = sorted({(body.left, body.bottom)[axis] for body in array.bodies})
        assert len({second - first for first, second in zip(edges, edges[1:])}) == 1


@pytest.mark.parametrize("case", ["sized", "quarter"])
def test_plates_are_on_their_nets(drawn, case):
    out, capacitors = drawn[case]
    array = Array(out / (CELL + ".gds"))
    tops = dict(zip((capacitor.name for capacitor in capacitors), (TOP_A, TOP_B)))
    found = Counter()
    for (row, column), (label, body) in sorted(array.units.items()):
        top = array.net("TopMetal1", body.center())
        bottom = array.net("Metal5", body.center())
        found[(label, top, bottom)] += 1
        if label == DUMMY:
            assert (top, bottom) == (RING, RING), "dummy at %s" % body
        else:
            assert (top, bottom) == (tops[label], BOTTOM), "%s at %s" % (label, body)
    print("%s: %s" % (case, dict(found)))


@pytest.mark.parametrize("case", ["sized", "quarter"])
def test_lines_are_alike(drawn, case):
    out, capacitors = drawn[case]
    array = Array(out / (CELL + ".gds"))
    boxes = [shape.bbox() for shape in array.top.shapes(layer(array.layout, "TopMetal2")).each()]
    vias = [shape.bbox() for shape in array.top.shapes(layer(array.layout, "TopVia2")).each()]
    lines = {TOP_A: [], TOP_B: []}
    for box in boxes:
        if box.height() > box.width():
            count = sum(via.inside(box) for via in vias)
            lines[array.net("TopMetal2", box.center())].append((box.height(), count))
    for net, found in lines.items():
        print("%s: lines of %s nm with %s TopVia2s" % (net, sorted({length for length, count in found}),
                                                     [count for length, count in found]))
    assert len(lines[TOP_A]) == len(lines[TOP_B]) == len(capacitor_pattern(capacitors[0].units)[0])
    assert len(set(lines[TOP_A] + lines[TOP_B])) == 1
    assert sum(count for length, count in lines[TOP_A] + lines[TOP_B]) == len(vias)


def test_half_turn_exchanges_the_wiring(drawn):
    out, capacitors = drawn["sized"]
    array = Array(out / (CELL + ".gds"))
    turn = db.Trans(db.Trans.R180, db.Vector(2 * array.centre.x, 2 * array.centre.y))
    for metal in ("TopMetal2", "TopVia2"):
        turned = array.region(metal, TOP_A).transformed(turn)
        assert not turned.is_empty()
        assert (turned ^ array.region(metal, TOP_B)).is_empty(), metal
    bottom = array.region("Metal4", BOTTOM)
    assert (bottom.transformed(turn) ^ bottom).is_empty()


@pytest.mark.parametrize("case", ["sized", "quarter"])
def test_netlist_holds_every_unit(drawn, case):
    out, capacitors = drawn[case]
    lines = (out / (CELL + ".spice")).read_text().splitlines()
    print("\n".join(lines[:5]))
    assert ".subckt %s %s" % (CELL, " ".join(CAPACITOR_PORTS)) in lines
    for capacitor, top in zip(capacitors, (TOP_A, TOP_B)):
        units = [line for line in lines if line.startswith("X%s_" % capacitor.name)]
        assert units == ["X%s_%d %s %s cap_cmim w=%gu l=%gu" % (capacitor.name, index + 1, top, BOTTOM,
                                                                 capacitor.w, capacitor.l)
                         for index in range(capacitor.units)]
