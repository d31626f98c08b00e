# Schematic study checks
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT
from moopa import benches, corners, ngspice, study
from moopa import netlist as netlist_module
from moopa.study import Figures, Instance, StudyError
from moopa.sizing.budget import Budgets

SIZES = ROOT / "build" / "sizing" / "amp_classab.json"
ESTIMATE = {"supply_current": 135e-6, "ugf_hz": 26e6, "phase_margin_deg": 63, "dc_gain_db": 75,
            "offset_sigma": 1.2e-3, "output_current": 70e-6, "map_current": 8e-6, "man_current": 5e-6,
            "gain_margin_db": 9.0,
            "margins": {path: 0.1 for path in study.BUDGETED_PATHS + study.CORNER_ONLY_PATHS}}
FREQUENCIES = np.logspace(1, math.log10(3e9), round(math.log10(3e9 / 10) * 50) + 1)


def polar(magnitude_db, phase_deg):
    return 10 ** (np.asarray(magnitude_db) / 20) * np.exp(1j * np.radians(phase_deg))


def good_figures():
    """Figures that meet every budget at the three corners."""
    figures = []
    for point in corners.corners():
        figures.append(Figures(point, iq=140e-6, offset=0.2e-3, dc_gain_db=72, ugf_hz=25e6, phase_margin_deg=64,
                               gain_margin_db=10, power_up={ramp: (0.3e-3, 140e-6) for ramp in study.RAMPS},
                               overshoot=0.09, settling=40e-9, step_ratio=0.41,
                               saturation={"M10": (0.02, "XM10"), "MS1": (-0.3, "XMS1")}))
    return figures


def row(rows, name, point):
    found = [item for item in rows.rows if item.name == name and item.point == point]
    assert len(found) == 1, "no single row %s at %s" % (name, point)
    return found[0]


# Loop arithmetic
def test_two_pole_loop_phase_margin():
    # Put the second pole at the unity-gain frequency, so PM = 180 - atan(fu / p1) - 45
    first, unity = 100.0, 1e6
    gain = math.sqrt(2) * math.hypot(1, unity / first)
    s = 1j * FREQUENCIES
    loop = gain / ((1 + s / first) * (1 + s / unity))
    expected = 180 - math.degrees(math.atan(unity / first)) - 45
    print("two-pole loop: A0 %.1f dB, poles at %g Hz and %g Hz, hand PM %.3f deg"
          % (20 * math.log10(gain), first, unity, expected))
    dc_gain, ugf, phase_margin, gain_margin = study.loop_figures(FREQUENCIES, loop)
    print("study: A0 %.2f dB, UGF %.4g Hz, PM %.3f deg, GM %s dB" % (dc_gain, ugf, phase_margin, gain_margin))
    assert phase_margin == pytest.approx(expected, abs=0.5)
    assert ugf == pytest.approx(unity, rel=0.01)
    assert math.isinf(gain_margin)


@pytest.mark.parametrize("first, second", [(8, 15), (15, 8)])
def test_least_gain_margin_over_two_crossings(first, second):
    # Phase down through -180 deg, back above and down again
    position = np.log10(FREQUENCIES)
    phase = np.interp(position, [1, 5, 6, 7, 8, 9.5], [-90, -170, -200, -170, -200, -250])
    down_first, down_second = 5 + 1 / 3, 7 + 1 / 3
    magnitude = np.interp(position, [1, 4, down_first, down_second, 9.5], [60, 10, -first, -second, -40])
    print("crossings at 10^%.2f Hz and 10^%.2f Hz with gain margins of %g dB and %g dB"
          % (down_first, down_second, first, second))
    gain_margin = study.loop_figures(FREQUENCIES, polar(magnitude, phase))[3]
    print("study gain margin: %.3f dB" % gain_margin)
    assert gain_margin == pytest.approx(min(first, second), abs=0.1)


# Judging
@pytest.mark.parametrize("figure, corner, name, value, met", [
    ("phase_margin_deg", "tt", "phase margin", 59.99, False),
    ("phase_margin_deg", "tt", "phase margin", 60.0, True),
    ("step_ratio", "ff_cold", "step, ratio of successive extrema", 0.5, True),
    ("step_ratio", "ff_cold", "step, ratio of successive extrema", 0.5001, False),
])
def test_row_just_either_side_of_its_limit(figure, corner, name, value, met):
    figures = good_figures()
    setattr([result for result in figures if result.point.name == corner][0], figure, value)
    rows = study.judge(figures, ESTIMATE)
    verdict = row(rows, name, corner).met
    print("%s %.4f at %s: %s" % (name, value, corner, "met" if verdict else "missed"))
    assert verdict is met
    assert len(rows.missed) == (0 if met else 1)


