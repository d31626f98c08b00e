# Own layout check of capacitor arrays and resistor rows
import klayout.db as db
import pytest

from conftest import CASES, SIZED, run_check, run_generator
from gds import (PASSIVES, RB, RPPD_PAIR, across, add, add_cut_between, along, counted, cut, cuts_beside,
                 device_labels, draw_mixed, draw_passive, end_dummy, failed, flatten_unit, garble, judge, layer,
                 move_unit, read, remove_unit, ring_boxes, ring_sides, shapes_inside, top_row, unit_body, unit_box)
from moopa.check.layout import CHECKS, CheckError, check_file

DUMMY = "dummy"
CAPACITORS = ["cmim_array"]
RESISTORS = ["rppd_pair", "rb"]
CELLS = CAPACITORS + RESISTORS
GAP_NM = 5


# Run every case on the generators' cells from the sizing and on cells drawn in their form by the tests
@pytest.fixture(scope="module", params=["generated", "test-drawn"])
def passives(request, tmp_path_factory):
    out = tmp_path_factory.mktemp("passives")
    if request.param == "generated":
        assert SIZED.is_file(), "%s is missing; run make sizing first" % SIZED
        print("drawing %s from %s" % (", ".join(CELLS), SIZED.name))
        result = run_generator(SIZED, out, CELLS)
        assert result.returncode == 0, result.stdout + result.stderr
        return {cell: out / (cell + ".gds") for cell in CELLS}
    print("drawing %s in the generators' form" % ", ".join(array["cell"] for array in PASSIVES))
    return {array["cell"]: draw_passive(out, array) for array in PASSIVES}


def edit(passives, cell):
    """A fresh copy of a drawn cell, read for editing."""
    layout = read(passives[cell])
    return layout, layout.cell(cell)


def nm(layout, value):
    return round(value * 0.001 / layout.dbu)


def devices_of(layout, top):
    return sorted({label.text for label in device_labels(layout, top) if label.text != DUMMY})


def places(layout, top):
    """Labels of a capacitor array by (column, row), counted from 0 at the lower left."""
    labels = device_labels(layout, top)
    columns = sorted({label.point.x for label in labels})
    rows = sorted({label.point.y for label in labels})
    return {(columns.index(label.point.x), rows.index(label.point.y)): label for label in labels}, columns, rows


def ring_line(result, cell):
    return "%-16s %-10s FAIL" % (cell, "ring") in result.stdout


# Clean layouts
@pytest.mark.parametrize("cell", CELLS)
def test_clean_passive_passes(passives, tmp_path, cell):
    layout, top = edit(passives, cell)
    results = judge(layout, tmp_path / (cell + ".gds"))
    assert list(results) == list(CHECKS)
    assert not failed(results)
    assert results["ring"].text.startswith("substrate ring closed")
    noun = "capacitor units" if cell in CAPACITORS else "resistor segments"
    assert noun in results["labels"].text


# The cells of the least capacitor array, of two units a side, and of the pair at the least segment size
SMALL = {"cmim_units_2": "cmim_array", "resistors_least": "rppd_pair"}


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    out = {}
    for case, cell in SMALL.items():
        folder = tmp_path_factory.mktemp(case)
        print("drawing %s from %s" % (cell, case))
        result = run_generator(CASES / (case + ".json"), folder, [cell])
        assert result.returncode == 0, result.stdout + result.stderr
        out[case] = folder / (cell + ".gds")
    return out


@pytest.mark.parametrize("case", SMALL)
def test_small_passive_passes(small, tmp_path, case):
    layout = read(small[case])
    results = judge(layout, tmp_path / (SMALL[case] + ".gds"))
    assert list(results) == list(CHECKS)
    assert not failed(results)


