# Bench of the generated set
import json
import re
import shutil
import subprocess
import sys

import pytest

from moopa import generate, generated, ngspice
from moopa.generated import TOLERANCE, GeneratedError
from moopa.kitmodels import KitModels
from moopa.pdk import KIT, Kit

from conftest import CASES

SIZES = CASES / "generated.json"

# Cells of the set with their kind, sizes entries and style, as make generated draws them
DRAWN = {"pair_pmos_short": ("pair", ("MPA", "MPB"), {"style": "cross"}),
         "pair_pmos_abba": ("pair", ("MPC", "MPD"), {"style": "abba"}),
         "mirror_nmos_1to4": ("mirror", ("MNR", "MNO"), {}),
         "cmim_6u5": ("caps", ("CA", "CB"), {}),
         "rppd_1to2": ("resistors", ("RIN2", "RFB2"), {})}


@pytest.fixture(scope="module")
def found():
    return generated.bench(SIZES, KitModels(KIT))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The set's schematic netlists, drawn with the generator's API from the set's sizes file."""
    folder = tmp_path_factory.mktemp("generated")
    for name, (kind, names, options) in DRAWN.items():
        print("drawing %s" % name, flush=True)
        cell = generate.from_sizes(kind, name, SIZES, names, **options)
        (folder / (name + ".spice")).write_text(cell.netlist)
    return folder


def planted(schematic, tmp_path, cell, old, new):
    """A copy of the schematic netlists with one deliberate edit in a cell's netlist."""
    folder = tmp_path / "planted"
    shutil.copytree(schematic, folder)
    path = folder / (cell + ".spice")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    print("planted in %s: %r for %r" % (cell, new, old))
    return folder


def run_bench(*arguments):
    print("running python -m moopa.generated %s" % " ".join(map(str, arguments)))
    return generated.main([str(argument) for argument in arguments])


# Reader
def test_reader_takes_every_figure_of_a_good_output(found):
    values = generated.read_figures(CASES / "generated_good.out", found.figures)
    print(values)
    assert set(values) == {figure.vector for figure in found.figures}
    assert values["mirror_nmos_1to4_ratio"] == 4
    assert values["cmim_6u5_c_a"] == pytest.approx(257.66e-15, rel=1e-9)
    assert not generated.misses(found.figures, values)


# Hand values and their tolerance
def test_hand_values_follow_the_sizes(found):
    hands = {figure.vector: figure.hand for figure in found.figures if figure.hand is not None}
    print(hands)
    assert hands == {"pair_pmos_short_imbalance": 0, "pair_pmos_abba_imbalance": 0, "mirror_nmos_1to4_ratio": 4,
                     "rppd_1to2_ratio": 2, "cmim_6u5_c_a": pytest.approx(257.66e-15, rel=1e-12),
                     "cmim_6u5_c_b": pytest.approx(257.66e-15, rel=1e-12), "cmim_6u5_ratio": 1}


def hand_figures(found):
    return [figure for figure in found.figures if figure.hand is not None]


@pytest.mark.parametrize("index", range(7))
@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("share, caught", [(0.99, False), (1.01, True)])
def test_figure_just_past_its_tolerance_is_caught(found, index, sign, share, caught):
    figure = hand_figures(found)[index]
    values = {item.vector: item.hand if item.hand is not None else 1.0 for item in found.figures}
    scale = abs(figure.hand) if figure.hand else 1.0
    values[figure.vector] = figure.hand + sign * share * TOLERANCE * scale
    missed = generated.misses(found.figures, values)
    print("%s at %.10g: %s" % (figure.vector, values[figure.vector], missed or "within the tolerance"))
    assert len(missed) == (1 if caught else 0)
    if caught:
        assert missed[0].startswith("%s %s is" % (figure.cell, figure.name))


def test_non_finite_figure_is_caught(found):
    values = {item.vector: item.hand if item.hand is not None else 1.0 for item in found.figures}
    values["cmim_6u5_ratio"] = float("nan")
    values["mirror_nmos_1to4_ratio"] = float("inf")
    missed = generated.misses(found.figures, values)
    print(missed)
    assert [line.split(" is ")[0] for line in missed] == ["mirror_nmos_1to4 ratio", "cmim_6u5 ratio"]


