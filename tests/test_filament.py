"""Tests of the filament (PEEC) solve, dalnac.inductor.filament.

Textbook cases are drawn here as small GDS files (klayout.db boxes and polygons on TopMetal2,
TopMetal1 and TopVia2 with LA/LB texts over pin boxes); the kit's spirals are drawn with the
inductor2 PCell (tests marked flow). The references are published closed forms, evaluated
here independently of the module: the exact six-fold integral of 1/r over two rectangular bars
(C. Hoer and C. Love, "Exact inductance equations for rectangular conductors with applications
to more complicated geometries", J. Res. NBS 69C, 1965), Grover's square loop of rectangular
section (F. W. Grover, "Inductance Calculations"), Wheeler's incremental-inductance rule
(H. A. Wheeler, "Formulas for the skin effect", Proc. IRE 30, 1942), the Neumann integral by
adaptive quadrature (scipy.integrate.quad) and the eddy integral in real space.
"""
from __future__ import annotations

import math
import time

import klayout.db as kdb
import numpy as np
import pytest
from scipy.integrate import quad

from dalnac import pdk
from dalnac.inductor import filament as fm

Z2, T2 = pdk.conductor_height("TopMetal2")
Z1, T1 = pdk.conductor_height("TopMetal1")
RHO2 = pdk.sheet_ohm("TopMetal2") * T2          # ohm um
RHO1 = pdk.sheet_ohm("TopMetal1") * T1


# ---- GDS helpers ------------------------------------------------------------------------

def write_gds(path, shapes: dict, texts=(), pins=()) -> str:
    """Write a one-cell GDS (dbu 1 nm). shapes: {layer name: [DBox or [(x, y), ...]]} on the
    drawing datatype; texts: (name, (x, y), layer name) on the text datatype; pins: (layer
    name, DBox) on the pin datatype. Units um."""
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    top = ly.create_cell("T")
    for name, objs in shapes.items():
        li = ly.layer(*pdk.layer(name))
        for o in objs:
            if isinstance(o, kdb.DBox):
                top.shapes(li).insert(o)
            else:
                top.shapes(li).insert(kdb.DPolygon([kdb.DPoint(*p) for p in o]))
    for name, (x, y), lname in texts:
        top.shapes(ly.layer(pdk.layer(lname)[0], pdk.TEXT_DATATYPE)).insert(kdb.DText(name, x, y))
    for lname, box in pins:
        top.shapes(ly.layer(pdk.layer(lname)[0], pdk.PIN_DATATYPE)).insert(box)
    ly.write(str(path))
    return str(path)


