# Own layout check
import os

import klayout.db as db
import pytest

from conftest import CASES, SIZED, run_check, run_generator
from gds import (across, add, add_cut_between, along, counted, cut, cuts_beside, device_labels, end_dummy,
                 failed, flatten_unit, garble, judge, kit, layer, move_unit, read, remove_inside, remove_unit,
                 ring_boxes, ring_sides, shapes_inside, tie_plates, top_row, unit_box)
from moopa.cells import MIRRORS, PAIRS
from moopa.check.layout import CHECKS, DUMMY_REACH, MAX_CONTACT_GAP_UM, CheckError, check_file, usual
from moopa.layout.rows import COLUMN_OVERLAP

DUMMY = "dummy"
CELLS = [*PAIRS, *MIRRORS]
SIDES = ("bottom", "right", "top", "left")
DEVICES = {cell: (PAIRS[cell]["side_a"], PAIRS[cell]["side_b"]) for cell in PAIRS}
DEVICES.update({cell: MIRRORS[cell]["devices"] for cell in MIRRORS})
GAP_NM = 5
FIRST_CUT_PAIRS = [("first_cut", cell) for cell in PAIRS]

# Sizes of the tests whose devices differ in width or in unit count, and the cells drawn from each
UNEQUAL = {"unequal_a_wide": list(PAIRS), "unequal_b_wide": list(PAIRS), "mirror_m10_wide": ["mirror_nmos"],
           "mirror_m11_wide": ["mirror_nmos"], "mirror_units_1_2": ["mirror_nmos"]}
UNEQUAL_CELLS = [(case, cell) for case, cells in UNEQUAL.items() for cell in cells]


@pytest.fixture(scope="module")
def sized_gds(tmp_path_factory):
    assert SIZED.is_file(), "%s is missing; run make sizing first" % SIZED
    out = tmp_path_factory.mktemp("sized")
    print("drawing %s from %s" % (", ".join(CELLS), SIZED.name))
    result = run_generator(SIZED, out, CELLS)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


@pytest.fixture(scope="module")
def unequal_gds(tmp_path_factory):
    folders = {}
    for case, cells in UNEQUAL.items():
        folders[case] = tmp_path_factory.mktemp(case)
        print("drawing %s from %s" % (", ".join(cells), case))
        result = run_generator(CASES / (case + ".json"), folders[case], cells)
        assert result.returncode == 0, result.stdout + result.stderr
    return folders


@pytest.fixture(scope="module")
def drawn(first_cut_gds, sized_gds):
    return {"first_cut": first_cut_gds, "sized": sized_gds}


def edit(drawn, sizing, cell):
    """A fresh copy of a drawn test cell, read for editing."""
    layout = read(drawn[sizing] / (cell + ".gds"))
    return layout, layout.cell(cell)


def um(layout, value):
    return round(value / layout.dbu)


def nm(layout, value):
    return um(layout, value * 0.001)


# Clean layouts
@pytest.mark.parametrize("sizing, cell", FIRST_CUT_PAIRS + [("sized", cell) for cell in CELLS])
def test_clean_cell_passes(drawn, tmp_path, sizing, cell):
    layout, top = edit(drawn, sizing, cell)
    results = judge(layout, tmp_path / (cell + ".gds"))
    assert list(results) == list(CHECKS)
    assert not failed(results)


@pytest.mark.parametrize("case, cell", UNEQUAL_CELLS)
def test_unequal_devices_pass(unequal_gds, tmp_path, case, cell):
    layout = read(unequal_gds[case] / (cell + ".gds"))
    results = judge(layout, tmp_path / (cell + ".gds"))
    assert list(results) == list(CHECKS)
    assert not failed(results)


# Guard ring
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("cell", CELLS)
def test_ring_without_a_side_fails(drawn, tmp_path, cell, side):
    layout, top = edit(drawn, "sized", cell)
    outer, inner = ring_boxes(layout, top)
    box = ring_sides(outer, inner)[side]
    print("removing the %s side of the ring" % side)
    for name in ("Activ", "Metal1"):
        cut(layout, top, name, box)
    assert remove_inside(layout, top, "Cont", box) > 0

    # Take a wider box out of the pSD, because the implant overlaps both edges of the diffusion
    reach = um(layout, 1)
    cut(layout, top, "pSD", box.enlarged(reach, 0) if side in ("left", "right") else box.enlarged(0, reach))

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == {"ring"}
    assert "0 closed diffusion rings" in results["ring"].text


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("cell", CELLS)
def test_ring_with_a_gap_in_diffusion_fails(drawn, tmp_path, cell, side):
    layout, top = edit(drawn, "sized", cell)
    outer, inner = ring_boxes(layout, top)
    box = ring_sides(outer, inner)[side]
    gap = across(box, side, along(box, side), nm(layout, GAP_NM))
    print("cutting a %d nm gap %s into the Activ of the %s side" % (GAP_NM, gap, side))
    cut(layout, top, "Activ", gap)

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == {"ring"}
    assert "a ring is missing, open or cut" in results["ring"].text


