# Netlists of the xschem schematics
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from moopa.pdk import KIT

SUFFIX = ".xschem.spice"


class SchematicError(RuntimeError):
    """A schematic that xschem can't netlist, or a netlist it left unfinished."""


def kit_rcfile(kit=KIT, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SchematicError("PDK_ROOT is not set, so the kit's xschemrc can't be found")
    rcfile = Path(root) / kit / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise SchematicError("the kit's xschemrc %s is missing" % rcfile)
    return rcfile


def netlist(schematic, out, home, subckt=True, xschem="xschem", kit=KIT, pdk_root=None):
    """Netlist one schematic with the kit's xschemrc and return the netlist's path."""
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise SchematicError("schematic %s is missing" % schematic)
    program = shutil.which(xschem)
    if not program:
        raise SchematicError("%s not found on PATH; xschem 3.4 is needed to netlist %s" % (xschem, schematic.name))
    rcfile = kit_rcfile(kit, pdk_root)

    # Give xschem a HOME of its own
    # Without a .xschem folder in HOME, or with the file undo of several runs at once, xschem can exit 1
    # with no netlist.
    home = Path(home).resolve()
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    target = out / (schematic.stem + SUFFIX)
    if target.exists():
        target.unlink()

    # Netlist, with the schematic's folder on the symbol path
    settings = "set undo_type memory" + ("; set top_is_subckt 1" if subckt else "")
    command = [program, "--rcfile", str(rcfile), "-n", "-s", "-q", "-x", "--tcl", settings,
               "-o", str(out), "-N", target.name, str(schematic)]
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(rcfile.parents[3]), PDK=kit,
                       XSCHEM_USER_LIBRARY_PATH=str(schematic.parent))
    print("netlisting %s" % schematic.name, flush=True)
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise SchematicError("xschem exited with %d on %s: %s" % (result.returncode, schematic.name,
                                                                   result.stderr.strip()[-2000:]))
    check(target, schematic, subckt)
    print("wrote %s (%d lines)" % (target, len(target.read_text().splitlines())), flush=True)
    return target


def check(target, schematic, subckt):
    """Fail on a netlist that xschem left missing, empty, cut off or with a symbol it could not find."""
    if not target.is_file():
        raise SchematicError("xschem wrote no netlist for %s" % schematic.name)
    lines = target.read_text().splitlines()
    if not any(line.strip() for line in lines):
        raise SchematicError("xschem wrote an empty netlist for %s" % schematic.name)
    missing = [line.strip("* ") for line in lines if "IS MISSING" in line]
    if missing:
        raise SchematicError("%s: xschem could not find %s" % (schematic.name, "; ".join(missing)))
    words = [line.split()[0].lower() for line in lines if line.split()]
    if subckt and (".subckt" not in words or ".ends" not in words):
        raise SchematicError("%s: the netlist has no complete .subckt" % schematic.name)
    last = ".ends" if subckt else ".end"
    if words[-1] != last:
        raise SchematicError("%s: the netlist does not end in %s, so it may be cut off" % (schematic.name, last))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Netlist xschem schematics with the kit's xschemrc.")
    parser.add_argument("--out", default="build/netlist")
    parser.add_argument("--home", default="build/xschem/home")
    parser.add_argument("--subckt", action="append", default=[], help="schematic netlisted as a .subckt")
    parser.add_argument("--deck", action="append", default=[], help="testbench netlisted as a top-level deck")
    options = parser.parse_args(argv)
    if not options.subckt and not options.deck:
        parser.error("name a schematic with --subckt or --deck")
    try:
        for path in options.subckt:
            netlist(path, options.out, options.home, subckt=True)
        for path in options.deck:
            netlist(path, options.out, options.home, subckt=False)
    except SchematicError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
