# Routed cell report checks
import copy
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, SIZED, run_generator
from moopa import extracted, routed
from moopa.cells import ROUTED

CELLS = CASES / "routed"
PARTS = ("diffpair_cross.spice", "mirror_pmos.spice")
FEMTO = 1e-15


def arguments(netlist="input_fold.spice", route="route.json", parts=PARTS, report=None):
    listed = ["--route", str(CELLS / route), "--extracted", str(CELLS / netlist)]
    for part in parts:
        listed += ["--part", str(CELLS / part)]
    return listed + (["--report", str(report)] if report else [])


def figures_of(netlist="input_fold.spice", route="route.json"):
    print("figures of %s with %s" % (netlist, route))
    found = routed.figures(routed.read_route(CELLS / route), routed.read_cell(CELLS / netlist),
                           [routed.read_cell(CELLS / part) for part in PARTS])
    print("\n".join(routed.lines(found)))
    return found


def refused(listed, capsys):
    """Run the tool, which must exit with 1 and write nothing, and return its error."""
    status = routed.main([str(argument) for argument in listed])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 1
    assert "wrote" not in output.out
    return output.err


# Figures of hand-written cells
def test_figures_match_the_hand_sums():
    found = figures_of()
    f1, f2 = found.nets
    pair, = found.pairs

    # Sum by hand: f1 3 + 0.5 + 10 + 4 fF and f2 3 + 0.5 + 9 + 1 + 2 fF, less the straps da and db
    print("hand: f1 17.5 fF less 3.25 and 6 fF, f2 15.5 fF less 2.5 and 7.5 fF")
    assert (f1.net, f2.net) == ("f1", "f2")
    assert f1.total == pytest.approx(17.5 * FEMTO, rel=1e-9)
    assert f2.total == pytest.approx(15.5 * FEMTO, rel=1e-9)
    assert f1.shares == {"diffpair_cross": ("da", pytest.approx(3.25 * FEMTO, rel=1e-9)),
                         "mirror_pmos": ("da", pytest.approx(6 * FEMTO, rel=1e-9))}
    assert f2.shares == {"diffpair_cross": ("db", pytest.approx(2.5 * FEMTO, rel=1e-9)),
                         "mirror_pmos": ("db", pytest.approx(7.5 * FEMTO, rel=1e-9))}
    assert f1.route == pytest.approx(8.25 * FEMTO, rel=1e-9)
    assert f2.route == pytest.approx(5.5 * FEMTO, rel=1e-9)
    assert f1.router == pytest.approx(6.6 * FEMTO, rel=1e-9)
    assert f2.router == pytest.approx(6.5 * FEMTO, rel=1e-9)
    assert f1.ratio == pytest.approx(6.6 / 8.25, rel=1e-9)
    assert f2.ratio == pytest.approx(6.5 / 5.5, rel=1e-9)

    # Check the pair: the coupling of 3 + 0.5 fF, of which the straps hold 1 and 2 fF
    assert pair.coupling == pytest.approx(3.5 * FEMTO, rel=1e-9)
    assert pair.shares == {"diffpair_cross": pytest.approx(1 * FEMTO, rel=1e-9),
                           "mirror_pmos": pytest.approx(2 * FEMTO, rel=1e-9)}
    assert pair.route_coupling == pytest.approx(0.5 * FEMTO, rel=1e-9)
    for difference, first, second in ((pair.extracted, 17.5, 15.5), (pair.route, 8.25, 5.5),
                                      (pair.router, 6.6, 6.5)):
        assert difference.value == pytest.approx((first - second) * FEMTO, rel=1e-9)
        assert difference.percent == pytest.approx(100 * (first - second) / ((first + second) / 2), rel=1e-9)
        assert difference.larger == "f1"


@pytest.mark.parametrize("netlist, larger, first", [("input_fold.spice", "f1", 17.5),
                                                    ("input_fold_f2_larger.spice", "f2", 14.5),
                                                    ("input_fold_equal.spice", "neither", 15.5)])
def test_imbalance_names_the_larger(netlist, larger, first):
    pair, = figures_of(netlist).pairs
    difference = pair.extracted
    print("f1 %.3f fF, f2 15.5 fF: %s, larger %s" % (first, difference.shown, difference.larger))
    assert difference.value == pytest.approx((first - 15.5) * FEMTO, rel=1e-9, abs=1e-30)
    assert difference.larger == larger
    assert difference.shown == {"f1": "+2.000 fF", "f2": "-1.000 fF", "neither": "0.000 fF"}[larger]


