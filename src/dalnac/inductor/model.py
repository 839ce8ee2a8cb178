"""Lumped model of a drawn inductor2: a model from closed forms, not a measurement.

Elements, all computed from the drawn geometry (:mod:`dalnac.inductor.geometry`, centre line
from :mod:`dalnac.inductor.path`) and the kit's ITF for typical parasitics (``dalnac.pdk``):

* L, the low-frequency inductance: each drawn turn as a circular ring of the area of its
  centre-line octagon (radius r = D/2 sqrt(8 (sqrt 2 - 1) / pi), D its centre line across
  flats); self-inductance of a ring mu0 r (ln(8 r / g) - 2), g = 0.2235 (w + t) the geometric
  mean distance of the strip's section from itself, and Maxwell's mutual inductance of two
  coaxial circles, mu0 sqrt(a b) ((2/k - k) K(k) - (2/k) E(k)), k^2 = 4 a b / (a + b)^2 (both
  in F. W. Grover, "Inductance Calculations"); plus the two straight leads from the pins (bar
  self-inductance and the mutual of two parallel filaments, Grover). The project's references
  (shared/references) hold no spiral-inductance expression; these are published results
  named here, not taken from there. The current-sheet expression of Mohan, del Mar
  Hershenson, Boyd and Lee ("Simple accurate expressions for planar spiral inductances",
  IEEE JSSC 1999) came out 5-22 % above the partial-inductance sum of
  :mod:`dalnac.inductor.partial` on 29 drawn spirals (w 3-15 um, d 40-150 um, 1-6 turns), the
  rings within 2.5 % on those and within 3.9 % on 840 (w 2-20 um, s 2.1-5 um, 1-7 turns, d
  from the least to 200 um more; the 3.9 % at the least spiral), all run here; the model uses
  the rings.
* Series R: TopMetal2 and TopMetal1 sheet resistance x centre-line length / width, plus each
  TopVia2 array's cut resistance / cuts (ITF RPSQ and RPV). Skin effect: each metal's internal
  impedance is R_dc x (x coth x), x = (1 + j) t / (2 delta), the one-dimensional solution for
  a slab of thickness t with equal fields on both faces (a textbook result); in SPICE it is the
  exact partial-fraction form x coth x = 1 + sum_n 2 x^2 / (x^2 + n^2 pi^2), one parallel
  R-L section per term (N_SKIN terms; the inductance of the later terms stays in the series
  L). Its inductive part is the metal's internal inductance R_dc mu0 t^2 / (12 rho), taken
  out of the series L so that the DC inductance is L.
* Cs, terminal to terminal: every TopMetal1-TopMetal2 overlap that holds no TopVia2, as a
  plate capacitor through the ITF dielectrics between the two metals, weighted by
  (p2 - p1)^2, p1 and p2 the overlap's positions along the path (0 at LA, 1 at LB), which is
  the share of its energy a linear voltage along the path puts between LA and LB.
* Cox at each end: the drawn metal of that half of the path (by length) as plate capacitors
  to the silicon through the ITF dielectrics (parallel plate, as in C. P. Yue, S. S. Wong,
  "Physical modeling of spiral inductors on silicon", IEEE TED 47(3), 2000).
* Rsi, Csi at each end: the kit gives no substrate network. The spiral's outer octagon is
  taken as a disk of equal area on a half-space of silicon of the process spec's resistivity
  (pdk.SUBSTRATE_OHM_CM): spreading resistance rho / (4 r) (the disk-on-half-space result),
  the two halves in parallel (each end 2 rho / (4 r)); Csi = rho eps_si / Rsi, which holds for
  any electrode in a uniform lossy medium.

Limits: no fringe capacitance (the spiral is 11.6 um above the silicon and w is 2-20 um: the
fringe fields can add as much again to Cox, so Cox is low and the self-resonance high); no
turn-to-turn capacitance; TopMetal1 under the turns counts in Cox as if no TopMetal2 were
above it; no proximity effect or current crowding across the width (R above a
few GHz is low, so Q there is high); the substrate's real return (ptap ring, wafer backside)
and the PWell block are not modelled; no coupling to neighbouring spirals or wires. The
expressions are compared with independent methods in tests/test_inductor_model.py (partial-
inductance sum, square count, ngspice two-port), not with a measured spiral.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb
import numpy as np
from scipy.optimize import brentq
from scipy.special import ellipe, ellipk

from dalnac import pdk
from dalnac.inductor import geometry
from dalnac.inductor.path import Segment, centre_path

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
EPS_SI = 11.7
"""Relative permittivity of silicon (a material constant, not a kit fact)."""
GMD_RECT = 0.2235
"""Geometric mean distance of a rectangle from itself over (width + thickness) (Grover)."""
N_SKIN = 6
"""Terms of the skin-effect series in the SPICE subcircuit (each a parallel R-L)."""
METALS = ("TopMetal2", "TopMetal1")
OCTAGON_TO_CIRCLE = math.sqrt(8 * (math.sqrt(2) - 1) / math.pi)
"""Radius of the circle of an octagon's area over the octagon's inradius."""


def ring_self_l(r_um: float, gmd_um: float) -> float:
    """Self-inductance of a circular ring of radius r and section GMD g (um), H:
    mu0 r (ln(8 r / g) - 2)."""
    return MU0 * r_um * 1e-6 * (math.log(8 * r_um / gmd_um) - 2)


def ring_mutual_l(a_um: float, b_um: float) -> float:
    """Maxwell's mutual inductance of two coplanar coaxial circles of radii a, b (um), H."""
    m = 4 * a_um * b_um / (a_um + b_um) ** 2
    k = math.sqrt(m)
    return float(MU0 * math.sqrt(a_um * b_um) * 1e-6
                 * ((2 / k - k) * ellipk(m) - 2 / k * ellipe(m)))


