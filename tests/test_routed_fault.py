# Routed cell fault through signoff extract
import re
import shutil
import subprocess
import sys
import time

import klayout.db as db

from conftest import ROOT, SIZED, run_generator, run_netlist
from gds import layer, read
from moopa.pdk import KIT

CELL = "input_fold"
CELLS = (CELL, "diffpair_cross", "mirror_pmos")

# Metal3 branch of f2 from its strap via into the channel, in nm, and its top in the fault, 2 um higher
BRANCH = db.Box(122400, 455, 122600, 10985)
FAULT_TOP = 12985

# Cells of this test alone, so that the extraction reads and writes only under the test's own folder
CONFIG = """kind = "analog"
kit = "%s"

[library]
cells = [%s]
layout = "%s/{cell}.gds"
schematic = "netlist/{cell}.spice"
"""


def lengthen_branch(source, path):
    """Copy a GDS with the f2 branch drawn up to the fault's top, failing unless exactly one box matches."""
    layout = read(source)
    top = layout.cell(CELL)
    assert top is not None, "%s has no cell %s" % (source, CELL)
    found = [shape for shape in top.shapes(layer(layout, "Metal3")).each() if shape.is_box() and shape.box == BRANCH]
    assert len(found) == 1, "%s holds %d Metal3 boxes at %s, not exactly one" % (source, len(found), BRANCH)
    found[0].box = db.Box(BRANCH.left, BRANCH.bottom, BRANCH.right, FAULT_TOP)
    layout.write(str(path))


def extract(project, drawing):
    """Extract the three cells drawn in the folder drawing with signoff extract, and return the netlists' folder."""
    config = project / "signoff" / (drawing + ".toml")
    config.parent.mkdir(exist_ok=True)
    config.write_text(CONFIG % (KIT, ", ".join('"%s"' % cell for cell in CELLS), drawing))
    command = ["signoff", "extract", "-j", "1", "--out", "log_" + drawing, "--to", "extracted_" + drawing,
               str(config.relative_to(project)), *CELLS]
    print(" ".join(command))
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    return project / ("extracted_" + drawing)


def report(project, drawing, netlists):
    command = [sys.executable, "-m", "moopa.routed", "--route", str(project / "clean" / (CELL + ".route.json")),
               "--extracted", str(netlists / (CELL + ".spice"))]
    for part in CELLS[1:]:
        command += ["--part", str(netlists / (part + ".spice"))]
    command += ["--report", str(project / (drawing + ".md"))]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def route_share(output, net):
    value, = re.findall(r"^%s route_ff = (\S+)$" % net, output, re.MULTILINE)
    return float(value)


def test_lengthened_f2_branch_fails_after_extraction(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH, so the cells can't be extracted"
    start = time.monotonic()

    # Draw the cells and their netlists
    result = run_generator(SIZED, tmp_path / "clean", list(CELLS))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    result = run_netlist(SIZED, tmp_path / "netlist", list(CELLS))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    print("drawn in %.1f s" % (time.monotonic() - start))

    # Plant the fault in a copy
    faulted = tmp_path / "faulted"
    faulted.mkdir()
    for cell in CELLS[1:]:
        shutil.copyfile(tmp_path / "clean" / (cell + ".gds"), faulted / (cell + ".gds"))
    lengthen_branch(tmp_path / "clean" / (CELL + ".gds"), faulted / (CELL + ".gds"))

    # Extract both and report them
    clean = report(tmp_path, "clean", extract(tmp_path, "clean"))
    fault = report(tmp_path, "faulted", extract(tmp_path, "faulted"))
    print("drawn, extracted and reported in %.1f s" % (time.monotonic() - start))

    assert clean.returncode == 0 and clean.stderr == ""
    assert (tmp_path / "clean.md").is_file()
    assert route_share(fault.stdout, "f2") > route_share(clean.stdout, "f2")
    assert fault.returncode == 1
    assert re.fullmatch(r"error: the route's shares of the matched nets f1 and f2 by extraction are \d+\.\d{3} fF and "
                        r"\d+\.\d{3} fF, so f2 is larger by \d+\.\d{3} fF \(\d+\.\d{6} % of their mean\), more than "
                        r"the limit of 1 %\n", fault.stderr), fault.stderr
    assert "wrote" not in fault.stdout and not (tmp_path / "faulted.md").exists()