# Runs of the deck
def test_deck_on_the_schematic_meets_every_hand_value(found, schematic, tmp_path):
    values = generated.run("schematic", schematic, found.ports, found.figures, tmp_path / "run",
                           ngspice.simulator())
    assert values["mirror_nmos_1to4_ratio"] == pytest.approx(4, rel=TOLERANCE)
    assert values["rppd_1to2_ratio"] == pytest.approx(2, rel=TOLERANCE)
    assert values["cmim_6u5_ratio"] == pytest.approx(1, rel=TOLERANCE)
    assert abs(values["pair_pmos_short_imbalance"]) <= TOLERANCE
    assert abs(values["pair_pmos_abba_imbalance"]) <= TOLERANCE
    assert values["mirror_nmos_1to4_i_ref"] == pytest.approx(10e-6, rel=TOLERANCE)
    for figure in found.figures:
        assert values[figure.vector] > 0 or figure.kind == "imbalance", figure.vector
    assert not generated.misses(found.figures, values)


def kit_coefficient(name, pattern, section=None):
    """A coefficient of the kit's cap_cmim model, read here on its own from the model file."""
    text = (Kit(KIT).root / "libs.tech" / "ngspice" / "models" / name).read_text()
    if section:
        text = re.search(r"^\.LIB %s$(.*?)^\.ENDL" % section, text, re.M | re.S).group(1)
    return float(re.search(pattern, text).group(1))


def test_simulated_capacitance_matches_the_kit_coefficients(found, schematic, tmp_path):
    area = kit_coefficient("cornerCAP.lib", r"\.param cap_carea = ([0-9.eE+-]+)", "cap_typ")
    perimeter = kit_coefficient("capacitors_mod.lib", r"\.model cmim_core C \(.*CJSW=([0-9.eE+-]+)\)")
    entries = json.loads(SIZES.read_text())["capacitors"]
    values = generated.run("schematic", schematic, found.ports, found.figures, tmp_path / "run",
                           ngspice.simulator())
    for port, name in (("a", "CA"), ("b", "CB")):
        entry = entries[name]
        hand = entry["units"] * (area * entry["w"] * entry["l"] + perimeter * 2 * (entry["w"] + entry["l"]))
        print("%s: %.3f fF simulated, %.3f fF from cap_carea %g and CJSW %g"
              % (name, values["cmim_6u5_c_" + port] * 1e15, hand * 1e15, area, perimeter))
        assert values["cmim_6u5_c_" + port] == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("cell, old, new, message", [
    ("mirror_nmos_1to4", "XMNO_4 db g s vss sg13_lv_nmos w=2u l=1u ng=2\n", "",
     "mirror_nmos_1to4 ratio is 3.000000"),
    ("mirror_nmos_1to4", "XMNR_1 da g s vss", "XMNR_1 db g s vss",
     "Can't evaluate \"mirror_nmos_1to4_i_out / mirror_nmos_1to4_i_ref\""),
    ("rppd_1to2", "XRIN2_2 a_1 a2 vss rppd w=1u l=10u\n",
     "XRIN2_2 a_1 a_2 vss rppd w=1u l=10u\nXRIN2_3 a_2 a2 vss rppd w=1u l=10u\n", "rppd_1to2 ratio is 1.33"),
    ("cmim_6u5", "XCB_4 top_b bottom", "XCB_4 top_a bottom", "cmim_6u5 c_a is 322.075 fF"),
    ("pair_pmos_abba", "XMPD_4 db gb s vdd", "XMPD_4 da gb s vdd", "pair_pmos_abba imbalance"),
    pytest.param("cmim_6u5", "XCA_1 top_a bottom", "XCA_1 bottom top_a", "cmim_6u5", marks=pytest.mark.xfail(
        strict=True, reason="the kit's cap_cmim is the same from either plate at 1 MHz, so the bench can't see "
                            "a unit with its plates swapped")),
])
def test_wrong_netlist_is_caught(schematic, tmp_path, capsys, cell, old, new, message):
    folder = planted(schematic, tmp_path, cell, old, new)
    result = run_bench("--netlists", folder, "--folder", tmp_path / "run")
    output = capsys.readouterr()
    print(output.out + output.err)
    assert result == 1
    assert message in output.err


def test_swapped_subcircuit_ports_are_refused(schematic, tmp_path, capsys):
    folder = planted(schematic, tmp_path, "rppd_1to2", ".subckt rppd_1to2 a1 a2 b1 b2 vss",
                     ".subckt rppd_1to2 a1 b1 a2 b2 vss")
    assert run_bench("--netlists", folder, "--folder", tmp_path / "run") == 1
    error = capsys.readouterr().err
    print(error)
    assert "subcircuit rppd_1to2 has the ports a1 b1 a2 b2 vss, and the bench takes a1 a2 b1 b2 vss" in error


