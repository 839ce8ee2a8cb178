"""Current crowding in a spiral's turns: skin effect across width and thickness and the
proximity of the neighbouring turns, from a two-dimensional solve of the turns' cross-section.
Lengths in um, frequencies in Hz.

The model's series resistance at frequency (:mod:`dalnac.inductor.model`) takes from here how
much each turn's resistance and internal inductance change with frequency. The turns are
coaxial rings (each drawn octagon the ring of equal area; the span of each turn on the scan
through the spiral's centre gives its radial extent), so the field of the whole winding, not
only of its neighbours, acts on each turn. Each turn's section is cut into rectangular cells,
graded toward its edges and faces; two cells couple by Maxwell's mutual inductance of coaxial
circles, averaged over NEAR_POINTS x NEAR_POINTS Gauss points of each cell's section where the
cells are within NEAR_FACTOR of their sizes apart (their centres alone overstate the coupling of
long thin neighbours and would leave the matrix indefinite), a cell with itself by a ring of
its section's geometric mean distance, 0.2235 (a + b) (F. W. Grover, "Inductance
Calculations"). Each cell's resistance is rho 2 pi r / area. All the cells of one turn see the
same voltage and the turns carry the same current (they are in series); the solve gives each
turn's impedance, whose real part over its DC value is the turn's resistance ratio. This is the
classical partial-element treatment of current distribution in parallel conductors (A. E.
Ruehli, "Inductance calculations in a complex integrated circuit environment", IBM J. Res. Dev.
16(5), 1972), here in axial symmetry. A lone straight strip (a TopMetal1 underpass or lead) is
the same solve per metre of length, with the two-dimensional partial inductance
(mu0 / 2 pi) ln(1 / d) averaged the same way.

Limits: a turn's corners, the crossovers and the leads are taken as rings; the cells' radial
size in the ring is the drawn width times the ring's scale (0.91), their resistance the drawn
width's (about 1 % between the two at 100 GHz); the substrate and neighbouring metal carry no
current here (the substrate's eddy loss is :mod:`dalnac.inductor.eddy`).
"""
from __future__ import annotations

import functools
import math

import numpy as np
from scipy.special import ellipe, ellipk

MU0 = 4e-7 * math.pi
GMD_RECT = 0.2235
"""Geometric mean distance of a rectangle from itself over (a + b)."""
OCTAGON_TO_CIRCLE = math.sqrt(8 * (math.sqrt(2) - 1) / math.pi)
"""Radius of the circle of an octagon's area over the octagon's inradius: a turn drawn as an
octagon is taken as the ring of the same area."""
EDGE_CELL_UM = 0.3
"""Size of the cells at a conductor's edges and faces, um (the skin depth in TopMetal2 is
0.53 um at 30 GHz)."""
GROWTH = 1.6
"""Ratio of neighbouring cells' sizes from an edge inward."""
NEAR_FACTOR = 3.0
"""Two cells whose centres lie closer than this many times the larger cell's largest side
couple by the average over Gauss points of their sections."""
NEAR_POINTS = 4
"""Gauss-Legendre points across each side of a cell's section for a near pair."""


def grading(length_um: float, edge_um: float | None = None,
            growth: float | None = None) -> np.ndarray:
    """Cell boundaries across ``length_um`` (um, from 0), cells ``edge_um`` (default
    EDGE_CELL_UM) at both ends growing by ``growth`` (default GROWTH) toward the middle
    (symmetric; at least one cell)."""
    edge_um = EDGE_CELL_UM if edge_um is None else edge_um
    growth = GROWTH if growth is None else growth
    if not length_um > 0:
        raise ValueError(f"conductor size {length_um} um")
    sizes = []
    size, used = edge_um, 0.0
    while 2 * (used + size) <= length_um:
        sizes.append(size)
        used += size
        size *= growth
    middle = length_um - 2 * used
    cells = sizes + ([middle] if middle > 1e-9 else []) + sizes[::-1]
    if not cells:
        cells = [length_um]
    return np.concatenate([[0.0], np.cumsum(cells)])


