# Channel router on a fixed grid
import math
import numbers
from dataclasses import dataclass, field

from moopa.pdk import GRID_UM

PLAN_PITCH_UM = 0.48
TRUNK_LAYER = "Metal2"
BRANCH_LAYER = "Metal3"
VIA = "Via2"
TOP, BOTTOM, LEFT, RIGHT = "top", "bottom", "left", "right"
SIDES = (TOP, BOTTOM, LEFT, RIGHT)
MIRRORED_SIDE = {TOP: TOP, BOTTOM: BOTTOM, LEFT: RIGHT, RIGHT: LEFT}

# Names of the two parts of a net split by a dogleg
UPPER, LOWER = "'", '"'

# Characters that the router puts into the names of split nets and matched pairs, and so no net may hold
GROUP_MARK = "/"
RESERVED = (UPPER, LOWER, GROUP_MARK)

# Fields of a channel that give a position in um, and those that may be left as None
POSITIONS = ("x", "top", "axis", "left", "right", "top_edge", "bottom_edge")
OPTIONAL_POSITIONS = ("axis", "left", "right", "top_edge", "bottom_edge")

# A pin exactly at the channel's edge passes, though the edge and the pin's height are rounded apart
EDGE_TOLERANCE_UM = 0.0005

# Matched nets may differ by one database unit of length from rounding
LENGTH_TOLERANCE_UM = 0.001


class RouteError(ValueError):
    """A channel that can't be routed as asked."""


class ChannelFull(RouteError):
    """A channel with more nets than its tracks can hold."""


def _up(value_um):
    return math.ceil(round(value_um / GRID_UM, 6)) * GRID_UM


@dataclass(frozen=True)
class Grid:
    """Pitch of the Metal2 and Metal3 tracks and the sizes of their wires and vias, in um."""

    pitch: float
    width: float
    via: float
    endcap: float
    side: float
    least_length: float

    @classmethod
    def from_kit(cls, kit):
        via = kit.rule("Vn.a")
        side = kit.rule("Vn.c")
        endcap = kit.rule("Vn.c1")
        space = kit.rule("Mn.b")
        width = _up(max(kit.rule("Mn.a"), via + 2 * side))

        # Two line ends on one track or one column meet with a via pad on each side
        line_end = via + 2 * endcap + space
        pitch = _up(max(PLAN_PITCH_UM, width + space, line_end))
        return cls(pitch, width, via, endcap, side, _up(kit.rule("Mn.d") / width))

    @property
    def pad(self):
        """Length of a wire's via pad along the wire."""
        return self.via + 2 * self.endcap


@dataclass(frozen=True)
class Pin:
    """Where a net meets the channel: a column on the top or bottom edge, or the left or right end.

    y is the height of the pin's own via on the primitive's strap, or None for a pin at the channel's edge. A top
    pin's y lies at or above the channel's top edge, and a bottom pin's at or below its bottom edge.
    """

    net: str
    side: str
    column: int = 0
    y: float = None


@dataclass
class Channel:
    """A channel of columns and tracks, track 0 at the top, with its pins and its matched nets.

    Column i lies at x + i * pitch and track t at top - t * pitch. Matched nets are mirrored about axis, in
    columns, which defaults to the middle of the channel.
    """

    name: str
    columns: int
    tracks: int
    pins: list
    matched: list = field(default_factory=list)
    axis: float = None
    x: float = 0.0
    top: float = 0.0
    left: float = None
    right: float = None
    top_edge: float = None
    bottom_edge: float = None


@dataclass(frozen=True)
class Trunk:
    net: str
    track: int
    left: int
    right: int
    x1: float
    x2: float
    y: float


@dataclass(frozen=True)
class Branch:
    net: str
    column: int
    x: float
    y1: float
    y2: float


@dataclass(frozen=True)
class Via:
    net: str
    x: float
    y: float


@dataclass(frozen=True)
class NetFigures:
    net: str
    metal2_um: float
    metal3_um: float
    vias: int
    r_ohm: float
    c_ff: float


