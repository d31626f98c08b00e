# Resistor rows of rppd segments
from collections import namedtuple

import klayout.db as db
import pytest

from conftest import CASES, run_check, run_generator, run_netlist
from gds import layer, read, trace
from moopa import sizes as sizing
from moopa.cells import RESISTORS
from moopa.sizes import Resistor, SizeError, check_resistors

SIZES = CASES / "resistors.json"
RATIOS = ("resistors_ratio_1_2", "resistors_ratio_2_4", "resistors_ratio_4_8")
DUMMY = "dummy"
RING = "vss"

# The kit's Rppd.a and the rppd PCell's Lmin, which the generator reads from the kit itself
LEAST_WIDTH = 0.5
LEAST_LENGTH = 0.5


def resistor(name="RIN", **changes):
    values = {"name": name, "w": 2.0, "l": 19.0, "segments": 8}
    values.update(changes)
    return Resistor(**values)


# Size checks

@pytest.mark.parametrize("first, second", [({"w": 2.0}, {"w": 2.5}), ({"w": 2.5}, {"w": 2.0}),
                                           ({"l": 19.0}, {"l": 19.5}), ({"l": 19.5}, {"l": 19.0})])
def test_unequal_segment_sizes_are_refused_in_both_orders(first, second):
    with pytest.raises(SizeError, match="RIN and RFB: a matched pair needs one segment size"):
        check_resistors([resistor(**first), resistor("RFB", **second)], LEAST_WIDTH, LEAST_LENGTH)


