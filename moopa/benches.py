# Benches of amp_classab
import argparse
import math
import os
import re
import sys
from pathlib import Path

from moopa import corners as corner_table
from moopa import ngspice
from moopa.analysis import loop as loop_analysis
from moopa.analysis import step as step_analysis
from moopa.ngspice import NgspiceError
from moopa.pdk import KIT, KitError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
NETLIST_NAME = "amp_classab.spice"
END_MARKER = "bench_end_of_results"
PLOTS = Path("build/plots")

# Files that the decks write for their posts
PROBE_FILE = "probe.txt"
BREAK_FILE = "loop.txt"
STEP_FILE = "step.txt"

# Decks that make figures through a post rather than by printing them
POSTED = {"loop": PROBE_FILE, "loop_break": BREAK_FILE, "step": STEP_FILE}

# Loop sweep, which must reach past every -180 deg crossing
LEAST_STOP = 1e9
LEAST_POINTS_PER_DECADE = 40

# Step check
STEP_BAND = 0.01


class BenchError(RuntimeError):
    """A bench can't be rendered, run or read."""


# Deck rendering
def deck_text(name):
    path = BENCHES / (name + ".spice")
    if not path.is_file():
        raise BenchError("bench deck %s is missing" % path)
    return path.read_text()


def render(name, point, params=None, seed=None, last=()):
    """A bench deck with the models, temperature and parameters of one point, as signoff renders it.

    last goes right before .endc, followed by the end marker.
    """
    lines = deck_text(name).splitlines()
    body = lines[1:]
    starts = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError("bench deck %s must hold exactly one .control section" % name)

    # Models and values of the point
    mos = "mos_%s_mismatch" % point.process if seed else "mos_%s" % point.process
    values = dict(vdd="%g" % point.vdd)
    values.update({key: str(value) for key, value in (params or {}).items()})
    title = "* %s at %s, %g V, %d C%s" % (name, point.name, point.vdd, point.temp,
                                          ", mismatch seed %d" % seed if seed else "")
    header = [title,
              ".lib cornerMOSlv.lib %s" % mos,
              ".lib cornerRES.lib res_%s" % point.res,
              ".lib cornerCAP.lib cap_%s" % point.cap,
              ".temp %d" % point.temp,
              ".param %s" % " ".join("%s=%s" % item for item in values.items()),
              ".include %s" % NETLIST_NAME]

    # Read the netlist again after seeding, because agauss draws its values while the netlist is read
    seeding = ["setseed %d" % seed, "mc_source"] if seed else []
    control = body[:starts[0] + 1] + seeding + body[starts[0] + 1:ends[0]]
    text = "\n".join(header + control + list(last) + ["echo " + END_MARKER] + body[ends[0]:]) + "\n"
    missing = sorted(set(re.findall(r"\{(\w+)\}", text)) - set(values))
    if missing:
        raise BenchError("bench deck %s needs the parameters %s" % (name, ", ".join(missing)))
    return text


def run(name, point, netlist, folder, tools, params=None, seed=None, last=()):
    """Run one bench at one point in a fresh folder and return the path of ngspice's output."""
    deck = render(name, point, params, seed, last)
    return ngspice.run_deck("%s at %s" % (name, point.name), deck, {NETLIST_NAME: netlist}, folder, tools,
                            END_MARKER)


# Posts
def read_loop(folder, break_file=False):
    """Frequencies and loop gain of a loop run, from the probe's two runs or from the broken loop."""
    folder = Path(folder)
    if break_file:
        scale, vectors = loop_analysis.read_table(folder / BREAK_FILE, ["loop_gain"])
        gain = vectors["loop_gain"]
    else:
        scale, vectors = loop_analysis.read_table(folder / PROBE_FILE, ["out_v", "fb_v", "probe_i"])
        gain = loop_analysis.tian(vectors["out_v"], vectors["fb_v"], vectors["probe_i"])

    # Refuse a sweep that stopped early or was thinned out
    decades = math.log10(scale[-1] / scale[0]) if scale[0] > 0 else 0
    if scale[-1] < LEAST_STOP:
        raise loop_analysis.LoopError("the loop sweep in %s stops at %g Hz, below %g Hz"
                                      % (folder, scale[-1], LEAST_STOP))
    if len(scale) < LEAST_POINTS_PER_DECADE * decades:
        raise loop_analysis.LoopError("the loop sweep in %s holds %d points, fewer than %d a decade"
                                      % (folder, len(scale), LEAST_POINTS_PER_DECADE))
    return scale, gain


def loop_figures(folder, plot=None, break_file=False):
    """Figures of a loop run, as name and value pairs, and the notes to print with them."""
    scale, gain = read_loop(folder, break_file)
    dc_gain, unity, phase_margin, gain_margin = loop_analysis.margins(scale, gain)
    if not math.isfinite(unity):
        raise loop_analysis.LoopError("the loop gain in %s never falls through 0 dB" % folder)
    figures = [("dc_gain_db", dc_gain), ("ugf_mhz", unity / 1e6), ("pm_deg", phase_margin)]
    notes = []
    if math.isfinite(gain_margin):
        figures.append(("gm_db", gain_margin))
    else:
        notes.append("the phase never reaches -180 deg below %g MHz, the last frequency simulated, "
                     "so no gain margin is printed" % (scale[-1] / 1e6))
    if plot:
        bode_plot(scale, gain, plot)
    return figures, notes