class Part:
    """The pins of a net that share one trunk."""

    def __init__(self, net, pins, name):
        self.net = net
        self.pins = list(pins)
        self.name = name
        self.doglegs = []

    @property
    def columns(self):
        return sorted({pin.column for pin in self.pins if pin.side in (TOP, BOTTOM)} | set(self.doglegs))

    def span(self, columns):
        spots = self.columns
        if any(pin.side == LEFT for pin in self.pins):
            spots.append(0)
        if any(pin.side == RIGHT for pin in self.pins):
            spots.append(columns - 1)
        return min(spots), max(spots)

    @property
    def straight(self):
        """True for a part whose pins lie in one column on both edges, which needs no trunk."""
        sides = {pin.side for pin in self.pins}
        return not self.doglegs and sides == {TOP, BOTTOM} and len(self.columns) == 1


class Group:
    """Parts that take one track together: one part, or the two parts of a matched pair."""

    def __init__(self, parts):
        self.parts = parts
        self.name = GROUP_MARK.join(part.name for part in parts)


@dataclass
class Routing:
    channel: Channel
    grid: Grid
    density: int
    tracks_used: int
    trunks: list
    branches: list
    vias: list
    doglegs: list
    tracks: dict

    @property
    def nets(self):
        return sorted({pin.net for pin in self.channel.pins})

    def lengths(self, net):
        """Drawn Metal2 and Metal3 length of a net in um and its Via2 count."""
        metal2 = sum(trunk.x2 - trunk.x1 for trunk in self.trunks if trunk.net == net)
        metal3 = sum(branch.y2 - branch.y1 for branch in self.branches if branch.net == net)
        return metal2, metal3, sum(via.net == net for via in self.vias)

    def figures(self, stack):
        """R and C of every net from the layer table, each wire taken as a lone wire over the substrate."""
        found = {}
        via_ohm = stack.via(VIA)
        for net in self.nets:
            r_ohm = c_ff = 0.0
            for layer, lengths in ((TRUNK_LAYER, [trunk.x2 - trunk.x1 for trunk in self.trunks if trunk.net == net]),
                                   (BRANCH_LAYER, [branch.y2 - branch.y1 for branch in self.branches
                                                   if branch.net == net])):
                for length in lengths:
                    wire = stack.wire(layer, length, self.grid.width)
                    r_ohm += wire.r_ohm
                    c_ff += wire.c_ff
            metal2, metal3, vias = self.lengths(net)
            found[net] = NetFigures(net, metal2, metal3, vias, r_ohm + vias * via_ohm, c_ff)
        return found

    def report(self, stack):
        """Lines that give the channel's tracks and every net's wiring, R and C, and each matched pair's balance."""
        figures = self.figures(stack)
        lines = ["channel %s: %d nets, density %d, %d of %d tracks used, %d doglegs, pitch %.3f um"
                 % (self.channel.name, len(figures), self.density, self.tracks_used, self.channel.tracks,
                    len(self.doglegs), self.grid.pitch)]
        for item in figures.values():
            lines.append("  net %-10s Metal2 %8.3f um  Metal3 %8.3f um  %2d vias  r_ohm = %.3f  c_ff = %.4f"
                         % (item.net, item.metal2_um, item.metal3_um, item.vias, item.r_ohm, item.c_ff))
        for first, second in self.channel.matched:
            lines.append("  matched %s and %s: %s" % (first, second,
                                                      balance(figures[first], figures[second])))
        return lines


def balance(first, second):
    """The difference of two nets' R and C in percent of their mean, in words."""
    def percent(a, b):
        mean = (a + b) / 2
        return 0.0 if mean == 0 else 100 * (a - b) / mean
    return "R differs by %+.3f%%, C by %+.3f%% (%s minus %s)" % (percent(first.r_ohm, second.r_ohm),
                                                                percent(first.c_ff, second.c_ff),
                                                                first.net, second.net)


