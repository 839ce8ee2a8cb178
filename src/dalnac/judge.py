"""The specification judge: figures at every corner -> one row per binding and stretch row.

Worst value over band and corners (least for sense 'min', greatest for 'max'), its corner and
frequency, the limit and the margin (signed, positive = met). Units as in dalnac.figures.
Band rows use the points with low_ghz <= f <= high_ghz; a sweep that lacks a band edge or has
a step coarser than max_step_mhz leaves its row undecided, and so does a NaN or missing figure.
Undecided is never met. The limits come from the project's copy (dalnac/limits.toml); the
cells and faults still to build come from the specification file.

The specification's rows are about the LNA (dalnac.records.SUBJECT_CELL). Figures of any other
cell are a stand-in's: its table is printed under a STAND-IN heading, and every binding and
stretch row, AREA and Monte Carlo stay in the list of unmet figures until the LNA meets them.
A stand-in's met record still gates its own regressions.

CLI: python -m dalnac.judge --figures build/<cell>/figures.json [--area-mm2 X]
     [--record reports/met.toml] [--md out.md]     (or --no-figures REASON)
Exit 0: judged, no regression against the cell's met records; 1: a row of one of them is now
missed; 2: judging could not run (missing or garbled input, too few corners, an undecided
binding row, a met record that cannot be trusted).
"""
from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dalnac import figures as figures_io
from dalnac import records as records_io
from dalnac.figures import CornerFigures
from dalnac.records import SUBJECT_CELL, RecordError, role_of
from dalnac.spec import (Corners, Limits, Row, Spec, SpecError, load_limits, load_spec,
                         repo_root)

EDGE_TOL_GHZ = 1e-9
"""1 Hz: a band edge must lie on the grid exactly, up to floating-point rounding."""
DELTA_LIMIT = 1.0
"""|Delta| < 1, from the K row of the specification ('with |Delta| < 1')."""
SWEEP_OF = {"S21": "s21_db", "S11": "s11_db", "NF": "nf_db",
            "S21_UWB": "s21_db", "S11_UWB": "s11_db", "NF_LOW": "nf_db"}


class JudgeError(ValueError):
    """Judging cannot run: too few corners, an unknown row, a garbled record."""


class _Undecided(Exception):
    """One row cannot be judged (its reason is printed)."""


@dataclass(frozen=True)
class Term:
    """The worst value of one figure: at corner (name) and freq_ghz (None for DC / layout)."""

    label: str
    value: float
    corner: str
    freq_ghz: float | None
    sense: str
    limit: float
    strict: bool

    @property
    def margin(self) -> float:
        """Signed distance to the limit, positive = met, in the row's unit."""
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    @property
    def met(self) -> bool:
        return self.margin > 0 if self.strict else self.margin >= 0


@dataclass(frozen=True)
class RowResult:
    """One judged row. status: 'met', 'missed', 'undecided' or 'not measured'. The K row has
    two terms (worst K, worst |Delta|); every other judged row has one."""

    kind: str
    row: Row
    status: str
    terms: tuple[Term, ...] = ()
    reason: str = ""

    @property
    def id(self) -> str:
        return self.row.id

    @property
    def met(self) -> bool:
        return self.status == "met"

    @property
    def value(self) -> float | None:
        return self.terms[0].value if self.terms else None

    @property
    def corner(self) -> str | None:
        return self.terms[0].corner if self.terms else None

    @property
    def freq_ghz(self) -> float | None:
        return self.terms[0].freq_ghz if self.terms else None

    @property
    def margin(self) -> float | None:
        return min(t.margin for t in self.terms) if self.terms else None


@dataclass(frozen=True)
class Table:
    binding: tuple[RowResult, ...]
    stretch: tuple[RowResult, ...]

    def row(self, row_id: str) -> RowResult:
        for r in self.binding + self.stretch:
            if r.id == row_id:
                return r
        raise KeyError(row_id)


@dataclass(frozen=True)
class Unmet:
    """One line of the unmet list: kind (binding, stretch, cell, fault, monte_carlo), id, the worst
    figure if there is one, and why it is listed."""

    kind: str
    id: str
    figure: str
    reason: str


