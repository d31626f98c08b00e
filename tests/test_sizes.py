# Size checks of the generators
import json
import re
from pathlib import Path

import pytest

from conftest import CASES, SIZED, run_generator, run_netlist
from moopa import sizes as sizing
from moopa.cells import AMPLIFIER, CAPACITOR_ARRAYS, MIRRORS, PAIRS, RESISTORS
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


# Numbers that aren't finite

NOT_FINITE = ["Infinity", "-Infinity", "NaN", "1e999", "-1e999"]
PLACEHOLDER = 123456.25


def resistors(path):
    return load_passives(path, "resistors")


def capacitors(path):
    return load_passives(path, "capacitors")


LOADERS = {"load": sizing.load, "load_passives": resistors, "read": sizing.read}


def written_as(folder, sizes, keys, text):
    """Copy a sizes file into folder with the number at keys written as text."""
    data = json.loads(Path(sizes).read_text())
    entry = data
    for key in keys[:-1]:
        entry = entry.setdefault(key, {})
    entry[keys[-1]] = PLACEHOLDER
    written = json.dumps(data, indent=2)
    assert written.count(repr(PLACEHOLDER)) == 1
    path = folder / Path(sizes).name
    path.write_text(written.replace(repr(PLACEHOLDER), text))
    return path


PLACES = [
    (("devices", "M1", "l"), "device M1"),
    (("devices", "M2", "units"), "device M2"),
    (("resistors", "RB", "l"), "resistor RB"),
    (("capacitors", "CM1", "w"), "capacitor CM1"),
    (("matching", "RIN/RFB", "ratio_sigma_pct"), "matching RIN/RFB"),
    (("estimates", "tt", "margins", "pair and tail"), "estimates tt margins"),
    (("about",), "the sizes file"),
]


@pytest.mark.parametrize("loader", sorted(LOADERS))
@pytest.mark.parametrize("keys, owner", PLACES)
@pytest.mark.parametrize("text", NOT_FINITE)
def test_number_that_is_not_finite_is_refused_anywhere(tmp_path, text, keys, owner, loader):
    path = written_as(tmp_path, CASES / "resistors.json", keys, text)
    expected = "%s: the '%s' of %s is %s, which must be a finite number" % (path, keys[-1], owner, text)
    print("%s of %s through %s must be refused with: %s" % (text, owner, loader, expected))
    with pytest.raises(SizeError, match=re.escape(expected)):
        LOADERS[loader](path)


def test_whole_number_past_the_float_range_is_refused(tmp_path):
    path = written_as(tmp_path, CASES / "resistors.json", ("devices", "M1", "units"), "1" + "0" * 400)
    with pytest.raises(SizeError, match="the 'units' of device M1 is a whole number of 401 digits, "
                                        "which must be a finite number"):
        sizing.load(path)


@pytest.mark.parametrize("text", ["Infinit", "nan", "inf", "1e"])
def test_garbled_number_is_refused(tmp_path, text):
    path = written_as(tmp_path, CASES / "resistors.json", ("resistors", "RB", "l"), text)
    with pytest.raises(SizeError, match="is not valid JSON"):
        load_passives(path, "resistors")


def test_nesting_deeper_than_the_parser_reaches_is_refused(tmp_path):
    path = written_as(tmp_path, CASES / "resistors.json", ("about",), "[" * 100000 + "]" * 100000)
    with pytest.raises(SizeError, match="is not valid JSON"):
        sizing.read(path)


@pytest.mark.parametrize("first, second", [("NaN", "Infinity"), ("Infinity", "NaN")])
def test_first_number_that_is_not_finite_is_named(tmp_path, first, second):
    path = tmp_path / "amp_classab.json"
    path.write_text('{"resistors": {"RB": {"w": %s, "l": %s, "segments": 4}}}' % (first, second))
    with pytest.raises(SizeError, match=re.escape("the 'w' of resistor RB is %s," % first)):
        sizing.read(path)


