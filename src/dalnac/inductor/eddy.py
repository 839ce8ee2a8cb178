"""Eddy-current loss in the silicon under a spiral: the series resistance it adds, R = k omega^2.
Lengths in um, conductivity in S/m, k in ohm s^2.

The spiral's turns are the model's rings (circular filaments of the turns' areas, at the
TopMetal2 mid-plane height above the silicon, one ampere in each). The silicon fills the half
space below the surface with conductivity sigma. While the skin depth in the silicon
(sqrt(2 / (omega mu0 sigma)): 3.6 mm at 10 GHz for 50 ohm cm) is far larger than the spiral,
the induced field is the coil's own vector potential, E = -j omega A (A circles the axis and
lies parallel to the surface, so no charge gathers there), and the power lost is
P = omega^2 sigma integral |A|^2 dV: R_eddy = k omega^2, k = sigma integral |A / I|^2 dV. The
vector potential of one ring of radius a at height h (Jackson, "Classical Electrodynamics",
section 5.5): A = (mu0 I / (pi k)) sqrt(a / r) ((1 - k^2 / 2) K(k) - E(k)),
k^2 = 4 a r / ((a + r)^2 + (z - h)^2). The integral runs over r in [0, R_MAX_FACTOR x the
largest radius] and depth [0, the same]: the far field falls as a dipole's (|A|^2 ~ 1 / R^4),
and the part left out is 0.05 % for a ring of 66 um radius 13 um over the silicon (0.2 %
at 10 um; doubling the extent moves k by 0.02 %).

Limits: the silicon is uniform (no epitaxial layer, no buried layer, no backside metal), the
reaction of the eddy currents on the coil's own field is left out (second order in
omega mu0 sigma a^2, below 1e-3 at 30 GHz), and the turns' corners are the rings'.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.special import ellipe, ellipk, roots_legendre

MU0 = 4e-7 * math.pi
R_MAX_FACTOR = 2000.0
"""Extent of the integration (radius and depth) over the largest turn radius."""
NODES = 64
"""Gauss-Legendre nodes per mapped interval."""


def ring_a(a_m: float, h_m: float, r_m: np.ndarray, z_m: np.ndarray) -> np.ndarray:
    """Azimuthal vector potential per ampere of a ring of radius a at height h, at (r, z),
    T m / A (Jackson 5.37, in closed form with the complete elliptic integrals)."""
    r = np.maximum(r_m, 1e-12)
    m = 4 * a_m * r / ((a_m + r) ** 2 + (z_m - h_m) ** 2)
    m = np.minimum(m, 1 - 1e-15)
    k = np.sqrt(m)
    return MU0 / (math.pi * k) * np.sqrt(a_m / r) * ((1 - m / 2) * ellipk(m) - ellipe(m))


def _mapped(lo: float, hi: float, scale: float, n: int) -> tuple[np.ndarray, np.ndarray]:
    """Nodes and weights on [lo, hi] dense near lo: u in [0, 1] Gauss-Legendre, x = lo +
    scale (exp(u ln(1 + (hi - lo)/scale)) - 1)."""
    u, wu = roots_legendre(n)
    u, wu = (u + 1) / 2, wu / 2
    span = math.log1p((hi - lo) / scale)
    x = lo + scale * np.expm1(u * span)
    return x, wu * scale * span * np.exp(u * span)


def k_eddy(radii_um: list[float], height_um: float, sigma_s_m: float,
           nodes: int = NODES) -> float:
    """k (ohm s^2) of turns at ``radii_um`` (rings in series, one ampere each) at
    ``height_um`` above silicon of conductivity ``sigma_s_m``: R_eddy(f) = k (2 pi f)^2."""
    if not radii_um or min(radii_um) <= 0 or height_um <= 0 or sigma_s_m < 0:
        raise ValueError(f"rings {radii_um} um at {height_um} um, sigma {sigma_s_m} S/m")
    a = np.array(radii_um) * 1e-6
    h = height_um * 1e-6
    top = R_MAX_FACTOR * a.max()
    # radius: pieces split at each ring's radius, each dense toward its inner end; depth:
    # dense at the surface
    edges = np.unique(np.concatenate([[0.0], a, [top]]))
    rs, wr = [], []
    for lo, hi in zip(edges[:-1], edges[1:]):
        x, wx = _mapped(lo, hi, h / 4, nodes)
        rs.append(x), wr.append(wx)
    r = np.concatenate(rs)
    wr = np.concatenate(wr)
    z, wz = _mapped(0.0, top, h / 4, nodes * 2)
    rr, zz = np.meshgrid(r, -z, indexing="ij")
    pot = sum(ring_a(ai, h, rr, zz) for ai in a)
    integrand = pot ** 2 * 2 * math.pi * rr
    return float(sigma_s_m * np.einsum("i,ij,j->", wr, integrand, wz))
