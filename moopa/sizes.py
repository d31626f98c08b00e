# Device sizes
import json
import math
from dataclasses import dataclass
from pathlib import Path

from moopa import paths
from moopa.cells import LETTERS
from moopa.pdk import FINGER_GRID_UM, GRID_UM, MIN_FINGER_UM

CAPACITOR_LETTERS = "ab"

TYPES = ("nmos", "pmos")
FIELDS = {"type": str, "w_unit": (int, float), "l": (int, float), "units": int, "fingers": int}
PASSIVE_FIELDS = {
    "capacitors": {"w": (int, float), "l": (int, float), "units": int},
    "resistors": {"w": (int, float), "l": (int, float), "segments": int},
}

# Largest sizes
# Units a device, far above a matched block's, where a pair or a two-device mirror draws and checks in seconds
MAX_DEVICE_UNITS = 256
# Gates a unit, the kit's nmos_maxNG and pmos_maxNG
MAX_FINGERS = 100
# Width of one gate (w_unit / fingers), the kit's nmos_maxW and pmos_maxW of 10 um
MAX_FINGER_WIDTH_UM = 10
# Unit width, the kit's most gates of its widest gate (nmos_maxNG x nmos_maxW)
MAX_UNIT_WIDTH_UM = MAX_FINGERS * MAX_FINGER_WIDTH_UM
# Channel length, the kit's nmos_maxL and pmos_maxL of 10 um
MAX_DEVICE_LENGTH_UM = 10
# Units a capacitor, far above a matched pair's, where their array draws and checks in seconds
MAX_CAPACITOR_UNITS = 256
# Unit width and length, far above a matched array's 8 um, where 256 units a capacitor draw and check in seconds
MAX_CAPACITOR_SIDE_UM = 25
# Segments a resistor, far above a matched pair's, where a pair of 1 mm segments draws and checks in seconds
MAX_SEGMENTS = 256
# Segment width, the kit's rppd_maxW of 1 mm
MAX_SEGMENT_WIDTH_UM = 1000
# Segment length, the kit's rppd_maxL of 1 mm
MAX_SEGMENT_LENGTH_UM = 1000
# Guard ring width, far above a matched block's (1 um at most), where the largest cell draws and checks in seconds
MAX_RING_WIDTH_UM = 10
# Span of a cell's units and dummies in x or y, past the 1.12 mm row of 514 rppd segments of 2 um, where the
# densest rows of MOS units that the other bounds allow still draw and check in seconds
MAX_EXTENT_UM = 1200
DEVICE_BOUNDS = {"w_unit": (MAX_UNIT_WIDTH_UM, "um"), "l": (MAX_DEVICE_LENGTH_UM, "um"),
                 "units": (MAX_DEVICE_UNITS, "units"), "fingers": (MAX_FINGERS, "fingers")}
PASSIVE_BOUNDS = {
    "capacitors": {"w": (MAX_CAPACITOR_SIDE_UM, "um"), "l": (MAX_CAPACITOR_SIDE_UM, "um"),
                   "units": (MAX_CAPACITOR_UNITS, "units")},
    "resistors": {"w": (MAX_SEGMENT_WIDTH_UM, "um"), "l": (MAX_SEGMENT_LENGTH_UM, "um"),
                  "segments": (MAX_SEGMENTS, "segments")},
}

# Lengths of every entry lie on the kit's grid, and ring widths on whole pairs of its steps, so that the ring's
# centre line lies on the grid too
LENGTHS = ("w_unit", "l", "w")
RING_GRID_UM = 2 * GRID_UM


class SizeError(ValueError):
    """A sizes file or a size that the generators can't use."""


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    w_unit: float
    l: float
    units: int
    fingers: int = 2

    @property
    def finger(self):
        return self.w_unit / self.fingers


@dataclass(frozen=True)
class Capacitor:
    name: str
    w: float
    l: float
    units: int


def read(path, kind="sizes file", tables=("devices", *PASSIVE_FIELDS)):
    """The whole sizes file, or another JSON file of the project's figures, as parsed JSON.

    An entry of one of tables is named in the singular, as in "device M1".
    """
    try:
        path = paths.input_file(path, kind)
        text = path.read_text()
    except paths.PathError as error:
        raise SizeError(str(error))
    except OSError as error:
        raise SizeError("%s %s can't be read: %s" % (kind, path, error.strerror or error))
    except UnicodeDecodeError as error:
        raise SizeError("%s %s is not valid JSON: %s" % (kind, path, error))
    try:
        data = json.loads(text, parse_constant=_NotFinite, parse_float=_float, parse_int=_int)
    except (ValueError, RecursionError) as error:
        raise SizeError("%s %s is not valid JSON: %s" % (kind, path, error))
    if not isinstance(data, dict):
        raise SizeError("%s %s does not hold a table" % (kind, path))
    _refuse_not_finite(path, data, kind, tables)
    return data


