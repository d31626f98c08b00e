# Loop-gain probe, margin and table checks
import math

import numpy as np
import pytest

from moopa.analysis.loop import LoopError, crossings, margins, read_table, tian

# Sweep of the loop bench, ac dec 50 10 3g
FREQUENCIES = 10 * 10 ** (np.arange(0, 8.477 * 50) / 50)

# ngspice-45 wrdata lines, as written with wr_singlescale and wr_vecnames
AC_TABLE = (" frequency       out_v           out_v           fb_v            fb_v            probe_i         probe_i        \n"
            " 1.00000000e+00  1.00000000e+00 -6.28318531e-06  1.00000000e+00  0.00000000e+00 -3.94784032e-14 -6.28318531e-09 \n"
            " 1.25892541e+00  1.00000000e+00 -7.91006165e-06  1.00000000e+00  0.00000000e+00 -6.25690905e-14 -7.91006165e-09 \n"
            " 1.58489319e+00  1.00000000e+00 -9.95817762e-06  1.00000000e+00  0.00000000e+00 -9.91652507e-14 -9.95817762e-09 \n")
TRAN_TABLE = (" time            out_v          \n"
              " 0.00000000e+00  0.00000000e+00 \n"
              " 5.00000000e-10  1.25000000e-03 \n")
AC_NAMES = ["out_v", "fb_v", "probe_i"]


def polar(magnitude_db, phase_deg):
    return 10 ** (np.asarray(magnitude_db) / 20) * np.exp(1j * np.radians(phase_deg))


# Driver a(s) behind Ro, loaded at fb by Ri parallel to Ci
FIRST, SECOND, UNITY = 5e3, 60e6, 20e6
INPUT_RESISTANCE, INPUT_CAPACITANCE, OUTPUT_RESISTANCE = 100e3, 0.1e-12, 10e3
THIRD = 1 / (2 * math.pi * INPUT_CAPACITANCE * INPUT_RESISTANCE * OUTPUT_RESISTANCE
             / (INPUT_RESISTANCE + OUTPUT_RESISTANCE))
DIVIDER = INPUT_RESISTANCE / (INPUT_RESISTANCE + OUTPUT_RESISTANCE)
POLES = (FIRST, SECOND, THIRD)
DC_GAIN = math.prod(math.hypot(1, UNITY / pole) for pole in POLES) / DIVIDER


def driver(frequencies):
    s = 2j * math.pi * np.asarray(frequencies)
    return DC_GAIN / ((1 + s / (2 * math.pi * FIRST)) * (1 + s / (2 * math.pi * SECOND)))


def impedances(frequencies):
    s = 2j * math.pi * np.asarray(frequencies)
    return 1 / (1 / INPUT_RESISTANCE + s * INPUT_CAPACITANCE), OUTPUT_RESISTANCE + 0 * s


def probe_runs(frequencies):
    """v(out), v(fb) of the voltage run and i(vprobe) of the current run, by nodal analysis."""
    gain = driver(frequencies)
    load, source = impedances(frequencies)
    out, fb, current = [], [], []
    for a, zi, zo in zip(gain, load, source):
        # Unknowns v(fb), v(out), i(vprobe) from fb through the source to out
        matrix = np.array([[1 / zi, 0, 1], [a / zo, 1 / zo, -1], [1, -1, 0]], dtype=complex)
        voltage_run = np.linalg.solve(matrix, [0, 0, 1])
        current_run = np.linalg.solve(matrix, [0, 1, 0])
        fb.append(voltage_run[0])
        out.append(voltage_run[1])
        current.append(current_run[2])
    return np.array(out), np.array(fb), np.array(current)


def hand_phase_crossing():
    """Frequency where the three poles give -180 deg, by bisection in log frequency."""
    low, high = math.log(UNITY), math.log(3e9)
    for _ in range(200):
        middle = (low + high) / 2
        phase = sum(math.degrees(math.atan(math.exp(middle) / pole)) for pole in POLES)
        low, high = (middle, high) if phase < 180 else (low, middle)
    return math.exp(low)


