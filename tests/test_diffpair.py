# Differential pair generator
import re

import pytest

from conftest import CASES, FIRST_CUT, run_check, run_generator, run_netlist
from gds import centroid, gates_by_net, unit_labels
from moopa.cells import PAIRS

GRID_NM = 5


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_centroids_coincide(first_cut_gds, cell):
    dbu, gates = gates_by_net(first_cut_gds / (cell + ".gds"), cell)
    assert len(gates["ga"]) == 8 and len(gates["gb"]) == 8, {net: len(boxes) for net, boxes in gates.items()}
    side_a = centroid(gates["ga"])
    side_b = centroid(gates["gb"])
    print("%s: A at (%.1f, %.1f) nm, B at (%.1f, %.1f) nm" % (cell, *side_a, *side_b))
    assert abs(side_a[0] - side_b[0]) * dbu * 1000 <= GRID_NM
    assert abs(side_a[1] - side_b[1]) * dbu * 1000 <= GRID_NM


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_dummies_at_both_ends_of_every_row(first_cut_gds, cell):
    rows = 1 if PAIRS[cell]["style"] == "abba" else 2
    dbu, gates = gates_by_net(first_cut_gds / (cell + ".gds"), cell)
    assert len(gates["vss"]) == 2 * 2 * rows
    assert unit_labels(first_cut_gds / (cell + ".gds")) == {"M1": 4, "M2": 4, "dummy": 2 * rows}

    # Check that a dummy is the outermost gate of each row on both sides
    for row_y in sorted({box.center().y for box in gates["vss"]}):
        row = [box for boxes in gates.values() for box in boxes if box.center().y == row_y]
        row.sort(key=lambda box: box.left)
        assert row[0] in gates["vss"] and row[-1] in gates["vss"]


def test_finger_of_029_is_refused(tmp_path):
    result = run_generator(CASES / "finger_029.json", tmp_path, ["diffpair_abba"])
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "M1" in result.stderr and "0.29 um is under 0.3 um" in result.stderr
    assert not (tmp_path / "diffpair_abba.gds").exists()


def test_finger_of_030_is_drawn(tmp_path):
    result = run_generator(CASES / "finger_030.json", tmp_path, ["diffpair_abba"])
    assert result.returncode == 0, result.stderr
    dbu, gates = gates_by_net(tmp_path / "diffpair_abba.gds", "diffpair_abba")
    widths = {round(box.height() * dbu, 3) for boxes in gates.values() for box in boxes}
    assert widths == {0.3}


def test_finger_off_grid_is_refused(tmp_path):
    result = run_generator(CASES / "finger_off_grid.json", tmp_path, ["diffpair_abba"])
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "M1" in result.stderr and "grid" in result.stderr


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_odd_unit_count_is_refused(tmp_path, cell):
    result = run_generator(CASES / "odd_units.json", tmp_path, [cell])
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "M1" in result.stderr and "even unit count" in result.stderr


def test_units_past_the_bound_are_refused(tmp_path):
    sizes = CASES / "units_257.json"
    for result in (run_generator(sizes, tmp_path, ["diffpair_abba"]), run_netlist(sizes, tmp_path, ["diffpair_abba"])):
        print(result.stderr.strip())
        assert result.returncode == 1
        assert "%s: the 'units' of device M2 is 257, over the bound of 256 units" % sizes in result.stderr
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.spice"))


def test_units_at_the_bound_are_drawn_and_pass_the_check(tmp_path):
    result = run_generator(CASES / "units_256.json", tmp_path, ["diffpair_cross"])
    assert result.returncode == 0, result.stdout + result.stderr
    result = run_check(tmp_path / "diffpair_cross.gds")
    assert result.returncode == 0
    assert "pass 512 units of M1, M2 and 4 dummies" in result.stdout


def netlist_widths(path):
    """Total gate width in um on each gate net of a rendered test cell."""
    totals = {}
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        width = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
        totals[fields[2]] = totals.get(fields[2], 0.0) + width
    return totals


@pytest.mark.parametrize("case, wide, narrow", [("unequal_a_wide", "ga", "gb"), ("unequal_b_wide", "gb", "ga")])
@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_unequal_widths_reach_gds_and_netlist(tmp_path, cell, case, wide, narrow):
    sizes = CASES / (case + ".json")
    assert run_generator(sizes, tmp_path, [cell]).returncode == 0
    assert run_netlist(sizes, tmp_path, [cell]).returncode == 0

    dbu, gates = gates_by_net(tmp_path / (cell + ".gds"), cell)
    drawn = {net: round(sum(box.height() for box in gates[net]) * dbu, 3) for net in ("ga", "gb")}
    rendered = netlist_widths(tmp_path / (cell + ".spice"))
    print("%s %s: drawn %s, rendered %s" % (cell, case, drawn, rendered))
    assert drawn[wide] == pytest.approx(40.0) and drawn[narrow] == pytest.approx(32.0)
    assert rendered[wide] == pytest.approx(40.0) and rendered[narrow] == pytest.approx(32.0)

    # Check that the centroids still coincide with unequal sides
    side_a, side_b = centroid(gates["ga"]), centroid(gates["gb"])
    assert abs(side_a[0] - side_b[0]) * dbu * 1000 <= GRID_NM
    assert abs(side_a[1] - side_b[1]) * dbu * 1000 <= GRID_NM


@pytest.mark.parametrize("case", ["garbled", "no_length", "width_as_text", "missing"])
def test_bad_sizes_file_fails(tmp_path, case):
    sizes = CASES / (case + ".json")
    layout = run_generator(sizes, tmp_path)
    netlist = run_netlist(sizes, tmp_path)
    print(layout.stderr.strip())
    print(netlist.stderr.strip())
    for result in (layout, netlist):
        assert result.returncode != 0
        assert result.stderr.startswith("error: ") and str(sizes.name) in result.stderr
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.spice"))


def test_nokit_fails(tmp_path):
    result = run_generator(FIRST_CUT, tmp_path, kit="nokit")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "kit nokit is not installed" in result.stderr
