# Size checks of the generators
import json
import re

import pytest

from moopa.sizes import Device, SizeError, check_pair, check_unit, load_passives

LEAST_LENGTH = 0.13


def unit(name="M1", **changes):
    values = {"name": name, "type": "nmos", "w_unit": 10.0, "l": 1.0, "units": 4, "fingers": 2}
    values.update(changes)
    return Device(**values)


def test_length_at_gat_a1_is_drawn():
    check_unit(unit(l=0.13), LEAST_LENGTH)


def test_length_under_gat_a1_is_refused():
    with pytest.raises(SizeError, match="M1: length 0.12 um is under Gat.a1"):
        check_unit(unit(l=0.12), LEAST_LENGTH)


def test_length_off_grid_is_refused():
    with pytest.raises(SizeError, match="M1: length 0.135 um is off"):
        check_unit(unit(l=0.135), LEAST_LENGTH)


def test_single_finger_of_030_is_drawn():
    check_unit(unit(w_unit=0.3, fingers=1), LEAST_LENGTH)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_unequal_lengths_are_refused_in_both_orders(first, second):
    with pytest.raises(SizeError, match="M1 and M2: a pair needs the same length"):
        check_pair(unit(l=first), unit("M2", l=second), LEAST_LENGTH)


@pytest.mark.parametrize("first, second", [(2, 4), (4, 2)])
def test_unequal_unit_counts_are_refused_in_both_orders(first, second):
    with pytest.raises(SizeError, match="same unit count"):
        check_pair(unit(units=first), unit("M2", units=second), LEAST_LENGTH)


def test_odd_count_on_side_b_is_refused():
    with pytest.raises(SizeError, match="M2: 3 units"):
        check_pair(unit(units=4), unit("M2", units=3), LEAST_LENGTH)


def test_unequal_widths_are_drawn():
    check_pair(unit(w_unit=10.0), unit("M2", w_unit=8.0), LEAST_LENGTH)


def resistors_file(folder, **entry):
    path = folder / "amp_classab.json"
    path.write_text(json.dumps({"resistors": {"RB": entry}}))
    return path


def test_resistor_of_four_segments_is_read(tmp_path):
    path = resistors_file(tmp_path, w=0.5, l=18.87, segments=4)
    assert load_passives(path, "resistors") == {"RB": {"w": 0.5, "l": 18.87, "segments": 4}}


@pytest.mark.parametrize("segments", [None, 0, 2.5, 4.0, "4"])
def test_resistor_without_a_whole_positive_segment_count_is_refused(tmp_path, segments):
    entry = {"w": 0.5, "l": 18.87}
    if segments is not None:
        entry["segments"] = segments
    path = resistors_file(tmp_path, **entry)
    expected = "%s: resistor RB needs a positive 'segments', not %r" % (path, segments)
    print("segments %r must be refused with: %s" % (segments, expected))
    with pytest.raises(SizeError, match=re.escape(expected)):
        load_passives(path, "resistors")
