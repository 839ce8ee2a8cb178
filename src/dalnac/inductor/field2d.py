"""Two-dimensional electrostatic field solve of long conductors of rectangular section over the
silicon in the kit's dielectric stack: the Maxwell capacitance matrix per unit length. Lengths in
um, capacitances in F/um (per um of conductor length), charges in F/um per volt.

The stack is the ITF's (:func:`dalnac.pdk.itf_stack`): its dielectrics bottom up, neighbours of
equal permittivity merged (oxide er 4.1 from 0.84 um to 14.63 um, nitTop er 6.6 on top of it,
the ITF's 5 um of air, er 1, above that, and air beyond to the top of the domain). z = 0 is the
bottom of the lowest ITF dielectric (Trench) and is taken as the silicon surface: a perfect
conductor at 0 V, the ground of the matrix. Conductors are rectangles (x0, x1, z0, z1) at fixed
potentials; a metal of the ITF gives z0, z1.

Discretisation: finite volumes on a tensor grid, the potential at the nodes. The grid has a line
at every dielectric interface and every conductor edge; the spacing is h_edge at the conductors'
edges and faces and grows by ``grading`` per um of distance from the nearest one. The
permittivity is constant per cell; the flux between neighbouring nodes crosses the dual face
made of the half cells on either side, each with its own er, so an interface on a grid line is
exact. The sides and top of the domain carry no normal field; the domain reaches ``margin`` um
beyond the conductors on either side and up to z = margin. The system on the free nodes is
factored once (scipy.sparse.linalg.splu) and solved with each conductor at 1 V in turn; a
conductor's charge is the discrete Gauss sum, the residual of the assembled operator summed
over its nodes.

Convergence (``python -m dalnac.inductor.field2d --convergence``: TopMetal2 bundles of 1, 3
and 6 strips, w 2-20 um, s 2.1-5.5 um): at the defaults (h_edge 0.02 um, grading 0.075, margin
600 um) halving the mesh moves every self, ground and coupling term by at most 0.06 %, and
doubling the domain by at most 0.4 % (a second neighbour's coupling; the ground and
first-neighbour terms by at most 0.03 %). ``python -m dalnac.inductor.field2d --fit`` solves the
cases behind the closed forms of :mod:`dalnac.inductor.capacitance` and prints their fits
(about 30 s on one core).

Limits: two-dimensional (conductors infinitely long), the silicon an equipotential, the domain's
outer boundary a mirror of the field (no normal component).
"""
from __future__ import annotations

import argparse
import math

import numpy as np
import scipy.sparse as sp
from scipy.sparse.linalg import splu

from dalnac import pdk

EPS0_F_PER_UM = 8.8541878128e-18
H_EDGE_UM = 0.02
"""Grid spacing at the conductors' edges and faces, um (mesh = 1)."""
GRADING = 0.075
"""Growth of the spacing per um of distance from the nearest conductor edge (mesh = 1)."""
MARGIN_UM = 600.0
"""Domain beyond the conductors on either side, and the domain's top, um."""

TOL = 1e-6
"""Coordinates closer than this (um) are one grid line."""

Rect = tuple[float, float, float, float]


def stack() -> tuple[list[tuple[float, float, float]], dict[str, tuple[float, float]]]:
    """(dielectrics (z0, z1, er) bottom up, neighbours of equal er merged; conductor name ->
    (z0, z1)) of the kit's ITF, um above the silicon surface. ValueError on a gap."""
    layers, metals = [], {}
    for kind, name, z, t, er in pdk.itf_stack():
        z1 = round(z + t, 6)
        if kind == "CONDUCTOR":
            metals[name] = (z, z1)
        elif layers and er == layers[-1][2] and abs(layers[-1][1] - z) < 1e-9:
            layers[-1] = (layers[-1][0], z1, er)
        else:
            layers.append((z, z1, er))
    top = 0.0
    for z0, z1, _er in layers:
        if abs(z0 - top) > 1e-9:
            raise ValueError(f"ITF dielectrics leave a gap or overlap at {top} um")
        top = z1
    return layers, metals


def t_over_er(z0: float, z1: float, layers) -> float:
    """Sum of thickness / er between heights z0 < z1 (um; er 1 outside ``layers``)."""
    inside = sum(max(0.0, min(b, z1) - max(a, z0)) for a, b, _ in layers)
    return z1 - z0 - inside + sum(max(0.0, min(b, z1) - max(a, z0)) / er for a, b, er in layers)


