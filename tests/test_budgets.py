# Budget gate of the sizing
import json
import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, TABLES, edited_copy
from moopa.sizing import budget
from moopa.sizing.budget import Budgets

MET = CASES / "budgets_met.json"
VENV = ROOT / ".venv"


def edited(tmp_path, change):
    """A copy of the met budget rows with change applied to the parsed table."""
    return edited_copy(MET, tmp_path, change)


def gate(path, capsys):
    status = budget.main([str(path)])
    output = capsys.readouterr()
    print(output.out + output.err)
    return status, output.out, output.err


def test_met_rows_pass(capsys):
    status, out, err = gate(MET, capsys)
    assert status == 0
    assert out.splitlines()[-1] == "all 4 budgets met"
    assert "MISSED" not in out + err


@pytest.mark.parametrize("row, value, named", [
    (0, 59.999, "phase margin at tt is 59.999 against at least 60 deg"),
    (2, 155.001e-6, "quiescent current at tt is 0.000155001 against at most 0.000155 A"),
    (3, None, "gm7 + gm9 over gm1 at tt is not computed against at least 2 "),
])
def test_row_past_its_limit_fails(tmp_path, capsys, row, value, named):
    def change(data):
        data["budgets"][row]["value"] = value
    status, out, err = gate(edited(tmp_path, change), capsys)
    assert status == 1
    assert err.splitlines() == ["MISSED: " + named]
    assert out.splitlines()[-1].startswith("1 of 4 budgets missed")


def test_every_missed_row_is_named(tmp_path, capsys):
    def change(data):
        data["budgets"][1]["value"] = 56.69
        data["budgets"][2]["value"] = 250e-6
    status, out, err = gate(edited(tmp_path, change), capsys)
    assert status == 1
    assert [line.split(" is ")[0] for line in err.splitlines()] == [
        "MISSED: phase margin at ff_cold", "MISSED: quiescent current at tt"]
    assert out.splitlines()[-1] == "2 of 4 budgets missed: phase margin at ff_cold, quiescent current at tt"


def _drop_budgets(data):
    del data["budgets"]


def _empty_budgets(data):
    data["budgets"] = []


def _drop_limit(data):
    del data["budgets"][1]["limit"]


def _bad_sense(data):
    data["budgets"][1]["sense"] = "least"


def _text_value(data):
    data["budgets"][1]["value"] = "61.9"


def _null_limit(data):
    data["budgets"][1]["limit"] = None


def _no_point(data):
    data["budgets"][1]["point"] = ""


@pytest.mark.parametrize("change, says", [
    (_drop_budgets, "holds no budget rows"),
    (_empty_budgets, "holds no budget rows"),
    (_drop_limit, "budget row 2 is not a row of"),
    (_bad_sense, "budget row 2 (phase margin at ff_cold) has sense 'least'"),
    (_text_value, "budget row 2 (phase margin at ff_cold) has a value '61.9'"),
    (_null_limit, "budget row 2 (phase margin at ff_cold) has no finite limit"),
    (_no_point, "budget row 2 has no name or point"),
])
def test_garbled_rows_fail(tmp_path, capsys, change, says):
    status, out, err = gate(edited(tmp_path, change), capsys)
    assert status == 2
    assert err.startswith("error: ") and says in err


@pytest.mark.parametrize("text", ["NaN", "Infinity", "1e999"])
def test_value_that_is_not_finite_fails(tmp_path, capsys, text):
    path = tmp_path / "sizes.json"
    path.write_text(MET.read_text().replace('"value": 61.9', '"value": ' + text))
    status, out, err = gate(path, capsys)
    assert status == 2
    assert "the 'value' of budgets row 2 is %s, which must be a finite number" % text in err


def test_budget_given_twice_fails(capsys):
    path = CASES / "budgets_duplicate_row.json"
    status, out, err = gate(path, capsys)
    assert status == 2
    assert err == "error: %s: budget rows 1 and 4 are both phase margin at tt\n" % path
    assert "budgets met" not in out


