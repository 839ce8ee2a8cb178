"""Where a record came from: the command, the commit of the sources that ran, and when.

A commit is written as its hash, with '+changes' behind it when tracked files other than the
records in reports/ differed from it while the record was made (a record copied there by an
earlier target is output, not source); outside a git checkout it is 'unknown (not a git
checkout)'.
"""
from __future__ import annotations

import datetime as _dt
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def commit(root: Path = ROOT) -> str:
    """The HEAD commit of ``root`` ('+changes' if tracked files outside reports/ differ)."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":(exclude)reports"],
                               cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + ("+changes" if dirty.strip() else "")


def cores() -> int:
    """The cores this process may run on (its CPU affinity; a 2-core run under taskset says 2)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # no affinity call on this platform
        return max(1, os.cpu_count() or 1)


def provenance(command: str) -> dict[str, str | int]:
    """{'command', 'commit', 'date' (UTC, ISO), 'cores'} of a record made now."""
    return {"command": command, "commit": commit(),
            "date": _dt.datetime.now(_dt.timezone.utc).isoformat(timespec="seconds"),
            "cores": cores()}
