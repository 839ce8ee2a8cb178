"""The spiral model's figures against methods that share none of its code, formulas or geometry
reader; each limit is stated here with its reason, and each check fails on a factor of 2.

* Filament solve (:mod:`dalnac.inductor.filament`, a partial-element solve of the drawn
  polygons read from a GDS with klayout.db):
  - L at DC within L_REL_TOL: the ring of equal area stands for the octagon within about 1 %
    (840 drawn spirals, :mod:`dalnac.inductor.inductance`), and the open ring, the leads as
    bars and the leads' mutual with the turns as circles add up to about 2 %;
  - the two leads' own inductance within LEAD_REL_TOL: Grover's bar expression holds for a bar
    much longer than its section, and the one-turn spirals' leads are two to three widths long
    (it reads about 12 % high on a 20 um wide, 41 um long lead pair);
  - R_dc within R_DC_REL_TOL: the same sheet and cut resistances, the centre line's length
    against the filaments' at the bends and the pins;
  - R at CHECK_HZ within R_AC_REL_TOL (model: crowding in the turns' two-dimensional cross
    section as rings, and the eddy loss; filament solve: the three-dimensional solve plus its
    own eddy loss).
* kpex (the kit's stack, its own 2.5D engine, :mod:`dalnac.inductor.kpexcap`) on a copy cut
  once per turn: the turns' mutual capacitance and the capacitance to the silicon within
  C_REL_TOL. The model's capacitances are fits to a two-dimensional field solve of the ITF
  stack; kpex's 2.5D rules keep 28 % of a free edge's fringe beside a neighbour 2.1 um away
  where the field solve keeps 13 %, count the plate from the top of the ITF's trench oxide
  (1.6 % more per area) and join pieces across corners as boxes; those differences alone come
  to about 10 % of a spiral's capacitance to the silicon, and twice that is the limit.
* ngspice (:mod:`dalnac.inductor.twoport`): the model's closed forms against its own SPICE
  subcircuit (the arithmetic and the SPICE form, not the physics), TWOPORT_REL_TOL.

A check that cannot run raises (GeometryError, BenchError, FilamentError, KpexCapError,
CheckError); it never passes.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path


from dalnac.inductor import twoport
from dalnac.inductor.model import Model

CHECK_HZ = (1e9, 4e9, 10e9)
"""Frequencies the resistance is compared at, Hz."""
L_REL_TOL = 0.03
LEAD_REL_TOL = 0.15
R_DC_REL_TOL = 0.03
R_AC_REL_TOL = 0.10
C_REL_TOL = 0.20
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


def ghz(f_hz: float) -> str:
    """'(4 GHz)' for 4e9."""
    return f"({f_hz / 1e9:g} GHz)"


def vs_filament(model: Model, fil) -> list[Comparison]:
    """L, the leads' L, R_dc and R at CHECK_HZ against a filament solve (a
    :class:`dalnac.inductor.filament.FilamentResult` at CHECK_HZ, with its eddy loss)."""
    if tuple(fil.freqs_hz) != CHECK_HZ:
        raise CheckError(f"the filament solve ran at {fil.freqs_hz}, the check needs {CHECK_HZ}")
    out = [compare("L", model.l_h, fil.l_dc_h, L_REL_TOL),
           compare("L_lead", model.l_lead_h, fil.l_lead_h, LEAD_REL_TOL),
           compare("R_dc", model.r_dc, fil.r_dc_ohm, R_DC_REL_TOL)]
    r_model = model.r_ac(CHECK_HZ)
    for k, f in enumerate(CHECK_HZ):
        out.append(compare(f"R{ghz(f)}", float(r_model[k]),
                           fil.r_ohm[k] + fil.r_eddy_ohm[k], R_AC_REL_TOL))
    return out


def vs_kpex(model: Model, caps) -> list[Comparison]:
    """The turns' mutual capacitance and the capacitance to the silicon against kpex on the
    copy cut once per turn (a :class:`dalnac.inductor.kpexcap.SpiralCaps`). A spiral of one
    turn has no second piece: its turn-to-turn row is left out (the model's coupling of its
    two leads is inside the one piece kpex sees)."""
    out = []
    if model.nr_r > 1:
        out.append(compare("C_turns", model.c_tt_f, caps.coupling_total_f, C_REL_TOL))
    out.append(compare("C_sub", model.c_sub_f, caps.substrate_total_f, C_REL_TOL))
    return out


def vs_twoport(model: Model, run_dir: Path, subckt: str | None = None,
               f_hz: float = twoport.F_CHECK_HZ) -> list[Comparison]:
    """Closed-form L and Q at ``f_hz`` (named 'L(1 GHz)', 'Q(1 GHz)' at 1 GHz) and
    self-resonance against ngspice's two-port of ``subckt`` (default: the model's own
    subcircuit text)."""
    text = model.subckt(twoport.CELL) if subckt is None else subckt
    sim = twoport.simulate(text, run_dir, f_hz)
    f = sim.f_hz
    at = ghz(f_hz)
    tol = TWOPORT_REL_TOL
    try:
        f_sr = model.f_sr(twoport.F_STOP_HZ)
    except ValueError as exc:
        raise CheckError(f"closed-form self-resonance: {exc}") from None
    return [compare(f"L{at}", float(model.l_eff(f)[0]), sim.l_h, tol["L"]),
            compare(f"Q{at}", float(model.q(f)[0]), sim.q, tol["Q"]),
            compare("f_SR", f_sr, sim.f_sr_hz, tol["f_SR"])]


def series_q(model: Model, fil) -> list[tuple[str, float, float]]:
    """(name, model, filament) of the series branch's omega L / R at CHECK_HZ: the loss part of
    Q without the capacitances, reported beside the one-port Q."""
    z = model.z_series(CHECK_HZ)
    return [(f"Q_series{ghz(f)}", float(z[k].imag / z[k].real),
             float(2 * math.pi * f * fil.l_h[k] / (fil.r_ohm[k] + fil.r_eddy_ohm[k])))
            for k, f in enumerate(CHECK_HZ)]


__all__ = ["CHECK_HZ", "L_REL_TOL", "LEAD_REL_TOL", "R_DC_REL_TOL", "R_AC_REL_TOL",
           "C_REL_TOL", "TWOPORT_REL_TOL", "CheckError", "Comparison", "compare", "require",
           "vs_filament", "vs_kpex", "vs_twoport", "series_q"]
