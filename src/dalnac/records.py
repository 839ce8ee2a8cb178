"""Met records (reports/met.toml): which rows a cell has met, on which run.

Each ``[[record]]`` names the cell, its role, the corner set, the binding rows that run met,
the command and the full commit hash it ran on, and the report it wrote::

    [[record]]
    cell = "lna_core_small"
    role = "stand-in"              # "subject" only for SUBJECT_CELL, the LNA
    corners = "ci"                 # "ci" or "full"
    met = ["S11", "IIP3", "PDC", "K"]
    command = "python -m dalnac.flow lna_core_small --corners ci"
    commit = "<40 hex digits>"
    report = "reports/lna_core_small.md"

The specification's rows are about the LNA: only a record of SUBJECT_CELL with role "subject"
takes a row off the list of unmet figures. A stand-in's record gates its own regressions and
nothing else. A missing, garbled or inconsistent record raises RecordError.

``stale_reason`` tells whether a record's run is older than the last change to the cell's
source: the dalnac modules (and bench templates) that building the cell imports.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

SUBJECT_CELL = "lna"
"""The design the specification's rows are about (its [[cell]] LNA), once it exists."""
SUBJECT_SPEC_CELL = "LNA"
"""The specification's [[cell]] id of SUBJECT_CELL."""
ROLES = ("subject", "stand-in")
CORNER_SETS = ("ci", "full")
DESIGN_MODULE = "dalnac.designs.{cell}"
_KEYS = {"cell", "role", "corners", "met", "command", "commit", "report"}
_HASH = re.compile(r"[0-9a-f]{40}")


class RecordError(ValueError):
    """The met record is missing, garbled or claims what its cell cannot claim."""


@dataclass(frozen=True)
class MetRecord:
    """One run's met rows for one cell (see the module docstring)."""

    cell: str
    role: str
    corners: str
    met: tuple[str, ...]
    command: str
    commit: str
    report: str


def role_of(cell: str) -> str:
    """'subject' for the LNA's design, 'stand-in' for every other cell."""
    return "subject" if cell == SUBJECT_CELL else "stand-in"


def _record(t: object, where: str, binding_ids: set[str]) -> MetRecord:
    if not isinstance(t, dict):
        raise RecordError(f"{where}: not a table")
    missing, unknown = _KEYS - t.keys(), t.keys() - _KEYS
    if missing or unknown:
        raise RecordError(f"{where}: missing {sorted(missing)}, unknown {sorted(unknown)}")
    for key in _KEYS - {"met"}:
        if not isinstance(t[key], str) or not t[key]:
            raise RecordError(f"{where}: {key} = {t[key]!r} is not a non-empty string")
    met = t["met"]
    if not isinstance(met, list) or not all(isinstance(i, str) for i in met):
        raise RecordError(f"{where}: met must be a list of binding row ids, got {met!r}")
    if len(set(met)) != len(met):
        raise RecordError(f"{where}: met repeats an id: {met}")
    unknown_rows = set(met) - binding_ids
    if unknown_rows:
        raise RecordError(f"{where}: met names rows that are not binding rows: {sorted(unknown_rows)}")
    if t["role"] not in ROLES:
        raise RecordError(f"{where}: role {t['role']!r} is not one of {ROLES}")
    if t["role"] != role_of(t["cell"]):
        raise RecordError(f"{where}: {t['cell']} cannot have role {t['role']!r}; the "
                          f"specification is about {SUBJECT_CELL} ({role_of(t['cell'])})")
    if t["corners"] not in CORNER_SETS:
        raise RecordError(f"{where}: corners {t['corners']!r} is not one of {CORNER_SETS}")
    if not _HASH.fullmatch(t["commit"]):
        raise RecordError(f"{where}: commit {t['commit']!r} is not a full, clean commit hash")
    if f"--corners {t['corners']}" not in t["command"] or t["cell"] not in t["command"]:
        raise RecordError(f"{where}: command {t['command']!r} does not run {t['cell']} "
                          f"at the {t['corners']} corners")
    return MetRecord(t["cell"], t["role"], t["corners"], tuple(met), t["command"],
                     t["commit"], t["report"])