def rings_l(centre_diameters_um: list[float], w_um: float, t_um: float) -> float:
    """Inductance of concentric octagonal turns in series (centre lines across flats, um), H:
    each turn as the ring of its octagon's area, sum of self and mutual inductances."""
    r = [d / 2 * OCTAGON_TO_CIRCLE for d in centre_diameters_um]
    if not r or min(r) <= 0:
        raise ValueError(f"turn diameters {centre_diameters_um} um")
    gmd = GMD_RECT * (w_um + t_um)
    total = sum(ring_self_l(a, gmd) for a in r)
    for i, a in enumerate(r):
        for b in r[i + 1:]:
            total += 2 * ring_mutual_l(a, b)
    return float(total)


def bar_l(length_um: float, width_um: float, thick_um: float) -> float:
    """Self-inductance of a straight bar of rectangular section, H (Grover):
    mu0 l / (2 pi) (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l))."""
    ln, wt = length_um * 1e-6, (width_um + thick_um) * 1e-6
    return MU0 * ln / (2 * math.pi) * (math.log(2 * ln / wt) + 0.50049 + wt / (3 * ln))


def parallel_m(length_um: float, dist_um: float) -> float:
    """Mutual inductance of two parallel filaments of equal length side by side, H (Grover):
    mu0 l / (2 pi) (asinh(l / d) - sqrt(1 + (d / l)^2) + d / l)."""
    ln, d = length_um * 1e-6, dist_um * 1e-6
    return MU0 * ln / (2 * math.pi) * (math.asinh(ln / d) - math.sqrt(1 + (d / ln) ** 2) + d / ln)


def lead_l(path: list[Segment]) -> float:
    """Inductance of the two leads (the path's first and last segments, currents opposite), H:
    L_bar(a) + L_bar(b) - 2 M, M of two filaments of their mean length at their distance."""
    a, b = path[0], path[-1]
    if a.layer == "TopVia2" or b.layer == "TopVia2":
        raise geometry.GeometryError("the path does not start and end on a metal lead")
    dist = math.dist(a.a, b.b)
    mean = (a.length + b.length) / 2
    return bar_l(a.length, a.width, a.thick) + bar_l(b.length, b.width, b.thick) \
        - 2 * parallel_m(mean, dist)


