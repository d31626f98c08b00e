# Netlist checks of amp_classab
import json
import re

import pytest

from conftest import CASES, SIZED, run_netlist
from moopa import netlist
from moopa.sizes import SizeError

SUBCIRCUIT = ".subckt amp_classab inp inn out vdd vss"

# Terminal counts and parameters of the only models the netlist may use
MODELS = {
    "sg13_lv_nmos": (4, {"w", "l", "ng"}),
    "sg13_lv_pmos": (4, {"w", "l", "ng"}),
    "cap_cmim": (2, {"w", "l"}),
    "rppd": (3, {"w", "l"}),
}


@pytest.fixture(scope="module")
def rendered(sized, tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    result = run_netlist(SIZED, out, ["amp_classab"])
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    return (out / "amp_classab.spice").read_text()


def parse(text):
    """Subcircuit bounds and instances by name, failing on any line that is neither a comment nor an instance."""
    bounds = []
    instances = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() in (".subckt", ".ends"):
            bounds.append(" ".join(fields))
            continue
        assert fields[0][0] == "X", "line %d is not a subcircuit instance: %s" % (number, line)
        positional = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        model = positional[-1]
        assert model in MODELS, "line %d uses %s, not one of %s" % (number, model, ", ".join(MODELS))
        terminals, names = MODELS[model]
        assert len(positional) - 1 == terminals, "line %d has %d terminals" % (number, len(positional) - 1)
        assert set(parameters) == names, "line %d has the parameters %s" % (number, sorted(parameters))
        assert fields[0] not in instances, "line %d repeats %s" % (number, fields[0])
        instances[fields[0]] = {"nodes": positional[:-1], "model": model,
                                "values": {key: microns(value, number) for key, value in parameters.items()}}
    return bounds, instances


def microns(value, number):
    if value.endswith("u"):
        return float(value[:-1])
    assert value.isdigit(), "line %d has the value %s, neither in um nor a count" % (number, value)
    return int(value)


def copies(instances, name):
    return {key: instance for key, instance in instances.items() if re.sub(r"_\d+$", "", key[1:]) == name}


def test_subcircuit_holds_only_kit_devices(rendered):
    bounds, instances = parse(rendered)
    print("%d instances; subcircuit bounds: %s" % (len(instances), " / ".join(bounds)))
    assert bounds == [SUBCIRCUIT, ".ends amp_classab"]
    assert not re.search(r"(?<![\w.])m\s*=", rendered, re.IGNORECASE)
    counts = {model: sum(instance["model"] == model for instance in instances.values()) for model in MODELS}
    print(counts)
    assert all(counts.values())


def test_own_source_wells(rendered):
    print("MDP2 and MAP must have their bulk on their own source")
    instances = parse(rendered)[1]
    for name in ("MDP2", "MAP"):
        found = copies(instances, name)
        assert found, "%s is not in the netlist" % name
        for key, instance in found.items():
            print("%s %s" % (key, " ".join(instance["nodes"])))
            assert instance["nodes"][3] == instance["nodes"][2]


def test_every_sized_part_is_rendered(rendered, sized):
    instances = parse(rendered)[1]
    claimed = set()

    # Check the devices
    for name, device in sized["devices"].items():
        found = copies(instances, name)
        assert len(found) == device["units"], "%s: %d instances, %d units" % (name, len(found), device["units"])
        for key, instance in found.items():
            assert instance["model"] == "sg13_lv_" + device["type"], key
            values = instance["values"]
            assert values["w"] == pytest.approx(device["w_unit"]), key
            assert values["l"] == pytest.approx(device["l"]), key
            assert values["ng"] == device["fingers"], key
        claimed.update(found)

    # Check the capacitor arrays and the resistor, whose units are its segments
    for section, model, names, count in (("capacitors", "cap_cmim", netlist.AMPLIFIER_CAPACITORS, "units"),
                                         ("resistors", "rppd", netlist.AMPLIFIER_RESISTORS, "segments")):
        for name in names:
            part = sized[section][name]
            found = copies(instances, name)
            assert len(found) == part[count], "%s: %d instances, %d %s" % (name, len(found), part[count], count)
            for key, instance in found.items():
                assert instance["model"] == model, key
                assert instance["values"] == pytest.approx({"w": part["w"], "l": part["l"]}), key
            claimed.update(found)
    print("%d devices, %d capacitor arrays and %d resistors in %d instances"
          % (len(sized["devices"]), len(netlist.AMPLIFIER_CAPACITORS), len(netlist.AMPLIFIER_RESISTORS),
             len(instances)))
    assert set(instances) == claimed


def test_rb_segments_run_in_series_from_sb_to_vss(rendered, sized):
    segments = sized["resistors"]["RB"]["segments"]
    instances = parse(rendered)[1]
    chain = [instances["XRB_%d" % number]["nodes"] for number in range(1, segments + 1)]
    for number, nodes in enumerate(chain, 1):
        print("XRB_%d %s" % (number, " ".join(nodes)))
    assert chain[0][0] == "sb" and chain[-1][1] == "vss"
    assert all(nodes[2] == "vss" for nodes in chain)
    inner = [nodes[1] for nodes in chain[:-1]]
    assert inner == [nodes[0] for nodes in chain[1:]]
    assert len(set(inner)) == segments - 1 and not set(inner) & {"sb", "vss"}


def test_miller_bottom_plates_are_on_out(rendered):
    instances = parse(rendered)[1]
    for name, top in (("CM1", "f2"), ("CM2", "s9")):
        found = copies(instances, name)
        print("%s: %s" % (name, sorted({" ".join(instance["nodes"]) for instance in found.values()})))
        assert found and all(instance["nodes"] == [top, "out"] for instance in found.values())


def without(sized, folder, section, name=None):
    """A copy of the sizes file without one entry of section, or without the section."""
    data = json.loads(json.dumps(sized))
    if name is None:
        del data[section]
    else:
        del data[section][name]
    path = folder / "amp_classab.json"
    path.write_text(json.dumps(data, indent=2))
    return path


@pytest.mark.parametrize("section, name, message", [
    ("devices", "MAP", "has no device MAP"),
    ("capacitors", "CM2", "has no capacitor CM2"),
    ("capacitors", None, "has no 'capacitors' table"),
    ("resistors", None, "has no 'resistors' table"),
    ("resistors", "RB", "has no resistor RB"),
])
def test_sizes_file_missing_a_part_fails(sized, tmp_path, section, name, message):
    print("a sizes file without %s must fail with: %s" % (name or "its %s table" % section, message))
    path = without(sized, tmp_path, section, name)
    with pytest.raises(SizeError) as error:
        netlist.render("amp_classab", path)
    print(error.value)
    assert message in str(error.value)


def test_garbled_sizes_file_fails(tmp_path):
    sizes = CASES / "sizing_garbled.json"
    result = run_netlist(sizes, tmp_path, ["amp_classab"])
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.startswith("error: sizes file %s is not valid JSON" % sizes)
    assert not list(tmp_path.glob("*.spice"))