@pytest.mark.parametrize("place", ["top side", "bottom side", "left tie plate", "right tie plate"])
@pytest.mark.parametrize("cell", CELLS)
def test_ring_cut_in_metal1_alone_fails(drawn, tmp_path, cell, place):
    layout, top = edit(drawn, "sized", cell)
    outer, inner = ring_boxes(layout, top)
    sides = ring_sides(outer, inner)
    side = place.split()[0]
    if place.endswith("side"):
        at = along(sides[side], side)
    else:
        # Cut where the plate overlaps the ring, so the plate still bridges the Metal1 on either side of the gap
        plates = tie_plates(layout, top, inner)
        assert plates, "no dummy tie plates found"
        at = (plates[0] if side == "left" else plates[-1]).bbox().center().y
    gap = across(sides[side], side, at, nm(layout, GAP_NM))
    print("cutting a %d nm gap %s into the Metal1 of the ring at the %s" % (GAP_NM, gap, place))
    cut(layout, top, "Metal1", gap)

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == {"ring"}
    assert "Metal1 leaves part of the ring's diffusion bare" in results["ring"].text


@pytest.mark.parametrize("side", ["bottom", "left"])
@pytest.mark.parametrize("cell", CELLS)
def test_ring_without_contacts_over_2um_fails(drawn, tmp_path, cell, side):
    layout, top = edit(drawn, "sized", cell)
    outer, inner = ring_boxes(layout, top)
    box = ring_sides(outer, inner)[side]
    stretch = across(box, side, along(box, side) - um(layout, 1), um(layout, 2))
    removed = remove_inside(layout, top, "Cont", stretch)
    print("removed %d contacts over 2 um of the %s side" % (removed, side))
    assert removed > 0

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == {"ring"}
    assert "contacts along the ring leave a gap of" in results["ring"].text


# Contact gaps just under and just over the limit
@pytest.mark.parametrize("count, passes", [(1, True), (2, False)])
def test_contact_gap_limit(drawn, tmp_path, count, passes):
    layout, top = edit(drawn, "sized", "diffpair_abba")
    outer, inner = ring_boxes(layout, top)
    box = ring_sides(outer, inner)["bottom"]
    cuts = sorted(shapes_inside(layout, top, "Cont", box), key=lambda shape: shape.bbox().center().x)
    first = len(cuts) // 2
    before, after = cuts[first - 1].bbox().center().x, cuts[first + count].bbox().center().x
    gap = (after - before) * layout.dbu
    print("removing %d contacts from the bottom side, leaving a gap of %.2f um" % (count, gap))
    assert (gap <= MAX_CONTACT_GAP_UM) == passes
    for shape in cuts[first:first + count]:
        shape.delete()

    results = judge(layout, tmp_path / "diffpair_abba.gds")
    assert results["ring"].passed == passes
    assert "%.2f um" % gap in results["ring"].text


@pytest.mark.parametrize("cell", ["diffpair_abba", "mirror_nmos"])
def test_substrate_ring_without_psd_fails(drawn, tmp_path, cell):
    layout, top = edit(drawn, "sized", cell)
    print("removing the pSD of the ring")
    top.shapes(layer(layout, "pSD")).clear()

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == {"ring"}
    assert "substrate ring: pSD does not cover the ring" in results["ring"].text


@pytest.mark.parametrize("cell", ["diffpair_abba", "mirror_nmos"])
def test_substrate_ring_in_nwell_fails(drawn, tmp_path, cell):
    layout, top = edit(drawn, "sized", cell)
    outer, inner = ring_boxes(layout, top)
    grow = um(layout, kit().rule("NW.e"))
    print("replacing the pSD of the ring by an NWell over the ring alone")
    top.shapes(layer(layout, "pSD")).clear()
    add(layout, top, "NWell", db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow)))

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == {"ring"}
    assert "the ring touches an NWell" in results["ring"].text


