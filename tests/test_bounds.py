# Largest sizes, numbers that aren't finite and lengths off the grid
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from moopa import generate
from moopa import sizes as sizing
from moopa.sizes import Capacitor, Device, SizeError

DEVICE = {"type": "nmos", "w_unit": 10.0, "l": 1.0, "units": 4, "fingers": 2}
PASSIVES = {"capacitors": {"w": 8.0, "l": 8.0, "units": 4}, "resistors": {"w": 2.0, "l": 20.0, "segments": 4}}
NOUNS = {"capacitors": "capacitor", "resistors": "resistor"}


def device(**changes):
    return sizing.device("sizes.json", "M1", {**DEVICE, **changes})


def passive(section, **changes):
    return sizing.passive("sizes.json", section, "X1", {**PASSIVES[section], **changes})


# Each bound, at it and one step past it

DEVICE_BOUNDS = [
    ("w_unit", {"w_unit": 1000.0, "fingers": 100}, {"w_unit": 1000.005, "fingers": 100},
     "the 'w_unit' of device M1 is 1000.005, over the bound of 1000 um"),
    ("l", {"l": 10.0}, {"l": 10.005}, "the 'l' of device M1 is 10.005, over the bound of 10 um"),
    ("units", {"units": 256}, {"units": 257}, "the 'units' of device M1 is 257, over the bound of 256 units"),
    ("fingers", {"w_unit": 100.0, "fingers": 100}, {"w_unit": 101.0, "fingers": 101},
     "the 'fingers' of device M1 is 101, over the bound of 100 fingers"),
    ("gate width", {"w_unit": 20.0, "fingers": 2}, {"w_unit": 20.01, "fingers": 2},
     "the gates of device M1 are 10.005 um wide ('w_unit' 20.01 over 2 'fingers'), over the bound of 10 um a gate"),
]


@pytest.mark.parametrize("field, at, past, message", DEVICE_BOUNDS)
def test_device_at_the_bound_is_taken_and_one_step_past_is_refused(field, at, past, message):
    print("%s at %s must be taken, at %s refused with: %s" % (field, at, past, message))
    device(**at)
    with pytest.raises(SizeError, match=re.escape("sizes.json: " + message)):
        device(**past)


PASSIVE_BOUNDS = [
    ("capacitors", "w", 25.0, 25.005, "um"),
    ("capacitors", "l", 25.0, 25.005, "um"),
    ("capacitors", "units", 256, 257, "units"),
    ("resistors", "w", 1000.0, 1000.005, "um"),
    ("resistors", "l", 1000.0, 1000.005, "um"),
    ("resistors", "segments", 256, 257, "segments"),
]


@pytest.mark.parametrize("section, field, at, past, unit", PASSIVE_BOUNDS)
def test_passive_at_the_bound_is_taken_and_one_step_past_is_refused(section, field, at, past, unit):
    message = "sizes.json: the '%s' of %s X1 is %r, over the bound of %g %s" % (
        field, NOUNS[section], past, at, unit)
    print("%s %s of %r must be taken, of %r refused with: %s" % (section, field, at, past, message))
    passive(section, **{field: at})
    with pytest.raises(SizeError, match=re.escape(message)):
        passive(section, **{field: past})


def test_ring_width_at_the_bound_is_taken_and_one_step_past_is_refused():
    assert sizing.check_ring_width("cell_r", sizing.MAX_RING_WIDTH_UM) == 10
    with pytest.raises(SizeError, match=re.escape("cell_r: the ring width is 10.01 um, over the bound of 10 um")):
        sizing.check_ring_width("cell_r", 10.01)


@pytest.mark.parametrize("width, height", [(1200.0, 1200.0), (1200.0, 5.0), (5.0, 1200.0)])
def test_extent_at_the_bound_is_taken(width, height):
    sizing.check_extent(["MA", "MB"], width, height)


@pytest.mark.parametrize("width, height", [(1200.005, 5.0), (5.0, 1200.005)])
def test_extent_one_step_past_the_bound_is_refused_in_either_direction(width, height):
    with pytest.raises(SizeError, match=re.escape("MA and MB: the units and dummies would span %.2f x %.2f um, "
                                                  "over the bound of 1200 um" % (width, height))):
        sizing.check_extent(["MA", "MB"], width, height)


