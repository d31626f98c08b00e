# Loop-gain arithmetic
import math
from pathlib import Path

import numpy as np


class LoopError(ValueError):
    """A loop gain or a result table that can't be read."""


def _arrays(frequencies, loop):
    frequencies = np.asarray(frequencies, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequencies.ndim != 1 or loop.shape != frequencies.shape:
        raise LoopError("a loop gain needs one value a frequency, not %d values for %d frequencies"
                        % (loop.size, frequencies.size))
    if len(frequencies) < 2:
        raise LoopError("a loop gain needs two or more points, not %d" % len(frequencies))
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(loop))):
        raise LoopError("a loop gain holds a value that is not finite")
    if frequencies[0] <= 0 or not np.all(np.diff(frequencies) > 0):
        raise LoopError("a loop gain needs positive, rising frequencies")
    if np.any(loop == 0):
        raise LoopError("a loop gain of exactly zero has no phase")
    return frequencies, loop


def bode(frequencies, loop):
    """Magnitude in dB and unwrapped phase in degrees, the phase at the first frequency within +-180 deg."""
    frequencies, loop = _arrays(frequencies, loop)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * round(phase[0] / 360)
    return magnitude, phase


def _between(frequencies, k, share):
    return float(np.exp(np.log(frequencies[k]) + share * np.log(frequencies[k + 1] / frequencies[k])))


def crossings(frequencies, loop):
    """The unity-gain crossing and every crossing of -180 deg of a loop gain.

    Returns (unity, turns). unity is (frequency, phase in deg) at the first
    fall through 0 dB, or None. turns lists (frequency, gain margin in dB)
    wherever the phase reaches -180 deg (or -540 deg and so on) from either
    side, in rising frequency, and is empty when it never does. Between two
    points the crossing is placed linearly in log frequency.
    """
    frequencies, loop = _arrays(frequencies, loop)
    magnitude, phase = bode(frequencies, loop)

    # Find the first fall through 0 dB
    unity = None
    down = np.where((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(down):
        k = down[0]
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        unity = (_between(frequencies, k, share), float(phase[k] + share * (phase[k + 1] - phase[k])))

    # Find every level -180 + 360 m that the phase reaches
    turns = []
    for k in range(len(phase) - 1):
        low, high = sorted((phase[k], phase[k + 1]))
        if phase[k + 1] < phase[k]:
            levels = range(math.ceil((low + 180) / 360), math.ceil((high + 180) / 360))
        else:
            levels = range(math.floor((low + 180) / 360) + 1, math.floor((high + 180) / 360) + 1)
        for level in sorted((360 * m - 180 for m in levels), reverse=phase[k + 1] < phase[k]):
            share = (phase[k] - level) / (phase[k] - phase[k + 1])
            turns.append((_between(frequencies, k, share),
                          float(-(magnitude[k] + share * (magnitude[k + 1] - magnitude[k])))))
    return unity, turns


def margins(frequencies, loop):
    """DC gain in dB, unity-gain frequency, phase margin and gain margin of a loop gain.

    The gain margin is the least over every crossing of -180 deg, and is
    infinite when the phase never gets there. The unity-gain frequency is the
    first fall through 0 dB, and it and the phase margin are NaN when there
    is none.
    """
    magnitude = bode(frequencies, loop)[0]
    unity, turns = crossings(frequencies, loop)
    unity_frequency, phase_margin = (unity[0], 180 + unity[1]) if unity else (math.nan, math.nan)
    gain_margin = min((margin for _, margin in turns), default=math.inf)
    return float(magnitude[0]), unity_frequency, phase_margin, gain_margin


def tian(out_voltage, feedback_voltage, probe_current):
    """Loop gain from the two AC runs of the loop-gain probe.

    out_voltage and feedback_voltage are v(out) and v(fb) of the run that
    injects 1 V through VPROBE (fb on its + side, out on its - side).
    probe_current is i(vprobe) of the run that injects 1 A into out through
    IPROBE, in ngspice's sign (from fb through the source to out).
    """
    out_voltage = np.asarray(out_voltage, dtype=complex)
    feedback_voltage = np.asarray(feedback_voltage, dtype=complex)
    probe_current = np.asarray(probe_current, dtype=complex)
    if out_voltage.ndim != 1 or not out_voltage.shape == feedback_voltage.shape == probe_current.shape:
        raise LoopError("the probe's vectors differ in length: %d, %d and %d points"
                        % (out_voltage.size, feedback_voltage.size, probe_current.size))
    if len(out_voltage) < 2:
        raise LoopError("the probe's vectors hold %d points, fewer than 2" % len(out_voltage))
    for name, vector in (("v(out)", out_voltage), ("v(fb)", feedback_voltage), ("i(vprobe)", probe_current)):
        if not np.all(np.isfinite(vector)):
            raise LoopError("the probe's %s holds a value that is not finite" % name)
    for name, vector in (("v(fb)", feedback_voltage), ("i(vprobe)", probe_current)):
        if np.any(vector == 0):
            raise LoopError("the probe's %s is exactly zero at point %d" % (name, int(np.argmax(vector == 0))))

    # Combine the voltage and the current loop gains
    voltage_gain = -out_voltage / feedback_voltage
    current_gain = -1 / probe_current - 1
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise LoopError("the probe's loop gains give a zero denominator at point %d"
                        % int(np.argmax(denominator == 0)))
    return (voltage_gain * current_gain - 1) / denominator


def read_table(path, names, scale=None):
    """Scale and named vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    The file's first line must give the scale and then exactly names, in that
    order. Returns the scale and a dict of the vectors, each complex where the
    file gives its name twice (real and imaginary part) and real where it
    gives it once. When scale is given, the scale must carry that name.
    """
    path = Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise LoopError("table %s: give one or more vectors, each once, not %s" % (path, names))
    if not path.is_file():
        raise LoopError("table %s is missing" % path)
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].strip():
        raise LoopError("table %s is empty" % path)

    # Group the header's names into real and complex columns
    header = lines[0].split()
    groups = []
    for name in header:
        if groups and groups[-1][0] == name and groups[-1][1] == 1:
            groups[-1][1] = 2
        else:
            groups.append([name, 1])
    expected = "%s %s" % (scale or "(scale)", " ".join(names))
    if [name for name, _ in groups[1:]] != names or (scale and groups[0][0] != scale):
        raise LoopError("table %s holds %s, not %s" % (path, " ".join(header), expected))
    if groups[0][1] != 1:
        raise LoopError("table %s gives its scale %s two columns" % (path, groups[0][0]))

    # Read the rows
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise LoopError("table %s line %d has %d fields, not %d" % (path, number, len(fields), len(header)))
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LoopError("table %s line %d is not numbers: %r" % (path, number, line)) from None
    if len(rows) < 2:
        raise LoopError("table %s holds %d rows, fewer than 2" % (path, len(rows)))
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        line = int(np.argmax(~np.all(np.isfinite(data), axis=1))) + 2
        raise LoopError("table %s line %d holds a value that is not finite" % (path, line))
    if not np.all(np.diff(data[:, 0]) > 0):
        line = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 3
        raise LoopError("table %s: its scale %s does not rise at line %d" % (path, groups[0][0], line))

    # Split the columns into vectors
    vectors = {}
    column = 1
    for name, width in groups[1:]:
        vectors[name] = data[:, column] if width == 1 else data[:, column] + 1j * data[:, column + 1]
        column += width
    return data[:, 0], vectors
