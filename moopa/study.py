# Schematic study of amp_classab
import argparse
import math
import multiprocessing
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from moopa import benches
from moopa import corners as corner_table
from moopa import ngspice, revision
from moopa import sizes as sizing
from moopa.analysis.loop import LoopError, margins
from moopa.analysis.step import StepError
from moopa.ngspice import NgspiceError
from moopa.pdk import KIT, KitError
from moopa.sizing.amp_classab import (BUDGETED_PATHS, COMMON_MODE, DC_GAIN_DB, GAIN_MARGIN_DB, IQ_TT,
                                      LOAD_CAPACITANCE, LOAD_RESISTANCE, PHASE_MARGIN, UGF_SS_HOT)
from moopa.sizing.budget import Budgets

TEMPLATES = Path(__file__).parent / "templates"
SUBCIRCUIT = ".subckt amp_classab inp inn out vdd vss"
NETLIST_NAME = benches.NETLIST_NAME
PLOTS = Path("build/plots")

# Bench values
RAMPS = (1e-6, 100e-6)
SETTLE_TIME = 20e-6
SEEDS = range(1, 201)
PSP_VALUES = ("vds", "vdss", "ids")

# Start-up devices and cascode-bias replicas run in triode by design
TRIODE_BY_DESIGN = ("MS1", "MS2", "MS3", "MS4", "MCPB", "MCNB")

# Budgets of the study
OFFSET_LIMIT = 0.5e-3
STEP_RATIO = 0.5
POWER_UP_ERROR = 5e-3
IQ_AGREEMENT = 0.10
UGF_AGREEMENT = 0.20
PHASE_AGREEMENT = 5
SIGMA_RATIO = 1.5

# Ask every corner for the UGF that the sizing asks of ss_hot
UGF_LIMIT = UGF_SS_HOT


class StudyError(RuntimeError):
    """A run of the study failed or its output can't be read."""


@dataclass(frozen=True)
class Instance:
    name: str    # as in the netlist, such as XM4_1
    device: str  # as in the sizes file, such as M4
    type: str    # nmos or pmos


@dataclass
class Figures:
    """Results of the study at one corner."""
    point: corner_table.Point
    iq: float = math.nan
    offset: float = math.nan
    dc_gain_db: float = math.nan
    ugf_hz: float = math.nan
    phase_margin_deg: float = math.nan
    gain_margin_db: float = math.nan
    power_up: dict = field(default_factory=dict)    # ramp in s: (output error in V, Iq in A)
    overshoot: float = math.nan                     # share of the step
    settling: float = math.nan                      # s, to 1 % of the step
    step_ratio: float = math.nan                    # largest ratio of successive extrema outside the band
    step_error: str = ""
    saturation: dict = field(default_factory=dict)  # device: (least |VDS| - |VDSAT| in V, instance)

    def least_saturation(self):
        """Least margin among the devices that must be saturated, and the device."""
        judged = [(margin, device) for device, (margin, _) in self.saturation.items()
                  if device not in TRIODE_BY_DESIGN]
        if not judged:
            return math.nan, None
        return min(judged, key=lambda item: (math.inf if math.isnan(item[0]) else item[0]))


# Netlist reading
def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError("netlist %s is missing (make it with make netlist)" % path)
    return path.read_text()


def instances(netlist):
    """Every MOS instance of the amplifier's subcircuit."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines) if " ".join(line.split()).lower() == SUBCIRCUIT]
    if len(starts) != 1:
        raise StudyError("the netlist does not hold exactly one '%s'" % SUBCIRCUIT)
    found = []
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            break
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            found.append(Instance(fields[0].upper(), re.sub(r"_\d+$", "", fields[0][1:].upper()),
                                  fields[5].rsplit("_", 1)[1]))
    else:
        raise StudyError("the amp_classab subcircuit of the netlist has no .ends")
    if not found:
        raise StudyError("the netlist holds no sg13_lv_nmos or sg13_lv_pmos in amp_classab")
    return found


def op_vector(instance, value):
    """Name of a PSP operating-point value of one instance in the bench, where the amplifier is X1."""
    return "@n.x1.%s.nsg13_lv_%s[%s]" % (instance.name.lower(), instance.type, value)


# Deck rendering
def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def op_deck(point, netlist_instances, seed=None):
    """The supply bench with the offset and every device's operating point printed too."""
    last = ["let result_offset = v(out) - v(inp)", "print result_offset"]
    for instance in netlist_instances:
        last.append("print " + " ".join(op_vector(instance, value) for value in PSP_VALUES))
    return benches.render("supply", point, seed=seed, last=last)


