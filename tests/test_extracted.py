# Extracted passives checks
import math
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, printed, run_ngspice
from moopa import extracted
from moopa.kitmodels import KitModels

FIXTURES = ROOT / "tests" / "fixtures"
FREQUENCY = 1e6
CURRENT = 10e-6

# A factor of 2 is 100 % off, and a swapped plate moves the driven port's capacitance to vss and to the
# substrate by 30 % or more, so 1 % catches both. The wiring share is held to its own simulated value, so
# a wire left out is caught as well.
AGREEMENT = 0.01


@pytest.fixture(scope="module")
def models():
    return KitModels()


def figures_of(path, models):
    print("reading %s" % path)
    found = extracted.figures(extracted.read(path), models)
    for line in extracted.lines(found):
        print(line)
    return found


# Failures
def test_missing_netlist_fails(tmp_path, capsys):
    path = tmp_path / "cmim_array.spice"
    print("a netlist that is not there must fail")
    status = extracted.main([str(path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert error == "error: extracted netlist %s is missing\n" % path


@pytest.mark.parametrize("case, message", [
    ("extracted_garbled.spice", " line 5: Cw1 a b is not a name, two nodes and a value"),
    ("extracted_no_ports.spice", " line 2: subcircuit cell has no ports"),
    ("extracted_plate_not_port.spice", " line 3: cap_cmim X0 has its bottom plate on inner, which is not a port of "
                                       "cell (top vss)"),
    ("extracted_one_end_port.spice", " line 3: the rppd segments X0, X1 reach the port a1 of cell, but a resistor "
                                     "must join exactly two"),
    ("extracted_no_wiring.spice", ": subcircuit rb has no wiring capacitance (Cw) or wire (Rw), so it is not an "
                                  "extracted netlist"),
    ("extracted_rb_no_vss.spice", " line 2: subcircuit rb has the ports a1 a2, but a resistor cell of RB has "
                                  "a1 a2 vss (missing vss)"),
    ("extracted_rb_extra_port.spice", " line 2: subcircuit rb has the ports a1 a2 vss sub, but a resistor cell of "
                                      "RB has a1 a2 vss (extra sub)"),
    ("extracted_cmim_ring.spice", " line 2: subcircuit cmim_array has the ports top_a top_b bottom ring, but a "
                                  "capacitor array of CM1 and CM2 has top_a top_b bottom vss (missing vss, extra ring)"),
    ("extracted_cmim_swapped.spice", " line 2: subcircuit cmim_array has the ports top_b top_a bottom vss, but a "
                                     "capacitor array of CM1 and CM2 has top_a top_b bottom vss (in another order)"),
    ("extracted_mos.spice", " line 4: X1 is a sg13_lv_nmos, and the report reads only cap_cmim and rppd"),
    ("extracted_subnormal_wire.spice", ": resistor R(a1, a2) of pair has a total of nan ohm and an rppd share of "
                                       "15600.37 ohm, which are not both finite"),
])
def test_unreadable_netlist_fails(case, message, capsys):
    path = CASES / case
    print("%s must fail with: %s" % (case, message))
    status = extracted.main([str(path)])
    output = capsys.readouterr()
    print(output.err)
    assert status == 1
    assert output.err == "error: %s%s\n" % (path, message)
    assert "wrote" not in output.out


# Ports of the test cells
@pytest.mark.parametrize("case, kind", [("extracted_rb.spice", "a resistor cell of RB"),
                                        ("extracted_cmim_array.spice", "a capacitor array of CM1 and CM2")])
def test_test_cell_with_its_ports_passes(case, kind, models):
    found = figures_of(CASES / case, models)
    assert found.cell.kind == kind
    assert "ports as %s has them" % kind in extracted.lines(found)


@pytest.mark.parametrize("fixture", ["proto_cap_rc.spice", "proto_res_rc.spice"])
def test_scratch_cell_says_its_ports_are_not_checked(fixture, models):
    found = figures_of(FIXTURES / fixture, models)
    assert found.cell.kind is None
    assert "ports not checked, because the project draws no cell %s" % found.cell.name in extracted.lines(found)


# Figures of hand-written cells
@pytest.mark.parametrize("case, larger", [("extracted_a_larger.spice", "a"), ("extracted_b_larger.spice", "b")])
def test_difference_names_the_larger(case, larger, models):
    found = figures_of(CASES / case, models)
    unit = models.cmim(8, 8, "typ")
    segment = models.rppd(0.5, 10, "typ", 27, postsim=True)

    # Sum the larger side by hand: three units with 1.5 fF of wiring, three segments with 30 ohm of wires
    big_capacitor, small_capacitor = 3 * unit + 1.5e-15, 2 * unit + 0.25e-15
    big_resistor, small_resistor = 3 * segment + 30, 2 * segment + 5
    print("larger side %s: %.3f and %.3f fF, %.2f and %.2f ohm"
          % (larger, big_capacitor * 1e15, small_capacitor * 1e15, big_resistor, small_resistor))

    capacitor, = found.capacitor_differences
    resistor, = found.resistor_differences
    assert (capacitor.first, capacitor.second) == ("C(top_a, bottom)", "C(top_b, bottom)")
    assert (resistor.first, resistor.second) == ("R(a1, a2)", "R(b1, b2)")
    sign = 1 if larger == "a" else -1
    assert capacitor.value == pytest.approx(sign * (big_capacitor - small_capacitor), rel=1e-9)
    assert capacitor.percent == pytest.approx(
        sign * 100 * (big_capacitor - small_capacitor) / ((big_capacitor + small_capacitor) / 2), rel=1e-9)
    assert resistor.value == pytest.approx(sign * (big_resistor - small_resistor), rel=1e-9)
    assert resistor.percent == pytest.approx(
        sign * 100 * (big_resistor - small_resistor) / ((big_resistor + small_resistor) / 2), rel=1e-9)
    assert capacitor.larger == "C(top_%s, bottom)" % larger
    assert resistor.larger == "R(%s1, %s2)" % (larger, larger)


def test_pieces_count_as_their_net(models):
    found = figures_of(CASES / "extracted_a_larger.spice", models)

    # Check the sums over pieces, and that wiring within one net is dropped
    assert dict(found.wiring["top_a"]) == pytest.approx({"vss": 3e-15, "bottom": 1.5e-15, "top_b": 0.1e-15})
    assert dict(found.wiring["top_b"]) == pytest.approx({"untied_substrate": 0.7e-15, "bottom": 0.25e-15,
                                                         "top_a": 0.1e-15})
    assert [len(item.units) for item in found.capacitors] == [3, 2]
    assert [len(item.segments) for item in found.resistors] == [3, 2]

    # Check that the pieces of an extraction with resistance give the same capacitance as one without
    for cell in ("proto_cap", "proto_res"):
        pieces = figures_of(FIXTURES / ("%s_rc.spice" % cell), models)
        whole = figures_of(FIXTURES / ("%s_c.spice" % cell), models)
        for port, row in whole.wiring.items():
            assert dict(pieces.wiring[port]) == pytest.approx(dict(row), rel=1e-9), port


# Nodal solution
def test_nodal_solution_of_a_ladder():
    branches = [("a", "n1", 100.0), ("n1", "b", 200.0), ("n1", "n2", 300.0), ("n2", "b", 400.0),
                ("x", "y", 50.0)]
    expected = 100 + 1 / (1 / 200 + 1 / (300 + 400))
    solved = extracted.resistance(branches, "a", "b")
    print("ladder a to b: nodal %.6f ohm, hand %.6f ohm" % (solved, expected))
    assert solved == pytest.approx(expected, rel=1e-12)
    with pytest.raises(extracted.ExtractedError, match="no path from a to x"):
        extracted.resistance(branches, "a", "x")


def test_tiny_wire_keeps_its_total(tmp_path, models):
    segment = models.rppd(0.5, 10, "typ", 27, postsim=True)
    found = figures_of(CASES / "extracted_tiny_wire.spice", models)
    side_a = found.resistors[0]
    print("R(a1, a2) with a 1e-11 ohm wire: %.6f ohm, by hand %.6f ohm" % (side_a.total, 3 * segment + 20))
    assert side_a.devices == pytest.approx(3 * segment, rel=1e-12)
    assert side_a.total == pytest.approx(3 * segment + 20 + 1e-11, rel=1e-12)

    # Short the first port's wire of the extracted fixture, which must take exactly that wire off the total
    text = (FIXTURES / "proto_res_rc.spice").read_text()
    wire = "Rw1 a a__label0xt0 15.0005"
    assert wire in text
    path = tmp_path / "proto_res.spice"
    path.write_text(text.replace(wire, "Rw1 a a__label0xt0 1e-11"))
    whole, = figures_of(FIXTURES / "proto_res_rc.spice", models).resistors
    shorted, = figures_of(path, models).resistors
    print("proto_res: %.6f ohm as extracted, %.6f ohm with its 15.0005 ohm wire at a shorted"
          % (whole.total, shorted.total))
    assert shorted.total == pytest.approx(whole.total - 15.0005, rel=1e-9)


def resistor(devices, total):
    return extracted.Resistor("a1", "a2", (), devices, total)


@pytest.mark.parametrize("devices, total", [(1000.0, 1000.0), (1000.0, math.nextafter(1000.0, math.inf)),
                                            (5e-324, 5e-324)])
def test_resistor_check_passes(devices, total):
    print("rppd share %r ohm and total %r ohm must pass" % (devices, total))
    extracted.check_resistor(extracted.read(CASES / "extracted_rb.spice"), resistor(devices, total))


@pytest.mark.parametrize("devices, total, fault", [
    (1000.0, math.nextafter(1000.0, 0), "has a total of 1000.00 ohm, 1.14e-13 ohm under its rppd share of 1000.00 ohm"),
    (38817.69, -1185.0, "has a total of -1185.00 ohm, 4e+04 ohm under its rppd share of 38817.69 ohm"),
    (0.0, 0.0, "has an rppd share of 0 ohm, which is not positive"),
    (-5e-324, 1000.0, "has an rppd share of -4.94066e-324 ohm, which is not positive"),
    (1000.0, math.nan, "has a total of nan ohm and an rppd share of 1000.00 ohm, which are not both finite"),
    (1000.0, math.inf, "has a total of inf ohm and an rppd share of 1000.00 ohm, which are not both finite"),
    (math.nan, 1000.0, "has a total of 1000.00 ohm and an rppd share of nan ohm, which are not both finite"),
])
def test_resistor_check_fails(devices, total, fault):
    cell = extracted.read(CASES / "extracted_rb.spice")
    message = "%s: resistor R(a1, a2) of rb %s" % (cell.path, fault)
    print("rppd share %r ohm and total %r ohm must fail with: %s" % (devices, total, message))
    with pytest.raises(extracted.ExtractedError) as error:
        extracted.check_resistor(cell, resistor(devices, total))
    assert str(error.value) == message


# Differences
@pytest.mark.parametrize("first, second, shown, percent, larger", [
    (20081.78, 20081.78, "0.000 ohm", "0.0000 %", "neither"),
    (20081.78, 20081.7804, "0.000 ohm", "0.0000 %", "neither"),
    (20081.7804, 20081.78, "0.000 ohm", "0.0000 %", "neither"),
    (20081.78, 20081.7806, "-0.001 ohm", "0.0000 %", "R(b1, b2)"),
    (20081.7806, 20081.78, "+0.001 ohm", "0.0000 %", "R(a1, a2)"),
])
def test_difference_under_the_printed_resolution_names_neither(first, second, shown, percent, larger):
    difference = extracted.Difference("R(a1, a2)", "R(b1, b2)", first, second, 1, "ohm")
    print("%r - %r ohm: %s, %s, larger %s" % (first, second, difference.shown, difference.shown_percent,
                                              difference.larger))
    assert (difference.shown, difference.shown_percent, difference.larger) == (shown, percent, larger)


@pytest.mark.parametrize("first, second, percent, larger", [(1e-15, 1.0004e-15, "-0.0400 %", "C(top_b, bottom)"),
                                                            (1.0004e-15, 1e-15, "+0.0400 %", "C(top_a, bottom)")])
def test_difference_shown_in_percent_only_names_the_larger(first, second, percent, larger):
    difference = extracted.Difference("C(top_a, bottom)", "C(top_b, bottom)", first, second, 1e15, "fF")
    print("%r - %r F: %s, %s, larger %s" % (first, second, difference.shown, difference.shown_percent,
                                            difference.larger))
    assert (difference.shown, difference.shown_percent, difference.larger) == ("0.000 fF", percent, larger)


def test_report_of_equal_sides_names_neither(tmp_path, capsys):
    report = tmp_path / "passives.md"
    status = extracted.main([str(CASES / "extracted_rounds_to_zero.spice"), "--report", str(report)])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 0
    text = report.read_text()
    assert "C(top_a, bottom) - C(top_b, bottom) is 0.000 fF (0.0000 %), so neither is larger." in text
    assert "R(a1, a2) - R(b1, b2) is 0.000 ohm (0.0000 %), so neither is larger." in text


# Report
def test_report_records_its_run(tmp_path, capsys):
    report = tmp_path / "passives.md"
    arguments = [str(CASES / "extracted_a_larger.spice"), "--report", str(report)]
    status = extracted.main(arguments)
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 0

    # Check the first lines against git
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    first, _, second = report.read_text().splitlines()[:3]
    print(first)
    print(second)
    assert first.startswith("Generated by `python -m moopa.extracted %s`" % " ".join(arguments))
    assert second.startswith("Commit `%s`, " % commit)
    assert "C(top_a, bottom) - C(top_b, bottom) is +98.530 fF" in report.read_text()


# Second simulation
def test_capacitance_matches_ngspice(tmp_path, models):
    path = FIXTURES / "proto_cap_rc.spice"
    found = figures_of(path, models)
    capacitor, = found.capacitors
    row = dict(found.wiring["a"])
    folder = tmp_path / "ac"
    folder.mkdir()
    shutil.copyfile(path, folder / "cell.spice")

    # Drive the top plate and hold every other port at AC ground, so each port's source carries its share
    deck = "\n".join([
        "* proto_cap driven on its top plate a",
        ".lib cornerCAP.lib cap_typ",
        ".include cell.spice",
        "VA a 0 dc 0 ac 1",
        "VB b 0 dc 0 ac 0",
        "VS vss 0 dc 0 ac 0",
        "X1 a b vss proto_cap",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "ac lin 1 %g %g" % (FREQUENCY, FREQUENCY),
        "print imag(i(VA)) imag(i(VB)) imag(i(VS))",
        ".endc",
        ".end",
        "",
    ])
    output = run_ngspice(folder, deck)
    omega = 2 * math.pi * FREQUENCY
    driven, bottom, ring = (printed(output, "imag(i(%s))" % name) / omega for name in ("va", "vb", "vs"))

    # The rest of the driven current goes to ground through the substrate tie
    simulated = {"C(a, b)": bottom, "a to vss": ring, "a to untied_substrate": -driven - bottom - ring}
    tool = {"C(a, b)": capacitor.total, "a to vss": row["vss"], "a to untied_substrate": row["untied_substrate"]}
    for name, value in simulated.items():
        print("%s: tool %.4f fF, ngspice %.4f fF, must agree within %g %%"
              % (name, tool[name] * 1e15, value * 1e15, AGREEMENT * 100))
    for name, value in simulated.items():
        assert tool[name] == pytest.approx(value, rel=AGREEMENT), name


def test_resistance_matches_ngspice(tmp_path, models):
    path = FIXTURES / "proto_res_rc.spice"
    found = figures_of(path, models)
    resistor, = found.resistors
    folder = tmp_path / "dc"
    folder.mkdir()

    # Copy the cell once as extracted and once with every wire shorted, for the share of the segments alone
    text = path.read_text()
    shorted = [" ".join(line.split()[:3] + ["1e-6"]) if line.startswith("Rw") else line
               for line in text.replace("proto_res", "proto_res_shorted").splitlines()]
    (folder / "cell.spice").write_text(text + "\n".join(shorted) + "\n")

    # Force the current into the first port, with the second and the body on ground
    deck = "\n".join([
        "* proto_res fed by 10 uA from a to b, as extracted and with its wires shorted",
        ".lib cornerRES.lib res_typ",
        ".include cell.spice",
        "I1 0 a %g" % CURRENT,
        "I2 0 a_shorted %g" % CURRENT,
        "X1 a 0 0 proto_res",
        "X2 a_shorted 0 0 proto_res_shorted",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        "print v(a) v(a_shorted)",
        ".endc",
        ".end",
        "",
    ])
    output = run_ngspice(folder, deck)
    total, segments = (printed(output, name) / CURRENT for name in ("v(a)", "v(a_shorted)"))

    simulated = {"total": total, "rppd share": segments, "wiring share": total - segments}
    tool = {"total": resistor.total, "rppd share": resistor.devices, "wiring share": resistor.wiring}
    for name, value in simulated.items():
        print("%s: tool %.3f ohm, ngspice %.3f ohm, must agree within %g %%"
              % (name, tool[name], value, AGREEMENT * 100))
    for name, value in simulated.items():
        assert tool[name] == pytest.approx(value, rel=AGREEMENT), name


def refused(arguments, capsys):
    """Run the tool, which must exit with 1 before it reads a netlist, and return its error."""
    status = extracted.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 1
    assert "reading" not in output.out and "wrote" not in output.out
    return output.err


@pytest.mark.parametrize("spelling", ["same", "dot", "symlink", "hard link"])
def test_report_on_a_netlist_is_refused(spelling, tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "rb.spice"
    shutil.copyfile(CASES / "extracted_rb.spice", netlist)
    text = netlist.read_text()
    monkeypatch.chdir(tmp_path)
    report = {"same": "rb.spice", "dot": "./rb.spice", "symlink": "link.spice", "hard link": "hard.spice"}[spelling]
    if spelling == "symlink":
        (tmp_path / report).symlink_to(netlist)
    elif spelling == "hard link":
        (tmp_path / report).hardlink_to(netlist)
    print("--report %s on the netlist rb.spice must be refused" % report)
    error = refused(["--report", report, "rb.spice"], capsys)
    assert error == "error: the report %s is the input rb.spice, so nothing is written\n" % report
    assert netlist.read_text() == text


def test_report_on_the_template_is_refused(tmp_path, monkeypatch, capsys):
    templates = tmp_path / "templates"
    shutil.copytree(extracted.TEMPLATES, templates)
    monkeypatch.setattr(extracted, "TEMPLATES", templates)
    template = templates / extracted.TEMPLATE
    text = template.read_text()
    print("--report on the template must be refused")
    error = refused(["--report", template, CASES / "extracted_rb.spice"], capsys)
    assert error == "error: the report %s is the input %s, so nothing is written\n" % (template, template)
    assert template.read_text() == text


@pytest.mark.parametrize("first_line", ['{"devices": {}}', extracted.HEADER[:-1], "x" + extracted.HEADER])
def test_report_on_a_file_of_another_tool_is_refused(first_line, tmp_path, capsys):
    report = tmp_path / "amp_classab.json"
    report.write_text(first_line + "\n")
    print("--report on a file that begins %r must be refused" % first_line)
    error = refused(["--report", report, CASES / "extracted_rb.spice"], capsys)
    assert error == ('error: the report %s exists and does not begin with "%s", so it was not written by this tool '
                     'and is left as it is\n' % (report, extracted.HEADER))
    assert report.read_text() == first_line + "\n"


def test_report_on_a_folder_is_refused(tmp_path, capsys):
    print("--report on a folder must be refused")
    error = refused(["--report", tmp_path, CASES / "extracted_rb.spice"], capsys)
    assert error == "error: the report %s is a folder, not a file, so nothing is written\n" % tmp_path


def test_report_of_this_tool_is_written_again(tmp_path, capsys):
    report = tmp_path / "passives.md"
    report.write_text(extracted.HEADER + "\n")
    print("--report on a file that begins with the tool's own header must be written again")
    status = extracted.main([str(CASES / "extracted_rb.spice"), "--report", str(report)])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 0
    assert "## rb" in report.read_text()