@pytest.mark.parametrize("change", ["missing", "empty", "other cell"])
def test_missing_or_wrong_netlist_fails(schematic, tmp_path, capsys, change):
    folder = tmp_path / "netlists"
    shutil.copytree(schematic, folder)
    path = folder / "cmim_6u5.spice"
    if change == "missing":
        path.unlink()
    elif change == "empty":
        path.write_text("")
    else:
        path.write_text(path.read_text().replace("cmim_6u5", "cmim_other"))
    assert run_bench("--netlists", folder, "--folder", tmp_path / "run") == 1
    error = capsys.readouterr().err
    print(error)
    assert "cmim_6u5" in error and ("is missing" in error or "is empty" in error or "holds 0 subcircuits" in error)


def test_bench_without_ngspice_fails(schematic, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run_bench("--netlists", schematic, "--folder", tmp_path / "run") == 1
    error = capsys.readouterr().err
    print(error)
    assert error == "error: ngspice is not on PATH\n"


def test_missing_extracted_netlist_fails(schematic, tmp_path, capsys):
    extracted = tmp_path / "extracted"
    shutil.copytree(schematic, extracted)
    (extracted / "rppd_1to2.spice").unlink()
    report = tmp_path / "generated.md"
    assert run_bench("--netlists", schematic, "--extracted", extracted, "--folder", tmp_path / "run",
                     "--report", report) == 1
    error = capsys.readouterr().err
    print(error)
    assert "rppd_1to2.spice is missing" in error
    assert not report.exists()


# Report
def test_report_gives_every_figure_on_both_sets(schematic, tmp_path):
    extracted = tmp_path / "extracted"
    shutil.copytree(schematic, extracted)
    path = extracted / "cmim_6u5.spice"
    path.write_text(path.read_text().replace(".ends", "Cw0 top_a bottom 10f\n.ends"))
    report = tmp_path / "generated.md"
    assert run_bench("--netlists", schematic, "--extracted", extracted, "--folder", tmp_path / "run",
                     "--report", report) == 0
    text = report.read_text()
    print(text)
    assert text.startswith(generated.HEADER)
    assert "Commit `" in text and "ngspice-" in text
    rows = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith(("| Cell", "| ---"))]
    assert len(rows) == 15
    assert "| C from top_a to bottom (CA) | 257.660 fF | 257.660 fF | 267.660 fF | +10.000 fF (+3.881 %) |" in text
    assert "| output over reference current | 4.000000 | 4.000000 | 4.000000 | 0.000000 (0.000 %) |" in text

    # Write over the command's own report
    assert run_bench("--netlists", schematic, "--folder", tmp_path / "run", "--report", report) == 0
    assert "| Cell | Figure | Hand value | Schematic |\n" in report.read_text()


def test_report_of_another_tool_is_left_alone(schematic, tmp_path, capsys):
    report = tmp_path / "notes.md"
    report.write_text("# Notes\n")
    assert run_bench("--netlists", schematic, "--folder", tmp_path / "run", "--report", report) == 1
    print(capsys.readouterr().err)
    assert report.read_text() == "# Notes\n"


def test_run_folder_with_other_files_is_refused(schematic, tmp_path, capsys):
    other = tmp_path / "run" / "schematic" / "notes.txt"
    other.parent.mkdir(parents=True)
    other.write_text("kept\n")
    assert run_bench("--netlists", schematic, "--folder", tmp_path / "run") == 1
    error = capsys.readouterr().err
    print(error)
    assert "which the bench did not write" in error
    assert other.read_text() == "kept\n"


def test_netlists_inside_the_run_folder_are_refused(schematic, tmp_path, capsys):
    netlists = tmp_path / "run" / "schematic"
    shutil.copytree(schematic, netlists)
    assert run_bench("--netlists", netlists, "--folder", tmp_path / "run") == 1
    error = capsys.readouterr().err
    print(error)
    assert "which a run would delete" in error
    assert (netlists / "cmim_6u5.spice").is_file()


def test_check_folder_refuses_a_kept_file_inside(tmp_path):
    with pytest.raises(GeneratedError, match="which a run would delete"):
        generated.check_folder(tmp_path, [tmp_path / "cells" / "cmim_6u5.spice"])


def test_default_sizes_file_is_found_from_another_folder(schematic, tmp_path):
    result = subprocess.run([sys.executable, "-m", "moopa.generated", "--netlists", str(schematic), "--folder",
                             "run"], capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "every schematic figure lies within" in result.stdout