def test_power_up_error_over_5_mv_is_missed():
    figures = good_figures()
    figures[1].power_up[100e-6] = (5.001e-3, 140e-6)
    rows = study.judge(figures, ESTIMATE)
    print("power-up error 5.001 mV at ss_hot after the 100 us ramp, missed: %s"
          % [(item.name, item.point) for item in rows.missed])
    assert [(item.name, item.point) for item in rows.missed] == [("power-up error, 100 us ramp", "ss_hot")]


@pytest.mark.parametrize("drain, met", [(0.149, False), (0.151, True)])
def test_saturation_by_one_millivolt(drain, met):
    instance = Instance("XM11", "M11", "nmos")
    values = {study.op_vector(instance, "vds"): drain, study.op_vector(instance, "vdss"): 0.150,
              study.op_vector(instance, "ids"): 5e-6}
    figures = good_figures()
    figures[2].saturation = study.saturation(values, [instance])
    rows = study.judge(figures, ESTIMATE)
    margin = row(rows, "saturation, M11", "ff_cold")
    print("M11 at ff_cold with VDS %.3f V and VDSAT 0.150 V: margin %.1f mV, %s"
          % (drain, margin.value * 1e3, "in saturation" if margin.met else "out of saturation"))
    assert margin.met is met


def test_triode_devices_are_not_judged():
    rows = study.judge(good_figures(), ESTIMATE)
    print("MS1 at -0.3 V margin on every corner is left out; rows missed: %d" % len(rows.missed))
    assert not [item for item in rows.rows if item.name == "saturation, MS1"]
    assert not rows.missed


def test_missing_figure_is_missed():
    figures = good_figures()
    figures[0].ugf_hz = math.nan
    rows = study.judge(figures, ESTIMATE)
    print("no UGF at tt: missed %s" % [(item.name, item.point) for item in rows.missed])
    assert not row(rows, "unity-gain frequency", "tt").met
    assert not row(rows, "UGF estimate, relative error", "tt").met


# Step
def test_step_that_rings_is_missed():
    figures = good_figures()
    figures[0].step_ratio = math.nan
    figures[0].step_error = "ringing"
    rows = study.judge(figures, ESTIMATE)
    print("missed: %s" % [(item.name, item.point) for item in rows.missed])
    assert [(item.name, item.point) for item in rows.missed] == [("step, ratio of successive extrema", "tt")]


# Runs
@pytest.fixture(scope="module")
def tools():
    return ngspice.simulator()


def test_failed_run_is_listed(tmp_path, tools):
    tasks = [("tt_op", "* broken run\nXbad in 0 nosuch\n.end\n", "* no netlist\n", tmp_path / "tt_op", tools)]
    with pytest.raises(StudyError, match="1 of 1 ngspice runs failed") as error:
        study.run_all(tasks, 1)
    print("refused: %s" % error.value)
    assert "tt_op: ngspice output" in str(error.value) and "unknown subckt: xbad" in str(error.value)


def test_pool_workers_see_the_environment_of_each_run(tmp_path, monkeypatch):
    program = tmp_path / "fake" / "ngspice"
    program.parent.mkdir()
    shutil.copyfile(CASES / "ngspice_fake.sh", program)
    program.chmod(0o755)
    tools = ngspice.Simulator(str(program), str(CASES / "ngspice_fake.spiceinit"), "nokit")

    # Run two pools, the second after the stand-in's case was changed
    for run in range(2):
        case = tmp_path / ("case_%d.out" % run)
        case.write_text("iq_ua = %d\n%s\n" % (140 + run, benches.END_MARKER))
        monkeypatch.setenv("NGSPICE_CASE", str(case))
        folder = tmp_path / ("run_%d" % run)
        outputs = study.run_all([("tt_op", "* deck\n.end\n", "* netlist\n", folder, tools)], 1)
        print("pool %d printed %s" % (run, case.name))
        assert Path(outputs["tt_op"]).read_text() == case.read_text()


def test_study_without_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = study.main(["--jobs", "1", "--out", str(tmp_path / "study"), "--report", str(tmp_path / "sizing.rst")])
    error = capsys.readouterr().err
    print(error)
    assert result == 1
    assert error == "error: ngspice is not on PATH\n"


