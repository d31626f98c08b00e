# ngspice runs
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from moopa.pdk import KIT, Kit

DECK_NAME = "bench.spice"
OUTPUT_NAME = "ngspice.out"
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
VERSION_LINE = re.compile(r"(ngspice-\S+ : .*?)\s*$", re.M)


class NgspiceError(RuntimeError):
    """An ngspice run failed or its output can't be read."""


@dataclass(frozen=True)
class Simulator:
    ngspice: str
    spiceinit: str
    kit: str


def simulator(kit=KIT):
    """ngspice on PATH with the kit's .spiceinit."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise NgspiceError("ngspice is not on PATH")
    spiceinit = Kit(kit).root / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise NgspiceError("kit file %s is missing" % spiceinit)
    return Simulator(ngspice, str(spiceinit), kit)


def ngspice_version(tools):
    """The version line that ngspice -v prints."""
    result = subprocess.run([tools.ngspice, "-v"], capture_output=True, text=True)
    found = VERSION_LINE.search(result.stdout)
    if result.returncode != 0 or not found:
        raise NgspiceError("ngspice -v printed no version line")
    return found.group(1)


def run_deck(name, deck, files, folder, tools, marker):
    """Run one deck with the files that it includes in a fresh run folder, and return the path of ngspice's output.

    The deck must echo marker on a line of its own once every result is printed.
    """
    folder = Path(folder)

    # Start from an empty run folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / DECK_NAME).write_text(deck)
    for file_name, text in files.items():
        (folder / file_name).write_text(text)
    shutil.copyfile(tools.spiceinit, folder / ".spiceinit")

    # Run ngspice with both streams in one file, in order
    output = folder / OUTPUT_NAME
    with open(output, "w") as stream:
        result = subprocess.run([tools.ngspice, "-b", DECK_NAME], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK=tools.kit))
    check_output(output, marker)
    if result.returncode != 0:
        raise NgspiceError("%s: ngspice exited with %d (see %s)" % (name, result.returncode, output))
    return str(output)


# Output parsers
def check_output(path, marker):
    """Refuse an ngspice output that is missing, empty, reports an error or was cut before its end marker."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError("ngspice output %s is missing" % path)
    text = path.read_text(errors="replace")
    if not text.strip():
        raise NgspiceError("ngspice output %s is empty" % path)
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise NgspiceError("ngspice output %s reports: %s" % (path, "; ".join(errors[:5])))
    if marker not in [line.strip() for line in text.splitlines()]:
        raise NgspiceError("ngspice output %s ends before the end of its results, so the run was cut" % path)
    return text


def read_values(path, names, marker):
    """Printed values of an ngspice output by name, each of which must be there once as a finite number."""
    text = check_output(path, marker)
    printed = {}
    for line in text.splitlines():
        found = VALUE_LINE.match(line)
        if found:
            printed.setdefault(found.group(1).lower(), []).append(found.group(2))
    values = {}
    for name in names:
        fields = printed.get(name.lower())
        if not fields:
            raise NgspiceError("ngspice output %s has no value of %s (a measurement failed or was left out)"
                               % (path, name))
        if len(fields) > 1:
            raise NgspiceError("ngspice output %s holds %s %d times" % (path, name, len(fields)))
        try:
            value = float(fields[0])
        except ValueError:
            raise NgspiceError("ngspice output %s: %s is %r, not a number" % (path, name, fields[0]))
        if not math.isfinite(value):
            raise NgspiceError("ngspice output %s: %s is %s" % (path, name, fields[0]))
        values[name] = value
    return values
