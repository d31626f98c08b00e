# Shared fixtures
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIRST_CUT = ROOT / "moopa" / "sizing" / "first_cut.json"


def run_generator(sizes, out, cells=None, kit=None):
    """Run the layout generator in KLayout as make layout does, and return the finished process."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    env["PYTHONPYCACHEPREFIX"] = str(Path(out) / "pycache")
    command = [klayout, "-zz", "-r", str(ROOT / "moopa" / "layout" / "build.py"),
               "-rd", "sizes=%s" % sizes, "-rd", "out=%s" % out]
    if cells:
        command += ["-rd", "cells=%s" % ",".join(cells)]
    if kit:
        command += ["-rd", "kit=%s" % kit]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)


def run_netlist(sizes, out, cells=None):
    command = [sys.executable, "-m", "moopa.netlist", "--sizes", str(sizes), "--out", str(out)]
    if cells:
        command += ["--cells", ",".join(cells)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="session")
def first_cut_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("first_cut")
    result = run_generator(FIRST_CUT, out)
    assert result.returncode == 0, result.stdout + result.stderr
    return out
