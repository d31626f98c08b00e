# Own layout check of capacitor arrays and resistor rows
import klayout.db as db
import pytest

from conftest import SIZED, run_check, run_generator
from gds import (PASSIVES, RPPD_PAIR, across, add, along, cut, device_labels, draw_mixed, draw_passive, end_dummy,
                 failed, garble, judge, layer, move_unit, read, remove_unit, ring_boxes, ring_sides, unit_body, unit_box)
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


# Centroids
# Moving one of a device's n equal units by d moves the device's centroid by d / n, so each unit is moved by
# n times the centroid shift wanted: 5 nm (one grid step, passes) and 6 nm (just past it).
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
    assert failed(results) == (set() if passes else {"centroids"})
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

    results = judge(layout, tmp_path / "cmim_array.gds")
    assert failed(results) == (set() if passes else {"dummies"})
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


# Guard ring
def remove_ring(layout, top):
    """Clear the ring that the top cell draws itself: its diffusion, contacts, Metal1 and pSD."""
    for name in ("Activ", "Cont", "Metal1", "pSD"):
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