def test_finite_number_in_the_same_place_is_read(tmp_path):
    path = written_as(tmp_path, CASES / "resistors.json", ("resistors", "RB", "l"), "1e2")
    assert load_passives(path, "resistors")["RB"]["l"] == 100.0


@pytest.mark.parametrize("keys, cell, owner", [(("devices", "M1", "l"), "diffpair_abba", "device M1"),
                                               (("resistors", "RB", "l"), "rb", "resistor RB")])
@pytest.mark.parametrize("text", NOT_FINITE[:4])
def test_commands_refuse_a_number_that_is_not_finite(tmp_path, text, keys, cell, owner):
    sizes = written_as(tmp_path, CASES / "resistors.json", keys, text)
    expected = "the '%s' of %s is %s, which must be a finite number" % (keys[-1], owner, text)
    for result in (run_generator(sizes, tmp_path, [cell]), run_netlist(sizes, tmp_path, [cell])):
        print(result.stderr.strip())
        assert result.returncode == 1
        assert result.stderr.startswith("error: ") and expected in result.stderr
        assert "Traceback" not in result.stdout + result.stderr
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.spice"))


@pytest.mark.parametrize("text, message", [
    ("Infinity", "the 'l' of resistor RB is Infinity, which must be a finite number"),
    ("1e6", "the 'l' of resistor RB is 1000000.0, over the bound of 1000 um"),
])
def test_sized_file_with_an_rb_no_chip_holds_writes_nothing(tmp_path, text, message):
    assert SIZED.is_file(), "%s is missing; make sizing writes it" % SIZED
    sizes = written_as(tmp_path, SIZED, ("resistors", "RB", "l"), text)
    netlist = run_netlist(sizes, tmp_path, [AMPLIFIER, *PAIRS, *MIRRORS, *CAPACITOR_ARRAYS, *RESISTORS])
    for result in (run_generator(sizes, tmp_path, ["rb"]), netlist):
        print(result.stderr.strip())
        assert result.returncode == 1
        assert result.stderr.startswith("error: ") and message in result.stderr
        assert "Traceback" not in result.stdout + result.stderr
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.spice"))


# Largest sizes

BOUNDS = [
    ("units_256", "units_257", sizing.load, ("devices", "M2", "units"), sizing.MAX_DEVICE_UNITS,
     "the 'units' of device M2 is 257, over the bound of 256 units"),
    ("cmim_units_256", "cmim_units_257", capacitors, ("capacitors", "CM2", "units"), sizing.MAX_CAPACITOR_UNITS,
     "the 'units' of capacitor CM2 is 257, over the bound of 256 units"),
    ("resistors_longest", "resistors_segments_257", resistors, ("resistors", "RB", "segments"),
     sizing.MAX_SEGMENTS, "the 'segments' of resistor RB is 257, over the bound of 256 segments"),
    ("resistors_longest", "resistors_too_long", resistors, ("resistors", "RB", "l"), sizing.MAX_SEGMENT_LENGTH_UM,
     "the 'l' of resistor RB is 1000.01, over the bound of 1000 um"),
]


@pytest.mark.parametrize("at, past, loader, keys, bound, message", BOUNDS)
def test_size_at_the_bound_is_read(at, past, loader, keys, bound, message):
    path = CASES / (at + ".json")
    entry = json.loads(path.read_text())
    for key in keys:
        entry = entry[key]
    print("%s holds %s = %r at the bound of %r" % (path.name, "/".join(keys), entry, bound))
    assert entry == bound
    loader(path)


@pytest.mark.parametrize("at, past, loader, keys, bound, message", BOUNDS)
def test_size_past_the_bound_is_refused(at, past, loader, keys, bound, message):
    path = CASES / (past + ".json")
    print("%s must be refused with: %s" % (path.name, message))
    with pytest.raises(SizeError, match=re.escape("%s: %s" % (path, message))):
        loader(path)