# Tian's method
def test_tian_gives_the_driver_and_divider_loop():
    out, fb, current = probe_runs(FREQUENCIES)
    load, source = impedances(FREQUENCIES)
    expected = driver(FREQUENCIES) * load / (load + source)
    loop = tian(out, fb, current)
    error = np.max(np.abs(loop / expected - 1))
    print("Tian against a Zi / (Zi + Zo) over %d points: largest relative error %.2e" % (len(loop), error))
    assert error < 1e-9


def test_tian_margins_match_the_hand_figures():
    loop = tian(*probe_runs(FREQUENCIES))
    hand_margin = 180 - sum(math.degrees(math.atan(UNITY / pole)) for pole in POLES)
    turn = hand_phase_crossing()
    hand_gain_margin = 20 * math.log10(math.prod(math.hypot(1, turn / pole) for pole in POLES)
                                       / (DC_GAIN * DIVIDER))
    dc_gain, unity, phase_margin, gain_margin = margins(FREQUENCIES, loop)
    print("hand: A0 %.3f dB, UGF %.4g Hz, PM %.3f deg, GM %.3f dB at %.4g Hz"
          % (20 * math.log10(DC_GAIN * DIVIDER), UNITY, hand_margin, hand_gain_margin, turn))
    print("margins: A0 %.3f dB, UGF %.4g Hz, PM %.3f deg, GM %.3f dB" % (dc_gain, unity, phase_margin, gain_margin))
    assert dc_gain == pytest.approx(20 * math.log10(abs(loop[0])), abs=1e-12)
    assert unity == pytest.approx(UNITY, rel=1e-3)
    assert phase_margin == pytest.approx(hand_margin, abs=0.02)
    assert gain_margin == pytest.approx(hand_gain_margin, abs=0.02)
    assert crossings(FREQUENCIES, loop)[1][0][0] == pytest.approx(turn, rel=1e-3)


def test_tian_on_a_bench_point():
    # v(out), v(fb) and i(vprobe) of the loop bench at 10 Hz
    loop = tian([-0.9998] * 2, [1.94e-4] * 2, [-1.4e-10] * 2)
    print("Tian at 10 Hz: %.2f dB, %.3f deg" % (20 * math.log10(abs(loop[0])), math.degrees(np.angle(loop[0]))))
    assert 20 * math.log10(abs(loop[0])) == pytest.approx(74.2, abs=0.1)


@pytest.mark.parametrize("out, fb, current, message", [
    ([-1, -1, -1], [1, 1], [0.1, 0.1], "differ in length"),
    ([-1], [1], [0.1], "fewer than 2"),
    ([-1, math.nan], [1, 1], [0.1, 0.1], "v\\(out\\) holds a value that is not finite"),
    ([-1, -1], [1, math.inf], [0.1, 0.1], "v\\(fb\\) holds a value that is not finite"),
    ([-1, -1], [1, 0], [0.1, 0.1], "v\\(fb\\) is exactly zero at point 1"),
    ([-1, -1], [1, 1], [0, 0.1], "i\\(vprobe\\) is exactly zero at point 0"),
    ([-1, -1], [1, 1], [0.5, 0.1], "zero denominator at point 0"),
])
def test_tian_refuses(out, fb, current, message):
    with pytest.raises(LoopError, match=message) as caught:
        tian(out, fb, current)
    print("refused: %s" % caught.value)


def test_tian_takes_two_points():
    assert len(tian([-1, -1], [1, 1], [0.1, 0.1])) == 2


