# amp_classab sizing
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from moopa import corners as corner_table
from moopa.analysis.loop import margins as loop_margins
from moopa.netlist import render_amplifier
from moopa.pdk import FINGER_GRID_UM, MIN_FINGER_UM, KitError
from moopa.sizes import Device, Resistor, SizeError, check_resistors
from moopa.sizing import budget, classab, smallsignal
from moopa.sizing.gmid import FINGER_WIDTHS, GmidError, load_tables
from moopa.kitmodels import KitModels, ModelError

THERMAL_VOLTAGE_PER_K = 8.617333e-5

# Design choices that the sizing turns into devices (currents in A, lengths in um, densities in A/m)
INTENT = {
    "unit_current": 2e-6,
    "nmos_unit": {"l": 2, "gm_id": 23, "fingers": 2},
    "pmos_unit": {"l": 4, "gm_id": 14, "fingers": 2},
    "core_ratio": 8,
    "tail_units": 10,
    "fold_units": 12,
    "stack_units": 2,
    "pair": {"l": 2, "gm_id": 24, "units": 6, "fingers": 2},
    "pmos_cascode": {"l": 0.25, "gm_id": 23, "finger": 5},
    "nmos_cascode": {"l": 0.25, "gm_id": 25, "finger": 5},
    "mirror": {"l": 2, "gm_id": 9, "finger": 5, "units": 2},
    "output": {"current": 65e-6, "l": 0.5, "pmos_density": 0.95, "nmos_density": 12.6, "finger": 5},
    "floating": {"l": 0.5, "pmos_gm_id": 23, "nmos_gm_id": 23, "finger": 5},
    "stack": {"pmos_density": 1.0, "nmos_density": 4.0},
    "cascode_bias": {"pmos_replica_units": 2, "pmos_density_ratio": 14,
                     "nmos_replica_share": 0.8, "nmos_density_ratio": 25},
    "miller": {"ugf": 25e6, "unit": 8},
    # Each further segment of RB adds two contact ends, whose temperature coefficient is not the body's
    "rb": {"w": 0.5, "segments": 4},
    # The FFT bench's feedback pair is 2 um wide to hold the sigma of its ratio near 0.13 %
    "feedback": {"resistance": 20e3, "w": 2, "segments": 4},
    "startup": {"MS1": ("nmos", 1.0, 0.5), "MS3": ("pmos", 0.3, 10), "MS4": ("pmos", 0.3, 10)},
    "startup_pull_down_units": 2,
}

# Budgets of the plan
IQ_TT = 155e-6
IQ_HOT = 250e-6
DC_GAIN_DB = 66
UGF_SS_HOT = 18e6
PHASE_MARGIN = {"tt": 60, "ff_cold": 57}
GAIN_MARGIN_DB = 6
CASCODE_RATIO = 2
MIRROR_POLE_RATIO = 4
OFFSET_SIGMA = 1.2e-3
LOAD_CAPACITANCE = 5e-12
LOAD_RESISTANCE = 10e3
COMMON_MODE = 0.6

# Headroom paths of the plan, budgeted at every corner and crossing
BUDGETED_PATHS = ("M5 and M7 above gp", "M11 and M9 below gn", "PMOS stack and sink", "NMOS stack and source",
                  "pair and tail")
SNAP = 0.02

# Take gds at this VDS at the least, because most devices are in triode on the 0.15 V curves
SATURATED_VDS = 0.3
SIGNAL_NODES = ("inn", "tail", "f1", "f2", "md", "s8", "s9", "gp", "gn", "out")


class SizingError(RuntimeError):
    """The amplifier can't be sized or evaluated."""


@dataclass
class Operating:
    """Operating point of one device at one point, per whole device."""
    current: float
    id_w: float
    vgs: float
    vdsat: float
    gm: float
    gds: float
    gmb: float
    cgs: float
    cgd: float
    cjunction: float


@dataclass
class Evaluation:
    point: corner_table.Point
    currents: dict
    split: classab.Split
    supply_current: float
    devices: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


