# Matched passives of extracted netlists
import argparse
import itertools
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from moopa import revision
from moopa.match import TOKEN, MatchError, logical_lines, number, pairs, subcircuit
from moopa.pdk import KIT, KitError
from moopa.kitmodels import KitModels, ModelError

TEMPLATES = Path(__file__).parent / "templates"
CORNER = "typ"
TEMPERATURE = 27
PIECE = "__"

# Terminal count and parameters of each device, with None for a parameter that must be given
DEVICES = {
    "cap_cmim": (2, {"w": None, "l": None}),
    "rppd": (3, {"w": None, "l": None, "b": 0, "postsim": 0}),
}
TIES = ("rfloat", "rsubstrate")


class ExtractedError(ValueError):
    """An extracted netlist that the report can't read or use."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple    # lower case, as extracted
    w: float        # um
    l: float        # um
    bends: int
    postsim: bool
    where: str


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    value: float    # F or ohm
    where: str


@dataclass
class Cell:
    path: Path
    name: str
    ports: tuple
    devices: list
    capacitances: list  # Cw
    wires: list         # Rw
    ties: list          # Rfloat and Rsubstrate


@dataclass(frozen=True)
class Capacitor:
    top: str
    bottom: str
    units: tuple
    model: float    # F, of the cap_cmim units
    wiring: float   # F, between the same two nets

    @property
    def name(self):
        return "C(%s, %s)" % (self.top, self.bottom)

    @property
    def total(self):
        return self.model + self.wiring


@dataclass(frozen=True)
class Resistor:
    first: str
    second: str
    segments: tuple
    devices: float  # ohm, of the segments with every wire shorted
    total: float    # ohm, through the extracted network

    @property
    def name(self):
        return "R(%s, %s)" % (self.first, self.second)

    @property
    def wiring(self):
        return self.total - self.devices


@dataclass(frozen=True)
class Difference:
    first: str
    second: str
    first_value: float
    second_value: float

    @property
    def value(self):
        return self.first_value - self.second_value

    @property
    def percent(self):
        """Difference in percent of the mean of the two."""
        return 100 * self.value / ((self.first_value + self.second_value) / 2)

    @property
    def larger(self):
        if self.value == 0:
            return "neither"
        return self.first if self.value > 0 else self.second


@dataclass
class Figures:
    cell: Cell
    wiring: dict        # port: [(net, F)], greatest first
    capacitors: list
    resistors: list

    def differences(self, items, value):
        return [Difference(first.name, second.name, value(first), value(second))
                for first, second in itertools.combinations(items, 2)]

    @property
    def capacitor_differences(self):
        return self.differences(self.capacitors, lambda item: item.total)

    @property
    def resistor_differences(self):
        return self.differences(self.resistors, lambda item: item.total)


def net(node):
    """Net of a node, where every piece NET__... counts as NET."""
    return node.split(PIECE, 1)[0]


# Reading
def read(path):
    """The one subcircuit of a netlist that signoff extracted."""
    path = Path(path)
    try:
        lines = logical_lines(path, "extracted netlist")
    except MatchError as error:
        raise ExtractedError(str(error))
    header = None
    state = "before"
    devices, capacitances, wires, ties = [], [], [], []
    for line_number, text in lines:
        where = "%s line %d" % (path, line_number)
        tokens = TOKEN.findall(text)
        keyword = tokens[0].lower()
        if state == "ended":
            raise ExtractedError("%s: %s follows .end" % (where, text))
        if keyword == ".subckt":
            if header is not None:
                raise ExtractedError("%s: a second .subckt" % where)
            try:
                header = subcircuit(tokens, where)
            except MatchError as error:
                raise ExtractedError(str(error))
            if not header[1]:
                raise ExtractedError("%s: subcircuit %s has no ports" % (where, header[0]))
            state = "inside"
        elif keyword == ".ends":
            if state != "inside":
                raise ExtractedError("%s: .ends with no open .subckt" % where)
            state = "after"
        elif keyword == ".end":
            if state == "inside":
                raise ExtractedError("%s: .end before the .ends of subcircuit %s" % (where, header[0]))
            state = "ended"
        elif state != "inside":
            raise ExtractedError("%s: %s is outside the subcircuit" % (where, text))
        elif keyword.startswith("x"):
            devices.append(device(tokens, where))
        elif keyword.startswith("cw"):
            capacitances.append(element(tokens, where, allow_zero=True))
        elif keyword.startswith("rw"):
            wire = element(tokens, where)
            first, second = (net(node) for node in wire.nodes)
            if first != second:
                raise ExtractedError("%s: wire %s joins net %s to net %s, but a wire joins pieces of one net"
                                     % (where, wire.name, first, second))
            wires.append(wire)
        elif keyword.startswith(TIES):
            tie = element(tokens, where)
            if tie.nodes[1] != "0":
                raise ExtractedError("%s: %s ties %s to %s, not to 0" % (where, tie.name, tie.nodes[0], tie.nodes[1]))
            ties.append(tie)
        else:
            raise ExtractedError("%s: can't read %s (the report reads cap_cmim and rppd instances, Cw and Rw "
                                 "wiring, Rfloat and Rsubstrate)" % (where, text))
    if header is None:
        raise ExtractedError("%s has no .subckt" % path)
    if state == "inside":
        raise ExtractedError("%s: subcircuit %s has no .ends" % (path, header[0]))
    return Cell(path, header[0], header[1], devices, capacitances, wires, ties)


def element(tokens, where, allow_zero=False):
    """A wiring capacitance, wire or tie of two nodes and a value."""
    if len(tokens) != 4:
        raise ExtractedError("%s: %s is not a name, two nodes and a value" % (where, " ".join(tokens)))
    value = number(tokens[3])
    if value is None or not math.isfinite(value) or value < 0 or value == 0 and not allow_zero:
        raise ExtractedError("%s: %s has the value %s, not a positive number" % (where, tokens[0], tokens[3]))
    return Element(tokens[0], (tokens[1].lower(), tokens[2].lower()), value, where)


def device(tokens, where):
    """A cap_cmim or rppd instance."""
    instance = tokens[0]
    split = tokens.index("=") - 1 if "=" in tokens else len(tokens)
    positional = tokens[:split]
    if len(positional) < 3:
        raise ExtractedError("%s: instance %s has no nets and model" % (where, instance))
    model = positional[-1].lower()
    if model not in DEVICES:
        raise ExtractedError("%s: %s is a %s, and the report reads only %s"
                             % (where, instance, positional[-1], " and ".join(DEVICES)))
    count, defaults = DEVICES[model]
    nodes = tuple(node.lower() for node in positional[1:-1])
    if len(nodes) != count:
        raise ExtractedError("%s: %s has %d nodes, but %s has %d" % (where, instance, len(nodes), model, count))

    # Read the parameters
    values = {}
    try:
        given = pairs(tokens[split:], where)
    except MatchError as error:
        raise ExtractedError(str(error))
    for name, text in given:
        key = name.lower()
        if key not in defaults:
            raise ExtractedError("%s: %s sets %s, which the report does not read on %s"
                                 % (where, instance, name, model))
        if key in values:
            raise ExtractedError("%s: %s sets %s twice" % (where, instance, name))
        value = number(text)
        if value is None or not math.isfinite(value) or value < 0:
            raise ExtractedError("%s: %s has %s=%s, not a number of zero or more" % (where, instance, name, text))
        values[key] = value
    missing = [key for key, default in defaults.items() if default is None and key not in values]
    if missing:
        raise ExtractedError("%s: %s has no %s" % (where, instance, " or ".join(missing)))
    values = dict(defaults, **values)
    bends, postsim = values.get("b", 0), values.get("postsim", 0)
    if values["w"] == 0 or values["l"] == 0:
        raise ExtractedError("%s: %s has a width or length of 0" % (where, instance))
    if bends != round(bends) or postsim not in (0, 1):
        raise ExtractedError("%s: %s has b=%g and postsim=%g, where b must be whole and postsim 0 or 1"
                             % (where, instance, bends, postsim))
    return Device(instance, model, nodes, values["w"] * 1e6, values["l"] * 1e6, round(bends), bool(postsim), where)


# Capacitance
def wiring(cell):
    """Wiring capacitance in F between every two nets, by the sorted pair of net names."""
    totals = {}
    for capacitance in cell.capacitances:
        first, second = (net(node) for node in capacitance.nodes)
        if first != second:
            key = tuple(sorted((first, second)))
            totals[key] = totals.get(key, 0.0) + capacitance.value
    return totals


def port_wiring(cell, totals):
    """Wiring capacitance from each port to every other net, greatest first."""
    rows = {port: {} for port in cell.ports}
    for (first, second), value in totals.items():
        for this, other in ((first, second), (second, first)):
            if this in rows:
                rows[this][other] = value
    return {port: sorted(row.items(), key=lambda item: (-item[1], item[0])) for port, row in rows.items()}


def capacitors(cell, models, totals):
    """Each capacitor, as the cap_cmim units between one pair of ports."""
    groups = {}
    for unit in cell.devices:
        if unit.model != "cap_cmim":
            continue
        top, bottom = (net(node) for node in unit.nodes)

        # Skip dummies, whose plates share a net
        if top == bottom:
            continue
        for plate, plate_net in (("top plate", top), ("bottom plate", bottom)):
            if plate_net not in cell.ports:
                raise ExtractedError("%s: cap_cmim %s has its %s on %s, which is not a port of %s (%s)"
                                     % (unit.where, unit.name, plate, plate_net, cell.name, " ".join(cell.ports)))
        groups.setdefault((top, bottom), []).append(unit)
    order = sorted(groups, key=lambda pair: (cell.ports.index(pair[0]), cell.ports.index(pair[1])))
    return [Capacitor(top, bottom, tuple(groups[top, bottom]),
                      sum(models.cmim(unit.w, unit.l, CORNER) for unit in groups[top, bottom]),
                      totals.get(tuple(sorted((top, bottom))), 0.0))
            for top, bottom in order]


# Resistance
def resistance(branches, start, end):
    """Resistance in ohms from start to end of a network of (node, node, ohms) branches, by nodal analysis."""
    neighbours = {}
    for first, second, _ in branches:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    if start == end:
        raise ExtractedError("a resistance from %s to itself" % start)

    # Keep the nodes that the start reaches
    reached = {start}
    waiting = [start]
    while waiting:
        for other in neighbours.get(waiting.pop(), ()):
            if other not in reached:
                reached.add(other)
                waiting.append(other)
    if end not in reached:
        raise ExtractedError("no path from %s to %s" % (start, end))

    # Ground the end, feed 1 A into the start and solve
    index = {node: position for position, node in enumerate(sorted(reached - {end}))}
    matrix = np.zeros((len(index), len(index)))
    for first, second, ohms in branches:
        if first not in reached or first == second:
            continue
        conductance = 1 / ohms
        for node in (first, second):
            if node in index:
                matrix[index[node], index[node]] += conductance
        if first in index and second in index:
            matrix[index[first], index[second]] -= conductance
            matrix[index[second], index[first]] -= conductance
    feed = np.zeros(len(index))
    feed[index[start]] = 1.0
    return float(np.linalg.solve(matrix, feed)[index[start]])


def resistors(cell, models):
    """Each resistor, as the rppd segments that join two ports, solved through the extracted wires."""
    segments = [segment for segment in cell.devices if segment.model == "rppd"
                and net(segment.nodes[0]) != net(segment.nodes[1])]
    values = {segment.name: models.rppd(segment.w, segment.l, CORNER, TEMPERATURE, segment.bends, segment.postsim)
              for segment in segments}

    # Group the segments by the nets that join them
    parent = {}

    def root(name):
        while parent.setdefault(name, name) != name:
            name = parent[name]
        return name

    for segment in segments:
        parent[root(net(segment.nodes[0]))] = root(net(segment.nodes[1]))
    groups = {}
    for segment in segments:
        groups.setdefault(root(net(segment.nodes[0])), []).append(segment)

    found = []
    for members in groups.values():
        nets = {net(node) for segment in members for node in segment.nodes[:2]}
        ends = [port for port in cell.ports if port in nets]
        if len(ends) != 2:
            reached = "the port%s %s" % ("s" if len(ends) > 1 else "", ", ".join(ends)) if ends else "no port"
            raise ExtractedError("%s: the rppd segments %s reach %s of %s, but a resistor must join exactly two"
                                 % (members[0].where, ", ".join(segment.name for segment in members), reached,
                                    cell.name))
        first, second = ends
        pieces = [(segment.nodes[0], segment.nodes[1], values[segment.name]) for segment in members]
        pieces += [(wire.nodes[0], wire.nodes[1], wire.value) for wire in cell.wires]
        shorted = [(net(segment.nodes[0]), net(segment.nodes[1]), values[segment.name]) for segment in members]
        try:
            total = resistance(pieces, first, second)
        except ExtractedError as error:
            raise ExtractedError("%s: resistor %s to %s through its wires: %s" % (cell.path, first, second, error))
        found.append(Resistor(first, second, tuple(members), resistance(shorted, first, second), total))
    found.sort(key=lambda item: (cell.ports.index(item.first), cell.ports.index(item.second)))
    return found


def figures(cell, models):
    totals = wiring(cell)
    found = Figures(cell, port_wiring(cell, totals), capacitors(cell, models, totals), resistors(cell, models))
    if not found.capacitors and not found.resistors:
        raise ExtractedError("%s: subcircuit %s holds no cap_cmim or rppd between two ports" % (cell.path, cell.name))
    return found


# Printing
def sizes(units):
    """Unit sizes of a capacitor or segment sizes of a resistor in words."""
    shapes = sorted({(unit.w, unit.l, unit.bends) for unit in units})
    return ", ".join("%g x %g um%s" % (w, l, ", b=%d" % bends if bends else "") for w, l, bends in shapes)


def lines(found):
    """Printed figures of one cell."""
    cell = found.cell
    text = ["%s (%s): ports %s, %d cap_cmim, %d rppd, %d wiring capacitances, %d wires"
            % (cell.name, cell.path, " ".join(cell.ports), sum(item.model == "cap_cmim" for item in cell.devices),
               sum(item.model == "rppd" for item in cell.devices), len(cell.capacitances), len(cell.wires))]
    text.append("wiring capacitance from each port, fF")
    for port, row in found.wiring.items():
        text.append("  %-12s %s" % (port, ", ".join("%s %.3f" % (other, value * 1e15) for other, value in row)
                                    or "none"))
    if found.capacitors:
        text.append("  %-30s %6s %-14s %9s %9s %9s"
                    % ("capacitor at %s" % CORNER, "units", "unit", "model fF", "wiring fF", "total fF"))
        for item in found.capacitors:
            text.append("  %-30s %6d %-14s %9.3f %9.3f %9.3f"
                        % (item.name, len(item.units), sizes(item.units), item.model * 1e15, item.wiring * 1e15,
                           item.total * 1e15))
        text += difference_lines(found.capacitor_differences, 1e15, "fF", "capacitor")
    if found.resistors:
        text.append("  %-30s %8s %-14s %9s %9s %7s %9s"
                    % ("resistor at %s, %d C" % (CORNER, TEMPERATURE), "segments", "segment", "rppd ohm",
                       "wire ohm", "wire %", "total ohm"))
        for item in found.resistors:
            text.append("  %-30s %8d %-14s %9.2f %9.2f %7.3f %9.2f"
                        % (item.name, len(item.segments), sizes(item.segments), item.devices, item.wiring,
                           100 * item.wiring / item.total, item.total))
        text += difference_lines(found.resistor_differences, 1, "ohm", "resistor")
    return text


def difference_lines(differences, scale, unit, kind):
    if not differences:
        return ["  one %s, so no difference" % kind]
    return ["  %s - %s: %+.3f %s, %+.4f %% of their mean, larger: %s"
            % (item.first, item.second, item.value * scale, unit, item.percent, item.larger) for item in differences]


# Report
def provenance(argv):
    """Command, commit, working-tree state and date of this run."""
    try:
        run = revision.source()
    except revision.RevisionError as error:
        raise ExtractedError(str(error))
    return dict(run, command=" ".join(["python -m moopa.extracted"] + [shlex.quote(arg) for arg in argv]))


def write_report(path, cells, run):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    text = environment.get_template("passives.md.j2").render(run=run, cells=cells, corner=CORNER,
                                                              temperature=TEMPERATURE, sizes=sizes)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description="Report the matched capacitors and resistors of extracted netlists.")
    parser.add_argument("netlists", nargs="+", help="netlists written by signoff extract")
    parser.add_argument("--report", help="markdown report to write")
    parser.add_argument("--kit", default=KIT)
    options = parser.parse_args(argv)
    try:
        run = provenance(argv) if options.report else None
        models = KitModels(options.kit)
        cells = []
        for path in options.netlists:
            print("reading %s" % path, flush=True)
            cells.append(figures(read(path), models))
            print("\n".join(lines(cells[-1])), flush=True)
        if options.report:
            write_report(options.report, cells, run)
            print("wrote %s" % options.report)
    except (ExtractedError, ModelError, KitError, jinja2.TemplateError, OSError) as error:
        print("error: %s" % error, file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