def _cells(spans_um: tuple[tuple[float, float], ...], t_um: float):
    """Centres (x, z), sizes (a, b) and owning conductor of every cell, um."""
    zb = grading(t_um)
    xs, zs, a, b, owner = [], [], [], [], []
    for k, (x0, x1) in enumerate(spans_um):
        xb = x0 + grading(x1 - x0)
        xc, dx = (xb[1:] + xb[:-1]) / 2, np.diff(xb)
        zc, dz = (zb[1:] + zb[:-1]) / 2, np.diff(zb)
        gx, gz = np.meshgrid(xc, zc, indexing="ij")
        ga, gb = np.meshgrid(dx, dz, indexing="ij")
        xs.append(gx.ravel()), zs.append(gz.ravel()), a.append(ga.ravel()), b.append(gb.ravel())
        owner.append(np.full(gx.size, k))
    return (np.concatenate(xs), np.concatenate(zs), np.concatenate(a), np.concatenate(b),
            np.concatenate(owner))


def _maxwell(ri: np.ndarray, rj: np.ndarray, dz: np.ndarray) -> np.ndarray:
    """Maxwell's mutual inductance of coaxial circles of radii ri, rj (m) dz (m) apart, H:
    mu0 sqrt(ri rj) ((2/k - k) K(k) - (2/k) E(k)), k^2 = 4 ri rj / ((ri + rj)^2 + dz^2)."""
    m = np.minimum(4 * ri * rj / ((ri + rj) ** 2 + dz ** 2), 1 - 1e-15)
    k = np.sqrt(m)
    return MU0 * np.sqrt(ri * rj) * ((2 / k - k) * ellipk(m) - 2 / k * ellipe(m))


def _log_kernel(dx: np.ndarray, dz: np.ndarray) -> np.ndarray:
    """Two-dimensional partial inductance per metre of two filaments (dx, dz) m apart, H/m."""
    return -MU0 / (2 * math.pi) * np.log(np.hypot(dx, dz))


def _near_average(kernel, x, z, a, b, i, j, scale: float = 1.0) -> np.ndarray:
    """The kernel averaged over NEAR_POINTS^2 Gauss points of cell i's section and of cell
    j's, for the pairs (i, j) (arrays of cell indices); positions and sizes in um, times
    ``scale`` on x (the ring's radius scale)."""
    u, wu = np.polynomial.legendre.leggauss(NEAR_POINTS)
    u, wu = u / 2, wu / 2
    px = (u[:, None] * np.ones(NEAR_POINTS)[None, :]).ravel()
    pz = (np.ones(NEAR_POINTS)[:, None] * u[None, :]).ravel()
    pw = (wu[:, None] * wu[None, :]).ravel()
    xi = (x[i, None] + px[None, :] * a[i, None]) * scale * 1e-6
    zi = (z[i, None] + pz[None, :] * b[i, None]) * 1e-6
    xj = (x[j, None] + px[None, :] * a[j, None]) * scale * 1e-6
    zj = (z[j, None] + pz[None, :] * b[j, None]) * 1e-6
    val = kernel(xi[:, :, None], zi[:, :, None], xj[:, None, :], zj[:, None, :])
    return np.einsum("pij,i,j->p", val, pw, pw)


