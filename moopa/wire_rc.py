# Wire resistance and capacitance
import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from moopa.paths import PathError, input_file
from moopa.pdk import Kit, KitError

TABLE = Path("libs.tech") / "parasitics" / "itf" / "sg13g2_typ.itf"
EPSILON_0_FF_PER_UM = 8.8541878e-3

# Fringe term of Sakurai and Tamaru for both edges of a line over a plane. The plate term is the bare
# W/H rather than the fit's 1.15 W/H, so that a wide plate tends to the parallel-plate value.
FRINGE_FACTOR = 2.80
FRINGE_EXPONENT = 0.222

DIFFUSION = "DIFFUSION"
LINE = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}")
TECHNOLOGY = re.compile(r"TECHNOLOGY\s*=\s*\S+")

# Fields of each line kind, as number or name and whether it must be given
FIELDS = {
    "DIELECTRIC": {"THICKNESS": (float, True), "ER": (float, True)},
    "CONDUCTOR": {"THICKNESS": (float, True), "WMIN": (float, True), "SMIN": (float, False),
                  "RPSQ": (float, True), "LAYER_TYPE": (str, False)},
    "VIA": {"FROM": (str, True), "TO": (str, True), "AREA": (float, False), "RPV": (float, True)},
}


class WireError(ValueError):
    """A layer table, layer or wire that the wire model can't use."""


@dataclass(frozen=True)
class Dielectric:
    name: str
    thickness_um: float
    er: float


@dataclass(frozen=True)
class Conductor:
    name: str
    thickness_um: float
    wmin_um: float
    smin_um: float      # None when the table gives none
    rpsq_ohm: float
    layer_type: str     # None for a plain wire layer
    height_um: float    # bottom over the substrate
    eps_eff: float      # series permittivity of the dielectrics below, or None with none below


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    area_um2: float     # None when the table gives none
    ohm: float


@dataclass(frozen=True)
class Wire:
    layer: str
    length_um: float
    width_um: float
    r_ohm: float
    c_ff: float
    plate_ff: float
    fringe_ff: float


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise WireError("%s %r is not a number" % (name, value))
    if not math.isfinite(number):
        raise WireError("%s %r is not a finite number" % (name, value))
    return number


class Stack:
    def __init__(self, path, dielectrics, conductors, vias):
        self.path = path
        self.dielectrics = dielectrics  # top down, as listed
        self.conductors = conductors
        self.vias = vias

    def conductor(self, layer):
        if layer not in self.conductors:
            raise WireError("layer %s is not a conductor of %s (known: %s)"
                            % (layer, self.path, ", ".join(self.conductors)))
        return self.conductors[layer]

    def height(self, layer):
        """Bottom of a conductor over the substrate, in um."""
        return self.conductor(layer).height_um

    def minimum_width(self, layer):
        return self.conductor(layer).wmin_um

    def wire(self, layer, length_um, width_um):
        """R and C of a lone straight wire over the substrate."""
        conductor = self.conductor(layer)
        if conductor.layer_type == DIFFUSION:
            raise WireError("layer %s is a diffusion in the substrate, not a wire over it" % layer)
        for name, value in (("length", length_um), ("width", width_um)):
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise WireError("%s %r is not a number" % (name, value))
        length = _finite("length", length_um)
        width = _finite("width", width_um)
        for name, value in (("length", length), ("width", width)):
            if value < conductor.wmin_um:
                raise WireError("%s %.12g um on %s is under the layer's minimum width of %.12g um"
                                % (name, value, layer, conductor.wmin_um))

        height = conductor.height_um
        scale = EPSILON_0_FF_PER_UM * conductor.eps_eff * length
        plate = scale * width / height
        fringe = scale * FRINGE_FACTOR * (conductor.thickness_um / height) ** FRINGE_EXPONENT
        wire = Wire(layer, length, width, conductor.rpsq_ohm * length / width, plate + fringe, plate, fringe)
        if not all(math.isfinite(value) for value in (wire.r_ohm, wire.c_ff)):
            raise WireError("a %g um by %g um wire on %s gives %g ohm and %g fF, which are not both finite"
                            % (length, width, layer, wire.r_ohm, wire.c_ff))
        return wire

    def via(self, name):
        """Resistance of one cut, in ohm."""
        if name not in self.vias:
            raise WireError("via %s is not in %s (known: %s)" % (name, self.path, ", ".join(self.vias)))
        return self.vias[name].ohm

    def via_between(self, first, second):
        """Name and resistance of one cut of the via that joins two conductors, given in either order."""
        for layer in (first, second):
            self.conductor(layer)
        for via in self.vias.values():
            if {via.lower, via.upper} == {first, second} and first != second:
                return via.name, via.ohm
        raise WireError("no via of %s joins %s to %s" % (self.path, first, second))


