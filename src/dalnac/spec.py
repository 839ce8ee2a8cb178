"""The binding specification (uwb-lna.toml) and the project's own copy of its limits.

``load_spec`` reads the specification file: by default ``../shared/specification/uwb-lna.toml``
beside the repository root, or the path in $DALNAC_SPEC. ``load_limits`` reads the project's
copy, ``limits.toml`` in this package, which is what the judge judges with; a test compares
the two with ``differences``. Frequencies in GHz (steps in MHz), levels in dBm, power in mW.
A missing, garbled or incomplete file raises SpecError; unknown keys are refused too, so a
field added to the specification cannot go unnoticed.
"""
from __future__ import annotations

import dataclasses
import itertools
import os
import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from dalnac.figures import Corner

SPEC_ENV = "DALNAC_SPEC"


class SpecError(ValueError):
    """The specification or the limits copy is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Row:
    """One binding or stretch row. sense 'min': least value >= limit (> if strict);
    'max': greatest value <= limit (< if strict). low/high_ghz: the row's own range, if any."""

    id: str
    sense: str
    limit: float
    unit: str
    strict: bool = False
    over: str = ""
    low_ghz: float | None = None
    high_ghz: float | None = None
    figure: str = field(default="", compare=False)   # description; only the spec file has it


@dataclass(frozen=True)
class Band:
    """The band every band row holds over (GHz) and the coarsest step a judged sweep may have (MHz)."""

    low_ghz: float
    high_ghz: float
    max_step_mhz: float


@dataclass(frozen=True)
class TwoTone:
    """How IIP3 is measured: tone f1 (GHz), spacing (MHz), highest level per tone (dBm)."""

    f1_ghz: float
    spacing_mhz: float
    max_level_dbm: float
    min_points: int
    convergence_db: float


@dataclass(frozen=True)
class Corners:
    """Corner-library sections: the typical combination, each library's sections, and how
    many extreme combinations CI must run at least."""

    typical: Corner
    mos: tuple[str, ...]
    res: tuple[str, ...]
    cap: tuple[str, ...]
    ci_min_extremes: int

    @property
    def extremes(self) -> tuple[Corner, ...]:
        """Every combination of one non-typical section of each library (16 for the spec)."""
        t = self.typical
        return tuple(Corner(m, r, c) for m, r, c in itertools.product(
            [m for m in self.mos if m != t.mos], [r for r in self.res if r != t.res],
            [c for c in self.cap if c != t.cap]))


@dataclass(frozen=True)
class MonteCarlo:
    ci_samples: int
    full_samples: int
    figures: tuple[str, ...]


@dataclass(frozen=True)
class Limits:
    """Everything the judge needs: rows, band, two-tone set-up, corners, Monte Carlo counts."""

    binding: tuple[Row, ...]
    stretch: tuple[Row, ...]
    band: Band
    two_tone: TwoTone
    corners: Corners
    monte_carlo: MonteCarlo

    def row(self, row_id: str) -> Row:
        for r in self.binding + self.stretch:
            if r.id == row_id:
                return r
        raise SpecError(f"no row {row_id!r} in the limits")


@dataclass(frozen=True)
class Cell:
    id: str
    what: str
    phase: int = 1


@dataclass(frozen=True)
class Fault:
    id: str
    what: str
    caught_by: tuple[str, ...]
    only: bool = False


@dataclass(frozen=True)
class Spec:
    """The whole specification file."""

    title: str
    process: str
    supply_v: float
    z0_ohm: float
    temperature_c: float
    limits: Limits
    cells: tuple[Cell, ...]
    faults: tuple[Fault, ...]


# ---------------------------------------------------------------- parsing helpers

def _keys(table: dict, where: str, required: set[str], optional: set[str] = frozenset()) -> None:
    if not isinstance(table, dict):
        raise SpecError(f"{where}: expected a table, got {type(table).__name__}")
    missing = required - table.keys()
    unknown = table.keys() - required - optional
    if missing:
        raise SpecError(f"{where}: missing {sorted(missing)}")
    if unknown:
        raise SpecError(f"{where}: unknown keys {sorted(unknown)}")