# Crossings and margins
def down_up_down(first, second):
    # Phase down through -180 deg at 10^(16/3), back above at 10^(20/3) and down again at 10^(22/3)
    position = np.log10(FREQUENCIES)
    phase = np.interp(position, [1, 5, 6, 7, 8, 9.4], [-90, -170, -200, -170, -200, -250])

    # Keep the magnitude straight around each crossing, with -first dB at the first and -second dB at the last
    middle = -(first + second) / 2
    share_first, share_second = (16 / 3 - 4.5) / 2, (22 / 3 - 6.5) / 1.5
    before = (-first - share_first * middle) / (1 - share_first)
    after = middle + (-second - middle) / share_second
    magnitude = np.interp(position, [1, 4.5, 6.5, 8, 9.4], [60, before, middle, after, -40])
    expected = -np.interp([16 / 3, 20 / 3, 22 / 3], [4.5, 6.5, 8], [before, middle, after])
    return polar(magnitude, phase), expected


@pytest.mark.parametrize("first, second", [(8, 15), (15, 8)])
def test_least_gain_margin_of_two_crossings(first, second):
    loop, expected = down_up_down(first, second)
    unity, turns = crossings(FREQUENCIES, loop)
    print("crossings of -180 deg: %s" % ", ".join("%.4g Hz (GM %.3f dB)" % turn for turn in turns))
    assert [math.log10(frequency) for frequency, _ in turns] == pytest.approx([16 / 3, 20 / 3, 22 / 3], abs=1e-9)
    assert [margin for _, margin in turns] == pytest.approx(expected, abs=1e-9)
    assert expected[0] == pytest.approx(first) and expected[2] == pytest.approx(second)
    gain_margin = margins(FREQUENCIES, loop)[3]
    print("gain margin %.3f dB" % gain_margin)
    assert gain_margin == pytest.approx(min(first, second), abs=1e-9)


@pytest.mark.parametrize("deepest, count", [(-179.99, 0), (-180.01, 2)])
def test_phase_just_short_of_and_past_180(deepest, count):
    position = np.log10(FREQUENCIES)
    phase = np.interp(position, [1, 6, 9.4], [-90, deepest, -90])
    magnitude = np.interp(position, [1, 9.4], [40, -60])
    unity, turns = crossings(FREQUENCIES, polar(magnitude, phase))
    gain_margin = margins(FREQUENCIES, polar(magnitude, phase))[3]
    print("phase down to %.2f deg: %d crossings, GM %s dB" % (deepest, len(turns), gain_margin))
    assert len(turns) == count
    if count:
        assert gain_margin == pytest.approx(100 * 5 / 8.4 - 40, abs=0.01)
    else:
        assert math.isinf(gain_margin)


def test_two_pole_phase_never_reaches_180():
    s = 1j * FREQUENCIES
    loop = 3000 / ((1 + s / 1e4) * (1 + s / 3e7))
    unity, turns = crossings(FREQUENCIES, loop)
    gain_margin = margins(FREQUENCIES, loop)[3]
    print("two poles: unity at %.4g Hz, %.2f deg; %d crossings of -180 deg below %.3g Hz"
          % (unity[0], unity[1], len(turns), FREQUENCIES[-1]))
    assert turns == []
    assert math.isinf(gain_margin)


@pytest.mark.parametrize("peak, found", [(-0.01, False), (0.01, True)])
def test_gain_just_short_of_and_past_0_db(peak, found):
    position = np.log10(FREQUENCIES)
    magnitude = np.interp(position, [1, 5, 9.4], [-20, peak, -60])
    loop = polar(magnitude, -30 * np.ones_like(position))
    unity, _ = crossings(FREQUENCIES, loop)
    _, frequency, phase_margin, _ = margins(FREQUENCIES, loop)
    print("gain peak %.2f dB: unity %s, PM %s deg" % (peak, unity, phase_margin))
    assert (unity is not None) is found
    assert math.isnan(frequency) is not found
    if found:
        assert phase_margin == pytest.approx(150)


@pytest.mark.parametrize("frequencies, loop, message", [
    ([10, 100, 1000], [1, 1], "not 2 values for 3 frequencies"),
    ([10], [1], "two or more points"),
    ([10, 100], [1, math.nan], "not finite"),
    ([10, 10], [1, 1], "rising"),
    ([0, 10], [1, 1], "positive"),
    ([10, 100], [1, 0], "zero"),
])
def test_margins_refuse(frequencies, loop, message):
    with pytest.raises(LoopError, match=message) as caught:
        margins(frequencies, loop)
    print("refused: %s" % caught.value)