@pytest.mark.parametrize("first, second, larger", [
    (10e-15, 10e-15, "neither"),
    (10e-15, 10e-15 + 4e-21, "neither"),
    (10e-15 + 4e-21, 10e-15, "neither"),
    (10e-15, 10e-15 + 6e-21, "f2"),
    (10e-15 + 6e-21, 10e-15, "f1"),
    (12e-15, 10e-15, "f1"),
    (10e-15, 12e-15, "f2"),
])
def test_every_difference_names_the_larger_in_both_orders(first, second, larger):
    one = routed.Net("f1", first + 30e-15, {"mirror_pmos": ("da", 30e-15)}, first)
    other = routed.Net("f2", second + 30e-15, {"mirror_pmos": ("db", 30e-15)}, second)
    pair = routed.Pair(one, other, 1e-15, {"mirror_pmos": 0.5e-15})
    for label, difference in (("route", pair.route), ("router", pair.router)):
        print("%s: %r - %r F is %s (%s), larger %s"
              % (label, first, second, difference.shown, difference.shown_percent, difference.larger))
        assert difference.larger == larger


# Limit of the matched nets
def matched_pair(first, second, names=("f1", "f2")):
    """A matched pair whose route shares are first and second fF, beside 30 fF in a test cell."""
    one = routed.Net(names[0], (first + 30) * FEMTO, {"mirror_pmos": ("da", 30 * FEMTO)}, first * FEMTO)
    other = routed.Net(names[1], (second + 30) * FEMTO, {"mirror_pmos": ("db", 30 * FEMTO)}, second * FEMTO)
    return routed.Pair(one, other, 1 * FEMTO, {"mirror_pmos": 0.5 * FEMTO})


@pytest.mark.parametrize("first, second, printed", [
    (10.05, 9.95, "+1.0000 %"),
    (9.95, 10.05, "-1.0000 %"),
    (10.049995, 9.950005, "+0.9999 %"),
    (9.950005, 10.049995, "-0.9999 %"),
])
def test_matched_pair_at_or_inside_the_limit_passes(first, second, printed):
    pair = matched_pair(first, second)
    print("route %.6f and %.6f fF: %s (%r)" % (first, second, pair.route.shown_percent, pair.route.percent))
    assert pair.route.shown_percent == printed
    assert not routed.past_limit(pair)
    routed.check_matched([pair])


@pytest.mark.parametrize("first, second, message", [
    (10.050002, 9.949998, "are 10.050 fF and 9.950 fF, so f1 is larger by 0.100 fF (1.000040 % of their mean)"),
    (9.949998, 10.050002, "are 9.950 fF and 10.050 fF, so f2 is larger by 0.100 fF (1.000040 % of their mean)"),
    (10.050005, 9.949995, "are 10.050 fF and 9.950 fF, so f1 is larger by 0.100 fF (1.000100 % of their mean)"),
    (9.949995, 10.050005, "are 9.950 fF and 10.050 fF, so f2 is larger by 0.100 fF (1.000100 % of their mean)"),
    (15.192, 15.429, "are 15.192 fF and 15.429 fF, so f2 is larger by 0.237 fF (1.547957 % of their mean)"),
    (8.25, 5.5, "are 8.250 fF and 5.500 fF, so f1 is larger by 2.750 fF (40.000000 % of their mean)"),
])
def test_matched_pair_past_the_limit_fails_naming_both_and_the_larger(first, second, message):
    pair = matched_pair(first, second)
    print("route %.6f and %.6f fF: %s" % (first, second, pair.route.shown_percent))
    assert routed.past_limit(pair)
    with pytest.raises(routed.RoutedError) as raised:
        routed.check_matched([pair])
    print(raised.value)
    assert str(raised.value) == ("the route's shares of the matched nets f1 and f2 by extraction %s, more than the "
                                 "limit of 1 %%" % message)


def test_only_the_pair_past_the_limit_is_named():
    pairs = [matched_pair(10.05, 9.95), matched_pair(9.9, 10.1, ("f3", "f4"))]
    with pytest.raises(routed.RoutedError) as raised:
        routed.check_matched(pairs)
    print(raised.value)
    assert str(raised.value) == ("the route's shares of the matched nets f3 and f4 by extraction are 9.900 fF and "
                                 "10.100 fF, so f4 is larger by 0.200 fF (2.000000 % of their mean), more than the limit "
                                 "of 1 %")


