# Bench decks and their posts
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from moopa import benches, corners, ngspice
from moopa.analysis import loop as loop_analysis
from moopa.benches import BenchError

NETLIST = ROOT / "build" / "netlist" / "amp_classab.spice"
TYPICAL = corners.corners()[0]


@pytest.fixture(scope="module")
def tools():
    return ngspice.simulator()


@pytest.fixture(scope="module")
def netlist():
    assert NETLIST.is_file(), "%s is missing; make it with make netlist" % NETLIST
    return NETLIST.read_text()


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join("%.8e" % value for value in row) + "\n"
                                                      for row in rows))


# Rendering
def test_render_gives_the_point_and_the_marker():
    text = benches.render("powerup", TYPICAL, params={"tramp": "1u"})
    print(text.splitlines()[:8])
    assert text.startswith("* powerup at tt, 1.2 V, 27 C\n")
    assert ".param vdd=1.2 tramp=1u\n" in text and ".lib cornerMOSlv.lib mos_tt\n" in text
    assert text.index("echo " + benches.END_MARKER) < text.index(".endc")


def test_render_seeds_before_the_run():
    text = benches.render("supply", TYPICAL, seed=7)
    lines = text.splitlines()
    print(lines[:4])
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in lines
    assert lines.index("setseed 7") == lines.index(".control") + 1 and lines.index("mc_source") < lines.index("op")


def test_render_without_a_parameter_fails():
    with pytest.raises(BenchError, match="needs the parameters tramp") as error:
        benches.render("powerup", TYPICAL)
    print("refused: %s" % error.value)


def test_render_of_a_missing_deck_fails():
    with pytest.raises(BenchError, match="nosuch.spice is missing"):
        benches.render("nosuch", TYPICAL)


