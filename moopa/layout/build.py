# Build the test cells' layouts
import os
import sys
import traceback

# Find the package from this script's folder, because klayout -r runs it outside any environment
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from moopa import sizes as sizing  # noqa: E402
from moopa.cells import PAIRS  # noqa: E402
from moopa.layout.diffpair import draw_pair  # noqa: E402
from moopa.pdk import Kit, KitError  # noqa: E402


def build(sizes_path, out, names, kit_name):
    kit = Kit(kit_name)
    devices = sizing.load(sizes_path)
    os.makedirs(out, exist_ok=True)
    for name in names:
        if name not in PAIRS:
            raise sizing.SizeError("cell %s is not a known test cell (%s)" % (name, ", ".join(PAIRS)))
        cell = PAIRS[name]
        for key in ("side_a", "side_b"):
            if cell[key] not in devices:
                raise sizing.SizeError("%s: the sizes file has no device %s" % (sizes_path, cell[key]))
        print("drawing %s (%s)" % (name, cell["style"]), flush=True)
        drawing = draw_pair(kit, name, devices[cell["side_a"]], devices[cell["side_b"]], cell["style"])
        path = os.path.join(out, name + ".gds")
        drawing.write(path)
        print("wrote %s" % path, flush=True)


def main():
    options = globals()
    names = options.get("cells") or ",".join(PAIRS)
    try:
        build(options.get("sizes", "build/sizing/amp_classab.json"), options.get("out", "build/gds"),
              [name for name in names.split(",") if name], options.get("kit", "ihp-sg13g2"))
    except (KitError, sizing.SizeError) as error:
        print("error: %s" % error, file=sys.stderr, flush=True)
        sys.exit(1)
    except Exception:
        traceback.print_exc()
        sys.exit(1)


main()
