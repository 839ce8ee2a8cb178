"""Capacitances of a drawn inductor2 from the kit's dielectric stack: turn to turn, across the
underpass crossings, and to the silicon. Lengths in um, capacitances in F (per um where named).

Per unit length, the turns are TopMetal2 strips side by side, s apart, 3 um thick, 11.63 um over
the silicon, in the ITF's oxide (er 4.1) under nitride and air. The closed forms below are fits
to the two-dimensional field solve of that cross-section (:mod:`dalnac.inductor.field2d`, the
kit's ITF stack, the silicon surface a perfect conductor); FIT_REL_TOL says how close, and
tests/test_inductor_capacitance.py holds them to the solve:

* coupling of two neighbouring turns, per um of facing length:
  c_tt = eps0 er (t / s + A w / ((w + w0)(s + s0))): the sidewall's parallel plate and the
  fringe through the faces above and below the gap;
* to the silicon, per um of strip: the area term c_a w (c_a = eps0 / sum(t_i / er_i) of the ITF
  layers under the metal), a free edge's fringe c_f(w) = F0 + F1 ln(w) and an edge that faces a
  neighbour s away c_sh(s) = S0 + S1 s (the gap's share of the field that still reaches the
  silicon). A bundle of turns then has about the substrate capacitance of one plate as wide as
  the bundle with two free edges.
* a TopMetal1 strip (a lead or an underpass) to the silicon: area term and two free edges of
  its own fit;
* an underpass crossing (TopMetal1 under TopMetal2, no cut): the plate through the oxide
  between the two metals plus a fringe per um of the overlap's perimeter.

Limits: two-dimensional (the octagon's corners are straight strips), the silicon an
equipotential (its resistance is the model's Rsi, elsewhere), neighbouring metal other than the
spiral's own is absent; a second neighbour's coupling (1-6 % of c_tt) is left out.
"""
from __future__ import annotations

import math

from dalnac import pdk

EPS0_F_PER_UM = 8.8541878128e-18
ER_OXIDE = 4.1
"""Permittivity of the oxide around the top metals (the ITF's oxTopMetal2 and oxTopMetal1)."""
TT_FIT = (4.674, 1.177, 1.831)
"""A, w0, s0 of c_tt (um)."""
F_FIT = {"TopMetal2": (27.920e-18, 1.361e-18), "TopMetal1": (35.156e-18, 2.320e-18)}
"""F0 (F/um), F1 (F/um per ln um) of a free edge's fringe."""
SH_FIT = (1.091e-18, 1.425e-18)
"""S0 (F/um), S1 (F/um per um of s) of an edge facing a neighbour."""
CROSS_FRINGE_F_PER_UM = 39.699e-18
"""Fringe of an underpass crossing per um of the overlap's perimeter."""
FIT_REL_TOL = 0.05
"""The closed forms stay within this fraction of the field solve over w 2-20 um, s 2.1-5.5 um
(tests/test_inductor_capacitance.py)."""


def area_f_per_um2(metal: str) -> float:
    """Plate capacitance of ``metal`` to the silicon per um^2 through the ITF dielectrics."""
    z0, _t = pdk.conductor_height(metal)
    return EPS0_F_PER_UM / pdk.dielectric_t_over_er(0.0, z0)


def c_tt(w_um: float, s_um: float, t_um: float) -> float:
    """Coupling of two neighbouring TopMetal2 turns per um of facing length, F/um."""
    a, w0, s0 = TT_FIT
    return EPS0_F_PER_UM * ER_OXIDE * (t_um / s_um + a * w_um / ((w_um + w0) * (s_um + s0)))


def c_free_edge(metal: str, w_um: float) -> float:
    """Fringe to the silicon of a strip's free edge per um, F/um."""
    f0, f1 = F_FIT[metal]
    return f0 + f1 * math.log(w_um)


def c_shielded_edge(s_um: float) -> float:
    """Fringe to the silicon of a TopMetal2 edge that faces a neighbour s away, per um, F/um."""
    s0, s1 = SH_FIT
    return s0 + s1 * s_um


def c_cross(area_um2: float, perimeter_um: float) -> float:
    """An underpass crossing: plate between TopMetal1's top and TopMetal2's bottom through the
    ITF dielectrics, plus the fringe along the overlap's perimeter, F."""
    z1, t1 = pdk.conductor_height("TopMetal1")
    z2, _t2 = pdk.conductor_height("TopMetal2")
    plate = EPS0_F_PER_UM / pdk.dielectric_t_over_er(z1 + t1, z2)
    return plate * area_um2 + CROSS_FRINGE_F_PER_UM * perimeter_um
