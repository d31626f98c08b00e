# gm/ID tables
import argparse
import hashlib
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from moopa.pdk import KIT, Kit, KitError

TYPES = ("nmos", "pmos")
PROCESSES = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
LENGTHS = (0.13, 0.25, 0.5, 1, 2, 4)
FINGER_WIDTHS = (0.3, 0.6, 1, 2, 5, 10)
DRAIN_VOLTAGES = (0.15, 0.3, 0.6)
SOURCE_BULK_VOLTAGES = (0, 0.2, 0.4, 0.6)
GATE_STOP = 1.2
GATE_STEP = 0.005
POINTS = round(GATE_STOP / GATE_STEP) + 1

# Swept instances, one finger each
DEVICES = tuple((length, width) for length in LENGTHS for width in FINGER_WIDTHS)

# Table columns and their units
COLUMNS = (
    "type",
    "process",
    "temp",    # C
    "l",       # um
    "wf",      # um, width of one finger
    "vds",     # V, magnitude
    "vsb",     # V, magnitude
    "vgs",     # V, magnitude
    "id_w",    # A/m, the same as uA/um
    "gm_id",   # 1/V
    "gds_id",  # 1/V
    "vdsat",   # V, PSP vdss
    "cgg_w",   # F/m, intrinsic
    "vth",     # V
    "cgso_w",  # F/m, gate-source overlap
    "cgdo_w",  # F/m, gate-drain overlap
    "cjd_w",   # F/m, drain junction of a one-finger device
)
NUMBERS = COLUMNS[3:]
KEY_COLUMNS = COLUMNS[3:7]
CURVE_COLUMNS = COLUMNS[7:]

# Columns a lookup can go by, each with a long strictly monotonic part
BY_COLUMNS = ("vgs", "id_w", "gm_id", "vdsat", "cgg_w")

# PSP operating-point values, in the order they are written
MODEL_VALUES = ("ids", "gm", "gds", "cgg", "vdss", "vth", "cgsol", "cgdol", "cjd")

HASH_LINE = "# deck sha256 "
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)


class GmidError(RuntimeError):
    """A gm/ID sweep failed, or a table can't be read or answer a lookup."""


def table_name(device, process, temp):
    return "%s_%s_%d" % (device, process, temp)