def load(path: Path | str, binding_ids: set[str]) -> list[MetRecord]:
    """Every [[record]] of the met record file; raises RecordError if it cannot be trusted."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise RecordError(f"{path}: file not found") from exc
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise RecordError(f"{path}: not valid TOML: {exc}") from exc
    if set(data) != {"record"} or not isinstance(data["record"], list):
        raise RecordError(f"{path}: expected only [[record]] tables, got {sorted(data)}")
    out = [_record(t, f"{path} [[record]] #{i + 1}", set(binding_ids))
           for i, t in enumerate(data["record"])]
    keys = [(r.cell, r.corners) for r in out]
    if len(set(keys)) != len(keys):
        raise RecordError(f"{path}: two records for one cell and corner set: {keys}")
    return out


def met_rows(records: list[MetRecord], cell: str) -> set[str]:
    """Binding rows that any record of ``cell`` holds met (the rows its regression gate guards)."""
    return {row for r in records if r.cell == cell for row in r.met}


def subject_met_rows(records: list[MetRecord]) -> set[str]:
    """Rows met on the LNA itself: the only rows that leave the list of unmet figures."""
    return {row for r in records if r.role == "subject" for row in r.met}


# ---------------------------------------------------------------- freshness against git

def _git(root: Path, *args: str) -> subprocess.CompletedProcess:
    try:
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    except OSError as exc:
        raise RecordError(f"git cannot run in {root}: {exc}") from exc


def cell_sources(cell: str, root: Path) -> list[str]:
    """Repository paths of the cell's source: every dalnac module that importing its design
    module loads (in a fresh interpreter, from ``root``/src), plus the bench templates when the
    bench runner is among them (the design sizes from an operating point)."""
    code = ("import importlib, sys; importlib.import_module(sys.argv[1]); "
            "print('\\n'.join(m.__file__ for n, m in sorted(sys.modules.items()) "
            "if n.split('.')[0] == 'dalnac' and getattr(m, '__file__', None)))")
    p = subprocess.run([sys.executable, "-c", code, DESIGN_MODULE.format(cell=cell)],
                       cwd=root, capture_output=True, text=True,
                       env={**os.environ, "PYTHONPATH": str(root / "src")})
    if p.returncode != 0:
        raise RecordError(f"cannot import the design of {cell}: {p.stderr.strip()[-500:]}")
    src = (root / "src").resolve()
    files = [Path(f).resolve() for f in p.stdout.split()]
    outside = [f for f in files if not f.is_relative_to(src)]
    if outside:
        raise RecordError(f"{cell}: dalnac modules imported from outside {src}: {outside}")
    paths = sorted(str(f.relative_to(root.resolve())) for f in files)
    if "src/dalnac/benches/runner.py" in paths:
        paths.append("src/dalnac/benches/templates")
    return paths


def last_change(root: Path, paths: list[str]) -> str:
    """Full hash of the newest commit that touched any of ``paths``."""
    p = _git(root, "log", "-1", "--format=%H", "--", *paths)
    if p.returncode != 0 or not _HASH.fullmatch(p.stdout.strip()):
        raise RecordError(f"git log gives no last change of {paths} in {root}: "
                          f"{p.stderr.strip() or p.stdout.strip() or 'no commit'}")
    return p.stdout.strip()


def stale_reason(record: MetRecord, root: Path) -> str | None:
    """Why ``record`` cannot stand (its commit unknown, or older than the last change to its
    cell's source), or None when its run is at or after that change. Outside a git checkout
    this cannot be told: RecordError."""
    p = _git(root, "rev-parse", "--show-toplevel")
    if p.returncode != 0 or Path(p.stdout.strip()).resolve() != Path(root).resolve():
        raise RecordError(f"{root} is not the top of a git checkout: "
                          f"{p.stderr.strip() or p.stdout.strip()}")
    if _git(root, "cat-file", "-e", f"{record.commit}^{{commit}}").returncode != 0:
        return f"commit {record.commit} is not in this repository"
    last = last_change(root, cell_sources(record.cell, root))
    p = _git(root, "merge-base", "--is-ancestor", last, record.commit)
    if p.returncode == 1:
        return (f"the run at {record.commit[:12]} is older than the last change to "
                f"{record.cell}'s source ({last[:12]})")
    if p.returncode != 0:
        raise RecordError(f"git merge-base failed: {p.stderr.strip()}")
    return None