class _NotFinite:
    """A number of a sizes file that is not finite, kept as it is written there."""

    def __init__(self, text):
        self.text = text


def _float(text):
    # Keep 1e999 as written, because float() turns it into infinity
    value = float(text)
    return value if math.isfinite(value) else _NotFinite(text)


def _int(text):
    # Refuse a whole number past the float range too, because every size is worked out in floats
    value = int(text)
    try:
        float(value)
    except OverflowError:
        return _NotFinite("a whole number of %d digits" % len(text.lstrip("-")))
    return value


def _refuse_not_finite(path, data, kind, tables):
    """Stop on the first number anywhere in the parsed file that is not finite."""
    places = [((), data)]
    while places:
        keys, value = places.pop()
        if isinstance(value, dict):
            places.extend(((*keys, key), item) for key, item in reversed(value.items()))
        elif isinstance(value, list):
            places.extend(((*keys, "row %d" % number), item) for number, item in reversed(list(enumerate(value, 1))))
        elif isinstance(value, _NotFinite):
            owner = list(keys[:-1])
            if len(owner) > 1 and owner[0] in tables:
                owner[0] = owner[0][:-1]
            raise SizeError("%s: the '%s' of %s is %s, which must be a finite number"
                            % (path, keys[-1], " ".join(owner) or "the " + kind, value.text))


def finite(value):
    """Whether a number is finite, where a whole number past the float range is not."""
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


def shown(value):
    if isinstance(value, int) and not finite(value):
        return "a whole number past the float range"
    return repr(value)


def on_grid(value, grid):
    """Whether a length in um lies on a grid of grid um, where a length that is not finite does not."""
    if not finite(value):
        return False
    steps = value / grid
    return math.isfinite(steps) and abs(steps - round(steps)) <= 1e-6


def _refuse_not_finite_field(path, noun, name, entry, keys):
    for key in keys:
        if not finite(entry[key]):
            raise SizeError("%s: the '%s' of %s %s is %s, which must be a finite number"
                            % (path, key, noun, name, shown(entry[key])))


def _refuse_oversize(path, noun, name, entry, bounds):
    for key, (bound, unit) in bounds.items():
        if entry[key] > bound:
            raise SizeError("%s: the '%s' of %s %s is %r, over the bound of %g %s"
                            % (path, key, noun, name, entry[key], bound, unit))


def _refuse_off_grid(path, noun, name, entry):
    for key in LENGTHS:
        if key in entry and not on_grid(entry[key], GRID_UM):
            raise SizeError("%s: the '%s' of %s %s is %r um, off the %g um grid"
                            % (path, key, noun, name, entry[key], GRID_UM))


def load(path):
    """Devices of a sizes file, by instance name."""
    data = read(path)
    devices = data.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise SizeError("sizes file %s has no 'devices' table" % path)
    return {name: device(path, name, entry) for name, entry in devices.items()}


def select(devices, names, path):
    """The named devices of a sizes file, in order, failing on any that it lacks."""
    missing = [name for name in names if name not in devices]
    if missing:
        raise SizeError("%s: the sizes file has no device %s" % (path, ", ".join(missing)))
    return [devices[name] for name in names]


def device(path, name, entry):
    """The device of one entry of a devices table, failing on a field that the generators can't use."""
    if not isinstance(entry, dict):
        raise SizeError("%s: device %s is not a table" % (path, name))
    unknown = sorted(set(entry) - set(FIELDS))
    if unknown:
        raise SizeError("%s: device %s has unknown keys %s" % (path, name, ", ".join(unknown)))
    for key, kind in FIELDS.items():
        if key not in entry:
            raise SizeError("%s: device %s has no '%s'" % (path, name, key))
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, kind):
            raise SizeError("%s: device %s has a '%s' of the wrong type (%r)" % (path, name, key, value))
    if entry["type"] not in TYPES:
        raise SizeError("%s: device %s has type '%s', not one of %s" % (path, name, entry["type"], ", ".join(TYPES)))
    numbers = ("w_unit", "l", "units", "fingers")
    _refuse_not_finite_field(path, "device", name, entry, numbers)
    for key in numbers:
        if entry[key] <= 0:
            raise SizeError("%s: device %s has a '%s' of %r, which must be positive" % (path, name, key, entry[key]))
    _refuse_oversize(path, "device", name, entry, DEVICE_BOUNDS)
    _refuse_off_grid(path, "device", name, entry)
    finger = entry["w_unit"] / entry["fingers"]
    if finger > MAX_FINGER_WIDTH_UM + 1e-9:
        raise SizeError("%s: the gates of device %s are %g um wide ('w_unit' %r over %d 'fingers'), over the bound "
                        "of %g um a gate"
                        % (path, name, finger, entry["w_unit"], entry["fingers"], MAX_FINGER_WIDTH_UM))
    return Device(name=name, **entry)