def deck_text(device, process, temp):
    """The ngspice deck that sweeps every length, finger width, drain and bulk voltage of one device, process and temperature."""
    sign = -1 if device == "pmos" else 1
    lines = [
        "* gm/ID sweep of sg13_lv_%s, mos_%s, %d C" % (device, process, temp),
        ".lib cornerMOSlv.lib mos_%s" % process,
        ".temp %d" % temp,
        "VG gate 0 0",
        "VD drain 0 %g" % (sign * DRAIN_VOLTAGES[0]),
        "VB bulk 0 %g" % (-sign * SOURCE_BULK_VOLTAGES[0]),
    ]
    for index, (length, width) in enumerate(DEVICES, 1):
        lines.append("XM%d drain gate 0 bulk sg13_lv_%s w=%gu l=%gu ng=1" % (index, device, width, length))

    vectors = " ".join(_vector(device, index, value)
                       for index in range(1, len(DEVICES) + 1) for value in MODEL_VALUES)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + vectors,
    ]

    # Sweep the gate at every drain and bulk voltage
    for drain in DRAIN_VOLTAGES:
        for bias in SOURCE_BULK_VOLTAGES:
            lines += [
                "alter VD dc=%g" % (sign * drain),
                "alter VB dc=%g" % (-sign * bias),
                "dc VG 0 %g %g" % (sign * GATE_STOP, sign * GATE_STEP),
                "wrdata %s %s" % (_sweep_file(drain, bias), vectors),
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def deck_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()


def _vector(device, index, value):
    return "@n.xm%d.nsg13_lv_%s[%s]" % (index, device, value)


def _sweep_file(drain, bias):
    return "vds_%g_vsb_%g.txt" % (drain, bias)


def _curve_name(length, width, drain, bias):
    return "L %g um, wf %g um, VDS %g V, VSB %g V" % (length, width, drain, bias)


def _read_sweep(path, device):
    """Operating-point arrays of every instance, from the wrdata file of one drain and bulk voltage."""
    if not path.is_file():
        raise GmidError("ngspice wrote no sweep file %s" % path)
    lines = path.read_text().splitlines()
    expected = ["v-sweep"] + [_vector(device, index, value)
                              for index in range(1, len(DEVICES) + 1) for value in MODEL_VALUES]
    if not lines or lines[0].split() != expected:
        raise GmidError("%s does not begin with the vector names of the sweep" % path)
    if len(lines) != POINTS + 1:
        raise GmidError("%s holds %d points, the sweep has %d" % (path, len(lines) - 1, POINTS))
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise GmidError("%s holds a line that is not numbers: %s" % (path, error))
    if data.shape != (POINTS, len(expected)) or not np.all(np.isfinite(data)):
        raise GmidError("%s holds a short line or a value that is not finite" % path)
    return data


def _sweep(task):
    """Run one deck in its own folder and write its table, returning the table path."""
    device, process, temp, out, kit, spiceinit, ngspice = task
    name = table_name(device, process, temp)
    print("sweeping %s %s %d C" % (device, process, temp), flush=True)

    # Prepare the run folder
    run = Path(out) / "run" / name
    run.mkdir(parents=True, exist_ok=True)
    for stale in run.glob("vds_*.txt"):
        stale.unlink()
    text = deck_text(device, process, temp)
    (run / "sweep.spice").write_text(text)
    shutil.copyfile(spiceinit, run / ".spiceinit")

    # Run ngspice
    environment = dict(os.environ, PDK=kit)
    result = subprocess.run([ngspice, "-b", "sweep.spice"], cwd=run, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run / "ngspice.out").write_text(output)
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        raise GmidError("ngspice run in %s failed (exit %d): %s"
                        % (run, result.returncode, "; ".join(errors[:5]) or "no error line, see ngspice.out"))

    # Tabulate every curve
    curves = {}
    for drain in DRAIN_VOLTAGES:
        for bias in SOURCE_BULK_VOLTAGES:
            data = _read_sweep(run / _sweep_file(drain, bias), device)
            gates = np.abs(data[:, 0])
            for index, (length, width) in enumerate(DEVICES):
                start = 1 + index * len(MODEL_VALUES)
                ids, gm, gds, cgg, vdss, vth, cgso, cgdo, cjd = data[:, start:start + len(MODEL_VALUES)].T
                # Keep gm as simulated. Cold long PMOS have a drain leakage that falls as |VGS| rises,
                # so gm/ID is negative near VGS 0, but that lies below the peak that lookups stop at.
                if np.any(ids <= 0):
                    raise GmidError("%s: drain current is not positive at %s"
                                    % (run, _curve_name(length, width, drain, bias)))
                meters = width * 1e-6
                curves[(length, width, drain, bias)] = np.column_stack(
                    (gates, ids / meters, gm / ids, gds / ids, vdss, cgg / meters, vth,
                     cgso / meters, cgdo / meters, cjd / meters))

    # Write through a temporary file, so an interrupted run never leaves a table with a valid hash line
    path = Path(out) / (name + ".csv")
    lines = [HASH_LINE + deck_hash(text), ",".join(COLUMNS)]
    for key in sorted(curves):
        prefix = "%s,%s,%d,%g,%g,%g,%g," % ((device, process, temp) + key)
        for gate, *values in curves[key].tolist():
            lines.append(prefix + "%.3f," % gate + ",".join("%.7g" % value for value in values))
    partial = path.with_suffix(".part")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)
    print("wrote %s" % path, flush=True)
    return path