def loop_deck(point):
    return benches.render("loop", point)


def power_up_deck(point, ramp):
    return benches.render("powerup", point, params={"tramp": "%gu" % (ramp * 1e6)})


def step_deck(point):
    return benches.render("step", point)


# Deck runs
def simulate(task):
    """Run one deck of the study in its own folder and return the path of ngspice's output."""
    name, deck, netlist, folder, tools = task
    return ngspice.run_deck(name, deck, {NETLIST_NAME: netlist}, folder, tools, benches.END_MARKER)


def run_all(tasks, jobs):
    """Run every task, one ngspice run per worker, and return the output paths by name."""
    outputs = {}
    failures = []

    # Spawn the workers, because forking a threaded caller such as a test worker can deadlock the child,
    # and a spawned worker still sees the caller's environment as it is now
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks))),
                             mp_context=multiprocessing.get_context("spawn")) as pool:
        futures = {task[0]: pool.submit(simulate, task) for task in tasks}
        for count, (name, future) in enumerate(futures.items(), 1):
            try:
                outputs[name] = future.result()
            except (StudyError, NgspiceError, OSError) as error:
                failures.append("%s: %s" % (name, error))
            if not name.startswith("mismatch") or count == len(tasks):
                print("finished %s (%d of %d)" % (name, count, len(tasks)), flush=True)
    if failures:
        raise StudyError("%d of %d ngspice runs failed:\n  %s" % (len(failures), len(tasks), "\n  ".join(failures)))
    return outputs


# Figures and budgets
def loop_figures(frequencies, loop):
    """DC gain, unity-gain frequency, phase margin and gain margin of a loop gain."""
    try:
        return margins(frequencies, loop)
    except LoopError as error:
        raise StudyError("loop gain can't be read: %s" % error)


def read_loop(folder, plot=None):
    """Loop gain of a loop run, drawn as a Bode plot when plot is given."""
    try:
        frequencies, loop = benches.read_loop(folder)
        if plot:
            benches.bode_plot(frequencies, loop, plot)
    except (LoopError, OSError) as error:
        raise StudyError("loop run in %s can't be read: %s" % (folder, error))
    return frequencies, loop


def step_result(result, folder, plot=None):
    """Overshoot, settling time and ringing of a step run, kept in result."""
    try:
        figures = dict(benches.step_figures(folder, plot)[0])
    except StepError as error:
        result.step_error = str(error)
        return
    except (LoopError, OSError) as error:
        raise StudyError("step run in %s can't be read: %s" % (folder, error))
    result.overshoot = figures["overshoot_pct"] / 100
    result.settling = figures["settle_ns"] * 1e-9
    result.step_ratio = figures["worst_ratio"]


def saturation(values, netlist_instances):
    """Least |VDS| - |VDSAT| of every device over its instances, with the instance it occurs in."""
    least = {}
    for instance in netlist_instances:
        margin = abs(values[op_vector(instance, "vds")]) - abs(values[op_vector(instance, "vdss")])
        if instance.device not in least or margin < least[instance.device][0]:
            least[instance.device] = (margin, instance.name)
    return least


