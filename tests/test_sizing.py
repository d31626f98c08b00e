# Sizing checks of amp_classab
import json
import math
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT, printed, run_ngspice
from moopa.corners import LIMITS
from moopa.kitmodels import KitModels
from moopa.pdk import FINGER_GRID_UM, MIN_FINGER_UM, KitError
from moopa.sizing import amp_classab, classab, smallsignal
from moopa.sizing.budget import Budgets

BRANCH = 20e-6
HALF = BRANCH / 2


def asks(at_even_split):
    """A loop that asks for at_even_split at half the branch, and for less as its floating device takes more."""
    return lambda current: at_even_split * HALF / current


@pytest.mark.parametrize("pmos_even, nmos_even", [(80e-6, 40e-6), (40e-6, 80e-6)])
def test_loops_agree_on_one_output_current(pmos_even, nmos_even):
    print("PMOS loop asks %g uA and NMOS loop %g uA at an even split of %g uA"
          % (pmos_even * 1e6, nmos_even * 1e6, BRANCH * 1e6))
    split = classab.solve(asks(pmos_even), asks(nmos_even), BRANCH)
    print("output %.3f uA, MAP %.3f uA, MAN %.3f uA" % (split.output * 1e6, split.pmos * 1e6, split.nmos * 1e6))

    # Check the split against the closed form of these loops
    assert split.pmos + split.nmos == pytest.approx(BRANCH, rel=1e-12)
    assert min(pmos_even, nmos_even) < split.output < max(pmos_even, nmos_even)
    assert split.output == pytest.approx((pmos_even + nmos_even) / 2, rel=1e-9)
    assert split.pmos == pytest.approx(BRANCH * pmos_even / (pmos_even + nmos_even), rel=1e-9)
    assert (split.pmos > split.nmos) == (pmos_even > nmos_even)
    assert (split.pmos_asks, split.nmos_asks) == (pytest.approx(pmos_even), pytest.approx(nmos_even))


@pytest.mark.parametrize("pmos_level, nmos_level", [(1e-3, 1e-6), (1e-6, 1e-3)])
def test_loops_that_never_agree_fail(pmos_level, nmos_level):
    print("PMOS loop near %g A and NMOS loop near %g A at every split" % (pmos_level, nmos_level))
    with pytest.raises(classab.LoopError, match="no split gives one output current"):
        classab.solve(lambda current: pmos_level - current, lambda current: nmos_level - current, BRANCH)


def test_empty_branch_fails():
    print("a branch of 0 A must fail")
    with pytest.raises(classab.LoopError, match="branch current must be positive"):
        classab.solve(asks(80e-6), asks(40e-6), 0.0)


def test_budget_rows_at_their_limits():
    print("rows either side of their limits, and a NaN value")
    rows = Budgets()
    rows.at_least("headroom, short", "tt", -1e-3, 0, "V")
    rows.at_least("headroom, spare", "tt", 1e-3, 0, "V")
    gm1, gm7 = 100e-6, 100e-6
    for gm9 in (99.9e-6, 100e-6):
        rows.at_least("gm7 + gm9 over gm1", "tt", (gm7 + gm9) / gm1, 2, "")
    rows.at_most("quiescent current", "tt", 155.001e-6, 155e-6, "A")
    rows.at_most("quiescent current", "ss_hot", math.nan, 155e-6, "A")
    for line in rows.report():
        print(line)

    # Check each row's status and margin
    assert [row.met for row in rows.rows] == [False, True, False, True, False, False]
    assert rows.rows[0].margin == pytest.approx(-1e-3)
    assert rows.rows[1].margin == pytest.approx(1e-3)
    assert rows.rows[2].value == pytest.approx(1.999)
    assert math.isnan(rows.rows[5].margin)
    assert rows.missed == [rows.rows[index] for index in (0, 2, 4, 5)]
    assert [line.endswith("MISSED") for line in rows.report()[1:]] == [True, False, True, False, True, True]