def centre_places(pattern, letter):
    places = [place for place, other in enumerate(pattern) if other == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("first, second", [(8, 4), (4, 8)])
def test_unequal_segment_counts_are_drawn_as_a_palindrome_in_both_orders(first, second):
    pattern = check_resistors([resistor(segments=first), resistor("RFB", segments=second)], LEAST_WIDTH, LEAST_LENGTH)
    print("%d against %d: %s" % (first, second, " ".join(pattern)))
    assert pattern == pattern[::-1]
    assert (pattern.count("a"), pattern.count("b")) == (first, second)
    assert centre_places(pattern, "a") == centre_places(pattern, "b") == (first + second - 1) / 2


@pytest.mark.parametrize("first, second", [(3, 5), (5, 3), (1, 3), (3, 1)])
def test_odd_counts_on_both_sides_are_refused_in_both_orders(first, second):
    message = "RIN and RFB: %d and %d segments can't share a centroid; a palindrome row centres an odd count" \
        % (first, second)
    with pytest.raises(SizeError, match=message):
        check_resistors([resistor(segments=first), resistor("RFB", segments=second)], LEAST_WIDTH, LEAST_LENGTH)


def test_odd_count_a_side_is_refused():
    with pytest.raises(SizeError, match="RIN and RFB: 7 segments a side can't share a centroid"):
        check_resistors([resistor(segments=7), resistor("RFB", segments=7)])


@pytest.mark.parametrize("count", [0, 3])
def test_rows_of_other_than_one_or_two_resistors_are_refused(count):
    resistors = [resistor(name) for name in ("RIN", "RFB", "RB")[:count]]
    with pytest.raises(SizeError, match="one resistor or a pair, not %d" % count):
        check_resistors(resistors)


@pytest.mark.parametrize("changes, message", [
    ({"w": 0.49}, r"RB: segment width 0.49 um is under Rppd.a \(0.5 um\)"),
    ({"l": 0.49}, r"RB: segment length 0.49 um is under the rppd PCell's Lmin \(0.5 um\)"),
    ({"w": 0.505}, "RB: segment width 0.505 um is off the 0.01 um grid"),
    ({"l": 19.005}, "RB: segment length 19.005 um is off the 0.01 um grid"),
])
def test_segments_that_the_pcell_cannot_draw_are_refused(changes, message):
    with pytest.raises(SizeError, match=message):
        check_resistors([resistor("RB", **changes)], LEAST_WIDTH, LEAST_LENGTH)


def test_least_segment_is_drawn():
    check_resistors([resistor("RB", w=0.5, l=0.5)], LEAST_WIDTH, LEAST_LENGTH)


def test_patterns():
    pair = check_resistors([resistor(segments=4), resistor("RFB", segments=4)], LEAST_WIDTH, LEAST_LENGTH)
    alone = check_resistors([resistor("RB", segments=3)], LEAST_WIDTH, LEAST_LENGTH)
    print("pair %s, alone %s" % (" ".join(pair), " ".join(alone)))
    assert pair == list("abbaabba")
    assert alone == list("aaa")


@pytest.mark.parametrize("first, second, row", [(2, 4, "babbab"), (4, 2, "abaaba"), (1, 2, "bab"), (2, 1, "aba")])
def test_ratio_patterns(first, second, row):
    pattern = check_resistors([resistor(segments=first), resistor("RFB", segments=second)], LEAST_WIDTH, LEAST_LENGTH)
    print("%d against %d: %s" % (first, second, " ".join(pattern)))
    assert pattern == list(row)


# Sizes files that the generators refuse

@pytest.mark.parametrize("case, cell", [("resistors_garbled", "rppd_pair"), ("resistors_no_segments", "rb")])
def test_garbled_resistor_entry_fails(tmp_path, case, cell):
    sizes = CASES / (case + ".json")
    layout = run_generator(sizes, tmp_path, [cell])
    netlist = run_netlist(sizes, tmp_path, [cell])
    print(layout.stderr.strip())
    print(netlist.stderr.strip())
    for result in (layout, netlist):
        assert result.returncode == 1
        assert result.stderr.startswith("error: ")
        assert sizes.name in result.stderr and "needs a positive 'segments'" in result.stderr
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.spice"))


@pytest.mark.parametrize("case, cell, message", [
    ("resistors_least", "rb", "RB: segment length 0.49 um is under the rppd PCell's Lmin (0.5 um)"),
    ("resistors_narrow", "rb", "RB: segment width 0.49 um is under Rppd.a (0.5 um)"),
    ("resistors_odd", "rppd_pair", "RIN and RFB: 7 segments a side can't share a centroid"),
    ("resistors_ratio_3_5", "rppd_pair", "RIN and RFB: 3 and 5 segments can't share a centroid"),
])
def test_generator_refuses_segments(tmp_path, case, cell, message):
    result = run_generator(CASES / (case + ".json"), tmp_path, [cell])
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and message in result.stderr
    assert not list(tmp_path.glob("*.gds"))


@pytest.mark.parametrize("case, message", [("resistors_odd", "RIN and RFB: 7 segments a side"),
                                           ("resistors_ratio_3_5", "RIN and RFB: 3 and 5 segments")])
def test_netlist_refuses_odd_count(tmp_path, case, message):
    result = run_netlist(CASES / (case + ".json"), tmp_path, ["rppd_pair"])
    print(result.stderr.strip())
    assert result.returncode == 1 and message in result.stderr
    assert not list(tmp_path.glob("*.spice"))


@pytest.mark.parametrize("case, message", [
    ("resistors_segments_257", "the 'segments' of resistor RB is 257, over the bound of 256 segments"),
    ("resistors_too_long", "the 'l' of resistor RB is 1000.01, over the bound of 1000 um"),
])
def test_resistors_past_the_bounds_are_refused(tmp_path, case, message):
    sizes = CASES / (case + ".json")
    for result in (run_generator(sizes, tmp_path, ["rb"]), run_netlist(sizes, tmp_path, ["rb"])):
        print(result.stderr.strip())
        assert result.returncode == 1
        assert result.stderr.startswith("error: ") and "%s: %s" % (sizes, message) in result.stderr
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.spice"))


def test_resistors_at_the_bounds_are_drawn_and_pass_the_check(tmp_path):
    result = run_generator(CASES / "resistors_longest.json", tmp_path, list(RESISTORS))
    assert result.returncode == 0, result.stdout + result.stderr
    result = run_check(*(tmp_path / (cell + ".gds") for cell in RESISTORS))
    assert result.returncode == 0
    assert "pass 512 resistor segments of RFB, RIN" in result.stdout
    assert "pass 256 resistor segments of RB" in result.stdout


def test_least_segments_are_drawn(tmp_path):
    result = run_generator(CASES / "resistors_least.json", tmp_path, ["rppd_pair"])
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "rppd_pair.gds").is_file()