def offset_statistics(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < 2 or not np.all(np.isfinite(offsets)):
        raise StudyError("the mismatch study needs two or more finite offsets")
    return float(np.mean(offsets)), float(np.std(offsets, ddof=1))


def _relative(estimate, study):
    try:
        return abs(float(estimate) - study) / abs(study)
    except (TypeError, ValueError, ZeroDivisionError):
        return math.nan


def judge(figures, estimate):
    """Budget rows of the study, from the figures of every corner and the sizing estimate at tt."""
    rows = Budgets()
    for result in figures:
        name = result.point.name
        if name == "tt":
            rows.at_least("phase margin", name, result.phase_margin_deg, PHASE_MARGIN["tt"], "deg")
        rows.at_least("gain margin", name, result.gain_margin_db, GAIN_MARGIN_DB, "dB")
        rows.at_least("unity-gain frequency", name, result.ugf_hz, UGF_LIMIT, "Hz")
        rows.at_least("DC gain", name, result.dc_gain_db, DC_GAIN_DB, "dB")
        rows.at_most("systematic offset, magnitude", name, abs(result.offset), OFFSET_LIMIT, "V")
        rows.at_most("step, ratio of successive extrema", name, result.step_ratio, STEP_RATIO, "")
        if name == "tt":
            rows.at_most("quiescent current", name, result.iq, IQ_TT, "A")
        for ramp in RAMPS:
            error = result.power_up.get(ramp, (math.nan, math.nan))[0]
            rows.at_most("power-up error, %g us ramp" % (ramp * 1e6), name, error, POWER_UP_ERROR, "V")
        for device, (margin, _) in result.saturation.items():
            if device not in TRIODE_BY_DESIGN:
                rows.at_least("saturation, " + device, name, margin, 0, "V")

    # Compare the sizing estimate at tt
    typical = [result for result in figures if result.point.name == "tt"]
    if typical:
        study = typical[0]
        rows.at_most("Iq estimate, relative error", "tt", _relative(estimate.get("supply_current"), study.iq),
                     IQ_AGREEMENT, "")
        rows.at_most("UGF estimate, relative error", "tt", _relative(estimate.get("ugf_hz"), study.ugf_hz),
                     UGF_AGREEMENT, "")
        difference = math.nan
        if isinstance(estimate.get("phase_margin_deg"), (int, float)):
            difference = abs(estimate["phase_margin_deg"] - study.phase_margin_deg)
        rows.at_most("phase margin estimate, error", "tt", difference, PHASE_AGREEMENT, "deg")
    return rows


def judge_mismatch(rows, sigma, estimate):
    """Hold the offset sigma of the mismatch runs to the sizing estimate, within a factor either way."""
    ratio = sigma / estimate["offset_sigma"] if estimate.get("offset_sigma") else math.nan
    rows.at_most("offset sigma over estimate", "tt", ratio, SIGMA_RATIO, "")
    rows.at_least("offset sigma over estimate", "tt", ratio, 1 / SIGMA_RATIO, "")


# Study runs
def power_up(netlist, point, ramp, folder, tools):
    """Output error and Iq 20 us after one VDD ramp, from a run in folder."""
    task = ("%s_power_up_%gus" % (point.name, ramp * 1e6), power_up_deck(point, ramp), netlist, folder, tools)
    return power_up_result(simulate(task))


def power_up_result(output):
    """Output error and Iq read from the output of a power-up run."""
    values = ngspice.read_values(output, ["out_error_mv", "iq_ua"], benches.END_MARKER)
    return values["out_error_mv"] * 1e-3, values["iq_ua"] * 1e-6


def plan(netlist, points, out, tools):
    """Every run of the study, as tasks for simulate."""
    netlist_instances = instances(netlist)
    runs = Path(out) / "run"
    tasks = []
    for point in points:
        tasks.append(("%s_op" % point.name, op_deck(point, netlist_instances), netlist, runs / (point.name + "_op"),
                      tools))
        tasks.append(("%s_loop" % point.name, loop_deck(point), netlist, runs / (point.name + "_loop"), tools))
        tasks.append(("%s_step" % point.name, step_deck(point), netlist, runs / (point.name + "_step"), tools))
        for ramp in RAMPS:
            name = "%s_power_up_%gus" % (point.name, ramp * 1e6)
            tasks.append((name, power_up_deck(point, ramp), netlist, runs / name, tools))
    typical = [point for point in points if point.name == "tt"]
    if not typical:
        raise StudyError("the corners hold no tt, where the mismatch study runs")
    for seed in SEEDS:
        name = "mismatch_%03d" % seed
        tasks.append((name, op_deck(typical[0], [], seed), netlist, runs / name, tools))
    return tasks


def collect(outputs, netlist, points, out):
    """Figures of every corner and the mismatch offsets, from the outputs of the runs."""
    netlist_instances = instances(netlist)
    device_names = [op_vector(instance, value) for instance in netlist_instances for value in PSP_VALUES]
    figures = []
    for point in points:
        result = Figures(point)
        values = ngspice.read_values(outputs["%s_op" % point.name], ["iq_ua", "result_offset"] + device_names,
                                     benches.END_MARKER)
        result.iq = values["iq_ua"] * 1e-6
        result.offset = values["result_offset"]
        result.saturation = saturation(values, netlist_instances)
        write_devices(Path(out) / ("%s_devices.csv" % point.name), values, netlist_instances)

        loop_folder = Path(outputs["%s_loop" % point.name]).parent
        (result.dc_gain_db, result.ugf_hz, result.phase_margin_deg,
         result.gain_margin_db) = loop_figures(*read_loop(loop_folder, PLOTS / ("study_loop_%s.png" % point.name)))
        step_result(result, Path(outputs["%s_step" % point.name]).parent, PLOTS / ("study_step_%s.png" % point.name))

        for ramp in RAMPS:
            result.power_up[ramp] = power_up_result(outputs["%s_power_up_%gus" % (point.name, ramp * 1e6)])
        figures.append(result)
    offsets = [ngspice.read_values(outputs["mismatch_%03d" % seed], ["result_offset"],
                                   benches.END_MARKER)["result_offset"]
               for seed in SEEDS]
    return figures, offsets


def write_devices(path, values, netlist_instances):
    """Operating point of every MOS instance, for a closer look at one corner."""
    lines = ["instance,device,type,vds,vdsat,ids,margin"]
    for instance in netlist_instances:
        vds, vdsat, ids = (values[op_vector(instance, value)] for value in PSP_VALUES)
        lines.append("%s,%s,%s,%.5g,%.5g,%.5g,%.5g" % (instance.name, instance.device, instance.type, abs(vds),
                                                       abs(vdsat), abs(ids), abs(vds) - abs(vdsat)))
    path.write_text("\n".join(lines) + "\n")


# Report writing
def provenance(tools):
    """Date, ngspice version line and source revision of this run."""
    version = ngspice.ngspice_version(tools)
    try:
        run = revision.source()
    except revision.RevisionError as error:
        raise StudyError(str(error))
    source = run["commit"][:7] + ("" if run["clean"] else "-dirty")
    return {"date": run["date"], "ngspice": version, "revision": source}


def estimate_points(estimates):
    """Sizing estimates of every point, each with its least budgeted headroom margin and that path."""
    points = {}
    for name, estimate in estimates.items():
        margins = estimate.get("margins", {})
        missing = [path for path in BUDGETED_PATHS if not isinstance(margins.get(path), (int, float))]
        if missing:
            raise StudyError("the estimates at %s have no headroom margin of %s" % (name, ", ".join(missing)))
        least = min(BUDGETED_PATHS, key=lambda path: margins[path])
        points[name] = dict(estimate, least_margin=margins[least], least_path=least)
    return points


# Margins that the sizing budgets only at the corners
CORNER_ONLY_PATHS = ("M10 and M8 below md", "MAP and MAN between gp and gn")


def crossing_shortfalls(estimates, corners):
    """Margins budgeted only at the corners that fall below zero elsewhere, in words."""
    items = []
    for name, estimate in estimates.items():
        if name in corners:
            continue
        for path in CORNER_ONLY_PATHS:
            margin = estimate.get("margins", {}).get(path)
            if not isinstance(margin, (int, float)):
                raise StudyError("the estimates at %s have no headroom margin of %s" % (name, path))
            if margin < 0:
                items.append("%s at %s: %.1f mV" % (path, name, margin * 1e3))
    return items


def write_report(path, sizes_path, figures, offsets, estimates, rows, run):
    mean, sigma = offset_statistics(offsets)
    typical = [result for result in figures if result.point.name == "tt"][0]
    estimate = estimates["tt"]
    text = _environment().get_template("sizing.rst.j2").render(
        run=run, devices=sizing.load(sizes_path), capacitors=sizing.load_passives(sizes_path, "capacitors"),
        resistors=sizing.load_passives(sizes_path, "resistors"),
        figures=figures, ramps=RAMPS, typical=typical, estimate=estimate, estimate_points=estimate_points(estimates),
        crossing_shortfalls=crossing_shortfalls(estimates, [result.point.name for result in figures]),
        mean=mean, sigma=sigma,
        samples=len(offsets), sigma_ratio=sigma / estimate["offset_sigma"], sigma_limit=SIGMA_RATIO,
        missed=[row_text(row) for row in rows.missed], rows=len(rows.rows), limits={
            "phase_margin": PHASE_MARGIN["tt"], "gain_margin": GAIN_MARGIN_DB, "ugf": UGF_LIMIT,
            "dc_gain": DC_GAIN_DB, "offset": OFFSET_LIMIT, "step_ratio": STEP_RATIO, "iq": IQ_TT, "power_up": POWER_UP_ERROR,
            "iq_agreement": IQ_AGREEMENT, "ugf_agreement": UGF_AGREEMENT, "phase_agreement": PHASE_AGREEMENT},
        common_mode=COMMON_MODE, load_capacitance=LOAD_CAPACITANCE, load_resistance=LOAD_RESISTANCE,
        settle_time=SETTLE_TIME)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def row_text(row):
    """One budget row in words, for the list of missed rows."""
    unit = " " + row.unit if row.unit else ""
    value = "%.4g%s" % (row.value, unit) if math.isfinite(row.value) else "no value"
    sense = "at least" if row.sense == "min" else "at most"
    return "%s at %s: %s, %s %.4g%s" % (row.name, row.point, value, sense, row.limit, unit)


def estimates_of(sizes_path):
    estimates = sizing.read(sizes_path).get("estimates")
    if not isinstance(estimates, dict) or not isinstance(estimates.get("tt"), dict):
        raise StudyError("sizes file %s has no estimates at tt" % sizes_path)
    needed = ("supply_current", "ugf_hz", "phase_margin_deg", "dc_gain_db", "offset_sigma")
    missing = [key for key in needed if not isinstance(estimates["tt"].get(key), (int, float))]
    if not missing and estimates["tt"]["offset_sigma"] <= 0:
        missing = ["positive offset_sigma"]
    if missing:
        raise StudyError("sizes file %s: the estimates at tt have no %s" % (sizes_path, ", ".join(missing)))
    return estimates


def summary(figures, offsets, estimate):
    """Lines of the figures per corner and the mismatch result."""
    lines = ["%-8s %7s %8s %6s %6s %6s %6s %8s %8s %6s %6s %9s %s"
             % ("corner", "Iq", "offset", "A0", "UGF", "PM", "GM", "pu 1us", "pu 100us", "over", "settle",
                "least sat", "device")]
    lines.append("%-8s %7s %8s %6s %6s %6s %6s %8s %8s %6s %6s %9s"
                 % ("", "uA", "uV", "dB", "MHz", "deg", "dB", "mV", "mV", "%", "ns", "mV"))
    for result in figures:
        margin, device = result.least_saturation()
        lines.append("%-8s %7.1f %8.1f %6.1f %6.1f %6.1f %6.1f %8.3f %8.3f %6.1f %6.1f %9.1f %s"
                     % (result.point.name, result.iq * 1e6, result.offset * 1e6, result.dc_gain_db,
                        result.ugf_hz / 1e6, result.phase_margin_deg, result.gain_margin_db,
                        result.power_up[RAMPS[0]][0] * 1e3, result.power_up[RAMPS[1]][0] * 1e3,
                        result.overshoot * 100, result.settling * 1e9, margin * 1e3, device))
        if result.step_error:
            lines.append("%-8s step: %s" % ("", result.step_error))
    mean, sigma = offset_statistics(offsets)
    ratio = sigma / estimate["offset_sigma"]
    lines.append("")
    lines.append("mismatch at tt, %d seeds: mean %.3f mV, sigma %.3f mV, estimate %.3f mV, study over estimate %.2f"
                 % (len(offsets), mean * 1e3, sigma * 1e3, estimate["offset_sigma"] * 1e3, ratio))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate amp_classab's schematic at the corners and judge it.")
    parser.add_argument("--netlist", default="build/netlist/amp_classab.spice")
    parser.add_argument("--sizes", default="build/sizing/amp_classab.json")
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--report", default="doc/sizing.rst")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--kit", default=KIT)
    options = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if options.jobs < 1:
            raise StudyError("jobs must be at least 1, not %d" % options.jobs)
        tools = ngspice.simulator(options.kit)
        netlist = read_netlist(options.netlist)
        estimates = estimates_of(options.sizes)
        points = corner_table.corners()
        Path(options.out).mkdir(parents=True, exist_ok=True)

        # Run every deck
        tasks = plan(netlist, points, options.out, tools)
        print("running %d ngspice decks on %d jobs" % (len(tasks), options.jobs), flush=True)
        outputs = run_all(tasks, options.jobs)
        figures, offsets = collect(outputs, netlist, points, options.out)

        # Give a sized device that the netlist lacks a saturation margin of no value, so that it is missed
        for result in figures:
            for name in sizing.load(options.sizes):
                result.saturation.setdefault(name, (math.nan, None))

        # Judge and report
        rows = judge(figures, estimates["tt"])
        judge_mismatch(rows, offset_statistics(offsets)[1], estimates["tt"])
        print()
        for line in summary(figures, offsets, estimates["tt"]):
            print(line)
        print()
        for line in rows.report():
            print(line)
        write_report(options.report, options.sizes, figures, offsets, estimates, rows, provenance(tools))
        print()
        print("wrote %s" % options.report)
    except (StudyError, NgspiceError, KitError, sizing.SizeError, corner_table.CornerError, benches.BenchError,
            jinja2.TemplateError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    print("study took %.1f s on %d jobs" % (time.monotonic() - start, options.jobs))
    line, met = rows.verdict()
    print(line)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