def _fields(kind, name, body, where):
    values = {}
    for token in re.sub(r"\s*=\s*", "=", body).split():
        key, equals, text = token.partition("=")
        if not equals or not key or not text:
            raise WireError("%s: %s %s has the field %r, which is not NAME=VALUE" % (where, kind, name, token))
        if key not in FIELDS[kind]:
            raise WireError("%s: %s %s has the field %s, which is not one of %s"
                            % (where, kind, name, key, ", ".join(FIELDS[kind])))
        if key in values:
            raise WireError("%s: %s %s gives %s twice" % (where, kind, name, key))
        values[key] = text

    fields = {}
    for key, (form, required) in FIELDS[kind].items():
        if key not in values:
            if required:
                raise WireError("%s: %s %s has no %s" % (where, kind, name, key))
            fields[key] = None
        elif form is str:
            fields[key] = values[key]
        else:
            try:
                fields[key] = _finite("%s %s" % (name, key), values[key])
            except WireError as error:
                raise WireError("%s: %s" % (where, error))
            if fields[key] <= 0:
                raise WireError("%s: %s %s has %s=%s, which must be above zero" % (where, kind, name, key, values[key]))
    return fields


def read_stack(path):
    """The dielectrics, conductors and vias of a layer table in the kit's ITF form."""
    try:
        path = input_file(path, "layer table")
    except PathError as error:
        raise WireError(str(error))
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WireError("layer table %s can't be read: %s" % (path, error))

    # Read the lines in the order of the table, top down
    listed = []
    vias = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$", 1)[0].strip()
        if not line or TECHNOLOGY.fullmatch(line):
            continue
        where = "%s line %d" % (path, number)
        found = LINE.fullmatch(line)
        if not found:
            raise WireError("%s: %r is not a DIELECTRIC, CONDUCTOR or VIA line" % (where, line))
        kind, name, body = found.groups()
        fields = _fields(kind, name, body, where)
        if kind == "VIA":
            if name in vias:
                raise WireError("%s: via %s is listed twice" % (where, name))
            vias[name] = (Via(name, fields["FROM"], fields["TO"], fields["AREA"], fields["RPV"]), where)
        else:
            listed.append((kind, name, fields, where))

    # Stack the layers from the substrate up
    # A conductor sits at the bottom of the dielectric listed just above it, so its bottom is the sum of
    # the dielectrics listed below it. Conductors themselves add no height. A dielectric line that repeats
    # (oxTopMetal2 in the kit) is kept as a second layer of that oxide, because the two together are
    # exactly as thick as TopMetal2, which they surround. Both lie above every conductor, so no height
    # depends on this reading.
    dielectrics = []
    conductors = {}
    height = 0.0
    series = 0.0
    for kind, name, fields, where in reversed(listed):
        if kind == "DIELECTRIC":
            dielectrics.insert(0, Dielectric(name, fields["THICKNESS"], fields["ER"]))
            height += fields["THICKNESS"]
            series += fields["THICKNESS"] / fields["ER"]
            continue
        if name in conductors:
            raise WireError("%s: conductor %s is listed twice" % (where, name))
        if not height and fields["LAYER_TYPE"] != DIFFUSION:
            raise WireError("%s: conductor %s has no dielectric below it" % (where, name))
        conductors[name] = Conductor(name, fields["THICKNESS"], fields["WMIN"], fields["SMIN"], fields["RPSQ"],
                                     fields["LAYER_TYPE"], height, height / series if series else None)
    if not conductors:
        raise WireError("layer table %s holds no conductor" % path)
    conductors = dict(reversed(list(conductors.items())))

    # Check the vias' layers
    for via, where in vias.values():
        for layer in (via.lower, via.upper):
            if layer not in conductors:
                raise WireError("%s: via %s names %s, which is not a conductor of the table (known: %s)"
                                % (where, via.name, layer, ", ".join(conductors)))
    return Stack(path, tuple(dielectrics), conductors, {name: via for name, (via, where) in vias.items()})


def stack(kit=None):
    """The stack of the kit's typical layer table."""
    kit = kit or Kit()
    return read_stack(kit.root / TABLE)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print R and C of a lone straight wire over the substrate.")
    parser.add_argument("layer", help="conductor of the layer table, such as Metal2")
    parser.add_argument("length", type=float, metavar="LENGTH_UM")
    parser.add_argument("width", type=float, metavar="WIDTH_UM")
    parser.add_argument("--itf", help="layer table to read instead of the kit's typical one")
    options = parser.parse_args(argv)
    try:
        layers = stack() if options.itf is None else read_stack(options.itf)
        wire = layers.wire(options.layer, options.length, options.width)
    except (WireError, KitError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    for name in ("r_ohm", "c_ff", "plate_ff", "fringe_ff"):
        print("%s = %.6g" % (name, getattr(wire, name)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