def _slab(f_hz: np.ndarray | float, rho_ohm_m: float, t_um: float) -> np.ndarray:
    """x coth x, x = (1 + j) t / (2 delta): a slab's internal impedance over its DC value."""
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    out = np.ones_like(f, dtype=complex)
    ok = f > 0
    delta = np.sqrt(rho_ohm_m / (math.pi * f[ok] * MU0))
    x = (1 + 1j) * t_um * 1e-6 / (2 * delta)
    out[ok] = x / np.tanh(x)
    return out


@dataclass(frozen=True)
class Model:
    """Element values of one drawn inductor2 (SI units: H, ohm, F).

    l_h: DC inductance (l_spiral_h, the turns, + l_lead_h, the leads); r_dc_ohm: DC
    resistance per part ('TopMetal2', 'TopMetal1', 'TopVia2'); rho_ohm_m, t_um: resistivity
    and thickness of each metal; cs_f: LA-LB capacitance; cox_f, rsi_ohm, csi_f: (LA end, LB
    end)."""

    w: float
    s: float
    d: float
    nr_r: int
    d_in: float
    d_out: float
    l_spiral_h: float
    l_lead_h: float
    r_dc_ohm: dict
    rho_ohm_m: dict
    t_um: dict
    cs_f: float
    cox_f: tuple[float, float]
    rsi_ohm: tuple[float, float]
    csi_f: tuple[float, float]

    @property
    def l_h(self) -> float:
        return self.l_spiral_h + self.l_lead_h

    @property
    def r_dc(self) -> float:
        return sum(self.r_dc_ohm.values())

    def l_internal_h(self) -> float:
        """Internal (skin) inductance of the metals at DC, H: R_dc mu0 t^2 / (12 rho)."""
        return sum(self.r_dc_ohm[m] * MU0 * (self.t_um[m] * 1e-6) ** 2 / (12 * self.rho_ohm_m[m])
                   for m in METALS if self.r_dc_ohm.get(m, 0.0) > 0)

    def z_series(self, f_hz) -> np.ndarray:
        """Series branch impedance, ohm: R_via + j w (L - L_int) + sum R_dc,m x coth x."""
        f = np.atleast_1d(np.asarray(f_hz, dtype=float))
        z = self.r_dc_ohm.get("TopVia2", 0.0) + 2j * math.pi * f * (self.l_h - self.l_internal_h())
        for m in METALS:
            if self.r_dc_ohm.get(m, 0.0) > 0:
                z = z + self.r_dc_ohm[m] * _slab(f, self.rho_ohm_m[m], self.t_um[m])
        return z

    def r_ac(self, f_hz) -> np.ndarray:
        """Series resistance at f, ohm (skin effect included)."""
        return self.z_series(f_hz).real

    def y11(self, f_hz) -> np.ndarray:
        """Input admittance at LA with LB and the substrate grounded, S (closed form)."""
        f = np.atleast_1d(np.asarray(f_hz, dtype=float))
        w = 2 * math.pi * f
        z_sub = self.rsi_ohm[0] / (1 + 1j * w * self.rsi_ohm[0] * self.csi_f[0])
        y_shunt = 1 / (1 / (1j * w * self.cox_f[0]) + z_sub)
        return 1 / self.z_series(f) + 1j * w * self.cs_f + y_shunt

    def q(self, f_hz) -> np.ndarray:
        """Q = Im Z11 / Re Z11 with LB grounded (Yue and Wong's one-port Q), per frequency."""
        z = 1 / self.y11(f_hz)
        return z.imag / z.real

    def l_eff(self, f_hz) -> np.ndarray:
        """Im Z11 / omega with LB grounded, H."""
        f = np.atleast_1d(np.asarray(f_hz, dtype=float))
        return (1 / self.y11(f)).imag / (2 * math.pi * f)

    def f_sr(self, f_max_hz: float = 1e12) -> float:
        """Self-resonance, Hz: the lowest f where Im Z11 (LB grounded) falls through zero."""
        grid = np.geomspace(1e8, f_max_hz, 2000)
        im = (1 / self.y11(grid)).imag
        cross = np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0]
        if not cross.size:
            raise ValueError(f"no self-resonance below {f_max_hz:g} Hz")
        k = cross[0]
        return float(brentq(lambda f: float((1 / self.y11(f))[0].imag), grid[k], grid[k + 1],
                        xtol=1.0, rtol=1e-10))

    def skin_sections(self) -> list[tuple[str, float, float]]:
        """(metal, R, L) of each parallel R-L section of the skin series, ohm and H:
        R = 2 R_dc, L = 2 R_dc tau0 / (n pi)^2, tau0 = mu0 t^2 / (4 rho)."""
        out = []
        for m in METALS:
            r = self.r_dc_ohm.get(m, 0.0)
            if r <= 0:
                continue
            tau0 = MU0 * (self.t_um[m] * 1e-6) ** 2 / (4 * self.rho_ohm_m[m])
            out += [(m, 2 * r, 2 * r * tau0 / (n * math.pi) ** 2) for n in range(1, N_SKIN + 1)]
        return out

    def subckt(self, name: str) -> str:
        """SPICE subcircuit ``name`` with ports LA LB SUB (SUB: the silicon under the spiral)."""
        lines = [f".subckt {name} LA LB SUB",
                 f"* inductor2 w={self.w:g}u s={self.s:g}u d={self.d:g}u nr_r={self.nr_r}: "
                 "lumped model (dalnac.inductor.model), not a measurement",
                 f"* L={self.l_h:.6g} H (DC), R_dc={self.r_dc:.6g} ohm"]
        node = "LA"
        lines.append(f"R0 {node} n0 {self.r_dc:.9g}")
        node = "n0"
        for k, (metal, r, ind) in enumerate(self.skin_sections(), start=1):
            lines += [f"* skin term {k} ({metal})", f"RK{k} {node} n{k} {r:.9g}",
                      f"LK{k} {node} n{k} {ind:.9g}"]
            node = f"n{k}"
        # LS + the sections' L = l_h at DC: the series' terms past N_SKIN (inductors at the
        # frequencies that matter) stay in LS
        ls = self.l_h - sum(ind for _m, _r, ind in self.skin_sections())
        lines += [f"LS {node} LB {ls:.9g}",
                  f"CS LA LB {self.cs_f:.9g}"]
        for end, port in enumerate(("LA", "LB")):
            lines += [f"COX{end + 1} {port} sub{end + 1} {self.cox_f[end]:.9g}",
                      f"RSI{end + 1} sub{end + 1} SUB {self.rsi_ohm[end]:.9g}",
                      f"CSI{end + 1} sub{end + 1} SUB {self.csi_f[end]:.9g}"]
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"


