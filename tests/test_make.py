# Make targets on a fresh copy
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# The command that each step runs, as the module after -m
STEPS = {"setup": "pip", "sizing": "moopa.sizing.amp_classab", "layout": "moopa.layout.run",
         "netlist": "moopa.netlist", "schematic": "moopa.schematic", "generated": "moopa.generate"}

# Steps whose output each target of the README's table reads
READS = {
    "setup": [],
    "sizing": ["setup"],
    "budgets": ["setup", "sizing"],
    "layout": ["setup", "sizing"],
    "generated": ["setup"],
    "netlist": ["setup", "sizing"],
    "schematic": ["setup"],
    "match": ["setup", "netlist", "schematic"],
    "bench-generated": ["setup", "generated"],
    "bench-router": ["setup"],
    "check": ["setup", "layout", "generated"],
    "study": ["setup", "netlist"],
    "step": ["setup", "netlist"],
    "passives": ["setup", "layout", "netlist"],
    "routed": ["setup", "layout", "netlist"],
    "signoff": ["setup", "sizing", "layout", "netlist", "generated"],
    "test": ["setup", "sizing", "netlist"],
    "clean": [],
}


def readme_targets(text):
    """The targets in the first column of the README's table of make targets."""
    found = re.search(r"^## Make targets\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not found:
        raise ValueError("README has no section Make targets")
    rows = [line for line in found.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3 or not re.match(r"\|\s*Target\s*\|", rows[0]):
        raise ValueError("the section Make targets holds no table of targets")
    targets = []
    for row in rows[2:]:
        cell = re.match(r"\|\s*`([\w-]+)`\s*\|", row)
        if not cell:
            raise ValueError("README table row %r names no target" % row)
        targets.append(cell.group(1))
    return targets


def fresh_copy(folder):
    """The files of the repository as a clone has them, with no build and no virtual environment."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in listed.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, folder / name)
    return folder


def planned_steps(folder, target):
    """The steps of STEPS that make -n plans for target in folder."""
    # Clear the flags of an outer make, such as -k or a job server, so that only this dry run is seen
    environment = dict(os.environ, MAKEFLAGS="", MAKELEVEL="")
    result = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    modules = set(re.findall(r"-m ([\w.]+)", result.stdout))
    return {step for step, module in STEPS.items() if module in modules}


def missing_steps(folder, target):
    return sorted(set(READS[target]) - planned_steps(folder, target))


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    return fresh_copy(tmp_path_factory.mktemp("fresh"))


def test_every_target_of_the_readme_names_what_it_reads():
    targets = readme_targets((ROOT / "README.md").read_text())
    print("README targets: %s" % " ".join(targets))
    assert sorted(targets) == sorted(READS)


@pytest.mark.parametrize("target", sorted(READS))
def test_make_plans_the_steps_that_a_target_reads(copy, target):
    assert not (copy / "build").exists() and not (copy / ".venv").exists()
    print("make -n %s plans %s" % (target, " ".join(sorted(planned_steps(copy, target))) or "nothing"))
    assert missing_steps(copy, target) == []


def test_a_check_that_does_not_build_the_generated_set_is_caught(copy, tmp_path):
    makefile = (copy / "Makefile").read_text()
    assert makefile.count("\ncheck: setup layout generated\n") == 1
    (tmp_path / "Makefile").write_text(makefile.replace("\ncheck: setup layout generated\n", "\ncheck: setup\n"))
    shutil.copy2(copy / "pyproject.toml", tmp_path / "pyproject.toml")
    assert missing_steps(tmp_path, "check") == ["generated", "layout"]


def test_budgets_size_only_when_the_sizes_are_missing(copy, tmp_path):
    shutil.copy2(copy / "Makefile", tmp_path / "Makefile")
    shutil.copy2(copy / "pyproject.toml", tmp_path / "pyproject.toml")
    (tmp_path / "build" / "sizing").mkdir(parents=True)
    (tmp_path / "build" / "sizing" / "amp_classab.json").write_text("{}\n")
    assert "sizing" not in planned_steps(tmp_path, "budgets")


@pytest.mark.parametrize("text, reason", [
    ("# MOOPA\n", "no section Make targets"),
    ("## Make targets\n\nNone yet.\n", "no table of targets"),
    ("## Make targets\n\n| Target | Action |\n| --- | --- |\n| setup | creates .venv |\n", "names no target"),
])
def test_a_readme_without_a_table_of_targets_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        readme_targets(text)