def via_array(box: kdb.DBox) -> list[kdb.DBox]:
    """TopVia2 cuts filling ``box`` at the kit's size, space and enclosure, centred."""
    r = pdk.topvia2_rules()
    a, sp, enc = r["size"], r["space"], max(r["enc_lo"], r["enc_up"])
    nx = int((box.width() - 2 * enc - a) // (a + sp)) + 1
    ny = int((box.height() - 2 * enc - a) // (a + sp)) + 1
    x0 = box.center().x - (nx * a + (nx - 1) * sp) / 2
    y0 = box.center().y - (ny * a + (ny - 1) * sp) / 2
    return [kdb.DBox(x0 + i * (a + sp), y0 + j * (a + sp), x0 + i * (a + sp) + a,
                     y0 + j * (a + sp) + a) for i in range(nx) for j in range(ny)]


def region_polygons(boxes: list[kdb.DBox], minus: list[kdb.DBox] = ()) -> list:
    """Merged polygons (vertex lists, um) of boxes less other boxes."""
    reg = kdb.Region()
    for b in boxes:
        reg.insert(b.to_itype(pdk.DBU_UM))
    for b in minus:
        reg -= kdb.Region(b.to_itype(pdk.DBU_UM))
    return [[(p.x * pdk.DBU_UM, p.y * pdk.DBU_UM) for p in poly.each_point_hull()]
            for poly in reg.merged().each()]


def strip_gds(path, length=200.0, width=8.0) -> str:
    """A TopMetal2 bar along x with LA at x = 0 and LB at x = length (1 um beyond each)."""
    return write_gds(path, {"TopMetal2": [kdb.DBox(-1, -width / 2, length + 1, width / 2)]},
                     [("LA", (0, 0), "TopMetal2"), ("LB", (length, 0), "TopMetal2")],
                     [("TopMetal2", kdb.DBox(-1, -width / 2, 1, width / 2)),
                      ("TopMetal2", kdb.DBox(length - 1, -width / 2, length + 1, width / 2))])


def bar_pair_gds(path, length=150.0, width=8.0, dist=30.0) -> str:
    """Two TopMetal2 bars along y, centres ``dist`` apart, LA and LB at their bottoms (y = 0),
    joined at y = length by a TopMetal1 bridge through two TopVia2 arrays."""
    xa, xb, w = -dist / 2, dist / 2, width
    top = [kdb.DBox(x - w / 2, length - w / 2, x + w / 2, length + w / 2) for x in (xa, xb)]
    return write_gds(
        path, {"TopMetal2": [kdb.DBox(x - w / 2, -1, x + w / 2, length + w / 2) for x in (xa, xb)],
               "TopMetal1": [kdb.DBox(xa - w / 2, length - w / 2, xb + w / 2, length + w / 2)],
               "TopVia2": via_array(top[0]) + via_array(top[1])},
        [("LA", (xa, 0), "TopMetal2"), ("LB", (xb, 0), "TopMetal2")],
        [("TopMetal2", kdb.DBox(x - w / 2, -1, x + w / 2, 1)) for x in (xa, xb)])


# ---- references -------------------------------------------------------------------------

def _hl_f(x, y, z):
    """Hoer and Love's function whose d^2/dx^2 d^2/dy^2 d^2/dz^2 is 1/r."""
    r = math.sqrt(x * x + y * y + z * z)

    def lt(p, q1, q2):
        s = math.hypot(q1, q2)
        return 0.0 if p == 0 or s == 0 else p * math.log((p + r) / s)

    def at(num, den):
        return 0.0 if den == 0 else math.atan(num / den)
    return ((y * y * z * z / 4 - y ** 4 / 24 - z ** 4 / 24) * lt(x, y, z)
            + (x * x * z * z / 4 - x ** 4 / 24 - z ** 4 / 24) * lt(y, x, z)
            + (x * x * y * y / 4 - x ** 4 / 24 - y ** 4 / 24) * lt(z, x, y)
            + (x ** 4 + y ** 4 + z ** 4 - 3 * x * x * y * y - 3 * y * y * z * z
               - 3 * x * x * z * z) * r / 60
            - x * y * z ** 3 / 6 * at(x * y, z * r) - x * y ** 3 * z / 6 * at(x * z, y * r)
            - x ** 3 * y * z / 6 * at(y * z, x * r))


def hoer_love(b1, b2) -> float:
    """Partial mutual inductance (H) of two parallel bars carrying uniform current along x,
    each (x0, x1, y0, y1, z0, z1) in um: mu0 / (4 pi A1 A2) x the 64-term corner sum."""
    def combos(lo1, hi1, lo2, hi2):
        return ((hi2 - lo1, 1), (hi2 - hi1, -1), (lo2 - lo1, -1), (lo2 - hi1, 1))
    tot = 0.0
    for x, sx in combos(b1[0], b1[1], b2[0], b2[1]):
        for y, sy in combos(b1[2], b1[3], b2[2], b2[3]):
            for z, sz in combos(b1[4], b1[5], b2[4], b2[5]):
                tot += sx * sy * sz * _hl_f(x, y, z)
    a1 = (b1[3] - b1[2]) * (b1[5] - b1[4])
    a2 = (b2[3] - b2[2]) * (b2[5] - b2[4])
    return 1e-7 * tot / (a1 * a2) * 1e-6


def bar_l(length, w, t) -> float:
    return hoer_love((0, length, 0, w, 0, t), (0, length, 0, w, 0, t))


def bar_m(length, w, t, dist) -> float:
    return hoer_love((0, length, 0, w, 0, t), (0, length, dist, dist + w, 0, t))


# ---- partial-inductance pieces ----------------------------------------------------------

def test_gmd_and_amd_closed_forms():
    # GMD of a square from itself 0.44705 a, of a thin strip e^-3/2 w (Maxwell, in Grover's
    # tables); mean distance in a unit square (2 + sqrt 2 + 5 ln(1 + sqrt 2)) / 15.
    assert math.exp(fm.ln_gmd(0, 0, 1, 1, 1, 1)) == pytest.approx(0.447049, abs=2e-6)
    assert math.exp(fm.ln_gmd(0, 0, 2, 1e-5, 2, 1e-5)) / 2 == pytest.approx(math.exp(-1.5),
                                                                             rel=1e-4, abs=0)
    assert fm.amd_rect(1.0, 1.0) == pytest.approx(
        (2 + math.sqrt(2) + 5 * math.log(1 + math.sqrt(2))) / 15, rel=1e-12, abs=0)
    # two separate rectangles: the mean of ln r by Gauss-Legendre over both (smooth here)
    x, w = np.polynomial.legendre.leggauss(12)
    a1, b1, a2, b2, dv, dz = 0.8, 1.5, 0.5, 1.0, 1.7, 0.6
    p = [(x * s / 2 + c, w / 2) for s, c in ((a1, 0), (b1, 0), (a2, dv), (b2, dz))]
    v1, z1, v2, z2 = np.meshgrid(p[0][0], p[1][0], p[2][0], p[3][0], indexing="ij")
    wt = np.einsum("i,j,k,l->ijkl", p[0][1], p[1][1], p[2][1], p[3][1])
    ref = np.sum(wt * 0.5 * np.log((v2 - v1) ** 2 + (z2 - z1) ** 2))
    assert fm.ln_gmd(dv, dz, a1, b1, a2, b2) == pytest.approx(ref, abs=1e-6)


def _filaments(p0, p1, width=0.5, thick=0.5) -> fm.Filaments:
    n = len(p0)
    return fm.Filaments(np.array(p0, float), np.array(p1, float), np.full(n, width),
                        np.full(n, thick), np.ones(n), np.arange(n), np.arange(n),
                        np.zeros(n, bool), n)


@pytest.mark.parametrize("second", [
    ((10, 0, 0), (10 + 10 / math.sqrt(2), 10 / math.sqrt(2), 0)),          # meet at a bend
    ((10, 0, 0.5), (10 + 10 / math.sqrt(2), 10 / math.sqrt(2), 0.5)),      # a bend, 0.5 um up
    ((5, -5, 4.8), (15, 5, 4.8)),                                           # cross over
    ((30, 2, 0), (31, 3, 0)),                                               # short, near
    ((50, 30, 0), (60, 40, 0)),                                             # far
])
def test_mutual_at_45_degrees_vs_adaptive_quadrature(second):
    # the Neumann integral mu0/4pi cos(45) int int ds dt / r, outer by scipy's adaptive quad
    p0, p1 = np.array([0.0, 0, 0]), np.array([10.0, 0, 0])
    q0, q1 = np.array(second[0], float), np.array(second[1], float)
    lq, e = np.linalg.norm(q1 - q0), (q1 - q0) / np.linalg.norm(q1 - q0)

    def inner(s):
        x = p0 + s * (p1 - p0) / 10
        r1, r2 = np.linalg.norm(x - q0), np.linalg.norm(x - q1)
        return math.log((r1 + r2 + lq) / (r1 + r2 - lq))
    ref = 1e-13 * (e @ np.array([1.0, 0, 0])) * quad(inner, 0, 10, limit=400, epsabs=1e-13,
                                                     epsrel=1e-12)[0]
    lmat = fm.inductance_matrix(_filaments([p0, q0], [p1, q1]))
    assert lmat[0, 1] == pytest.approx(ref, rel=3e-4, abs=0)
    assert lmat[1, 0] == lmat[0, 1]


def test_perpendicular_filaments_do_not_couple():
    lmat = fm.inductance_matrix(_filaments([(0, 0, 0), (2, 1, 0)], [(10, 0, 0), (2, 9, 0)]))
    assert lmat[0, 1] == 0.0


# ---- textbook drawings ------------------------------------------------------------------

def test_straight_bar(tmp_path):
    # R_dc = rho l / (w t); L against the exact rectangular-bar self-inductance (Hoer-Love)
    length, w = 200.0, 8.0
    res = fm.solve(strip_gds(tmp_path / "bar.gds", length, w), [1e9], eddy=False)
    assert res.r_dc_ohm == pytest.approx(RHO2 * length / (w * T2), rel=1e-9, abs=0)
    assert res.l_dc_h == pytest.approx(bar_l(length, w, T2), rel=0.01, abs=0)
    assert res.n_pieces == 1 and res.n_filaments == fm.NW_DEFAULT * fm.NT_DEFAULT
    # the whole bar is one lead piece here
    assert res.l_lead_h + res.l_spiral_h + 2 * res.m_lead_spiral_h == pytest.approx(res.l_dc_h)


def test_square_loop_against_grover(tmp_path):
    # Grover's square of side a (centre line) and rectangular section w x t:
    # L = (2 mu0 a / pi) [ln(a / (w + t)) + 0.2235 (w + t) / a + 0.726]. The drawn loop has
    # a 2.1 um gap for its terminals, which lowers L by about 0.5 % (1.6 % for a 6 um gap,
    # measured here), and square corners cut along their mitres.
    a, w, gap = 200.0, 8.0, 2.1
    outer = kdb.DBox(-a / 2 - w / 2, -w / 2, a / 2 + w / 2, a + w / 2)
    inner = kdb.DBox(-a / 2 + w / 2, w / 2, a / 2 - w / 2, a - w / 2)
    polys = region_polygons([outer], [inner, kdb.DBox(-gap / 2, -w, gap / 2, w)])
    path = write_gds(tmp_path / "loop.gds", {"TopMetal2": polys},
                     [("LA", (-gap / 2, 0), "TopMetal2"), ("LB", (gap / 2, 0), "TopMetal2")],
                     [("TopMetal2", kdb.DBox(-gap / 2 - 1, -w / 2, -gap / 2, w / 2)),
                      ("TopMetal2", kdb.DBox(gap / 2, -w / 2, gap / 2 + 1, w / 2))])
    res = fm.solve(path, [1e9], eddy=False)
    grover = 2 * 4e-7 * a * 1e-6 * (math.log(a / (w + T2)) + 0.2235 * (w + T2) / a + 0.726)
    assert res.n_pieces == 5
    assert res.l_dc_h == pytest.approx(grover, rel=0.015, abs=0)


def test_two_parallel_bars_mutual(tmp_path):
    # the two lead pieces carry opposite currents: L_lead = 2 L_bar - 2 M (Hoer-Love, exact);
    # the TopMetal1 bridge is perpendicular to them (no mutual); R_dc is exact
    length, w, dist = 150.0, 8.0, 30.0
    res = fm.solve(bar_pair_gds(tmp_path / "pair.gds", length, w, dist), [1e9], eddy=False)
    assert res.lead_um == pytest.approx((length, length))
    ref = 2 * bar_l(length, w, T2) - 2 * bar_m(length, w, T2, dist)
    assert res.l_lead_h == pytest.approx(ref, rel=0.01, abs=0)
    assert res.m_lead_spiral_h == 0.0
    assert res.l_spiral_h == pytest.approx(bar_l(dist, w, T1), rel=0.02, abs=0)
    assert res.l_dc_h == pytest.approx(res.l_lead_h + res.l_spiral_h, rel=1e-12, abs=0)
    n_cuts = len(via_array(kdb.DBox(0, 0, w, w)))
    r_ref = (2 * RHO2 * length / (w * T2) + RHO1 * dist / (w * T1)
             + 2 * pdk.cut_ohm("TopVia2") / n_cuts)
    assert res.r_dc_ohm == pytest.approx(r_ref, rel=1e-9, abs=0)
    assert res.n_vias == 2


def test_strip_skin_effect(tmp_path):
    # a lone strip: R - R_dc grows as f^2 while delta >> t (the low-frequency expansion of the
    # internal impedance), and at high frequency R tends to Wheeler's incremental-inductance
    # value R_s l / (perimeter) x 4/pi (R_s = rho / delta; the strip's equivalent radius is
    # proportional to w + t), rising as sqrt(f)
    length, w = 200.0, 8.0
    fs = [25e6, 50e6, 1e9, 4e9, 10e9, 40e9]
    res = fm.solve(strip_gds(tmp_path / "strip.gds", length, w), fs, eddy=False)
    r = np.array(res.r_ohm)
    assert np.all(np.diff(np.concatenate([[res.r_dc_ohm], r])) > 0)
    assert (r[1] - res.r_dc_ohm) / (r[0] - res.r_dc_ohm) == pytest.approx(4.0, rel=0.01, abs=0)
    delta = fm.skin_depth_um(RHO2 * 1e-6, 40e9)
    wheeler = 4 / math.pi * RHO2 / delta * length / (2 * (w + T2))
    assert r[-1] / wheeler == pytest.approx(1.0, abs=0.1)
    assert 0.4 < math.log(r[-1] / r[-2]) / math.log(4) < 0.5
    assert res.l_h[-1] < res.l_h[0] < res.l_dc_h                  # internal inductance falls


def _two_strips(path, gap, length=150.0, w=8.0, xr=150.0) -> str:
    """Strips A and B on TopMetal2 side by side, both carrying current up: LA at A's bottom,
    from A's top a TopMetal1 return far to the right and back below B, up B to LB."""
    xb = w + gap
    tm1 = region_polygons([kdb.DBox(0, length, xr + w, length + w),
                           kdb.DBox(xr, -w, xr + w, length + w), kdb.DBox(xb, -w, xr + w, 0)])
    cuts = via_array(kdb.DBox(0, length, w, length + w)) + via_array(kdb.DBox(xb, -w, xb + w, 0))
    return write_gds(
        path, {"TopMetal2": [kdb.DBox(0, -1, w, length + w), kdb.DBox(xb, -w, xb + w, length + 1)],
               "TopMetal1": tm1, "TopVia2": cuts},
        [("LA", (w / 2, 0), "TopMetal2"), ("LB", (xb + w / 2, length), "TopMetal2")],
        [("TopMetal2", kdb.DBox(0, -1, w, 1)),
         ("TopMetal2", kdb.DBox(xb, length - 1, xb + w, length + 1))])


def test_proximity_of_same_direction_strips(tmp_path):
    # two strips 2.1 um apart carrying current the same way push it to their outer edges
    # (proximity effect): strip A's resistance at 10 GHz rises against A with B 60 um away
    found = {}
    for gap in (2.1, 60.0):
        res = fm.solve(_two_strips(tmp_path / f"p{gap}.gds", gap), [10e9], eddy=False,
                       keep_currents=True)
        fil, cur = res.filaments, res.currents
        a = fil.piece == 0                                          # strip A, the LA lead
        r_ac = np.sum(fil.ohm[a] * np.abs(cur[a, 1]) ** 2)
        r_dc = np.sum(fil.ohm[a] * np.abs(cur[a, 0]) ** 2)
        x = fil.p0[a, 0]
        dens = np.abs(cur[a, 1]) / (fil.width[a] * fil.thick[a])
        found[gap] = (r_ac / r_dc, dens[x == x.min()].mean() / dens[x == x.max()].mean())
    assert found[2.1][0] > 1.05 * found[60.0][0]
    assert found[2.1][1] > 2.0                       # crowded away from the neighbour
    assert found[60.0][1] < 1.3


def test_reversed_terminals_give_the_same_impedance(tmp_path):
    path = bar_pair_gds(tmp_path / "pair.gds")
    fwd = fm.solve(path, [4e9], eddy=False)
    rev = fm.solve(path, [4e9], eddy=False,
                   terminals={"LA": (15.0, 0.0, "TopMetal2"), "LB": (-15.0, 0.0)})
    assert rev.z_ohm[0] == pytest.approx(fwd.z_ohm[0], rel=1e-9, abs=0)
    assert rev.l_dc_h == pytest.approx(fwd.l_dc_h, rel=1e-9, abs=0)


def test_eddy_loss_against_real_space_integral(tmp_path):
    # R_eddy from the Fourier-space integral against a direct quadrature of |A|^2 over a
    # 10 mm square slab (A from the same line currents in closed form, Gauss-Legendre panels,
    # finer near the loop); and doubling the Fourier grid changes it by < 0.1 %
    a, w, gap = 100.0, 8.0, 2.1
    polys = region_polygons([kdb.DBox(-a / 2 - w / 2, -w / 2, a / 2 + w / 2, a + w / 2)],
                            [kdb.DBox(-a / 2 + w / 2, w / 2, a / 2 - w / 2, a - w / 2),
                             kdb.DBox(-gap / 2, -w, gap / 2, w)])
    path = write_gds(tmp_path / "loop.gds", {"TopMetal2": polys},
                     [("LA", (-gap / 2, 0), "TopMetal2"), ("LB", (gap / 2, 0), "TopMetal2")],
                     [("TopMetal2", kdb.DBox(-gap / 2 - 1, -w / 2, -gap / 2, w / 2)),
                      ("TopMetal2", kdb.DBox(gap / 2, -w / 2, gap / 2 + 1, w / 2))])
    res = fm.solve(path, [10e9], nw=4, nt=2, keep_currents=True)
    fine = fm.eddy_loss(res.conductor, res.filaments, res.currents[:, 1:], [10e9], 280.0, 2.0)
    assert fine[0] == pytest.approx(res.r_eddy_ohm[0], rel=1e-3, abs=0)
    a_pts, e, ln, zs, amps, pp, pz, pm = fm._current_lines(res.conductor, res.filaments,
                                                          res.currents[:, 1:])
    b_pts = a_pts + e * ln[:, None]

    def vec_a(x):                          # T m per A at points x (n, 3) um
        r1 = np.linalg.norm(x[:, None, :] - np.c_[a_pts, zs][None], axis=2)
        r2 = np.linalg.norm(x[:, None, :] - np.c_[b_pts, zs][None], axis=2)
        k = np.log((r1 + r2 + ln) / (r1 + r2 - ln))
        rp = np.linalg.norm(x[:, None, :] - np.c_[pp, pz][None], axis=2)
        return 1e-7 * np.c_[k @ (amps[:, 0] * e[:, 0]) + (1 / rp) @ pm[:, 0, 0],
                            k @ (amps[:, 0] * e[:, 1]) + (1 / rp) @ pm[:, 1, 0]]

    def panels(edges, n):
        x, wt = np.polynomial.legendre.leggauss(n)
        lo, hi = edges[:-1, None], edges[1:, None]
        return (lo + (hi - lo) * (x + 1) / 2).ravel(), ((hi - lo) * wt / 2).ravel()
    side = np.concatenate([-np.geomspace(80, 5000, 12)[::-1], np.linspace(-60, 60, 9),
                           np.geomspace(80, 5000, 12)])
    xs, wx = panels(side, 4)
    zq, wz = panels(-np.concatenate([[0.0], np.geomspace(3, 280, 10)]), 4)
    gx, gy = np.meshgrid(xs, xs + a / 2, indexing="ij")
    wxy = np.outer(wx, wx).ravel()
    total = 0.0
    for z, wzz in zip(zq, np.abs(wz)):
        pts = np.c_[gx.ravel(), gy.ravel(), np.full(gx.size, z)]
        total += wzz * np.sum(wxy * np.sum(np.abs(vec_a(pts)) ** 2, axis=1))
    sigma = 1 / (pdk.SUBSTRATE_OHM_CM * 1e-2)
    real = (2 * math.pi * 10e9) ** 2 * sigma * total * 1e-18
    assert res.r_eddy_ohm[0] == pytest.approx(real, rel=0.01, abs=0)


# ---- damaged drawings (synthetic) -------------------------------------------------------

def _expect(kind, *args, **kw):
    with pytest.raises(fm.FilamentError) as err:
        fm.solve(*args, **kw)
    assert err.value.kind == kind, str(err.value)
    assert isinstance(err.value, pdk.KitError)
    return err.value


def test_damaged_synthetic_drawings(tmp_path):
    good = bar_pair_gds(tmp_path / "pair.gds")
    f = [1e9]
    _expect("read", tmp_path / "missing.gds", f)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file" * 50)
    _expect("read", garbled, f)
    cut = bytearray((tmp_path / "pair.gds").read_bytes())
    (tmp_path / "truncated.gds").write_bytes(bytes(cut[: len(cut) // 2]))
    _expect("read", tmp_path / "truncated.gds", f)
    # no TopMetal2 at all
    _expect("layer", write_gds(tmp_path / "nolayer.gds", {"TopMetal1": [kdb.DBox(0, 0, 10, 2)]}), f)
    # a terminal text with no pin under it, and none at all
    length, w = 100.0, 8.0
    bar = {"TopMetal2": [kdb.DBox(-1, -w / 2, length + 1, w / 2)]}
    pins = [("TopMetal2", kdb.DBox(-1, -4, 1, 4)), ("TopMetal2", kdb.DBox(99, -4, 101, 4))]
    lb = ("LB", (100, 0), "TopMetal2")
    _expect("terminal", write_gds(tmp_path / "nola.gds", bar, [lb], pins), f)
    _expect("terminal", write_gds(tmp_path / "nopin.gds", bar,
                                  [("LA", (50, 0), "TopMetal2"), lb], pins), f)
    # an extra TopMetal2 stub sticking out of the bar: a junction, not a trace
    t = write_gds(tmp_path / "tee.gds", {"TopMetal2": bar["TopMetal2"] + [kdb.DBox(40, 0, 48, 30)]},
                  [("LA", (0, 0), "TopMetal2"), ("LB", (100, 0), "TopMetal2")], pins)
    _expect("shape", t, f)
    # a floating piece, and a dangling one joined by a via array
    lab = [("LA", (0, 0), "TopMetal2"), ("LB", (100, 0), "TopMetal2")]
    flo = write_gds(tmp_path / "float.gds", {**bar, "TopMetal1": [kdb.DBox(0, 20, 50, 28)]},
                    lab, pins)
    _expect("floating", flo, f)
    assert fm.solve(flo, f, eddy=False, allow_floating=True).n_pieces == 1
    dang = write_gds(tmp_path / "dangle.gds",
                     {**bar, "TopMetal1": [kdb.DBox(40, -4, 48, 60)],
                      "TopVia2": via_array(kdb.DBox(40, -4, 48, 4))}, lab, pins)
    _expect("dangling", dang, f)
    # two separate routes from LA to LB: a second bar joined to both ends through vias
    cuts = via_array(kdb.DBox(5, -4, 13, 4)) + via_array(kdb.DBox(87, -4, 95, 4))
    par = write_gds(tmp_path / "parallel.gds",
                    {**bar, "TopMetal1": [kdb.DBox(5, -4, 95, 4)], "TopVia2": cuts}, lab, pins)
    _expect("junction", par, f)
    # an open: the bridge of the bar pair without its via arrays
    opened = write_gds(tmp_path / "open.gds",
                       {"TopMetal2": [kdb.DBox(-19, -1, -11, 154), kdb.DBox(11, -1, 19, 154)],
                        "TopMetal1": [kdb.DBox(-19, 146, 19, 154)]},
                       [("LA", (-15, 0), "TopMetal2"), ("LB", (15, 0), "TopMetal2")],
                       [("TopMetal2", kdb.DBox(-19, -1, -11, 1)),
                        ("TopMetal2", kdb.DBox(11, -1, 19, 1))])
    _expect("open", opened, f)                       # reported before the floating bridge
    # frequencies must be positive numbers
    _expect("argument", good, [0.0])


# ---- the kit's spirals (inductor2 PCell) -----------------------------------------------

KIT_SPIRALS = (("8u", "2.1u", "138.69u", 3), ("20u", "2.1u", "136.09u", 1),
               ("2u", "2.1u", "15.41u", 1), ("7u", "2.1u", "144.31u", 3),
               ("12u", "3u", "200u", 2))


def draw_spiral(path, w, s, d, nr_r, flatten=True, stubs=False, extra=()) -> str:
    """The inductor2 PCell in a cell 'TOP' (flattened, or as an instance). stubs: add what
    the compiler's cells add below the pins (dalnac.layout.inductor, drawn here): a stub of
    the lead's metal and width down to min(-4, pin bottom - w) um and, for a TopMetal2
    lead, a w x w TopMetal1 pad at its end joined by TopVia2 cuts. extra: TopMetal2 boxes
    (dbu)."""
    lib = pdk.pcell_library()
    decl = lib.layout().pcell_declaration(pdk.INDUCTOR_PCELL)
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    top = ly.create_cell("TOP")
    pid = ly.add_pcell_variant(lib, decl.id(), {"w": w, "s": s, "d": d, "nr_r": nr_r})
    top.insert(kdb.CellInstArray(pid, kdb.Trans()))
    if flatten:
        top.flatten(True)
    if stubs:
        for metal in fm.METALS:
            li = ly.find_layer(pdk.layer(metal)[0], pdk.PIN_DATATYPE)
            if li is None:
                continue
            for sh in kdb.Region(top.begin_shapes_rec(li)).each():
                pin = sh.bbox().to_dtype(ly.dbu)
                bottom = min(-4.0, pin.bottom - pin.width())
                top.shapes(ly.layer(*pdk.layer(metal))).insert(
                    kdb.DBox(pin.left, bottom, pin.right, pin.top))
                if metal == "TopMetal2":
                    pad = kdb.DBox(pin.left, bottom, pin.right, bottom + pin.width())
                    top.shapes(ly.layer(*pdk.layer("TopMetal1"))).insert(pad)
                    for cut in via_array(pad):
                        top.shapes(ly.layer(*pdk.layer("TopVia2"))).insert(cut)
    for box in extra:
        top.shapes(ly.layer(*pdk.layer("TopMetal2"))).insert(box)
    ly.write(str(path))
    return str(path)


@pytest.fixture(scope="module")
def kit_gds(tmp_path_factory) -> dict:
    folder = tmp_path_factory.mktemp("spirals")
    return {p: draw_spiral(folder / ("_".join(map(str, p)) + ".gds"), *p) for p in KIT_SPIRALS}


def _edit(src, dst, drop=(), add=()) -> str:
    """Copy a flat GDS. drop: (layer name, (x, y) um, radius um): remove the shapes of that
    layer (datatype 0) that hold the point or whose centre is within the radius of it;
    add: (layer name, DBox) shapes."""
    ly = kdb.Layout()
    ly.read(src)
    top = ly.top_cell()
    for name, (x, y), radius in drop:
        li = ly.find_layer(*pdk.layer(name))
        pt = kdb.DPoint(x, y).to_itype(ly.dbu)
        gone = [sh for sh in top.shapes(li).each()
                if sh.polygon.inside(pt) or sh.bbox().center().distance(pt) * ly.dbu <= radius]
        assert gone, f"nothing on {name} at {(x, y)}"
        for sh in gone:
            top.shapes(li).erase(sh)
    for name, box in add:
        top.shapes(ly.layer(*pdk.layer(name))).insert(box)
    ly.write(str(dst))
    return str(dst)


@pytest.mark.flow
def test_damaged_kit_spiral(kit_gds, tmp_path):
    src = kit_gds[KIT_SPIRALS[0]]
    f = [1e9]
    assert fm.read_spiral(src).vias and len(fm.read_spiral(src).vias) == 6
    # a missing TopVia2 array at one end of the lower crossover: open
    _expect("open", _edit(src, tmp_path / "novia.gds", [("TopVia2", (11.6, 44.1), 5.5)]), f)
    # the lower TopMetal1 underpass missing: its via arrays have nothing below
    _expect("via", _edit(src, tmp_path / "nounder.gds", [("TopMetal1", (0.0, 39.0), 0.0)]), f)
    # a TopMetal2 box bridging the outer and middle turn on the right side: a short
    e = _expect("shape", _edit(src, tmp_path / "short.gds",
                               add=[("TopMetal2", kdb.DBox(86.0, 120.0, 91.0, 128.0))]), f)
    assert "ends" in str(e)
    # no LA text
    ly = kdb.Layout()
    ly.read(src)
    top = ly.top_cell()
    for li in ly.layer_indexes():
        for sh in list(top.shapes(li).each()):
            if sh.is_text() and sh.text_string == "LA":
                top.shapes(li).erase(sh)
    ly.write(str(tmp_path / "nola.gds"))
    _expect("terminal", tmp_path / "nola.gds", f)


@pytest.mark.flow
def test_kit_spiral_in_a_bigger_cell(kit_gds, tmp_path):
    # the PCell as an instance with the compiler's lead stubs and a TopMetal2 wire outside
    # the region: read within the IND marker's box grown 4 um down, the stubs below the pins
    # are beyond the terminals and dropped; the answer is the lone PCell's
    p = KIT_SPIRALS[4]
    lone = fm.solve(kit_gds[p], [4e9], eddy=False)
    big = draw_spiral(tmp_path / "big.gds", *p, flatten=False, stubs=True,
                      extra=[kdb.Box(-300000, -40000, 300000, -32000)])
    with pytest.raises(fm.FilamentError) as err:              # the wire touches no terminal
        fm.solve(big, [4e9], eddy=False)
    assert err.value.kind == "floating"
    box = kdb.DBox(-160, -4, 160, 320)
    res = fm.solve(big, [4e9], eddy=False, region=box)
    assert res.z_ohm[0] == pytest.approx(lone.z_ohm[0], rel=1e-9, abs=0)
    assert res.l_dc_h == pytest.approx(lone.l_dc_h, rel=1e-9, abs=0)
    assert fm.read_spiral(big, region=box).dropped_beyond_terminals >= 2
    # terminals named by position give the same answer
    named = fm.solve(big, [4e9], eddy=False, region=box,
                     terminals={"LA": (-7.5, 0.0), "LB": (7.5, 0.0)})
    assert named.z_ohm[0] == pytest.approx(lone.z_ohm[0], rel=1e-9, abs=0)
    # a one-turn spiral: TopMetal2 stubs ending on TopMetal1 pads through TopVia2, no region
    p1 = KIT_SPIRALS[1]
    one = draw_spiral(tmp_path / "one.gds", *p1, flatten=False, stubs=True)
    cond = fm.read_spiral(one)
    assert not cond.vias and cond.dropped_beyond_terminals >= 4
    assert fm.solve(one, [4e9], eddy=False).z_ohm[0] == pytest.approx(
        fm.solve(kit_gds[p1], [4e9], eddy=False).z_ohm[0], rel=1e-9, abs=0)


@pytest.mark.flow
def test_convergence_in_filament_counts(kit_gds):
    # refining the defaults (nw 10 -> 16, nt 5 -> 8, and the edge cell 0.5 -> 0.25 delta) on
    # the widest spiral (w = 20 um, the coarsest middle cells) moves R(4 GHz) by < 1 %,
    # R(10 GHz) by < 2 % and L (DC and 4 GHz) by < 0.1 %
    gds = kit_gds[KIT_SPIRALS[1]]
    base = fm.solve(gds, [4e9, 10e9], eddy=False)
    for kw in ({"nw": 16, "nt": 8}, {"nw": 16, "nt": 8, "skin_fraction": 0.25}):
        fine = fm.solve(gds, [4e9, 10e9], eddy=False, **kw)
        assert fine.r_ohm[0] == pytest.approx(base.r_ohm[0], rel=0.01, abs=0)
        assert fine.r_ohm[1] == pytest.approx(base.r_ohm[1], rel=0.02, abs=0)
        assert fine.l_dc_h == pytest.approx(base.l_dc_h, rel=1e-3, abs=0)
        assert fine.l_h[0] == pytest.approx(base.l_h[0], rel=1e-3, abs=0)


@pytest.mark.flow
def test_kit_spirals_report(kit_gds):
    freqs = [1e9, 4e9, 10e9]
    lines = []
    kept = None
    for p in KIT_SPIRALS:
        t0 = time.perf_counter()
        res = fm.solve(kit_gds[p], freqs, keep_currents=kept is None)
        kept = kept or res
        wall = time.perf_counter() - t0
        lines.append(
            f"w={p[0]} s={p[1]} d={p[2]} nr_r={p[3]}: L_dc {res.l_dc_h * 1e9:.4f} nH, R_dc "
            f"{res.r_dc_ohm:.4f} ohm; " + ", ".join(
                f"{f / 1e9:g} GHz R {r:.4f} ohm L {lh * 1e9:.4f} nH R_eddy {re:.3e} ohm"
                for f, r, lh, re in zip(freqs, res.r_ohm, res.l_h, res.r_eddy_ohm))
            + f"; L_lead {res.l_lead_h * 1e9:.4f} L_spiral {res.l_spiral_h * 1e9:.4f} "
            f"M {res.m_lead_spiral_h * 1e9:.4f} nH, leads {res.lead_um[0]:.2f} um; "
            f"{res.n_pieces} pieces, {res.n_vias} via arrays, {res.n_filaments} filaments, "
            f"{wall:.2f} s ({', '.join(f'{k} {v:.2f}' for k, v in res.timings.items())})")
        assert res.l_dc_h == pytest.approx(res.l_lead_h + res.l_spiral_h
                                           + 2 * res.m_lead_spiral_h, rel=1e-9, abs=0)
        assert res.r_dc_ohm < res.r_ohm[0] < res.r_ohm[1] < res.r_ohm[2]
        assert res.l_dc_h > res.l_h[0] > res.l_h[1] > res.l_h[2] > 0.9 * res.l_dc_h
        assert 0 < res.r_eddy_ohm[0] < res.r_eddy_ohm[1] < res.r_eddy_ohm[2]
        assert res.n_vias == (0 if p[3] == 1 else 2 * p[3])
    print("\n" + "\n".join(lines))
    # the eddy integral's resolution: doubling it moves R_eddy by < 0.5 % (first spiral)
    fine = fm.eddy_loss(kept.conductor, kept.filaments, kept.currents[:, 1:], freqs,
                        fm.SUBSTRATE_DEPTH_UM, 2.0)
    assert fine == pytest.approx(kept.r_eddy_ohm, rel=0.005, abs=0)
