# The xschem schematic of amp_classab against the netlist of the sizing
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, SIZED, run_netlist
from moopa import match, schematic

SCHEMATIC = ROOT / "xschem" / "amp_classab.sch"
SYMBOL = ROOT / "xschem" / "amp_classab.sym"
TESTBENCH = ROOT / "xschem" / "amp_classab_tb.sch"
PARAMS = ROOT / "build" / "netlist" / "amp_classab.param.spice"
KIT_SPICEINIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    assert SIZED.is_file(), "%s is missing; make sizing writes it" % SIZED.relative_to(ROOT)
    out = tmp_path_factory.mktemp("rendered")
    result = run_netlist(SIZED, out, ["amp_classab"])
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def netlist_copy(folder, edit=None):
    """Netlist a copy of the schematic, changed by edit, and return the netlist's path."""
    folder.mkdir(parents=True, exist_ok=True)
    text = SCHEMATIC.read_text()
    if edit:
        text = edit(text)
    (folder / SCHEMATIC.name).write_text(text)
    shutil.copy(SYMBOL, folder / SYMBOL.name)
    return schematic.netlist(folder / SCHEMATIC.name, folder / "out", folder / "home")


def compare(rendered, netlist, capsys):
    """Exit code of the match and the names of the devices it reports."""
    code = match.main([str(rendered / "amp_classab.spice"), str(netlist),
                       "--params", str(rendered / "amp_classab.param.spice")])
    output = capsys.readouterr().out
    print(output)
    last = output.strip().splitlines()[-1]
    named = last.split(": ", 2)[2].split(", ") if code == 1 and "differ:" in last else []
    return code, output, named


def replace_once(text, old, new):
    assert text.count(old) == 1, "%r is in the schematic %d times" % (old, text.count(old))
    return text.replace(old, new)


def test_schematic_matches_the_sizing(rendered, tmp_path, capsys):
    netlist = netlist_copy(tmp_path)
    code, output, named = compare(rendered, netlist, capsys)
    assert code == 0, output
    assert "reading reference netlist" in output and "reading schematic netlist" in output
    assert re.search(r"amp_classab\.xschem\.spice: 41 instances, 41 devices, subcircuit amp_classab", output)
    assert output.strip().endswith("match: all 41 devices agree")


def test_changed_width_is_named(rendered, tmp_path, capsys):
    netlist = netlist_copy(tmp_path, lambda text: replace_once(text, r"w=\{w_M9\}", "w=21.37u"))
    code, output, named = compare(rendered, netlist, capsys)
    assert code == 1
    assert named == ["M9"]
    assert "M9: w is 21.36u in the reference and 21.37u in the schematic" in output


def test_swapped_pair_gates_are_named(rendered, tmp_path, capsys):
    def swap(text):
        text = replace_once(text, "sig_type=std_logic lab=inn}", "sig_type=std_logic lab=SWAP}")
        text = replace_once(text, "sig_type=std_logic lab=inp}", "sig_type=std_logic lab=inn}")
        return text.replace("lab=SWAP}", "lab=inp}")

    netlist = netlist_copy(tmp_path, swap)
    code, output, named = compare(rendered, netlist, capsys)
    assert code == 1
    assert sorted(named) == ["M1", "M2"]
    assert "M1: terminal g is inn in the reference and inp in the schematic" in output


@pytest.mark.parametrize("device", ["MCNB", "RB_4"])
def test_left_out_device_is_named(rendered, tmp_path, capsys, device):
    def drop(text):
        lines = [line for line in text.splitlines() if "{name=%s " % device not in line]
        assert len(lines) == len(text.splitlines()) - 1
        return "\n".join(lines) + "\n"

    netlist = netlist_copy(tmp_path, drop)
    code, output, named = compare(rendered, netlist, capsys)
    assert code == 1
    assert named == [device]
    assert "%s: missing from the schematic" % device in output


def test_swapped_miller_plates_are_named(rendered, tmp_path, capsys):
    def swap(text):
        text = replace_once(text, "{name=l94 sig_type=std_logic lab=f2}", "{name=l94 sig_type=std_logic lab=out}")
        return replace_once(text, "{name=l95 sig_type=std_logic lab=out}", "{name=l95 sig_type=std_logic lab=f2}")

    netlist = netlist_copy(tmp_path, swap)
    code, output, named = compare(rendered, netlist, capsys)
    assert code == 1
    assert named == ["CM1"]
    assert "CM1: terminal plus is f2 in the reference and out in the schematic" in output


def test_unit_count_is_compared(rendered, tmp_path, capsys):
    netlist = netlist_copy(tmp_path, lambda text: replace_once(text, r"m=\{m_M3\}", "m=9"))
    code, output, named = compare(rendered, netlist, capsys)
    assert code == 1
    assert named == ["M3"]
    assert "M3: 10 units in the reference and 9 in the schematic" in output


