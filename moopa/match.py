# Device match of two netlists
import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

# Terminals, parameters in report order, and defaults of the models the check can judge
MODELS = {
    "sg13_lv_nmos": (("d", "g", "s", "b"), ("w", "l", "ng"), {"ng": 1.0}),
    "sg13_lv_pmos": (("d", "g", "s", "b"), ("w", "l", "ng"), {"ng": 1.0}),
    "cap_cmim": (("plus", "minus"), ("w", "l"), {}),
    "rppd": (("1", "2", "bn"), ("w", "l", "b"), {"b": 0.0}),
}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
PREFIXES = (("t", 1e12), ("g", 1e9), ("meg", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
RELATIVE_TOLERANCE = 1e-9

# Models whose numbered instances are segments in series, each with nets of its own, rather than units in parallel
SEGMENTED = ("rppd",)

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(meg|[fpnumkgt])?", re.IGNORECASE)
NAME = re.compile(r"[a-z_][a-z0-9_]*", re.IGNORECASE)
TOKEN = re.compile(r"\{[^{}]*\}|'[^']*'|=|[^\s={}']+|\S")
PLAIN = re.compile(r"[^={}']+")
UNIT_SUFFIX = re.compile(r"_\d+$")


class MatchError(ValueError):
    """A netlist or params file that the check can't read."""


@dataclass(frozen=True)
class Parameter:
    name: str
    text: str
    where: str


@dataclass
class Device:
    name: str
    model: str
    nets: dict      # terminal: net
    values: dict    # parameter: value, without m
    units: int
    instance: str   # first instance, such as XM4_1
    conflicts: list = field(default_factory=list)


@dataclass
class Netlist:
    path: Path
    name: str
    ports: tuple
    devices: dict   # lower-case device name: Device, in the order of the file
    instances: int

    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found.update(device.nets.values())
        return found


@dataclass(frozen=True)
class Difference:
    device: str     # None for the subcircuit header
    text: str


# Values
def number(text):
    """Value of a SPICE number such as 9.16u or 1e-6, or None."""
    found = NUMBER.fullmatch(text)
    if not found:
        return None
    suffix = found.group(1)
    mantissa = text[:len(text) - len(suffix)] if suffix else text
    return float(mantissa) * (SCALES[suffix.lower()] if suffix else 1.0)


def spice(value):
    """A value written back with a SPICE suffix, such as 9.16u."""
    if value == 0:
        return "0"
    for suffix, scale in PREFIXES:
        if abs(value) >= scale * (1 - 1e-12):
            return "%.12g%s" % (value / scale, suffix)
    return "%.12g" % value


def same(first, second):
    return math.isclose(first, second, rel_tol=RELATIVE_TOLERANCE, abs_tol=0.0)


def resolve(text, params, where, bare=False, seen=()):
    """Value of a number, or of a lone parameter name in braces or quotes."""
    inner = unquoted(text)
    quoted = inner != text
    value = number(inner)
    if value is not None:
        return value
    if not quoted and not bare:
        raise MatchError("%s: %s is not a number" % (where, text))
    if not NAME.fullmatch(inner):
        raise MatchError("%s: %s is an expression, and the check reads only numbers and lone parameter names"
                         % (where, text))
    key = inner.lower()
    if key not in params:
        raise MatchError("%s: %s names the unknown parameter %s" % (where, text, inner))
    if key in seen:
        raise MatchError("%s: parameter %s is defined through itself" % (where, inner))
    parameter = params[key]
    return resolve(parameter.text, params, parameter.where, True, seen + (key,))


# Lines and tokens
def logical_lines(path, kind):
    """Line number and text of every line that is not blank or a comment, continuations joined."""
    path = Path(path)
    if not path.exists():
        raise MatchError("%s %s is missing" % (kind, path))
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MatchError("%s %s can't be read: %s" % (kind, path, error))
    if not text.strip():
        raise MatchError("%s %s is empty" % (kind, path))

    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MatchError("%s %s line %d: continuation with no line before it" % (kind, path, line_number))
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([line_number, stripped])
    return lines


def unquoted(text):
    """Text inside braces or single quotes, or the text itself."""
    if len(text) >= 2 and (text[0], text[-1]) in (("{", "}"), ("'", "'")):
        return text[1:-1].strip()
    return text


def pairs(tokens, where):
    """Name and value text of every name=value in tokens."""
    found = []
    for index in range(0, len(tokens), 3):
        group = tokens[index:index + 3]
        if len(group) < 3 or group[1] != "=" or not NAME.fullmatch(group[0]) or group[2] == "=":
            raise MatchError("%s: %s is not a name=value pair" % (where, " ".join(group)))
        found.append((group[0], group[2]))
    return found


def parameters(tokens, where):
    """Parameters of the name=value pairs of a .param line."""
    found = []
    for name, text in pairs(tokens, where):
        inner = unquoted(text)
        if number(inner) is None and not NAME.fullmatch(inner):
            raise MatchError("%s: .param %s=%s is neither a number nor a lone parameter name" % (where, name, text))
        found.append(Parameter(name, text, where))
    return found


def define(known, parameter):
    """Add a parameter, refusing a second definition of another value."""
    key = parameter.name.lower()
    earlier = known.get(key)
    if earlier is not None:
        first, second = number(unquoted(earlier.text)), number(unquoted(parameter.text))
        if first is None or second is None:
            agree = unquoted(earlier.text).lower() == unquoted(parameter.text).lower()
        else:
            agree = same(first, second)
        if not agree:
            raise MatchError("%s: parameter %s=%s was defined as %s before, in %s"
                             % (parameter.where, parameter.name, parameter.text, earlier.text, earlier.where))
    known[key] = parameter


# Params file
def read_params(path):
    """Parameters of a file of .param lines, by lower-case name."""
    known = {}
    for line_number, text in logical_lines(path, "params file"):
        where = "params file %s line %d" % (path, line_number)
        tokens = TOKEN.findall(text)
        if tokens[0].lower() != ".param":
            raise MatchError("%s: only .param lines and comments may be in a params file: %s" % (where, text))
        for parameter in parameters(tokens[1:], where):
            define(known, parameter)
    return known


# Netlists
def read_netlist(path, params=None):
    """Devices of the one subcircuit of a netlist, with every value resolved."""
    path = Path(path)
    known = dict(params or {})
    header = None
    state = "before"
    instances = []

    # Sort the lines into the header, parameters and instances
    for line_number, text in logical_lines(path, "netlist"):
        where = "netlist %s line %d" % (path, line_number)
        tokens = TOKEN.findall(text)
        keyword = tokens[0].lower()
        if state == "ended":
            raise MatchError("%s: %s follows .end" % (where, text))
        if keyword == ".subckt":
            if header is not None:
                raise MatchError("%s: a second .subckt, after %s at line %d" % (where, header[0], header[2]))
            header = subcircuit(tokens, where) + (line_number,)
            state = "inside"
        elif keyword == ".ends":
            if state != "inside":
                raise MatchError("%s: .ends with no open .subckt" % where)
            if len(tokens) > 2 or len(tokens) == 2 and tokens[1].lower() != header[0].lower():
                raise MatchError("%s: %s does not close subcircuit %s" % (where, text, header[0]))
            state = "after"
        elif keyword == ".end":
            if state == "inside":
                raise MatchError("%s: .end before the .ends of subcircuit %s" % (where, header[0]))
            if len(tokens) > 1:
                raise MatchError("%s: %s is not a plain .end" % (where, text))
            state = "ended"
        elif keyword == ".param":
            for parameter in parameters(tokens[1:], where):
                define(known, parameter)
        elif keyword.startswith("x"):
            if state != "inside":
                raise MatchError("%s: instance %s is outside the subcircuit" % (where, tokens[0]))
            instances.append((where, tokens))
        else:
            raise MatchError("%s: the check reads only comments, .subckt, .ends, .end, .param and X instances, "
                             "not %s" % (where, text))
    if header is None:
        raise MatchError("netlist %s has no .subckt" % path)
    if state == "inside":
        raise MatchError("netlist %s: subcircuit %s has no .ends" % (path, header[0]))

    # Group the units of each device
    devices = {}
    first_seen = {}
    for where, tokens in instances:
        instance = tokens[0]
        if instance.lower() in first_seen:
            raise MatchError("%s: instance %s is already in %s" % (where, instance, first_seen[instance.lower()]))
        first_seen[instance.lower()] = where
        model, nets, values, units = unit(tokens, known, where)
        name = instance[1:] if model in SEGMENTED else UNIT_SUFFIX.sub("", instance[1:])
        if not name:
            raise MatchError("%s: instance %s names no device" % (where, instance))
        device = devices.get(name.lower())
        if device is None:
            devices[name.lower()] = Device(name, model, nets, values, units, instance)
            continue
        device.units += units
        disagreement = list(disagreements(device, model, nets, values))
        if disagreement:
            device.conflicts.append("%s does not agree with %s: %s"
                                    % (instance, device.instance, ", ".join(disagreement)))
    return Netlist(path, header[0], header[1], devices, len(instances))


def subcircuit(tokens, where):
    """Name and lower-case ports of a .subckt line."""
    if len(tokens) < 2:
        raise MatchError("%s: .subckt has no name" % where)
    for token in tokens[1:]:
        if not PLAIN.fullmatch(token):
            raise MatchError("%s: the check reads no subcircuit parameters, but found %s" % (where, token))
    ports = tuple(token.lower() for token in tokens[2:])
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise MatchError("%s: port %s is repeated" % (where, ", ".join(repeated)))
    return tokens[1], ports


def unit(tokens, known, where):
    """Model, nets by terminal, values and unit count of one instance line."""
    instance = tokens[0]

    # Split the nets and model from the name=value pairs
    split = len(tokens)
    for index in range(1, len(tokens) - 1):
        if tokens[index + 1] == "=":
            split = index
            break
    positional = tokens[1:split]
    for token in positional:
        if not PLAIN.fullmatch(token):
            raise MatchError("%s: %s is not a net or model name" % (where, token))
    if len(positional) < 2:
        raise MatchError("%s: instance %s has no nets and model" % (where, instance))

    # Check the model and its terminal count
    model = positional[-1].lower()
    if model not in MODELS:
        raise MatchError("%s: %s uses the model %s, which the check can't judge (it knows %s)"
                         % (where, instance, positional[-1], ", ".join(MODELS)))
    terminals, _, defaults = MODELS[model]
    nets = positional[:-1]
    if len(nets) != len(terminals):
        raise MatchError("%s: %s has %d terminals, but %s has %d (%s)"
                         % (where, instance, len(nets), model, len(terminals), " ".join(terminals)))

    # Resolve the values, and take m as the unit count
    values = dict(defaults)
    given = set()
    for name, text in pairs(tokens[split:], where):
        key = name.lower()
        if key in given:
            raise MatchError("%s: %s sets %s twice" % (where, instance, name))
        given.add(key)
        values[key] = resolve(text, known, where)
    units = values.pop("m", 1.0)
    if round(units) < 1 or not same(units, round(units)):
        raise MatchError("%s: %s has m=%s, not a whole number of units" % (where, instance, spice(units)))
    return model, dict(zip(terminals, (net.lower() for net in nets))), values, round(units)


def disagreements(device, model, nets, values):
    """What a further unit of a device does not share with its first unit."""
    if model != device.model:
        yield "model is %s, not %s" % (model, device.model)
    for terminal, net in nets.items():
        if terminal in device.nets and net != device.nets[terminal]:
            yield "terminal %s is %s, not %s" % (terminal, net, device.nets[terminal])
    for name in parameter_order(model, device.values, values):
        first, this = device.values.get(name), values.get(name)
        if first is None or this is None:
            yield "%s is %s, not %s" % (name, "not set" if this is None else spice(this),
                                        "not set" if first is None else spice(first))
        elif not same(first, this):
            yield "%s is %s, not %s" % (name, spice(this), spice(first))


def parameter_order(model, first, second):
    """Parameter names of two value tables, the model's own first."""
    known = MODELS[model][1]
    return [name for name in known if name in first or name in second] + \
        sorted((set(first) | set(second)) - set(known))


# Comparison
def match_nets(reference, schematic):
    """Schematic net of every reference net that can be matched, by name first and then by connection."""
    mapping = {}
    taken = set()
    schematic_nets = schematic.nets()
    for net in sorted(reference.nets()):
        if net in schematic_nets:
            mapping[net] = net
            taken.add(net)

    # Count the terminals that each pair of nets shares
    votes = Counter()
    for key, device in reference.devices.items():
        other = schematic.devices.get(key)
        if other is None:
            continue
        for terminal, net in device.nets.items():
            if terminal in other.nets:
                votes[net, other.nets[terminal]] += 1

    # Take the pairs by votes, and break ties by name so that every run gives the same mapping
    for (net, other), _ in sorted(votes.items(), key=lambda item: (-item[1], item[0])):
        if net not in mapping and other not in taken:
            mapping[net] = other
            taken.add(other)
    return mapping


def compare(reference, schematic):
    """Every difference between two netlists, subcircuit header first and then device by device."""
    differences = []

    # Compare the headers
    if reference.name.lower() != schematic.name.lower():
        differences.append(Difference(None, "the subcircuit is %s in the reference and %s in the schematic"
                                      % (reference.name, schematic.name)))
    for port in reference.ports:
        if port not in schematic.ports:
            differences.append(Difference(None, "port %s is missing from the schematic" % port))
    for port in schematic.ports:
        if port not in reference.ports:
            differences.append(Difference(None, "port %s is missing from the reference" % port))

    # Compare the devices
    mapping = match_nets(reference, schematic)
    keys = list(reference.devices) + [key for key in schematic.devices if key not in reference.devices]
    for key in keys:
        ours, theirs = reference.devices.get(key), schematic.devices.get(key)
        if theirs is None:
            differences.append(Difference(ours.name, "missing from the schematic"))
        elif ours is None:
            differences.append(Difference(theirs.name, "missing from the reference"))
        else:
            differences += [Difference(ours.name, text) for text in device_differences(ours, theirs, mapping)]
    return differences


def device_differences(ours, theirs, mapping):
    """What differs between the reference and schematic views of one device."""
    for side, device in (("reference", ours), ("schematic", theirs)):
        for conflict in device.conflicts:
            yield "in the %s %s" % (side, conflict)
    if ours.units != theirs.units:
        yield "%d %s in the reference and %d in the schematic" % (ours.units, "unit" if ours.units == 1 else "units",
                                                                  theirs.units)
    if ours.model != theirs.model:
        yield "model is %s in the reference and %s in the schematic" % (ours.model, theirs.model)

    # Compare the nets through the mapping
    for terminal, net in ours.nets.items():
        if terminal not in theirs.nets:
            continue
        other = theirs.nets[terminal]
        expected = mapping.get(net)
        if expected != other:
            matched = "" if expected in (None, net) else " (matched to %s)" % expected
            yield "terminal %s is %s in the reference%s and %s in the schematic" % (terminal, net, matched, other)

    # Compare the parameters
    for name in parameter_order(ours.model, ours.values, theirs.values):
        first, second = ours.values.get(name), theirs.values.get(name)
        if first is None:
            yield "%s is not set in the reference and is %s in the schematic" % (name, spice(second))
        elif second is None:
            yield "%s is %s in the reference and not set in the schematic" % (name, spice(first))
        elif not same(first, second):
            yield "%s is %s in the reference and %s in the schematic" % (name, spice(first), spice(second))


def summary(reference, schematic, differences):
    """Last line of the report."""
    total = len(set(reference.devices) | set(schematic.devices))
    names = list(dict.fromkeys(item.device for item in differences if item.device is not None))
    header = any(item.device is None for item in differences)
    if not differences:
        return "match: all %d devices agree" % total
    counted = "%d of %d devices differ%s" % (len(names), total, ": " + ", ".join(names) if names else "")
    if header:
        return "match: the subcircuit header differs, and %s" % counted
    return "match: %s" % counted


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare two netlists of one subcircuit device by device.")
    parser.add_argument("reference", help="netlist rendered from the sizing")
    parser.add_argument("schematic", help="netlist written by xschem")
    parser.add_argument("--params", help="file of .param lines for the values in braces")
    options = parser.parse_args(argv)
    try:
        params = {}
        if options.params:
            print("reading params file %s" % options.params, flush=True)
            params = read_params(options.params)
            print("%s: %d parameters" % (options.params, len(params)), flush=True)
        netlists = []
        for role, path in (("reference", options.reference), ("schematic", options.schematic)):
            print("reading %s netlist %s" % (role, path), flush=True)
            netlist = read_netlist(path, params)
            print("%s: %d instances, %d devices, subcircuit %s"
                  % (path, netlist.instances, len(netlist.devices), netlist.name), flush=True)
            netlists.append(netlist)
        reference, schematic = netlists
        differences = compare(reference, schematic)
    except MatchError as error:
        print("error: %s" % error, file=sys.stderr, flush=True)
        return 2

    # Report the renamed nets and the differences
    renamed = sorted((net, other) for net, other in match_nets(reference, schematic).items() if net != other)
    if renamed:
        print("renamed nets matched by connection: %s" % ", ".join("%s to %s" % pair for pair in renamed),
              flush=True)
    grouped = {}
    for item in differences:
        grouped.setdefault(item.device, []).append(item.text)
    for device, texts in grouped.items():
        label = "subcircuit %s" % reference.name if device is None else device
        print("%s: %s" % (label, ", ".join(texts)), flush=True)
    print(summary(reference, schematic, differences), flush=True)
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
