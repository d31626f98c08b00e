# Build the test cells' layouts
import json
import os
import sys
import traceback

# Find the package from this script's folder, because klayout -r runs it outside any environment
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from moopa import sizes as sizing  # noqa: E402
from moopa import wire_rc  # noqa: E402
from moopa.cells import CAPACITOR_ARRAYS, MIRRORS, PAIRS, RESISTORS, ROUTED  # noqa: E402
from moopa.layout.cap_array import draw_capacitor_array  # noqa: E402
from moopa.layout.diffpair import draw_pair  # noqa: E402
from moopa.layout.input_fold import draw_input_fold, net_figures  # noqa: E402
from moopa.layout.mirror import draw_mirror  # noqa: E402
from moopa.layout.resistor import draw_resistors  # noqa: E402
from moopa.layout.router import RouteError  # noqa: E402
from moopa.pdk import Kit, KitError  # noqa: E402


def build(sizes_path, out, names, kit_name):
    kit = Kit(kit_name)
    os.makedirs(out, exist_ok=True)
    for name in names:
        if name in CAPACITOR_ARRAYS:
            capacitors = sizing.load_capacitors(sizes_path, CAPACITOR_ARRAYS[name]["capacitors"])
            print("drawing %s (%s)" % (name, ", ".join(capacitor.name for capacitor in capacitors)), flush=True)
            drawing = draw_capacitor_array(kit, name, capacitors)
        elif name in PAIRS:
            cell = PAIRS[name]
            side_a, side_b = sizing.select(sizing.load(sizes_path), (cell["side_a"], cell["side_b"]), sizes_path)
            print("drawing %s (%s)" % (name, cell["style"]), flush=True)
            drawing = draw_pair(kit, name, side_a, side_b, cell["style"])
        elif name in MIRRORS:
            cell = MIRRORS[name]
            print("drawing %s (%s)" % (name, ", ".join(cell["devices"])), flush=True)
            members = sizing.select(sizing.load(sizes_path), cell["devices"], sizes_path)
            drawing = draw_mirror(kit, name, members, cell["diode"])
        elif name in RESISTORS:
            print("drawing %s (%s)" % (name, ", ".join(RESISTORS[name])), flush=True)
            drawing = draw_resistors(kit, name, sizing.load_resistors(sizes_path, RESISTORS[name]))
        elif name in ROUTED:
            cell = ROUTED[name]
            devices = sizing.load(sizes_path)
            pair = sizing.select(devices, cell["pair"], sizes_path)
            sources = sizing.select(devices, cell["sources"], sizes_path)
            print("drawing %s (%s under %s)" % (name, ", ".join(cell["pair"]), ", ".join(cell["sources"])), flush=True)
            drawing, routing = draw_input_fold(kit, name, pair, sources)
            write_route(os.path.join(out, name + ".route.json"), name, routing, wire_rc.stack(kit))
        else:
            raise sizing.SizeError("cell %s is not a known cell (%s)"
                                   % (name, ", ".join([*PAIRS, *MIRRORS, *CAPACITOR_ARRAYS, *RESISTORS, *ROUTED])))
        path = os.path.join(out, name + ".gds")
        drawing.write(path)
        print("wrote %s" % path, flush=True)


def write_route(path, name, routing, stack):
    """Print the channel's tracks and every net's R and C, and write them beside the layout."""
    lines = routing.report(stack)
    print("\n".join(lines), flush=True)
    figures = {"cell": name, "generator": "moopa/layout/build.py", "channel": routing.channel.name,
               "density": routing.density, "tracks_used": routing.tracks_used, "tracks": routing.channel.tracks,
               "pitch_um": routing.grid.pitch, "doglegs": len(routing.doglegs),
               "matched": [list(pair) for pair in routing.channel.matched], "nets": net_figures(routing, stack),
               "report": lines}
    with open(path, "w") as stream:
        json.dump(figures, stream, indent=1, allow_nan=False)
    print("wrote %s" % path, flush=True)


def main():
    options = globals()
    names = options.get("cells") or ",".join([*PAIRS, *MIRRORS, *CAPACITOR_ARRAYS, *RESISTORS, *ROUTED])
    try:
        build(options.get("sizes", "build/sizing/amp_classab.json"), options.get("out", "build/gds"),
              [name for name in names.split(",") if name], options.get("kit", "ihp-sg13g2"))
    except (KitError, sizing.SizeError, RouteError, wire_rc.WireError) as error:
        print("error: %s" % error, file=sys.stderr, flush=True)
        sys.exit(1)
    except Exception:
        traceback.print_exc()
        sys.exit(1)


main()
