# Loop-gain arithmetic
import math

import numpy as np


class LoopError(ValueError):
    """A loop gain that can't be read."""


def margins(frequencies, loop):
    """DC gain in dB, unity-gain frequency, phase margin and gain margin of a loop gain.

    The gain margin is the least over every frequency where the phase
    crosses -180 deg, and is infinite when it never does. The unity-gain
    frequency is the first crossing of 0 dB, and NaN when there is none.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequencies) < 2 or len(frequencies) != len(loop) or not np.all(np.isfinite(loop)):
        raise LoopError("a loop gain needs two or more finite points, one a frequency")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * round(phase[0] / 360)

    unity = math.nan
    phase_margin = math.nan
    down = np.where((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(down):
        k = down[0]
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        unity = float(np.exp(np.log(frequencies[k]) + share * np.log(frequencies[k + 1] / frequencies[k])))
        phase_margin = float(180 + phase[k] + share * (phase[k + 1] - phase[k]))

    gain_margin = math.inf
    for k in np.where((phase[:-1] > -180) & (phase[1:] <= -180))[0]:
        share = (phase[k] + 180) / (phase[k] - phase[k + 1])
        gain_margin = min(gain_margin, float(-(magnitude[k] + share * (magnitude[k + 1] - magnitude[k]))))
    return float(magnitude[0]), unity, phase_margin, gain_margin
