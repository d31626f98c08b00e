# Netlist match checks
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from moopa import match

FOLDER = CASES / "match"
REFERENCE = FOLDER / "reference.spice"
SCHEMATIC = FOLDER / "schematic.spice"
PARAMS = FOLDER / "fold.param.spice"
SUMMARY = re.compile(r"match: (?:the subcircuit header differs, and )?\d+ of \d+ devices differ(?:: (.*))?")


def edited(source, folder, replacements):
    """A copy of a case file in folder with each old text replaced, each of which must occur exactly once."""
    text = source.read_text()
    for old, new in replacements.items():
        assert text.count(old) == 1, "%s holds %r %d times" % (source.name, old, text.count(old))
        text = text.replace(old, new)
    path = folder / source.name
    path.write_text(text)
    return path


def run(capsys, reference=REFERENCE, schematic=SCHEMATIC, params=PARAMS):
    """Exit status, output and error text of one check."""
    argv = [str(reference), str(schematic)] + (["--params", str(params)] if params else [])
    status = match.main(argv)
    out, err = capsys.readouterr()
    print("python -m moopa.match %s" % " ".join(argv))
    print(out + err)
    return status, out, err


def differing(out):
    """Devices named in the last line of a failed check."""
    last = out.splitlines()[-1]
    found = SUMMARY.fullmatch(last)
    assert found, "the last line is not a summary of differences: %s" % last
    return found.group(1).split(", ") if found.group(1) else []


# Agreement
def test_equal_netlists_agree(capsys):
    status, out, err = run(capsys)
    assert status == 0
    assert out.splitlines()[-1] == "match: all 11 devices agree"
    assert not err


def test_progress_for_each_netlist(capsys):
    out = run(capsys)[1]
    lines = out.splitlines()
    for role, path, instances in (("reference", REFERENCE, 19), ("schematic", SCHEMATIC, 11)):
        assert "reading %s netlist %s" % (role, path) in lines
        assert "%s: %d instances, 11 devices, subcircuit fold" % (path, instances) in lines
    assert lines.index("reading reference netlist %s" % REFERENCE) < lines.index(
        "reading schematic netlist %s" % SCHEMATIC)