class Sizer:
    def __init__(self, tables, models, intent=INTENT):
        self.tables = tables
        self.models = models
        self.intent = intent
        self.devices = {}
        self.capacitors = {}
        self.resistors = {}
        self.matching = {}

    # Table access
    def lookup(self, device_type, process, temp, device, by, value, out, vds=0.6, vsb=0.0):
        try:
            return self.tables.at(device_type, process, temp, device.l, vds, by, value, out,
                                  wf=device.finger, vsb=max(vsb, 0.0))
        except GmidError as error:
            raise SizingError("%s: %s" % (device.name, error))

    def width_for(self, device_type, current, length, gm_id, finger, vds=0.6, vsb=0.0):
        """Total width in um of a device carrying current at gm_id."""
        probe = Device("probe", device_type, finger, length, 1, 1)
        density = self.lookup(device_type, "tt", 27, probe, "gm_id", gm_id, "id_w", vds, vsb)
        return current / density * 1e6

    # Quantising
    def place(self, name, device_type, width, length, units=1, finger=None, fingers=None):
        """A device of about the total width, drawn as units of whole fingers on the 10 nm grid."""
        per_unit = width / units
        if fingers is None:
            fingers = max(1, round(per_unit / finger)) if finger else 1
        finger_width = max(MIN_FINGER_UM, round(per_unit / fingers / FINGER_GRID_UM) * FINGER_GRID_UM)
        # Snap to a swept finger width nearby, where the tables need no interpolation
        for swept in FINGER_WIDTHS:
            if abs(finger_width / swept - 1) <= SNAP:
                finger_width = swept
        device = Device(name, device_type, round(finger_width * fingers, 4), length, units, fingers)
        self.devices[name] = device
        return device

    def copy(self, name, unit, units):
        self.devices[name] = Device(name, unit.type, unit.w_unit, unit.l, units, unit.fingers)
        return self.devices[name]

    # Sizing at tt, 27 C
    def size(self):
        intent = self.intent
        unit_current = intent["unit_current"]

        # Size the bias units and their copies
        spec = intent["nmos_unit"]
        width = self.width_for("nmos", unit_current, spec["l"], spec["gm_id"], 5)
        nmos_unit = self.place("MB1", "nmos", width, spec["l"], fingers=spec["fingers"])
        spec = intent["pmos_unit"]
        width = self.width_for("pmos", unit_current, spec["l"], spec["gm_id"], 5)
        pmos_unit = self.place("MB3", "pmos", width, spec["l"], fingers=spec["fingers"])
        self.copy("MB2", nmos_unit, intent["core_ratio"])
        self.copy("MB4", pmos_unit, 1)
        self.copy("M3", nmos_unit, intent["tail_units"])
        self.copy("M4", pmos_unit, intent["fold_units"])
        self.copy("M5", pmos_unit, intent["fold_units"])
        self.copy("MSNK", nmos_unit, intent["stack_units"])
        self.copy("MSRC", pmos_unit, intent["stack_units"])
        self.copy("MCPS", nmos_unit, 1)
        self.copy("MCNS", pmos_unit, 1)
        self.copy("MCPB", pmos_unit, intent["cascode_bias"]["pmos_replica_units"])
        self.copy("MS2", nmos_unit, intent["startup_pull_down_units"])
        for name, (device_type, width, length) in intent["startup"].items():
            self.place(name, device_type, width, length)

        # Size the input pair
        tail = intent["tail_units"] * unit_current
        half = tail / 2
        spec = intent["pair"]
        vsb = COMMON_MODE - self.width_vgs("nmos", half, spec, guess=0.3)
        width = self.width_for("nmos", half, spec["l"], spec["gm_id"], 5, vsb=vsb)
        pair = self.place("M1", "nmos", width, spec["l"], spec["units"], fingers=spec["fingers"])
        self.copy("M2", pair, spec["units"])

        # Size the cascodes and the mirror for the cascode current
        cascode = intent["fold_units"] * unit_current - half
        spec = intent["pmos_cascode"]
        width = self.width_for("pmos", cascode, spec["l"], spec["gm_id"], spec["finger"], vds=0.3, vsb=0.2)
        self.copy("M7", self.place("M6", "pmos", width, spec["l"], finger=spec["finger"]), 1)
        spec = intent["nmos_cascode"]
        width = self.width_for("nmos", cascode, spec["l"], spec["gm_id"], spec["finger"], vds=0.3, vsb=0.2)
        self.copy("M9", self.place("M8", "nmos", width, spec["l"], finger=spec["finger"]), 1)
        spec = intent["mirror"]
        width = self.width_for("nmos", cascode, spec["l"], spec["gm_id"], spec["finger"], vds=0.3)
        mirror = self.place("M10", "nmos", width, spec["l"], spec["units"], finger=spec["finger"])
        self.copy("M11", mirror, spec["units"])

        # Size the cascode bias from replicas of the cascodes and the mirror
        spec = intent["cascode_bias"]
        density = cascode / (self.devices["M7"].w_unit * 1e-6) * spec["pmos_density_ratio"]
        self.place("MCPA", "pmos", unit_current / density * 1e6, self.devices["M7"].l)
        density = cascode / (self.devices["M9"].w_unit * 1e-6) * spec["nmos_density_ratio"]
        self.place("MCNA", "nmos", unit_current / density * 1e6, self.devices["M9"].l)
        mirror_width = self.devices["M11"].w_unit * self.devices["M11"].units
        self.place("MCNB", "nmos", mirror_width * unit_current / cascode * spec["nmos_replica_share"],
                   self.devices["M11"].l)

        # Size the output devices and the class-AB loops
        self.size_class_ab(cascode)

        # Size RB so that the core carries the unit current
        spec = intent["rb"]
        self.resistors["RB"] = self.segmented(self.core_resistance(unit_current), spec["w"], spec["segments"])

        # Size the feedback pair of the FFT bench
        self.size_feedback()

        # Size each Miller capacitor for the unity-gain frequency at tt
        point = corner_table.corners()[0]
        gm1 = self.operate_simple("nmos", point, self.devices["M1"], half, vsb=vsb)[1]
        unit = intent["miller"]["unit"]
        count = max(1, round(gm1 / (2 * math.pi * intent["miller"]["ugf"]) / 2 / self.models.cmim(unit, unit, "typ")))
        for name in ("CM1", "CM2"):
            self.capacitors[name] = {"w": unit, "l": unit, "units": count}

    def size_feedback(self):
        """The feedback pair of the FFT bench, and the ratio error of its two resistors."""
        spec = self.intent["feedback"]
        for name in ("RIN", "RFB"):
            self.resistors[name] = self.segmented(spec["resistance"], spec["w"], spec["segments"])

        # Refuse a pair that the resistor row can't interleave, by the generator's own rule
        try:
            check_resistors([Resistor(name, **self.resistors[name]) for name in ("RIN", "RFB")])
        except SizeError as error:
            raise SizingError(str(error))
        self.matching["RIN/RFB"] = {"ratio_sigma_pct": self.ratio_sigma("RIN", "RFB") * 100}

    def segmented(self, resistance, width, segments):
        """A resistor of equal straight rppd segments in series, with the segment length on the 10 nm grid."""
        length = self.models.rppd_length(resistance / segments, width)
        if not length > 0:
            raise SizingError("%d rppd segments %g um wide can't make %.4g ohm; their contact ends alone exceed it"
                              % (segments, width, resistance))
        length = round(length / FINGER_GRID_UM) * FINGER_GRID_UM
        return {"w": width, "l": round(length, 3), "segments": segments}

    def resistance(self, name, point):
        """Series resistance of every segment of a resistor at a point."""
        resistor = self.resistors[name]
        return resistor["segments"] * self.models.rppd(resistor["w"], resistor["l"], point.res, point.temp)

    def ratio_sigma(self, first, second):
        """Relative one sigma of the ratio of two resistors from the kit's rppd mismatch."""
        return math.hypot(*(self.models.rppd_sigma(self.resistors[name]["w"], self.resistors[name]["l"],
                                                   self.resistors[name]["segments"]) for name in (first, second)))

    def width_vgs(self, device_type, current, spec, guess):
        probe = Device("probe", device_type, 5, spec["l"], 1, 1)
        vgs = guess
        for _ in range(4):
            vgs = self.lookup(device_type, "tt", 27, probe, "gm_id", spec["gm_id"], "vgs", 0.5, COMMON_MODE - vgs)
        return vgs

    def size_class_ab(self, branch):
        intent = self.intent
        output = intent["output"]
        floating = intent["floating"]
        stack = intent["stack"]
        stack_current = intent["stack_units"] * intent["unit_current"]
        half = branch / 2

        # Place the output devices at their densities
        current = output["current"]
        mop = self.place("MOP", "pmos", current / output["pmos_density"] * 1e6, output["l"], finger=output["finger"])
        mon = self.place("MON", "nmos", current / output["nmos_density"] * 1e6, output["l"], finger=output["finger"])

        # Place the floating devices at their gm/ID with half the branch each
        width = self.width_for("pmos", half, floating["l"], floating["pmos_gm_id"], floating["finger"], vds=0.3)
        map_ = self.place("MAP", "pmos", width, floating["l"], finger=floating["finger"])
        vgs_mon = self.vgs("nmos", "tt", 27, mon, current, vds=0.6)
        width = self.width_for("nmos", half, floating["l"], floating["nmos_gm_id"], floating["finger"], vds=0.3,
                               vsb=vgs_mon)
        man = self.place("MAN", "nmos", width, floating["l"], finger=floating["finger"])

        # Place the lower device of each stack at the stack density
        mdp1 = self.place("MDP1", "pmos", stack_current / stack["pmos_density"] * 1e6, floating["l"], finger=5)
        mdn1 = self.place("MDN1", "nmos", stack_current / stack["nmos_density"] * 1e6, floating["l"], finger=5)

        # Solve the upper device of each stack so that both loops ask for the output current
        vsg_target = (self.vgs("pmos", "tt", 27, mop, current, vds=0.6) + self.vgs("pmos", "tt", 27, map_, half, vds=0.3)
                      - self.vgs("pmos", "tt", 27, mdp1, stack_current, vds=0.4))
        self.solve_diode("MDP2", "pmos", stack_current, vsg_target, floating["l"], vsb=0.0)
        vgs_mdn1 = self.vgs("nmos", "tt", 27, mdn1, stack_current, vds=0.4)
        vgs_target = vgs_mon + self.vgs("nmos", "tt", 27, man, half, vds=0.3, vsb=vgs_mon) - vgs_mdn1
        self.solve_diode("MDN2", "nmos", stack_current, vgs_target, floating["l"], vsb=vgs_mdn1)

    def solve_diode(self, name, device_type, current, vgs, length, vsb):
        """A diode-connected device that carries current at vgs."""
        width = 5.0
        for _ in range(4):
            probe = self.place(name, device_type, width, length, finger=5)
            density = self.lookup(device_type, "tt", 27, probe, "vgs", vgs, "id_w", vds=vgs, vsb=vsb)
            width = current / density * 1e6
        return self.place(name, device_type, width, length, finger=5)

    def vgs(self, device_type, process, temp, device, current, vds, vsb=0.0):
        density = current / (device.units * device.w_unit * 1e-6)
        return self.lookup(device_type, process, temp, device, "id_w", density, "vgs", vds, vsb)

    def diode_vgs(self, device_type, process, temp, device, current, vsb=0.0):
        """VGS of a diode-connected device, whose drain sits at its gate."""
        vgs = 0.4
        for _ in range(4):
            vgs = self.vgs(device_type, process, temp, device, current, vds=vgs, vsb=vsb)
        return vgs

    def core_resistance(self, current):
        """RB that sets current in the core at tt, 27 C, MB2's body effect included."""
        mb1 = self.devices["MB1"]
        mb2 = self.devices["MB2"]
        vgs1 = self.diode_vgs("nmos", "tt", 27, mb1, current)
        drop = 0.05
        for _ in range(20):
            drop = vgs1 - self.vgs("nmos", "tt", 27, mb2, current, vds=0.6, vsb=drop)
        if not drop > 0:
            raise SizingError("the bias core has no positive drop across RB (%.3g V)" % drop)
        return drop / current

    def operate_simple(self, device_type, point, device, current, vds=0.6, vsb=0.0):
        """VGS and gm of one device at a point."""
        process = point.device_process(device_type)
        density = current / (device.units * device.w_unit * 1e-6)
        vgs = self.lookup(device_type, process, point.temp, device, "id_w", density, "vgs", vds, vsb)
        gm_id = self.lookup(device_type, process, point.temp, device, "id_w", density, "gm_id", vds, vsb)
        return vgs, gm_id * current

    # Evaluation at one corner or crossing
    def evaluate(self, point):
        intent = self.intent
        unit = self.bias_current(point)

        # Copy the core current into every branch, each copy at its own drain voltage
        vgs_mb1 = self.diode_vgs("nmos", point.device_process("nmos"), point.temp, self.devices["MB1"], unit)
        vsg_mb3 = self.diode_vgs("pmos", point.device_process("pmos"), point.temp, self.devices["MB3"], unit)
        design_stack = intent["stack_units"] * unit
        stack_p_voltage = sum(self.vgs("pmos", point.device_process("pmos"), point.temp, self.devices[name],
                                       design_stack, vds=0.4) for name in ("MDP1", "MDP2"))
        stack_n_voltage = sum(self.vgs("nmos", point.device_process("nmos"), point.temp, self.devices[name],
                                       design_stack, vds=0.4) for name in ("MDN1", "MDN2"))
        tail_voltage = COMMON_MODE - self.vgs("nmos", point.device_process("nmos"), point.temp, self.devices["M1"],
                                              intent["tail_units"] * unit / 2, vds=0.5, vsb=0.3)

        def nmos_copy(name, vds):
            return self.copy_current(point, "MB1", unit, vgs_mb1, name, vds)

        def pmos_copy(name, vds):
            return self.copy_current(point, "MB3", unit, vsg_mb3, name, vds)

        tail = nmos_copy("M3", tail_voltage)
        half = tail / 2
        fold = pmos_copy("M4", 0.25)
        cascode = fold - half
        stack_p = nmos_copy("MSNK", point.vdd - stack_p_voltage)
        stack_n = pmos_copy("MSRC", point.vdd - stack_n_voltage)
        cascode_p = nmos_copy("MCPS", 0.5)
        cascode_n = pmos_copy("MCNS", point.vdd - 0.55)
        currents = {"MB1": unit, "MB2": unit, "MB3": unit, "MB4": unit, "MCPB": cascode_p, "MCPA": cascode_p,
                    "MCPS": cascode_p, "MCNS": cascode_n, "MCNA": cascode_n, "MCNB": cascode_n, "M1": half,
                    "M2": half, "M3": tail, "M4": fold, "M5": fold, "M6": cascode, "M7": cascode, "M8": cascode,
                    "M9": cascode, "M10": cascode, "M11": cascode, "MDP1": stack_p, "MDP2": stack_p,
                    "MSNK": stack_p, "MDN1": stack_n, "MDN2": stack_n, "MSRC": stack_n}

        # Solve both class-AB loops together
        split = self.solve_loops(point, stack_p, stack_n, cascode)
        currents.update({"MAP": split.pmos, "MAN": split.nmos, "MOP": split.output, "MON": split.output})
        startup = self.startup_current(point)
        supply = 2 * unit + cascode_p + cascode_n + 2 * fold + stack_p + stack_n + split.output + startup
        result = Evaluation(point, currents, split, supply)
        result.figures["startup_leak"] = startup

        # Look up every device in the signal path and the stacks
        voltage = self.node_estimates(point, currents)
        for name, current in currents.items():
            result.devices[name] = self.operate(point, name, current, *voltage[name])
        voltage = self.node_estimates(point, currents, result.devices)
        for name, current in currents.items():
            result.devices[name] = self.operate(point, name, current, *voltage[name])

        self.headroom(result)
        self.small_signal(result)
        self.offset(result)
        return result

    def bias_current(self, point):
        """Current of the core at a point, from RB at its corner and temperature."""
        mb1 = self.devices["MB1"]
        mb2 = self.devices["MB2"]
        resistance = self.resistance("RB", point)
        process = point.device_process("nmos")

        def gap(current):
            drop = current * resistance
            vgs1 = self.diode_vgs("nmos", process, point.temp, mb1, current)
            vgs2 = self.lookup("nmos", process, point.temp, mb2, "id_w",
                               current / (mb2.units * mb2.w_unit * 1e-6), "vgs", 0.6, drop)
            return vgs1 - vgs2 - drop

        # Start from a current so low that MB2 sits below its table, where the drop across RB can't close
        low, high = 0.2 * self.intent["unit_current"], 5 * self.intent["unit_current"]
        if gap(high) > 0:
            raise SizingError("%s: the bias core has no operating point between %g and %g A" % (point.name, low, high))
        for _ in range(60):
            middle = math.sqrt(low * high)
            try:
                below = gap(middle) > 0
            except SizingError:
                below = True
            if below:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def startup_current(self, point):
        """Current of the start-up pull-up, two long PMOS in series taken as one twice as long.

        The tables end at L 4 um, so the pull-up is looked up at 4 um and
        scaled by length, which is close for a device in strong inversion.
        """
        probe = Device("MS3", "pmos", 0.3, 4, 1, 1)
        process = point.device_process("pmos")
        density = self.lookup("pmos", process, point.temp, probe, "vgs", min(point.vdd, 1.2), "id_w", 0.3)
        length = self.devices["MS3"].l + self.devices["MS4"].l
        return density * 0.3e-6 * 4 / length

    def copy_current(self, point, reference, reference_current, reference_vgs, name, vds):
        """Current of a mirror copy whose gate sits at the reference's VGS, at its own drain voltage."""
        device = self.devices[name]
        process = point.device_process(device.type)
        density = self.lookup(device.type, process, point.temp, device, "vgs", reference_vgs, "id_w", vds)
        return density * device.units * device.w_unit * 1e-6

    def solve_loops(self, point, stack_p, stack_n, branch):
        devices = self.devices
        p_process = point.device_process("pmos")
        n_process = point.device_process("nmos")
        temp = point.temp

        def vgs(device_type, process, name, current, vds, vsb=0.0):
            device = devices[name]
            density = current / (device.units * device.w_unit * 1e-6)
            try:
                return self.lookup(device_type, process, temp, device, "id_w", density, "vgs", vds, vsb)
            except SizingError:
                # A floating device starved below its table's leakage floor is taken as off
                if density < 1e-1:
                    return 0.0
                raise

        def current_at(device_type, process, name, voltage, vds, vsb=0.0):
            device = devices[name]
            voltage = min(max(voltage, 0.0), 1.2)
            density = self.lookup(device_type, process, temp, device, "vgs", voltage, "id_w", vds, vsb)
            return density * device.units * device.w_unit * 1e-6

        stack_p_voltage = (vgs("pmos", p_process, "MDP1", stack_p, 0.4)
                           + vgs("pmos", p_process, "MDP2", stack_p, 0.4))
        vgs_mdn1 = vgs("nmos", n_process, "MDN1", stack_n, 0.4)
        stack_n_voltage = vgs_mdn1 + vgs("nmos", n_process, "MDN2", stack_n, 0.4, vgs_mdn1)

        def pmos_asks(current):
            return current_at("pmos", p_process, "MOP", stack_p_voltage - vgs("pmos", p_process, "MAP", current, 0.2),
                              point.vdd / 2)

        def nmos_asks(current):
            # MAN's source sits on the gate of MON, so its body effect moves with the output current
            vgs_mon = 0.45
            for _ in range(6):
                vgs_mon = stack_n_voltage - vgs("nmos", n_process, "MAN", current, 0.2, vgs_mon)
            return current_at("nmos", n_process, "MON", vgs_mon, point.vdd / 2)

        try:
            return classab.solve(pmos_asks, nmos_asks, branch)
        except classab.LoopError as error:
            raise SizingError("%s: %s" % (point.name, error))

    def node_estimates(self, point, currents, devices=None):
        """Drain-source and source-bulk voltage of each device for its table lookups.

        A first pass takes typical voltages. Given the devices of that pass,
        the cascoded paths are split as the cascode bias splits them, with
        each device of a path taking half of the path's spare voltage above
        its VDSAT.
        """
        half_supply = point.vdd / 2
        tail = COMMON_MODE - self.operate_simple("nmos", point, self.devices["M1"], currents["M1"], 0.5, 0.3)[0]
        vgs_mon = self.operate_simple("nmos", point, self.devices["MON"], currents["MON"], half_supply)[0]
        vgs_mdn1 = self.operate_simple("nmos", point, self.devices["MDN1"], currents["MDN1"], 0.4)[0]
        voltage = {name: (0.6, 0.0) for name in currents}
        voltage.update({
            "M1": (0.5, tail), "M2": (0.5, tail), "M3": (tail, 0.0), "M4": (0.25, 0.0),
            "M5": (0.25, 0.0), "M6": (0.3, 0.25), "M7": (0.3, 0.25), "M8": (0.2, 0.25), "M9": (0.3, 0.25),
            "M10": (0.25, 0.0), "M11": (0.25, 0.0), "MAP": (0.2, 0.0), "MAN": (0.2, vgs_mon),
            "MDN2": (0.4, vgs_mdn1), "MOP": (half_supply, 0.0), "MON": (half_supply, 0.0),
            "MB2": (0.6, currents["MB2"] * self.resistance("RB", point)),
        })
        if devices is None:
            return voltage

        # Split each cascoded path evenly above the VDSATs
        d = devices
        spare_p = max(d["MOP"].vgs - d["M5"].vdsat - d["M7"].vdsat, 0.0) / 2
        spare_n = max(d["MON"].vgs - d["M11"].vdsat - d["M9"].vdsat, 0.0) / 2
        fold = d["M5"].vdsat + spare_p
        low = d["M11"].vdsat + spare_n
        floating = max(point.vdd - d["MOP"].vgs - d["MON"].vgs, 0.05)
        voltage.update({
            "M1": (point.vdd - fold - tail, tail), "M2": (point.vdd - fold - tail, tail),
            "M4": (fold, 0.0), "M5": (fold, 0.0),
            "M6": (point.vdd - fold - d["M10"].vgs, fold), "M7": (d["M7"].vdsat + spare_p, fold),
            "M8": (max(d["M10"].vgs - low, 0.05), low), "M9": (d["M9"].vdsat + spare_n, low),
            "M10": (low, 0.0), "M11": (low, 0.0), "MAP": (floating, 0.0), "MAN": (floating, vgs_mon),
        })
        return voltage

    def operate(self, point, name, current, vds, vsb):
        device = self.devices[name]
        process = point.device_process(device.type)
        density = current / (device.units * device.w_unit * 1e-6)

        def at(out, bulk=vsb, drain=vds):
            return self.lookup(device.type, process, point.temp, device, "id_w", density, out, drain, bulk)

        gm_id = at("gm_id")
        vgs = at("vgs")
        # Take gmb from the shift of VGS with VSB at the same current
        step = 0.05
        slope = (at("vgs", vsb + step) - at("vgs", max(vsb - step, 0.0))) / (vsb + step - max(vsb - step, 0.0))
        gm = gm_id * current
        width = device.units * device.w_unit * 1e-6
        return Operating(current=current, id_w=density, vgs=vgs, vdsat=at("vdsat"), gm=gm,
                         gds=at("gds_id", drain=max(vds, SATURATED_VDS)) * current, gmb=gm * slope, cgs=(at("cgg_w") + at("cgso_w")) * width,
                         cgd=at("cgdo_w") * width, cjunction=at("cjd_w") * width)

    # Headroom
    def headroom(self, result):
        point = result.point
        d = result.devices
        least = 4 * THERMAL_VOLTAGE_PER_K * (point.temp + 273.15)

        def vdsat(name):
            return max(d[name].vdsat, least)

        result.margins["M5 and M7 above gp"] = d["MOP"].vgs - vdsat("M5") - vdsat("M7")
        result.margins["M11 and M9 below gn"] = d["MON"].vgs - vdsat("M11") - vdsat("M9")
        result.margins["PMOS stack and sink"] = point.vdd - d["MDP1"].vgs - d["MDP2"].vgs - vdsat("MSNK")
        result.margins["NMOS stack and source"] = point.vdd - d["MDN1"].vgs - d["MDN2"].vgs - vdsat("MSRC")
        result.margins["pair and tail"] = COMMON_MODE - d["M1"].vgs - vdsat("M3")
        result.margins["M10 and M8 below md"] = d["M10"].vgs - vdsat("M10") - vdsat("M8")
        result.margins["MAP and MAN between gp and gn"] = (point.vdd - d["MOP"].vgs - d["MON"].vgs
                                                          - max(vdsat("MAP"), vdsat("MAN")))

    # Small-signal loop
    def netlist(self):
        return render_amplifier(self.devices, self.capacitors, self.resistors, "the sizing")

    def small_signal(self, result):
        d = result.devices
        point = result.point
        model = smallsignal.Model(SIGNAL_NODES)
        for line in self.netlist().splitlines():
            fields = line.split()
            if not fields or not fields[0].startswith("X"):
                continue
            name = re.sub(r"_\d+$", "", fields[0][1:])
            if name in d:
                units = self.devices[name].units
                drain, gate, source, bulk = [node if node in SIGNAL_NODES else None for node in fields[1:5]]
                op = d[name]
                model.mos(drain, gate, source, bulk, op.gm / units, op.gds / units, op.gmb / units, op.cgs / units)
                model.admittance(gate, drain, capacitance=op.cgd / units)
                # Take both junctions as those of a one-finger device, a little more than shared drains have
                model.admittance(drain, bulk, capacitance=op.cjunction / units)
                model.admittance(source, bulk, capacitance=op.cjunction / units)
            elif name in self.capacitors:
                array = self.capacitors[name]
                plus, minus = [node if node in SIGNAL_NODES else None for node in fields[1:3]]
                model.admittance(plus, minus, capacitance=self.models.cmim(array["w"], array["l"], point.cap))
        model.admittance("out", None, conductance=1 / LOAD_RESISTANCE, capacitance=LOAD_CAPACITANCE)
        voltages = model.response("inn")
        loop = -voltages[:, model.index["out"]]
        dc_gain, unity, phase, gain = loop_margins(smallsignal.FREQUENCIES, loop)
        result.figures.update({
            "dc_gain_db": dc_gain, "ugf_hz": unity, "phase_margin_deg": phase, "gain_margin_db": gain,
            "cascode_ratio": (d["M7"].gm + d["M9"].gm) / d["M1"].gm,
            "mirror_pole_hz": d["M10"].gm / (2 * math.pi * (d["M10"].cgs + d["M11"].cgs)),
        })
        result.figures["mirror_pole_ratio"] = result.figures["mirror_pole_hz"] / unity if unity == unity else math.nan

    # Offset
    def offset(self, result):
        d = result.devices
        gm1 = d["M1"].gm

        def sigmas(name):
            """One sigma of VTH and of the relative current factor of one device, both per whole device."""
            device = self.devices[name]
            coefficients = self.models.mismatch[device.type]
            area = device.w_unit * device.l
            threshold = coefficients.vth / math.sqrt(area * device.units)
            factor = math.sqrt((coefficients.current ** 2 / area + (coefficients.width / device.w_unit) ** 2
                                + (coefficients.length / device.l) ** 2) / device.units)
            return threshold, factor

        def current_sigma(name):
            """One sigma of the drain current difference of two matched devices, in A."""
            threshold, factor = sigmas(name)
            return math.sqrt(2) * math.hypot(d[name].gm * threshold, d[name].current * factor)

        # Cascodes move the drains of the devices under them, which their output conductance turns into current
        parts = {"pair": current_sigma("M1") / gm1, "folded sources": current_sigma("M4") / gm1,
                 "mirror": current_sigma("M10") / gm1,
                 "PMOS cascodes": math.sqrt(2) * sigmas("M6")[0] * d["M4"].gds / gm1,
                 "NMOS cascodes": math.sqrt(2) * sigmas("M8")[0] * d["M10"].gds / gm1}
        result.figures["offset_parts"] = parts
        result.figures["offset_sigma"] = math.sqrt(sum(value ** 2 for value in parts.values()))