def recheck(source, item):
    """A Device, Capacitor or Resistor made outside a sizes file, failing on a field as the sizes file would."""
    fields = {key: value for key, value in vars(item).items() if key != "name"}
    if isinstance(item, Device):
        return device(source, item.name, fields)
    section = {Capacitor: "capacitors", Resistor: "resistors"}.get(type(item))
    if section is None:
        raise SizeError("%s: %r is not a device, capacitor or resistor" % (source, item))
    passive(source, section, item.name, fields)
    return item


def check_ring_width(cell, width):
    """The guard ring width in um of cell, None for the least, failing on one that no ring takes.

    The least width follows from the kit's rules and is checked where the ring is drawn.
    """
    if width is None:
        return None
    if isinstance(width, bool) or not isinstance(width, (int, float)):
        raise SizeError("%s: the ring width %r is not a number of um" % (cell, width))
    if not finite(width):
        raise SizeError("%s: the ring width is %s, which must be a finite number" % (cell, shown(width)))
    if width > MAX_RING_WIDTH_UM:
        raise SizeError("%s: the ring width is %r um, over the bound of %g um" % (cell, width, MAX_RING_WIDTH_UM))
    if not on_grid(width, RING_GRID_UM):
        raise SizeError("%s: ring width %g um is off the %g um grid, which keeps the ring's contacts on the drawing "
                        "grid" % (cell, width, RING_GRID_UM))
    return width


def check_extent(names, width, height):
    """Stop on units and dummies that would span more than MAX_EXTENT_UM, in um, before any of them is placed."""
    if width > MAX_EXTENT_UM or height > MAX_EXTENT_UM:
        raise SizeError("%s: the units and dummies would span %.2f x %.2f um, over the bound of %g um in x or y"
                        % (" and ".join(names), width, height, MAX_EXTENT_UM))


def check_unit(device, least_length):
    """Stop on a unit that the kit's PCell can't draw."""
    finger = device.finger
    if not on_grid(finger, FINGER_GRID_UM):
        raise SizeError("%s: finger width %.4g um is off the %g um grid, where the kit's PCell draws no contacts"
                        % (device.name, finger, FINGER_GRID_UM))
    if finger < MIN_FINGER_UM - 1e-9:
        raise SizeError("%s: finger width %.4g um is under %g um, where the kit's PCell draws no contacts"
                        % (device.name, finger, MIN_FINGER_UM))
    if device.l < least_length - 1e-9:
        raise SizeError("%s: length %.4g um is under Gat.a1 (%g um)" % (device.name, device.l, least_length))
    if not on_grid(device.l, FINGER_GRID_UM):
        raise SizeError("%s: length %.4g um is off the %g um grid" % (device.name, device.l, FINGER_GRID_UM))


def check_pair(side_a, side_b, least_length):
    """Stop on a pair that can't be drawn with one common centroid."""
    for device in (side_a, side_b):
        check_unit(device, least_length)
        if device.units % 2:
            raise SizeError("%s: %d units can't share a centroid with the other side; "
                            "common-centroid patterns need an even unit count" % (device.name, device.units))
    if side_a.type != side_b.type:
        raise SizeError("%s and %s: a pair needs one device type" % (side_a.name, side_b.name))
    if side_a.units != side_b.units:
        raise SizeError("%s and %s: a pair needs the same unit count on both sides" % (side_a.name, side_b.name))
    if abs(side_a.l - side_b.l) > 1e-9 or side_a.fingers != side_b.fingers:
        raise SizeError("%s and %s: a pair needs the same length and finger count on both sides, "
                        "so that the units line up" % (side_a.name, side_b.name))


def load_passives(path, section):
    """Capacitor arrays or resistors of a sizes file, by instance name, as plain tables."""
    entries = read(path).get(section)
    if not isinstance(entries, dict):
        raise SizeError("sizes file %s has no '%s' table" % (path, section))
    for name, entry in entries.items():
        passive(path, section, name, entry)
    return entries