@pytest.mark.parametrize("kind, make", [
    ("pair", lambda: generate.pair("wide_pair", type="nmos", w=10, l=1, units=256, fingers=2, style="abba")),
    ("caps", lambda: generate.caps("wide_caps", w=7, l=7, units=254)),
    ("resistors", lambda: generate.resistors("wide_resistors", w=500, l=7, segments=(1,))),
])
def test_cell_past_the_extent_is_refused_before_its_units_are_placed(kind, make):
    with pytest.raises(SizeError, match="the units and dummies would span .* over the bound of 1200 um") as error:
        make()
    print("%s: %s" % (kind, error.value))


# Numbers that no cell takes, through the Python API

API = {
    "pair": lambda **changes: generate.pair("api_pair", **{"type": "nmos", "w": 1.0, "l": 0.5, "units": 2,
                                                           **changes}),
    "mirror": lambda **changes: generate.mirror("api_mirror", **{"type": "pmos", "w": 1.0, "l": 0.5,
                                                                 "units": (1, 2), **changes}),
    "caps": lambda **changes: generate.caps("api_caps", **{"w": 7.0, "l": 7.0, "units": 2, **changes}),
    "resistors": lambda **changes: generate.resistors("api_resistors", **{"w": 1.0, "l": 10.0, "segments": (2,),
                                                                          **changes}),
}
OWNERS = {"pair": "device MA", "mirror": "device MA", "caps": "capacitor CA", "resistors": "resistor RA"}
LENGTHS = [(kind, argument) for kind in API for argument in ("w", "l")]


def field_of(kind, argument):
    return "w_unit" if argument == "w" and kind in ("pair", "mirror") else argument


@pytest.mark.parametrize("kind, argument", LENGTHS)
@pytest.mark.parametrize("value, words", [
    (math.nan, "is nan, which must be a finite number"),
    (math.inf, "is inf, which must be a finite number"),
    (1e308, "is 1e+308, over the bound of"),
    (10 ** 400, "is a whole number past the float range, which must be a finite number"),
])
def test_length_that_no_cell_takes_is_refused_with_the_field(kind, argument, value, words):
    expected = "the '%s' of %s %s" % (field_of(kind, argument), OWNERS[kind], words)
    with pytest.raises(SizeError) as error:
        API[kind](**{argument: value})
    print("%s %s: %s" % (kind, argument, error.value))
    assert expected in str(error.value)


@pytest.mark.parametrize("kind, argument", LENGTHS)
def test_length_of_the_wrong_type_is_refused_with_the_field(kind, argument):
    with pytest.raises(SizeError) as error:
        API[kind](**{argument: True})
    print("%s %s: %s" % (kind, argument, error.value))
    assert OWNERS[kind].split()[1] in str(error.value) and "'%s'" % field_of(kind, argument) in str(error.value)


@pytest.mark.parametrize("kind, argument, value", [
    ("pair", "w", 1.0025), ("pair", "l", 0.5025), ("mirror", "w", 1.0025), ("mirror", "l", 0.5025),
    ("caps", "w", 7.0025), ("caps", "l", 7.0025), ("resistors", "w", 1.0025), ("resistors", "l", 10.0025),
])
def test_length_off_the_5_nm_grid_is_refused_with_the_field(kind, argument, value):
    expected = "the '%s' of %s is %r um, off the 0.005 um grid" % (field_of(kind, argument), OWNERS[kind], value)
    with pytest.raises(SizeError, match=re.escape(expected)):
        API[kind](**{argument: value})


@pytest.mark.parametrize("kind", sorted(API))
@pytest.mark.parametrize("width, words", [
    (math.nan, "the ring width is nan, which must be a finite number"),
    (math.inf, "the ring width is inf, which must be a finite number"),
    (-math.inf, "the ring width is -inf, which must be a finite number"),
    (1e308, "the ring width is 1e+308 um, over the bound of 10 um"),
    (10 ** 400, "the ring width is a whole number past the float range, which must be a finite number"),
    (True, "the ring width True is not a number of um"),
    (0.3604, "ring width 0.3604 um is off the 0.01 um grid"),
    (0.365, "ring width 0.365 um is off the 0.01 um grid"),
])
def test_ring_width_that_no_ring_takes_is_refused_with_the_cell(kind, width, words):
    with pytest.raises(SizeError, match=re.escape("api_%s: %s" % (kind, words))):
        API[kind](ring_width=width)


