# Input and output paths
import os
import shlex
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from moopa import paths
from moopa.paths import PathError

# A folder in which even root can make no file
UNWRITABLE = Path("/sys")


def refused(function, path, message, *arguments):
    with pytest.raises(PathError) as error:
        function(path, "--opt", *arguments)
    print(error.value)
    assert message in str(error.value)
    assert "--opt" in str(error.value)


# Inputs

def test_input_file_takes_a_file(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text("{}")
    assert paths.input_file(path, "--opt") == path


@pytest.mark.parametrize("name, message", [("absent.json", "is missing"), (".", "is not a file"),
                                           ("/dev/null", "is not a file"), ("", "is empty"),
                                           ("a" * 256, "a file name takes at most 255")])
def test_input_file_refuses_what_is_not_a_file(tmp_path, name, message):
    refused(paths.input_file, str(tmp_path / name) if name not in ("", "/dev/null") else name, message)


# Outputs

def test_output_file_takes_a_new_file_under_new_folders(tmp_path):
    assert paths.output_file(tmp_path / "a" / "b" / "report.md", "--opt") == tmp_path / "a" / "b" / "report.md"


def test_output_file_takes_a_name_of_the_longest_length(tmp_path):
    paths.output_file(tmp_path / ("a" * paths.NAME_MAX), "--opt")
    refused(paths.output_file, tmp_path / ("a" * (paths.NAME_MAX + 1)), "256 bytes long")


def test_output_file_refuses_a_folder_a_file_above_and_an_unwritable_folder(tmp_path):
    (tmp_path / "notes.md").write_text("kept\n")
    refused(paths.output_file, tmp_path, "is a folder, not a file")
    refused(paths.output_file, tmp_path / "notes.md" / "x.md", "notes.md is not a folder")
    refused(paths.output_file, tmp_path / "notes.md" / "deeper" / "x.md", "notes.md is not a folder")
    refused(paths.output_file, UNWRITABLE / "x.md", "the folder /sys can't be written")
    refused(paths.output_file, "", "is empty")
    assert (tmp_path / "notes.md").read_text() == "kept\n"


def test_output_folder_refuses_a_file_a_file_above_and_an_unwritable_folder(tmp_path):
    (tmp_path / "notes.md").write_text("kept\n")
    assert paths.output_folder(tmp_path, "--opt") == tmp_path
    assert paths.output_folder(tmp_path / "new" / "deeper", "--opt") == tmp_path / "new" / "deeper"
    refused(paths.output_folder, tmp_path / "notes.md", "is not a folder")
    refused(paths.output_folder, tmp_path / "notes.md" / "out", "notes.md is not a folder")
    refused(paths.output_folder, UNWRITABLE, "can't be written")
    refused(paths.output_folder, UNWRITABLE / "out", "the folder /sys can't be written")
    assert not (tmp_path / "new").exists()


# Owned outputs

def writer(text):
    return lambda path: Path(path).write_text(text)


def test_own_file_is_written_over_and_a_changed_one_is_not(tmp_path):
    path = tmp_path / "cell.spice"
    paths.write_outputs({path: writer("first\n")}, "--out", "tool")
    assert paths.owned(path)
    paths.write_outputs({path: writer("second\n")}, "--out", "tool")
    assert path.read_text() == "second\n"

    # Add a comment line, as an editor would
    path.write_text("second\n* edited\n")
    assert not paths.owned(path)
    with pytest.raises(PathError, match="cell.spice exists and tool did not write it, or it was changed since"):
        paths.write_outputs({path: writer("third\n")}, "--out", "tool")
    assert path.read_text() == "second\n* edited\n"
    paths.write_outputs({path: writer("third\n")}, "--out", "tool", force=True)
    assert path.read_text() == "third\n" and paths.owned(path)


def test_file_without_a_record_or_with_a_garbled_one_is_not_owned(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("by hand\n")
    assert not paths.owned(path)
    paths.record_of(path).parent.mkdir()
    paths.record_of(path).write_text("not a digest\n")
    assert not paths.owned(path)
    paths.record_of(path).write_text("%s  ../cell.spice\n" % paths.digest(path))
    assert paths.owned(path)


def test_record_of_one_file_does_not_own_another(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    paths.write_outputs({first: writer("same\n")}, "--out", "tool")
    second.write_text("same\n")
    assert paths.owned(first) and not paths.owned(second)


def test_read_only_file_is_refused_even_with_force(tmp_path):
    path = tmp_path / "cell.spice"
    paths.write_outputs({path: writer("first\n")}, "--out", "tool")
    path.chmod(0o444)
    with pytest.raises(PathError, match="cell.spice is read-only"):
        paths.write_outputs({path: writer("second\n")}, "--out", "tool", force=True)
    assert path.read_text() == "first\n"


def test_outputs_are_written_both_or_neither(tmp_path):
    first, second = tmp_path / "cell.gds", tmp_path / "cell.spice"
    paths.write_outputs({first: writer("gds 1\n"), second: writer("spice 1\n")}, "--out", "tool")

    # Lock the second before either is written
    second.chmod(0o444)
    with pytest.raises(PathError, match="read-only"):
        paths.write_outputs({first: writer("gds 2\n"), second: writer("spice 2\n")}, "--out", "tool")
    second.chmod(0o644)
    assert first.read_text() == "gds 1\n"

    # Fail while writing the second
    def broken(path):
        raise OSError("disk full")

    with pytest.raises(OSError, match="disk full"):
        paths.write_outputs({first: writer("gds 3\n"), second: broken}, "--out", "tool")
    assert first.read_text() == "gds 1\n" and second.read_text() == "spice 1\n"
    assert paths.owned(first) and paths.owned(second)
    leftovers = [path.name for path in tmp_path.rglob("*") if ".tmp" in path.name]
    assert not leftovers, leftovers


def test_written_file_takes_the_modes_of_a_new_file(tmp_path):
    path = tmp_path / "cell.spice"
    paths.write_outputs({path: writer("text\n")}, "--out", "tool")
    mask = os.umask(0)
    os.umask(mask)
    assert path.stat().st_mode & 0o777 == 0o666 & ~mask


# Reports of make targets

def test_report_check_takes_a_new_or_own_report_and_refuses_another(tmp_path):
    own = tmp_path / "own.md"
    own.write_text("Generated by `python -m moopa.routed` at a commit\n")
    other = tmp_path / "other.md"
    other.write_text("# Notes\n")
    assert paths.main(["--report", "ROUTED_REPORT", str(tmp_path / "new.md"), "python -m moopa.routed",
                       "--report", "ROUTED_REPORT", str(own), "python -m moopa.routed"]) == 0
    assert paths.main(["--report", "ROUTED_REPORT", str(other), "python -m moopa.routed"]) == 1
    assert paths.main(["--report", "ROUTED_REPORT", str(own), "python -m moopa.generated"]) == 1
    assert other.read_text() == "# Notes\n"


def make(*arguments):
    result = subprocess.run(["make", "--no-print-directory", *arguments], capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


@pytest.mark.parametrize("target, variable, work", [("routed", "ROUTED_REPORT", "signoff extract"),
                                                    ("passives", "PASSIVES_REPORT", "signoff extract"),
                                                    ("bench-generated", "GENERATED_REPORT", "moopa.generate ")])
def test_make_refuses_a_report_under_a_file_before_any_work(target, variable, work):
    result = make(target, "%s=README.md/x.md" % variable)
    assert result.returncode != 0
    assert "error: %s README.md/x.md: " % variable in result.stderr
    assert "README.md is not a folder" in result.stderr
    assert work not in result.stdout
    assert "moopa.layout.run" not in result.stdout


@pytest.mark.parametrize("target, variable", [("routed", "ROUTED_REPORT"), ("passives", "PASSIVES_REPORT"),
                                              ("bench-generated", "GENERATED_REPORT")])
def test_make_passes_a_report_path_with_a_space_as_one_argument(target, variable):
    result = make("-n", target, "%s=build/probe/a b.md" % variable)
    assert result.returncode == 0
    commands = [shlex.split(line) for line in result.stdout.splitlines() if "--report" in line]
    assert commands, result.stdout
    for words in commands:
        after = words[words.index("--report") + 1:]
        given = after[1] if after[0] == variable else after[0]
        assert given == "build/probe/a b.md", words
