"""DRC sign-off: the kit's KLayout DRC deck (run_drc.py) and a count read from its report.

What is run: every rule table of ihp-sg13g2.drc (FEOL, BEOL, pin, forbidden, off-grid, angle),
the extra rules (rule_decks/sg13g2_maximal.drc) and the antenna rules (rule_decks/antenna.drc,
--antenna); density is left out (--no_density): it is judged only on a finished tile.

With --mp=1 run_drc.py runs three KLayout jobs (main, antenna, sg13g2_maximal), each writing
'<stem>_<top>_<job>.lyrdb', then merges them into '<stem>_<top>_full.lyrdb' and deletes the
parts (with --mp>1 it runs one job per table plus antenna and sg13g2_maximal, and a job that
fails is only logged). The verdict is the number of items in the merged report. Its exit code
is never the verdict: it is 1 both for violations and for a crash. A missing layout, a missing
or unreadable report, a report without a categories section, an item whose category is not
declared, a job whose categories are absent from the merged report, or a crash raise DrcError.
read_markers gives, per rule, the bounding box of each marker (read with klayout.rdb), for
checks of where a rule fired.

Measured on this machine (KLayout 0.30.8): a two-transistor cell took 16 s with --mp=1 and
66 s with --mp=2; a flat 120 um x 143 um array of 56k polygons took 40 s with --mp=1 and
84 s with --mp=2 (one KLayout start per table). So --mp=1 is used; ``cores`` only sets the
deck's thread count (--density_thr), which its tiled steps use.
"""
from __future__ import annotations

import collections
import dataclasses
import functools
import re
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

from dalnac import pdk
from dalnac.signoff.kitrun import run_logged

JOBS = ("main", "antenna", "sg13g2_maximal")
"""The KLayout jobs run_drc.py starts with --mp=1 and --antenna --no_density."""

_CRASH_MARKS = ("Traceback (most recent call last)", "generated an exception",
                "did not generate any result database", "CalledProcessError")


class DrcError(RuntimeError):
    """DRC could not be run or its report could not be read; never a count of 0."""


@dataclasses.dataclass(frozen=True)
class DrcResult:
    """count: violation markers in the merged report; by_rule: rule name -> markers (only
    rules with markers); report: the merged .lyrdb; seconds: wall time of the kit run, s."""

    count: int
    by_rule: dict[str, int]
    report: Path
    seconds: float


_OUTPUT = re.compile(r"\.output\(\s*['\"]([^'\"#]+)['\"]")


@functools.cache
def _deck_rules() -> dict[str, frozenset[str]]:
    """Fixed rule names each job's deck outputs (names built at run time are left out)."""
    root = pdk.klayout_tech_dir() / "drc" / "rule_decks"

    def names(paths) -> frozenset[str]:
        out: set[str] = set()
        for p in paths:
            out.update(_OUTPUT.findall(p.read_text(errors="replace")))
        return frozenset(out)

    table_dirs = ("feol", "beol", "pin", "forbidden", "geometry")
    got = {
        "main": names(p for d in table_dirs for p in sorted((root / d).glob("*.drc"))),
        "antenna": names([root / "antenna.drc"]),
        "sg13g2_maximal": names([root / "sg13g2_maximal.drc"]),
    }
    for job, rules in got.items():
        if not rules:
            raise DrcError(f"no rule names found in the kit's {job} deck under {root}")
    return got


def _job_of(rule: str, decks: dict[str, frozenset[str]]) -> str | None:
    for job, rules in decks.items():
        if rule in rules:
            return job
    if rule.startswith("Ant."):
        return "antenna"
    return None


def _item_category(text: str | None) -> str:
    """'M1.b' or 'A'.'b' (a sub-category path) -> M1.b or A.b."""
    if text is None:
        raise DrcError("report item without a category")
    parts = re.findall(r"'((?:[^'\\]|\\.)*)'|([^.']+)", text.strip())
    if not parts:
        raise DrcError(f"report item with an unreadable category {text!r}")
    return ".".join(a or b for a, b in parts)