# ---------------------------------------------------------------- corners and sweeps

def check_corners(figures: list[CornerFigures], corners: Corners) -> None:
    """Raise JudgeError unless the figures hold the typical corner and at least
    ci_min_extremes of the extreme combinations, each corner once, all of known sections."""
    names = [f.corner.name for f in figures]
    if len(set(names)) != len(names):
        raise JudgeError(f"a corner appears twice in {names}")
    for f in figures:
        for lib in ("mos", "res", "cap"):
            if getattr(f.corner, lib) not in getattr(corners, lib):
                raise JudgeError(f"corner {f.corner.name}: {lib} section not in the specification")
    have = {f.corner for f in figures}
    if corners.typical not in have:
        raise JudgeError(f"figures lack the typical corner {corners.typical.name}")
    extremes = have & set(corners.extremes)
    if len(extremes) < corners.ci_min_extremes:
        raise JudgeError(f"figures hold {len(extremes)} extreme corner combinations; "
                         f"at least {corners.ci_min_extremes} are required")


def _has(freqs: list[float], f: float) -> bool:
    return any(abs(x - f) <= EDGE_TOL_GHZ for x in freqs)


def grid_problem(freqs: list[float], low: float, high: float, max_step_mhz: float) -> str | None:
    """Why a sweep (GHz) cannot be judged over [low, high] GHz, or None if it can."""
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        return "frequencies are not strictly increasing"
    for edge in (low, high):
        if not _has(freqs, edge):
            return f"grid lacks the edge {edge:g} GHz"
    inside = [f for f in freqs if low - EDGE_TOL_GHZ <= f <= high + EDGE_TOL_GHZ]
    for a, b in zip(inside, inside[1:]):
        if (b - a) * 1e3 > max_step_mhz + 1e-6:
            return f"step {(b - a) * 1e3:g} MHz at {a:g} GHz is coarser than {max_step_mhz:g} MHz"
    return None


def _term(label: str, points: list[tuple], sense: str, limit: float, strict: bool) -> Term:
    """Worst of (value, corner, freq) points; a NaN, infinite or missing value is undecided."""
    for v, corner, f in points:
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            where = f" at {f:g} GHz" if f is not None else ""
            raise _Undecided(f"{label} is {v!r} at {corner}{where}")
    if not points:
        raise _Undecided(f"{label}: no points")
    pick = min if sense == "min" else max          # first of equal values wins
    v, corner, f = pick(points, key=lambda p: p[0])
    return Term(label, float(v), corner, f, sense, limit, strict)


def _sweep_term(figs: list[CornerFigures], attr: str, label: str, low: float, high: float,
                sense: str, limit: float, strict: bool, max_step_mhz: float,
                magnitude: bool = False) -> Term:
    points = []
    for cf in figs:
        sw = getattr(cf, attr, None)
        if sw is None:
            raise _Undecided(f"{label}: no {attr} sweep at {cf.corner.name}")
        problem = grid_problem(list(sw.freq_ghz), low, high, max_step_mhz)
        if problem:
            raise _Undecided(f"{label} at {cf.corner.name}: {problem}")
        points += [(abs(v) if magnitude else v, cf.corner.name, f)
                   for f, v in zip(sw.freq_ghz, sw.values)
                   if low - EDGE_TOL_GHZ <= f <= high + EDGE_TOL_GHZ]
    return _term(label, points, sense, limit, strict)


# ---------------------------------------------------------------- rows