def check_matched(first, second):
    """Refuse two matched nets' figures unless their layers, lengths and via counts are equal."""
    problems = []
    for label, a, b in (("Metal2", first.metal2_um, second.metal2_um), ("Metal3", first.metal3_um, second.metal3_um)):
        if abs(a - b) > LENGTH_TOLERANCE_UM:
            longer, shorter = (first, second) if a > b else (second, first)
            problems.append("%s has %.3f um more %s than %s" % (longer.net, abs(a - b), label, shorter.net))
    if first.vias != second.vias:
        more, fewer = (first, second) if first.vias > second.vias else (second, first)
        problems.append("%s has %d vias and %s %d" % (more.net, more.vias, fewer.net, fewer.vias))
    if problems:
        raise RouteError("matched nets %s and %s are not mirror images: %s"
                         % (first.net, second.net, "; ".join(problems)))


# Pins and matched pairs

def _whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_channel(channel):
    for key in ("columns", "tracks"):
        if not _whole(getattr(channel, key)):
            raise RouteError("channel %s: %s = %r, which must be a whole number"
                             % (channel.name, key, getattr(channel, key)))
    if channel.columns < 1 or channel.tracks < 1:
        raise RouteError("channel %s has %d columns and %d tracks, and needs one of each at least"
                         % (channel.name, channel.columns, channel.tracks))
    for key in POSITIONS:
        value = getattr(channel, key)
        if value is None and key in OPTIONAL_POSITIONS:
            continue
        if not _finite(value):
            raise RouteError("channel %s: %s = %r, which must be a finite number of um" % (channel.name, key, value))


def _pin_text(pin):
    """The pin as the messages name it, by its side and, on an edge, its column."""
    if pin.side in (TOP, BOTTOM):
        return "a %s pin in column %r" % (pin.side, pin.column)
    return "a %s pin" % pin.side


def _check_pins(channel):
    nets = {}
    taken = {}
    given = {}
    for pin in channel.pins:
        if not pin.net:
            raise RouteError("channel %s has a pin with no net" % channel.name)
        if not isinstance(pin.net, str):
            raise RouteError("channel %s has a pin of net %r, which is not a name" % (channel.name, pin.net))
        marks = [repr(mark) for mark in RESERVED if mark in pin.net]
        if marks:
            raise RouteError("channel %s: net %s holds %s, which the router keeps for the names of split nets and "
                             "matched pairs (%s)" % (channel.name, pin.net, " and ".join(marks),
                                                     ", ".join(repr(mark) for mark in RESERVED)))
        if pin.side not in SIDES:
            raise RouteError("channel %s: net %s has a pin on side '%s', not one of %s"
                             % (channel.name, pin.net, pin.side, ", ".join(SIDES)))
        if not _whole(pin.column):
            raise RouteError("channel %s: net %s has %s, which must be a whole number"
                             % (channel.name, pin.net, _pin_text(pin)))
        if pin.y is not None and not _finite(pin.y):
            raise RouteError("channel %s: net %s has %s at y = %r, which must be a finite number of um"
                             % (channel.name, pin.net, _pin_text(pin), pin.y))
        if pin.side in (TOP, BOTTOM):
            if not 0 <= pin.column < channel.columns:
                raise RouteError("channel %s: net %s has a pin in column %d, outside columns 0 to %d"
                                 % (channel.name, pin.net, pin.column, channel.columns - 1))
            other = taken.setdefault((pin.column, pin.side), pin.net)
            if other != pin.net:
                raise RouteError("channel %s: nets %s and %s both have a pin in column %d on the %s edge"
                                 % (channel.name, other, pin.net, pin.column, pin.side))

        # Refuse a pin given twice, which would be routed as a stub of its own
        spot = (pin.side, pin.column if pin.side in (TOP, BOTTOM) else None)
        if spot in given.setdefault(pin.net, set()):
            raise RouteError("channel %s: net %s has %s twice" % (channel.name, pin.net, _pin_text(pin)))
        given[pin.net].add(spot)
        nets.setdefault(pin.net, []).append(pin)
    for net, pins in nets.items():
        if len(pins) < 2:
            raise RouteError("channel %s: net %s has one pin, and a net needs two" % (channel.name, net))
    return nets


def _axis(channel):
    return (channel.columns - 1) / 2 if channel.axis is None else channel.axis


def _mirror(channel, column):
    mirrored = 2 * _axis(channel) - column
    if mirrored != int(mirrored):
        raise RouteError("channel %s: axis %g does not fall on a column or midway between two"
                         % (channel.name, _axis(channel)))
    return int(mirrored)


