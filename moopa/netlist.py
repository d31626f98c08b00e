# Render the schematics of the amplifier and the test cells
import argparse
import sys
from pathlib import Path

import jinja2

from moopa import sizes as sizing
from moopa.cells import (AMPLIFIER, BODY, CAPACITOR_ARRAYS, CAPACITOR_PORTS, INPUT_FOLD_PORTS, LETTERS, MIRRORS,
                         PAIRS, RESISTORS, ROUTED, mirror_ports, pair_ports, resistor_ports)

TEMPLATES = Path(__file__).parent / "templates"
GENERATOR = "moopa.netlist"
AMPLIFIER_DEVICES = ("MB1", "MB2", "MB3", "MB4", "MS1", "MS2", "MS3", "MS4", "MCPB", "MCPA", "MCPS", "MCNS",
                     "MCNA", "MCNB", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11",
                     "MDP1", "MDP2", "MSNK", "MDN1", "MDN2", "MSRC", "MAP", "MAN", "MOP", "MON")
AMPLIFIER_CAPACITORS = ("CM1", "CM2")
AMPLIFIER_RESISTORS = ("RB",)


def _environment(templates=TEMPLATES):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(templates)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def pair_netlist(name, side_a, side_b, style, sizes, generator=GENERATOR):
    """Netlist of a pair cell of side_a and side_b, drawn from the sizes named by sizes."""
    template = _environment().get_template("diffpair.spice.j2")
    return template.render(name=name, style=style, sizes=sizes, side_a=side_a, side_b=side_b,
                           ports=pair_ports(side_a.type), body=BODY[side_a.type], generator=generator)


def mirror_netlist(name, members, diode, sizes, generator=GENERATOR):
    """Netlist of a mirror cell of members, the reference first."""
    pattern = sizing.check_mirror(members)
    template = _environment().get_template("mirror.spice.j2")
    return template.render(name=name, type=members[0].type, devices=list(zip(LETTERS, members)),
                           pattern=" ".join(pattern).upper(), diode=diode, body=BODY[members[0].type],
                           ports=mirror_ports(members, diode), sizes=sizes, generator=generator)


def capacitor_netlist(name, capacitors, sizes, generator=GENERATOR):
    """Netlist of a common-centroid array of two capacitors."""
    pattern = sizing.check_capacitors(capacitors)
    template = _environment().get_template("cmim_array.spice.j2")
    return template.render(name=name, ports=CAPACITOR_PORTS, plates=list(zip(capacitors, CAPACITOR_PORTS)),
                           bottom=CAPACITOR_PORTS[2], sizes=sizes, generator=generator,
                           pattern=" / ".join(" ".join(row).upper() for row in pattern))


def resistor_netlist(name, resistors, sizes, generator=GENERATOR):
    """Netlist of one resistor or a matched pair in one row of segments."""
    pattern = sizing.check_resistors(resistors)
    template = _environment().get_template("resistors.spice.j2")
    return template.render(name=name, resistors=list(zip(LETTERS, resistors)), pattern=" ".join(pattern).upper(),
                           ports=resistor_ports(len(resistors)), sizes=sizes, generator=generator)


def render_pair(name, devices, sizes_path):
    cell = PAIRS[name]
    side_a, side_b = sizing.select(devices, (cell["side_a"], cell["side_b"]), sizes_path)
    return pair_netlist(name, side_a, side_b, cell["style"], Path(sizes_path).name)


def render_mirror(name, devices, sizes_path):
    cell = MIRRORS[name]
    members = sizing.select(devices, cell["devices"], sizes_path)
    return mirror_netlist(name, members, cell["diode"], Path(sizes_path).name)


def render_input_fold(name, devices, sizes_path):
    cell = ROUTED[name]
    pair = sizing.select(devices, cell["pair"], sizes_path)
    sources = sizing.select(devices, cell["sources"], sizes_path)
    rows = [(pair[0], "f1", "inn", "tail", "vss"), (pair[1], "f2", "inp", "tail", "vss"),
            (sources[0], "f1", "vbp", "vdd", "vdd"), (sources[1], "f2", "vbp", "vdd", "vdd")]
    template = _environment().get_template("input_fold.spice.j2")
    return template.render(name=name, pair=pair, sources=sources, rows=rows, ports=INPUT_FOLD_PORTS,
                           sizes=Path(sizes_path).name)