# Drawn cells

# The cells of resistors.json and the ratio pairs, each sizes file drawn in its own folder
DRAWN = [("resistors", cell) for cell in sorted(RESISTORS)] + [(case, "rppd_pair") for case in RATIOS]


@pytest.fixture(scope="session")
def drawn_cases(tmp_path_factory):
    folders = {}
    for case in ("resistors", *RATIOS):
        cells = sorted({cell for other, cell in DRAWN if other == case})
        sizes = CASES / (case + ".json")
        out = tmp_path_factory.mktemp(case)
        print("drawing %s from %s" % (", ".join(cells), sizes.name))
        for result in (run_generator(sizes, out, cells), run_netlist(sizes, out, cells)):
            assert result.returncode == 0, result.stdout + result.stderr
        folders[case] = out
    return folders


@pytest.fixture(scope="session")
def drawn(drawn_cases):
    return drawn_cases["resistors"]


Segment = namedtuple("Segment", "labels body heads")


def instance_shapes(layout, top, name):
    shapes = db.RecursiveShapeIterator(layout, top, layer(layout, name))
    shapes.min_depth = 1
    return db.Region(shapes)


def segments(layout, top):
    """Segments from left to right, as Segment(labels on the body, PolyRes box, Metal1 heads from the bottom)."""
    labels = [(shape.text.string, db.Point(shape.text.x, shape.text.y))
              for shape in top.each_shape(layer(layout, "Exchange0", "text"))]
    heads = [polygon.bbox() for polygon in instance_shapes(layout, top, "Metal1").each_merged()]
    found = []
    for polygon in instance_shapes(layout, top, "PolyRes").each_merged():
        body = polygon.bbox()
        inside = [text for text, point in labels if body.contains(point)]
        own = sorted((head for head in heads if body.left <= head.center().x <= body.right),
                     key=lambda head: head.bottom)
        found.append(Segment(inside, body, own))
    assert sum(len(segment.labels) for segment in found) == len(labels), "a label lies on no body"
    return sorted(found, key=lambda segment: segment.body.left)


def expected_row(cell, case="resistors"):
    resistors = sizing.load_resistors(CASES / (case + ".json"), RESISTORS[cell])
    names = dict(zip("ab", (resistor.name for resistor in resistors)))
    pattern = [names[letter] for letter in check_resistors(resistors)]
    return resistors, [DUMMY] + pattern + [DUMMY]


def open_cell(drawn, cell):
    layout = read(drawn / (cell + ".gds"))
    return layout, layout.cell(cell)


@pytest.mark.parametrize("case, cell", DRAWN)
def test_row_of_labelled_segments(drawn_cases, case, cell):
    layout, top = open_cell(drawn_cases[case], cell)
    found = segments(layout, top)
    resistors, row = expected_row(cell, case)
    print("%s: %s" % (cell, " ".join("/".join(segment.labels) for segment in found)))

    # Check one label per unit, the pattern in order and a dummy at each end
    assert all(len(segment.labels) == 1 for segment in found)
    assert [segment.labels[0] for segment in found] == row

    # Check the segment size and one pitch along the whole row
    dbu = layout.dbu
    for segment in found:
        assert segment.body.width() * dbu == pytest.approx(resistors[0].w)
        assert segment.body.height() * dbu == pytest.approx(resistors[0].l)
        assert len(segment.heads) == 2
    pitches = {right.body.left - left.body.left for left, right in zip(found, found[1:])}
    print("%s: pitch %s nm" % (cell, sorted(pitches)))
    assert len(pitches) == 1