# Planted start-up bug
@pytest.fixture(scope="module")
def sizes():
    assert SIZES.is_file(), "%s is missing; make it with make sizing" % SIZES
    return SIZES


def test_power_up_without_ms1_fails(tmp_path, tools, sizes):
    point = next(point for point in corners.CROSSINGS if point.name == "slow_cold")

    # Patch a copy of the templates
    templates = tmp_path / "templates"
    shutil.copytree(ROOT / "moopa" / "templates", templates)
    patch = ROOT / "tests" / "faults" / "no_startup.patch"
    result = subprocess.run(["patch", "-p3", "-d", str(templates), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = netlist_module.render("amp_classab", sizes, templates)
    assert "XMS1 " not in patched and "XMS2_1 " in patched
    print("patched the template copy: MS1 removed")

    # Power up both netlists after the 100 us ramp
    errors = {}
    for name, netlist in (("without MS1", patched), ("as drawn", netlist_module.render("amp_classab", sizes))):
        error, iq = study.power_up(netlist, point, 100e-6, tmp_path / name.replace(" ", "_"), tools)
        errors[name] = error
        print("%s at slow_cold, 100 us ramp: output error %.2f mV, Iq %.1f uA" % (name, error * 1e3, iq * 1e6))
    assert errors["without MS1"] > 20 * study.POWER_UP_ERROR
    assert errors["as drawn"] <= study.POWER_UP_ERROR


# Report
def test_report_lists_a_missed_row(tmp_path, sizes):
    figures = good_figures()
    figures[0].phase_margin_deg = 59.5
    rows = study.judge(figures, ESTIMATE)
    run = {"date": "the test run", "ngspice": "ngspice under test", "revision": "test"}
    path = tmp_path / "sizing.rst"
    study.write_report(path, sizes, figures, [-1e-3, 0.5e-3, 1.5e-3], {"tt": ESTIMATE}, rows, run)
    text = path.read_text()
    print("report of %d lines, first: %s" % (len(text.splitlines()), text.splitlines()[0]))
    assert text.startswith(".. Generated by make study (python -m moopa.study); edit moopa/templates/sizing.rst.j2")
    assert "- phase margin at tt: 59.5 deg, at least 60 deg" in text
    assert "MB1" in text and "ngspice under test" in text


def test_estimates_without_a_headroom_margin_fail():
    estimate = dict(ESTIMATE, margins={"pair and tail": 0.1})
    with pytest.raises(StudyError, match="no headroom margin of M5 and M7 above gp"):
        study.estimate_points({"tt": estimate})


def test_least_margin_is_found_in_either_order():
    for first, second in ((0.05, 0.02), (0.02, 0.05)):
        margins = {path: 0.1 for path in study.BUDGETED_PATHS}
        margins["pair and tail"], margins["M11 and M9 below gn"] = first, second
        point = study.estimate_points({"tt": dict(ESTIMATE, margins=margins)})["tt"]
        print("margins %.2f and %.2f V give the least %.2f V at %s" % (first, second, point["least_margin"],
                                                                     point["least_path"]))
        assert point["least_margin"] == 0.02


@pytest.mark.parametrize("sigma, met", [(1.49e-3, True), (1.51e-3, False), (0.67e-3, True), (0.66e-3, False)])
def test_offset_sigma_is_held_to_the_estimate_both_ways(sigma, met):
    print("simulated sigma %.2f mV against an estimate of 1 mV must be %s" % (sigma * 1e3, "met" if met else "missed"))
    rows = Budgets()
    study.judge_mismatch(rows, sigma, {"offset_sigma": 1e-3})
    assert (not rows.missed) == met


def test_offset_sigma_without_an_estimate_is_missed():
    rows = Budgets()
    study.judge_mismatch(rows, 1e-3, {})
    print(rows.report())
    assert len(rows.missed) == 2


def test_crossing_shortfalls_leave_out_the_corners():
    margins = dict(ESTIMATE["margins"], **{"M10 and M8 below md": -0.03})
    estimates = {"tt": dict(ESTIMATE, margins=margins), "fast_hot_low": dict(ESTIMATE, margins=margins)}
    items = study.crossing_shortfalls(estimates, ["tt"])
    print(items)
    assert items == ["M10 and M8 below md at fast_hot_low: -30.0 mV"]
