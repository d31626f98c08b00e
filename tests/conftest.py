# Shared fixtures
import fcntl
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from moopa.cells import PAIRS
from moopa.layout import run as klayout_run
from moopa.pdk import KIT
from moopa.sizing import gmid

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIRST_CUT = ROOT / "tests" / "cases" / "first_cut.json"
TABLES = ROOT / "build" / "gmid"
SIZED = ROOT / "build" / "sizing" / "amp_classab.json"


def run_generator(sizes, out, cells=None, kit=None):
    """Run the layout generator in KLayout as make layout does, with out as its run folder, and return the process."""
    variables = ["sizes=%s" % sizes, "out=%s" % out]
    if cells:
        variables.append("cells=%s" % ",".join(cells))
    if kit:
        variables.append("kit=%s" % kit)
    return klayout_run.run(ROOT / "moopa" / "layout" / "build.py", out, variables,
                           capture_output=True, text=True, cwd=ROOT)


def edited_copy(source, tmp_path, change):
    """A copy of a JSON file in tmp_path, with change applied to its parsed table."""
    data = json.loads(Path(source).read_text())
    change(data)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


def run_netlist(sizes, out, cells=None):
    """Render the netlists of cells, the pair cells unless told, and return the finished process."""
    cells = list(PAIRS) if cells is None else cells
    command = [sys.executable, "-m", "moopa.netlist", "--sizes", str(sizes), "--out", str(out),
               "--cells", ",".join(cells)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def run_check(*paths, env=None):
    """Run the own layout check on GDS files as make check does, print its output and return the process."""
    command = [sys.executable, "-m", "moopa.check", *map(str, paths)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="session")
def sized():
    """The sizes file that make sizing writes."""
    assert SIZED.is_file(), "%s is missing; make sizing writes it" % SIZED.relative_to(ROOT)
    return json.loads(SIZED.read_text())


@pytest.fixture(scope="session")
def first_cut_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("first_cut")
    result = run_generator(FIRST_CUT, out, list(PAIRS))
    assert result.returncode == 0, result.stdout + result.stderr
    return out


# Reuse the tables of make sizing, because a second full sweep costs about a minute on 2 cores
@pytest.fixture(scope="session")
def tables_folder():
    print("building or reusing the 18 gm/ID tables in %s" % TABLES.relative_to(ROOT))

    # Hold a lock on the folder while building, because every test worker runs this fixture
    TABLES.mkdir(parents=True, exist_ok=True)
    folder = os.open(TABLES, os.O_RDONLY)
    try:
        fcntl.flock(folder, fcntl.LOCK_EX)
        gmid.build_tables(TABLES)
    finally:
        os.close(folder)
    return TABLES


def run_ngspice(folder, deck):
    """Run deck in folder with the kit's .spiceinit and return the output, failing on any error."""
    shutil.copyfile(os.path.join(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice", ".spiceinit"),
                    folder / ".spiceinit")
    (folder / "check.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=KIT))
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not gmid.ERROR_LINE.search(output), output
    return output


def printed(output, name):
    values = [line.split("=")[1] for line in output.splitlines() if line.strip().startswith(name + " =")]
    assert len(values) == 1, output
    return float(values[0])