def check(evaluations):
    """The budget rows of the plan at every point they apply to."""
    rows = budget.Budgets()
    for result in evaluations:
        point = result.point
        name = point.name
        figures = result.figures
        if name == "tt":
            rows.at_most("quiescent current", name, result.supply_current, IQ_TT, "A")
        if point.temp == 125:
            rows.at_most("quiescent current, hot", name, result.supply_current, IQ_HOT, "A")
        for path in BUDGETED_PATHS:
            rows.at_least("headroom, " + path, name, result.margins[path], 0, "V")
        rows.at_least("gain margin", name, figures["gain_margin_db"], GAIN_MARGIN_DB, "dB")
        rows.at_least("gm7 + gm9 over gm1", name, figures["cascode_ratio"], CASCODE_RATIO, "")
        if point.kind != "corner":
            continue
        rows.at_least("headroom, M10 and M8 below md", name, result.margins["M10 and M8 below md"], 0, "V")
        rows.at_least("headroom, MAP and MAN", name, result.margins["MAP and MAN between gp and gn"], 0, "V")
        rows.at_least("DC gain", name, figures["dc_gain_db"], DC_GAIN_DB, "dB")
        rows.at_most("offset sigma", name, figures["offset_sigma"], OFFSET_SIGMA, "V")
        if name == "ss_hot":
            rows.at_least("unity-gain frequency", name, figures["ugf_hz"], UGF_SS_HOT, "Hz")
        if name in PHASE_MARGIN:
            rows.at_least("phase margin", name, figures["phase_margin_deg"], PHASE_MARGIN[name], "deg")
        if name == "ff_cold":
            rows.at_least("mirror pole over UGF", name, figures["mirror_pole_ratio"], MIRROR_POLE_RATIO, "")
    return rows