def head_nets(layout, top):
    """The traced net of each segment's bottom and top head, with the segment's label, from left to right."""
    l2n, layers = trace(layout, top)
    found = []
    for segment in segments(layout, top):
        nets = []
        for head in segment.heads:
            probe = db.DPoint(head.center().x * layout.dbu, head.center().y * layout.dbu)
            net = l2n.probe_net(layers["Metal1"], probe)
            assert net is not None, "head at %s is on no net" % probe
            nets.append(net)
        found.append((segment.labels[0], nets))
    return l2n, layers, found


def name(net):
    return net.name or "$%d" % net.cluster_id


def series_path(found, resistor, first, last):
    """Follow the segments of one resistor head to head from the net first, and return the nets passed.

    The segments must be passed in the order of the row, from the left.
    """
    remaining = [nets for label, nets in found if label == resistor.name]
    assert len(remaining) == resistor.segments
    passed = []
    net = first
    while remaining:
        touching = [nets for nets in remaining if net in [name(other) for other in nets]]
        assert len(touching) == 1, "%s: %d segments of %s meet at %s" % (resistor.name, len(touching),
                                                                       resistor.name, net)
        nets = touching[0]
        assert nets is remaining[0], "%s: %s leads to a segment out of the row's order" % (resistor.name, net)
        remaining.remove(nets)
        entry, leaving = nets if name(nets[0]) == net else nets[::-1]
        passed += [entry, leaving]
        net = name(leaving)
    assert net == last, "%s ends on %s, not %s" % (resistor.name, net, last)
    return passed


@pytest.mark.parametrize("case, cell", DRAWN)
def test_segments_are_joined_in_series(drawn_cases, case, cell):
    layout, top = open_cell(drawn_cases[case], cell)
    l2n, layers, found = head_nets(layout, top)
    resistors, row = expected_row(cell, case)
    print("%s: heads %s" % (cell, " ".join("%s:%s" % (name(bottom), name(top)) for label, (bottom, top) in found)))

    # Check that both heads of every dummy are on the ring
    for label, nets in found:
        if label == DUMMY:
            assert [name(net) for net in nets] == [RING, RING]

    # Check that every inner net joins exactly two heads and that no other net is named
    active = [name(net) for label, nets in found if label != DUMMY for net in nets]
    ports = ["%s%d" % (letter, end) for letter in "ab"[:len(resistors)] for end in (1, 2)]
    for net in set(active):
        assert active.count(net) == (1 if net in ports else 2), net
        assert net in ports or net.startswith("$"), net

    for letter, resistor in zip("ab", resistors):
        passed = series_path(found, resistor, letter + "1", letter + "2")
        print("%s: %s in series over %d nets" % (cell, resistor.name, len({name(net) for net in passed})))


def path_metal(l2n, layers, nets):
    """Metal1 and Metal2 area and the count of Via1 over a set of nets."""
    unique = {net.cluster_id: net for net in nets}.values()
    area = {metal: sum(l2n.shapes_of_net(net, layers[metal], True).area() for net in unique)
            for metal in ("Metal1", "Metal2")}
    vias = sum(l2n.shapes_of_net(net, layers["Via1"], True).count() for net in unique)
    return area["Metal1"], area["Metal2"], vias


def test_pair_wiring_is_alike(drawn):
    layout, top = open_cell(drawn, "rppd_pair")
    l2n, layers, found = head_nets(layout, top)
    resistors, row = expected_row("rppd_pair")
    wiring = {}
    for letter, resistor in zip("ab", resistors):
        wiring[resistor.name] = path_metal(l2n, layers, series_path(found, resistor, letter + "1", letter + "2"))
        metal1, metal2, vias = wiring[resistor.name]
        print("%s: Metal1 %.3f um2, Metal2 %.3f um2, %d Via1" % (resistor.name, metal1 * layout.dbu ** 2,
                                                                metal2 * layout.dbu ** 2, vias))
    assert wiring["RIN"] == wiring["RFB"]
    assert wiring["RIN"][2] == 2 * resistors[0].segments


