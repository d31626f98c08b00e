# KLayout runs with the kit's PCells
import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from moopa.layout.drawing import LIBRARY
from moopa.pdk import KIT, Kit, KitError

PSUTIL_WARNING = "Warning: Python package 'psutil' not found!"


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


def load_library(folder, kit_name=KIT):
    """Load the kit's SG13_dev PCell library into this process as the kit's autorun macro does, its files in folder.

    The library warns once for every module when psutil is missing, though it only uses psutil to look for
    KLAYOUT in the names of the running processes, which no device that the generators draw depends on. Those
    warnings are dropped and anything else it prints is passed on to stderr.
    """
    import pya

    if pya.Library.library_by_name(LIBRARY):
        return
    kit = Kit(kit_name)
    for path in (kit.klayout / "python", kit.klayout / "python" / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise KitError("the kit's KLayout Python folder %s is missing" % path)
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # Point the library's preprocessed modules at a folder of this run, and catch what it prints
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    temporary = tempfile.mkdtemp(prefix="tmp-", dir=folder)
    saved = tempfile.tempdir
    tempfile.tempdir = temporary
    sys.stdout.flush()
    sys.stderr.flush()
    streams = {stream: os.dup(stream) for stream in (1, 2)}
    try:
        with tempfile.TemporaryFile(mode="w+", dir=temporary) as log:
            for stream in streams:
                os.dup2(log.fileno(), stream)
            try:
                import sg13g2_pycell_lib  # noqa: F401
            finally:
                for stream, copy in streams.items():
                    os.dup2(copy, stream)
                    os.close(copy)
                tempfile.tempdir = saved
                log.seek(0)
                for line in log:
                    if line.strip() != PSUTIL_WARNING:
                        sys.stderr.write(line)
    finally:
        shutil.rmtree(temporary, ignore_errors=True)
    if not pya.Library.library_by_name(LIBRARY):
        raise KitError("the kit's %s PCell library did not load from %s" % (LIBRARY, kit.klayout / "python"))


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