def test_entry_point():
    command = [sys.executable, "-m", "moopa.match", str(REFERENCE), str(SCHEMATIC), "--params", str(PARAMS)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "match: all 11 devices agree"


# Device differences
ONE_DIFFERENCE = {
    "changed width": ("params", {"w_M5=13.66u": "w_M5=12u"}, "M5",
                      "M5: w is 13.66u in the reference and 12u in the schematic"),
    "segment on the wrong net": ("schematic", {"XRB_2 rb1 vss vss": "XRB_2 sb vss vss"}, "RB_2",
                                 "RB_2: terminal 1 is rb1 in the reference and sb in the schematic"),
}


@pytest.mark.parametrize("case", list(ONE_DIFFERENCE))
def test_one_difference_names_the_device(capsys, tmp_path, case):
    role, replacements, device, message = ONE_DIFFERENCE[case]
    path = edited({"params": PARAMS, "schematic": SCHEMATIC}[role], tmp_path, replacements)
    status, out, _ = run(capsys, **{role: path})
    assert status == 1
    assert differing(out) == [device]
    assert message in out.splitlines()


def test_swapped_gates_name_exactly_the_pair(capsys, tmp_path):
    schematic = edited(SCHEMATIC, tmp_path, {"XM1 f1 inn tail": "XM1 f1 inp tail",
                                             "XM2 f2 inp tail": "XM2 f2 inn tail"})
    status, out, _ = run(capsys, schematic=schematic)
    assert status == 1
    assert differing(out) == ["M1", "M2"]
    lines = out.splitlines()
    assert "M1: terminal g is inn in the reference and inp in the schematic" in lines
    assert "M2: terminal g is inp in the reference and inn in the schematic" in lines


@pytest.mark.parametrize("swapped", [False, True])
def test_device_left_out(capsys, tmp_path, swapped):
    line = "XMO out f1 vss vss sg13_lv_nmos w={w_MO} l={l_MO} ng={ng_MO} m={m_MO}\n"
    schematic = edited(SCHEMATIC, tmp_path, {line: ""})
    reference, schematic = (schematic, REFERENCE) if swapped else (REFERENCE, schematic)
    status, out, _ = run(capsys, reference, schematic)
    assert status == 1
    assert differing(out) == ["MO"]
    assert "MO: missing from the %s" % ("reference" if swapped else "schematic") in out.splitlines()


def test_one_unit_fewer_in_the_schematic(capsys, tmp_path):
    params = edited(PARAMS, tmp_path, {"m_M1=3": "m_M1=2"})
    status, out, _ = run(capsys, params=params)
    assert status == 1
    assert differing(out) == ["M1"]
    assert "M1: 3 units in the reference and 2 in the schematic" in out.splitlines()


def test_one_unit_fewer_in_the_reference(capsys, tmp_path):
    reference = edited(REFERENCE, tmp_path, {"XM3_2 tail vbn vss vss sg13_lv_nmos w=9.38u l=2u ng=2\n": ""})
    status, out, _ = run(capsys, reference=reference)
    assert status == 1
    assert differing(out) == ["M3"]
    assert "M3: 1 unit in the reference and 2 in the schematic" in out.splitlines()


def test_units_that_disagree(capsys, tmp_path):
    reference = edited(REFERENCE, tmp_path, {"XM2_2 f2 inp tail vss sg13_lv_nmos w=9.16u":
                                             "XM2_2 f2 inp tail vss sg13_lv_nmos w=9u"})
    status, out, _ = run(capsys, reference=reference)
    assert status == 1
    assert differing(out) == ["M2"]
    assert "M2: in the reference XM2_2 does not agree with XM2_1: w is 9u, not 9.16u" in out.splitlines()


@pytest.mark.parametrize("width, status", [("9.17u", 1), ("9.15u", 1), ("9160n", 0), ("9.16E-6", 0)])
def test_width_one_grid_step_off(capsys, tmp_path, width, status):
    params = edited(PARAMS, tmp_path, {"w_M1=9.16u": "w_M1=%s" % width})
    result, out, _ = run(capsys, params=params)
    assert result == status
    if status:
        assert differing(out) == ["M1"]


@pytest.mark.parametrize("value", ["{W_m5}", "'w_M5'", "{ w_M5 }", "13.66u"])
def test_value_spellings_agree(capsys, tmp_path, value):
    schematic = edited(SCHEMATIC, tmp_path, {"w={w_M5}": "w=%s" % value})
    assert run(capsys, schematic=schematic)[0] == 0


def test_netlist_parameter_counts(capsys, tmp_path):
    params = edited(PARAMS, tmp_path, {"w_M5=13.66u ": ""})
    schematic = edited(SCHEMATIC, tmp_path, {".ends\n": ".param w_M5=13660n\n.ends\n"})
    assert run(capsys, schematic=schematic, params=params)[0] == 0


def test_conflicting_parameter_is_an_error(capsys, tmp_path):
    schematic = edited(SCHEMATIC, tmp_path, {".ends\n": ".param w_M5=12u\n.ends\n"})
    status, _, err = run(capsys, schematic=schematic)
    assert status == 2
    assert "parameter w_M5=12u was defined as 13.66u before" in err


# Resistor segments
def test_one_resistor_for_two_segments_names_each(capsys, tmp_path):
    schematic = edited(SCHEMATIC, tmp_path, {"XRB_1 sb rb1 vss": "XRB sb vss vss",
                                             "XRB_2 rb1 vss vss rppd w={w_RB} l={l_RB} m=1 b=0\n": ""})
    status, out, _ = run(capsys, schematic=schematic)
    assert status == 1
    assert differing(out) == ["RB_1", "RB_2", "RB"]
    assert "RB_1: missing from the schematic" in out.splitlines()


def test_compare_lists_each_difference():
    params = match.read_params(PARAMS)
    reference = match.read_netlist(REFERENCE, params)
    schematic = match.read_netlist(SCHEMATIC, params)
    del schematic.devices["m3"]
    schematic.devices["mo"].values["w"] = 5e-6
    differences = match.compare(reference, schematic)
    print(differences)
    assert differences == [match.Difference("M3", "missing from the schematic"),
                           match.Difference("MO", "w is 5.16u in the reference and 5u in the schematic")]


# Nets
@pytest.mark.parametrize("swapped", [False, True])
def test_renamed_internal_net_passes(capsys, tmp_path, swapped):
    schematic = edited(SCHEMATIC, tmp_path, {"XM1 f1 inn": "XM1 net3 inn", "XM4 f1 vbp": "XM4 net3 vbp",
                                             "XMO out f1 vss": "XMO out net3 vss"})
    reference, schematic = (schematic, REFERENCE) if swapped else (REFERENCE, schematic)
    status, out, _ = run(capsys, reference, schematic)
    assert status == 0
    assert "renamed nets matched by connection: %s" % ("net3 to f1" if swapped else "f1 to net3") in out


@pytest.mark.parametrize("swapped", [False, True])
def test_renamed_net_between_segments_passes(capsys, tmp_path, swapped):
    schematic = edited(SCHEMATIC, tmp_path, {"XRB_1 sb rb1": "XRB_1 sb net7", "XRB_2 rb1 vss": "XRB_2 net7 vss"})
    reference, schematic = (schematic, REFERENCE) if swapped else (REFERENCE, schematic)
    status, out, _ = run(capsys, reference, schematic)
    assert status == 0
    assert "renamed nets matched by connection: %s" % ("net7 to rb1" if swapped else "rb1 to net7") in out


def test_mapping_tie_is_the_same_in_both_orders(capsys):
    joined, split = FOLDER / "tie_joined.spice", FOLDER / "tie_split.spice"
    status, out, _ = run(capsys, joined, split, None)
    first = differing(out)
    assert status == 1
    status, out, _ = run(capsys, split, joined, None)
    assert status == 1
    assert differing(out) == first == ["M2"]


def test_missing_port_fails(capsys, tmp_path):
    schematic = edited(SCHEMATIC, tmp_path, {".subckt fold vdd vss inp inn out": ".subckt fold vdd vss inp inn"})
    status, out, _ = run(capsys, schematic=schematic)
    assert status == 1
    assert "subcircuit fold: port out is missing from the schematic" in out.splitlines()
    assert out.splitlines()[-1] == "match: the subcircuit header differs, and 0 of 11 devices differ"


# Inputs the check can't read
BROKEN = {
    "garbled line": (SCHEMATIC, {"XMO out f1": "MO out f1"}, "MO out f1",
                     "the check reads only comments, .subckt, .ends, .end, .param and X instances"),
    "unknown parameter": (SCHEMATIC, {"w={w_M2}": "w={w_M9}"}, "XM2 ", "names the unknown parameter w_M9"),
    "expression": (SCHEMATIC, {"w={w_M2}": "w={w_M2*2}"}, "XM2 ", "is an expression"),
    "not a number": (REFERENCE, {"w=5.16u": "w=5.16x"}, "XMO ", "5.16x is not a number"),
    "unknown model": (REFERENCE, {"XM3_2 tail vbn vss vss sg13_lv_nmos": "XM3_2 tail vbn vss vss nokit_nmos"},
                      "XM3_2 ", "uses the model nokit_nmos, which the check can't judge"),
    "wrong terminal count": (SCHEMATIC, {"XM3 tail vbn vss vss": "XM3 tail vbn vss"}, "XM3 ",
                             "XM3 has 3 terminals, but sg13_lv_nmos has 4 (d g s b)"),
    "instance outside": (REFERENCE, {".ends fold\n": ".ends fold\nXMX out vss vss vss sg13_lv_nmos w=1u l=1u\n"},
                         "XMX ", "instance XMX is outside the subcircuit"),
    "second subcircuit": (REFERENCE, {".ends fold\n": ".ends fold\n.subckt other a\n.ends other\n"},
                          ".subckt other", "a second .subckt"),
    "garbled params": (PARAMS, {".param w_M4": "param w_M4"}, "param w_M4",
                       "only .param lines and comments may be in a params file"),
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_input_is_an_error(capsys, tmp_path, case):
    source, replacements, marker, message = BROKEN[case]
    path = edited(source, tmp_path, replacements)
    number = next(index for index, line in enumerate(path.read_text().splitlines(), 1) if line.startswith(marker))
    files = {"reference": REFERENCE, "schematic": SCHEMATIC, "params": PARAMS}
    files[{REFERENCE: "reference", SCHEMATIC: "schematic", PARAMS: "params"}[source]] = path
    status, out, err = run(capsys, **files)
    assert status == 2
    assert err.startswith("error: ")
    assert "%s line %d: " % (path, number) in err
    assert message in err
    assert "match:" not in out


@pytest.mark.parametrize("role", ["reference", "schematic", "params"])
@pytest.mark.parametrize("state", ["empty", "missing"])
def test_empty_or_missing_file_is_an_error(capsys, tmp_path, role, state):
    path = tmp_path / ("%s.spice" % role)
    if state == "empty":
        path.write_text("")
    status, out, err = run(capsys, **{role: path})
    assert status == 2
    assert err.startswith("error: ")
    assert "%s is %s" % (path, state) in err
    assert "match:" not in out


def test_netlist_without_subcircuit_is_an_error(capsys, tmp_path):
    path = tmp_path / "comments.spice"
    path.write_text("* only a comment\n")
    status, _, err = run(capsys, schematic=path)
    assert status == 2
    assert err.strip() == "error: netlist %s has no .subckt" % path