@pytest.mark.parametrize("cell", ["diffpair_abba", "mirror_nmos"])
def test_substrate_ring_redrawn_as_nwell_ring_fails(drawn, tmp_path, cell):
    layout, top = edit(drawn, "sized", cell)
    outer, inner = ring_boxes(layout, top)
    grow = um(layout, kit().rule("NW.e"))
    print("redrawing the ring as an NWell ring: pSD removed, NWell over the ring and everything inside")
    top.shapes(layer(layout, "pSD")).clear()
    add(layout, top, "NWell", db.Region(outer.enlarged(grow, grow)))

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert "ring" in failed(results)


def test_nwell_ring_with_psd_fails(drawn, tmp_path):
    layout, top = edit(drawn, "sized", "mirror_pmos")
    outer, inner = ring_boxes(layout, top)
    grow = um(layout, kit().rule("pSD.c1"))
    print("covering the NWell ring with pSD")
    add(layout, top, "pSD", db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow)))

    results = judge(layout, tmp_path / "mirror_pmos.gds")
    assert failed(results) == {"ring"}
    assert "NWell ring: pSD lies on the ring" in results["ring"].text


def test_nwell_ring_without_nwell_fails(drawn, tmp_path):
    layout, top = edit(drawn, "sized", "mirror_pmos")
    print("removing the NWell of the ring, leaving the PCells' own NWell")
    top.shapes(layer(layout, "NWell")).clear()

    results = judge(layout, tmp_path / "mirror_pmos.gds")
    assert failed(results) == {"ring"}
    assert "the NWell does not cover the ring and everything inside it" in results["ring"].text


# Dummies
@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("cell", CELLS)
def test_missing_end_dummy_fails(drawn, tmp_path, cell, end):
    layout, top = edit(drawn, "sized", cell)
    doomed = end_dummy(layout, top, end)
    print("removing the %s dummy of the top row at %s" % (end, doomed.point))
    remove_unit(layout, top, doomed)

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == {"dummies"}
    assert "row 1 has no dummy at its %s end" % end in results["dummies"].text


@pytest.mark.xfail(strict=True, reason="the dummies check reads the labels only, so a dummy whose Metal1 tie "
                   "to the ring is gone, leaving its gate, source and drain floating, passes")
def test_floating_dummy_fails(drawn, tmp_path):
    layout, top = edit(drawn, "sized", "diffpair_abba")
    outer, inner = ring_boxes(layout, top)
    plate = tie_plates(layout, top, inner)[0]
    print("removing the tie plate %s of the left dummy" % plate.bbox())
    plate.delete()

    results = judge(layout, tmp_path / "diffpair_abba.gds")
    assert "dummies" in failed(results)


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("extra_nm, passes", [(0, True), (5, False)])
def test_dummy_reach_limit(drawn, tmp_path, end, extra_nm, passes):
    layout, top = edit(drawn, "sized", "diffpair_abba")
    labels = sorted(device_labels(layout, top), key=lambda label: label.point.x)
    dummy, neighbour, next_unit = (labels[0], labels[1], labels[2]) if end == "left" else (labels[-1], labels[-2],
                                                                                             labels[-3])
    assert dummy.text == DUMMY and DUMMY not in (neighbour.text, next_unit.text)

    # Pull the dummy out until its gap is DUMMY_REACH times the gap between units, then one grid step further
    boxes = [unit_box(layout, top, label.point) for label in (dummy, neighbour, next_unit)]
    spacing = abs(boxes[2].center().x - boxes[1].center().x) - (boxes[1].width() + boxes[2].width()) // 2
    gap = abs(boxes[1].center().x - boxes[0].center().x) - (boxes[0].width() + boxes[1].width()) // 2
    shift = DUMMY_REACH * spacing - gap + nm(layout, extra_nm)
    print("moving the %s dummy %.3f um out, to %.3f um from its row with %.3f um between units"
          % (end, shift * layout.dbu, (gap + shift) * layout.dbu, spacing * layout.dbu))
    move_unit(layout, top, dummy, -shift if end == "left" else shift, 0)

    # The dummy leaves its place on the row's pitch as well, which the lines check holds to one grid step
    results = judge(layout, tmp_path / "diffpair_abba.gds")
    assert failed(results) == ({"lines"} if passes else {"dummies", "lines"})
    place = 1 if end == "left" else len(labels)
    assert "dummy in row 1, place %d lies %.1f nm %s of its place on the row's pitch" % (
        place, shift * layout.dbu * 1000, end) in results["lines"].text