@pytest.mark.parametrize("content", ["", "* amp_classab\nXM1 f1 inn tail\n"])
def test_garbled_or_empty_netlist_fails(rendered, tmp_path, capsys, content):
    netlist = tmp_path / "amp_classab.xschem.spice"
    netlist.write_text(content)
    code = match.main([str(rendered / "amp_classab.spice"), str(netlist)])
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert error.startswith("error: ")


def test_missing_symbol_fails(tmp_path):
    (tmp_path / "bench").mkdir()
    shutil.copy(TESTBENCH, tmp_path / "bench" / TESTBENCH.name)
    with pytest.raises(schematic.SchematicError, match="could not find"):
        schematic.netlist(tmp_path / "bench" / TESTBENCH.name, tmp_path / "out", tmp_path / "home", subckt=False)


def test_missing_xschem_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="xschem_absent not found on PATH"):
        schematic.netlist(SCHEMATIC, tmp_path / "out", tmp_path / "home", xschem="xschem_absent")


def test_missing_kit_xschemrc_fails(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(schematic.SchematicError, match="xschemrc .* is missing"):
        schematic.netlist(SCHEMATIC, tmp_path / "out", tmp_path / "home", pdk_root=str(tmp_path))


def run_bench(folder, deck):
    """Run a testbench deck in its own folder with the kit's .spiceinit and return ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.spice").write_text(deck)
    shutil.copy(KIT_SPICEINIT, folder / ".spiceinit")
    print("simulating %s" % folder.name, flush=True)
    result = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    return output


def figure(output, name):
    found = re.findall(r"^%s\s*=\s*(\S+)" % re.escape(name), output, re.MULTILINE)
    assert len(found) == 1, "%s is printed %d times" % (name, len(found))
    return float(found[0])


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    assert PARAMS.is_file(), "%s is missing; make netlist writes it" % PARAMS.relative_to(ROOT)
    folder = tmp_path_factory.mktemp("testbench")
    deck = schematic.netlist(TESTBENCH, folder / "out", folder / "home", subckt=False).read_text()
    return folder, deck


def test_testbench_runs_as_a_follower(testbench):
    folder, deck = testbench
    output = run_bench(folder / "schematic", deck)
    assert abs(figure(output, "v(out)") - 0.6) < 2e-3
    assert abs(figure(output, "gain_low")) < 0.01
    assert figure(output, "f3db") > 15e6


def test_testbench_agrees_with_the_netlist(testbench, tmp_path):
    """The schematic's m= devices and the netlist's repeated units give one operating point."""
    folder, deck = testbench
    block = re.compile(r"^\.subckt amp_classab .*?^\.ends$", re.MULTILINE | re.DOTALL)
    assert len(block.findall(deck)) == 1
    swapped = block.sub(".include %s" % (ROOT / "build" / "netlist" / "amp_classab.spice"), deck)
    results = [run_bench(tmp_path / name, text) for name, text in (("schematic", deck), ("netlist", swapped))]
    for name in ("v(out)", "iq", "f3db"):
        first, second = (figure(output, name) for output in results)
        print("%s: schematic %g, netlist %g" % (name, first, second))
        assert first == pytest.approx(second, rel=1e-6)


def test_symbol_has_the_block_pins(testbench):
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}$", SYMBOL.read_text(), re.MULTILINE)
    assert pins == [("inp", "in"), ("inn", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")]

    # Check that the testbench reaches the pins in the order of the subcircuit
    folder, deck = testbench
    assert re.search(r"^X1 inp out out vdd 0 amp_classab$", deck, re.MULTILINE)
    assert re.search(r"^\.subckt amp_classab inp inn out vdd vss$", deck, re.MULTILINE)


@pytest.mark.parametrize("text, subckt, says", [
    ("", True, "empty netlist"),
    ("\n  \n", True, "empty netlist"),
    ("** sch_path: amp_classab.sch\n.subckt amp_classab inp inn out vdd vss\nXM1 f1 inn tail vss sg13_lv_nmos\n",
     True, "no complete .subckt"),
    ("** sch_path: amp_classab.sch\n.subckt amp_classab inp inn out vdd vss\n.ends\nXM1 f1 inn tail vss\n",
     True, "does not end in .ends"),
    ("** sch_path: amp_classab_tb.sch\nVDD vdd 0 1.2\n.control\nop\n.endc\n", False, "does not end in .end"),
])
def test_unfinished_netlist_fails(tmp_path, text, subckt, says):
    target = tmp_path / "amp_classab.xschem.spice"
    target.write_text(text)
    with pytest.raises(schematic.SchematicError, match=says):
        schematic.check(target, SCHEMATIC, subckt)


def test_unwritten_netlist_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="wrote no netlist"):
        schematic.check(tmp_path / "amp_classab.xschem.spice", SCHEMATIC, True)
