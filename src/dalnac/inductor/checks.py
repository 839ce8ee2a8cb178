"""The inductor model's figures against independent methods; each fails on a factor of 2.

* L (model, ring expression) against the partial-inductance sum over the drawn centre line
  (:mod:`dalnac.inductor.partial`), within L_REL_TOL;
* DC R (model, centre line) against the square count of the drawn polygons
  (:mod:`dalnac.inductor.squares`), within R_REL_TOL;
* closed-form Q and L at a frequency (1 GHz unless asked) and self-resonance (model) against
  an ngspice two-port of the model's subcircuit text (:mod:`dalnac.inductor.twoport`), within
  TWOPORT_REL_TOL.

A check that cannot run raises (GeometryError, BenchError, CheckError); it never passes.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from dalnac.inductor import partial, squares, twoport
from dalnac.inductor.geometry import Drawn
from dalnac.inductor.model import Model
from dalnac.inductor.path import centre_path

L_REL_TOL = 0.10
R_REL_TOL = 0.05
TWOPORT_REL_TOL = {"L": 0.03, "Q": 0.05, "f_SR": 0.05}
"""Limits of the two-port comparisons: L and Q at the check frequency, self-resonance."""


class CheckError(ValueError):
    """A cross-check failed or could not be judged."""


@dataclass(frozen=True)
class Comparison:
    """The model's ``value`` against an independent ``reference`` (same unit)."""

    name: str
    value: float
    reference: float
    rel_tol: float

    @property
    def error(self) -> float:
        """value / reference - 1."""
        return self.value / self.reference - 1

    @property
    def ok(self) -> bool:
        return abs(self.error) <= self.rel_tol

    @property
    def margin(self) -> float:
        """rel_tol - |error|: how far inside (> 0) or outside (< 0) the limit."""
        return self.rel_tol - abs(self.error)


def compare(name: str, value: float, reference: float, rel_tol: float) -> Comparison:
    """A Comparison; CheckError when either number is not finite or the reference is not > 0."""
    if not (math.isfinite(value) and math.isfinite(reference) and reference > 0):
        raise CheckError(f"{name}: cannot compare {value!r} with {reference!r}")
    return Comparison(name, float(value), float(reference), rel_tol)


def require(found: list[Comparison]) -> list[Comparison]:
    """``found`` if every comparison is within its limit, else CheckError naming each miss."""
    if not found:
        raise CheckError("no comparison to judge")
    bad = [c for c in found if not c.ok]
    if bad:
        raise CheckError("; ".join(f"{c.name}: {c.value:.5g} vs {c.reference:.5g} "
                                   f"({c.error:+.1%}, limit {c.rel_tol:.0%})" for c in bad))
    return found


def l_vs_partial(model: Model, drawn: Drawn) -> Comparison:
    """Model L against the partial-inductance sum over the drawn centre line (H)."""
    return compare("L", model.l_h, partial.partial_l(centre_path(drawn)), L_REL_TOL)


def r_vs_squares(model: Model, drawn: Drawn) -> Comparison:
    """Model DC R against the square count of the drawn polygons (ohm)."""
    return compare("R_dc", model.r_dc, squares.r_dc_squares(drawn), R_REL_TOL)


def vs_twoport(model: Model, run_dir: Path, subckt: str | None = None,
               f_hz: float = twoport.F_CHECK_HZ) -> list[Comparison]:
    """Closed-form L and Q at ``f_hz`` (named 'L(1 GHz)', 'Q(1 GHz)' at 1 GHz) and
    self-resonance against ngspice's two-port of ``subckt`` (default: the model's own
    subcircuit text)."""
    text = model.subckt(twoport.CELL) if subckt is None else subckt
    sim = twoport.simulate(text, run_dir, f_hz)
    f = sim.f_hz
    at = f"({f_hz / 1e9:g} GHz)"
    tol = TWOPORT_REL_TOL
    try:
        f_sr = model.f_sr(twoport.F_STOP_HZ)
    except ValueError as exc:
        raise CheckError(f"closed-form self-resonance: {exc}") from None
    return [compare(f"L{at}", float(model.l_eff(f)[0]), sim.l_h, tol["L"]),
            compare(f"Q{at}", float(model.q(f)[0]), sim.q, tol["Q"]),
            compare("f_SR", f_sr, sim.f_sr_hz, tol["f_SR"])]