def step_figures(folder, plot=None):
    """Overshoot and settling time of a step run, which fail on ringing that does not die away."""
    scale, vectors = loop_analysis.read_table(Path(folder) / STEP_FILE, ["in_v", "out_v"])
    source = vectors["in_v"].real
    size = source[-1] - source[0]
    moving = [index for index, value in enumerate(source) if abs(value - source[0]) > abs(size) * 1e-3]
    if not moving or size == 0:
        raise step_analysis.StepError("the input in %s never steps" % folder)
    start = scale[max(moving[0] - 1, 0)]
    if plot:
        step_plot(scale, vectors["out_v"].real, start, size, plot)
    result = step_analysis.judge_step(scale, vectors["out_v"].real, start, size, STEP_BAND)
    return [("overshoot_pct", result.overshoot_pct), ("settle_ns", result.settling_time * 1e9),
            ("worst_ratio", worst_ratio(result.extrema))], []


def worst_ratio(extrema):
    """Largest ratio of an extremum to the one before it, 0 with fewer than two."""
    peaks = [abs(deviation) for _, deviation in extrema]
    return max([later / earlier for earlier, later in zip(peaks, peaks[1:])], default=0.0)


# Plots
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def bode_plot(frequencies, gain, path):
    """Magnitude and phase of the loop gain, with the crossover and every -180 deg point marked."""
    pyplot = _pyplot()
    magnitude, phase = loop_analysis.bode(frequencies, gain)
    unity, turns = loop_analysis.crossings(frequencies, gain)

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 6))
    upper.semilogx(frequencies, magnitude)
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    lower.semilogx(frequencies, phase)
    lower.axhline(-180, color="grey", linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    if unity:
        frequency, unity_phase = unity
        upper.plot([frequency], [0], "o", color="tab:green")
        lower.plot([frequency], [unity_phase], "o", color="tab:green")
        lower.annotate("PM %.1f deg at %.1f MHz" % (180 + unity_phase, frequency / 1e6), (frequency, unity_phase),
                       textcoords="offset points", xytext=(8, 8))
    for frequency, margin in turns:
        upper.plot([frequency], [-margin], "o", color="tab:red")
        lower.plot([frequency], [-180], "o", color="tab:red")
        upper.annotate("GM %.1f dB" % margin, (frequency, -margin), textcoords="offset points", xytext=(8, 8))
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    upper.set_title(Path(path).stem)
    _save(figure, path)


def step_plot(times, output, start, size, path):
    """Output of the step run about its final value, with the settling band."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 4))
    final = output[-1]
    axes.plot((times - start) * 1e9, (output - final) * 1e6)
    for edge in (-1, 1):
        axes.axhline(edge * STEP_BAND * abs(size) * 1e6, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(-10, 300)
    axes.set_ylim(-1.2 * abs(size) * 1e6, 0.5 * abs(size) * 1e6)
    axes.set_xlabel("time after the step (ns)")
    axes.set_ylabel("output minus its final value (uV)")
    axes.grid(True, linewidth=0.3)
    axes.set_title(Path(path).stem)
    _save(figure, path)


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    import matplotlib.pyplot
    matplotlib.pyplot.close(figure)


POSTS = {"loop": loop_figures, "loop_break": lambda folder, plot=None: loop_figures(folder, plot, True),
         "step": step_figures}
ERRORS = (loop_analysis.LoopError, step_analysis.StepError, BenchError, OSError)


def post(argv=None):
    """The post of one run: print its figures as name = value, or fail."""
    parser = argparse.ArgumentParser(description="Figures of one bench run, after ngspice.")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--plot", help="plot file (default: build/plots/BENCH_RUN.png)")
    parser.add_argument("--no-plot", action="store_true")
    options = parser.parse_args(argv)
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    plot = None if options.no_plot else options.plot or PLOTS / ("%s_%s.png" % (options.bench, Path(folder).name))
    try:
        figures, notes = POSTS[options.bench](folder, plot)
    except ERRORS as error:
        print("error: %s: %s" % (options.bench, error))
        return 1
    for name, value in figures:
        print("%s = %.6g" % (name, value))
    for note in notes:
        print("note: " + note)
    if plot:
        print("plot: %s" % plot)
    return 0


# Runs at the corners, for the benches that no row of the specification reads
def corners_main(argv=None):
    parser = argparse.ArgumentParser(description="Run one bench at every corner of the specification.")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--netlist", default="build/netlist/amp_classab.spice")
    parser.add_argument("--out", default="build/benches")
    parser.add_argument("--kit", default=KIT)
    options = parser.parse_args(argv)
    failures = []
    try:
        tools = ngspice.simulator(options.kit)
        netlist = Path(options.netlist)
        if not netlist.is_file():
            raise BenchError("netlist %s is missing (make it with make netlist)" % netlist)
        points = corner_table.corners()
        text = netlist.read_text()
        for point in points:
            folder = Path(options.out) / options.bench / point.name
            print("running %s at %s" % (options.bench, point.name), flush=True)
            try:
                run(options.bench, point, text, folder, tools)
                figures, notes = POSTS[options.bench](folder, PLOTS / ("%s_%s.png" % (options.bench, point.name)))
            except ERRORS + (NgspiceError,) as error:
                failures.append("%s: %s" % (point.name, error))
                print("  failed: %s" % error, flush=True)
                continue
            print("  " + ", ".join("%s = %.4g" % item for item in figures), flush=True)
            for note in notes:
                print("  note: " + note)
    except (BenchError, NgspiceError, KitError, corner_table.CornerError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    if failures:
        print("error: %s failed at %d of %d corners:\n  %s" % (options.bench, len(failures), len(points),
                                                                 "\n  ".join(failures)), file=sys.stderr)
        return 1
    print("%s passed at %d corners" % (options.bench, len(points)))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "corners":
        return corners_main(argv[1:])
    return post(argv)


if __name__ == "__main__":
    sys.exit(main())
