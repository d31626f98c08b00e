# Sizing checks of amp_classab
import json
import math
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT, printed, run_ngspice
from moopa.corners import LIMITS
from moopa.pdk import FINGER_GRID_UM, MIN_FINGER_UM, KitError
from moopa.sizing import amp_classab, classab, smallsignal
from moopa.sizing.budget import Budgets
from moopa.sizing.kitmodels import KitModels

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

    # Check that every corner of the specification has its estimates
    names = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    print("corners of the specification: %s" % ", ".join(names))
    assert names
    for name in names:
        estimate = data["estimates"][name]
        for figure in ("supply_current", "output_current", "dc_gain_db", "ugf_hz", "phase_margin_deg"):
            assert math.isfinite(estimate[figure]), "%s: %s is %r" % (name, figure, estimate[figure])


# The short segments make the bend length and the extracted share of the ends move R by 4 % or more
@pytest.mark.parametrize("corner, temp, length, bends, postsim", [
    ("typ", 27, 75, 0, 0), ("wcs", 125, 75, 0, 0), ("typ", 27, 2, 2, 0), ("typ", 27, 0.5, 0, 1)])
def test_rppd_matches_ngspice(corner, temp, length, bends, postsim, tmp_path):
    expected = KitModels().rppd(0.5, length, corner, temp, bends, postsim)
    deck = "\n".join([
        "* rppd of 0.5 by %g um fed by 10 uA" % length,
        ".lib cornerRES.lib res_%s" % corner,
        ".temp %d" % temp,
        "I1 0 a 10u",
        "XR a 0 0 rppd w=0.5u l=%gu b=%d postsim=%d" % (length, bends, postsim),
        ".control",
        "set num_threads=1",
        "op",
        "print v(a)",
        ".endc",
        ".end",
        "",
    ])
    simulated = printed(run_ngspice(tmp_path, deck), "v(a)") / 10e-6
    print("rppd 0.5 by %g um, b=%d, postsim=%d at %s, %d C: KitModels %.1f ohm, ngspice %.1f ohm, must agree "
          "within 0.5 %%" % (length, bends, postsim, corner, temp, expected, simulated))
    assert expected == pytest.approx(simulated, rel=0.005)


def test_cmim_matches_ngspice(tmp_path):
    expected = KitModels().cmim(8, 8, "typ")
    frequency = 1e6
    deck = "\n".join([
        "* cap_cmim of 8 by 8 um driven by 1 V AC",
        ".lib cornerCAP.lib cap_typ",
        "VA a 0 dc 0 ac 1",
        "XC a 0 cap_cmim w=8u l=8u",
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
    print("cap_cmim 8 by 8 um at typ: KitModels %.2f fF, ngspice %.2f fF, must agree within 1 %%"
          % (expected * 1e15, simulated * 1e15))
    assert expected == pytest.approx(simulated, rel=0.01)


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