def test_budget_at_two_points_passes(capsys):
    status, out, err = gate(MET, capsys)
    assert status == 0
    assert [line.split()[:3] for line in out.splitlines()[2:4]] == [["phase", "margin", "tt"],
                                                                  ["phase", "margin", "ff_cold"]]


def test_value_that_is_not_finite_is_named_by_its_row_from_1(tmp_path, capsys):
    path = tmp_path / "sizes.json"
    path.write_text(MET.read_text().replace('"value": 61.9', '"value": NaN'))
    status, out, err = gate(path, capsys)
    assert status == 2
    assert re.search(r"\bbudgets?( row)? 2\b", err), "row 2 of the file is not named as row 2"


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    for path, says in ((tmp_path / "absent.json", "is missing"),
                       (CASES / "budgets_garbled.json", "is not valid JSON"),
                       (tmp_path, "is not a file"),
                       ("/dev/null", "is not a file")):
        status, out, err = gate(path, capsys)
        assert status == 2
        assert err.startswith("error: sizes file %s" % path) and says in err


def test_rows_survive_the_sizes_file():
    rows = Budgets()
    rows.at_least("phase margin", "tt", 61.2, 60, "deg")
    rows.at_least("gain margin", "tt", math.inf, 6, "dB")
    rows.at_most("quiescent current", "tt", 156e-6, 155e-6, "A")
    records = json.loads(json.dumps(rows.records(), allow_nan=False))
    print(records)
    again = Budgets.from_records(records, "the sizes file")
    assert [row.met for row in again.rows] == [row.met for row in rows.rows] == [True, False, False]
    assert again.rows[0] == rows.rows[0]
    assert math.isnan(again.rows[1].value)


# A fourfold unity-gain target cuts the Miller capacitors to a quarter, as the fault miller_quarter will
def test_weakened_sizing_is_written_and_the_gate_fails(tmp_path):
    assert (VENV / ".installed").is_file(), "the virtual environment is missing; make setup makes it"
    assert any(TABLES.glob("*.csv")), "%s holds no tables; make sizing sweeps them" % TABLES

    # Copy the project with its tables and plant the case
    copy = tmp_path / "project"
    copy.mkdir()
    for name in ("moopa", "signoff", "Makefile", "pyproject.toml"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    shutil.copytree(TABLES, copy / "build" / "gmid")
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(CASES / "miller_fourfold.patch")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    print("planted the fourfold Miller target in a copy of the project")

    # Size the copy
    env = dict(os.environ, MAKEFLAGS="")
    make = ["make", "--no-print-directory", "-C", str(copy), "VENV=%s" % VENV]
    sizing = subprocess.run(make + ["sizing"], capture_output=True, text=True, env=env)
    print("\n".join(sizing.stdout.splitlines()[-3:]))
    assert sizing.returncode == 0, sizing.stdout + sizing.stderr
    sizes = json.loads((copy / "build" / "sizing" / "amp_classab.json").read_text())
    units = {name: sizes["capacitors"][name]["units"] for name in ("CM1", "CM2")}
    print("make sizing exited 0 with %s" % units)
    assert units == {"CM1": 2, "CM2": 2}

    # Judge the budgets without sizing again
    written = (copy / "build" / "sizing" / "amp_classab.json").stat().st_mtime_ns
    gate = subprocess.run(make + ["budgets"], capture_output=True, text=True, env=env)
    print(gate.stdout.splitlines()[-1])
    print(gate.stderr)
    assert gate.returncode != 0
    assert (copy / "build" / "sizing" / "amp_classab.json").stat().st_mtime_ns == written
    missed = [line for line in gate.stderr.splitlines() if line.startswith("MISSED: ")]
    assert any(line.startswith("MISSED: phase margin at ") for line in missed)
    command = subprocess.run([str(VENV / "bin" / "python"), "-m", "moopa.sizing.budget",
                              str(copy / "build" / "sizing" / "amp_classab.json")],
                             capture_output=True, text=True, cwd=copy)
    assert command.returncode == 1
