"""The low-frequency inductance of a drawn inductor2 in closed forms: the model's L.
Lengths in um, inductances in H.

* Turns: each drawn turn is the circular ring of its centre-line octagon's area (radius
  r = D/2 sqrt(8 (sqrt 2 - 1) / pi), D the centre line across flats); a ring's
  self-inductance mu0 r (ln(8 r / g) - 2), g = 0.2235 (w + t) the geometric mean distance of
  the strip's section from itself, and Maxwell's mutual inductance of two coaxial circles
  mu0 sqrt(a b) ((2/k - k) K(k) - (2/k) E(k)), k^2 = 4 a b / ((a + b)^2 + dz^2) (both in
  F. W. Grover, "Inductance Calculations"). The project's references hold no
  spiral-inductance expression; these are published results named here. The current-sheet
  expression of Mohan, del Mar Hershenson, Boyd and Lee (IEEE JSSC 1999) came out 5-22 % above
  a partial-inductance sum on 29 drawn spirals, so it is not used.
* The gap: the innermost turn is open between the two points where the leads join it (the
  TopVia2 arrays for nr_r >= 2, the leads' centre lines for nr_r = 1). A closed ring's
  inductance is shared among its elements in proportion to their length (by symmetry; for a
  ring of several coaxial turns each element of a ring holds the same share of that ring's
  self and mutual terms), so removing a straight piece G of length g from a ring of perimeter
  P takes off 2 (g / P) (L_11 + sum_k M_1k) and gives back G's own partial self-inductance
  (the bar expression below): L_open = L_closed - 2 (g/P) S_1 + L_bar(g).
* Leads: the two straight pieces from the PCell's pins to where they join the turns, each a
  bar of rectangular section, mu0 l / (2 pi) (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l))
  (Grover), less twice the mutual of two parallel filaments of their mean length at the
  geometric mean distance g of the two strips' sections, mu0 l / (2 pi) (asinh(l / g) -
  sqrt(1 + (g / l)^2) + g / l) (Grover; g of two thin coplanar strips, :func:`strip_gmd`): the
  currents in the two leads run opposite ways.
* Leads against the turns: the Neumann integral mu0 / (4 pi) int int dl1 . dl2 / R of each
  lead's centre line (current from LA into the spiral, out to LB) with each ring (the turns
  circulate clockwise seen from above, as the PCell winds them from LA), R regularised by the
  strip's geometric mean distance g (R^2 -> R^2 + g^2) where a lead meets its ring; Gauss-
  Legendre on both.

Limits: the octagon is a ring of equal area; the crossovers' jogs and the turn-to-turn
transitions are not modelled apart from the rings; the leads' mutual with each other is that
of filaments; no neighbouring metal or substrate currents (eddy loss is
:mod:`dalnac.inductor.eddy`, a resistance).
"""
from __future__ import annotations

import math

import numpy as np
from scipy.special import ellipe, ellipk, roots_legendre

MU0 = 4e-7 * math.pi
GMD_RECT = 0.2235
"""Geometric mean distance of a rectangle from itself over (width + thickness) (Grover)."""
OCTAGON_TO_CIRCLE = math.sqrt(8 * (math.sqrt(2) - 1) / math.pi)
"""Radius of the circle of an octagon's area over the octagon's inradius."""
OCTAGON_PERIMETER = 8 * math.tan(math.pi / 8)
"""Perimeter of an octagon over its diameter across flats."""
LEAD_NODES = 48
RING_NODES = 256
"""Gauss-Legendre nodes on a lead and on a ring for the lead-ring mutual."""


def ring_radius(centre_diameter_um: float) -> float:
    """Radius of the ring of the same area as an octagon of this centre diameter, um."""
    return centre_diameter_um / 2 * OCTAGON_TO_CIRCLE


def ring_self_l(r_um: float, gmd_um: float) -> float:
    """Self-inductance of a circular ring of radius r and section GMD g (um), H."""
    return MU0 * r_um * 1e-6 * (math.log(8 * r_um / gmd_um) - 2)


def ring_mutual_l(a_um: float, b_um: float, dz_um: float = 0.0) -> float:
    """Maxwell's mutual inductance of two coaxial circles of radii a, b (um) dz apart, H."""
    m = 4 * a_um * b_um / ((a_um + b_um) ** 2 + dz_um ** 2)
    k = math.sqrt(m)
    return float(MU0 * math.sqrt(a_um * b_um) * 1e-6
                 * ((2 / k - k) * ellipk(m) - 2 / k * ellipe(m)))


def ring_terms(centre_diameters_um: list[float], w_um: float, t_um: float) -> np.ndarray:
    """Self (diagonal) and mutual inductances of the turns as rings, H (a symmetric matrix)."""
    r = [ring_radius(d) for d in centre_diameters_um]
    if not r or min(r) <= 0:
        raise ValueError(f"turn diameters {centre_diameters_um} um")
    gmd = GMD_RECT * (w_um + t_um)
    n = len(r)
    out = np.zeros((n, n))
    for i, a in enumerate(r):
        out[i, i] = ring_self_l(a, gmd)
        for j in range(i + 1, n):
            out[i, j] = out[j, i] = ring_mutual_l(a, r[j])
    return out