def _binding_terms(row: Row, figs: list[CornerFigures], limits: Limits) -> list[Term]:
    band, step = limits.band, limits.band.max_step_mhz
    if row.id in ("S21", "S11", "NF"):
        return [_sweep_term(figs, SWEEP_OF[row.id], row.id, band.low_ghz, band.high_ghz,
                            row.sense, row.limit, row.strict, step)]
    if row.id == "K":
        return [_sweep_term(figs, "k", "K", row.low_ghz, row.high_ghz, row.sense, row.limit,
                            row.strict, step),
                _sweep_term(figs, "delta", "|Delta|", row.low_ghz, row.high_ghz, "max",
                            DELTA_LIMIT, True, step, magnitude=True)]
    if row.id == "IIP3":
        return [_term("IIP3", [(cf.iip3_dbm, cf.corner.name, limits.two_tone.f1_ghz)
                               for cf in figs], row.sense, row.limit, row.strict)]
    if row.id == "PDC":
        return [_term("PDC", [(cf.pdc_mw, cf.corner.name, None) for cf in figs],
                      row.sense, row.limit, row.strict)]
    raise JudgeError(f"the judge does not know how to judge binding row {row.id!r}")


def _stretch_terms(row: Row, figs: list[CornerFigures], limits: Limits,
                   area_mm2: float | None) -> list[Term] | str:
    """Terms of a stretch row, or the reason it is not measured."""
    band, step = limits.band, limits.band.max_step_mhz
    if row.id in ("S21_UWB", "S11_UWB"):
        for cf in figs:
            freqs = list(getattr(cf, SWEEP_OF[row.id]).freq_ghz)
            if not (_has(freqs, row.low_ghz) and _has(freqs, row.high_ghz)):
                return (f"sweep at {cf.corner.name} does not cover "
                        f"{row.low_ghz:g}-{row.high_ghz:g} GHz")
        return [_sweep_term(figs, SWEEP_OF[row.id], row.id, row.low_ghz, row.high_ghz,
                            row.sense, row.limit, row.strict, step)]
    if row.id == "NF_LOW":
        return [_sweep_term(figs, "nf_db", row.id, band.low_ghz, band.high_ghz, row.sense,
                            row.limit, row.strict, step)]
    if row.id == "IIP3_HIGH":
        typ = [cf for cf in figs if cf.corner == limits.corners.typical]
        return [_term(row.id, [(cf.iip3_dbm, cf.corner.name, limits.two_tone.f1_ghz)
                               for cf in typ], row.sense, row.limit, row.strict)]
    if row.id == "AREA":
        if area_mm2 is None:
            return "no layout area given (--area-mm2 not passed)"
        return [_term(row.id, [(area_mm2, "layout", None)], row.sense, row.limit, row.strict)]
    raise JudgeError(f"the judge does not know how to judge stretch row {row.id!r}")


def _result(kind: str, row: Row, terms: list[Term]) -> RowResult:
    missed = [t for t in terms if not t.met]
    if not missed:
        return RowResult(kind, row, "met", tuple(terms))
    reason = "; ".join(f"{t.label} margin {t.margin:+.3g} {row.unit if t.label == row.id else ''}"
                       .rstrip() for t in missed)
    return RowResult(kind, row, "missed", tuple(terms), reason)


def judge(figures: list[CornerFigures], *, limits: Limits | None = None,
          area_mm2: float | None = None) -> Table:
    """Judge every binding and stretch row over the given corners (area in mm2, optional).
    Raises JudgeError if the corners fall short of the typical one plus ci_min_extremes."""
    limits = limits if limits is not None else load_limits()
    figs = list(figures)
    check_corners(figs, limits.corners)
    binding = []
    for row in limits.binding:
        try:
            binding.append(_result("binding", row, _binding_terms(row, figs, limits)))
        except _Undecided as exc:
            binding.append(RowResult("binding", row, "undecided", reason=str(exc)))
    stretch = []
    for row in limits.stretch:
        try:
            terms = _stretch_terms(row, figs, limits, area_mm2)
            stretch.append(RowResult("stretch", row, "not measured", reason=terms)
                           if isinstance(terms, str) else _result("stretch", row, terms))
        except _Undecided as exc:
            stretch.append(RowResult("stretch", row, "undecided", reason=str(exc)))
    return Table(tuple(binding), tuple(stretch))


# ---------------------------------------------------------------- built items, met record

