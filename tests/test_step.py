# Step-response checks
import math

import numpy as np
import pytest

from moopa.analysis.step import StepError, judge_step

START = 100e-9
SAMPLE = 0.2e-9

# Final value and step of 2^-1 and 2^-7 V, so that halved deviations stay exact
FINAL, SIZE = 0.5, 2.0 ** -7

# Extrema of the design review's ff_cold step, deviations in uV at times after the step in ns
TR6_EXTREMA = [(40, 902), (60, -328), (80, 136), (200, 5.9), (600, 38), (1200, 19.5), (1800, 20.1)]


def record(extrema, final=FINAL, size=SIZE, end=1000e-9):
    """Samples of a step at START joined by half-cosines through (time after the step, deviation) extrema."""
    anchors = [(0.0, -size), (START, -size)] + [(START + time, deviation) for time, deviation in extrema]
    anchors.append((START + end, 0.0))
    times, deviations = [], []
    for (begin, low), (stop, high) in zip(anchors, anchors[1:]):
        count = max(1, round((stop - begin) / SAMPLE))
        share = np.arange(count) / count
        times.extend(begin + share * (stop - begin))
        deviations.extend(low + (high - low) * (1 - np.cos(math.pi * share)) / 2)
    times.append(anchors[-1][0])
    deviations.append(0.0)
    return np.array(times), final + np.array(deviations)


def ringing(ratio, size=SIZE, rise=40e-9, half=20e-9):
    """A ringing whose extrema shrink by ratio each half-cycle, down to a millionth of the step."""
    extrema = []
    deviation = size * ratio
    while abs(deviation) > 1e-6 * abs(size):
        extrema.append((rise + len(extrema) * half, deviation))
        deviation *= -ratio
    return extrema


def test_decaying_ringing_passes():
    ratio, band, rise, half = 0.4, 0.01, 40e-9, 20e-9

    # Place the last time outside the band on the half-cosine from 0.4^5 down to -0.4^6 of the step
    first, second = ratio ** 5, -ratio ** 6
    phase = math.acos(1 - 2 * (band - first) / (second - first))
    hand = rise + 4 * half + phase / math.pi * half
    result = judge_step(*record(ringing(ratio)), START, SIZE, band)
    print("ratio 0.4: overshoot %.3f %%, settling %.3f ns (hand %.3f ns), %d extrema judged"
          % (result.overshoot_pct, result.settling_time * 1e9, hand * 1e9, len(result.extrema)))
    assert result.final == FINAL
    assert result.overshoot_pct == pytest.approx(40, abs=1e-9)
    assert result.settling_time == pytest.approx(hand, abs=SAMPLE / 4)
    assert hand == pytest.approx(121.65e-9, abs=0.01e-9)
    assert [deviation / SIZE for _, deviation in result.extrema] == pytest.approx([0.4, -0.16, 0.064, -0.0256, 0.01024])


def test_falling_step_passes():
    result = judge_step(*record(ringing(0.4, size=-SIZE), size=-SIZE), START, -SIZE)
    print("falling step: overshoot %.3f %%, settling %.3f ns" % (result.overshoot_pct, result.settling_time * 1e9))
    assert result.overshoot_pct == pytest.approx(40, abs=1e-9)
    assert result.settling_time == pytest.approx(121.65e-9, abs=0.1e-9)


@pytest.mark.parametrize("ratio, passes", [(0.5, True), (0.51, False), (0.55, False)])
def test_halving_limit(ratio, passes):
    times, values = record(ringing(ratio))
    if passes:
        result = judge_step(times, values, START, SIZE)
        ratios = [later[1] / earlier[1] for earlier, later in zip(result.extrema, result.extrema[1:])]
        print("ratio %.2f passes, judged ratios %s" % (ratio, ratios))
        assert ratios == [-0.5] * 5
    else:
        with pytest.raises(StepError, match="rings: the extremum of -%.1f uV at 160.0 ns" % (SIZE * ratio ** 2 * 1e6)) as caught:
            judge_step(times, values, START, SIZE)
        print("ratio %.2f fails: %s" % (ratio, caught.value))