def _num(table: dict, key: str, where: str) -> float:
    v = table[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(f"{where}.{key}: {v!r} is not a number")
    return float(v)


def _int(table: dict, key: str, where: str) -> int:
    v = table[key]
    if isinstance(v, bool) or not isinstance(v, int):
        raise SpecError(f"{where}.{key}: {v!r} is not an integer")
    return v


def _str(table: dict, key: str, where: str) -> str:
    v = table[key]
    if not isinstance(v, str) or not v:
        raise SpecError(f"{where}.{key}: {v!r} is not a non-empty string")
    return v


def _strs(table: dict, key: str, where: str) -> tuple[str, ...]:
    v = table[key]
    if not isinstance(v, list) or not v or not all(isinstance(s, str) and s for s in v):
        raise SpecError(f"{where}.{key}: {v!r} is not a list of names")
    return tuple(v)


def _rows(data: dict, key: str) -> tuple[Row, ...]:
    rows = data[key]
    if not isinstance(rows, list) or not rows:
        raise SpecError(f"[[{key}]]: no rows")
    out = []
    for i, t in enumerate(rows):
        where = f"[[{key}]] #{i + 1}"
        _keys(t, where, {"id", "sense", "limit", "unit"},
              {"figure", "strict", "over", "low_ghz", "high_ghz"})
        where = f"[[{key}]] {t['id']!r}"
        if t["sense"] not in ("min", "max"):
            raise SpecError(f"{where}: sense {t['sense']!r} is neither 'min' nor 'max'")
        strict = t.get("strict", False)
        if not isinstance(strict, bool):
            raise SpecError(f"{where}: strict {strict!r} is not true/false")
        if ("low_ghz" in t) != ("high_ghz" in t):
            raise SpecError(f"{where}: low_ghz and high_ghz come together")
        low = _num(t, "low_ghz", where) if "low_ghz" in t else None
        high = _num(t, "high_ghz", where) if "high_ghz" in t else None
        if low is not None and not low < high:
            raise SpecError(f"{where}: low_ghz {low} is not below high_ghz {high}")
        unit = t["unit"]
        if not isinstance(unit, str):
            raise SpecError(f"{where}: unit {unit!r} is not a string")
        out.append(Row(id=_str(t, "id", where), sense=t["sense"], limit=_num(t, "limit", where),
                       unit=unit, strict=strict, over=str(t.get("over", "")), low_ghz=low,
                       high_ghz=high, figure=str(t.get("figure", ""))))
    ids = [r.id for r in out]
    if len(set(ids)) != len(ids):
        raise SpecError(f"[[{key}]]: repeated ids in {ids}")
    return tuple(out)


def parse_limits(data: dict) -> Limits:
    """Limits from a parsed TOML table (the spec file's or the copy's)."""
    b = data["band"]
    _keys(b, "[band]", {"low_ghz", "high_ghz", "max_step_mhz"})
    band = Band(*(_num(b, k, "[band]") for k in ("low_ghz", "high_ghz", "max_step_mhz")))
    if not 0 < band.low_ghz < band.high_ghz or band.max_step_mhz <= 0:
        raise SpecError(f"[band]: {band} is not a band")
    t = data["two_tone"]
    _keys(t, "[two_tone]", {"f1_ghz", "spacing_mhz", "max_level_dbm", "min_points", "convergence_db"})
    two_tone = TwoTone(_num(t, "f1_ghz", "[two_tone]"), _num(t, "spacing_mhz", "[two_tone]"),
                       _num(t, "max_level_dbm", "[two_tone]"), _int(t, "min_points", "[two_tone]"),
                       _num(t, "convergence_db", "[two_tone]"))
    c = data["corners"]
    _keys(c, "[corners]", {"typical", "mos", "res", "cap", "ci_min_extremes"})
    _keys(c["typical"], "[corners].typical", {"mos", "res", "cap"})
    typical = Corner(*(_str(c["typical"], k, "[corners].typical") for k in ("mos", "res", "cap")))
    corners = Corners(typical, _strs(c, "mos", "[corners]"), _strs(c, "res", "[corners]"),
                      _strs(c, "cap", "[corners]"), _int(c, "ci_min_extremes", "[corners]"))
    for lib in ("mos", "res", "cap"):
        if getattr(typical, lib) not in getattr(corners, lib):
            raise SpecError(f"[corners]: typical {lib} section is not in the {lib} list")
    m = data["monte_carlo"]
    _keys(m, "[monte_carlo]", {"ci_samples", "full_samples", "figures"})
    mc = MonteCarlo(_int(m, "ci_samples", "[monte_carlo]"), _int(m, "full_samples", "[monte_carlo]"),
                    _strs(m, "figures", "[monte_carlo]"))
    return Limits(_rows(data, "binding"), _rows(data, "stretch"), band, two_tone, corners, mc)


def _read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except FileNotFoundError as exc:
        raise SpecError(f"{path}: file not found") from exc
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise SpecError(f"{path}: not valid TOML: {exc}") from exc


# ---------------------------------------------------------------- loaders

def repo_root() -> Path:
    """The repository this package sits in (src/dalnac/ -> two levels up)."""
    root = Path(__file__).resolve().parents[2]
    if not (root / "pyproject.toml").is_file():
        raise SpecError(f"cannot find the repository root above {__file__}; set ${SPEC_ENV}")
    return root


def spec_path() -> Path:
    """$DALNAC_SPEC if set, else <repo>/../shared/specification/uwb-lna.toml."""
    env = os.environ.get(SPEC_ENV)
    if env:
        return Path(env)
    return repo_root().parent / "shared" / "specification" / "uwb-lna.toml"


_LIMIT_KEYS = {"band", "two_tone", "corners", "binding", "stretch", "monte_carlo"}
_SPEC_KEYS = _LIMIT_KEYS | {"title", "process", "supply_v", "z0_ohm", "temperature_c",
                            "cell", "fault"}


def load_spec(path: Path | str | None = None) -> Spec:
    """Read the specification file (default: :func:`spec_path`)."""
    path = Path(path) if path is not None else spec_path()
    data = _read_toml(path)
    try:
        _keys(data, str(path), _SPEC_KEYS)
        cells = []
        for i, t in enumerate(data["cell"]):
            _keys(t, f"[[cell]] #{i + 1}", {"id", "what"}, {"phase"})
            cells.append(Cell(_str(t, "id", "[[cell]]"), _str(t, "what", "[[cell]]"),
                              _int(t, "phase", "[[cell]]") if "phase" in t else 1))
        faults = []
        for i, t in enumerate(data["fault"]):
            _keys(t, f"[[fault]] #{i + 1}", {"id", "what", "caught_by"}, {"only"})
            only = t.get("only", False)
            if not isinstance(only, bool):
                raise SpecError(f"[[fault]] {t['id']!r}: only {only!r} is not true/false")
            faults.append(Fault(_str(t, "id", "[[fault]]"), _str(t, "what", "[[fault]]"),
                                _strs(t, "caught_by", "[[fault]]"), only))
        return Spec(title=_str(data, "title", ""), process=_str(data, "process", ""),
                    supply_v=_num(data, "supply_v", ""), z0_ohm=_num(data, "z0_ohm", ""),
                    temperature_c=_num(data, "temperature_c", ""), limits=parse_limits(data),
                    cells=tuple(cells), faults=tuple(faults))
    except (KeyError, TypeError, AttributeError) as exc:
        raise SpecError(f"{path}: incomplete or garbled: {exc!r}") from exc


def load_limits(path: Path | str | None = None) -> Limits:
    """Read the project's copy of the limits (default: limits.toml in this package)."""
    if path is None:
        with resources.as_file(resources.files("dalnac") / "limits.toml") as p:
            return load_limits(p)
    data = _read_toml(Path(path))
    try:
        _keys(data, str(path), _LIMIT_KEYS)
        return parse_limits(data)
    except (KeyError, TypeError, AttributeError) as exc:
        raise SpecError(f"{path}: incomplete or garbled: {exc!r}") from exc


def differences(a, b, where: str = "limits") -> list[str]:
    """Every compared field where ``a`` and ``b`` differ, as 'path: a != b' lines."""
    if dataclasses.is_dataclass(a) and type(a) is type(b):
        return [d for f in dataclasses.fields(a) if f.compare
                for d in differences(getattr(a, f.name), getattr(b, f.name), f"{where}.{f.name}")]
    if isinstance(a, tuple) and isinstance(b, tuple) and type(a) is type(b) is tuple:
        if len(a) != len(b):
            return [f"{where}: {len(a)} entries != {len(b)}"]
        return [d for i, (x, y) in enumerate(zip(a, b))
                for d in differences(x, y, f"{where}[{getattr(x, 'id', i)}]")]
    return [] if (type(a) is type(b) and a == b) else [f"{where}: {a!r} != {b!r}"]