def overview(evaluations):
    """One line a point with its currents, split and loop figures."""
    lines = ["%-18s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s"
             % ("point", "Iq", "Iout", "MAP", "MAN", "IB", "A0", "UGF", "PM", "GM", "sigma", "gm7+9", "mirror")]
    lines.append("%-18s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s"
                 % ("", "uA", "uA", "uA", "uA", "uA", "dB", "MHz", "deg", "dB", "mV", "/gm1", "/UGF"))
    for result in evaluations:
        figures = result.figures
        lines.append("%-18s %6.1f %6.1f %6.2f %6.2f %6.3f %6.1f %6.1f %6.1f %6.1f %6.3f %6.2f %6.2f"
                     % (result.point.name, result.supply_current * 1e6, result.split.output * 1e6,
                        result.split.pmos * 1e6, result.split.nmos * 1e6, result.currents["MB1"] * 1e6,
                        figures["dc_gain_db"], figures["ugf_hz"] / 1e6, figures["phase_margin_deg"],
                        figures["gain_margin_db"], figures["offset_sigma"] * 1e3, figures["cascode_ratio"],
                        figures["mirror_pole_ratio"]))
    lines.append("")
    names = list(evaluations[0].margins)
    lines.append("%-18s " % "headroom, V" + " ".join("%8s" % name.split()[0] for name in names))
    for result in evaluations:
        lines.append("%-18s " % result.point.name + " ".join("%8.3f" % result.margins[name] for name in names))
    return lines