def read_lyrdb(report: Path, jobs: tuple[str, ...] = JOBS) -> tuple[int, dict[str, int]]:
    """(count, by_rule) from a KLayout report database; raise DrcError if it cannot decide.

    Every job in ``jobs`` must have left at least one of its categories in the report (a job
    that did not run leaves none), and every item must name a declared category.
    """
    report = Path(report)
    if not report.is_file() or report.stat().st_size == 0:
        raise DrcError(f"DRC report missing or empty: {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as exc:
        raise DrcError(f"DRC report unreadable (truncated?): {report}: {exc}") from exc
    if root.tag != "report-database":
        raise DrcError(f"not a KLayout report database: {report}")
    cats = root.find("categories")
    items = root.find("items")
    if cats is None:
        raise DrcError(f"DRC report has no categories section: {report}")
    if items is None:
        raise DrcError(f"DRC report has no items section: {report}")
    declared: set[str] = set()

    def walk(node: ET.Element, prefix: str) -> None:
        for cat in node.findall("category"):
            name = cat.findtext("name")
            if not name:
                raise DrcError(f"DRC report has a category without a name: {report}")
            full = f"{prefix}{name}"
            declared.add(full)
            sub = cat.find("categories")
            if sub is not None:
                walk(sub, full + ".")

    walk(cats, "")
    if not declared:
        raise DrcError(f"DRC report declares no categories: {report}")
    decks = _deck_rules()
    ran = {_job_of(name, decks) for name in declared}
    missing = [j for j in jobs if j not in ran]
    if missing:
        raise DrcError(f"DRC report lacks every category of job(s) {missing} (did they run?): {report}")
    counts: collections.Counter[str] = collections.Counter()
    for item in items.findall("item"):
        cat = _item_category(item.findtext("category"))
        if cat not in declared:
            raise DrcError(f"DRC report item names undeclared category {cat!r}: {report}")
        counts[cat] += 1
    return sum(counts.values()), dict(sorted(counts.items()))


MarkerBox = tuple[float, float, float, float]
"""(x0, y0, x1, y1) of one marker, um, in the top cell's frame."""

_MAX_DEPTH = 64
"""Deepest chain of cell references followed from a marker's cell up to the top cell."""


def _value_bbox(v) -> kdb.DBox | None:
    """Bounding box of one geometric item value, um; None for a string or number value."""
    for test, get in (("is_edge_pair", "edge_pair"), ("is_edge", "edge"), ("is_polygon", "polygon"),
                      ("is_box", "box"), ("is_path", "path")):
        if getattr(v, test)():
            return getattr(v, get)().bbox()
    if v.is_text():
        pt = v.text().position()
        return kdb.DBox(pt, pt)
    return None


def read_markers(report: Path, jobs: tuple[str, ...] = JOBS) -> dict[str, list[MarkerBox]]:
    """Rule name -> bounding box of each of its markers, um, in the top cell's frame (a
    marker in a child cell once per placement the report records for it); raise DrcError
    if it cannot decide.

    The report is first read by :func:`read_lyrdb` (same checks), then by klayout.rdb: every
    item must carry a geometric value and lie in the top cell or in a cell the report places
    in it, and the items per rule must be the ones read_lyrdb counted.
    """
    _, by_rule = read_lyrdb(report, jobs)
    db = krdb.ReportDatabase("")
    try:
        db.load(str(report))
    except RuntimeError as exc:
        raise DrcError(f"DRC report not readable by klayout.rdb: {report}: {exc}") from exc
    top = db.top_cell_name
    if not top:
        raise DrcError(f"DRC report names no top cell: {report}")
    cells = {c.rdb_id(): c for c in db.each_cell()}

    def frames(cell_id: int, depth: int) -> list[kdb.DCplxTrans]:
        cell = cells.get(cell_id)
        if cell is None:
            raise DrcError(f"DRC report item or reference names an unknown cell id {cell_id}: {report}")
        if cell.name() == top:
            return [kdb.DCplxTrans()]
        refs = list(cell.each_reference())
        if not refs or depth >= _MAX_DEPTH:
            raise DrcError(f"DRC report cell {cell.qname()!r} is not placed in top cell {top!r}: {report}")
        return [up * r.trans for r in refs for up in frames(r.parent_cell_id, depth + 1)]

    out: dict[str, list[MarkerBox]] = {}
    items: collections.Counter[str] = collections.Counter()
    for item in db.each_item():
        rule = _item_category(db.category_by_id(item.category_id()).path())
        boxes = [b for b in (_value_bbox(v) for v in item.each_value()) if b is not None]
        if not boxes:
            raise DrcError(f"DRC report item of {rule} carries no shape: {report}")
        bbox = boxes[0]
        for b in boxes[1:]:
            bbox += b
        items[rule] += 1
        for f in frames(item.cell_id(), 0):
            m = f * bbox
            out.setdefault(rule, []).append((m.left, m.bottom, m.right, m.top))
    if dict(sorted(items.items())) != by_rule:
        raise DrcError(f"DRC report read two ways disagrees: {dict(items)} vs {by_rule}: {report}")
    return dict(sorted(out.items()))


def _check_path(p: Path, what: str) -> None:
    if any(ch.isspace() or ch in "'\"" for ch in str(p)):
        raise DrcError(f"{what} path has white space or quotes, which run_drc.py cannot pass: {p}")


def run_drc(gds: Path, topcell: str, run_dir: Path, cores: int = 2,
            timeout_s: float | None = None) -> DrcResult:
    """Run the kit's full DRC (all tables, extra rules, antenna; no density) on ``topcell``."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise DrcError(f"layout not found: {gds}")
    if cores < 1:
        raise DrcError(f"cores must be >= 1, got {cores}")
    _check_path(gds, "layout")
    _check_path(run_dir, "run folder")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise DrcError(f"cannot read layout {gds}: {exc}") from exc
    if ly.cell(topcell) is None:
        raise DrcError(f"cell {topcell!r} not in {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    prefix = f"{gds.stem}_{topcell}_"
    for old in run_dir.glob(f"{prefix}*.lyrdb"):
        old.unlink()  # a stale report must never be read as this run's
    report = run_dir / f"{prefix}full.lyrdb"
    cmd = [pdk.kit_python(), str(pdk.drc_script()), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--run_mode=deep", "--antenna", "--no_density", "--mp=1",
           f"--density_thr={cores}"]
    rc, seconds, out = run_logged(cmd, run_dir, "run_drc.out", timeout_s, DrcError)
    log = out.read_text(errors="replace")
    if rc not in (0, 1):
        raise DrcError(f"run_drc.py crashed (exit {rc}); see {out}")
    for mark in _CRASH_MARKS:
        if mark in log:
            raise DrcError(f"run_drc.py reported a failure ({mark!r}); see {out}")
    for job in JOBS:
        if not (run_dir / f"{prefix}{job}.log").is_file():
            raise DrcError(f"DRC job {job} left no log in {run_dir}; see {out}")
    count, by_rule = read_lyrdb(report)
    if rc == 1 and count == 0:
        raise DrcError(f"run_drc.py exited 1 but its report holds no violation; see {out}")
    if rc == 0 and count != 0:
        raise DrcError(f"run_drc.py exited 0 but its report holds {count} markers; see {out}")
    return DrcResult(count, by_rule, report, seconds)