def built_items(root: Path | str) -> tuple[set[str], set[str]]:
    """(cell ids, fault ids) listed in <root>/src/dalnac/built.toml; missing or garbled raises."""
    path = Path(root) / "src" / "dalnac" / "built.toml"
    data = _toml(path)
    out = []
    for key in ("cells", "faults"):
        ids = data.get(key)
        if not isinstance(ids, list) or not all(isinstance(i, str) for i in ids):
            raise SpecError(f"{path}: {key} must be a list of ids, got {ids!r}")
        out.append(set(ids))
    return out[0], out[1]


def listed_notes(root: Path | str) -> tuple[dict[str, str], tuple[Unmet, ...]]:
    """From <root>/src/dalnac/built.toml: notes on faults not planted ({id: text}, table
    'fault_notes', optional) and listed misses (array 'miss' of tables with id, figure and
    reason: test cases and cross-checks that fail and stay in the list). Garbled raises."""
    path = Path(root) / "src" / "dalnac" / "built.toml"
    data = _toml(path)
    notes = data.get("fault_notes", {})
    if not isinstance(notes, dict) or not all(isinstance(k, str) and isinstance(v, str) and v
                                              for k, v in notes.items()):
        raise SpecError(f"{path}: fault_notes must map fault ids to text, got {notes!r}")
    misses = []
    for m in data.get("miss", []):
        if not isinstance(m, dict) or set(m) != {"id", "figure", "reason"} \
                or not all(isinstance(v, str) and v for v in m.values()):
            raise SpecError(f"{path}: a [[miss]] has exactly id, figure and reason (text), "
                            f"got {m!r}")
        misses.append(Unmet("miss", m["id"], m["figure"], m["reason"]))
    return dict(notes), tuple(misses)


def load_met_record(path: Path | str, cell: str) -> set[str]:
    """Binding row ids that the met records (reports/met.toml) of ``cell`` hold met."""
    ids = {r.id for r in load_limits().binding}
    return records_io.met_rows(records_io.load(path, ids), cell)


def check_regressions(table: Table, met_record) -> list[RowResult]:
    """Rows of the met record (ids) that the table no longer meets."""
    ids = set(met_record)
    unknown = ids - {r.id for r in table.binding}
    if unknown:
        raise JudgeError(f"met record names rows that are not binding rows: {sorted(unknown)}")
    return [r for r in table.binding if r.id in ids and not r.met]


def _toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise SpecError(f"{path}: file not found") from exc
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise SpecError(f"{path}: not valid TOML: {exc}") from exc


# ---------------------------------------------------------------- unmet list

def _check_built(spec: Spec, cells: set[str], faults: set[str]) -> None:
    unknown = (set(cells) - {c.id for c in spec.cells}) | (set(faults) - {f.id for f in spec.faults})
    if unknown:
        raise SpecError(f"built items not in the specification: {sorted(unknown)}")


def _rest(spec: Spec, cells: set[str], faults: set[str], notes: dict | None = None,
          misses: tuple = ()) -> list[Unmet]:
    _check_built(spec, cells, faults)
    notes = notes or {}
    unknown = set(notes) - {f.id for f in spec.faults if f.id not in faults}
    if unknown:
        raise SpecError(f"fault notes for faults not in the list: {sorted(unknown)}")
    out = [Unmet("cell", c.id, "", "not built" + (f" (phase {c.phase})" if c.phase != 1 else ""))
           for c in spec.cells if c.id not in cells]
    out += [Unmet("fault", f.id, "", f"not planted (to be caught by {', '.join(f.caught_by)})"
                  + (f"; {notes[f.id]}" if f.id in notes else ""))
            for f in spec.faults if f.id not in faults]
    out += list(misses)
    mc = spec.limits.monte_carlo
    out.append(Unmet("monte_carlo", "MONTE_CARLO", "",
                     f"not built ({mc.ci_samples} CI / {mc.full_samples} full samples of "
                     f"{', '.join(mc.figures)} against the binding limits)"))
    return out


def _describe(r: RowResult) -> str:
    parts = []
    for t in r.terms:
        unit = f" {r.row.unit}" if t.label == r.id and r.row.unit else ""
        at = f", {t.freq_ghz:g} GHz" if t.freq_ghz is not None else ""
        parts.append(f"worst {t.label} {t.value:.4g}{unit} at {t.corner}{at}")
    return "; ".join(parts)