def graded(lo: float, hi: float, lines, edges, h_edge: float, grading: float) -> np.ndarray:
    """Node coordinates on [lo, hi] (um): a node on lo, hi and each of ``lines``; between them
    the spacing h_edge + grading * (distance to the nearest of ``edges``). Lines closer than
    1e-6 um to one before them are taken as that one."""
    pts = np.unique(np.r_[lo, hi, [p for p in lines if lo < p < hi]])
    pts = pts[np.r_[True, np.diff(pts) > TOL]]
    edges = np.asarray(sorted(edges), float)
    out = [pts[:1]]
    for a, b in zip(pts[:-1], pts[1:]):
        near = np.geomspace(h_edge / 8, b - a, 300)
        xs = np.unique(np.clip(np.r_[np.linspace(a, b, 2001), a + near, b - near], a, b))
        d = np.min(np.abs(xs[:, None] - edges[None, :]), axis=1)
        inv = 1.0 / (h_edge + grading * d)
        cum = np.r_[0.0, np.cumsum((inv[1:] + inv[:-1]) / 2 * np.diff(xs))]
        n = max(1, math.ceil(cum[-1] - 1e-9))
        xn = np.interp(np.linspace(0.0, cum[-1], n + 1)[1:], cum, xs)
        xn[-1] = b
        out.append(xn)
    return np.concatenate(out)


def solve(rects: list[Rect], layers, *, x_margin: float = MARGIN_UM, z_lo: float = 0.0,
          z_hi: float = MARGIN_UM, ground: bool = True, mesh: float = 1.0, charges: bool = False):
    """Maxwell capacitance matrix (F/um) of conductors ``rects`` [(x0, x1, z0, z1), um] in the
    dielectric ``layers`` [(z0, z1, er), um; er 1 outside them] over z_lo..z_hi; with ``ground``
    the line z = z_lo is a perfect conductor at 0 V. ``mesh`` scales the spacing at the edges and
    its growth (1: the defaults). With ``charges`` also (x, z, q): the grid (um) and each
    excitation's node charges (F/um per V, shape (conductors, nx, nz)). A zero-thickness
    conductor (z0 = z1) is a sheet. ValueError on a non-positive width, a negative thickness,
    a conductor outside the domain (or on the ground) and conductors that overlap or touch."""
    if not rects or not mesh > 0 or not x_margin > 0:
        raise ValueError(f"{len(rects)} conductors, mesh {mesh}, margin {x_margin} um")
    for k, (x0, x1, z0, z1) in enumerate(rects):
        if not (x1 > x0 and z1 >= z0):
            raise ValueError(f"conductor {k}: width {x1 - x0} um, thickness {z1 - z0} um")
        if not (z_lo < z0 if ground else z_lo <= z0) or not z1 < z_hi:
            raise ValueError(f"conductor {k} at z {z0}..{z1} um is outside {z_lo}..{z_hi} um")
        for j, (u0, u1, v0, v1) in enumerate(rects[:k]):
            if x0 <= u1 + TOL and u0 <= x1 + TOL and z0 <= v1 + TOL and v0 <= z1 + TOL:
                raise ValueError(f"conductors {j} and {k} overlap or touch")
    xs = [v for r in rects for v in r[:2]]
    zs = [v for r in rects for v in r[2:]]
    h, g = H_EDGE_UM * mesh, GRADING * mesh
    x = graded(min(xs) - x_margin, max(xs) + x_margin, xs, xs, h, g)
    z = graded(z_lo, z_hi, zs + [v for a, b, _ in layers for v in (a, b)], zs, h, g)
    nx, nz = x.size, z.size
    dx, dz = np.diff(x), np.diff(z)
    zc = (z[1:] + z[:-1]) / 2
    er = np.ones(nz - 1)
    for a, b, e in layers:
        er[(zc > a) & (zc < b)] = e
    face_z = np.r_[0.0, er * dz / 2] + np.r_[er * dz / 2, 0.0]      # dual height x er at a node row
    face_x = np.r_[0.0, dx / 2] + np.r_[dx / 2, 0.0]                # dual width at a node column
    g_x = (face_z[None, :] / dx[:, None]).ravel()                   # links (i, j)-(i+1, j)
    g_z = (face_x[:, None] * (er / dz)[None, :]).ravel()            # links (i, j)-(i, j+1)
    idx = np.arange(nx * nz).reshape(nx, nz)
    a = np.r_[idx[:-1, :].ravel(), idx[:, :-1].ravel()]
    b = np.r_[idx[1:, :].ravel(), idx[:, 1:].ravel()]
    gl = np.r_[g_x, g_z]
    lap = sp.coo_matrix((np.r_[gl, gl, -gl, -gl], (np.r_[a, b, a, b], np.r_[a, b, b, a])),
                        shape=(nx * nz, nx * nz)).tocsr()
    owner = np.full((nx, nz), -1)
    if ground:
        owner[:, 0] = -2
    for k, (x0, x1, z0, z1) in enumerate(rects):
        owner[np.ix_((x >= x0 - TOL) & (x <= x1 + TOL), (z >= z0 - TOL) & (z <= z1 + TOL))] = k
    own = owner.ravel()
    free, fixed = np.flatnonzero(own == -1), np.flatnonzero(own != -1)
    n = len(rects)
    v = np.zeros((own.size, n))
    v[fixed] = own[fixed, None] == np.arange(n)[None, :]
    lap_free = lap[free]
    v[free] = splu(lap_free[:, free].tocsc()).solve(-(lap_free[:, fixed] @ v[fixed]))
    q = lap @ v
    c = np.array([q[own == i].sum(axis=0) for i in range(n)]) * EPS0_F_PER_UM
    if charges:
        return c, (x, z, (q * EPS0_F_PER_UM).T.reshape(n, nx, nz))
    return c