def passive(path, section, name, entry):
    """Stop on an entry of a capacitors or resistors table that the generators can't use."""
    fields = PASSIVE_FIELDS[section]
    if not isinstance(entry, dict):
        raise SizeError("%s: %s %s is not a table" % (path, section[:-1], name))
    for key, kind in fields.items():
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, kind):
            raise SizeError("%s: %s %s needs a positive '%s', not %r" % (path, section[:-1], name, key, value))
        _refuse_not_finite_field(path, section[:-1], name, entry, [key])
        if not value > 0:
            raise SizeError("%s: %s %s needs a positive '%s', not %r" % (path, section[:-1], name, key, value))
    unknown = sorted(set(entry) - set(fields))
    if unknown:
        raise SizeError("%s: %s %s has unknown keys %s" % (path, section[:-1], name, ", ".join(unknown)))
    _refuse_oversize(path, section[:-1], name, entry, PASSIVE_BOUNDS[section])
    _refuse_off_grid(path, section[:-1], name, entry)


def mirror_pattern(counts):
    """One row of letters that is a palindrome, so that every device's units lie symmetric about its middle.

    counts maps each letter to its unit count, in order. The halves are interleaved by taking, at each
    place, the letter furthest behind its share, and a device with an odd count takes the middle place.
    """
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise SizeError("unit counts %s leave %d devices with an odd count; one row shares one centroid "
                        "only when at most one device has an odd count"
                        % (", ".join(str(count) for count in counts.values()), len(odd)))
    halves = {letter: count // 2 for letter, count in counts.items()}
    total = sum(halves.values())
    placed = dict.fromkeys(halves, 0)
    half = []
    for place in range(total):
        behind = {letter: halves[letter] * (place + 1) / total - placed[letter] for letter in halves}
        letter = max(halves, key=lambda letter: (behind[letter], -list(halves).index(letter)))
        placed[letter] += 1
        half.append(letter)
    return half + odd + half[::-1]


def check_mirror(devices, least_length=None):
    """Stop on a mirror that can't be drawn in one common-centroid row, and return its row of letters.

    Without least_length the units themselves are not checked, as for the netlist, which draws nothing.
    """
    if len(devices) < 2:
        raise SizeError("a mirror needs two devices or more, not %d" % len(devices))
    if len(devices) > len(LETTERS):
        raise SizeError("a mirror is drawn with at most %d devices" % len(LETTERS))
    if least_length is not None:
        for device in devices:
            check_unit(device, least_length)
    reference = devices[0]
    for device in devices[1:]:
        if device.type != reference.type:
            raise SizeError("%s and %s: a mirror needs one device type" % (reference.name, device.name))
        if abs(device.l - reference.l) > 1e-9:
            raise SizeError("%s and %s: a mirror needs one length, not %g and %g um"
                            % (reference.name, device.name, reference.l, device.l))
    counts = {letter: device.units for letter, device in zip(LETTERS, devices)}
    try:
        return mirror_pattern(counts)
    except SizeError as error:
        raise SizeError("%s: %s" % (" and ".join(device.name for device in devices), error))


def load_capacitors(path, names):
    """The named capacitor arrays of a sizes file, in order."""
    entries = load_passives(path, "capacitors")
    missing = [name for name in names if name not in entries]
    if missing:
        raise SizeError("%s: the sizes file has no capacitor %s" % (path, ", ".join(missing)))
    return [Capacitor(name=name, **entries[name]) for name in names]


def fold(index, count):
    return min(index, count - 1 - index)


def capacitor_pattern(units):
    """Rows of letters a and b, from the top row down, for two capacitors of units each in one array.

    The array has R rows and C columns, both even, with R x C = 2 units, R <= C and R as large as that allows.
    Folding the rows (or columns) before the checkerboard makes a half turn about the centre exchange a and b,
    so the wiring of b can be drawn as the wiring of a turned. With R and C both 2 more than a multiple of 4 the
    plain checkerboard is the only choice, and there a mirror in x exchanges the two instead.
    """
    if units < 2 or units % 2:
        raise SizeError("%d units a side can't share one centroid; a common-centroid array needs an even unit count"
                        % units)
    total = 2 * units
    rows = max(count for count in range(2, int(total ** 0.5) + 1, 2) if total % count == 0 and total // count % 2 == 0)
    columns = total // rows
    pattern = []
    for row in range(rows):
        letters = []
        for column in range(columns):
            if rows % 4 == 0:
                even = (fold(row, rows) + column) % 2 == 0
            elif columns % 4 == 0:
                even = (row + fold(column, columns)) % 2 == 0
            else:
                even = (row + column) % 2 == 0
            letters.append(CAPACITOR_LETTERS[0] if even else CAPACITOR_LETTERS[1])
        pattern.append(letters)
    return pattern


def check_capacitors(capacitors, least_size=None):
    """Stop on two capacitors that can't share one common-centroid array, and return its rows of letters.

    Without least_size the unit size is not checked against the kit, as for the netlist, which draws nothing.
    """
    if len(capacitors) != len(CAPACITOR_LETTERS):
        raise SizeError("a capacitor array holds two capacitors, not %d" % len(capacitors))
    first, second = capacitors
    names = "%s and %s" % (first.name, second.name)
    for capacitor in capacitors:
        for key in ("w", "l"):
            value = getattr(capacitor, key)
            if least_size is not None and value < least_size - 1e-9:
                raise SizeError("%s: unit %s of %g um is under MIM.a (%g um)"
                                % (capacitor.name, key, value, least_size))
            if not on_grid(value, FINGER_GRID_UM):
                raise SizeError("%s: unit %s of %g um is off the %g um grid"
                                % (capacitor.name, key, value, FINGER_GRID_UM))
        if capacitor.units % 2:
            raise SizeError("%s: %d units can't share a centroid with the other capacitor; "
                            "a common-centroid array needs an even unit count" % (capacitor.name, capacitor.units))
    if abs(first.w - second.w) > 1e-9 or abs(first.l - second.l) > 1e-9:
        raise SizeError("%s: units of %g x %g um and %g x %g um can't share one array, "
                        "which needs one unit size" % (names, first.w, first.l, second.w, second.l))
    if first.units != second.units:
        raise SizeError("%s: %d and %d units can't share one centroid, "
                        "which needs the same unit count in both" % (names, first.units, second.units))
    return capacitor_pattern(first.units)


# Resistors of equal rppd segments
@dataclass(frozen=True)
class Resistor:
    name: str
    w: float
    l: float
    segments: int


def load_resistors(path, names):
    """The named resistors of a sizes file, in order."""
    entries = select(load_passives(path, "resistors"), names, path)
    return [Resistor(name=name, **entry) for name, entry in zip(names, entries)]


def check_segment(resistor, least_width, least_length):
    """Stop on a segment that the kit's rppd PCell can't draw."""
    for label, value, least, rule in (("width", resistor.w, least_width, "Rppd.a"),
                                      ("length", resistor.l, least_length, "the rppd PCell's Lmin")):
        if value < least - 1e-9:
            raise SizeError("%s: segment %s %g um is under %s (%g um)" % (resistor.name, label, value, rule, least))
        if not on_grid(value, FINGER_GRID_UM):
            raise SizeError("%s: segment %s %g um is off the %g um grid, which keeps the segment's centre on "
                            "the drawing grid" % (resistor.name, label, value, FINGER_GRID_UM))


def check_resistors(resistors, least_width=None, least_length=None):
    """Stop on resistors that can't be drawn as one row of equal segments, and return the row's letters.

    One resistor takes consecutive segments, and a pair of equal counts is interleaved A B B A. A pair of
    unequal counts (a ratio) takes a palindrome row, so that both centroids lie at its middle. Without the least
    sizes the segments themselves are not checked, as for the netlist, which draws nothing.
    """
    if len(resistors) not in (1, 2):
        raise SizeError("a resistor row holds one resistor or a pair, not %d" % len(resistors))
    if least_width is not None:
        for resistor in resistors:
            check_segment(resistor, least_width, least_length)
    if len(resistors) == 1:
        return [LETTERS[0]] * resistors[0].segments
    first, second = resistors
    names = "%s and %s" % (first.name, second.name)
    if abs(first.w - second.w) > 1e-9 or abs(first.l - second.l) > 1e-9:
        raise SizeError("%s: a matched pair needs one segment size, not %g x %g and %g x %g um"
                        % (names, first.w, first.l, second.w, second.l))
    if first.segments == second.segments:
        if first.segments % 2:
            raise SizeError("%s: %d segments a side can't share a centroid; the pattern A B B A needs an even "
                            "count a side" % (names, first.segments))
        return [LETTERS[0], LETTERS[1], LETTERS[1], LETTERS[0]] * (first.segments // 2)
    if first.segments % 2 and second.segments % 2:
        raise SizeError("%s: %d and %d segments can't share a centroid; a palindrome row centres an odd count "
                        "only on its middle segment, which one side alone can take"
                        % (names, first.segments, second.segments))
    return mirror_pattern({LETTERS[0]: first.segments, LETTERS[1]: second.segments})
