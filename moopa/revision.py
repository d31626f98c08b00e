# Source revision of a run
import datetime
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RevisionError(RuntimeError):
    """git can't tell the commit that a report is made from."""


def source(root=ROOT):
    """The commit of root, whether its working tree is clean, and the date, for the first lines of a report."""
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0 or status.returncode != 0 or not commit.stdout.strip():
        raise RevisionError("git can't tell the commit of %s: %s" % (root, (commit.stderr + status.stderr).strip()))
    return {"commit": commit.stdout.strip(), "clean": not status.stdout.strip(),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