# Centroids
# Moving one of a device's n equal units by d moves the device's centroid by d / n, so each unit is moved by
# n times the centroid shift wanted: 5 nm (one grid step, passes) and 6 nm (just past it). Every such move is
# two or more grid steps, so the unit leaves its line too.
@pytest.mark.parametrize("shift_nm, passes", [(5, True), (6, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("cell, moved", [("cmim_array", 0), ("cmim_array", 1), ("rppd_pair", 0), ("rppd_pair", 1),
                                         ("rb", 0)])
def test_passive_centroid_shift(passives, tmp_path, cell, moved, axis, shift_nm, passes):
    layout, top = edit(passives, cell)
    devices = devices_of(layout, top)
    device = devices[moved]
    other = devices[1 - moved] if len(devices) > 1 else "the dummies"
    units = [label for label in device_labels(layout, top) if label.text == device]

    # Move a unit in the middle of the row or array, clear of the dummies
    unit = units[len(units) // 2]
    distance = nm(layout, len(units) * shift_nm)
    print("moving one of the %d units of %s by %.3f um in %s" % (len(units), device, distance * layout.dbu, axis))
    move_unit(layout, top, unit, *((distance, 0) if axis == "x" else (0, distance)))

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == {"lines"} | (set() if passes else {"centroids"})
    assert "%s and %s %.1f nm apart in %s" % (other, device, shift_nm, axis) in results["centroids"].text


# Capacitor grid
CAPACITOR_PLACES = {"lower left corner": (0, 0), "upper right corner": (-1, -1), "bottom edge": (2, 0),
                    "right edge": (-1, 3)}


@pytest.mark.parametrize("place", CAPACITOR_PLACES)
def test_missing_capacitor_dummy_fails(passives, tmp_path, place):
    layout, top = edit(passives, "cmim_array")
    grid, columns, rows = places(layout, top)
    column, row = CAPACITOR_PLACES[place]
    column, row = column % len(columns), row % len(rows)
    doomed = grid[(column, row)]
    assert doomed.text == DUMMY
    print("removing the dummy at the %s, column %d, row %d" % (place, column + 1, row + 1))
    remove_unit(layout, top, doomed)

    results = judge(layout, tmp_path / "cmim_array.gds")
    assert failed(results) == {"dummies"}
    kind = "corner" if "corner" in place else "edge"
    assert "the %s place (column %d, row %d) at" % (kind, column + 1, row + 1) in results["dummies"].text
    assert "holds no unit" in results["dummies"].text


@pytest.mark.parametrize("side", ["bottom", "left"])
def test_capacitor_on_the_outer_ring_fails(passives, tmp_path, side):
    layout, top = edit(passives, "cmim_array")
    grid, columns, rows = places(layout, top)
    outer, inner = ((2, 0), (2, 1)) if side == "bottom" else ((0, 2), (1, 2))
    dummy, unit = grid[outer], grid[inner]
    assert dummy.text == DUMMY and unit.text != DUMMY
    print("swapping the labels of the %s dummy at %s and the %s unit inside it" % (side, dummy.point, unit.text))
    dummy.shape.text_string, unit.shape.text_string = unit.text, DUMMY

    results = judge(layout, tmp_path / "cmim_array.gds")
    assert "dummies" in failed(results)
    assert "the edge place (column %d, row %d) at" % (outer[0] + 1, outer[1] + 1) in results["dummies"].text
    assert "holds %s, where only a dummy may stand" % unit.text in results["dummies"].text


@pytest.mark.parametrize("shift_nm, passes", [(5, True), (6, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_capacitor_line_off_pitch(passives, tmp_path, axis, shift_nm, passes):
    layout, top = edit(passives, "cmim_array")
    grid, columns, rows = places(layout, top)
    line = 2
    moved = [label for (column, row), label in grid.items() if (column if axis == "x" else row) == line]
    distance = nm(layout, shift_nm)
    print("moving %s %d, %d units, by %d nm" % ("column" if axis == "x" else "row", line + 1, len(moved), shift_nm))
    for label in moved:
        move_unit(layout, top, label, *((distance, 0) if axis == "x" else (0, distance)))

    results = judge(layout, tmp_path / "cmim_array.gds")
    assert failed(results) == (set() if passes else {"dummies"})
    if not passes:
        assert "%s %d lies %.1f nm off the pitch" % ("column" if axis == "x" else "row", line + 1,
                                                     shift_nm) in results["dummies"].text


# A dummy may move by up to half the space between units, towards its neighbour or away
@pytest.mark.parametrize("extra_nm, passes", [(0, True), (5, False)])
@pytest.mark.parametrize("direction", [-1, 1])
def test_capacitor_dummy_off_its_place(passives, tmp_path, direction, extra_nm, passes):
    layout, top = edit(passives, "cmim_array")
    grid, columns, rows = places(layout, top)
    dummy = grid[(0, 2)]
    box = unit_box(layout, top, dummy.point)
    half_space = (columns[1] - columns[0] - box.width()) // 2
    distance = direction * (half_space + nm(layout, extra_nm))
    print("moving the left dummy of row 3 by %.3f um in x, with %.3f um between units"
          % (distance * layout.dbu, 2 * half_space * layout.dbu))
    move_unit(layout, top, dummy, distance, 0)

    # The dummy leaves its column's line as well, which the lines check holds to one grid step
    results = judge(layout, tmp_path / "cmim_array.gds")
    assert failed(results) == ({"lines"} if passes else {"dummies", "lines"})
    assert "dummy in column 1, row 3 lies %.1f nm %s of its column's line" % (
        abs(distance) * layout.dbu * 1000, "right" if direction > 0 else "left") in results["lines"].text
    if not passes:
        assert "dummy at" in results["dummies"].text and "off its place (column 1, row 3)" in results["dummies"].text


def test_capacitor_unit_of_another_size_fails(passives, tmp_path):
    layout, top = edit(passives, "cmim_array")
    grid, columns, rows = places(layout, top)
    instance, box = unit_body(layout, top, grid[(0, 0)].point)
    print("redrawing the MIM of the corner dummy 5 nm wider")
    instance.delete()
    add(layout, top, "MIM", db.Region(db.Box(box.left, box.bottom, box.right + nm(layout, 5), box.top)))

    results = judge(layout, tmp_path / "cmim_array.gds")
    assert failed(results) == {"dummies"}
    assert "the units are not of one size" in results["dummies"].text


# Resistor rows
@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("cell", RESISTORS)
def test_missing_resistor_end_dummy_fails(passives, tmp_path, cell, end):
    layout, top = edit(passives, cell)
    doomed = end_dummy(layout, top, end)
    print("removing the %s dummy at %s" % (end, doomed.point))
    remove_unit(layout, top, doomed)

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert "dummies" in failed(results)
    assert "row 1 has no dummy at its %s end" % end in results["dummies"].text

    # One resistor is centred on its dummies, so losing one moves the centre it is held to
    assert failed(results) == ({"dummies", "centroids"} if len(devices_of(layout, top)) == 1 else {"dummies"})


def test_resistor_without_dummies_fails(passives, tmp_path):
    layout, top = edit(passives, "rb")
    for label in device_labels(layout, top):
        if label.text == DUMMY:
            remove_unit(layout, top, label)
    print("removed both dummies of rb")

    results = judge(layout, tmp_path / "rb.gds")
    assert failed(results) == {"dummies", "centroids"}
    assert "found one resistor, RB, and no dummies to centre it on" in results["centroids"].text


def test_resistor_in_two_rows_fails(tmp_path):
    array = dict(RPPD_PAIR, pattern=("dABBAd", "dBAABd"))
    path = draw_passive(tmp_path, array)
    print("checking %s drawn in two rows, %s, each with its end dummies"
          % (array["cell"], " over ".join(array["pattern"])))
    results = {result.check: result for result in check_file(path)}
    for result in results.values():
        print(result.line())
    assert failed(results) == {"dummies"}
    assert "the segments stand in 2 rows, and a resistor primitive is one row" in results["dummies"].text


# Lines
# One unit is moved 5 nm (one grid step, passes) or 10 nm off its line. A capacitor unit is taken from either
# corner of the active units and a dummy from the left edge, and a segment or dummy from either end of the row.
CAPACITOR_UNITS = {"lower left unit": ((1, 1), -1), "upper right unit": ((-2, -2), 1), "left dummy": ((0, 2), -1),
                   "bottom dummy": ((2, 0), 1)}
RESISTOR_UNITS = {"first segment": (1, 1), "last segment": (-2, -1), "left dummy": (0, -1), "right dummy": (-1, 1)}
SIDES_OF = {("x", 1): "right of", ("x", -1): "left of", ("y", 1): "above", ("y", -1): "below"}


def capacitor_off_line(layout, top, which, axis, distance):
    """Move one unit of an array by distance in axis, and return its label and its place as the check names it."""
    grid, columns, rows = places(layout, top)
    (column, row), sense = CAPACITOR_UNITS[which]
    column, row = column % len(columns), row % len(rows)
    label = grid[(column, row)]
    print("moving %s in column %d, row %d by %.3f um in %s" % (label.text, column + 1, row + 1,
                                                              sense * distance * layout.dbu, axis))
    move_unit(layout, top, label, *((sense * distance, 0) if axis == "x" else (0, sense * distance)))
    return label, "column %d, row %d" % (column + 1, row + 1), sense


@pytest.mark.parametrize("shift_nm, passes", [(5, True), (10, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("which", CAPACITOR_UNITS)
def test_capacitor_unit_off_its_line(passives, tmp_path, which, axis, shift_nm, passes):
    layout, top = edit(passives, "cmim_array")
    label, place, sense = capacitor_off_line(layout, top, which, axis, nm(layout, shift_nm))

    results = judge(layout, tmp_path / "cmim_array.gds")
    assert failed(results) == (set() if passes else {"lines"})
    if passes:
        assert "the farthest %.1f nm off" % shift_nm in results["lines"].text
    else:
        assert "%s in %s lies %.1f nm %s its %s's line" % (label.text, place, shift_nm, SIDES_OF[axis, sense],
                                                           "column" if axis == "x" else "row") in results["lines"].text


@pytest.mark.parametrize("shift_nm, passes", [(5, True), (10, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_small_capacitor_unit_off_its_line(small, tmp_path, axis, shift_nm, passes):
    layout = read(small["cmim_units_2"])
    top = layout.cell("cmim_array")
    label, place, sense = capacitor_off_line(layout, top, "upper right unit", axis, nm(layout, shift_nm))

    results = judge(layout, tmp_path / "cmim_array.gds")
    assert failed(results) == (set() if passes else {"lines"})
    if not passes:
        assert "%s in %s lies %.1f nm %s" % (label.text, place, shift_nm, SIDES_OF[axis, sense]) in \
            results["lines"].text


@pytest.mark.parametrize("shift_nm, passes", [(5, True), (10, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("which", RESISTOR_UNITS)
@pytest.mark.parametrize("cell", RESISTORS)
def test_resistor_segment_off_its_line(passives, tmp_path, cell, which, axis, shift_nm, passes):
    layout, top = edit(passives, cell)
    row = top_row(layout, top)
    index, sense = RESISTOR_UNITS[which]
    label = row[index]
    distance = sense * nm(layout, shift_nm)
    print("moving %s, place %d, by %.3f um in %s" % (label.text, row.index(label) + 1, distance * layout.dbu, axis))
    move_unit(layout, top, label, *((distance, 0) if axis == "x" else (0, distance)))

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == (set() if passes else {"lines"})
    if passes:
        assert "the farthest %.1f nm off" % shift_nm in results["lines"].text
    else:
        line = "its place on the row's pitch" if axis == "x" else "the row's lower edge"
        assert "%s in row 1, place %d lies %.1f nm %s %s" % (label.text, row.index(label) + 1, shift_nm,
                                                             SIDES_OF[axis, sense], line) in results["lines"].text


# The fault of a CM1 unit moved 20 nm, which moves the centroid of CM1 by 2.5 nm only
@pytest.mark.parametrize("axis", ["x", "y"])
def test_capacitor_unit_20nm_off_fails_on_its_line_alone(passives, tmp_path, axis):
    layout, top = edit(passives, "cmim_array")
    grid, columns, rows = places(layout, top)
    (column, row), label = min((place, label) for place, label in grid.items() if label.text == "CM1")
    distance = nm(layout, 20)
    print("moving CM1 in column %d, row %d by 20 nm in %s" % (column + 1, row + 1, axis))
    move_unit(layout, top, label, *((distance, 0) if axis == "x" else (0, distance)))

    results = judge(layout, tmp_path / "cmim_array.gds")
    assert failed(results) == {"lines"}
    assert "CM1 in column %d, row %d lies 20.0 nm %s" % (column + 1, row + 1, "right of its column's" if axis == "x"
                                                         else "above its row's") in results["lines"].text
    assert "CM2 and CM1 2.5 nm apart in %s" % axis in results["centroids"].text


@pytest.mark.xfail(strict=True, reason="a row of three units has two gaps only, so an end unit moved 10 nm is read "
                   "as its neighbour 5 nm off and passes, and the lines of such a row hold from just over 10 nm")
def test_end_of_a_row_of_three_off_its_line_fails(tmp_path):
    array = dict(RB, pattern=("dAd",))
    layout = read(draw_passive(tmp_path, array))
    top = layout.cell(array["cell"])
    dummy = end_dummy(layout, top, "left")
    print("moving the left dummy of a row of one segment 10 nm left")
    move_unit(layout, top, dummy, -nm(layout, 10), 0)

    results = judge(layout, tmp_path / "moved.gds")
    assert "lines" in failed(results)


def test_row_too_short_for_its_lines_fails(tmp_path):
    array = dict(RB, pattern=("dA",))
    path = draw_passive(tmp_path, array)
    print("checking %s drawn as one segment and one dummy" % array["cell"])
    results = {result.check: result for result in check_file(path)}
    for result in results.values():
        print(result.line())
    assert "lines" in failed(results)
    assert "row 1 holds 2 units, too few to set its lines" in results["lines"].text


# Cuts
def capacitor_cuts(layout, top, label, name):
    """The top cell's own cuts on one layer over a capacitor unit's MIM, flattening the unit for its Vmim."""
    box = flatten_unit(layout, top, label) if name == "Vmim" else unit_box(layout, top, label.point)
    return shapes_inside(layout, top, name, box)


@pytest.mark.parametrize("name", ["TopVia2", "Vmim"])
@pytest.mark.parametrize("which", [(1, 1), (-2, -2)])
def test_capacitor_unit_missing_a_cut_fails(passives, tmp_path, which, name):
    layout, top = edit(passives, "cmim_array")
    grid, columns, rows = places(layout, top)
    column, row = which[0] % len(columns), which[1] % len(rows)
    label = grid[(column, row)]
    doomed = capacitor_cuts(layout, top, label, name)
    print("removing one of the %d %s of %s in column %d, row %d" % (len(doomed), name, label.text, column + 1,
                                                                    row + 1))
    doomed[0].delete()

    results = judge(layout, tmp_path / "cmim_array.gds")
    assert failed(results) == {"cuts"}
    assert "%s in column %d, row %d has %d %s on its top plate, fewer than the %d on 15 of its 15 siblings" % (
        label.text, column + 1, row + 1, len(doomed) - 1, name, len(doomed)) in results["cuts"].text


def test_capacitor_unit_with_an_extra_topvia2_fails(passives, tmp_path):
    layout, top = edit(passives, "cmim_array")
    grid, columns, rows = places(layout, top)
    label = grid[(2, 1)]
    cuts = capacitor_cuts(layout, top, label, "TopVia2")
    added = add_cut_between(layout, top, "TopVia2", cuts)
    print("adding a TopVia2 at %s to %s in column 3, row 2, which holds %d" % (added, label.text, len(cuts)))

    # The unit with the extra cut is named, because its siblings agree on one count
    results = judge(layout, tmp_path / "cmim_array.gds")
    assert failed(results) == {"cuts"}
    assert "%s in column 3, row 2 has %d TopVia2 on its top plate, more than the %d on 15 of its 15 siblings" % (
        label.text, len(cuts) + 1, len(cuts)) in results["cuts"].text


def test_capacitor_array_without_topvia2_fails(passives, tmp_path):
    layout, top = edit(passives, "cmim_array")
    print("removing every TopVia2")
    top.shapes(layer(layout, "TopVia2")).clear()

    results = judge(layout, tmp_path / "cmim_array.gds")
    assert failed(results) == {"cuts"}
    assert "no unit of CM1 and CM2 has a TopVia2 on its top plate" in results["cuts"].text


# Each head's contact lies in the segment's own PCell, so the segment is flattened into the top cell first
RESISTOR_CUTS = {("Cont", "lower head"): ("Cont", "below"), ("Cont", "upper head"): ("Cont", "above"),
                 ("Via1", "lower head's riser"): ("Via1", "below"), ("Via1", "upper head's riser"): ("Via1", "above")}


@pytest.mark.parametrize("cuts", RESISTOR_CUTS, ids=lambda cuts: "%s on the %s" % cuts)
@pytest.mark.parametrize("which", ["first segment", "last segment"])
@pytest.mark.parametrize("cell", RESISTORS)
def test_resistor_head_missing_a_cut_fails(passives, tmp_path, cell, which, cuts):
    layout, top = edit(passives, cell)
    row = top_row(layout, top)
    label = row[1] if which == "first segment" else row[-2]
    place = row.index(label) + 1
    box = flatten_unit(layout, top, label)
    name, side = RESISTOR_CUTS[cuts]
    doomed = cuts_beside(layout, top, name, box, side)[0]
    print("removing the %s at %s from %s, place %d" % (name, doomed.bbox(), label.text, place))
    doomed.delete()

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == {"cuts"}
    siblings = len(devices_of(layout, top)) * len([label for label in row if label.text == row[1].text]) - 1
    fewer, usual_count = counted(results["cuts"].text, "%s in row 1, place %d" % (label.text, place),
                                 "%s on its %s" % cuts)
    assert (fewer, usual_count) == (0, 1)
    assert "fewer than the 1 on %d of its %d siblings" % (siblings, siblings) in results["cuts"].text


def test_resistor_segment_without_a_head_fails(passives, tmp_path):
    layout, top = edit(passives, "rppd_pair")
    label = top_row(layout, top)[3]
    box = flatten_unit(layout, top, label)
    print("removing the upper head of %s, place 4: its GatPoly, contact and Metal1" % label.text)
    for name in ("GatPoly", "Cont", "Metal1"):
        for shape in cuts_beside(layout, top, name, box, "above"):
            if shape.bbox().bottom - box.top < box.width():
                shape.delete()

    results = judge(layout, tmp_path / "rppd_pair.gds")
    assert "cuts" in failed(results)
    assert "%s in row 1, place 4 has 0 Cont on its upper head, fewer than the 1" % label.text in results["cuts"].text


# Guard ring
def remove_ring(layout, top):
    """Clear the ring that the top cell draws itself: its diffusion, contacts and pSD, and the Metal1 on it.

    The Metal1 is cleared from the ring's sides alone, because the risers of resistor heads lie in the top cell too.
    """
    for box in ring_sides(*ring_boxes(layout, top)).values():
        cut(layout, top, "Metal1", box)
    for name in ("Activ", "Cont", "pSD"):
        top.shapes(layer(layout, name)).clear()


def cut_ring(layout, top):
    """Cut a gap of one grid step through the diffusion and Metal1 of the ring's bottom side."""
    outer, inner = ring_boxes(layout, top)
    box = ring_sides(outer, inner)["bottom"]
    gap = across(box, "bottom", along(box, "bottom"), nm(layout, GAP_NM))
    for name in ("Activ", "Metal1"):
        cut(layout, top, name, gap)


@pytest.mark.parametrize("damage", ["missing", "cut"])
@pytest.mark.parametrize("cell", CELLS)
def test_passive_ring_missing_or_cut_exits_1(passives, tmp_path, cell, damage):
    layout, top = edit(passives, cell)
    print("%s ring around %s" % ("removing the" if damage == "missing" else "cutting the", cell))
    (remove_ring if damage == "missing" else cut_ring)(layout, top)
    path = tmp_path / (cell + ".gds")
    layout.write(str(path))

    result = run_check(path)
    assert result.returncode == 1
    assert ring_line(result, cell) and "0 closed diffusion rings around the units" in result.stdout
    assert "a ring is missing, open or cut" in result.stdout
    assert "check: 1 failed, 0 files not readable" in result.stdout


@pytest.mark.parametrize("damage, says", [
    ("Metal1 cut", "Metal1 leaves part of the ring's diffusion bare"),
    ("no pSD", "substrate ring: pSD does not cover the ring"),
    ("in an NWell", "the ring touches an NWell"),
])
@pytest.mark.parametrize("cell", CELLS)
def test_passive_ring_defect_fails(passives, tmp_path, cell, damage, says):
    layout, top = edit(passives, cell)
    outer, inner = ring_boxes(layout, top)
    print("damaging the ring of %s: %s" % (cell, damage))
    if damage == "Metal1 cut":
        box = ring_sides(outer, inner)["left"]
        cut(layout, top, "Metal1", across(box, "left", along(box, "left"), nm(layout, GAP_NM)))
    elif damage == "no pSD":
        top.shapes(layer(layout, "pSD")).clear()
    else:
        add(layout, top, "NWell", db.Region(outer))

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == {"ring"}
    assert says in results["ring"].text


# Kinds
def test_mixed_kinds_fail(tmp_path):
    path = draw_mixed(tmp_path)
    print("checking the capacitor array with a resistor row beside it in one ring")
    results = {result.check: result for result in check_file(path)}
    for result in results.values():
        print(result.line())
    assert failed(results) == set(CHECKS)
    assert "the cell mixes capacitors (36) and resistors (10)" in results["labels"].text
    assert "a primitive holds units of one kind" in results["labels"].text


# Unreadable files
@pytest.mark.parametrize("case, says", [("missing", "is missing"), ("truncated", "can't be read"),
                                        ("no labels", "has no device labels")])
@pytest.mark.parametrize("cell", ["cmim_array", "rppd_pair"])
def test_unreadable_passive_exits_2(passives, tmp_path, cell, case, says):
    path = tmp_path / (cell + ".gds")
    print("preparing the case %s from %s" % (case, cell))
    garble(case, passives[cell], path)
    with pytest.raises(CheckError, match=says):
        check_file(path)

    result = run_check(path)
    assert result.returncode == 2
    assert "error: GDS %s" % path in result.stderr and says in result.stderr
