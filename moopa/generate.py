# Primitives at a designer's sizes
import argparse
import math
import re
import shutil
import signal
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from moopa import netlist, paths
from moopa import sizes as sizing
from moopa.cells import LETTERS
from moopa.pdk import KIT, Kit, KitError
from moopa.sizes import Capacitor, Resistor, SizeError

GENERATOR = "moopa.generate"
COMMAND_LINE = "its command line"
KINDS = ("pair", "mirror", "caps", "resistors")
NOUNS = {"pair": "a pair", "mirror": "a mirror", "caps": "a capacitor array", "resistors": "a resistor row"}
TABLES = {"pair": "devices", "mirror": "devices", "caps": "capacitors", "resistors": "resistors"}
DEFAULT_NAMES = {"pair": ("MA", "MB"), "mirror": tuple("M" + letter.upper() for letter in LETTERS),
                 "caps": ("CA", "CB"), "resistors": ("RA", "RB")}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# Longest cell name, so that NAME.spice, its record and its temporary name all fit in a file name
MAX_NAME_LENGTH = 200

# Cell names that the kit's PCells and models take
RESERVED = {"nmos", "pmos", "cmim", "rppd", "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}

EXAMPLES = """examples:
  python -m moopa.generate pair pair_p --type pmos --w 2 --l 0.5 --fingers 2 --units 4 --style cross
  python -m moopa.generate mirror mirror_n4 --type nmos --w 2 --l 1 --fingers 2 --units 1,4
  python -m moopa.generate caps cmim_7 --w 7 --l 7 --units 4
  python -m moopa.generate resistors rppd_2 --w 1 --l 10 --segments 2,4
  python -m moopa.generate pair pair_p --sizes my_sizes.json --names M1,M2 --style abba
"""


@dataclass
class Cell:
    """A drawn primitive: its layout, its netlist and the ports labelled on its layout."""

    name: str
    kind: str
    summary: str
    drawing: object
    netlist: str
    ports: list = field(default_factory=list)

    @property
    def box(self):
        """The cell's bounding box in um."""
        return self.drawing.top.dbbox()

    @property
    def size(self):
        """Width and height in um."""
        return self.box.width(), self.box.height()

    @property
    def area(self):
        """Area of the bounding box in um2."""
        width, height = self.size
        return width * height

    def outputs(self, out):
        """Paths of NAME.gds and NAME.spice in the folder out."""
        out = Path(out)
        return out / (self.name + ".gds"), out / (self.name + ".spice")

    def write(self, out, force=False):
        """Write NAME.gds and NAME.spice into the folder out, both or neither, and return their paths.

        A file there that this command did not write, or that was changed since, is left as it is unless force.
        """
        layout, netlist_path = self.outputs(out)
        try:
            return paths.write_outputs({layout: self.drawing.write, netlist_path: self._write_netlist}, "--out",
                                       GENERATOR, force)
        except paths.PathError as error:
            raise SizeError(str(error))

    def _write_netlist(self, path):
        Path(path).write_text(self.netlist)

    def check(self, folder=None, force=False):
        """Results of the own layout check on the cell, written to a GDS in folder first (a temporary one if None)."""
        from moopa.check.layout import check_file

        if folder is None:
            with tempfile.TemporaryDirectory(prefix="moopa-check-") as temporary:
                return self.check(temporary)
        path = Path(folder) / (self.name + ".gds")
        try:
            paths.write_outputs({path: self.drawing.write}, "--folder", GENERATOR, force)
        except paths.PathError as error:
            raise SizeError(str(error))
        return check_file(path, self.drawing.kit)


# Drawing

_session = {}


def load_kit(kit_name=KIT, folder=None):
    """The kit, with its PCell library loaded into this process once, its temporary files in folder.

    Without folder, the library's files go into a temporary folder of their own, which is removed afterwards.
    """
    from moopa.layout.run import load_library

    if kit_name not in _session:
        kit = Kit(kit_name)
        if folder is None:
            with tempfile.TemporaryDirectory(prefix="moopa-generate-") as temporary:
                load_library(temporary, kit_name)
        else:
            load_library(folder, kit_name)
        _session[kit_name] = kit
    return _session[kit_name]


def _check_name(name, names):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise SizeError("cell name %r is not a name that GDS and SPICE both take (a letter, then letters, digits "
                        "or _)" % (name,))
    if len(name) > MAX_NAME_LENGTH:
        raise SizeError("cell name %s... is %d characters long, and NAME.spice with its record and temporary name "
                        "takes at most %d" % (name[:16], len(name), MAX_NAME_LENGTH))
    if name.lower() in RESERVED:
        raise SizeError("cell name %s is taken by the kit's devices" % name)
    for device in names:
        if not isinstance(device, str) or not NAME.fullmatch(device):
            raise SizeError("device name %r is not a name that SPICE takes" % (device,))
    if len(set(names)) != len(names):
        raise SizeError("device names %s repeat a name" % ", ".join(names))


def _finish(kind, name, summary, drawing, text):
    ports = [(label, metal, box.left * drawing.layout.dbu, box.bottom * drawing.layout.dbu,
              box.right * drawing.layout.dbu, box.top * drawing.layout.dbu) for label, metal, box in drawing.pins]
    subcircuit = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt "))
    labels = [port[0] for port in ports]
    if sorted(labels) != sorted(subcircuit):
        raise RuntimeError("%s: the layout labels the ports %s, and its netlist has %s"
                           % (name, " ".join(labels), " ".join(subcircuit)))
    order = {port: index for index, port in enumerate(subcircuit)}
    return Cell(name, kind, summary, drawing, text, sorted(ports, key=lambda port: order[port[0]]))


def _names(kind, names, count):
    names = tuple(names) if names is not None else DEFAULT_NAMES[kind][:count]
    if len(names) != count:
        raise SizeError("%s: %d device names given for %d devices" % (kind, len(names), count))
    return names


def _devices(names, type, w, l, units, fingers, source):
    return [sizing.device(source, name, {"type": type, "w_unit": w, "l": l, "units": count, "fingers": fingers})
            for name, count in zip(names, units)]


def pair_of(name, side_a, side_b, style="cross", ring_width=None, kit=KIT, source="a Python call"):
    """Draw a pair of two sized devices in style abba or cross, and return the Cell."""
    from moopa.layout.diffpair import draw_pair

    _check_name(name, [side_a.name, side_b.name])
    side_a, side_b = (sizing.recheck("the pair's sizes", side) for side in (side_a, side_b))
    ring_width = sizing.check_ring_width(name, ring_width)
    drawing = draw_pair(load_kit(kit), name, side_a, side_b, style, ring_width)
    summary = "%s %s pair of %s and %s, %d units of %g x %g um a side, %d fingers a unit" % (
        side_a.type, style, side_a.name, side_b.name, side_a.units, side_a.w_unit, side_a.l, side_a.fingers)
    return _finish("pair", name, summary, drawing,
                   netlist.pair_netlist(name, side_a, side_b, style, source, GENERATOR))


def pair(name, type, w, l, units, fingers=1, style="cross", names=None, ring_width=None, kit=KIT,
         source="a Python call"):
    """Draw a differential pair of units of w x l um a side, each of fingers, in style abba or cross."""
    side_a, side_b = _devices(_names("pair", names, 2), type, w, l, (units, units), fingers, "the pair's sizes")
    return pair_of(name, side_a, side_b, style, ring_width, kit, source)


def mirror_of(name, devices, diode=False, ring_width=None, kit=KIT, source="a Python call"):
    """Draw a mirror of sized devices, the reference first, and return the Cell."""
    from moopa.layout.mirror import draw_mirror

    _check_name(name, [device.name for device in devices])
    devices = [sizing.recheck("the mirror's sizes", device) for device in devices]
    ring_width = sizing.check_ring_width(name, ring_width)
    drawing = draw_mirror(load_kit(kit), name, devices, diode, ring_width)
    reference = devices[0]
    summary = "%s mirror of %s, %s units of %g x %g um, %d fingers a unit%s" % (
        reference.type, ", ".join(device.name for device in devices),
        ":".join(str(device.units) for device in devices), reference.w_unit, reference.l, reference.fingers,
        ", the reference's drain on its gate" if diode else "")
    return _finish("mirror", name, summary, drawing,
                   netlist.mirror_netlist(name, devices, diode, source, GENERATOR))


def mirror(name, type, w, l, units, fingers=1, diode=False, names=None, ring_width=None, kit=KIT,
           source="a Python call"):
    """Draw a mirror of devices with units[0], units[1], ... units of w x l um, the reference first."""
    units = tuple(units)
    devices = _devices(_names("mirror", names, len(units)), type, w, l, units, fingers, "the mirror's sizes")
    return mirror_of(name, devices, diode, ring_width, kit, source)


def caps_of(name, capacitors, ring_width=None, kit=KIT, source="a Python call"):
    """Draw a common-centroid cap_cmim array of two sized capacitors, and return the Cell."""
    from moopa.layout.cap_array import draw_capacitor_array

    _check_name(name, [capacitor.name for capacitor in capacitors])
    capacitors = [sizing.recheck("the array's sizes", capacitor) for capacitor in capacitors]
    ring_width = sizing.check_ring_width(name, ring_width)
    drawing = draw_capacitor_array(load_kit(kit), name, capacitors, ring_width)
    first = capacitors[0]
    summary = "cap_cmim array of %s, %d units of %g x %g um each" % (
        " and ".join(capacitor.name for capacitor in capacitors), first.units, first.w, first.l)
    return _finish("caps", name, summary, drawing, netlist.capacitor_netlist(name, capacitors, source, GENERATOR))


def caps(name, w, l, units, names=None, ring_width=None, kit=KIT, source="a Python call"):
    """Draw two capacitors of units cap_cmim units of w x l um each in one common-centroid array."""
    capacitors = []
    for capacitor in _names("caps", names, 2):
        entry = {"w": w, "l": l, "units": units}
        sizing.passive("the array's sizes", "capacitors", capacitor, entry)
        capacitors.append(Capacitor(name=capacitor, **entry))
    return caps_of(name, capacitors, ring_width, kit, source)


def resistors_of(name, resistors, ring_width=None, kit=KIT, source="a Python call"):
    """Draw one sized rppd resistor, or a pair interleaved, in one row of segments, and return the Cell."""
    from moopa.layout.resistor import draw_resistors

    _check_name(name, [resistor.name for resistor in resistors])
    resistors = [sizing.recheck("the resistors' sizes", resistor) for resistor in resistors]
    ring_width = sizing.check_ring_width(name, ring_width)
    drawing = draw_resistors(load_kit(kit), name, resistors, ring_width)
    first = resistors[0]
    summary = "rppd row of %s, %s segments of %g x %g um" % (
        " and ".join(resistor.name for resistor in resistors),
        ":".join(str(resistor.segments) for resistor in resistors), first.w, first.l)
    return _finish("resistors", name, summary, drawing,
                   netlist.resistor_netlist(name, resistors, source, GENERATOR))


def resistors(name, w, l, segments, names=None, ring_width=None, kit=KIT, source="a Python call"):
    """Draw resistors of segments[0], segments[1] rppd segments of w x l um in one row."""
    segments = tuple(segments)
    drawn = []
    for resistor, count in zip(_names("resistors", names, len(segments)), segments):
        entry = {"w": w, "l": l, "segments": count}
        sizing.passive("the resistors' sizes", "resistors", resistor, entry)
        drawn.append(Resistor(name=resistor, **entry))
    return resistors_of(name, drawn, ring_width, kit, source)


def from_sizes(kind, name, path, names=None, style="cross", diode=False, ring_width=None, kit=KIT):
    """Draw a primitive of kind from the entries of a sizes file, every entry of its table unless names picks some."""
    if kind not in KINDS:
        raise SizeError("kind %r is not one of %s" % (kind, ", ".join(KINDS)))
    table = TABLES[kind]
    entries = sizing.read(path).get(table)
    if not isinstance(entries, dict) or not entries:
        raise SizeError("sizes file %s has no '%s' table, which %s takes" % (path, table, NOUNS[kind]))
    names = list(entries) if names is None else list(names)
    source = Path(path).name
    if table == "devices":
        picked = sizing.select(sizing.load(path), names, path)
        if kind == "pair":
            if len(picked) != 2:
                raise SizeError("%s: a pair takes two devices, and %d are named (%s); name two with --names"
                                % (path, len(picked), ", ".join(names)))
            return pair_of(name, *picked, style=style, ring_width=ring_width, kit=kit, source=source)
        return mirror_of(name, picked, diode, ring_width, kit, source)
    if table == "capacitors":
        return caps_of(name, sizing.load_capacitors(path, names), ring_width, kit, source)
    return resistors_of(name, sizing.load_resistors(path, names), ring_width, kit, source)


# Command

def _length(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError("%r is not a finite number of um" % text)
    return value


def _numbers(text, kind=int):
    try:
        values = tuple(kind(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError("%r is not a list of %s numbers separated by commas"
                                         % (text, "whole" if kind is int else "real"))
    return values


SIZE_OPTIONS = {"pair": ("type", "w", "l", "units", "fingers"), "mirror": ("type", "w", "l", "units", "fingers"),
                "caps": ("w", "l", "units"), "resistors": ("w", "l", "segments")}
REQUIRED = {"pair": ("type", "w", "l", "units"), "mirror": ("type", "w", "l", "units"),
            "caps": ("w", "l", "units"), "resistors": ("w", "l", "segments")}
OTHER_OPTIONS = {"pair": ("style",), "mirror": ("diode",), "caps": (), "resistors": ()}


def parser():
    parser = argparse.ArgumentParser(
        prog="python -m moopa.generate", epilog=EXAMPLES, formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Draw a matched primitive at your own sizes, with its netlist, and run the own layout check "
                    "on it. Lengths are in um.")
    parser.add_argument("kind", help="one of %s" % ", ".join(KINDS))
    parser.add_argument("name", help="cell name, which also names NAME.gds and NAME.spice")
    parser.add_argument("--out", default=".", help="folder for NAME.gds and NAME.spice (default: here)")
    parser.add_argument("--sizes", help="sizes file whose entries size the cell, as the sizing writes them")
    parser.add_argument("--names", type=lambda text: tuple(text.split(",")),
                        help="device, capacitor or resistor names, separated by commas; with --sizes, the entries")
    parser.add_argument("--type", choices=sizing.TYPES, help="pair, mirror: device type")
    parser.add_argument("--w", type=_length, help="unit width of a device, or a capacitor unit's or segment's width")
    parser.add_argument("--l", type=_length, help="length of a device, a capacitor unit or a segment")
    parser.add_argument("--fingers", type=int, help="pair, mirror: fingers a unit (default 1)")
    parser.add_argument("--units", type=_numbers, help="units of each side (pair), each capacitor (caps), "
                        "or of each device, the reference first (mirror, as 1,4)")
    parser.add_argument("--segments", type=_numbers, help="resistors: segments of each resistor, as 4 or 2,4")
    parser.add_argument("--style", choices=("abba", "cross"), help="pair: pattern (default cross)")
    parser.add_argument("--diode", action="store_true", help="mirror: join the reference's drain to the gate")
    parser.add_argument("--ring-width", type=_length, help="width of the guard ring (default: the least)")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--folder", help="run folder for the check's files, kept afterwards (default: a "
                        "temporary folder)")
    parser.add_argument("--force", action="store_true", help="write over files that this command did not write, "
                        "or that were changed since")
    return parser


def _given(options, keys):
    return [key for key in keys if getattr(options, key) not in (None, False)]


def draw(options):
    """The Cell that the command line options ask for."""
    kind = options.kind
    if kind not in KINDS:
        raise SizeError("kind %r is not one of %s" % (kind, ", ".join(KINDS)))
    foreign = [key for kind_other in KINDS for key in SIZE_OPTIONS[kind_other] + OTHER_OPTIONS[kind_other]
               if key not in SIZE_OPTIONS[kind] + OTHER_OPTIONS[kind]]
    stray = _given(options, dict.fromkeys(foreign))
    if stray:
        raise SizeError("%s takes no %s" % (NOUNS[kind], ", ".join("--" + key for key in stray)))
    style = options.style or "cross"
    if options.sizes:
        sized = _given(options, SIZE_OPTIONS[kind])
        if sized:
            raise SizeError("give either --sizes or the sizes themselves, not both (%s)"
                            % ", ".join("--" + key for key in sized))
        return from_sizes(kind, options.name, options.sizes, options.names, style, options.diode, options.ring_width,
                          options.kit)
    missing = [key for key in REQUIRED[kind] if getattr(options, key) is None]
    if missing:
        raise SizeError("%s needs %s, or --sizes" % (NOUNS[kind], ", ".join("--" + key for key in missing)))
    fingers = 1 if options.fingers is None else options.fingers
    if kind == "pair":
        if len(options.units) != 1:
            raise SizeError("a pair takes one unit count for both sides, not %s"
                            % ",".join(map(str, options.units)))
        return pair(options.name, options.type, options.w, options.l, options.units[0], fingers, style,
                    options.names, options.ring_width, options.kit, COMMAND_LINE)
    if kind == "mirror":
        return mirror(options.name, options.type, options.w, options.l, options.units, fingers, options.diode,
                      options.names, options.ring_width, options.kit, COMMAND_LINE)
    if kind == "caps":
        if len(options.units) != 1:
            raise SizeError("an array takes one unit count for both capacitors, not %s"
                            % ",".join(map(str, options.units)))
        return caps(options.name, options.w, options.l, options.units[0], options.names, options.ring_width,
                    options.kit, COMMAND_LINE)
    return resistors(options.name, options.w, options.l, options.segments, options.names, options.ring_width,
                     options.kit, COMMAND_LINE)


def report(cell, results):
    """Lines that the command prints for a cell that passed its check."""
    width, height = cell.size
    lines = ["%s: %s" % (cell.name, cell.summary)]
    lines += [result.line() for result in results]
    lines.append("%-6s %-9s %10s %10s %10s %10s" % ("port", "layer", "left", "bottom", "right", "top"))
    lines += ["%-6s %-9s %10.3f %10.3f %10.3f %10.3f" % port for port in cell.ports]
    lines.append("size %.3f x %.3f um, area %.1f um2" % (width, height, cell.area))
    return lines


def _stop(number, frame):
    raise SystemExit(128 + number)


def check_paths(options):
    """Stop on an output that can't be written or a sizes file that can't be read, before any drawing."""
    _check_name(options.name, [])
    out = paths.output_folder(options.out, "--out")
    targets = [out / (options.name + suffix) for suffix in (".gds", ".spice")]
    check = None
    if options.folder:
        check = paths.output_folder(options.folder, "--folder") / "check" / (options.name + ".gds")
    if options.sizes:
        sizes = paths.input_file(options.sizes, "--sizes").resolve()
        if sizes in (target.resolve() for target in [*targets, check] if target):
            raise SizeError("the sizes file %s is one of the outputs; write the cell elsewhere" % options.sizes)
    for target in targets:
        paths.check_output(target, "--out", GENERATOR, options.force)
    if check:
        paths.check_output(check, "--folder", GENERATOR, options.force)


def main(argv=None):
    options = parser().parse_args(argv)

    # Stop on a hang-up or a kill as on an interrupt, so that the temporary files go too
    for number in (signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, _stop)
    folder = None
    try:
        check_paths(options)
        folder = Path(options.folder) if options.folder else Path(tempfile.mkdtemp(prefix="moopa-generate-"))
        load_kit(options.kit, folder / "library")
        cell = draw(options)
        results = cell.check(folder / "check", options.force)
        failed = [result for result in results if not result.passed]
        if failed:
            for result in results:
                print(result.line(), flush=True)
            raise SizeError("%s: the own layout check failed %d of %d items, so nothing was written"
                            % (cell.name, len(failed), len(results)))
        print("\n".join(report(cell, results)), flush=True)
        for path in cell.write(options.out, options.force):
            print("wrote %s" % path, flush=True)
    except (SizeError, KitError, paths.PathError, OSError) as error:
        print("error: %s" % error, file=sys.stderr, flush=True)
        return 1
    finally:
        if folder is not None and not options.folder:
            shutil.rmtree(folder, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