def render_capacitor_array(name, sizes_path):
    capacitors = sizing.load_capacitors(sizes_path, CAPACITOR_ARRAYS[name]["capacitors"])
    return capacitor_netlist(name, capacitors, Path(sizes_path).name)


def render_resistors(name, sizes_path):
    return resistor_netlist(name, sizing.load_resistors(sizes_path, RESISTORS[name]), Path(sizes_path).name)


def _amplifier_parts(devices, capacitors, resistors, sizes_name):
    for names, table, kind in ((AMPLIFIER_DEVICES, devices, "device"),
                               (AMPLIFIER_CAPACITORS, capacitors, "capacitor"),
                               (AMPLIFIER_RESISTORS, resistors, "resistor")):
        missing = [name for name in names if name not in table]
        if missing:
            raise sizing.SizeError("%s: the sizes file has no %s %s" % (sizes_name, kind, ", ".join(missing)))
    return dict(devices={name: devices[name] for name in AMPLIFIER_DEVICES},
                capacitors={name: capacitors[name] for name in AMPLIFIER_CAPACITORS},
                resistors={name: resistors[name] for name in AMPLIFIER_RESISTORS}, sizes=sizes_name)


def render_amplifier(devices, capacitors, resistors, sizes_name, templates=TEMPLATES):
    """The amplifier's netlist from sized devices, capacitor arrays and resistors."""
    parts = _amplifier_parts(devices, capacitors, resistors, sizes_name)
    return _environment(templates).get_template("amp_classab.spice.j2").render(**parts)


def render_parameters(sizes_path, templates=TEMPLATES):
    """The .param lines that size the amplifier's xschem schematic."""
    parts = _amplifier_parts(sizing.load(sizes_path), sizing.load_passives(sizes_path, "capacitors"),
                             sizing.load_passives(sizes_path, "resistors"), Path(sizes_path).name)
    return _environment(templates).get_template("amp_classab.param.spice.j2").render(**parts)


def render(name, sizes_path, templates=TEMPLATES):
    if name in CAPACITOR_ARRAYS:
        return render_capacitor_array(name, sizes_path)
    if name in RESISTORS:
        return render_resistors(name, sizes_path)
    devices = sizing.load(sizes_path)
    if name == AMPLIFIER:
        return render_amplifier(devices, sizing.load_passives(sizes_path, "capacitors"),
                                sizing.load_passives(sizes_path, "resistors"), Path(sizes_path).name, templates)
    if name in PAIRS:
        return render_pair(name, devices, sizes_path)
    if name in MIRRORS:
        return render_mirror(name, devices, sizes_path)
    if name in ROUTED:
        return render_input_fold(name, devices, sizes_path)
    raise sizing.SizeError("cell %s is not a known cell (%s)"
                           % (name, ", ".join([AMPLIFIER, *PAIRS, *MIRRORS, *CAPACITOR_ARRAYS, *RESISTORS, *ROUTED])))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the schematics from a sizes file.")
    parser.add_argument("--sizes", default="build/sizing/amp_classab.json")
    parser.add_argument("--out", default="build/netlist")
    parser.add_argument("--cells", default=",".join([AMPLIFIER, *PAIRS, *MIRRORS, *CAPACITOR_ARRAYS, *RESISTORS,
                                                     *ROUTED]))
    options = parser.parse_args(argv)
    try:
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in [name for name in options.cells.split(",") if name]:
            text = render(name, options.sizes)
            path = out / (name + ".spice")
            path.write_text(text)
            print("wrote %s" % path, flush=True)
            if name == AMPLIFIER:
                path = out / (name + ".param.spice")
                path.write_text(render_parameters(options.sizes))
                print("wrote %s" % path, flush=True)
    except sizing.SizeError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