def build_tables(out="build/gmid", jobs=None, kit=KIT):
    """Sweep every device, process and temperature whose table is missing or stale, and return the table paths."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise GmidError("ngspice is not on PATH")
    ngspice_folder = Kit(kit).root / "libs.tech" / "ngspice"
    spiceinit = ngspice_folder / ".spiceinit"
    for needed in (spiceinit, ngspice_folder / "models" / "cornerMOSlv.lib"):
        if not needed.is_file():
            raise GmidError("kit file %s is missing" % needed)
    if jobs is None:
        jobs = len(os.sched_getaffinity(0))
    if jobs < 1:
        raise GmidError("jobs must be at least 1, not %d" % jobs)

    # Reuse tables made from the same deck
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    tasks = []
    paths = []
    for device in TYPES:
        for process in PROCESSES:
            for temp in TEMPS:
                path = out / (table_name(device, process, temp) + ".csv")
                paths.append(path)
                if _first_line(path) == HASH_LINE + deck_hash(deck_text(device, process, temp)):
                    print("reusing %s" % path, flush=True)
                else:
                    tasks.append((device, process, temp, str(out), kit, str(spiceinit), ngspice))

    # Sweep the rest, one ngspice run per worker
    failures = []
    if tasks:
        # Spawn the workers, because forking a threaded caller such as a test worker can deadlock the child,
        # and a spawned worker still sees the caller's environment as it is now
        with ProcessPoolExecutor(max_workers=min(jobs, len(tasks)),
                                 mp_context=multiprocessing.get_context("spawn")) as pool:
            futures = [pool.submit(_sweep, task) for task in tasks]
            for future in futures:
                try:
                    future.result()
                except GmidError as error:
                    failures.append(str(error))
    if failures:
        raise GmidError("%d of %d sweeps failed:\n  %s" % (len(failures), len(tasks), "\n  ".join(failures)))
    return paths


def _first_line(path):
    if not path.is_file():
        return None
    with open(path) as stream:
        return stream.readline().rstrip("\n")


class Tables:
    """The gm/ID tables of both devices, every process and every temperature."""

    def __init__(self, curves):
        self.curves = curves
        self.corners = {key[:3] for key in curves}
        self.parts = {}

    def at(self, type, process, temp, l, vds, by, value, out, wf=5, vsb=0):
        """Value of column out where column by equals value.

        Each swept curve is interpolated linearly along the gate sweep, on
        the longest part of it where by rises or falls strictly. For gm_id
        that is the part above its peak in weak inversion, where gm/ID falls
        as VGS rises. The results of the neighbouring swept curves are then
        interpolated linearly in vds, linearly in vsb and linearly in the
        logarithm of wf, the width of one finger (W/ng) in um.

        vds is clamped to 0.15 to 0.6 V and vsb to 0 to 0.6 V, so a value
        outside either span gets the value at the nearer end. A forward
        biased bulk (vsb below 0) therefore gets the value at 0 V. wf must
        lie inside 0.3 to 10 um. The device type, process, temperature and
        length must be swept values, and value must lie inside the range
        that by spans on every curve the interpolation uses. A swept vds,
        vsb or wf uses only the curves at that value.
        """
        if by not in BY_COLUMNS:
            raise GmidError("can't look up by %s, only by %s" % (by, ", ".join(BY_COLUMNS)))
        if out not in CURVE_COLUMNS:
            raise GmidError("column %s is not one of %s" % (out, ", ".join(CURVE_COLUMNS)))
        if (type, process, temp) not in self.corners:
            raise GmidError("no table of %s %s at %s C (swept: %s, %s, %s C)"
                            % (type, process, temp, "/".join(TYPES), "/".join(PROCESSES),
                               "/".join(map(str, TEMPS))))
        length = _swept_length(l)
        if not FINGER_WIDTHS[0] - 1e-9 <= wf <= FINGER_WIDTHS[-1] + 1e-9:
            raise GmidError("wf %g um is outside the swept finger widths (%g to %g um)"
                            % (wf, FINGER_WIDTHS[0], FINGER_WIDTHS[-1]))

        # Weigh the neighbouring swept points
        widths = _weights(math.log(wf), [math.log(width) for width in FINGER_WIDTHS])
        drains = _weights(vds, DRAIN_VOLTAGES)
        biases = _weights(vsb, SOURCE_BULK_VOLTAGES)

        result = 0.0
        for width, width_weight in widths:
            for drain, drain_weight in drains:
                for bias, bias_weight in biases:
                    key = (type, process, temp, length, FINGER_WIDTHS[width], DRAIN_VOLTAGES[drain],
                           SOURCE_BULK_VOLTAGES[bias])
                    result += width_weight * drain_weight * bias_weight * self._along(key, by, value, out)
        return result

    def _along(self, key, by, value, out):
        """Value of out where by equals value on one swept curve."""
        curve = self.curves[key]

        # Find the monotonic part once per curve and column
        if (key, by) not in self.parts:
            start, stop = _monotonic_part(curve[by])
            step = -1 if curve[by][start] > curve[by][stop - 1] else 1
            self.parts[(key, by)] = (start, stop, step)
        start, stop, step = self.parts[(key, by)]

        x = curve[by][start:stop][::step]
        y = curve[out][start:stop][::step]
        if not x[0] <= value <= x[-1]:
            raise GmidError("%s %s %s C, %s: %s = %g is outside the table (%g to %g)"
                            % (key[:3] + (_curve_name(*key[3:]), by, value, x[0], x[-1])))
        return float(np.interp(value, x, y))


def _weights(position, grid):
    """Indices of the grid points either side of position, clamped to the grid, with their linear weights."""
    position = min(max(position, grid[0]), grid[-1])
    high = next(index for index in range(1, len(grid)) if position <= grid[index])
    share = (position - grid[high - 1]) / (grid[high] - grid[high - 1])
    return [(index, weight) for index, weight in ((high - 1, 1 - share), (high, share)) if weight > 1e-12]


def _swept_length(length):
    for swept in LENGTHS:
        if abs(length - swept) < 1e-9:
            return swept
    raise GmidError("L %g um was not swept (swept: %s um)" % (length, ", ".join("%g" % item for item in LENGTHS)))


def _monotonic_part(values):
    """Start and stop index of the longest run of strictly rising or strictly falling steps."""
    signs = np.sign(np.diff(values))
    best = (0, 1)
    start = 0
    for index in range(1, len(signs) + 1):
        if index == len(signs) or signs[index] != signs[start]:
            if signs[start] != 0 and index + 1 - start > best[1] - best[0]:
                best = (start, index + 1)
            start = index
    return best


def load_tables(folder="build/gmid"):
    """Read all 18 tables from folder, refusing any that is missing, stale or garbled."""
    curves = {}
    for device in TYPES:
        for process in PROCESSES:
            for temp in TEMPS:
                path = Path(folder) / (table_name(device, process, temp) + ".csv")
                curves.update(_read_table(path, device, process, temp))
    return Tables(curves)


def _read_table(path, device, process, temp):
    if not path.is_file():
        raise GmidError("gm/ID table %s is missing (make it with python -m moopa.sizing.gmid)" % path)
    lines = path.read_text().splitlines()
    if not lines:
        raise GmidError("gm/ID table %s is empty" % path)
    if lines[0] != HASH_LINE + deck_hash(deck_text(device, process, temp)):
        raise GmidError("gm/ID table %s was not made by the current sweep deck (make it again with "
                        "python -m moopa.sizing.gmid)" % path)
    header = lines[1].split(",") if len(lines) > 1 else []
    if tuple(header) != COLUMNS:
        missing = [column for column in COLUMNS if column not in header]
        raise GmidError("gm/ID table %s has the header %r, not %s%s"
                        % (path, ",".join(header), ",".join(COLUMNS),
                           " (missing: %s)" % ", ".join(missing) if missing else ""))

    # Check the fields of every row
    rows = lines[2:]
    owner = "%s,%s,%d," % (device, process, temp)
    for number, line in enumerate(rows, 3):
        if line.count(",") != len(COLUMNS) - 1:
            raise GmidError("gm/ID table %s line %d has %d fields, not %d"
                            % (path, number, line.count(",") + 1, len(COLUMNS)))
        if not line.startswith(owner):
            raise GmidError("gm/ID table %s line %d is of %s, not %s %s %d"
                            % (path, number, " ".join(line.split(",")[:3]), device, process, temp))

    # Convert the numbers, one field at a time if the fast parser refuses one, to name it
    values = np.empty((0, len(NUMBERS)))
    if rows:
        try:
            values = np.loadtxt(rows, delimiter=",", usecols=range(3, len(COLUMNS)), comments=None, ndmin=2)
        except ValueError:
            values = np.array([[_number(field) for field in line.split(",")[3:]] for line in rows])
    bad = np.argwhere(~np.isfinite(values))
    if len(bad):
        row, column = bad[0]
        raise GmidError("gm/ID table %s line %d: %s is %r, not a number"
                        % (path, row + 3, NUMBERS[column], rows[row].split(",")[3 + column]))

    # Group the rows by curve, keeping their order
    groups = {}
    keys = values[:, :len(KEY_COLUMNS)]
    starts = np.flatnonzero(np.any(keys[1:] != keys[:-1], axis=1)) + 1
    if len(values):
        for key, block in zip(keys[np.r_[0, starts]].tolist(), np.split(values[:, len(KEY_COLUMNS):], starts)):
            key = tuple(key)
            groups[key] = np.concatenate((groups[key], block)) if key in groups else block

    # Check that every curve is whole
    curves = {}
    gates = np.round(np.arange(POINTS) * GATE_STEP, 6)
    for length, width in DEVICES:
        for drain in DRAIN_VOLTAGES:
            for bias in SOURCE_BULK_VOLTAGES:
                data = groups.pop((length, width, drain, bias), np.empty((0, len(CURVE_COLUMNS))))
                name = _curve_name(length, width, drain, bias)
                if len(data) != POINTS:
                    raise GmidError("gm/ID table %s: %s has %d of the %d gate voltages"
                                    % (path, name, len(data), POINTS))
                if not np.allclose(data[:, 0], gates):
                    raise GmidError("gm/ID table %s: %s does not hold the swept gate voltages in order" % (path, name))
                curves[(device, process, temp, length, width, drain, bias)] = dict(zip(CURVE_COLUMNS, data.T))
    if groups:
        raise GmidError("gm/ID table %s holds %s, which was not swept" % (path, _curve_name(*next(iter(groups)))))
    return curves


def _number(field):
    try:
        return float(field)
    except ValueError:
        return math.nan


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build or reuse the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos.")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--kit", default=KIT)
    options = parser.parse_args(argv)
    try:
        build_tables(options.out, options.jobs, options.kit)
        load_tables(options.out)
    except (GmidError, KitError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