def unmet_items(table: Table, spec: Spec, built_cells=(), built_faults=(), *,
                cell: str = SUBJECT_CELL, notes: dict | None = None,
                misses: tuple = ()) -> list[Unmet]:
    """Every binding row not met, every stretch row not met or not measured, every cell and
    fault of the specification not yet built. When ``cell`` is not the LNA, its table is a
    stand-in's: every binding and stretch row is listed, with the stand-in's worst figure."""
    if role_of(cell) == "subject":
        rows = [Unmet(r.kind, r.id, _describe(r), r.reason or r.status)
                for r in table.binding + table.stretch if not r.met]
    else:
        rows = [Unmet(r.kind, r.id, f"stand-in {cell}: " + (_describe(r) or "no figure"),
                      f"the LNA does not exist yet; the stand-in's row is {r.status}"
                      + (f" ({r.reason})" if r.reason else "") + ", which never counts")
                for r in table.binding + table.stretch]
    return rows + _rest(spec, set(built_cells), set(built_faults), notes, misses)


def unmet_without_figures(reason: str, spec: Spec, built_cells=(), built_faults=(),
                          notes: dict | None = None, misses: tuple = ()) -> list[Unmet]:
    """The unmet list when no figures exist: every row, with ``reason``, then cells, faults and
    listed misses."""
    rows = [Unmet(kind, r.id, "", f"no figures: {reason}")
            for kind, rs in (("binding", spec.limits.binding), ("stretch", spec.limits.stretch))
            for r in rs]
    return rows + _rest(spec, set(built_cells), set(built_faults), notes, misses)


def print_unmet_without_figures(reason: str, *, spec: Spec | None = None,
                                root: Path | None = None, md: Path | None = None) -> list[Unmet]:
    """Print (and optionally write as markdown) the unmet list when no figures exist at all."""
    spec = spec if spec is not None else load_spec()
    root = root if root is not None else repo_root()
    cells, faults = built_items(root)
    items = unmet_without_figures(reason, spec, cells, faults, *listed_notes(root))
    print(format_unmet(items))
    if md is not None:
        Path(md).write_text(to_markdown(None, items, f"No figures: {reason}"))
    return items


# ---------------------------------------------------------------- text and markdown

def _limit_text(t: Term) -> str:
    op = (">" if t.sense == "min" else "<") + ("" if t.strict else "=")
    return f"{op} {t.limit:g}"


def _cells(r: RowResult) -> list[list[str]]:
    """Table cells of one row: one line per term, or one line with the reason."""
    if not r.terms:
        return [[r.id, "-", r.row.unit, "-", "-", "-", "-", r.status + f" ({r.reason})"]]
    return [[r.id if i == 0 else "", f"{t.label} {t.value:.4g}" if t.label != r.id else f"{t.value:.4g}",
             r.row.unit if t.label == r.id else "", t.corner,
             f"{t.freq_ghz:g}" if t.freq_ghz is not None else "-", _limit_text(t),
             f"{t.margin:+.4g}", r.status if i == 0 else ("" if t.met else "(missed)")]
            for i, t in enumerate(r.terms)]


HEAD = ["row", "worst", "unit", "corner", "f/GHz", "limit", "margin", "status"]


def format_table(table: Table) -> str:
    """The judged table as aligned text: binding rows, then stretch rows."""
    lines = [HEAD]
    for title, rows in (("binding", table.binding), ("stretch", table.stretch)):
        lines.append([f"-- {title}"] + [""] * (len(HEAD) - 1))
        lines += [c for r in rows for c in _cells(r)]
    widths = [max(len(l[i]) for l in lines if not l[0].startswith("--")) for i in range(len(HEAD))]
    return "\n".join(l[0] if l[0].startswith("--") else
                     "  ".join(c.ljust(w) for c, w in zip(l, widths)).rstrip() for l in lines)