def test_pair_past_the_limit_stops_the_report(tmp_path, capsys):
    report = tmp_path / "input_fold.md"
    print("route shares of 8.25 and 5.5 fF must fail, with no report")
    error = refused(arguments(report=report), capsys)
    assert error == ("error: the route's shares of the matched nets f1 and f2 by extraction are 8.250 fF and 5.500 fF, "
                     "so f1 is larger by 2.750 fF (40.000000 % of their mean), more than the limit of 1 %\n")
    assert not report.exists()


def test_pair_past_the_limit_leaves_an_earlier_report_as_it_is(tmp_path, capsys):
    report = tmp_path / "input_fold.md"
    assert routed.main(arguments("input_fold_balanced.spice", report=report)) == 0
    text = report.read_text()
    capsys.readouterr()
    print("a run past the limit must leave the report of the balanced run")
    refused(arguments(report=report), capsys)
    assert report.read_text() == text


# Route file
@pytest.mark.parametrize("case, message", [
    ("route_nan.json", "%s: the 'c_ff' of net f1 is NaN, which must be a finite number"),
    ("route_infinite.json", "%s: the 'c_ff' of net f2 is 1e999, which must be a finite number"),
    ("route_negative.json", "route file %s: the 'r_ohm' of net f2 is -42.5, not a number of zero or more"),
    ("route_text.json", "route file %s: the 'c_ff' of net f2 is '6.5', not a number of zero or more"),
    ("route_no_c_ff.json", "route file %s: net f2 has no c_ff"),
    ("route_no_tracks_used.json", "route file %s has no tracks_used"),
    ("route_zero_c_ff.json", "route file %s: net f2 has a c_ff of 0, under 0.001 fF, so the router drew no wire "
                             "for it"),
    ("route_matched_unknown.json", "route file %s: matched net f3 has no figures under 'nets'"),
    ("route_other_cell.json", "route file %s: the project routes no cell nofold (input_fold)"),
    ("route_missing.json", "route file %s is missing"),
])
def test_unreadable_route_fails(case, message, capsys):
    path = CELLS / case
    print("%s must fail" % case)
    error = refused(arguments(route=case), capsys)
    assert error == "error: %s\n" % (message % path)


@pytest.mark.parametrize("case, message", [
    ("route_matched_itself.json", "route file %s: matched f1 and f1 is one net twice, not a pair"),
    ("route_matched_twice.json", "route file %s: net f2 is matched twice"),
    ("route_density_fraction.json", "route file %s: the 'density' of the route file is 1.5, not a whole number of "
                                    "zero or more"),
    ("route_doglegs_fraction.json", "route file %s: the 'doglegs' of the route file is 0.5, not a whole number of "
                                    "zero or more"),
    ("route_vias_fraction.json", "route file %s: the 'vias' of net f2 is 3.5, not a whole number of zero or more"),
    ("route_tiny_c_ff.json", "route file %s: net f2 has a c_ff of 1e-300, under 0.001 fF, so the router drew no "
                             "wire for it"),
    ("route_c_ff_under_bound.json", "route file %s: net f2 has a c_ff of 0.00099, under 0.001 fF, so the router "
                                    "drew no wire for it"),
    ("route_unknown_key.json", "route file %s has the key 'tracks_free', which is not one of cell, channel, "
                               "generator, density, tracks_used, tracks, doglegs, pitch_um, matched, nets, report"),
    ("route_unknown_net_key.json", "route file %s: net f1 has the key 'metal4_um', which is not one of metal2_um, "
                                   "metal3_um, vias, r_ohm, c_ff"),
])
def test_route_with_a_bad_pair_count_or_key_fails(case, message, capsys):
    path = CASES / case
    print("%s must fail" % case)
    error = refused(arguments(route=path), capsys)
    assert error == "error: %s\n" % (message % path)


def test_route_at_the_least_c_passes():
    route = routed.read_route(CASES / "route_c_ff_at_bound.json")
    print("c_ff of f2 at the bound: %r" % route.nets["f2"]["c_ff"])
    assert route.nets["f2"]["c_ff"] == routed.LEAST_C_FF


def test_route_file_of_the_generator_passes(tmp_path):
    result = run_generator(SIZED, tmp_path, ["input_fold"])
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    route = routed.read_route(tmp_path / "input_fold.route.json")
    print(routed.route_line(route))
    assert route.matched == [("f1", "f2")]
    assert route.counts["doglegs"] == 0 and route.nets["f1"]["vias"] == 3


