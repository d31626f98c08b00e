# KLayout run folders
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT, SIZED, run_generator
from moopa.layout import run as klayout_run
from moopa.pdk import KitError

BUILDS = 8
CELL = "rb"

TEMPORARY_SCRIPT = """
import tempfile
print("temporary folder " + tempfile.gettempdir())
"""


def test_two_runs_get_two_temporary_folders(tmp_path):
    first = klayout_run.environment(tmp_path / "first")
    second = klayout_run.environment(tmp_path / "second")
    again = klayout_run.environment(tmp_path / "first")
    folders = [Path(env["TMPDIR"]) for env in (first, second, again)]
    print("temporary folders: %s" % ", ".join(str(folder.relative_to(tmp_path)) for folder in folders))

    # Check that each is new, empty and inside its own run folder
    assert len(set(folders)) == 3
    for folder, run_folder in zip(folders, ("first", "second", "first")):
        assert folder.is_dir() and not any(folder.iterdir())
        assert folder.parent == (tmp_path / run_folder).resolve()
    assert first["PYTHONPYCACHEPREFIX"] == str((tmp_path / "first" / "pycache").resolve())
    assert Path(first["KLAYOUT_PATH"]).is_dir()


def test_klayout_takes_the_temporary_folder_of_its_run(tmp_path):
    script = tmp_path / "temporary.py"
    script.write_text(TEMPORARY_SCRIPT)
    result = klayout_run.run(script, tmp_path / "run", capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if line.startswith("temporary folder ")]
    assert len(lines) == 1
    folder = Path(lines[0].split(" ", 2)[2])
    assert folder.parent == (tmp_path / "run").resolve()

    # Check that the run leaves no temporary folder behind
    assert not folder.exists()


def test_builds_at_the_same_time_all_load_the_kit(tmp_path):
    assert SIZED.is_file(), "%s is missing; make sizing writes it" % SIZED
    folders = [tmp_path / ("build_%d" % index) for index in range(BUILDS)]
    for folder in folders:
        folder.mkdir()
    print("starting %d builds of %s at once" % (BUILDS, CELL))
    with ThreadPoolExecutor(max_workers=BUILDS) as pool:
        results = list(pool.map(lambda folder: run_generator(SIZED, folder, [CELL]), folders))

    # Check every build and compare the bytes of their layouts
    failed = [str(folder.name) for folder, result in zip(folders, results) if result.returncode != 0]
    for folder, result in zip(folders, results):
        if result.returncode != 0:
            print("%s:\n%s" % (folder.name, result.stdout + result.stderr))
    print("%d of %d builds succeeded" % (BUILDS - len(failed), BUILDS))
    assert not failed
    layouts = {(folder / (CELL + ".gds")).read_bytes() for folder in folders}
    assert len(layouts) == 1


def test_variable_without_a_value_fails():
    with pytest.raises(KitError, match="name=value"):
        klayout_run.command("build.py", ["sizes"])


def test_run_without_the_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status = klayout_run.main(["--folder", str(tmp_path), str(ROOT / "moopa" / "layout" / "build.py")])
    error = capsys.readouterr().err
    print(error)
    assert status == 2 and "PDK_ROOT is not set" in error
    assert not list(tmp_path.iterdir())


def test_run_without_klayout_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = klayout_run.main(["--folder", str(tmp_path / "run"), "build.py"])
    error = capsys.readouterr().err
    print(error)
    assert status == 2 and "klayout is not on PATH" in error
    assert not list((tmp_path / "run").glob("tmp-*"))
