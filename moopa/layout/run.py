# KLayout runs with the kit's PCells
import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from moopa.pdk import KIT, Kit, KitError


def environment(folder, kit_name=KIT, base=None):
    """Environment of one KLayout run that loads the kit's PCell library, with a fresh temporary folder in folder.

    The kit's SG13_dev library writes preprocessed modules under fixed names into the temporary folder and
    deletes them after the import, so two runs that share that folder can lose the library.
    """
    kit = Kit(kit_name)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ if base is None else base)
    env["KLAYOUT_PATH"] = str(kit.klayout)
    env["PYTHONPYCACHEPREFIX"] = str(folder / "pycache")
    env["TMPDIR"] = tempfile.mkdtemp(prefix="tmp-", dir=folder)
    return env


def command(script, variables=()):
    """Command line of klayout running script in batch mode, with -rd for each name=value."""
    klayout = shutil.which("klayout")
    if not klayout:
        raise KitError("klayout is not on PATH")
    line = [klayout, "-zz", "-r", str(script)]
    for variable in variables:
        if "=" not in variable:
            raise KitError("variable %r is not of the form name=value" % variable)
        line += ["-rd", variable]
    return line


def run(script, folder, variables=(), kit_name=KIT, **options):
    """Run script in KLayout with a run folder of its own, and return the finished process."""
    env = environment(folder, kit_name)
    try:
        return subprocess.run(command(script, variables), env=env, **options)
    finally:
        shutil.rmtree(env["TMPDIR"], ignore_errors=True)



def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a KLayout script with the kit's PCells in a run folder of its own.")
    parser.add_argument("--folder", required=True, help="run folder, which takes the bytecode and temporary files")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("script")
    parser.add_argument("variables", nargs="*", help="name=value, passed to the script with -rd")
    options = parser.parse_args(argv)
    try:
        result = run(options.script, options.folder, options.variables, options.kit)
    except KitError as error:
        print("error: %s" % error, file=sys.stderr)
        return 2
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