@pytest.mark.parametrize("lobe, passes", [(0.0099, True), (0.0101, False)])
def test_band_limit_of_judged_extrema(lobe, passes):
    # A lobe of more than half the one before it is judged only outside the band
    times, values = record([(40e-9, 0.2 * SIZE), (60e-9, -0.08 * SIZE), (80e-9, 0.016 * SIZE),
                            (100e-9, -lobe * SIZE), (120e-9, 0.003 * SIZE)])
    if passes:
        result = judge_step(times, values, START, SIZE)
        print("lobe of %.2f %% inside the band: %d extrema judged" % (lobe * 100, len(result.extrema)))
        assert len(result.extrema) == 3
    else:
        with pytest.raises(StepError, match="rings") as caught:
            judge_step(times, values, START, SIZE)
        print("lobe of %.2f %% outside the band: %s" % (lobe * 100, caught.value))


def tr6_record():
    extrema = [(time * 1e-9, deviation * 1e-6) for time, deviation in TR6_EXTREMA]
    return record(extrema, final=0.605, size=0.01, end=2900e-9)


def test_tr6_ff_cold_passes_with_the_band():
    result = judge_step(*tr6_record(), START, 0.01)
    judged = [round(deviation * 1e6, 1) for _, deviation in result.extrema]
    ratios = [abs(later / earlier) for earlier, later in zip(judged, judged[1:])]
    print("TR6 ff_cold: judged %s uV, ratios %s, overshoot %.2f %%, settling %.1f ns"
          % (judged, ["%.2f" % ratio for ratio in ratios], result.overshoot_pct, result.settling_time * 1e9))
    assert judged == [902, -328, 136]
    assert [round(ratio, 2) for ratio in ratios] == [0.36, 0.41]
    assert result.overshoot_pct == pytest.approx(9.02, abs=1e-6)


def test_tr6_ff_cold_fails_with_a_tiny_band():
    # The tail stays above the final value from the 136 uV lobe on, so it is one part with that lobe and
    # the record fails on its settling rather than on its extrema
    with pytest.raises(StepError, match="leaves the 0.1 uV band") as caught:
        judge_step(*tr6_record(), START, 0.01, band=1e-5)
    print("TR6 ff_cold, 0.1 uV band: %s" % caught.value)


def own_tail_record():
    # Ringing of 0.35 a half-cycle, then a slow tail that crosses the final value
    extrema = [(40, 950), (60, -340), (80, 120), (150, -8), (500, 35), (1000, -25), (1600, 30), (2200, -15)]
    return record([(time * 1e-9, deviation * 1e-6) for time, deviation in extrema],
                  final=0.605, size=0.01, end=2900e-9)


def test_ringing_with_a_wandering_tail_passes():
    result = judge_step(*own_tail_record(), START, 0.01)
    print("ringing with a tail: judged %s uV, settling %.1f ns"
          % ([round(deviation * 1e6, 1) for _, deviation in result.extrema], result.settling_time * 1e9))
    assert [round(deviation * 1e6, 1) for _, deviation in result.extrema] == [950, -340, 120]


def test_ringing_with_a_wandering_tail_fails_with_a_tiny_band():
    with pytest.raises(StepError, match="extremum of 35.0 uV at 600.0 ns is more than half of the -8.0 uV") as caught:
        judge_step(*own_tail_record(), START, 0.01, band=1e-5)
    print("ringing with a tail, 0.1 uV band: %s" % caught.value)


def test_jitter_leaves_the_extrema():
    times, values = record(ringing(0.4))
    clean = judge_step(times, values, START, SIZE)
    noisy = values + np.random.default_rng(7).uniform(-0.5e-6, 0.5e-6, len(values))
    noisy[-1] = values[-1]
    result = judge_step(times, noisy, START, SIZE)
    print("with 0.5 uV jitter: %d extrema judged, settling %.3f ns" % (len(result.extrema), result.settling_time * 1e9))
    assert [deviation for _, deviation in result.extrema] == pytest.approx(
        [deviation for _, deviation in clean.extrema], abs=1e-6)


def test_overdamped_step_passes():
    tau, length, band = 30e-9, 1000e-9, 0.01
    times = np.linspace(0, START + length, round((START + length) / SAMPLE) + 1)
    values = 0.605 - 0.01 * np.exp(-np.clip(times - START, 0, None) / tau)
    hand = -tau * math.log(band + math.exp(-length / tau))
    result = judge_step(times, values, START, 0.01, band)
    print("overdamped: overshoot %.3f %%, settling %.3f ns (hand %.3f ns)"
          % (result.overshoot_pct, result.settling_time * 1e9, hand * 1e9))
    assert result.overshoot_pct == 0
    assert result.extrema == ()
    assert result.settling_time == pytest.approx(hand, abs=0.05e-9)