def test_garbled_route_fails(capsys):
    path = CELLS / "route_garbled.json"
    print("a route file cut off halfway must fail")
    error = refused(arguments(route="route_garbled.json"), capsys)
    assert error.startswith("error: route file %s is not valid JSON: " % path)


# Netlists
@pytest.mark.parametrize("netlist, parts, message", [
    ("diffpair_cross.spice", PARTS,
     "%(cells)s/diffpair_cross.spice holds subcircuit diffpair_cross, but the route file %(cells)s/route.json is of "
     "input_fold"),
    ("input_fold_no_f2.spice", PARTS,
     "%(cells)s/input_fold_no_f2.spice: subcircuit input_fold has no port f2 (ports inp inn tail vbp f1 vdd vss)"),
    ("input_fold_bare_f2.spice", PARTS,
     "%(cells)s/input_fold_bare_f2.spice: net f2 of input_fold has no wiring capacitance to another net"),
    ("input_fold_under_parts.spice", PARTS,
     "the route's share of f2 is -2.500 fF, so the test cells hold more of it than input_fold does and the ratio "
     "can't be taken"),
    ("input_fold_cmim.spice", PARTS,
     "%(cells)s/input_fold_cmim.spice line 3: X0 is a cap_cmim, and the report reads only sg13_lv_nmos and "
     "sg13_lv_pmos"),
    ("input_fold_ng_fraction.spice", PARTS, "%(cells)s/input_fold_ng_fraction.spice line 3: X0 has ng=1.5, which must "
                                            "be whole"),
    ("input_fold_mult.spice", PARTS, "%(cells)s/input_fold_mult.spice line 3: X0 sets mult, which the report does not "
                                     "read on sg13_lv_nmos"),
    ("input_fold_no_l.spice", PARTS, "%(cells)s/input_fold_no_l.spice line 3: X0 has no l"),
    ("input_fold.spice", (*PARTS, "mirror_nmos.spice"),
     "%(cells)s/mirror_nmos.spice holds subcircuit mirror_nmos, which is not a test cell of input_fold "
     "(diffpair_cross, mirror_pmos)"),
    ("input_fold.spice", ("diffpair_cross.spice", "mirror_pmos_no_db.spice"),
     "%(cells)s/mirror_pmos_no_db.spice: subcircuit mirror_pmos has no port db (ports g s da vdd)"),
    ("input_fold.spice", (*PARTS, "mirror_pmos.spice"),
     "the test cell mirror_pmos is given twice (%(cells)s/mirror_pmos.spice and %(cells)s/mirror_pmos.spice)"),
    ("input_fold.spice", ("mirror_pmos.spice",), "no --part gives the test cell diffpair_cross of input_fold"),
])
def test_unusable_netlist_fails(netlist, parts, message, capsys):
    print("%s with %s must fail" % (netlist, ", ".join(parts)))
    error = refused(arguments(netlist, parts=parts), capsys)
    assert error == "error: %s\n" % (message % {"cells": CELLS})


@pytest.mark.parametrize("straps, message", [
    ({"da": "f1", "db": "f1"}, "the test cell mirror_pmos of input_fold maps two straps to one net (da to f1, db to f1)"),
    ({"da": "f1", "db": "f3"}, "the test cell mirror_pmos of input_fold maps its straps to f1, f3, but the route file "
                               "%s routes f1, f2"),
    ({"da": "f1"}, "the test cell mirror_pmos of input_fold maps its straps to f1, but the route file %s routes f1, f2"),
])
def test_mapping_that_misses_a_routed_net_fails(straps, message, monkeypatch, capsys):
    cells = copy.deepcopy(ROUTED)
    cells["input_fold"]["parts"]["mirror_pmos"] = straps
    monkeypatch.setattr(routed, "ROUTED", cells)
    print("the mapping %r of mirror_pmos must fail" % straps)
    error = refused(arguments(), capsys)
    assert error == "error: %s\n" % (message.replace("%s", str(CELLS / "route.json")))


def test_mapping_follows_the_drawing():
    from moopa.layout import input_fold
    parts = ROUTED["input_fold"]["parts"]
    print("mapping %r" % parts)
    for part, nets in (("diffpair_cross", input_fold.PAIR_NETS), ("mirror_pmos", input_fold.SOURCE_NETS)):
        assert parts[part] == {strap: net for strap, net in nets.items() if net in input_fold.MATCHED}, part


