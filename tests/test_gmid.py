# gm/ID table checks
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from moopa.sizing import gmid
from moopa.sizing.gmid import GmidError

TABLE = "nmos_tt_27.csv"


@pytest.fixture(scope="session")
def tables(tables_folder):
    return gmid.load_tables(tables_folder)


def spoil(tables_folder, folder, body):
    """Link the tables into folder and give nmos tt 27 C its own file with the real hash line and then body."""
    for path in tables_folder.glob("*.csv"):
        if path.name != TABLE:
            (folder / path.name).symlink_to(path)
    hash_line = (tables_folder / TABLE).read_text().splitlines()[0]
    (folder / TABLE).write_text(hash_line + "\n" + body)


def run_cli(*arguments, environment=None):
    command = [sys.executable, "-m", "moopa.sizing.gmid", *arguments]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment or dict(os.environ))


def operating_point(device, gate, bias, finger_width, fingers, folder):
    """ngspice operating point of one device of fingers at VDS 0.6 V, tt 27 C, L 0.5 um, keyed by PSP name."""
    sign = -1 if device == "pmos" else 1
    deck = (CASES / "gmid_op.spice").read_text().format(
        device=device, process="tt", temp=27, gate=sign * gate, drain=sign * 0.6, bulk=-sign * bias,
        length=0.5, width=fingers * finger_width, fingers=fingers)
    (folder / "op.spice").write_text(deck)
    shutil.copyfile(os.path.join(os.environ["PDK_ROOT"], gmid.KIT, "libs.tech", "ngspice", ".spiceinit"),
                    folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "op.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=gmid.KIT))
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not gmid.ERROR_LINE.search(output), output
    values = {name: float(value) for name, value in re.findall(r"\[(\w+)\]\s*=\s*(\S+)", output)}
    assert set(values) == {"ids", "gm", "cgsol", "cgdol", "cjd"}, output
    return values


def gm_id_15(tables, device, finger_width, bias, out):
    return tables.at(device, "tt", 27, 0.5, 0.6, by="gm_id", value=15, out=out, wf=finger_width, vsb=bias)


@pytest.mark.parametrize("device, finger_width, bias, tolerance", [
    ("nmos", 5, 0, 0.02),
    ("pmos", 5, 0, 0.02),
    ("nmos", 2, 0.4, 0.02),
    ("pmos", 2, 0.4, 0.02),
    ("nmos", 1.5, 0.3, 0.03),
])
def test_table_point_matches_an_operating_point(device, finger_width, bias, tolerance, tables, tmp_path):
    # Look up the point at gm/ID 15
    gate = gm_id_15(tables, device, finger_width, bias, "vgs")
    current = gm_id_15(tables, device, finger_width, bias, "id_w")
    print("%s tt 27 C, L 0.5 um, wf %g um, VDS 0.6 V, VSB %g V: gm/ID 15 at VGS %.4f V, ID/W %.4g A/m"
          % (device, finger_width, bias, gate, current))

    # Simulate one device of two such fingers there, with the bulk set for the source-bulk voltage
    values = operating_point(device, gate, bias, finger_width, 2, tmp_path)

    # Compare
    current_op = values["ids"] / (2 * finger_width * 1e-6)
    gm_id_op = values["gm"] / values["ids"]
    print("operating point: ID/W %.4g A/m, gm/ID %.3f /V, must agree within %g %%"
          % (current_op, gm_id_op, 100 * tolerance))
    assert current_op == pytest.approx(current, rel=tolerance)
    assert gm_id_op == pytest.approx(15, rel=tolerance)


def compare_capacitances(tables, device, finger_width, bias, fingers, folder):
    gate = gm_id_15(tables, device, finger_width, bias, "vgs")
    values = operating_point(device, gate, bias, finger_width, fingers, folder)
    width = fingers * finger_width * 1e-6
    columns = [("cgso_w", "cgsol"), ("cgdo_w", "cgdol")]

    # Compare the drain junction of one finger only, because fingers of a device share drains
    if fingers == 1:
        columns.append(("cjd_w", "cjd"))
    for column, name in columns:
        table = gm_id_15(tables, device, finger_width, bias, column)
        print("%s: table %.4g F/m, %d-finger operating point %.4g F/m, must agree within 2 %%"
              % (column, table, fingers, values[name] / width))
        assert values[name] / width == pytest.approx(table, rel=0.02), column


@pytest.mark.parametrize("device, finger_width, bias", [
    ("nmos", 5, 0),
    ("pmos", 5, 0),
    ("nmos", 2, 0.4),
    ("pmos", 2, 0.4),
])
def test_capacitance_columns_match_a_one_finger_device(device, finger_width, bias, tables, tmp_path):
    print("%s, wf %g um, VSB %g V at gm/ID 15: overlap and drain junction columns against one finger"
          % (device, finger_width, bias))
    compare_capacitances(tables, device, finger_width, bias, 1, tmp_path)


@pytest.mark.xfail(strict=True, reason="product bug: cgso_w and cgdo_w come from one-finger devices, whose overlap "
                   "per width exceeds that of a multi-finger device (two 5 um fingers: nmos 19 %, pmos 11 % "
                   "more), yet Sizer.operate multiplies them by the whole width of every device")
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_overlap_columns_scale_to_two_fingers(device, tables, tmp_path):
    print("%s, two fingers of 5 um at gm/ID 15: overlap columns times the whole width against ngspice" % device)
    compare_capacitances(tables, device, 5, 0, 2, tmp_path)


def test_lookup_between_drain_voltages(tables):
    print("ID/W at gm/ID 15 between VDS 0.15 and 0.3 V and between 0.3 and 0.6 V, and clamped at 0.1 and 0.7 V")

    def density(vds):
        return tables.at("nmos", "tt", 27, 0.5, vds, by="gm_id", value=15, out="id_w")

    lowest, low, middle, high = (density(vds) for vds in (0.15, 0.3, 0.45, 0.6))
    print(lowest, low, middle, high)
    assert density(0.225) == pytest.approx((lowest + low) / 2)
    assert middle == pytest.approx((low + high) / 2)
    assert density(0.1) == lowest
    assert density(0.7) == high


def test_lookup_between_bulk_voltages_and_finger_widths(tables):
    print("ID/W at gm/ID 15 for VSB 0.2, 0.3 and 0.4 V, clamped at -0.1 and 0.8 V, and between 2 and 5 um fingers")
    low, middle, high = (tables.at("nmos", "tt", 27, 0.5, 0.6, by="gm_id", value=15, out="id_w", vsb=bias)
                         for bias in (0.2, 0.3, 0.4))
    print(low, middle, high)
    assert middle == pytest.approx((low + high) / 2)
    for bias, swept in ((-0.1, 0), (0.8, 0.6)):
        assert (tables.at("nmos", "tt", 27, 0.5, 0.6, by="gm_id", value=15, out="id_w", vsb=bias)
                == tables.at("nmos", "tt", 27, 0.5, 0.6, by="gm_id", value=15, out="id_w", vsb=swept))

    # Interpolate in log(wf), so the geometric mean of 2 and 5 um sits halfway
    narrow, middle, wide = (tables.at("nmos", "tt", 27, 0.5, 0.6, by="gm_id", value=15, out="vgs", wf=width)
                            for width in (2, 10 ** 0.5, 5))
    print(narrow, middle, wide)
    assert middle == pytest.approx((narrow + wide) / 2)


def test_reuse_and_remake(tables_folder, tmp_path):
    print("a second build reuses 17 tables and remakes the one with a changed hash line")
    for path in tables_folder.glob("*.csv"):
        shutil.copyfile(path, tmp_path / path.name)
    lines = (tmp_path / TABLE).read_text().splitlines(keepends=True)
    (tmp_path / TABLE).write_text("# deck sha256 0\n" + "".join(lines[1:]))
    with pytest.raises(GmidError, match="not made by the current sweep deck"):
        gmid.load_tables(tmp_path)
    times = {path.name: path.stat().st_mtime_ns for path in tmp_path.glob("*.csv")}

    gmid.build_tables(tmp_path, jobs=2)
    changed = [path.name for path in tmp_path.glob("*.csv") if path.stat().st_mtime_ns != times[path.name]]
    assert changed == [TABLE]
    assert (tmp_path / TABLE).read_text() == "".join(lines)


@pytest.mark.parametrize("case, message", [
    ("gmid_cut_line.csv", "line 5 has 10 fields, not 17"),
    ("gmid_not_a_number.csv", "line 5: gm_id is 'fast', not a number"),
    ("gmid_nan.csv", "line 5: gm_id is 'nan', not a number"),
    ("gmid_no_gm_id.csv", r"\(missing: gm_id\)"),
])
def test_garbled_table_fails(case, message, tables_folder, tmp_path):
    print("%s in place of %s must fail with: %s" % (case, TABLE, message))
    spoil(tables_folder, tmp_path, (CASES / case).read_text())
    with pytest.raises(GmidError, match=re.escape(str(tmp_path / TABLE)) + ".*" + message):
        gmid.load_tables(tmp_path)


def test_missing_empty_and_short_tables_fail(tables_folder, tmp_path):
    print("a missing, an empty and a short table each fail")
    spoil(tables_folder, tmp_path, "")
    (tmp_path / TABLE).unlink()
    with pytest.raises(GmidError, match="%s is missing" % re.escape(str(tmp_path / TABLE))):
        gmid.load_tables(tmp_path)

    (tmp_path / TABLE).write_text("")
    with pytest.raises(GmidError, match="%s is empty" % re.escape(str(tmp_path / TABLE))):
        gmid.load_tables(tmp_path)

    lines = (tables_folder / TABLE).read_text().splitlines(keepends=True)
    (tmp_path / TABLE).write_text("".join(lines[:-10]))
    with pytest.raises(GmidError, match="L 4 um, wf 10 um, VDS 0.6 V, VSB 0.6 V has 231 of the 241 gate voltages"):
        gmid.load_tables(tmp_path)


def test_table_missing_a_finger_width_fails(tables_folder, tmp_path):
    print("a table without the curves of 10 um fingers must fail")
    lines = (tables_folder / TABLE).read_text().splitlines(keepends=True)
    kept = [line for line in lines[2:] if line.split(",")[4] != "10"]
    assert len(kept) < len(lines) - 2
    spoil(tables_folder, tmp_path, lines[1] + "".join(kept))
    with pytest.raises(GmidError, match="L 0.13 um, wf 10 um, VDS 0.15 V, VSB 0 V has 0 of the 241 gate voltages"):
        gmid.load_tables(tmp_path)


def test_lookups_outside_the_tables_fail(tables):
    print("a gm/ID above the peak, an unswept L, a finger width outside the sweep, an unswept corner"
          " and a flat column each fail")
    with pytest.raises(GmidError, match="gm_id = 60 is outside the table"):
        tables.at("nmos", "tt", 27, 0.5, 0.6, by="gm_id", value=60, out="id_w")
    with pytest.raises(GmidError, match="L 0.35 um was not swept"):
        tables.at("nmos", "tt", 27, 0.35, 0.6, by="gm_id", value=15, out="id_w")
    for width in (0.2, 12):
        with pytest.raises(GmidError, match="wf %g um is outside the swept finger widths" % width):
            tables.at("nmos", "tt", 27, 0.5, 0.6, by="gm_id", value=15, out="id_w", wf=width)
    with pytest.raises(GmidError, match="no table of nmos sf at 27 C"):
        tables.at("nmos", "sf", 27, 0.5, 0.6, by="gm_id", value=15, out="id_w")
    with pytest.raises(GmidError, match="can't look up by vth"):
        tables.at("nmos", "tt", 27, 0.5, 0.6, by="vth", value=0.4, out="id_w")


def test_nokit_fails(tmp_path):
    print("python -m moopa.sizing.gmid --kit nokit must fail")
    result = run_cli("--out", str(tmp_path), "--kit", "nokit")
    print(result.stderr)
    assert result.returncode != 0
    assert "kit nokit is not installed" in result.stderr


def test_missing_tools_fail(tmp_path):
    print("the builder must fail without PDK_ROOT and without ngspice on PATH")
    environment = dict(os.environ)
    environment.pop("PDK_ROOT")
    result = run_cli("--out", str(tmp_path), environment=environment)
    print(result.stderr)
    assert result.returncode != 0 and "PDK_ROOT is not set" in result.stderr

    result = run_cli("--out", str(tmp_path), environment=dict(os.environ, PATH=""))
    print(result.stderr)
    assert result.returncode != 0 and "ngspice is not on PATH" in result.stderr


def test_failed_run_fails(tmp_path):
    print("a kit whose corner library lacks the MOS sections must fail every run")
    real = os.path.join(os.environ["PDK_ROOT"], gmid.KIT)
    kit = tmp_path / "pdk" / gmid.KIT
    tech = kit / "libs.tech" / "klayout" / "tech"
    (tech / "drc" / "rule_decks").mkdir(parents=True)
    shutil.copyfile(CASES / "two_layers.lyp", tech / "sg13g2.lyp")
    (tech / "drc" / "rule_decks" / "sg13g2_tech_default.json").write_text('{"drc_rules": {"grid": 0.005}}')
    ngspice = kit / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    shutil.copyfile(os.path.join(real, "libs.tech", "ngspice", ".spiceinit"), ngspice / ".spiceinit")
    (ngspice / "osdi").symlink_to(os.path.join(real, "libs.tech", "ngspice", "osdi"))
    shutil.copyfile(CASES / "gmid_no_sections.lib", ngspice / "models" / "cornerMOSlv.lib")

    result = run_cli("--out", str(tmp_path / "gmid"), "--jobs", "2",
                     environment=dict(os.environ, PDK_ROOT=str(tmp_path / "pdk")))
    print(result.stderr)
    assert result.returncode != 0
    assert "18 of 18 sweeps failed" in result.stderr
    assert "section definition mos_tt not found" in result.stderr
    assert not list((tmp_path / "gmid").glob("*.csv"))