def maxwell(strips: list[tuple[float, float, str]], *, mesh: float = 1.0,
            margin_um: float = MARGIN_UM) -> np.ndarray:
    """Maxwell capacitance matrix (F/um) of long strips [(x0, x1, metal), um] in the ITF stack
    over the silicon: C[i, i] the self term, C[i, j] <= 0 the coupling, a row's sum the strip's
    capacitance to the silicon. ValueError on a metal not in the stack and as :func:`solve`."""
    layers, metals = stack()
    rects = []
    for x0, x1, metal in strips:
        if metal not in metals:
            raise ValueError(f"{metal!r} is no conductor of the ITF stack ({sorted(metals)})")
        rects.append((x0, x1, *metals[metal]))
    return solve(rects, layers, x_margin=margin_um, z_hi=margin_um, mesh=mesh)


def bundle(metal: str, w: float, s: float, n: int) -> list[tuple[float, float, str]]:
    """n strips of ``metal``, w wide, s apart (um), centred on x = 0, as :func:`maxwell` takes."""
    if not (w > 0 and s > 0 and n >= 1):
        raise ValueError(f"bundle w {w} um, s {s} um, n {n}")
    x0 = -(n * w + (n - 1) * s) / 2
    return [(x0 + k * (w + s), x0 + k * (w + s) + w, metal) for k in range(n)]