def _pin_spots(channel, pins):
    return sorted((pin.side, pin.column if pin.side in (TOP, BOTTOM) else 0) for pin in pins)


def _edges(channel, grid):
    """Left and right ends and top and bottom edges of the channel in um, as given or one pitch past the grid."""
    pitch = grid.pitch
    left = channel.x - pitch if channel.left is None else channel.left
    right = channel.x + channel.columns * pitch if channel.right is None else channel.right
    top = channel.top + pitch if channel.top_edge is None else channel.top_edge
    bottom = channel.top - channel.tracks * pitch if channel.bottom_edge is None else channel.bottom_edge
    return left, right, top, bottom


def _check_heights(channel, grid):
    """Refuse a pin on a strap inside the channel or past its other edge, whose branch would cross the tracks."""
    _, _, top, bottom = _edges(channel, grid)
    for pin in channel.pins:
        if pin.y is None:
            continue
        if pin.side == TOP and pin.y < top - EDGE_TOLERANCE_UM:
            raise RouteError("channel %s: net %s has %s at y = %.3f um, below the channel's top edge at %.3f um"
                             % (channel.name, pin.net, _pin_text(pin), pin.y, top))
        if pin.side == BOTTOM and pin.y > bottom + EDGE_TOLERANCE_UM:
            raise RouteError("channel %s: net %s has %s at y = %.3f um, above the channel's bottom edge at %.3f um"
                             % (channel.name, pin.net, _pin_text(pin), pin.y, bottom))


def _check_matched(channel, nets):
    seen = set()
    for first, second in channel.matched:
        for net in (first, second):
            if net not in nets:
                raise RouteError("channel %s: matched net %s has no pin" % (channel.name, net))
            if net in seen:
                raise RouteError("channel %s: net %s is matched twice" % (channel.name, net))
            seen.add(net)
        mirrored = [Pin(pin.net, MIRRORED_SIDE[pin.side],
                        _mirror(channel, pin.column) if pin.side in (TOP, BOTTOM) else 0) for pin in nets[first]]
        if _pin_spots(channel, mirrored) != _pin_spots(channel, nets[second]):
            raise RouteError("channel %s: the pins of matched nets %s and %s are not mirror images about column %g"
                             % (channel.name, first, second, _axis(channel)))


def density(channel, parts):
    """Greatest number of trunks that cross one column."""
    counts = [0] * channel.columns
    for part in parts:
        if part.straight:
            continue
        left, right = part.span(channel.columns)
        for column in range(left, right + 1):
            counts[column] += 1
    return max(counts, default=0)


# Vertical constraints

def _constraints(channel, groups):
    """Edges from each group to the groups whose trunks must lie below its own."""
    owner = {}
    for group in groups:
        for part in group.parts:
            for pin in part.pins:
                if pin.side in (TOP, BOTTOM):
                    owner[(pin.column, pin.side)] = (group, part)
    below = {group.name: set() for group in groups}
    for (column, side), (group, part) in owner.items():
        if side != TOP or (column, BOTTOM) not in owner:
            continue
        lower_group, lower_part = owner[(column, BOTTOM)]
        if lower_part.net == part.net or part.straight or lower_part.straight:
            continue
        if lower_group is group:
            raise RouteError("channel %s: matched nets %s cross in column %d, so they can't share a track"
                             % (channel.name, group.name, column))
        below[group.name].add(lower_group.name)
    return below


def _cycles(below):
    """Strongly connected sets of more than one group, by Tarjan's method without recursion."""
    index = {}
    low = {}
    stack = []
    on_stack = set()
    found = []
    counter = 0
    for start in sorted(below):
        if start in index:
            continue
        work = [(start, iter(sorted(below[start])))]
        index[start] = low[start] = counter
        counter += 1
        stack.append(start)
        on_stack.add(start)
        while work:
            node, children = work[-1]
            advanced = False
            for child in children:
                if child not in index:
                    index[child] = low[child] = counter
                    counter += 1
                    stack.append(child)
                    on_stack.add(child)
                    work.append((child, iter(sorted(below[child]))))
                    advanced = True
                    break
                if child in on_stack:
                    low[node] = min(low[node], index[child])
            if advanced:
                continue
            work.pop()
            if work:
                parent = work[-1][0]
                low[parent] = min(low[parent], low[node])
            if low[node] == index[node]:
                members = []
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    members.append(member)
                    if member == node:
                        break
                if len(members) > 1:
                    found.append(sorted(members))
    return found


