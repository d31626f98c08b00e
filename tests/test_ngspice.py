# ngspice runner checks
import shutil

import pytest

from conftest import CASES
from moopa import ngspice
from moopa.ngspice import NgspiceError, Simulator
from moopa.pdk import KIT, Kit

STUDY_MARKER = "study_end_of_results"
GENERATED_MARKER = "generated_end_of_results"
STUDY_NAMES = ["result_iq", "result_offset"]
GENERATED_NAMES = ["pair_pmos_short_i_a", "rppd_1to2_ratio", "cmim_6u5_c_a", "cmim_6u5_c_b", "cmim_6u5_ratio"]


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A stand-in for ngspice that prints the case file given to it and exits with the status given to it."""
    program = tmp_path / "fake" / "ngspice"
    program.parent.mkdir()
    shutil.copyfile(CASES / "ngspice_fake.sh", program)
    program.chmod(0o755)

    def given(case, status=0):
        monkeypatch.setenv("NGSPICE_CASE", str(CASES / case))
        monkeypatch.setenv("NGSPICE_STATUS", str(status))
        print("fake ngspice prints %s and exits with %d" % (case, status))
        return Simulator(str(program), str(CASES / "ngspice_fake.spiceinit"), "nokit")
    return given


# Output reading
def test_good_output_gives_every_value():
    values = ngspice.read_values(CASES / "generated_good.out", GENERATED_NAMES, GENERATED_MARKER)
    print(values)
    assert values["cmim_6u5_c_a"] == pytest.approx(257.66e-15, rel=1e-9)
    assert values["rppd_1to2_ratio"] == pytest.approx(2.0000000163)


@pytest.mark.parametrize("sample, names, marker, message", [
    ("no_such.out", STUDY_NAMES, STUDY_MARKER, "is missing"),
    ("study_empty.out", STUDY_NAMES, STUDY_MARKER, "is empty"),
    ("study_powerup_failed_measure.out", ["result_out", "result_iq"], STUDY_MARKER,
     "Error: measure  settled_out  find\\(AT\\) : out of interval"),
    ("generated_error.out", GENERATED_NAMES, GENERATED_MARKER, "unknown subckt: xres"),
    ("study_op_cut.out", STUDY_NAMES, STUDY_MARKER, "ends before the end of its results"),
    ("generated_cut.out", GENERATED_NAMES, GENERATED_MARKER, "ends before the end of its results"),
    ("generated_good.out", GENERATED_NAMES, STUDY_MARKER, "ends before the end of its results"),
    ("study_op_missing.out", STUDY_NAMES, STUDY_MARKER, "has no value of result_iq"),
    ("generated_missing.out", GENERATED_NAMES, GENERATED_MARKER, "has no value of cmim_6u5_c_b"),
    ("generated_twice.out", GENERATED_NAMES, GENERATED_MARKER, "holds cmim_6u5_c_a 2 times"),
    ("study_op_garbled.out", STUDY_NAMES, STUDY_MARKER, "result_offset is '2.52O904e-04', not a number"),
    ("generated_garbled.out", GENERATED_NAMES, GENERATED_MARKER,
     "rppd_1to2_ratio is '2.00000O0163e\\+00', not a number"),
    ("generated_nan.out", GENERATED_NAMES, GENERATED_MARKER, "cmim_6u5_ratio is nan"),
    ("generated_inf.out", GENERATED_NAMES, GENERATED_MARKER, "cmim_6u5_c_a is inf"),
])
def test_bad_output_fails(sample, names, marker, message):
    print("reading %s up to %s" % (sample, marker))
    with pytest.raises(NgspiceError, match=message) as error:
        ngspice.read_values(CASES / sample, names, marker)
    print("refused: %s" % error.value)


# Runs
def test_run_writes_its_files_in_a_fresh_folder(fake, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.out").write_text("left from an earlier run\n")
    output = ngspice.run_deck("good", "* deck\n.end\n", {"cells.spice": "* cells\n"}, folder,
                              fake("generated_good.out"), GENERATED_MARKER)
    print("run folder holds %s" % sorted(path.name for path in folder.iterdir()))
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "bench.spice", "cells.spice",
                                                             "ngspice.out"]
    assert ngspice.read_values(output, GENERATED_NAMES, GENERATED_MARKER)["cmim_6u5_ratio"] == 1


@pytest.mark.parametrize("case, status, message", [
    ("generated_good.out", 1, "bench: ngspice exited with 1"),
    ("generated_error.out", 1, "reports: Error: unknown subckt"),
    ("generated_cut.out", 0, "ends before the end of its results"),
])
def test_failed_run_fails(fake, tmp_path, case, status, message):
    with pytest.raises(NgspiceError, match=message) as error:
        ngspice.run_deck("bench", "* deck\n.end\n", {}, tmp_path / "run", fake(case, status), GENERATED_MARKER)
    print("refused: %s" % error.value)


# Version line
def test_version_line_is_read(fake):
    version = ngspice.ngspice_version(fake("ngspice_version.txt"))
    print(version)
    assert version == "ngspice-45 : Circuit level simulation program"


@pytest.mark.parametrize("case, status", [("ngspice_no_version.txt", 0), ("study_empty.out", 0),
                                          ("ngspice_version.txt", 1)])
def test_missing_version_line_fails(fake, case, status):
    with pytest.raises(NgspiceError, match="printed no version line") as error:
        ngspice.ngspice_version(fake(case, status))
    print("refused: %s" % error.value)


# Simulator lookup
def test_ngspice_off_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="ngspice is not on PATH") as error:
        ngspice.simulator()
    print("refused: %s" % error.value)


def test_kit_without_spiceinit_fails(tmp_path, monkeypatch):
    # Give nokit the real kit's KLayout files, which Kit reads, and no ngspice folder
    real = Kit(KIT).root
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    (tmp_path / "nokit" / "libs.tech" / "klayout").symlink_to(real / "libs.tech" / "klayout")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NgspiceError, match="nokit/libs.tech/ngspice/.spiceinit is missing") as error:
        ngspice.simulator("nokit")
    print("refused: %s" % error.value)
