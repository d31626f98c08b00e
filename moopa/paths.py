# Input and output paths
import argparse
import hashlib
import os
import stat
import sys
import tempfile
from pathlib import Path

# Longest file name where the file system does not say
NAME_MAX = 255

# Folder beside a command's outputs that holds a digest of each file that it wrote
RECORDS = ".moopa"


class PathError(ValueError):
    """A path that a command can't read from or write to as asked."""


def _check_names(path, option):
    """Stop on a part of path too long for a file name, before anything asks the file system about it."""
    for part in Path(path).parts:
        if len(os.fsencode(part)) > NAME_MAX:
            raise PathError("%s %s: the name %s... is %d bytes long, and a file name takes at most %d"
                            % (option, path, part[:16], len(os.fsencode(part)), NAME_MAX))


def _existing_folder(path, option):
    """The nearest existing folder above path, failing where a file stands in the way."""
    for above in Path(os.path.abspath(path)).parents:
        if above.is_dir():
            return above
        if above.exists() or above.is_symlink():
            raise PathError("%s %s: %s is not a folder" % (option, path, above))
    raise PathError("%s %s: no folder above it exists" % (option, path))


def _writable(folder):
    """Whether a file can be made in folder, tried for real, because the permission bits don't bind root."""
    try:
        with tempfile.TemporaryFile(dir=folder, prefix=".moopa-probe-"):
            return True
    except OSError:
        return False


def _check_folder(path, option, folder):
    if not _writable(folder):
        raise PathError("%s %s: the folder %s can't be written" % (option, path, folder))


def _given(path, option):
    if not str(path):
        raise PathError("%s is empty" % option)
    _check_names(path, option)
    return Path(path)


def input_file(path, option):
    """Stop on an input that is missing or is not a plain file."""
    path = _given(path, option)
    if not path.exists():
        raise PathError("%s %s is missing" % (option, path))
    if not path.is_file():
        raise PathError("%s %s is not a file" % (option, path))
    return path


def output_file(path, option):
    """Stop on an output file that can't be written: a folder, a file in the way above it, or a locked folder."""
    path = _given(path, option)
    if path.is_dir():
        raise PathError("%s %s is a folder, not a file" % (option, path))
    if path.exists() and not path.is_file():
        raise PathError("%s %s is not a file" % (option, path))
    _check_folder(path, option, _existing_folder(path, option))
    if path.exists() and not os.access(path, os.W_OK):
        raise PathError("%s %s can't be written" % (option, path))
    return path


def output_folder(path, option):
    """Stop on an output folder that can't be made or written: a file there or above it, or a locked folder."""
    path = _given(path, option)
    if path.exists() and not path.is_dir():
        raise PathError("%s %s is not a folder" % (option, path))
    _check_folder(path, option, path if path.is_dir() else _existing_folder(path, option))
    return path


def check_header(path, option, header):
    """Stop on a file at path that does not begin with header, the line that a report's own tool writes first."""
    path = Path(path)
    if not path.exists() and not path.is_symlink():
        return path
    if not path.is_file():
        raise PathError("%s %s is not a file" % (option, path))
    with path.open("rb") as stream:
        start = stream.read(len(header.encode()))
    if start != header.encode():
        raise PathError("%s %s exists and does not begin with \"%s\", so it was not written by this tool and is left "
                        "as it is" % (option, path, header))
    return path


# Outputs that a command owns

def record_of(path):
    """The record of what was written at path, a line of sha256sum's form in the records folder beside it."""
    path = Path(path)
    return path.parent / RECORDS / (path.name + ".sha256")


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def owned(path):
    """Whether the file at path holds exactly what its record says was written there."""
    try:
        fields = record_of(path).read_text().split()
        return len(fields) == 2 and fields[0] == digest(path)
    except OSError:
        return False


def check_output(path, option, program, force=False):
    """Stop before writing over a file that program did not write or that was changed since, unless force."""
    path = output_file(path, option)
    output_file(record_of(path), option)
    if not path.exists():
        return path
    if not path.stat().st_mode & stat.S_IWUSR or not os.access(path, os.W_OK):
        raise PathError("%s is read-only, so it is left as it is" % path)
    if not force and not owned(path):
        raise PathError("%s exists and %s did not write it, or it was changed since %s wrote it, so it is left as it "
                        "is (give --force, or force=True in Python, to write over it)" % (path, program, program))
    return path


def write_outputs(outputs, option, program, force=False):
    """Write every output or none: check each, write each under a temporary name, then rename them all.

    outputs maps each path to a function that writes the file at the path that it is given.
    """
    for path in outputs:
        check_output(path, option, program, force)
    written = {}
    try:
        for path, write in outputs.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            record = record_of(path)
            record.parent.mkdir(exist_ok=True)
            temporary = _temporary(path)
            written[temporary] = path
            write(temporary)
            line = "%s  ../%s\n" % (digest(temporary), path.name)
            record_temporary = _temporary(record)
            written[record_temporary] = record
            record_temporary.write_text(line)

        # Rename the outputs first and their records last, so that a stop between them leaves files unowned
        for temporary, path in sorted(written.items(), key=lambda item: item[1].parent.name == RECORDS):
            os.replace(temporary, path)
    except BaseException:
        for temporary in written:
            temporary.unlink(missing_ok=True)
        raise
    return list(outputs)


def _temporary(path):
    handle, name = tempfile.mkstemp(dir=path.parent, prefix="." + path.stem + ".", suffix=".tmp" + path.suffix)
    os.close(handle)

    # Give the file the modes of any new file, because mkstemp makes it readable by its owner alone
    mask = os.umask(0)
    os.umask(mask)
    os.chmod(name, 0o666 & ~mask)
    return Path(name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m moopa.paths",
                                     description="Check report paths before a make target does any work.")
    parser.add_argument("--report", nargs=3, action="append", default=[], metavar=("VARIABLE", "PATH", "PROGRAM"),
                        help="a report that PROGRAM will write at PATH, given as the make variable VARIABLE")
    options = parser.parse_args(argv)
    try:
        for variable, path, program in options.report:
            output_file(path, variable)
            check_header(path, variable, "Generated by `%s" % program)
    except PathError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