def _free_columns(channel, parts):
    used = {pin.column for part in parts for pin in part.pins if pin.side in (TOP, BOTTOM)}
    used |= {column for part in parts for column in part.doglegs}
    return [column for column in range(channel.columns) if column not in used]


def _split(part, column=None):
    """Split a part into its top pins and its bottom pins, joined by a dogleg in column where one is given."""
    upper = Part(part.net, [pin for pin in part.pins if pin.side != BOTTOM], part.name + UPPER)
    lower = Part(part.net, [pin for pin in part.pins if pin.side == BOTTOM], part.name + LOWER)
    if column is not None:
        upper.doglegs = part.doglegs + [column]
        lower.doglegs = [column]
    return upper, lower


def _extension(part, column, columns):
    left, right = part.span(columns)
    return max(left - column, 0, column - right)


def _break_cycle(channel, groups, members):
    """Split one group of a cycle at a free column, or at a mirrored pair of them for a matched pair."""
    by_name = {group.name: group for group in groups}
    candidates = sorted((len(by_name[name].parts), name) for name in members)
    group = by_name[candidates[0][1]]
    if not any({TOP, BOTTOM} <= {pin.side for pin in part.pins} for part in group.parts):
        raise RouteError("channel %s: group %s is in a cycle of vertical constraints but has no pins on both edges"
                         % (channel.name, group.name))
    free = _free_columns(channel, [part for other in groups for part in other.parts])
    spare = set(free)
    upper, lower = _split(group.parts[0])
    choices = []
    for column in free:
        columns = [column]
        if len(group.parts) == 2:
            mirrored = _mirror(channel, column)
            if mirrored == column or mirrored not in spare:
                continue
            columns.append(mirrored)
        cost = _extension(upper, column, channel.columns) + _extension(lower, column, channel.columns)
        choices.append((cost, column, columns))
    if not choices:
        raise RouteError("channel %s: the vertical constraints of %s form a cycle, and no free column is left "
                         "for a dogleg" % (channel.name, ", ".join(members)))
    cost, column, columns = min(choices)

    # Pair the upper and the lower parts of a matched pair, so that both stay mirror images
    uppers, lowers = [], []
    for part, at in zip(group.parts, columns):
        upper, lower = _split(part, at)
        uppers.append(upper)
        lowers.append(lower)
    index = groups.index(group)
    return groups[:index] + [Group(uppers), Group(lowers)] + groups[index + 1:], columns


# Routing

