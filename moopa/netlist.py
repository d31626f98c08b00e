# Render the test cells' schematics
import argparse
import sys
from pathlib import Path

import jinja2

from moopa import sizes as sizing
from moopa.cells import PAIRS

TEMPLATES = Path(__file__).parent / "templates"


def render_pair(name, devices, sizes_path):
    cell = PAIRS[name]
    for key in ("side_a", "side_b"):
        if cell[key] not in devices:
            raise sizing.SizeError("%s: the sizes file has no device %s" % (sizes_path, cell[key]))
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.get_template("diffpair.spice.j2")
    return template.render(name=name, style=cell["style"], sizes=Path(sizes_path).name,
                           side_a=devices[cell["side_a"]], side_b=devices[cell["side_b"]])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the test cells' schematics from a sizes file.")
    parser.add_argument("--sizes", default="moopa/sizing/first_cut.json")
    parser.add_argument("--out", default="build/netlist")
    parser.add_argument("--cells", default=",".join(PAIRS))
    options = parser.parse_args(argv)
    try:
        devices = sizing.load(options.sizes)
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in [name for name in options.cells.split(",") if name]:
            if name not in PAIRS:
                raise sizing.SizeError("cell %s is not a known test cell (%s)" % (name, ", ".join(PAIRS)))
            path = out / (name + ".spice")
            path.write_text(render_pair(name, devices, options.sizes))
            print("wrote %s" % path, flush=True)
    except sizing.SizeError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
