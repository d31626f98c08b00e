# Routed cell of the input pair and the folded sources
import json

import klayout.db as db
import pytest

from conftest import SIZED, run_check, run_generator, run_netlist
from moopa import wire_rc
from moopa.cells import INPUT_FOLD_PORTS
from moopa.pdk import Kit

CELL = "input_fold"
PORT_METALS = {"f1": "Metal2", "f2": "Metal2", "inp": "Metal3", "inn": "Metal3", "tail": "Metal3", "vbp": "Metal3",
               "vdd": "Metal1", "vss": "Metal1"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("input_fold")
    result = run_generator(SIZED, out, [CELL])
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def test_router_prints_each_net_and_the_matched_balance(built):
    route = json.loads((built / (CELL + ".route.json")).read_text())
    lines = route["report"]
    assert any(line.startswith("  net f1 ") and "c_ff = " in line for line in lines)
    assert any(line.startswith("  matched f1 and f2: R differs by +0.000%, C by +0.000%") for line in lines)
    assert route["tracks_used"] == route["density"] == 1


def test_route_figures_agree_with_the_wire_model_by_hand(built):
    # R and C of a wire of one width grow with its length, so a net's figures follow from its total lengths
    route = json.loads((built / (CELL + ".route.json")).read_text())
    stack = wire_rc.stack()
    for net in ("f1", "f2"):
        item = route["nets"][net]
        metal2 = stack.wire("Metal2", item["metal2_um"], 0.2)
        metal3 = stack.wire("Metal3", item["metal3_um"], 0.2)
        print(net, item)
        assert item["r_ohm"] == pytest.approx(0.088 * (item["metal2_um"] + item["metal3_um"]) / 0.2
                                              + 9 * item["vias"], rel=1e-9)
        assert item["c_ff"] == pytest.approx(metal2.c_ff + metal3.c_ff, rel=1e-9)
        assert item["vias"] == 3
    assert route["nets"]["f1"] == route["nets"]["f2"]


def test_every_port_is_labelled_on_its_metal_at_the_cell_edge(built):
    kit = Kit()
    layout = db.Layout()
    layout.read(str(built / (CELL + ".gds")))
    top = layout.top_cell()
    edge = top.bbox()
    found = {}
    for net, metal in PORT_METALS.items():
        texts = [shape.text for shape in top.shapes(layout.layer(*kit.layer(metal, "text"))).each()
                 if shape.is_text() and shape.text.string == net]
        assert len(texts) == 1, "%s has %d labels on %s" % (net, len(texts), metal)
        pins = [shape.box for shape in top.shapes(layout.layer(*kit.layer(metal, "pin"))).each()
                if shape.box.contains(db.Point(texts[0].x, texts[0].y))]
        assert pins, "%s has no %s pin under its label" % (net, metal)
        found[net] = pins[0]
    assert sorted(found) == sorted(INPUT_FOLD_PORTS)
    assert found["f1"].left == edge.left and found["f2"].right == edge.right
    for net in ("inp", "inn", "tail"):
        assert found[net].bottom == edge.bottom, net
    assert found["vbp"].top == edge.top

    # Child cells carry no port labels of their own
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and cell.name.startswith(CELL):
            for metal in ("Metal1", "Metal2", "Metal3"):
                assert cell.shapes(layout.layer(*kit.layer(metal, "text"))).is_empty(), cell.name


def test_primitives_pass_the_own_check(built):
    result = run_check(built / (CELL + ".gds"))
    assert result.returncode == 0
    assert "input_fold_pair  centroids  pass" in result.stdout
    assert "input_fold_sources centroids  pass" in result.stdout


def test_netlist_has_the_ports_and_every_unit(tmp_path):
    result = run_netlist(SIZED, tmp_path, [CELL])
    assert result.returncode == 0, result.stderr
    text = (tmp_path / (CELL + ".spice")).read_text()
    assert ".subckt %s %s" % (CELL, " ".join(INPUT_FOLD_PORTS)) in text
    sizes = json.loads(SIZED.read_text())["devices"]
    for name, nets in (("M1", "f1 inn tail vss"), ("M2", "f2 inp tail vss"), ("M4", "f1 vbp vdd vdd"),
                       ("M5", "f2 vbp vdd vdd")):
        units = [line for line in text.splitlines() if line.startswith("X%s_" % name)]
        assert len(units) == sizes[name]["units"]
        assert all(line.split()[1:5] == nets.split() for line in units)