# Labels
@pytest.mark.parametrize("text", ["M 1", ""])
def test_unreadable_label_fails(drawn, tmp_path, text):
    layout, top = edit(drawn, "first_cut", "diffpair_abba")
    label = next(label for label in device_labels(layout, top) if label.text == "M1")
    print("renaming the label at %s to %r" % (label.point, text))
    label.shape.text_string = text

    results = judge(layout, tmp_path / "diffpair_abba.gds")
    assert not results["labels"].passed
    assert "label %r" % text in results["labels"].text and "is not a device name" in results["labels"].text
    assert "has no device label" in results["labels"].text


def test_label_off_its_unit_fails(drawn, tmp_path):
    layout, top = edit(drawn, "first_cut", "diffpair_abba")
    label = next(label for label in device_labels(layout, top) if label.text == "M1")
    box = unit_box(layout, top, label.point)
    gap = um(layout, kit().rule("Act.b"))
    shift = box.right + gap // 2 - label.point.x
    print("moving the label at %s %.3f um right, into the gap after its unit" % (label.point, shift * layout.dbu))
    label.shape.transform(db.Trans(shift, 0))

    results = judge(layout, tmp_path / "diffpair_abba.gds")
    assert not results["labels"].passed
    assert "device M1" in results["labels"].text and "0 units lie under its label" in results["labels"].text
    assert "has no device label" in results["labels"].text


def test_two_labels_on_one_unit_fail(drawn, tmp_path):
    layout, top = edit(drawn, "first_cut", "diffpair_abba")
    labels = sorted(device_labels(layout, top), key=lambda label: label.point.x)
    label, neighbour = labels[1], labels[2]
    print("moving the %s label onto the %s unit next to it" % (label.text, neighbour.text))
    label.shape.transform(db.Trans(neighbour.point.x - label.point.x, 0))

    results = judge(layout, tmp_path / "diffpair_abba.gds")
    assert not results["labels"].passed
    assert "holds the labels" in results["labels"].text


@pytest.mark.xfail(strict=True, reason="the check takes every device from its label and never traces the gate "
                   "nets, so labels that disagree with the wiring pass as long as their centroids agree")
def test_labels_swapped_against_the_wiring_fail(drawn, tmp_path):
    layout, top = edit(drawn, "first_cut", "diffpair_abba")
    labels = sorted(device_labels(layout, top), key=lambda label: label.point.x)

    # Swap the outer M1 labels with their M2 neighbours at both ends, which keeps both centroids in place
    for first, second in ((1, 2), (-2, -3)):
        print("swapping the labels %s at %s and %s at %s"
              % (labels[first].text, labels[first].point, labels[second].text, labels[second].point))
        labels[first].shape.text_string = labels[second].text
        labels[second].shape.text_string = labels[first].text

    results = judge(layout, tmp_path / "diffpair_abba.gds")
    assert failed(results)