# Tables
def test_read_ac_table(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text(AC_TABLE)
    frequencies, vectors = read_table(path, AC_NAMES, "frequency")
    out, fb, current = (vectors[name] for name in AC_NAMES)
    print("read %d points from %g to %g Hz" % (len(frequencies), frequencies[0], frequencies[-1]))
    assert frequencies.dtype == float and out.dtype == complex and current.dtype == complex
    assert frequencies[1] == 1.25892541
    assert out[2] == complex(1.0, -9.95817762e-06)
    assert fb[0] == 1
    assert current[0] == complex(-3.94784032e-14, -6.28318531e-09)


def test_read_transient_table(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text(TRAN_TABLE)
    times, vectors = read_table(path, ["out_v"], "time")
    out = vectors["out_v"]
    print("read %d samples up to %g s" % (len(times), times[-1]))
    assert out.dtype == float
    assert list(out) == [0, 1.25e-3]


def bad_tables():
    rows = AC_TABLE.splitlines(keepends=True)
    return [
        ("empty", "", "is empty"),
        ("blank", "\n\n", "is empty"),
        ("garbled", rows[0] + rows[1] + rows[2].replace("1.00000000e+00", "1.0000000Oe+00", 1), "line 3 is not numbers"),
        ("short_line", rows[0] + rows[1] + " ".join(rows[2].split()[:6]) + "\n", "line 3 has 6 fields, not 7"),
        ("blank_line", rows[0] + rows[1] + "\n" + rows[2], "line 3 has 0 fields"),
        ("other_names", rows[0].replace("fb_v ", "in_v "), "not frequency out_v fb_v probe_i"),
        ("other_scale", rows[0].replace("frequency", "time     ") + rows[1] + rows[2], "not frequency out_v"),
        ("extra_vector", rows[0].rstrip() + " in_v\n", "not frequency out_v fb_v probe_i"),
        ("one_row", rows[0] + rows[1], "1 rows, fewer than 2"),
        ("header_only", rows[0], "0 rows, fewer than 2"),
        ("nan", rows[0] + rows[1] + rows[2].replace("-7.91006165e-06", "nan"), "line 3 holds a value that is not finite"),
        ("falling", rows[0] + rows[2] + rows[1], "does not rise at line 3"),
        ("repeated", rows[0] + rows[1] + rows[1], "does not rise at line 3"),
    ]


@pytest.mark.parametrize("name, text, message", bad_tables(), ids=[case[0] for case in bad_tables()])
def test_bad_table_fails(tmp_path, name, text, message):
    path = tmp_path / ("%s.txt" % name)
    path.write_text(text)
    with pytest.raises(LoopError, match=message) as caught:
        read_table(path, AC_NAMES, "frequency")
    print("refused: %s" % caught.value)
    assert str(path) in str(caught.value)


def test_missing_table_fails(tmp_path):
    path = tmp_path / "probe.txt"
    with pytest.raises(LoopError, match="is missing") as caught:
        read_table(path, AC_NAMES)
    print("refused: %s" % caught.value)
    assert str(path) in str(caught.value)


def test_complex_scale_fails(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text(" frequency frequency out_v\n 1 0 2\n 2 0 3\n")
    with pytest.raises(LoopError, match="two columns"):
        read_table(path, ["out_v"])


def test_table_takes_two_rows(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text("".join(AC_TABLE.splitlines(keepends=True)[:3]))
    assert len(read_table(path, AC_NAMES)[0]) == 2


def test_table_without_a_scale_name_takes_any_scale(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text(TRAN_TABLE)
    times, vectors = read_table(path, ["out_v"])
    assert list(vectors) == ["out_v"] and len(times) == 2