@pytest.mark.parametrize("case, cell", DRAWN)
def test_netlist_joins_segments_in_series(drawn_cases, case, cell):
    lines = [line.split() for line in (drawn_cases[case] / (cell + ".spice")).read_text().splitlines()
             if line.startswith("X")]
    resistors, row = expected_row(cell, case)
    for letter, resistor in zip("ab", resistors):
        own = [words for words in lines if words[0].startswith("X%s_" % resistor.name)]
        print("%s %s: %s" % (case, cell, " ".join("%s-%s" % (words[1], words[2]) for words in own)))
        assert len(own) == resistor.segments
        assert all(words[3:5] == [RING, "rppd"] for words in own)
        assert [words[1] for words in own[1:]] == [words[2] for words in own[:-1]]
        assert own[0][1] == letter + "1" and own[-1][2] == letter + "2"


# Ratio pairs

@pytest.mark.parametrize("case", RATIOS)
def test_netlist_of_a_ratio_pair_follows_the_drawn_row(drawn_cases, case):
    text = (drawn_cases[case] / "rppd_pair.spice").read_text()
    layout, top = open_cell(drawn_cases[case], "rppd_pair")
    l2n, layers, found = head_nets(layout, top)
    resistors, row = expected_row("rppd_pair", case)
    names = {resistor.name: letter for letter, resistor in zip("ab", resistors)}

    # Check that the netlist names the row that is drawn
    drawn_row = " ".join(names[label].upper() for label, nets in found if label != DUMMY)
    print("%s: drawn %s" % (case, drawn_row))
    assert "in one row (%s)" % drawn_row in text.splitlines()[0]

    # Check that both number each resistor's segments from its first port along the row
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    for letter, resistor in zip("ab", resistors):
        passed = series_path(found, resistor, letter + "1", letter + "2")
        chain = [letter + "1"] + ["%s_%d" % (letter, index) for index in range(1, resistor.segments)] + [letter + "2"]
        own = [words for words in lines if words[0].startswith("X%s_" % resistor.name)]
        assert [words[0] for words in own] == ["X%s_%d" % (resistor.name, index + 1) for index in range(len(own))]
        assert [words[1:3] for words in own] == [chain[index:index + 2] for index in range(resistor.segments)]
        print("%s: %s over %d segments from %s to %s in the row's order" % (case, resistor.name, len(passed) // 2,
                                                                          chain[0], chain[-1]))


@pytest.mark.parametrize("case", RATIOS)
def test_ratio_pair_centroids_coincide(drawn_cases, case):
    layout, top = open_cell(drawn_cases[case], "rppd_pair")
    resistors, row = expected_row("rppd_pair", case)

    # Weigh each segment's body by its area, as the own check does
    centroids = {}
    for resistor in resistors:
        bodies = [segment.body for segment in segments(layout, top) if segment.labels == [resistor.name]]
        area = sum(body.area() for body in bodies)
        centroids[resistor.name] = tuple(sum(getattr(body.center(), axis) * body.area() for body in bodies)
                                         * layout.dbu / area for axis in ("x", "y"))
        print("%s: %s centroid (%.4f, %.4f) um over %d segments" % (case, resistor.name, *centroids[resistor.name],
                                                                    len(bodies)))
    first, second = (centroids[resistor.name] for resistor in resistors)
    assert first == pytest.approx(second, abs=1e-6)

    result = run_check(drawn_cases[case] / "rppd_pair.gds")
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if line.split()[1:2] == ["centroids"]]
    assert len(lines) == 1 and lines[0].split()[2] == "pass" and "0.0 nm apart" in lines[0]