def branches(c: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Maxwell matrix -> (each conductor's capacitance to ground, the couplings as a matrix of
    positive entries with a zero diagonal), in the matrix's units."""
    cc = -np.array(c, float)
    np.fill_diagonal(cc, 0.0)
    return np.asarray(c).sum(axis=1), cc


# ---- the cases behind dalnac.inductor.capacitance ------------------------------------------

FIT_W = (2.0, 5.0, 8.0, 12.0, 20.0)
"""Strip widths of the fits, um."""
FIT_S = (2.1, 3.0, 5.5)
"""Gaps of the fits, um."""
FIT_N = 6
"""Strips in a fitted bundle: the middle gap and strip stand for a spiral's inner turns."""
PLATE_MARGIN_UM = 50.0
"""A crossing's wide plate reaches this far beyond the strip on either side, um. The TopMetal2
strip's fringe onto the plate still grows with it (400 um: +1.2 % at w 2 um, +2.5 % at 20 um;
the TopMetal1 strip's under a TopMetal2 plate by under 0.03 %)."""


def area_term(metal: str) -> float:
    """Plate capacitance of ``metal``'s bottom face to the silicon, F/um^2."""
    layers, metals = stack()
    return EPS0_F_PER_UM / t_over_er(0.0, metals[metal][0], layers)


def plate_term() -> float:
    """Plate capacitance between TopMetal1's top and TopMetal2's bottom, F/um^2."""
    layers, metals = stack()
    return EPS0_F_PER_UM / t_over_er(metals["TopMetal1"][1], metals["TopMetal2"][0], layers)


def edge_fringe(metal: str, w: float, mesh: float = 1.0) -> float:
    """Fringe of one edge of a lone strip w um wide to the silicon, (C - area w) / 2, F/um."""
    return (maxwell(bundle(metal, w, 1.0, 1), mesh=mesh)[0, 0] - area_term(metal) * w) / 2


def inner_gap(w: float, s: float, mesh: float = 1.0) -> tuple[float, float]:
    """(coupling across the middle gap, fringe to the silicon of one edge of a middle strip,
    (C_g - area w) / 2) of FIT_N TopMetal2 strips w wide, s apart, F/um."""
    cg, cc = branches(maxwell(bundle("TopMetal2", w, s, FIT_N), mesh=mesh))
    i = FIT_N // 2
    return cc[i - 1, i], (cg[i] - area_term("TopMetal2") * w) / 2


def crossing_fringe(w: float, mesh: float = 1.0, margin: float = PLATE_MARGIN_UM
                    ) -> tuple[float, float]:
    """Fringe per edge, the coupling's excess over plate_term() w, of a TopMetal2 strip w wide
    over a TopMetal1 plate and of a TopMetal1 strip w wide under a TopMetal2 plate (each plate
    ``margin`` um beyond the strip on either side), F/um."""
    out = []
    for strip, plate in (("TopMetal2", "TopMetal1"), ("TopMetal1", "TopMetal2")):
        c = maxwell([(-w / 2, w / 2, strip), (-w / 2 - margin, w / 2 + margin, plate)], mesh=mesh)
        out.append((-c[0, 1] - plate_term() * w) / 2)
    return out[0], out[1]


def _af(c: float) -> str:
    """A capacitance in F as capacitance.py writes it (aF digits times 1e-18)."""
    return f"{c * 1e18:.3f}e-18"


def _rel_fit(columns, data) -> tuple[np.ndarray, float]:
    """Coefficients p minimising sum((columns @ p) / data - 1)^2, and the largest |error|."""
    a = np.column_stack(columns) / np.asarray(data)[:, None]
    p = np.linalg.lstsq(a, np.ones(len(data)), rcond=None)[0]
    return p, float(np.max(np.abs(a @ p - 1)))


def fit(mesh: float = 1.0) -> dict:
    """Solve the cases behind :mod:`dalnac.inductor.capacitance`, fit its closed forms and print
    them with their largest relative errors; returns the constants (F/um, TT_FIT in um)."""
    from scipy.optimize import least_squares

    layers, metals = stack()
    z0, z1 = metals["TopMetal2"]
    t, er = z1 - z0, next(e for a, b, e in layers if a <= (z0 + z1) / 2 < b)
    w = np.array(FIT_W)
    gaps = [(wi, s, *inner_gap(wi, s, mesh)) for wi in FIT_W for s in FIT_S]
    gw, gs, ctt, csh = (np.array(c) for c in zip(*gaps))

    def tt_err(p):
        return EPS0_F_PER_UM * er * (t / gs + p[0] * gw / ((gw + p[1]) * (gs + p[2]))) / ctt - 1

    tt = least_squares(tt_err, [4.0, 1.0, 1.7]).x
    out = {"TT_FIT": tuple(tt), "F_FIT": {}}
    print(f"TopMetal2 t {t:.3f} um, er {er}; area terms TopMetal2 {area_term('TopMetal2'):.5e}, "
          f"TopMetal1 {area_term('TopMetal1'):.5e} F/um^2")
    print(f"{'w':>5} {'s':>5} {'c_tt':>10} {'c_sh':>10}   (F/um, middle of {FIT_N})")
    for row in gaps:
        print(f"{row[0]:5.1f} {row[1]:5.1f} {row[2]:10.4e} {row[3]:10.4e}")
    print(f"TT_FIT = ({tt[0]:.4f}, {tt[1]:.4f}, {tt[2]:.4f})   max |err| on c_tt "
          f"{100 * np.max(np.abs(tt_err(tt))):.2f} %")
    for metal in ("TopMetal2", "TopMetal1"):
        cf = np.array([edge_fringe(metal, wi, mesh) for wi in FIT_W])
        p, err = _rel_fit([np.ones_like(w), np.log(w)], cf)
        tot = area_term(metal) * w
        err_c = np.max(np.abs((tot + 2 * (p[0] + p[1] * np.log(w))) / (tot + 2 * cf) - 1))
        out["F_FIT"][metal] = tuple(p)
        print(f"{metal} lone strips w {FIT_W}: c_f {np.round(cf * 1e18, 3).tolist()} aF/um; "
              f"F_FIT['{metal}'] = ({_af(p[0])}, {_af(p[1])})   max |err| {100 * err:.2f} % on "
              f"c_f, {100 * err_c:.2f} % on the strip's C")
    p, err = _rel_fit([np.ones_like(gs), gs], csh)
    out["SH_FIT"] = tuple(p)
    print(f"SH_FIT = ({_af(p[0])}, {_af(p[1])})   max |err| on c_sh {100 * err:.2f} %")
    cross = np.array([crossing_fringe(wi, mesh) for wi in FIT_W])
    mean = cross.mean(axis=1)
    # an overlap of two strips has two TopMetal2 edges over TopMetal1 and two TopMetal1 edges
    # under TopMetal2: one number per um of perimeter is the two cases' mean, taken with the
    # least largest relative error over FIT_W
    k = 2 / (1 / mean.min() + 1 / mean.max())
    out["CROSS_FRINGE_F_PER_UM"] = k
    pl = plate_term()
    square = pl * w ** 2 + 4 * w * mean
    print(f"plate TopMetal1-TopMetal2 {pl:.5e} F/um^2; per-edge fringe (F/um), TopMetal2 strip "
          f"over plate / TopMetal1 strip under plate / mean:")
    for wi, (fa, fb), m in zip(FIT_W, cross, mean):
        print(f"{wi:5.1f} {fa:10.4e} {fb:10.4e} {m:10.4e}")
    c100 = maxwell([(-50.0, 50.0, "TopMetal2"), (-100.0, 100.0, "TopMetal1")], mesh=mesh)
    print(f"CROSS_FRINGE_F_PER_UM = {_af(k)}   max |err| {100 * np.max(np.abs(k / mean - 1)):.2f} %"
          f" on the mean fringe, {100 * np.max(np.abs((pl * w ** 2 + 4 * w * k) / square - 1)):.2f}"
          f" % on a w x w crossing; 100 um TopMetal2 over 200 um TopMetal1: "
          f"{_af((-c100[0, 1] - pl * 100) / 2)} F/um per edge")
    return out


def convergence() -> None:
    """Print how the default mesh and domain move TopMetal2 bundles' terms: the largest relative
    change of the self terms, ground terms, first and second neighbours' couplings."""
    for w, s, n in ((2.0, 2.1, 6), (20.0, 5.5, 6), (8.0, 5.5, 3), (20.0, 3.0, 1), (2.0, 3.0, 1)):
        strips = bundle("TopMetal2", w, s, n)
        base = maxwell(strips)
        for label, c in (("mesh halved", maxwell(strips, mesh=0.5)),
                         ("domain doubled", maxwell(strips, margin_um=2 * MARGIN_UM))):
            parts = [np.diag(c) / np.diag(base), branches(c)[0] / branches(base)[0]]
            parts += [np.diag(c, k) / np.diag(base, k) for k in (1, 2) if k < n]
            dev = [f"{100 * np.max(np.abs(p - 1)):.3f}" for p in parts]
            print(f"w {w} s {s} N {n} {label}: max change % self, ground, 1st, 2nd: {dev}")


def main(argv: list[str] | None = None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--fit", action="store_true", help="fit capacitance.py's closed forms")
    ap.add_argument("--convergence", action="store_true", help="mesh and domain study")
    ap.add_argument("--mesh", type=float, default=1.0, help="mesh scale of the fit (1: default)")
    args = ap.parse_args(argv)
    if not (args.fit or args.convergence):
        ap.error("give --fit and/or --convergence")
    if args.convergence:
        convergence()
    if args.fit:
        fit(args.mesh)


if __name__ == "__main__":
    main()