def format_unmet(items: list[Unmet]) -> str:
    """The block headed 'UNMET FIGURES (N):', one line per item."""
    lines = [f"UNMET FIGURES ({len(items)}):"]
    lines += [f"  {u.kind:<12}{u.id:<28}{(u.figure + ' | ') if u.figure else ''}{u.reason}"
              for u in items]
    return "\n".join(lines)


def to_markdown(table: Table | None, items: list[Unmet], header: str) -> str:
    """Markdown: the table (if judged) and the unmet list."""
    out = [f"# dalnac judge", "", header, ""]
    if table is not None:
        out += ["| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
        out += ["| " + " | ".join(c.replace("|", "\\|") for c in cells) + " |"
                for r in table.binding + table.stretch for cells in _cells(r)]
        out.append("")
    out += [f"## Unmet figures ({len(items)})", ""]
    out += [f"- {u.kind} **{u.id}**: {(u.figure + '; ') if u.figure else ''}{u.reason}"
            .replace("|", "\\|") for u in items]
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- CLI

def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m dalnac.judge", description=__doc__.split("\n")[0])
    src = p.add_mutually_exclusive_group(required=True)
    src.add_argument("--figures", type=Path, help="figures.json written by the benches")
    src.add_argument("--no-figures", metavar="REASON", help="list everything as unmet, with REASON")
    p.add_argument("--area-mm2", type=float, help="LNA layout area, mm2")
    p.add_argument("--record", type=Path, help="met record, e.g. reports/met.toml")
    p.add_argument("--md", type=Path, help="also write the result as markdown here")
    p.add_argument("--spec", type=Path, help="specification file (default: $DALNAC_SPEC or shared)")
    args = p.parse_args(argv)

    try:
        spec, limits = load_spec(args.spec), load_limits()
        cells, faults = built_items(repo_root())
        notes, misses = listed_notes(repo_root())
        _check_built(spec, cells, faults)
    except (SpecError, OSError) as exc:
        print(f"JUDGE COULD NOT RUN: {exc}", file=sys.stderr)
        return 2
    if args.no_figures is not None:
        print_unmet_without_figures(args.no_figures, spec=spec, md=args.md)
        return 2

    try:
        cell, figs = figures_io.read(args.figures)
        table = judge(figs, limits=limits, area_mm2=args.area_mm2)
        record = load_met_record(args.record, cell) if args.record else None
        regressions = check_regressions(table, record) if record is not None else []
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as exc:
        reason = f"judging could not run on {args.figures}: {type(exc).__name__}: {exc}"
        print(f"JUDGE COULD NOT RUN: {reason}", file=sys.stderr)
        print_unmet_without_figures(reason, spec=spec, md=args.md)
        return 2

    corners = f"{len(figs)} corners: {', '.join(f.corner.name for f in figs)}"
    if role_of(cell) == "subject":
        header = f"Cell {cell}, {corners}"
    else:
        header = (f"STAND-IN {cell}, {corners}. The specification is about the LNA "
                  f"({SUBJECT_CELL}), which does not exist yet: this table is the stand-in's, "
                  f"judged against the specification's limits, and none of its rows counts "
                  f"as met.")
    items = unmet_items(table, spec, cells, faults, cell=cell, notes=notes, misses=misses)
    print(header, format_table(table), "", format_unmet(items), sep="\n")
    if record is None:
        print("\nNo met record given: regressions not checked.")
    if regressions:
        print(f"\nREGRESSIONS ({len(regressions)}): rows that {args.record} holds met on "
              f"{cell} are now not met:")
        print("\n".join(f"  {r.id}: {r.status}; {r.reason}" for r in regressions))
    undecided = [r for r in table.binding if r.status == "undecided"]
    if undecided:
        print(f"\nUNDECIDED BINDING ROWS ({len(undecided)}): judging could not run for "
              + ", ".join(r.id for r in undecided))
    if args.md is not None:
        args.md.write_text(to_markdown(table, items, header))
    return 2 if undecided else 1 if regressions else 0

if __name__ == "__main__":
    sys.exit(main())