def route(channel, grid):
    """Assign every net's trunks to tracks by the left-edge method with vertical constraints and doglegs."""
    _check_channel(channel)
    nets = _check_pins(channel)
    _check_heights(channel, grid)
    _check_matched(channel, nets)
    parts = {net: Part(net, pins, net) for net, pins in nets.items()}
    partner = {}
    for first, second in channel.matched:
        partner[first], partner[second] = second, first
    groups = []
    for net in sorted(parts):
        if net in partner and partner[net] < net:
            continue
        groups.append(Group([parts[net], parts[partner[net]]]) if net in partner else Group([parts[net]]))

    least = density(channel, parts.values())
    if least > channel.tracks:
        raise ChannelFull("channel %s has density %d and holds %d tracks, so its nets don't fit"
                          % (channel.name, least, channel.tracks))

    # Break every cycle of vertical constraints with a dogleg
    doglegs = []
    while True:
        below = _constraints(channel, groups)
        cycles = _cycles(below)
        if not cycles:
            break
        groups, columns = _break_cycle(channel, groups, cycles[0])
        doglegs += [(channel.name, column) for column in columns]

    # Fill the tracks from the top, each with the leftmost groups whose upper neighbours are placed
    above = {group.name: set() for group in groups}
    for name, lower in below.items():
        for other in lower:
            above[other].add(name)
    by_name = {group.name: group for group in groups}
    placed = {group.name: None for group in groups if not _needs_trunk(group)}
    for group in groups:
        if _overlaps([part.span(channel.columns) for part in group.parts]):
            raise RouteError("channel %s: matched nets %s overlap, so they can't be mirror images on one track"
                             % (channel.name, group.name))
    track = 0
    while len(placed) < len(groups):
        if track >= channel.tracks:
            raise ChannelFull("channel %s has density %d and holds %d tracks, but its vertical constraints need "
                              "more" % (channel.name, least, channel.tracks))
        ready = [group for group in groups if group.name not in placed
                 and all(placed.get(name) is not None and placed[name] < track for name in above[group.name])]
        ready.sort(key=lambda group: (min(part.span(channel.columns)[0] for part in group.parts), group.name))
        taken = []
        for group in ready:
            spans = [part.span(channel.columns) for part in group.parts]
            if not _overlaps(spans, taken):
                taken += spans
                placed[group.name] = track
        track += 1
    used = max([value for value in placed.values() if value is not None], default=-1) + 1

    # Centre the used tracks in the channel, to keep the trunks away from the rows' straps where there is room
    shift = (channel.tracks - used) // 2
    tracks = {}
    for name, value in placed.items():
        for part in by_name[name].parts:
            tracks[part.name] = None if value is None else value + shift
    trunks, branches, vias = _draw(channel, grid, [part for group in groups for part in group.parts], tracks)
    return Routing(channel, grid, least, used, trunks, branches, vias, doglegs, tracks)


def _needs_trunk(group):
    return not all(part.straight for part in group.parts)


def _overlaps(spans, others=None):
    """True where a span shares a column with one of others, or with another of spans where others is None."""
    for index, (left, right) in enumerate(spans):
        for other_left, other_right in (spans[index + 1:] if others is None else others):
            if left <= other_right and other_left <= right:
                return True
    return False


def _draw(channel, grid, parts, tracks):
    """Drawn extents of the trunks and branches and the centres of the vias of every part."""
    pitch = grid.pitch
    half = grid.pad / 2
    left_end, right_end, top_edge, bottom_edge = _edges(channel, grid)
    trunks, branches, vias = [], [], []

    def x_of(column):
        return channel.x + column * pitch

    def reach(pin):
        """Drawn end of a branch at a pin: past the pin's via, or at the channel's edge."""
        if pin.y is None:
            return top_edge if pin.side == TOP else bottom_edge
        return pin.y + half if pin.side == TOP else pin.y - half

    by_name = {part.name: part for part in parts}
    for part in parts:
        pins = [pin for pin in part.pins if pin.side in (TOP, BOTTOM)]
        vias += [Via(part.net, x_of(pin.column), pin.y) for pin in pins if pin.y is not None]
        if part.straight:
            ends = [reach(pin) for pin in pins]
            branches.append(Branch(part.net, pins[0].column, x_of(pins[0].column), min(ends), max(ends)))
            continue

        # Run the trunk on its track and a branch from it to the pins of each column
        y = channel.top - tracks[part.name] * pitch
        left, right = part.span(channel.columns)
        x1 = left_end if any(pin.side == LEFT for pin in part.pins) else x_of(left) - half
        x2 = right_end if any(pin.side == RIGHT for pin in part.pins) else x_of(right) + half
        trunks.append(Trunk(part.net, tracks[part.name], left, right, x1, x2, y))
        for column in sorted({pin.column for pin in pins}):
            ends = [reach(pin) for pin in pins if pin.column == column] + [y - half, y + half]
            branches.append(Branch(part.net, column, x_of(column), min(ends), max(ends)))
            vias.append(Via(part.net, x_of(column), y))

        # Join the two parts of a dogleg in its column
        if part.name.endswith(LOWER):
            upper = by_name[part.name[:-1] + UPPER]
            column = part.doglegs[0]
            ends = [channel.top - tracks[name] * pitch for name in (upper.name, part.name)]
            branches.append(Branch(part.net, column, x_of(column), min(ends) - half, max(ends) + half))
            vias += [Via(part.net, x_of(column), end) for end in ends]
    return trunks, branches, vias