def test_sizing_without_tables_fails(tmp_path, capsys):
    print("sizing from an empty tables folder must fail")
    status = amp_classab.main(["--tables", str(tmp_path / "gmid"), "--out", str(tmp_path / "amp_classab.json")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert error.startswith("error: gm/ID table %s" % (tmp_path / "gmid")) and "is missing" in error
    assert not (tmp_path / "amp_classab.json").exists()


def test_sizing_with_a_garbled_table_fails(tables_folder, tmp_path, capsys):
    print("sizing with a garbled nmos tt 27 C table must fail and name the table")
    garbled = tmp_path / "gmid"
    garbled.mkdir()
    for path in tables_folder.glob("*.csv"):
        if path.name != "nmos_tt_27.csv":
            (garbled / path.name).symlink_to(path)
    hash_line = (tables_folder / "nmos_tt_27.csv").read_text().splitlines()[0]
    (garbled / "nmos_tt_27.csv").write_text(hash_line + "\n" + (CASES / "gmid_not_a_number.csv").read_text())

    status = amp_classab.main(["--tables", str(garbled), "--out", str(tmp_path / "amp_classab.json")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert error.startswith("error: gm/ID table %s line 5: gm_id is 'fast', not a number"
                            % (garbled / "nmos_tt_27.csv"))
    assert not (tmp_path / "amp_classab.json").exists()


def test_unknown_kit_fails():
    print("KitModels('nokit') must fail")
    with pytest.raises(KitError, match="kit nokit is not installed"):
        KitModels("nokit")


def test_sizing_run_writes_drawable_devices(tables_folder, tmp_path, capsys):
    print("sizing from the tables of %s" % tables_folder.relative_to(ROOT))
    out = tmp_path / "amp_classab.json"
    status = amp_classab.main(["--tables", str(tables_folder), "--out", str(out)])
    report = capsys.readouterr()
    assert status == 0, report.out + report.err
    print(report.out.splitlines()[-1])
    data = json.loads(out.read_text())

    # Check every finger against the grid and the least width
    for name, device in data["devices"].items():
        finger = device["w_unit"] / device["fingers"]
        steps = finger / FINGER_GRID_UM
        assert abs(steps - round(steps)) < 1e-6, "%s: finger of %.4g um is off the grid" % (name, finger)
        assert finger >= MIN_FINGER_UM - 1e-9, "%s: finger of %.4g um is too narrow" % (name, finger)
    print("%d devices, every finger on the %g um grid and at least %g um"
          % (len(data["devices"]), FINGER_GRID_UM, MIN_FINGER_UM))

    # Check the resistors and the ratio error of the feedback pair
    for name, resistor in data["resistors"].items():
        print("%s: %d segments of %g by %g um" % (name, resistor["segments"], resistor["w"], resistor["l"]))
        steps = resistor["l"] / FINGER_GRID_UM
        assert abs(steps - round(steps)) < 1e-6, "%s: segment of %g um is off the grid" % (name, resistor["l"])
    assert data["resistors"]["RIN"] == data["resistors"]["RFB"]
    assert data["resistors"]["RIN"]["segments"] % 2 == 0
    assert data["matching"]["RIN/RFB"]["ratio_sigma_pct"] > 0

    # Check that every corner of the specification has its estimates
    names = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    print("corners of the specification: %s" % ", ".join(names))
    assert names
    for name in names:
        estimate = data["estimates"][name]
        for figure in ("supply_current", "output_current", "dc_gain_db", "ugf_hz", "phase_margin_deg"):
            assert math.isfinite(estimate[figure]), "%s: %s is %r" % (name, figure, estimate[figure])


def simulated_rppd(folder, w, l, corner, temp, bends=0, postsim=0):
    """Resistance in ohms of one rppd in an ngspice operating point, fed by 10 uA."""
    deck = "\n".join([
        "* rppd of %g by %g um fed by 10 uA" % (w, l),
        ".lib cornerRES.lib res_%s" % corner,
        ".temp %d" % temp,
        "I1 0 a 10u",
        "XR a 0 0 rppd w=%gu l=%gu b=%d postsim=%d" % (w, l, bends, postsim),
        ".control",
        "set num_threads=1",
        "op",
        "print v(a)",
        ".endc",
        ".end",
        "",
    ])
    return printed(run_ngspice(folder, deck), "v(a)") / 10e-6


# The short segments make the bend length and the extracted share of the ends move R by 4 % or more
@pytest.mark.parametrize("corner, temp, length, bends, postsim", [
    ("typ", 27, 75, 0, 0), ("wcs", 125, 75, 0, 0), ("typ", 27, 2, 2, 0), ("typ", 27, 0.5, 0, 1)])
def test_rppd_matches_ngspice(corner, temp, length, bends, postsim, tmp_path):
    expected = KitModels().rppd(0.5, length, corner, temp, bends, postsim)
    simulated = simulated_rppd(tmp_path, 0.5, length, corner, temp, bends, postsim)
    print("rppd 0.5 by %g um, b=%d, postsim=%d at %s, %d C: KitModels %.1f ohm, ngspice %.1f ohm, must agree "
          "within 0.5 %%" % (length, bends, postsim, corner, temp, expected, simulated))
    assert expected == pytest.approx(simulated, rel=0.005)


def feedback_sizer(**changes):
    intent = dict(amp_classab.INTENT, feedback=dict(amp_classab.INTENT["feedback"], **changes))
    return amp_classab.Sizer(None, KitModels(), intent)


def test_feedback_segments_give_the_resistance():
    sizer = feedback_sizer(resistance=20e3, w=2, segments=4)
    sizer.size_feedback()
    resistor = sizer.resistors["RIN"]
    total = resistor["segments"] * sizer.models.rppd(resistor["w"], resistor["l"], "typ", 27)
    # Half a grid step on each of the four segments moves the string by up to 2.6 ohm
    print("RIN: %d segments of %g by %g um, %.1f ohm" % (resistor["segments"], resistor["w"], resistor["l"], total))
    assert sizer.resistors["RFB"] == resistor
    assert total == pytest.approx(20e3, abs=2.6)


def test_odd_feedback_segment_count_is_refused():
    refusal = "RIN and RFB: 3 segments a side can't share a centroid; the pattern A B B A needs an even count"
    with pytest.raises(amp_classab.SizingError, match=refusal):
        feedback_sizer(segments=3).size_feedback()


def test_resistance_under_its_contact_ends_is_refused():
    # The two ends of a 2 um segment, 17.5 ohm each, exceed its share of 25 ohm
    with pytest.raises(amp_classab.SizingError, match="4 rppd segments 2 um wide can't make 100 ohm"):
        feedback_sizer(resistance=100).size_feedback()


@pytest.mark.parametrize("name", ["RIN", "RB"])
@pytest.mark.parametrize("corner, temp", [("typ", 27), ("wcs", 125)])
def test_rppd_segment_matches_ngspice(sized, name, corner, temp, tmp_path):
    segment = sized["resistors"][name]
    expected = KitModels().rppd(segment["w"], segment["l"], corner, temp)
    simulated = simulated_rppd(tmp_path, segment["w"], segment["l"], corner, temp)
    print("%s segment of %g by %g um at %s, %d C: sheet and ends %.1f ohm, ngspice %.1f ohm, must agree within 0.5 %%"
          % (name, segment["w"], segment["l"], corner, temp, expected, simulated))
    assert expected == pytest.approx(simulated, rel=0.005)


def test_cmim_unit_matches_ngspice(sized, tmp_path):
    unit = sized["capacitors"]["CM1"]
    expected = KitModels().cmim(unit["w"], unit["l"], "typ")
    frequency = 1e6
    deck = "\n".join([
        "* one cap_cmim unit of CM1, %g by %g um, driven by 1 V AC" % (unit["w"], unit["l"]),
        ".lib cornerCAP.lib cap_typ",
        "VA a 0 dc 0 ac 1",
        "XC a 0 cap_cmim w=%gu l=%gu" % (unit["w"], unit["l"]),
        ".control",
        "set num_threads=1",
        "ac lin 1 %g %g" % (frequency, frequency),
        "print imag(i(VA))",
        ".endc",
        ".end",
        "",
    ])
    # The current flows into VA's negative terminal, so its imaginary part is negative
    simulated = -printed(run_ngspice(tmp_path, deck), "imag(i(va))") / (2 * math.pi * frequency)
    print("cap_cmim unit of CM1, %g by %g um at typ: area and perimeter %.2f fF, ngspice %.2f fF, "
          "must agree within 1 %%" % (unit["w"], unit["l"], expected * 1e15, simulated * 1e15))
    assert expected == pytest.approx(simulated, rel=0.01)


# Sample sigma of n normal samples has a relative standard error of 1 / sqrt(2 (n - 1)), 3.5 % at 400 samples,
# so the Monte Carlo sigma is held to the estimate within four of those (14 %).
MONTE_CARLO_SAMPLES = 400
MONTE_CARLO_TOLERANCE = 4 / math.sqrt(2 * (MONTE_CARLO_SAMPLES - 1))


def string_lines(name, resistor, top):
    """Instance lines of a resistor's segments in series from top to ground."""
    nodes = [top] + ["%s_%d" % (top, number) for number in range(1, resistor["segments"])] + ["0"]
    return ["X%s_%d %s %s 0 rppd w=%gu l=%gu" % (name, number, nodes[number - 1], nodes[number], resistor["w"],
                                                 resistor["l"])
            for number in range(1, resistor["segments"] + 1)]


def test_feedback_ratio_sigma_matches_monte_carlo(sized, tmp_path):
    pair = sized["resistors"]["RIN"], sized["resistors"]["RFB"]
    estimate = sized["matching"]["RIN/RFB"]["ratio_sigma_pct"]
    print("RIN and RFB: %d segments of %g by %g um each, Pelgrom ratio sigma %.4f %%"
          % (pair[0]["segments"], pair[0]["w"], pair[0]["l"], estimate))

    # Feed each string from its own source, and draw the kit's rppd mismatch at seeds 1 to N
    # The kit's gauss() draws its values while the netlist is read, so mc_source reads it again at each seed.
    deck = "\n".join([
        "* RIN and RFB of the sizing with the kit's rppd mismatch, seeds 1 to %d" % MONTE_CARLO_SAMPLES,
        ".lib cornerRES.lib res_typ_mismatch",
        "IIN 0 in 10u",
        *string_lines("RIN", pair[0], "in"),
        "IFB 0 fb 10u",
        *string_lines("RFB", pair[1], "fb"),
        ".control",
        "set num_threads=1",
        "let seed = 1",
        "while seed <= %d" % MONTE_CARLO_SAMPLES,
        "setseed $&seed",
        "mc_source",
        "op",
        "print v(in)/v(fb)",
        "let seed = seed + 1",
        "end",
        ".endc",
        ".end",
        "",
    ])
    folder = tmp_path / "monte_carlo"
    folder.mkdir()
    output = run_ngspice(folder, deck)
    ratios = np.array([float(line.split("=")[1]) for line in output.splitlines()
                       if line.strip().startswith("v(in)/v(fb) =")])
    assert len(ratios) == MONTE_CARLO_SAMPLES, output[-2000:]
    simulated = np.std(ratios, ddof=1) / np.mean(ratios) * 100
    print("Monte Carlo of %d seeds: ratio mean %.5f, sigma %.4f %%; estimate %.4f %%, simulation over estimate "
          "%.3f, must lie within %.1f %%" % (len(ratios), np.mean(ratios), simulated, estimate,
                                             simulated / estimate, MONTE_CARLO_TOLERANCE * 100))
    assert estimate == pytest.approx(KitModels().rppd_sigma(pair[0]["w"], pair[0]["l"], pair[0]["segments"])
                                     * math.sqrt(2) * 100, rel=1e-9)
    assert simulated == pytest.approx(estimate, rel=MONTE_CARLO_TOLERANCE)


def test_rc_pole_of_the_small_signal_model():
    resistance, capacitance = 10e3, 1e-12
    expected = 1 / (2 * math.pi * resistance * capacitance)
    model = smallsignal.Model(["in", "out"])
    model.admittance("in", "out", conductance=1 / resistance)
    model.admittance("out", None, capacitance=capacitance)
    gain = np.abs(model.response("in")[:, model.index["out"]])

    # Find the -3 dB point between the two samples around it, in log frequency
    below = np.flatnonzero(gain < 1 / math.sqrt(2))[0]
    assert below > 0
    frequencies = np.log10(smallsignal.FREQUENCIES[below - 1:below + 1])
    pole = 10 ** np.interp(-1 / math.sqrt(2), -gain[below - 1:below + 1], frequencies)
    print("RC of 10 kohm and 1 pF: pole %.4g Hz, expected %.4g Hz, must agree within 1 %%" % (pole, expected))
    assert pole == pytest.approx(expected, rel=0.01)
