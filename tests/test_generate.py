# Generator command and Python API
import hashlib
import json
import os
import re
import select
import shutil
import signal
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, SIZED, edited_copy
from moopa import generate
from moopa.sizes import SizeError

GENERATED = CASES / "generated.json"


def run(*arguments, cwd=None):
    """Run the generator command and print what it printed."""
    result = subprocess.run([sys.executable, "-m", "moopa.generate", *map(str, arguments)], capture_output=True,
                            text=True, cwd=cwd or ROOT)
    print(result.stdout + result.stderr)
    return result


def passed(cell):
    results = cell.check()
    failed = [result.line() for result in results if not result.passed]
    assert not failed, "\n".join(failed)
    return results


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


# Least sizes and one step under

LEAST = {
    "pair": lambda **changes: generate.pair("least_pair", **{"type": "nmos", "w": 0.3, "l": 0.13, "units": 2,
                                                             "style": "abba", **changes}),
    "mirror": lambda **changes: generate.mirror("least_mirror", **{"type": "pmos", "w": 0.3, "l": 0.13,
                                                                   "units": (1, 2), **changes}),
    "caps": lambda **changes: generate.caps("least_caps", **{"w": 6.18, "l": 2.4, "units": 2, **changes}),
    "resistors": lambda **changes: generate.resistors("least_resistors", **{"w": 0.5, "l": 0.5, "segments": (1,),
                                                                            **changes}),
}


@pytest.mark.parametrize("kind", sorted(LEAST))
def test_least_sizes_are_drawn_and_pass_the_check(kind):
    cell = LEAST[kind]()
    print("%s: %s, %.3f x %.3f um" % (cell.name, cell.summary, *cell.size))
    passed(cell)


@pytest.mark.parametrize("kind, changes, rule", [
    ("pair", {"l": 0.125}, "Gat.a1"),
    ("mirror", {"l": 0.125}, "Gat.a1"),
    ("caps", {"w": 6.17}, "TM2.a and TM2.b with TopVia2s at TV2.c"),
    ("caps", {"l": 2.39}, "TV2.c and TV2.d"),
    ("resistors", {"w": 0.49}, "Rppd.a"),
    ("resistors", {"l": 0.49}, "the rppd PCell's Lmin"),
    ("pair", {"ring_width": 0.35}, "Cnt.a"),
    ("caps", {"ring_width": 0.35}, "Cnt.a"),
])
def test_one_step_under_the_least_is_refused_with_the_rule(kind, changes, rule):
    with pytest.raises(SizeError) as error:
        LEAST[kind](**changes)
    print(error.value)
    assert rule in str(error.value)


@pytest.mark.parametrize("kind", sorted(LEAST))
def test_every_metal_piece_holds_the_least_area(kind):
    cell = LEAST[kind](**({"units": (1, 4)} if kind == "mirror" else {}))
    drawing = cell.drawing
    least = drawing.kit.rule("Mn.d")
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        areas = [polygon.area() * drawing.layout.dbu ** 2 for polygon in drawing.region(metal).merged().each()]
        print("%s: %d pieces, the smallest %.4f um2" % (metal, len(areas), min(areas, default=0)))
        assert all(area >= least - 1e-9 for area in areas), metal


def test_least_ring_width_and_a_wider_one_are_drawn():
    for width in (0.36, 1.0):
        cell = LEAST["mirror"](ring_width=width)
        print("ring %.2f um: %.3f x %.3f um" % (width, *cell.size))
        passed(cell)


def test_ring_width_off_grid_is_refused():
    with pytest.raises(SizeError, match="ring width 0.405 um is off the 0.01 um grid"):
        LEAST["pair"](ring_width=0.405)


# PMOS pairs