def resistors(sizer):
    """One line a resistor with its segments and resistance, and the estimated ratio errors."""
    lines = ["%-18s %8s %6s %8s %9s" % ("resistor", "segments", "w", "l", "R at typ")]
    lines.append("%-18s %8s %6s %8s %9s" % ("", "", "um", "um", "kOhm"))
    typical = corner_table.corners()[0]
    for name, resistor in sizer.resistors.items():
        resistance = sizer.resistance(name, typical)
        lines.append("%-18s %8d %6g %8g %9.3f" % (name, resistor["segments"], resistor["w"], resistor["l"],
                                                  resistance / 1e3))
    for pair, figures in sizer.matching.items():
        lines.append("%s ratio sigma %.3f %% (one sigma, Pelgrom from the kit's rppd mismatch)"
                     % (pair, figures["ratio_sigma_pct"]))
    return lines


ABOUT = ("Sizes of amp_classab in um, generated by python -m moopa.sizing.amp_classab; "
         "edit its design choices, not this file")


def refuse_foreign(path):
    """Stop before writing over a file that the sizing did not write, such as a designer's own sizes."""
    path = Path(path)
    if not path.exists():
        return
    try:
        about = json.loads(path.read_text()).get("about")
    except (ValueError, AttributeError, UnicodeDecodeError):
        about = None
    if about != ABOUT:
        raise SizeError("%s exists and the sizing did not write it, so it is left as it is; give --out another path"
                        % path)