# Centroids
# Moving one of a device's n equal units by d moves the device's centroid by d / n, so each unit is moved by
# n times the centroid shift wanted: 5 nm (one grid step, passes), 6 nm (just past it) and 10 nm.
@pytest.mark.parametrize("shift_nm, passes", [(5, True), (6, False), (10, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("moved", [0, 1])
@pytest.mark.parametrize("sizing, cell", FIRST_CUT_PAIRS + [("sized", cell) for cell in MIRRORS])
def test_centroid_shift(drawn, tmp_path, sizing, cell, moved, axis, shift_nm, passes):
    layout, top = edit(drawn, sizing, cell)
    device, other = DEVICES[cell][moved], DEVICES[cell][1 - moved]
    units = [label for label in device_labels(layout, top) if label.text == device]
    distance = nm(layout, len(units) * shift_nm)
    print("moving one of the %d units of %s by %.3f um in %s" % (len(units), device, distance * layout.dbu, axis))
    move_unit(layout, top, units[0], *((distance, 0) if axis == "x" else (0, distance)))

    # Each unit is moved by two or more grid steps, so it leaves its line too. A unit moved up by more than its
    # risers reach into its Activ parts from them, and the cuts check finds its source and drain Via1s gone.
    results = judge(layout, tmp_path / (cell + ".gds"))
    parted = axis == "y" and distance > COLUMN_OVERLAP
    assert failed(results) == {"lines"} | (set() if passes else {"centroids"}) | ({"cuts"} if parted else set())
    assert "%s and %s %.1f nm apart in %s" % (other, device, shift_nm, axis) in results["centroids"].text


# Lines
# One unit is moved 5 nm (one grid step, passes) or 10 nm off its line, near either end of the top row
SIDES_OF = {("x", 1): "right of", ("x", -1): "left of", ("y", 1): "above", ("y", -1): "below"}
LINES_OF = {"x": "its place on the row's pitch", "y": "the row's centre line"}
ROW_UNITS = {"first unit": (1, 1), "last unit": (-2, -1), "left dummy": (0, -1), "right dummy": (-1, 1)}


def move_off_line(layout, top, index, axis, distance):
    """Move the unit at an index of the top row by distance in axis, and return its label and place."""
    row = top_row(layout, top)
    label = row[index]
    print("moving %s, place %d of the top row, by %.3f um in %s"
          % (label.text, row.index(label) + 1, distance * layout.dbu, axis))
    move_unit(layout, top, label, *((distance, 0) if axis == "x" else (0, distance)))
    return label, row.index(label) + 1


def assert_off_line(results, label, place, axis, sense, shift_nm, passes):
    if passes:
        assert "the farthest %.1f nm off" % shift_nm in results["lines"].text
    else:
        assert "%s in row 1, place %d lies %.1f nm %s %s" % (label.text, place, shift_nm, SIDES_OF[axis, sense],
                                                             LINES_OF[axis]) in results["lines"].text


@pytest.mark.parametrize("shift_nm, passes", [(5, True), (10, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("which", ROW_UNITS)
@pytest.mark.parametrize("cell", CELLS)
def test_unit_off_its_line(drawn, tmp_path, cell, which, axis, shift_nm, passes):
    layout, top = edit(drawn, "sized", cell)
    index, sense = ROW_UNITS[which]
    label, place = move_off_line(layout, top, index, axis, sense * nm(layout, shift_nm))

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == (set() if passes else {"lines"})
    assert_off_line(results, label, place, axis, sense, shift_nm, passes)


# Units of unequal width keep their centre line across the row, and the row's one gap between neighbours
@pytest.mark.parametrize("shift_nm, passes", [(5, True), (10, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("case, cell", [("unequal_a_wide", "diffpair_abba"), ("unequal_b_wide", "diffpair_cross"),
                                        ("mirror_m10_wide", "mirror_nmos")])
def test_unequal_unit_off_its_line(unequal_gds, tmp_path, case, cell, axis, shift_nm, passes):
    layout = read(unequal_gds[case] / (cell + ".gds"))
    top = layout.cell(cell)
    label, place = move_off_line(layout, top, 2, axis, nm(layout, shift_nm))

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == (set() if passes else {"lines"})
    assert_off_line(results, label, place, axis, 1, shift_nm, passes)


# Cuts
# Source and drain contacts lie in the unit's own PCell, so the unit is flattened into the top cell first. The
# gate bar lies above the Activ of the top row, with its riser, and the source and drain risers below it.
TRANSISTOR_CUTS = {"Cont on its source and drain": ("Cont", None), "Cont on its gate": ("Cont", "above"),
                   "Via1 on its source and drain risers": ("Via1", "below"),
                   "Via1 on its gate riser": ("Via1", "above")}


def transistor_cuts(layout, top, box, cuts):
    name, side = TRANSISTOR_CUTS[cuts]
    if side is None:
        return shapes_inside(layout, top, name, box)
    return cuts_beside(layout, top, name, box, side)[:1]


@pytest.mark.parametrize("cuts", TRANSISTOR_CUTS)
@pytest.mark.parametrize("which", ["first unit", "last unit"])
@pytest.mark.parametrize("cell", ["diffpair_abba", "mirror_nmos"])
def test_transistor_unit_missing_a_cut_fails(drawn, tmp_path, cell, which, cuts):
    layout, top = edit(drawn, "sized", cell)
    row = top_row(layout, top)
    label = row[1] if which == "first unit" else row[-2]
    box = flatten_unit(layout, top, label)
    doomed = transistor_cuts(layout, top, box, cuts)
    assert doomed, "no %s found" % cuts
    print("removing one %s of %s, place %d, at %s" % (cuts, label.text, row.index(label) + 1, doomed[0].bbox()))
    doomed[0].delete()

    results = judge(layout, tmp_path / (cell + ".gds"))
    assert failed(results) == {"cuts"}
    unit = "%s in row 1, place %d" % (label.text, row.index(label) + 1)
    fewer, usual_count = counted(results["cuts"].text, unit, cuts)
    assert fewer == usual_count - 1
    assert "fewer than the %d" % usual_count in results["cuts"].text


@pytest.mark.parametrize("cuts", ["Cont on its source and drain", "Cont on its gate"])
def test_transistor_unit_with_an_extra_cut_fails(drawn, tmp_path, cuts):
    layout, top = edit(drawn, "sized", "mirror_nmos")
    row = top_row(layout, top)
    label = row[2]
    box = flatten_unit(layout, top, label)
    name, side = TRANSISTOR_CUTS[cuts]
    if side is None:
        present = shapes_inside(layout, top, name, box)
    else:
        # Keep to the gate bar, the row of contacts nearest the Activ
        beside = cuts_beside(layout, top, name, box, side)
        present = [shape for shape in beside if shape.bbox().center().y == beside[0].bbox().center().y]
    added = add_cut_between(layout, top, name, present)
    print("adding one %s to %s, place 3, at %s" % (cuts, label.text, added))

    # The unit with the extra cut is named, because its siblings agree on one count
    results = judge(layout, tmp_path / "mirror_nmos.gds")
    assert failed(results) == {"cuts"}
    more, usual_count = counted(results["cuts"].text, "%s in row 1, place 3" % label.text, cuts)
    assert more == usual_count + 1
    assert "more than the %d on 3 of its 3 siblings" % usual_count in results["cuts"].text


def test_flattened_unit_passes(drawn, tmp_path):
    layout, top = edit(drawn, "sized", "diffpair_abba")
    label = top_row(layout, top)[1]
    print("flattening %s, place 2, into the top cell" % label.text)
    flatten_unit(layout, top, label)

    results = judge(layout, tmp_path / "diffpair_abba.gds")
    assert not failed(results)


@pytest.mark.parametrize("counts, expected", [([3, 4], 4), ([4, 3], 4), ([2, 3, 3], 3), ([3, 3, 2], 3),
                                              ([4, 3, 3], 3), ([3, 4, 3], 3), ([0, 0, 1], 0), ([1, 0, 0], 0)])
def test_usual_count(counts, expected):
    assert usual(counts) == expected


# Unreadable files
@pytest.mark.parametrize("case, says", [("missing", "is missing"), ("garbage", "can't be read"),
                                        ("truncated", "can't be read"), ("no labels", "has no device labels"),
                                        ("no cells", "holds no cells")])
def test_unreadable_gds_fails(drawn, tmp_path, case, says):
    path = tmp_path / "diffpair_abba.gds"
    print("preparing the case %s" % case)
    garble(case, drawn["first_cut"] / "diffpair_abba.gds", path)
    with pytest.raises(CheckError, match=says) as error:
        check_file(path)
    print("in-process: %s" % error.value)

    result = run_check(path)
    assert result.returncode == 2
    assert "error: GDS %s" % path in result.stderr and says in result.stderr


# Command
def test_command_lines_and_exit_codes(drawn, tmp_path):
    clean = [drawn["sized"] / (cell + ".gds") for cell in CELLS]
    print("checking the clean cells")
    result = run_check(*clean)
    assert result.returncode == 0
    assert result.stdout.count(" pass ") == len(CELLS) * len(CHECKS)
    assert "check: 0 failed, 0 files not readable" in result.stdout

    layout, top = edit(drawn, "sized", "mirror_nmos")
    dummies = [label for label in device_labels(layout, top) if label.text == DUMMY]
    remove_unit(layout, top, min(dummies, key=lambda label: label.point.x))
    defect = tmp_path / "mirror_nmos.gds"
    layout.write(str(defect))
    print("checking the clean pair and a mirror without its left dummy")
    result = run_check(clean[0], defect)
    assert result.returncode == 1
    assert "FAIL row 1 has no dummy at its left end" in result.stdout
    assert "check: 1 failed, 0 files not readable" in result.stdout

    print("checking a defect and a missing file")
    result = run_check(defect, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "error: GDS %s is missing" % (tmp_path / "absent.gds") in result.stderr
    assert "check: 1 failed, 1 files not readable" in result.stdout


def test_command_without_the_kit_fails(drawn, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run_check(drawn["sized"] / "mirror_nmos.gds", env=env)
    assert result.returncode == 2
    assert "error: kit ihp-sg13g2 is not installed under PDK_ROOT" in result.stderr