def _inductance_matrix(x, z, a, b, ring: bool) -> np.ndarray:
    """Partial inductances of the cells: rings (H) or straight per metre (H/m)."""
    if ring:
        r = x * OCTAGON_TO_CIRCLE * 1e-6
        out = _maxwell(r[:, None], r[None, :], (z[:, None] - z[None, :]) * 1e-6)

        def kernel(xi, zi, xj, zj):
            return _maxwell(xi, xj, zi - zj)
    else:
        dx, dz = (x[:, None] - x[None, :]) * 1e-6, (z[:, None] - z[None, :]) * 1e-6
        np.fill_diagonal(dx, 1.0)                  # the diagonal is set below
        out = _log_kernel(dx, dz)

        def kernel(xi, zi, xj, zj):
            return _log_kernel(xi - xj, zi - zj)
    size = np.maximum(a, b)
    reach = NEAR_FACTOR * np.maximum(size[:, None], size[None, :])
    near = np.hypot(x[:, None] - x[None, :], z[:, None] - z[None, :]) < reach
    np.fill_diagonal(near, False)
    i, j = np.nonzero(np.triu(near))
    if i.size:
        vals = _near_average(kernel, x, z, a, b, i, j,
                             OCTAGON_TO_CIRCLE if ring else 1.0)
        out[i, j] = vals
        out[j, i] = vals
    g = GMD_RECT * (a * (OCTAGON_TO_CIRCLE if ring else 1.0) + b) * 1e-6
    if ring:
        rr = x * OCTAGON_TO_CIRCLE * 1e-6
        np.fill_diagonal(out, MU0 * rr * (np.log(8 * rr / g) - 2))
    else:
        np.fill_diagonal(out, -MU0 / (2 * math.pi) * np.log(g))
    return out


@functools.lru_cache(maxsize=512)
def turn_impedance(spans_um: tuple[tuple[float, float], ...], t_um: float, rho_ohm_m: float,
                   freqs_hz: tuple[float, ...], ring: bool = True) -> np.ndarray:
    """Impedance of each turn with one ampere in every turn (complex, shape (len(freqs),
    turns)): with ``ring`` each turn a circular ring whose radius is the span's position
    (x across flats from the spiral's centre) times OCTAGON_TO_CIRCLE (ohm: the whole turn);
    without, a straight conductor per metre (ohm/m; a lone strip). ``spans_um``: each turn's
    (inner x, outer x); ``t_um`` the thickness; f = 0 gives the DC resistance."""
    x, z, a, b, owner = _cells(spans_um, t_um)
    n, turns = x.size, len(spans_um)
    a_m, b_m = a * 1e-6, b * 1e-6
    if ring:
        r_cell = rho_ohm_m * 2 * math.pi * x * OCTAGON_TO_CIRCLE * 1e-6 / (a_m * b_m)
    else:
        r_cell = rho_ohm_m / (a_m * b_m)
    lp = _inductance_matrix(x, z, a, b, ring)
    inc = np.zeros((n, turns))
    inc[np.arange(n), owner] = 1.0
    out = np.empty((len(freqs_hz), turns), dtype=complex)
    for i, f in enumerate(freqs_hz):
        z_mat = np.diag(r_cell).astype(complex) + 2j * math.pi * f * lp
        # Z i = B v, B^T i = 1: v = (B^T Z^-1 B)^-1 1
        zb = np.linalg.solve(z_mat, inc)
        out[i] = np.linalg.solve(inc.T @ zb, np.ones(turns))
    return out


def resistance_ratio(spans_um, t_um: float, rho_ohm_m: float, freqs_hz, ring: bool = True
                     ) -> tuple[np.ndarray, np.ndarray]:
    """(R(f) / R_dc per turn, change of each turn's inductance from DC: H for rings, H/m for
    a straight conductor); shapes (len(freqs), turns)."""
    f = tuple(float(v) for v in np.atleast_1d(freqs_hz))
    if min(f) <= 0:
        raise ValueError("frequencies must be > 0 (DC is the reference)")
    spans = tuple((float(x0), float(x1)) for x0, x1 in spans_um)
    z = turn_impedance(spans, float(t_um), float(rho_ohm_m), (0.0,) + f, bool(ring))
    # the DC row's imaginary part is 0; the inductance at DC is the limit f -> 0, taken at a
    # frequency far below any crowding (the cells' L/R time constants)
    z_low = turn_impedance(spans, float(t_um), float(rho_ohm_m), (1e3,), bool(ring))[0]
    w = 2 * math.pi * np.array(f)
    ratio = z[1:].real / z[0].real
    dl = z[1:].imag / w[:, None] - z_low.imag / (2 * math.pi * 1e3)
    return ratio, dl