def _plate_f_per_um2(z0: float, z1: float) -> float:
    """Plate capacitance per area between heights z0 < z1 through the ITF dielectrics, F/um^2."""
    return EPS0 * 1e-6 / pdk.dielectric_t_over_er(z0, z1)


def _positions(path: list[Segment]) -> tuple[np.ndarray, float]:
    """Start position of each segment along the path (um from LA) and the path's length."""
    lengths = np.array([s.length for s in path])
    return np.concatenate([[0.0], np.cumsum(lengths)[:-1]]), float(lengths.sum())


def _where(path: list[Segment], layer: str, xy: np.ndarray) -> float:
    """Position along the path (0 at LA, 1 at LB) of the ``layer`` segment nearest ``xy``."""
    starts, total = _positions(path)
    best = None
    for k, s in enumerate(path):
        if s.layer != layer:
            continue
        a, b = np.array(s.a[:2]), np.array(s.b[:2])
        u = b - a
        t = float(np.clip((xy - a) @ u / (u @ u), 0.0, 1.0))
        dist = float(np.linalg.norm(a + t * u - xy))
        if best is None or dist < best[0]:
            best = (dist, (starts[k] + t * s.length) / total)
    if best is None:
        raise geometry.GeometryError(f"no {layer} segment on the path")
    return best[1]


def crossing_overlaps(drawn: geometry.Drawn) -> list[kdb.Polygon]:
    """TopMetal1-TopMetal2 overlaps that hold no TopVia2 (the underpass crossings), dbu."""
    return [p for p in (drawn.tm1 & drawn.tm2).merged().each()
            if (drawn.tv2 & kdb.Region(p)).is_empty()]