@pytest.mark.parametrize("style", ["abba", "cross"])
def test_pmos_pair_passes_the_check_in_its_nwell_ring(style):
    cell = generate.pair("pair_p", type="pmos", w=2, l=0.5, units=4, fingers=2, style=style)
    results = passed(cell)
    ring = next(result for result in results if result.check == "ring")
    assert ring.text.startswith("NWell ring")
    assert [port[0] for port in cell.ports] == ["ga", "gb", "da", "db", "s", "vdd"]
    assert "sg13_lv_pmos" in cell.netlist and ".subckt pair_p ga gb da db s vdd" in cell.netlist


def test_nmos_pair_takes_the_substrate_ring():
    cell = LEAST["pair"]()
    ring = next(result for result in passed(cell) if result.check == "ring")
    assert ring.text.startswith("substrate ring")
    assert [port[0] for port in cell.ports][-1] == "vss"


# Cell from the API against the same from a sizes file

def test_sizes_file_and_arguments_draw_the_same_cell(tmp_path):
    by_file = generate.from_sizes("mirror", "mirror_a", GENERATED, names=("MNR", "MNO"))
    by_arguments = generate.mirror("mirror_a", type="nmos", w=2, l=1, units=(1, 4), fingers=2, names=("MNR", "MNO"))
    by_file.drawing.write(tmp_path / "file.gds")
    by_arguments.drawing.write(tmp_path / "arguments.gds")
    assert digest(tmp_path / "file.gds") == digest(tmp_path / "arguments.gds")
    assert by_file.netlist.split("\n", 2)[2] == by_arguments.netlist.split("\n", 2)[2]


# Command

def test_command_writes_the_cell_and_prints_its_ports_and_area(tmp_path):
    result = run("mirror", "mirror_n4", "--type", "nmos", "--w", 2, "--l", 1, "--fingers", 2, "--units", "1,4",
                 "--out", tmp_path)
    assert result.returncode == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == [".moopa", "mirror_n4.gds", "mirror_n4.spice"]
    assert sorted(path.name for path in (tmp_path / ".moopa").iterdir()) == ["mirror_n4.gds.sha256",
                                                                            "mirror_n4.spice.sha256"]
    assert re.search(r"^size \d+\.\d{3} x \d+\.\d{3} um, area \d+\.\d um2$", result.stdout, re.MULTILINE)
    ports = [line.split()[0] for line in result.stdout.splitlines() if re.match(r"\w+ +Metal\d ", line)]
    assert ports == ["g", "s", "da", "db", "vss"]
    assert "centroids  pass" in result.stdout
    assert (tmp_path / "mirror_n4.spice").read_text().split("\n")[1].startswith(
        "* Generated by moopa.generate from its command line")


def test_help_shows_an_example_of_every_kind_and_each_runs(tmp_path):
    result = run("--help")
    assert result.returncode == 0
    examples = [line.split()[3:] for line in result.stdout.splitlines()
                if line.strip().startswith("python -m moopa.generate ")]
    assert sorted({example[0] for example in examples}) == sorted(generate.KINDS)

    # Give the example of a sizes file the devices that it names
    data = {"devices": {name: {"type": "nmos", "w_unit": 2.0, "l": 0.5, "units": 2, "fingers": 2}
                        for name in ("M1", "M2")}}
    (tmp_path / "my_sizes.json").write_text(json.dumps(data))
    for example in examples:
        assert run(*example, cwd=tmp_path).returncode == 0, example


