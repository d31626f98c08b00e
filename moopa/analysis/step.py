# Step-response check
from dataclasses import dataclass

import numpy as np


class StepError(ValueError):
    """A step response that rings, does not settle or can't be read."""


@dataclass(frozen=True)
class Step:
    """Figures of one step response, deviations in V and times in s."""

    final: float
    overshoot_pct: float
    settling_time: float
    extrema: tuple


def _ns(time):
    return "%.1f ns" % (time * 1e9)


def _uv(value):
    return "%.1f uV" % (value * 1e6)


def judge_step(times, values, start, size, band=0.01, settled_share=0.1):
    """Judge the response to a step of size at start against the band and the halving rule.

    The final value is the last sample. The settling time runs from start to
    the last time the output is outside final +- band * |size|, and at least
    settled_share of the record after start must follow it. After the output
    first reaches the final value, the record is split at each crossing of
    the final value and the largest deviation of each part is an extremum.
    Every extremum outside the band must be at most half of the one before it.
    """
    try:
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
        start, size, band, settled_share = float(start), float(size), float(band), float(settled_share)
    except (TypeError, ValueError) as error:
        raise StepError("a step record must be numbers: %s" % error) from None
    if times.ndim != 1 or values.shape != times.shape:
        raise StepError("a step record needs one value a time, not %d values for %d times" % (values.size, times.size))
    if len(times) < 2:
        raise StepError("a step record needs two or more points, not %d" % len(times))
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise StepError("a step record holds a value that is not finite")
    if not np.all(np.diff(times) > 0):
        raise StepError("a step record needs rising times")
    if not (np.isfinite(size) and size != 0):
        raise StepError("a step of %g V can't be judged" % size)
    if not 0 < band < 1:
        raise StepError("a band of %g of the step can't be judged" % band)
    if not 0 < settled_share < 1:
        raise StepError("a settled share of %g of the record can't be judged" % settled_share)
    if not times[0] <= start < times[-1]:
        raise StepError("the step at %s lies outside the record from %s to %s"
                        % (_ns(start), _ns(times[0]), _ns(times[-1])))

    # Take the record from the step on, as deviations from the final value
    final = float(values[-1])
    later = times > start
    deviations = np.concatenate(([np.interp(start, times, values)], values[later])) - final
    times = np.concatenate(([start], times[later]))
    direction = np.sign(size)
    limit = band * abs(size)
    if deviations[0] * direction >= -limit:
        raise StepError("the output at the step (%s) is not more than %s short of its final value, so no step of %g V "
                        "was recorded" % (_ns(start), _uv(limit), size))

    # Measure the overshoot and the settling time
    overshoot = max(0.0, float(np.max(deviations * direction))) / abs(size) * 100
    last = int(np.nonzero(np.abs(deviations) > limit)[0][-1])
    edge = np.sign(deviations[last]) * limit
    share = (edge - deviations[last]) / (deviations[last + 1] - deviations[last])
    settled = float(times[last] + share * (times[last + 1] - times[last]))

    # Split the record at each crossing of the final value
    reached = np.nonzero(deviations * direction >= 0)[0]
    extrema = []
    if len(reached):
        rest = deviations[reached[0]:]
        signs = np.sign(rest)
        signs[0] = direction
        for k in range(1, len(signs)):
            if signs[k] == 0:
                signs[k] = signs[k - 1]
        parts = np.split(np.arange(reached[0], len(deviations)), np.nonzero(np.diff(signs))[0] + 1)
        for part in parts:
            peak = part[np.argmax(np.abs(deviations[part]))]
            extrema.append((float(times[peak]), float(deviations[peak])))

    # Judge the extrema outside the band
    judged = [(time, deviation) for time, deviation in extrema if abs(deviation) > limit]
    for (time, deviation), (next_time, next_deviation) in zip(judged, judged[1:]):
        if abs(next_deviation) > abs(deviation) / 2:
            raise StepError("the output rings: the extremum of %s at %s is more than half of the %s at %s before it"
                            % (_uv(next_deviation), _ns(next_time), _uv(deviation), _ns(time)))

    # Require the settled part of the record
    span = times[-1] - start
    if times[-1] - settled < settled_share * span:
        raise StepError("the output leaves the %s band only at %s, so %.1f %% of the record after the step lies "
                        "within it, less than %.0f %%"
                        % (_uv(limit), _ns(settled), 100 * (times[-1] - settled) / span, 100 * settled_share))
    return Step(final, overshoot, settled - start, tuple(judged))