def build(drawn: geometry.Drawn, rho_sub_ohm_cm: float | None = None) -> Model:
    """Element values of ``drawn`` (see the module's docstring for each expression)."""
    path = centre_path(drawn)
    height = {m: pdk.conductor_height(m) for m in METALS}
    rho = {m: pdk.sheet_ohm(m) * height[m][1] * 1e-6 for m in METALS}
    r_dc = {"TopMetal2": 0.0, "TopMetal1": 0.0, "TopVia2": 0.0}
    for s in path:
        if s.layer == "TopVia2":
            r_dc["TopVia2"] += pdk.cut_ohm("TopVia2") / s.cuts
        else:
            r_dc[s.layer] += pdk.sheet_ohm(s.layer) * s.length / s.width
    # Cs: crossings weighted by the square of their span along the path
    z1_top = height["TopMetal1"][0] + height["TopMetal1"][1]
    c_tm = _plate_f_per_um2(z1_top, height["TopMetal2"][0])
    cs = 0.0
    for poly in crossing_overlaps(drawn):
        box = poly.bbox()
        xy = np.array([box.center().x, box.center().y]) * pdk.DBU_UM
        span = _where(path, "TopMetal2", xy) - _where(path, "TopMetal1", xy)
        cs += c_tm * poly.area() * pdk.DBU_UM ** 2 * span ** 2
    # Cox: each half of the path's metal to the silicon
    starts, total = _positions(path)
    cox = [0.0, 0.0]
    for s, x0 in zip(path, starts):
        if s.layer == "TopVia2":
            continue
        c_area = _plate_f_per_um2(0.0, height[s.layer][0]) * s.width
        first = min(max(total / 2 - x0, 0.0), s.length)
        cox[0] += c_area * first
        cox[1] += c_area * (s.length - first)
    # substrate: disk of the outer octagon's area on a half-space
    rho_sub = (pdk.SUBSTRATE_OHM_CM if rho_sub_ohm_cm is None else rho_sub_ohm_cm) * 1e-2
    area = 2 * (math.sqrt(2) - 1) * (drawn.d_out * 1e-6) ** 2
    r_disk = rho_sub / (4 * math.sqrt(area / math.pi))
    rsi = 2 * r_disk
    csi = rho_sub * EPS0 * EPS_SI / rsi
    return Model(w=drawn.w, s=drawn.s, d=drawn.d_in, nr_r=drawn.nr_r, d_in=drawn.d_in,
                 d_out=drawn.d_out,
                 l_spiral_h=rings_l([x0 + x1 for x0, x1 in drawn.turns], drawn.w,
                                    height["TopMetal2"][1]),
                 l_lead_h=lead_l(path), r_dc_ohm=r_dc, rho_ohm_m=rho,
                 t_um={m: height[m][1] for m in METALS}, cs_f=float(cs),
                 cox_f=(float(cox[0]), float(cox[1])), rsi_ohm=(rsi, rsi), csi_f=(csi, csi))


def model(w_um: float, s_um: float, d_um: float, nr_r: int, **kw) -> Model:
    """The model of inductor2 with these parameters (um), drawn by the kit's PCell."""
    return build(geometry.draw(w_um, s_um, d_um, nr_r), **kw)


def from_params(params: dict) -> Model:
    """The model of an inductor2 device as the compiler places it: PCell parameters w, s, d
    (strings in um with the 'u' suffix, as dalnac.layout.inductor.inductor_params writes them)
    and nr_r (turns)."""
    def um(key: str) -> float:
        text = str(params[key])
        if not text.endswith("u"):
            raise geometry.GeometryError(f"inductor2 parameter {key}={text!r} is not in um")
        return float(text[:-1])
    return build(geometry.draw(um("w"), um("s"), um("d"), int(params["nr_r"])))


def subckt_name(cell: str, device: str) -> str:
    """Name of the model subcircuit of inductor ``device`` of ``cell`` in a simulation netlist
    (the stitched netlist and the schematic's simulation netlist use the same one)."""
    return f"{cell}_{device}_model"