@pytest.mark.parametrize("settled, passes", [(899e-9, True), (901e-9, False)])
def test_settled_share_limit(settled, passes):
    # Ramp to the band edge at settled after the step, then on to the final value at 1000 ns
    times = np.arange(0, 1101) * 1e-9
    deviations = np.interp(times, [0, START, START + settled, START + 1000e-9], [-0.01, -0.01, -1e-4, 0])
    values = 0.605 + deviations
    values[-1] = 0.605
    if passes:
        result = judge_step(times, values, START, 0.01)
        print("band reached %.0f ns after the step: settling %.3f ns" % (settled * 1e9, result.settling_time * 1e9))
        assert result.settling_time == pytest.approx(settled, abs=1e-12)
    else:
        with pytest.raises(StepError, match="9.9 % of the record") as caught:
            judge_step(times, values, START, 0.01)
        print("band reached %.0f ns after the step: %s" % (settled * 1e9, caught.value))


def test_record_still_outside_the_band_fails():
    # A slow exponential of 300 ns is within 1 % of its last sample only 926 ns after the step
    times = np.linspace(0, START + 1000e-9, 5501)
    values = 0.605 - 0.01 * np.exp(-np.clip(times - START, 0, None) / 300e-9)
    with pytest.raises(StepError, match="leaves the 100.0 uV band only at 1025.9 ns") as caught:
        judge_step(times, values, START, 0.01)
    print("slow record: %s" % caught.value)


@pytest.mark.parametrize("start, passes", [(0.0, True), (-SAMPLE, False), (1100e-9, False)])
def test_start_limits(start, passes):
    times, values = record(ringing(0.4))
    if passes:
        print("step at the first sample: settling %.3f ns" % (judge_step(times, values, start, SIZE).settling_time * 1e9))
    else:
        with pytest.raises(StepError, match="outside the record") as caught:
            judge_step(times, values, start, SIZE)
        print("step at %.1f ns: %s" % (start * 1e9, caught.value))


def test_step_already_settled_fails():
    times, values = record(ringing(0.4))
    with pytest.raises(StepError, match="no step") as caught:
        judge_step(times, values, 500e-9, SIZE)
    print("refused: %s" % caught.value)


def test_step_of_the_wrong_sign_fails():
    times, values = record(ringing(0.4))
    with pytest.raises(StepError, match="no step") as caught:
        judge_step(times, values, START, -SIZE)
    print("refused: %s" % caught.value)


def malformed():
    times, values = record(ringing(0.4))
    rising = times.copy()
    rising[10] = rising[9]
    nan_values = values.copy()
    nan_values[5] = math.nan
    inf_times = times.copy()
    inf_times[-1] = math.inf
    return [
        ("unequal", dict(times=times[:-1], values=values), "one value a time"),
        ("one_point", dict(times=times[:1], values=values[:1]), "two or more points"),
        ("nan", dict(times=times, values=nan_values), "not finite"),
        ("inf_time", dict(times=inf_times, values=values), "not finite"),
        ("flat_time", dict(times=rising, values=values), "rising times"),
        ("zero_size", dict(times=times, values=values, size=0.0), "step of 0 V"),
        ("nan_size", dict(times=times, values=values, size=math.nan), "step of nan V"),
        ("zero_band", dict(times=times, values=values, band=0.0), "band of 0 of"),
        ("whole_band", dict(times=times, values=values, band=1.0), "band of 1 of"),
        ("zero_share", dict(times=times, values=values, settled_share=0.0), "settled share of 0 of"),
        ("text_size", dict(times=times, values=values, size="ten"), "must be numbers"),
        ("text_values", dict(times=times[:2], values=["0.6", "x"]), "must be numbers"),
    ]


@pytest.mark.parametrize("name, arguments, message", malformed(), ids=[case[0] for case in malformed()])
def test_malformed_record_fails(name, arguments, message):
    arguments = dict(dict(start=START, size=SIZE), **arguments)
    with pytest.raises(StepError, match=message) as caught:
        judge_step(**arguments)
    print("%s refused: %s" % (name, caught.value))