# Report
def test_report_on_an_input_is_refused(tmp_path, capsys):
    route = tmp_path / "route.json"
    shutil.copyfile(CELLS / "route.json", route)
    text = route.read_text()
    print("--report on the route file must be refused")
    listed = arguments(report=route)
    listed[1] = str(route)
    error = refused(listed, capsys)
    assert error == "error: the report %s is the input %s, so nothing is written\n" % (route, route)
    assert route.read_text() == text


def test_report_on_a_file_of_another_tool_is_refused(tmp_path, capsys):
    report = tmp_path / "input_fold.md"
    report.write_text(extracted.HEADER + "\n")
    print("--report on a report of the passives must be refused")
    error = refused(arguments(report=report), capsys)
    assert error == ('error: the report %s exists and does not begin with "%s", so it was not written by this tool '
                     'and is left as it is\n' % (report, routed.HEADER))
    assert report.read_text() == extracted.HEADER + "\n"


def test_report_records_its_run_and_is_written_again(tmp_path, capsys):
    report = tmp_path / "input_fold.md"
    listed = arguments("input_fold_balanced.spice", report=report)
    for attempt in ("first", "second"):
        print("%s run" % attempt)
        status = routed.main(listed)
        output = capsys.readouterr()
        print(output.out + output.err)
        assert status == 0
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    text = report.read_text()
    first, _, second = text.splitlines()[:3]
    assert first.startswith("Generated by `python -m moopa.routed %s`" % " ".join(listed))
    assert second.startswith("Commit `%s`, " % commit)
    assert "| `f1` | 17.500 | 3.250 (`da`) | 6.000 (`da`) | 8.250 | 6.600 | 0.800 |" in text
    assert "| `f2` | 18.200 | 2.500 (`db`) | 7.500 (`db`) | 8.200 | 6.500 | 0.793 |" in text
    assert "| Extracted total | 17.500 | 18.200 | -0.700 fF (-3.9216 %) | f2 |" in text
    assert "| Route by extraction | 8.250 | 8.200 | +0.050 fF (+0.6079 %) | f1 |" in text
    assert "differ by +0.6079 % of their mean, within the limit of 1 % that every matched pair is held to" in text
    assert "so the route's share is 0.500 fF" in text


def test_command_prints_every_figure_before_it_refuses_the_pair(tmp_path):
    report = tmp_path / "input_fold.md"
    command = [sys.executable, "-m", "moopa.routed", *arguments(report=report)]
    print(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    printed = result.stdout.splitlines()
    for line in ["f1 extracted_ff = 17.500", "f1 diffpair_cross.da_ff = 3.250", "f1 mirror_pmos.da_ff = 6.000",
                 "f1 route_ff = 8.250", "f1 router_ff = 6.600", "f1 router_over_route = 0.800",
                 "f2 extracted_ff = 15.500", "f2 diffpair_cross.db_ff = 2.500", "f2 mirror_pmos.db_ff = 7.500",
                 "f2 route_ff = 5.500", "f2 router_ff = 6.500", "f2 router_over_route = 1.182",
                 "f1-f2 extracted_difference = +2.000 fF (+12.1212 % of their mean), larger: f1",
                 "f1-f2 route_difference = +2.750 fF (+40.0000 % of their mean), larger: f1",
                 "f1-f2 router_difference = +0.100 fF (+1.5267 % of their mean), larger: f1",
                 "f1-f2 route_limit_percent = 1", "f1-f2 coupling_ff = 3.500", "f1-f2 route_coupling_ff = 0.500"]:
        assert line in printed, line
    assert "wrote" not in result.stdout and not report.exists()
    assert result.stderr == ("error: the route's shares of the matched nets f1 and f2 by extraction are 8.250 fF and "
                             "5.500 fF, so f1 is larger by 2.750 fF (40.000000 % of their mean), more than the limit of "
                             "1 %\n")


def test_command_passes_a_pair_within_the_limit(tmp_path):
    report = tmp_path / "input_fold.md"
    command = [sys.executable, "-m", "moopa.routed", *arguments("input_fold_balanced.spice", report=report)]
    print(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and result.stderr == ""
    printed = result.stdout.splitlines()
    for line in ["f1-f2 route_difference = +0.050 fF (+0.6079 % of their mean), larger: f1",
                 "the route's shares of every matched pair are within 1 % of their mean", "wrote %s" % report]:
        assert line in printed, line