@pytest.mark.parametrize("arguments, message", [
    (["ring", "cell_r", "--w", 1, "--l", 1], "kind 'ring' is not one of pair, mirror, caps, resistors"),
    (["pair", "cell_p", "--type", "nmos", "--w", 1, "--l", 1], "a pair needs --units, or --sizes"),
    (["caps", "cell_c", "--w", 8, "--units", 2], "a capacitor array needs --l, or --sizes"),
    (["resistors", "cell_r", "--w", 1, "--l", 10], "a resistor row needs --segments, or --sizes"),
    (["caps", "cell_c", "--w", 8, "--l", 8, "--units", 2, "--fingers", 2], "a capacitor array takes no --fingers"),
    (["pair", "cell_p", "--type", "nmos", "--w", 1, "--l", 1, "--units", 2, "--diode"], "a pair takes no --diode"),
    (["pair", "cell_p", "--type", "nmos", "--w", -1, "--l", 1, "--units", 2], "'w_unit' of -1.0, which must be"),
    (["pair", "cell_p", "--type", "nmos", "--w", 1, "--l", 1, "--units", 3], "MA: 3 units can't share a centroid"),
    (["pair", "cell_p", "--sizes", GENERATED, "--w", 1], "give either --sizes or the sizes themselves"),
    (["pair", "cell_p", "--sizes", GENERATED], "a pair takes two devices, and 6 are named"),
    (["pair", "cell_p", "--sizes", GENERATED, "--names", "MPA,MX"], "the sizes file has no device MX"),
    (["pair", "nmos", "--type", "nmos", "--w", 1, "--l", 1, "--units", 2], "cell name nmos is taken by the kit"),
    (["pair", "2pair", "--type", "nmos", "--w", 1, "--l", 1, "--units", 2], "cell name '2pair' is not a name"),
    (["pair", "cell_p", "--type", "nmos", "--w", 1, "--l", 1, "--units", 2, "--kit", "nokit"],
     "kit nokit is not installed"),
])
def test_command_refuses_and_writes_nothing(tmp_path, arguments, message):
    out = tmp_path / "out"
    result = run(*arguments, "--out", out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("arguments", [["--w", "nan"], ["--w", "1e999"], ["--units", "2,x"]])
def test_command_refuses_numbers_it_cannot_read(tmp_path, arguments):
    out = tmp_path / "out"
    result = run("pair", "cell_p", "--type", "nmos", "--w", 1, "--l", 1, "--units", 2, *arguments, "--out", out)
    assert result.returncode == 2
    assert "error: argument" in result.stderr
    assert not out.exists()


# Sizes files that the command refuses

@pytest.mark.parametrize("kind, names, change, message", [
    ("pair", "MPA,MPB", lambda data: data["devices"]["MPA"].pop("l"), "device MPA has no 'l'"),
    ("pair", "MPA,MPB", lambda data: data["devices"]["MPB"].update(w_unit=-2.0),
     "device MPB has a 'w_unit' of -2.0, which must be positive"),
    ("pair", "MPA,MPB", lambda data: data["devices"]["MPA"].update(units="4"),
     "device MPA has a 'units' of the wrong type ('4')"),
    ("caps", "CA,CB", lambda data: data["capacitors"]["CA"].pop("w"), "capacitor CA needs a positive 'w', not None"),
    ("caps", "CA,CB", lambda data: data["capacitors"]["CB"].update(w=-6.5),
     "capacitor CB needs a positive 'w', not -6.5"),
    ("resistors", "RIN2,RFB2", lambda data: data["resistors"]["RIN2"].update(segments=2.0),
     "resistor RIN2 needs a positive 'segments', not 2.0"),
    ("caps", None, lambda data: data.pop("capacitors"), "has no 'capacitors' table, which a capacitor array takes"),
])
def test_sizes_file_with_a_bad_entry_fails_and_writes_nothing(tmp_path, kind, names, change, message):
    out = tmp_path / "out"
    arguments = [kind, "cell_x", "--sizes", edited_copy(GENERATED, tmp_path, change), "--out", out]
    result = run(*arguments, *(["--names", names] if names else []))
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_garbled_sizes_file_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    result = run("caps", "cell_x", "--sizes", CASES / "sizing_garbled.json", "--out", out)
    assert result.returncode == 1
    assert "is not valid JSON" in result.stderr
    assert not out.exists()


def test_missing_sizes_file_fails(tmp_path):
    result = run("caps", "cell_x", "--sizes", tmp_path / "none.json", "--out", tmp_path / "out")
    assert result.returncode == 1
    assert "none.json is missing" in result.stderr


# Files that the command leaves alone

def test_command_writes_over_its_own_cell_only(tmp_path):
    arguments = ["caps", "cap_x", "--w", 6.5, "--l", 6.5, "--units", 2, "--out", tmp_path]
    assert run(*arguments).returncode == 0
    assert run(*arguments).returncode == 0

    # Leave a netlist of another origin beside the cell
    netlist = tmp_path / "cap_x.spice"
    netlist.write_text("* cap_x\n* drawn by hand\n.subckt cap_x a b\n.ends\n")
    before = digest(tmp_path / "cap_x.gds")
    result = run(*arguments)
    assert result.returncode == 1
    assert "moopa.generate did not write it" in result.stderr
    assert netlist.read_text().startswith("* cap_x\n* drawn by hand")
    assert digest(tmp_path / "cap_x.gds") == before


def test_command_refuses_a_gds_of_another_cell(tmp_path):
    arguments = ["caps", "cap_y", "--w", 6.5, "--l", 6.5, "--units", 2, "--out", tmp_path]
    assert run(*arguments).returncode == 0
    shutil.copyfile(tmp_path / "cap_y.gds", tmp_path / "cap_z.gds")
    shutil.copyfile(tmp_path / "cap_y.spice", tmp_path / "cap_z.spice")
    result = run("caps", "cap_z", "--w", 6.5, "--l", 6.5, "--units", 2, "--out", tmp_path)
    assert result.returncode == 1
    assert "cap_z.gds exists and moopa.generate did not write it" in result.stderr


def test_sizes_file_as_an_output_is_refused(tmp_path):
    sizes = tmp_path / "cell_s.spice"
    shutil.copyfile(GENERATED, sizes)
    result = run("mirror", "cell_s", "--sizes", sizes, "--names", "MNR,MNO", "--out", tmp_path)
    assert result.returncode == 1
    assert "is one of the outputs" in result.stderr
    assert sizes.read_text() == GENERATED.read_text()


def test_make_layout_leaves_a_designers_sizes_file_unchanged(tmp_path):
    assert SIZED.is_file(), "make sizing writes %s" % SIZED
    sizes = tmp_path / "designer.json"
    data = json.loads(SIZED.read_text())
    data["about"] = "A designer's own sizes"
    sizes.write_text(json.dumps(data, indent=1))
    before = digest(sizes)
    result = subprocess.run(["make", "--no-print-directory", "layout", "SIZES=%s" % sizes,
                             "LAYOUT_OUT=%s" % (tmp_path / "gds"), "LAYOUT_CELLS=mirror_nmos"],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "moopa.sizing.amp_classab" not in result.stdout
    assert (tmp_path / "gds" / "mirror_nmos.gds").is_file()
    assert digest(sizes) == before


def test_sizing_refuses_to_write_over_a_designers_sizes_file(tmp_path):
    sizes = tmp_path / "designer.json"
    shutil.copyfile(GENERATED, sizes)
    result = subprocess.run([sys.executable, "-m", "moopa.sizing.amp_classab", "--tables", tmp_path / "none",
                             "--out", sizes], capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "the sizing did not write it" in result.stderr
    assert sizes.read_text() == GENERATED.read_text()


# Examples of the README

def readme_block(language):
    text = (ROOT / "README.md").read_text()
    section = text.split("\n## Drawing your own cells\n", 1)[1].split("\n## ", 1)[0]
    blocks = re.findall(r"```%s\n(.*?)```" % language, section, re.DOTALL)
    assert len(blocks) == 1, "the section holds %d %s blocks" % (len(blocks), language)
    return blocks[0]


def test_readme_command_runs(tmp_path):
    lines = [line for line in readme_block("sh").splitlines() if line.strip()]
    assert lines and all(line.startswith("python -m moopa.generate ") for line in lines), lines
    for line in lines:
        result = run(*line.split()[3:], cwd=tmp_path)
        assert result.returncode == 0
    assert list(tmp_path.glob("my_cells/*.gds"))


def test_readme_python_example_runs(tmp_path):
    result = subprocess.run([sys.executable, "-c", readme_block("python")], capture_output=True, text=True,
                            cwd=tmp_path)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert list(tmp_path.glob("my_cells/*.gds")) and list(tmp_path.glob("my_cells/*.spice"))


# Outputs that the command owns

CAPS = ["caps", "cap_o", "--w", 6.5, "--l", 6.5, "--units", 2]


def test_foreign_file_in_the_run_folder_is_refused(tmp_path):
    check = tmp_path / "runf" / "check" / "cap_o.gds"
    check.parent.mkdir(parents=True)
    check.write_text("a designer's file\n")
    result = run(*CAPS, "--out", tmp_path / "out", "--folder", tmp_path / "runf")
    assert result.returncode == 1
    assert "runf/check/cap_o.gds exists and moopa.generate did not write it" in result.stderr
    assert check.read_text() == "a designer's file\n"
    assert not (tmp_path / "out").exists()


def test_run_folder_of_a_second_run_is_its_own(tmp_path):
    arguments = [*CAPS, "--out", tmp_path / "out", "--folder", tmp_path / "runf"]
    assert run(*arguments).returncode == 0
    assert run(*arguments).returncode == 0


def edited_gds(path):
    """Add a box and a text to the top cell of a GDS, as a designer would in KLayout."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layer = layout.layer(8, 0)
    top.shapes(layer).insert(db.DBox(0, 0, 1, 1))
    top.shapes(layer).insert(db.DText("note", 0.5, 0.5))
    layout.write(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["cap_o"]


@pytest.mark.parametrize("edit", ["gds", "spice"])
def test_changed_output_is_refused_unless_forced(tmp_path, edit):
    out = tmp_path / "out"
    assert run(*CAPS, "--out", out).returncode == 0
    gds, spice = out / "cap_o.gds", out / "cap_o.spice"
    if edit == "gds":
        edited_gds(gds)
    else:
        spice.write_text(spice.read_text() + "* a designer's note\n")
    before = {path: digest(path) for path in (gds, spice)}
    result = run(*CAPS, "--out", out)
    assert result.returncode == 1
    assert "cap_o.%s exists and moopa.generate did not write it, or it was changed since" % edit in result.stderr
    assert {path: digest(path) for path in (gds, spice)} == before

    # Write over the edit when told
    result = run(*CAPS, "--out", out, "--force")
    assert result.returncode == 0
    assert digest(out / ("cap_o." + edit)) != before[out / ("cap_o." + edit)]
    assert run(*CAPS, "--out", out).returncode == 0


def test_read_only_netlist_leaves_both_outputs_as_they_were(tmp_path):
    out = tmp_path / "out"
    assert run(*CAPS, "--out", out).returncode == 0
    spice = out / "cap_o.spice"
    spice.chmod(0o444)
    before = {path.name: digest(path) for path in out.iterdir() if path.is_file()}
    result = run("caps", "cap_o", "--w", 7, "--l", 6.5, "--units", 2, "--out", out)
    assert result.returncode == 1
    assert "cap_o.spice is read-only" in result.stderr
    assert "Traceback" not in result.stderr
    assert {path.name: digest(path) for path in out.iterdir() if path.is_file()} == before


def test_api_writes_both_or_neither(tmp_path):
    cell = LEAST["caps"]()
    gds, spice = cell.write(tmp_path)
    spice.chmod(0o444)
    before = digest(gds)
    with pytest.raises(SizeError, match="read-only"):
        LEAST["caps"](w=7).write(tmp_path)
    assert digest(gds) == before
    assert not [path for path in tmp_path.rglob("*") if ".tmp" in path.name]


def test_concurrent_runs_into_one_folder_are_allowed(tmp_path):
    names = ("cap_p", "cap_q", "cap_r")
    runs = [subprocess.Popen([sys.executable, "-m", "moopa.generate", "caps", name, "--w", "6.5", "--l", "6.5",
                              "--units", "2", "--out", str(tmp_path / "out"), "--folder", str(tmp_path / "runf")],
                             cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) for name in names]
    for name, process in zip(names, runs):
        output = process.communicate()[0]
        print(output)
        assert process.returncode == 0, name
    assert sorted(path.name for path in (tmp_path / "out").glob("*.gds")) == [name + ".gds" for name in names]


# Paths that the command refuses before any work

@pytest.mark.parametrize("options, message", [
    (lambda tmp: ["--out", tmp / "file"], "error: --out %(tmp)s/file is not a folder"),
    (lambda tmp: ["--out", "/sys/out"], "error: --out /sys/out: the folder /sys can't be written"),
    (lambda tmp: ["--folder", tmp / "file"], "error: --folder %(tmp)s/file is not a folder"),
    (lambda tmp: ["--out", tmp / "file" / "out"], "error: --out %(tmp)s/file/out: %(tmp)s/file is not a folder"),
])
def test_command_refuses_an_output_path_by_option(tmp_path, options, message):
    (tmp_path / "file").write_text("kept\n")
    result = run(*CAPS, *options(tmp_path))
    assert result.returncode == 1
    assert message % {"tmp": tmp_path} in result.stderr
    assert "Traceback" not in result.stderr
    assert (tmp_path / "file").read_text() == "kept\n"


def test_cell_name_too_long_for_a_file_is_refused(tmp_path):
    longest = "c" * generate.MAX_NAME_LENGTH
    generate._check_name(longest, [])
    result = run("caps", longest + "c", "--w", 6.5, "--l", 6.5, "--units", 2, "--out", tmp_path / "out")
    assert result.returncode == 1
    assert "is %d characters long" % (generate.MAX_NAME_LENGTH + 1) in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("sizes", [".", "/dev/null"])
def test_sizes_that_is_not_a_file_is_named_so(tmp_path, sizes):
    result = run("caps", "cell_x", "--sizes", sizes, "--out", tmp_path / "out", cwd=tmp_path)
    assert result.returncode == 1
    assert "error: --sizes %s is not a file" % sizes in result.stderr


def test_api_sizes_that_is_not_a_file_is_named_so(tmp_path):
    with pytest.raises(SizeError, match="is not a file"):
        generate.from_sizes("caps", "cell_x", tmp_path)


# Temporary folders

def temporary_folders(folder):
    return sorted(path.name for path in folder.iterdir())


def test_failed_run_removes_its_temporary_folder(tmp_path):
    temporary = tmp_path / "tmp"
    temporary.mkdir()
    result = subprocess.run([sys.executable, "-m", "moopa.generate", *map(str, CAPS), "--ring-width", "0.35",
                             "--out", str(tmp_path / "out")], capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, TMPDIR=str(temporary)))
    print(result.stdout + result.stderr)
    assert result.returncode == 1 and "Cnt.a" in result.stderr
    assert temporary_folders(temporary) == []


def test_killed_run_removes_its_temporary_folder(tmp_path):
    temporary = tmp_path / "tmp"
    temporary.mkdir()
    process = subprocess.Popen([sys.executable, "-m", "moopa.generate", *map(str, CAPS),
                                "--out", str(tmp_path / "out")], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, env=dict(os.environ, TMPDIR=str(temporary)))

    # Wait for the run folder, then stop the run as a job control would
    for _ in range(2000):
        if temporary_folders(temporary) or process.poll() is not None:
            break
        select.select([], [], [], 0.005)
    assert temporary_folders(temporary), "the run made no temporary folder"
    process.send_signal(signal.SIGTERM)
    output = process.communicate()[0]
    print(output)
    assert process.returncode != 0
    assert temporary_folders(temporary) == []
    assert not (tmp_path / "out").exists()