def rings_l(centre_diameters_um: list[float], w_um: float, t_um: float) -> float:
    """Inductance of closed concentric turns in series (centre lines across flats, um), H."""
    return float(ring_terms(centre_diameters_um, w_um, t_um).sum())


def bar_l(length_um: float, width_um: float, thick_um: float) -> float:
    """Partial self-inductance of a straight bar of rectangular section, H (Grover)."""
    ln, wt = length_um * 1e-6, (width_um + thick_um) * 1e-6
    return MU0 * ln / (2 * math.pi) * (math.log(2 * ln / wt) + 0.50049 + wt / (3 * ln))


def parallel_m(length_um: float, dist_um: float) -> float:
    """Mutual inductance of two parallel filaments of equal length side by side, H (Grover)."""
    ln, d = length_um * 1e-6, dist_um * 1e-6
    return MU0 * ln / (2 * math.pi) * (math.asinh(ln / d) - math.sqrt(1 + (d / ln) ** 2) + d / ln)


def open_turns_l(centre_diameters_um: list[float], w_um: float, t_um: float,
                 gap_um: float) -> float:
    """Inductance of the turns with the innermost one open over ``gap_um`` (um), H."""
    terms = ring_terms(centre_diameters_um, w_um, t_um)
    if gap_um <= 0:
        return float(terms.sum())
    inner = int(np.argmin(centre_diameters_um))
    perimeter = OCTAGON_PERIMETER * centre_diameters_um[inner]
    if gap_um >= perimeter:
        raise ValueError(f"gap {gap_um} um over a turn of {perimeter} um")
    share = terms[inner].sum() * gap_um / perimeter
    return float(terms.sum() - 2 * share + bar_l(gap_um, w_um, t_um))


def strip_gmd(dist_um: float, w_um: float) -> float:
    """Geometric mean distance of two equal thin coplanar strips of width w whose centres are
    dist apart (dist > w), um: ln g = ((d + w)^2 ln(d + w) + (d - w)^2 ln(d - w)
    - 2 d^2 ln d) / (2 w^2) - 3/2 (Grover)."""
    d, w = dist_um, w_um
    if not d > w > 0:
        raise ValueError(f"strips {w} um wide {d} um apart overlap")
    ln_g = ((d + w) ** 2 * math.log(d + w) + (d - w) ** 2 * math.log(d - w)
            - 2 * d * d * math.log(d)) / (2 * w * w) - 1.5
    return math.exp(ln_g)


def leads_l(lengths_um: tuple[float, float], dist_um: float, w_um: float,
            t_um: float) -> float:
    """The two leads' inductance, H: each a bar, less twice their mutual (currents opposite),
    the mutual that of two filaments of their mean length at the strips' geometric mean
    distance (strip_gmd)."""
    a, b = lengths_um
    return bar_l(a, w_um, t_um) + bar_l(b, w_um, t_um) \
        - 2 * parallel_m((a + b) / 2, strip_gmd(dist_um, w_um))


def lead_ring_m(lead: tuple[tuple[float, float, float], tuple[float, float, float]],
                centre: tuple[float, float, float], radius_um: float, gmd_um: float) -> float:
    """Neumann mutual inductance of a straight lead (from lead[0] to lead[1], the current's
    direction; x, y, z in um) and a clockwise ring (seen from +z) of ``radius_um`` about
    ``centre`` in the plane z = centre z, H; R^2 regularised by + gmd^2."""
    p0, p1 = np.asarray(lead[0], float), np.asarray(lead[1], float)
    u, wu = roots_legendre(LEAD_NODES)
    s = (u + 1) / 2
    pts = p0[None, :] + s[:, None] * (p1 - p0)[None, :]
    dl1 = (p1 - p0) * 1e-6                               # m per unit of s
    phi = np.linspace(0, 2 * math.pi, RING_NODES, endpoint=False)
    c = np.asarray(centre, float)
    ring = np.stack([c[0] + radius_um * np.cos(phi), c[1] + radius_um * np.sin(phi),
                     np.full_like(phi, c[2])], axis=1)
    # clockwise: d(position)/d(phi) reversed
    tang = np.stack([np.sin(phi), -np.cos(phi), np.zeros_like(phi)], axis=1) * radius_um * 1e-6
    dphi = 2 * math.pi / RING_NODES
    d = (pts[:, None, :] - ring[None, :, :]) * 1e-6
    dist = np.sqrt((d ** 2).sum(axis=2) + (gmd_um * 1e-6) ** 2)
    dot = tang @ dl1                                     # per ring node
    inner = (dot[None, :] / dist).sum(axis=1) * dphi     # trapezoid on the periodic ring
    return float(MU0 / (4 * math.pi) * (wu / 2) @ inner)