def test_render_of_a_deck_with_two_control_sections_fails(tmp_path, monkeypatch):
    (tmp_path / "twice.spice").write_text("* twice\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(benches, "BENCHES", tmp_path)
    with pytest.raises(BenchError, match="exactly one .control section"):
        benches.render("twice", TYPICAL)


# Posts on files written here
def two_pole_break(path, frequencies, gain=3000.0, first=1e4, second=40e6):
    s = 2j * np.pi * frequencies
    loop = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    rows = np.column_stack([frequencies, loop.real, loop.imag])
    write_table(path / benches.BREAK_FILE, ["frequency", "loop_gain", "loop_gain"], rows)


def test_post_prints_the_figures_of_a_loop(tmp_path, capsys):
    frequencies = np.logspace(1, math.log10(3e9), 426)
    two_pole_break(tmp_path, frequencies)
    assert benches.main(["loop_break", "--dir", str(tmp_path), "--plot", str(tmp_path / "bode.png")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    values = dict(re.findall(r"^(\w+) = (\S+)$", printed, re.M))
    assert float(values["dc_gain_db"]) == pytest.approx(20 * math.log10(3000), abs=1e-3)
    assert "note: the phase never reaches -180 deg below 3000 MHz" in printed and "gm_db" not in values
    assert (tmp_path / "bode.png").stat().st_size > 10000


@pytest.mark.parametrize("stop, points, message", [
    (9683.47, 200, "stops at 9683.47 Hz"),
    (0.999e9, 400, "stops at 9.99e+08 Hz"),
    (1e9, 400, ""),
    (3e9, 339, "fewer than 40 a decade"),
    (3e9, 340, ""),
])
def test_post_refuses_a_cut_or_thin_sweep(tmp_path, capsys, stop, points, message):
    two_pole_break(tmp_path, np.logspace(1, math.log10(stop), points))
    result = benches.main(["loop_break", "--dir", str(tmp_path), "--no-plot"])
    printed = capsys.readouterr().out
    print("%d points from 10 Hz to %g Hz: %s" % (points, stop, printed))
    assert result == (1 if message else 0)
    assert message in printed


@pytest.mark.parametrize("bench, text, message", [
    ("loop", None, "missing"),
    ("loop", "", "empty"),
    ("loop_break", "frequency loop_gain loop_gain\n1.0e+01 3.0e+03 -1.9e+00\n2.0e+01 3.0e+O3 -3.8e+00\n", ""),
    ("step", "time in_v out_v\n0 0.595\n", ""),
])
def test_post_on_a_bad_file_fails(tmp_path, capsys, bench, text, message):
    if text is not None:
        (tmp_path / benches.POSTED[bench]).write_text(text)
    assert benches.main([bench, "--dir", str(tmp_path), "--no-plot"]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert printed.startswith("error: %s: " % bench) and message in printed and " = " not in printed


def test_post_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert benches.main(["loop", "--no-plot"]) == 1
    assert "give --dir or set SIGNOFF_DIR" in capsys.readouterr().err


# Runs of the decks
@pytest.fixture(scope="module")
def typical_runs(tmp_path_factory, tools, netlist):
    folder = tmp_path_factory.mktemp("benches")
    runs = {}
    for name in ("loop", "loop_break"):
        runs[name] = (folder / name, benches.run(name, TYPICAL, netlist, folder / name, tools))

    # Step where the output rings through both edges of the band
    fast_cold = [point for point in corners.corners() if point.name == "ff_cold"][0]
    runs["step"] = (folder / "step", benches.run("step", fast_cold, netlist, folder / "step", tools,
                                                 last=STEP_MEASURES))
    return runs


# ngspice's own measures of the step, a second reading of the same run
STEP_MEASURES = (
    "meas tran final find v(out) at=0.999u",
    "meas tran peak max v(out) from=101n to=1u",
    "let upper = final + 100u",
    "let lower = final - 100u",
    "meas tran last_upper when v(out)=$&upper cross=last",
    "meas tran last_lower when v(out)=$&lower cross=last",
    "let step_peak = peak",
    "print step_peak",
)


def test_probe_agrees_with_the_broken_loop_at_tt(typical_runs):
    probe = dict(benches.loop_figures(typical_runs["loop"][0])[0])
    broken = dict(benches.POSTS["loop_break"](typical_runs["loop_break"][0])[0])
    print("probe:       %s" % probe)
    print("broken loop: %s" % broken)
    assert abs(probe["dc_gain_db"] - broken["dc_gain_db"]) <= 0.5
    assert abs(probe["pm_deg"] - broken["pm_deg"]) <= 2


def test_step_figures_agree_with_ngspice_measures(typical_runs):
    folder, output = typical_runs["step"]
    figures = dict(benches.step_figures(folder)[0])
    values = ngspice.read_values(output, ["final", "step_peak", "last_upper", "last_lower"], benches.END_MARKER)
    overshoot = (values["step_peak"] - values["final"]) / 0.01 * 100
    settling = max(values["last_upper"], values["last_lower"]) - 100e-9
    print("post: %s; ngspice: overshoot %.2f %%, settling %.1f ns" % (figures, overshoot, settling * 1e9))
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.2)
    assert figures["settle_ns"] == pytest.approx(settling * 1e9, abs=2)


def test_post_as_signoff_runs_it(typical_runs, tmp_path):
    folder = typical_runs["loop"][0]
    result = subprocess.run([sys.executable, "-m", "moopa.benches", "loop", "--plot", str(tmp_path / "loop.png")],
                            cwd=tmp_path, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    names = re.findall(r"^(\w+) = ", result.stdout, re.M)
    assert names == ["dc_gain_db", "ugf_mhz", "pm_deg", "gm_db"]


# Step post on records written here
def step_record(path, ratio):
    times = np.linspace(0, 1e-6, 5001)
    source = np.where(times < 100e-9, 0.595, 0.605)
    after = np.clip(times - 100e-9, 0, None)
    period = 13e-9
    ringing = -0.01 * np.exp(np.log(ratio) * 2 * after / period) * np.cos(2 * np.pi * after / period)
    output = np.where(times < 100e-9, 0.595, 0.605 + ringing)
    write_table(path / benches.STEP_FILE, ["time", "in_v", "out_v"], np.column_stack([times, source, output]))


@pytest.mark.parametrize("ratio, result", [(0.4, 0), (0.6, 1)])
def test_step_post_fails_on_ringing_that_does_not_halve(tmp_path, capsys, ratio, result):
    step_record(tmp_path, ratio)
    assert benches.main(["step", "--dir", str(tmp_path), "--plot", str(tmp_path / "step.png")]) == result
    printed = capsys.readouterr().out
    print("ratio %.1f a half-cycle: %s" % (ratio, printed))
    assert ("overshoot_pct = " in printed) == (result == 0)


def test_step_at_the_corners_without_a_netlist_fails(tmp_path, capsys):
    assert benches.main(["corners", "step", "--netlist", str(tmp_path / "none.spice"),
                         "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "none.spice is missing" in error


@pytest.mark.parametrize("deviations, worst", [
    ((900e-6, -300e-6, 135e-6), 0.45),
    ((900e-6, -405e-6, 121.5e-6), 0.45),
    ((900e-6,), 0.0),
    ((), 0.0),
])
def test_worst_ratio_of_successive_extrema(deviations, worst):
    extrema = [(index * 7e-9, deviation) for index, deviation in enumerate(deviations)]
    print("extrema %s uV: worst ratio %.3f" % ([round(value * 1e6, 1) for value in deviations],
                                                benches.worst_ratio(extrema)))
    assert benches.worst_ratio(extrema) == pytest.approx(worst)


def test_corners_refuse_a_bench_without_a_post(capsys):
    with pytest.raises(SystemExit) as stop:
        benches.main(["corners", "supply"])
    error = capsys.readouterr().err
    print(error)
    assert stop.value.code == 2 and "invalid choice: 'supply'" in error