def test_devices_made_by_hand_are_checked_as_the_sizes_file_would_be():
    good = Device("MB", "nmos", 1.0, 0.5, 2, 1)
    with pytest.raises(SizeError, match="the 'w_unit' of device MA is nan, which must be a finite number"):
        generate.pair_of("hand_pair", Device("MA", "nmos", math.nan, 0.5, 2, 1), good)
    with pytest.raises(SizeError, match="the 'l' of device MA is inf, which must be a finite number"):
        generate.mirror_of("hand_mirror", [Device("MA", "nmos", 1.0, math.inf, 1, 1), good])
    with pytest.raises(SizeError, match="the 'w' of capacitor CB is 1e\\+20, over the bound of 25 um"):
        generate.caps_of("hand_caps", [Capacitor("CA", 7.0, 7.0, 2), Capacitor("CB", 1e20, 7.0, 2)])


@pytest.mark.parametrize("change", [{"w_unit": math.inf}, {"l": math.nan}, {"w_unit": 1e308}])
def test_unit_check_refuses_a_number_that_is_not_finite_or_far_off_the_grid(change):
    with pytest.raises(SizeError, match="M1: (finger width|length) .* is off the 0.01 um grid"):
        sizing.check_unit(Device(**{"name": "M1", **DEVICE, **change}), 0.13)


def test_sizes_file_with_a_unit_width_of_1e308_is_refused():
    path = CASES / "w_unit_1e308.json"
    with pytest.raises(SizeError, match=re.escape("%s: the 'w_unit' of device M1 is 1e+308, over the bound of "
                                                  "1000 um" % path)):
        sizing.load(path)


# Rings at and past the old corner gap

@pytest.mark.parametrize("width", [1.3, 10.0])
@pytest.mark.parametrize("kind", sorted(API))
def test_wide_ring_is_drawn_and_passes_the_check(kind, width):
    cell = API[kind](ring_width=width)
    results = cell.check()
    ring = next(result for result in results if result.check == "ring")
    print("%s in a ring %.2f um wide, %.3f x %.3f um: %s" % (kind, width, *cell.size, ring.text))
    failed = [result.line() for result in results if not result.passed]
    assert not failed, "\n".join(failed)


# Command

COMMANDS = [
    (["pair", "cmd_p", "--type", "nmos", "--w", 1, "--l", 1, "--units", 2, "--ring-width", "1e7"],
     "cmd_p: the ring width is 10000000.0 um, over the bound of 10 um"),
    (["pair", "cmd_p", "--type", "nmos", "--w", "1e308", "--l", 1, "--units", 2],
     "the 'w_unit' of device MA is 1e+308, over the bound of 1000 um"),
    (["pair", "cmd_p", "--type", "nmos", "--w", 1, "--l", "1e20", "--units", 2],
     "the 'l' of device MA is 1e+20, over the bound of 10 um"),
    (["pair", "cmd_p", "--type", "nmos", "--w", "1e6", "--l", 1, "--units", 2],
     "the 'w_unit' of device MA is 1000000.0, over the bound of 1000 um"),
    (["caps", "cmd_c", "--w", "1e20", "--l", 7, "--units", 2],
     "the 'w' of capacitor CA is 1e+20, over the bound of 25 um"),
    (["resistors", "cmd_r", "--w", "1e308", "--l", 7, "--segments", 2],
     "the 'w' of resistor RA is 1e+308, over the bound of 1000 um"),
    (["pair", "cmd_p", "--type", "nmos", "--w", 1, "--l", 1, "--units", 2, "--ring-width", "0.3604"],
     "cmd_p: ring width 0.3604 um is off the 0.01 um grid"),
]


@pytest.mark.parametrize("arguments, message", COMMANDS)
def test_command_refuses_a_size_past_its_bound_and_leaves_nothing(tmp_path, arguments, message):
    temporary = tmp_path / "tmp"
    temporary.mkdir()
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "moopa.generate", *map(str, arguments), "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT, env=dict(os.environ, TMPDIR=str(temporary)))
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and message in result.stderr
    assert "Traceback" not in result.stdout + result.stderr
    assert not out.exists()
    assert sorted(path.name for path in temporary.iterdir()) == []