def write(path, sizer, evaluations, rows):
    """The sizes file that the generators and templates read, with the budget rows that make budgets judges."""
    refuse_foreign(path)
    data = {
        "about": ABOUT,
        "devices": {name: {"type": device.type, "w_unit": device.w_unit, "l": device.l, "units": device.units,
                           "fingers": device.fingers}
                    for name, device in sizer.devices.items()},
        "capacitors": sizer.capacitors,
        "resistors": sizer.resistors,
        "matching": sizer.matching,
        "estimates": {
            result.point.name: {
                "supply_current": result.supply_current, "output_current": result.split.output,
                "map_current": result.split.pmos, "man_current": result.split.nmos,
                "bias_current": result.currents["MB1"], "dc_gain_db": result.figures["dc_gain_db"],
                "ugf_hz": result.figures["ugf_hz"], "phase_margin_deg": result.figures["phase_margin_deg"],
                "gain_margin_db": result.figures["gain_margin_db"],
                "offset_sigma": result.figures["offset_sigma"],
                "margins": result.margins,
            }
            for result in evaluations
        },
        "budgets": rows.records(),
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(_finite(data), indent=2, allow_nan=False) + "\n")


def _finite(value):
    """value with every figure that could not be computed as None, because JSON has no NaN."""
    if isinstance(value, dict):
        return {key: _finite(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_finite(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size amp_classab from the gm/ID tables and print its budgets.")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--out", default="build/sizing/amp_classab.json")
    parser.add_argument("--kit", default="ihp-sg13g2")
    options = parser.parse_args(argv)
    try:
        refuse_foreign(options.out)
        tables = load_tables(options.tables)
        models = KitModels(options.kit)
        sizer = Sizer(tables, models)
        print("sizing at tt, 27 C", flush=True)
        sizer.size()
        evaluations = []
        for point in corner_table.all_points():
            print("evaluating %s (%s, %.2f V, %d C, rppd %s, cap_cmim %s)"
                  % (point.name, point.process, point.vdd, point.temp, point.res, point.cap), flush=True)
            evaluations.append(sizer.evaluate(point))
        rows = check(evaluations)
        write(options.out, sizer, evaluations, rows)
        print("wrote %s" % options.out, flush=True)
    except (GmidError, KitError, ModelError, SizeError, SizingError, corner_table.CornerError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1

    print()
    for line in overview(evaluations):
        print(line)
    print()
    for line in resistors(sizer):
        print(line)
    print()
    for line in rows.report():
        print(line)

    # Report missed budgets without failing, so that a weakened sizing still reaches the benches
    line, met = rows.verdict()
    print(line)
    if not met:
        print("make budgets fails on these; the sizes are written all the same")
    return 0


if __name__ == "__main__":
    sys.exit(main())
