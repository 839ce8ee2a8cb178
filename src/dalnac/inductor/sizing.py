"""Size inductor2 for a target inductance: w, s, d and nr_r, best Q at 4 GHz within an area.

For each turn count and width (s at the PCell's least, 2.1 um; a wider s is not searched),
the least d is the kit's rule (:func:`dalnac.pdk.inductor_min_d_um`, the one place it is
written) rounded up onto the PCell's 0.01 um step; a spiral drawn there that the PCell draws
larger fails the sizing (the rule and the PCell disagree). d for the target
comes from the model's closed form of the turns (:func:`dalnac.inductor.inductance.open_turns_l`)
plus the leads' terms, corrected by drawing (see :func:`_d_for`). The spiral is then drawn at that d (on the PCell's
0.01 um step) and its model gives L and Q at the frequency asked; among the candidates whose
outer diameter fits, the one with the highest Q wins. Lengths in um, L in H, f in Hz.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from dalnac import pdk
from dalnac.inductor import geometry, inductance, model
from dalnac.inductor.path import centre_path

F_Q_HZ = 4e9
"""Frequency the sizing maximises Q at, Hz."""
TURNS = range(1, 7)
"""Turn counts tried."""
WIDTHS_UM = tuple(float(w) for w in range(int(pdk.INDUCTOR_W_MIN_UM), 21))
"""Widths tried, um (from the PCell's least, 2 um; 20 um stays under the 30 um slit rule)."""
L_REL_TOL = 0.005
"""A candidate's drawn model L must be this close to the target (relative)."""
DRAW_STEPS = 4
"""Drawings of a candidate at most while its d is corrected toward the target."""


class SizingError(ValueError):
    """No spiral in the search meets the target within the area."""


@dataclass(frozen=True)
class Candidate:
    """One sized spiral: PCell parameters (um, turns), its model's L (H), Q at f_q_hz, and its
    outer diameter across flats (um)."""

    w: float
    s: float
    d: float
    nr_r: int
    l_h: float
    q: float
    f_q_hz: float
    d_out: float


def least_d(w_um: float, s_um: float, nr_r: int) -> float:
    """Least d the sizing asks for, um: pdk.inductor_min_d_um rounded up onto the PCell's
    step (a d off the step is refused by the compiler)."""
    step = geometry.GRID_UM
    least = pdk.inductor_min_d_um(w_um, s_um, nr_r)
    return round(math.ceil(least / step - 1e-6) * step, 6)


def _d_for(target_h: float, w: float, s: float, nr_r: int) -> float | None:
    """Inner diameter (um, on the PCell's step) for ``target_h``; None when even the least d
    gives more. SizingError when the PCell draws the least d larger than asked.

    The turns grow with d by the closed form of the open turns (inductance.open_turns_l, the
    lead gap and the leads' own terms fixed at their least-d values); the spiral drawn at that
    d gives its model L (model.inductance_parts, which also moves the leads' mutual with the
    turns), and the target is corrected by the difference until the drawn L is within
    L_REL_TOL / 4 (at most DRAW_STEPS drawings)."""
    d0 = least_d(w, s, nr_r)
    least = geometry.draw(w, s, d0, nr_r)
    if abs(least.d_in - d0) > geometry.GRID_UM / 2:
        raise SizingError(f"w={w} s={s} nr_r={nr_r}: asked the least d {d0} um "
                          f"(pdk.inductor_min_d_um), the PCell drew {least.d_in} um")
    path = centre_path(least)
    parts = model.inductance_parts(least, path)
    if sum(parts) > target_h:
        return None
    centres = [x0 + x1 for x0, x1 in least.turns]
    t = pdk.conductor_height("TopMetal2")[1]
    gap = math.dist(path[0].b[:2], path[-1].a[:2])
    fixed = parts[1] + parts[2]

    def closed(d: float) -> float:
        grow = d - least.d_in
        return inductance.open_turns_l([c + grow for c in centres], w, t, gap) + fixed

    aim = target_h
    d = least.d_in
    for _ in range(DRAW_STEPS):
        hi = least.d_in + 100.0
        while closed(hi) < aim:
            hi *= 2
            if hi > 1e5:
                raise SizingError(f"no d up to {hi} um reaches {target_h} H")
        if closed(least.d_in) >= aim:
            d = least.d_in
        else:
            d = brentq(lambda x: closed(x) - aim, least.d_in, hi, xtol=1e-4)
        d = max(round(round(d / geometry.GRID_UM) * geometry.GRID_UM, 6), d0)
        drawn_l = sum(model.inductance_parts(geometry.draw(w, s, d, nr_r)))
        if abs(drawn_l / target_h - 1) <= L_REL_TOL / 4:
            break
        aim += target_h - drawn_l
    return d


def candidates(target_h: float, f_q_hz: float = F_Q_HZ, max_outer_um: float | None = None,
               turns=TURNS, widths_um=WIDTHS_UM) -> list[Candidate]:
    """Every spiral of the search that draws the target L (within L_REL_TOL) and fits."""
    if not target_h > 0:
        raise SizingError(f"target inductance {target_h} H")
    s = pdk.INDUCTOR_S_MIN_UM
    out = []
    for nr_r in turns:
        for w in widths_um:
            d = _d_for(target_h, w, s, nr_r)
            if d is None:
                continue
            drawn = geometry.draw(w, s, d, nr_r)
            if abs(drawn.d_in - d) > geometry.GRID_UM / 2:
                raise SizingError(f"asked d={d} um, the PCell drew {drawn.d_in} um")
            if max_outer_um is not None and drawn.d_out > max_outer_um:
                continue
            m = model.build(drawn)
            if abs(m.l_h / target_h - 1) > L_REL_TOL:
                raise SizingError(f"w={w} nr_r={nr_r} d={d}: drawn L {m.l_h:.4g} H, target "
                                  f"{target_h:.4g} H")
            out.append(Candidate(w=w, s=s, d=round(d, 4), nr_r=nr_r, l_h=m.l_h,
                                 q=float(m.q(f_q_hz)[0]), f_q_hz=f_q_hz, d_out=drawn.d_out))
    return out


def best(found: list[Candidate]) -> Candidate:
    """The candidate with the highest Q (the smaller outer diameter on a tie)."""
    if not found:
        raise SizingError("no candidate spiral")
    return max(found, key=lambda c: (c.q, -c.d_out))


def size(target_h: float, f_q_hz: float = F_Q_HZ, max_outer_um: float | None = None,
         **kw) -> Candidate:
    """The spiral of highest Q at ``f_q_hz`` with L = ``target_h`` and an outer diameter of at
    most ``max_outer_um`` (None: any); SizingError when none fits."""
    found = candidates(target_h, f_q_hz, max_outer_um, **kw)
    if not found:
        raise SizingError(f"no inductor2 of {target_h:.4g} H fits an outer diameter of "
                          f"{max_outer_um} um")
    return best(found)
