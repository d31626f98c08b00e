# Wire R and C checks
import math
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from moopa import wire_rc
from moopa.layout import run as klayout_run
from moopa.pdk import Kit
from moopa.wire_rc import WireError

TABLES = CASES / "itf"
EPSILON_0 = 8.8541878e-3
MAGIC_TECH = "libs.tech/magic/ihp-sg13g2-extract.tech"

# A factor of 2 either way is 50 % or 100 % off
MAGIC_AGREEMENT = 0.25


@pytest.fixture(scope="module")
def layers():
    return wire_rc.stack()


def run_command(*arguments):
    command = [sys.executable, "-m", "moopa.wire_rc", *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print("%s: exit %d\n%s%s" % (" ".join(command[1:]), result.returncode, result.stdout, result.stderr))
    return result


def magic_coefficient(keyword):
    """A Metal2 coefficient over the substrate in the typical variant of the kit's Magic extraction, in aF."""
    path = Kit().root / MAGIC_TECH
    assert path.is_file(), "%s is missing" % path

    # Keep the lines of the typical variant, the one named ()
    found = []
    variant = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            variant = " ".join(words[1:])
        elif variant == "()" and words[:3] == [keyword, "allm2", "metal2"]:
            found.append(words)
    assert len(found) == 1 and len(found[0]) == 4, "%s: %s allm2 metal2 is not one line of one value" % (path, keyword)
    return float(found[0][3])


# Stack
def test_heights_follow_the_dielectrics_below(layers):
    heights = {name: layers.height(name) for name in ("Metal1", "Metal2", "Metal3")}
    print(heights)
    assert heights == pytest.approx({"Metal1": 1.48, "Metal2": 2.40, "Metal3": 3.43}, rel=1e-12)
    assert heights["Metal2"] - heights["Metal1"] - 0.42 == pytest.approx(0.50, rel=1e-12)
    assert heights["Metal3"] - heights["Metal2"] - 0.49 == pytest.approx(0.54, rel=1e-12)
    assert [layer.name for layer in layers.dielectrics].count("oxTopMetal2") == 2
    assert layers.minimum_width("Metal2") == 0.2


def test_small_table_reads():
    small = wire_rc.read_stack(TABLES / "small.itf")
    assert list(small.conductors) == ["Metal2", "Metal1"]
    assert small.height("Metal1") == pytest.approx(0.4, rel=1e-12)
    assert small.height("Metal2") == pytest.approx(1.32, rel=1e-12)
    assert small.via_between("Metal1", "Metal2") == ("Via1", 9)


# Wires
def test_metal2_wire_matches_the_hand_calculation(layers):
    # Dielectrics below Metal2, ox1 down to Trench, as thickness in um and ER
    below = [(0.92, 4.1), (0.64, 4.1), (0.04, 6.5), (0.4, 3.95), (0.4, 8.85)]
    height = sum(thickness for thickness, er in below)
    eps_eff = height / sum(thickness / er for thickness, er in below)
    c_ff = EPSILON_0 * eps_eff * 100 * (0.2 / height + 2.80 * (0.49 / height) ** 0.222)
    r_ohm = 0.088 * 100 / 0.2

    wire = layers.wire("Metal2", 100, 0.2)
    print("hand %.6g ohm %.6g fF, model %s" % (r_ohm, c_ff, wire))
    assert wire.r_ohm == pytest.approx(r_ohm, rel=1e-9)
    assert wire.c_ff == pytest.approx(c_ff, rel=1e-6)
    assert wire.c_ff == wire.plate_ff + wire.fringe_ff


def test_metal2_wire_agrees_with_magic(layers):
    length, width = 100, 0.2
    magic_ff = (magic_coefficient("defaultareacap") * length * width
                + magic_coefficient("defaultperimeter") * 2 * (length + width)) / 1000
    wire = layers.wire("Metal2", length, width)
    print("Magic %.6g fF, model %.6g fF" % (magic_ff, wire.c_ff))
    assert wire.c_ff == pytest.approx(magic_ff, rel=MAGIC_AGREEMENT)


def test_wide_plate_is_mostly_plate(layers):
    wire = layers.wire("Metal2", 50, 50)
    conductor = layers.conductors["Metal2"]
    plate_ff = EPSILON_0 * conductor.eps_eff * 50 * 50 / conductor.height_um
    print("%s, parallel plate %.6g fF" % (wire, plate_ff))
    assert wire.plate_ff > 0.9 * wire.c_ff
    assert wire.c_ff == pytest.approx(plate_ff, rel=0.1)


def test_metal3_lies_higher_with_less_capacitance_than_metal2(layers):
    lower, upper = layers.wire("Metal2", 50, 50), layers.wire("Metal3", 50, 50)
    print(lower, upper)
    assert layers.height("Metal3") > layers.height("Metal2")
    assert upper.c_ff < lower.c_ff
    assert upper.plate_ff < lower.plate_ff


# Vias
def test_via2_joins_metal2_to_metal3_in_either_order(layers):
    assert layers.via("Via2") == 9
    assert layers.via_between("Metal2", "Metal3") == ("Via2", 9)
    assert layers.via_between("Metal3", "Metal2") == ("Via2", 9)


@pytest.mark.parametrize("call, message", [
    (lambda layers: layers.via("Via9"), "via Via9 is not in .* \\(known: TopVia2, TopVia1, Via4"),
    (lambda layers: layers.via_between("Metal1", "Metal3"), "no via of .* joins Metal1 to Metal3"),
    (lambda layers: layers.via_between("Metal3", "Metal1"), "no via of .* joins Metal3 to Metal1"),
    (lambda layers: layers.via_between("Metal2", "Metal2"), "no via of .* joins Metal2 to Metal2"),
    (lambda layers: layers.via_between("Metal2", "Metal9"), "layer Metal9 is not a conductor"),
])
def test_unknown_via_fails(layers, call, message):
    with pytest.raises(WireError, match=message):
        call(layers)


# Refused wires
@pytest.mark.parametrize("layer, length, width, message", [
    ("Metal9", 100, 0.2, "layer Metal9 is not a conductor of .* \\(known: TopMetal2, TopMetal1, Metal5"),
    ("Activ", 100, 0.2, "layer Activ is a diffusion in the substrate"),
    ("Metal2", -100, 0.2, "length -100 um on Metal2 is under the layer's minimum width of 0.2 um"),
    ("Metal2", 0.195, 0.2, "length 0.195 um on Metal2 is under the layer's minimum width of 0.2 um"),
    ("Metal2", 100, 0.195, "width 0.195 um on Metal2 is under the layer's minimum width of 0.2 um"),
    ("Metal2", 100, 0, "width 0 um on Metal2 is under"),
    ("Metal2", math.nan, 0.2, "length nan is not a finite number"),
    ("Metal2", 100, math.inf, "width inf is not a finite number"),
    ("Metal2", "1OO", 0.2, "length '1OO' is not a number"),
    ("Metal2", "100", 0.2, "length '100' is not a number"),
    ("Metal2", 100, "0.2", "width '0.2' is not a number"),
    ("Metal2", True, 0.2, "length True is not a number"),
    ("Metal2", 100, True, "width True is not a number"),
    ("Metal2", None, 0.2, "length None is not a number"),
    ("Metal2", 1e308, 1e308, "which are not both finite"),
])
def test_refused_wire_fails(layers, layer, length, width, message):
    print("%s %r by %r must fail with: %s" % (layer, length, width, message))
    with pytest.raises(WireError, match=message):
        layers.wire(layer, length, width)


def test_wire_at_the_minimum_width_passes(layers):
    wire = layers.wire("Metal2", 0.2, 0.2)
    print(wire)
    assert wire.r_ohm == pytest.approx(0.088, rel=1e-12)


# Refused tables
def test_missing_table_fails(tmp_path):
    with pytest.raises(WireError, match="layer table .*missing.itf is missing"):
        wire_rc.read_stack(tmp_path / "missing.itf")


@pytest.mark.parametrize("path", [TABLES, "/dev/null"])
def test_table_that_is_not_a_file_fails(path):
    with pytest.raises(WireError, match="^layer table %s is not a file$" % re.escape(str(path))):
        wire_rc.read_stack(path)


@pytest.mark.parametrize("case, message", [
    ("not_a_number.itf", "line 4: Metal2 RPSQ '0.O88' is not a number"),
    ("not_finite.itf", "line 7: fox ER '1e999' is not a finite number"),
    ("no_thickness.itf", "line 5: DIELECTRIC ox1 has no THICKNESS"),
    ("no_er.itf", "line 7: DIELECTRIC fox has no ER"),
    ("no_rpsq.itf", "line 4: CONDUCTOR Metal2 has no RPSQ"),
    ("no_wmin.itf", "line 4: CONDUCTOR Metal2 has no WMIN"),
    ("no_rpv.itf", "line 8: VIA Via1 has no RPV"),
    ("zero_thickness.itf", "line 5: DIELECTRIC ox1 has THICKNESS=0, which must be above zero"),
    ("zero_er.itf", "line 7: DIELECTRIC fox has ER=0, which must be above zero"),
    ("negative_rpv.itf", "line 8: VIA Via1 has RPV=-0.001, which must be above zero"),
    ("unknown_kind.itf", "line 7: 'DIELEKTRIC fox .*' is not a DIELECTRIC, CONDUCTOR or VIA line"),
    ("unknown_field.itf", "line 6: CONDUCTOR Metal1 has the field CRT1, which is not one of"),
    ("via_unknown_conductor.itf", "line 8: via Via1 names Metal3, which is not a conductor of the table"),
    ("no_conductor.itf", "holds no conductor"),
    ("conductor_twice.itf", "line 4: conductor Metal2 is listed twice"),
    ("no_dielectric_below.itf", "line 6: conductor Metal1 has no dielectric below it"),
])
def test_garbled_table_fails(case, message):
    print("%s must fail with: %s" % (case, message))
    with pytest.raises(WireError, match=message):
        wire_rc.read_stack(TABLES / case)


# KLayout
def test_model_loads_in_klayout_without_outside_packages(tmp_path):
    result = klayout_run.run(CASES / "wire_rc_in_klayout.py", tmp_path, ["root=%s" % ROOT],
                             capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["c_ff = 8.17589", "loaded = "]


# Command
def test_command_prints_r_and_c():
    result = run_command("Metal2", 100, 0.2)
    lines = result.stdout.splitlines()
    assert result.returncode == 0
    assert lines[0] == "r_ohm = 44"
    assert lines[1].startswith("c_ff = ")
    assert float(lines[1].split(" = ")[1]) == pytest.approx(8.17589, rel=1e-5)


@pytest.mark.parametrize("arguments, message", [
    (("Metal9", 100, 0.2), "error: layer Metal9 is not a conductor"),
    (("Metal2", 100, 0.2, "--itf", TABLES / "not_a_number.itf"), "error: .*not_a_number.itf line 4: Metal2 RPSQ"),
    (("Metal2", 10, 0.2, "--itf", TABLES), "error: layer table %s is not a file$" % re.escape(str(TABLES))),
    (("Metal2", 10, 0.2, "--itf", "/dev/null"), "error: layer table /dev/null is not a file$"),
    (("Metal2", 10, 0.2, "--itf", TABLES / "absent.itf"), "error: layer table .*absent.itf is missing$"),
    (("Metal2", 10, 0.2, "--itf="), "error: layer table is empty$"),
])
def test_command_refusal_exits_1(arguments, message):
    result = run_command(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert re.match(message, result.stderr)
