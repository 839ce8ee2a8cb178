"""Lumped model of a drawn inductor2: a model from closed forms, not a measurement.

Every element comes from the drawn geometry (:mod:`dalnac.inductor.geometry`, its centre line
:mod:`dalnac.inductor.path`) and the kit's ITF for typical parasitics (``dalnac.pdk``):

* L at low frequency: :mod:`dalnac.inductor.inductance` (the turns as rings of the octagons'
  areas, the innermost turn open where the leads join it, the leads as bars, the leads'
  mutual with the turns).
* Series R: TopMetal2 and TopMetal1 sheet resistance x centre-line length / width, plus each
  TopVia2 array's cut resistance / cuts (ITF RPSQ and RPV). Its rise with frequency and the
  fall of the internal inductance: current crowding in the turns' cross-section (skin effect
  across width and thickness and the proximity of the other turns,
  :mod:`dalnac.inductor.crowding`; the TopMetal1 pieces as a lone strip) and the eddy loss in
  the silicon (:mod:`dalnac.inductor.eddy`), carried into SPICE by a Foster R-L ladder
  (:mod:`dalnac.inductor.series`).
* Capacitance (:mod:`dalnac.inductor.capacitance`): each pair of neighbouring turns couples
  along its facing length, each underpass crossing couples TopMetal1 to TopMetal2, and each
  piece of the path couples to the silicon (area, free edges, edges facing a neighbour); the
  area term is the drawn area of each metal (TopMetal2 where no TopMetal1 lies under it),
  shared along the path in proportion to each piece's length times w.
* Substrate: the kit gives no substrate network. The spiral's outer octagon is taken as a
  disk of equal area on a half-space of silicon of the process spec's resistivity
  (pdk.SUBSTRATE_OHM_CM): spreading resistance rho / (4 r) (the disk-on-half-space result);
  Csi = rho eps_si / Rsi, which holds for any electrode in a uniform lossy medium.

Network: the path from LA to LB is cut into N_SECTIONS(nr_r) equal sections (its nodes at equal
shares of the path's length); each section carries 1/N of R_dc and of the series L, and
LADDER_COPIES sections spread along the path carry an equal share each of the ladder's R-L
terms (a share of every term in every section would cost the transient benches a node per
term per section; two shares move Q at 10 GHz by 1.4 % at most on the project's spirals
against shares in every section); each piece's capacitance to the silicon goes to the nodes around it in proportion
to where it lies (a linear share between the two nodes of its stretch), in series with its
share of the substrate network (Rsi || Csi, split in the same proportion) to the SUB port; a
coupling between two places on the path goes between their nearest nodes (one that falls on
a single node is left out and counted in ``c_internal_f``). The two-port and Q, L and
self-resonance come out of that network (:meth:`Model.y3`).

Limits: the sections' inductances are not coupled to one another (the end-to-end L is the
model's L, the distribution along the path is the length's); the substrate under the spiral is
uniform (no epitaxial or buried layer, no backside metal) and its return is the SUB port; no
coupling to neighbouring spirals or wires; the capacitances are two-dimensional (corners are
straight strips). The expressions are compared with methods that share none of them in
tests/test_inductor_model.py and the checks of :mod:`dalnac.inductor.checks`, and with a
published EM simulation of a kit spiral (:mod:`dalnac.inductor.reference`), not with a
measured spiral.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb
import numpy as np
from scipy.optimize import brentq

from dalnac import pdk
from dalnac.inductor import capacitance, crowding, eddy, geometry, inductance, series
from dalnac.inductor.path import Segment, centre_path

EPS0 = 8.8541878128e-12
EPS_SI = 11.7
"""Relative permittivity of silicon (a material constant, not a kit fact)."""
METALS = ("TopMetal2", "TopMetal1")
PAIR_TOL = 0.25
"""Two parallel TopMetal2 pieces face each other when their centre lines lie the turn pitch
apart within this fraction of w."""
LADDER_COPIES = 2
"""Sections that carry a share of the ladder's R-L terms (at most the network's sections),
spread evenly along the path."""
SUBSTEPS = 16
"""Pieces a path segment is cut into to share its capacitance between nodes."""


def n_sections(nr_r: int) -> int:
    """Sections of the network: two per turn and two more (the leads), at least 4."""
    return max(4, 2 * nr_r + 2)


@dataclass(frozen=True)
class Model:
    """Element values of one drawn inductor2 (SI units: H, ohm, F).

    l_spiral_h, l_lead_h, m_lead_h: the turns (innermost open at the leads), the two leads,
    and twice the leads' mutual with the turns (in l_h); r_dc_ohm: DC resistance per part
    ('TopMetal2', 'TopMetal1', 'TopVia2'); ladder: the series branch; k_eddy: R_eddy = k omega^2
    (ohm s^2, in the ladder); cox_f, rsi_ohm, csi_f: per node of the N + 1 network nodes (LA
    first, LB last); couplings: (node i, node j, C) between nodes; c_tt_f: coupling of the
    turns (neighbours and crossings) before it goes to nodes; c_internal_f: the part that falls
    within one node; c_sub_area_f, c_sub_fringe_f: the capacitance to the silicon by its two
    terms; cs_f: the turns' coupling as one LA-LB capacitor of equal energy (reported, not in
    the network)."""

    w: float
    s: float
    d: float
    nr_r: int
    d_in: float
    d_out: float
    l_spiral_h: float
    l_lead_h: float
    m_lead_h: float
    r_dc_ohm: dict
    ladder: series.Ladder
    k_eddy: float
    cox_f: tuple[float, ...]
    rsi_ohm: tuple[float, ...]
    csi_f: tuple[float, ...]
    couplings: tuple[tuple[int, int, float], ...]
    c_tt_f: float
    c_internal_f: float
    c_sub_area_f: float
    c_sub_fringe_f: float
    cs_f: float

    @property
    def l_h(self) -> float:
        return self.l_spiral_h + self.l_lead_h + self.m_lead_h

    @property
    def r_dc(self) -> float:
        return sum(self.r_dc_ohm.values())

    @property
    def sections(self) -> int:
        return len(self.cox_f) - 1

    @property
    def c_sub_f(self) -> float:
        """Capacitance to the silicon, F."""
        return sum(self.cox_f)

    def z_series(self, f_hz) -> np.ndarray:
        """Series branch LA-LB without capacitance, ohm (R, crowding, eddy loss, L)."""
        return self.ladder.z(f_hz)

    def r_ac(self, f_hz) -> np.ndarray:
        """Series resistance at f, ohm."""
        return self.z_series(f_hz).real

    def ladder_sections(self) -> tuple[int, ...]:
        """The network sections that carry the ladder's R-L terms (each a share of them)."""
        n = self.sections
        return tuple(sorted({min(n - 1, (2 * j + 1) * n // (2 * LADDER_COPIES))
                             for j in range(LADDER_COPIES)}))

    def section_z(self, k: int, f_hz: float) -> complex:
        """Series impedance of network section k at f, ohm: R_dc / N and the series L / N in
        every section, and in each of ladder_sections() an equal share of the ladder's R-L
        terms (the same time constants, so the shares add up to the ladder exactly)."""
        n = self.sections
        lad = self.ladder
        jw = 2j * math.pi * float(f_hz)
        z = lad.r_dc / n + jw * lad.l_series / n
        carriers = self.ladder_sections()
        if k in carriers:
            share = 1 / len(carriers)
            z += sum(rk * share * jw * lk * share / (rk * share + jw * lk * share)
                     for rk, lk in lad.sections)
        return complex(z)

    def y3(self, f_hz: float) -> np.ndarray:
        """3x3 admittance matrix of the ports LA, LB, SUB at one frequency, S."""
        n = self.sections
        w = 2 * math.pi * float(f_hz)
        size = 2 * (n + 1) + 1                        # path nodes, substrate nodes, SUB
        y = np.zeros((size, size), dtype=complex)

        def add(a: int, b: int, adm: complex) -> None:
            y[a, a] += adm
            y[b, b] += adm
            y[a, b] -= adm
            y[b, a] -= adm

        for k in range(n):
            add(k, k + 1, 1 / self.section_z(k, f_hz))
        sub = size - 1
        for k in range(n + 1):
            add(k, n + 1 + k, 1j * w * self.cox_f[k])
            add(n + 1 + k, sub, 1 / self.rsi_ohm[k] + 1j * w * self.csi_f[k])
        for i, j, c in self.couplings:
            add(i, j, 1j * w * c)
        ports = [0, n, sub]
        inner = [k for k in range(size) if k not in ports]
        ypp = y[np.ix_(ports, ports)]
        ypi = y[np.ix_(ports, inner)]
        yii = y[np.ix_(inner, inner)]
        return ypp - ypi @ np.linalg.solve(yii, y[np.ix_(inner, ports)])

    def y2(self, f_hz: float) -> np.ndarray:
        """2x2 admittance of LA, LB with SUB grounded, S."""
        return self.y3(f_hz)[:2, :2]

    def y11(self, f_hz) -> np.ndarray:
        """Input admittance at LA with LB and the substrate grounded, S."""
        return np.array([self.y3(f)[0, 0] for f in np.atleast_1d(np.asarray(f_hz, float))])

    def z_diff(self, f_hz) -> np.ndarray:
        """Impedance between LA and LB with SUB left open (a floating one-port), ohm."""
        out = []
        for f in np.atleast_1d(np.asarray(f_hz, float)):
            y = self.y3(f)
            red = y[np.ix_([0, 2], [0, 2])]            # LB the reference
            out.append(np.linalg.solve(red, np.array([1.0, 0.0]))[0])
        return np.array(out)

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
        grid = np.geomspace(1e8, f_max_hz, 600)
        im = (1 / self.y11(grid)).imag
        cross = np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0]
        if not cross.size:
            raise ValueError(f"no self-resonance below {f_max_hz:g} Hz")
        k = cross[0]
        return float(brentq(lambda f: float((1 / self.y11(f))[0].imag), grid[k], grid[k + 1],
                            xtol=1.0, rtol=1e-10))

    def pi(self, f_hz: float) -> tuple[complex, complex, complex]:
        """The network as a pi at one frequency with SUB grounded: (series impedance LA-LB,
        shunt admittance at LA, at LB), ohm and S."""
        y = self.y2(f_hz)
        return -1 / y[0, 1], y[0, 0] + y[0, 1], y[1, 1] + y[1, 0]

    def subckt(self, name: str) -> str:
        """SPICE subcircuit ``name`` with ports LA LB SUB (SUB: the silicon under the spiral)."""
        n = self.sections
        node = ["LA"] + [f"n{k}" for k in range(1, n)] + ["LB"]
        lad = self.ladder
        lines = [f".subckt {name} LA LB SUB",
                 f"* inductor2 w={self.w:g}u s={self.s:g}u d={self.d:g}u nr_r={self.nr_r}: "
                 "lumped model (dalnac.inductor.model), not a measurement",
                 f"* L={self.l_h:.6g} H (DC), R_dc={self.r_dc:.6g} ohm, {n} sections"]
        carriers = self.ladder_sections()
        for k in range(n):
            lines.append(f"R{k} {node[k]} s{k}_0 {lad.r_dc / n:.9g}")
            here = f"s{k}_0"
            if k in carriers:
                share = 1 / len(carriers)
                for m, (rk, lk) in enumerate(lad.sections, start=1):
                    nxt = f"s{k}_{m}"
                    lines += [f"RK{k}_{m} {here} {nxt} {rk * share:.9g}",
                              f"LK{k}_{m} {here} {nxt} {lk * share:.9g}"]
                    here = nxt
            lines.append(f"LS{k} {here} {node[k + 1]} {lad.l_series / n:.9g}")
        for k in range(n + 1):
            lines += [f"COX{k} {node[k]} b{k} {self.cox_f[k]:.9g}",
                      f"RSI{k} b{k} SUB {self.rsi_ohm[k]:.9g}",
                      f"CSI{k} b{k} SUB {self.csi_f[k]:.9g}"]
        for i, j, c in self.couplings:
            lines.append(f"CC{i}_{j} {node[i]} {node[j]} {c:.9g}")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"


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


def facing_pairs(path: list[Segment], pitch_um: float, w_um: float
                 ) -> list[tuple[int, int, float, float, float, int]]:
    """Neighbouring TopMetal2 pieces: (segment i, segment j, facing length um, position of the
    facing stretch's middle on i and on j (um from the path's start), side of i that j lies on
    (+1 left, -1 right of i's direction)). Two pieces whose centre lines lie the pitch apart
    face each other where their projections overlap; where one lies within the other (two
    sides of the octagon, the inner one shorter) along the gap's middle line, as long as the
    mean of the two."""
    starts, _total = _positions(path)
    tm2 = [k for k, s in enumerate(path) if s.layer == "TopMetal2" and s.length > 0]
    out = []
    for x, i in enumerate(tm2):
        a_i = np.array(path[i].a[:2])
        u_i = np.array(path[i].b[:2]) - a_i
        len_i = float(np.linalg.norm(u_i))
        u_i /= len_i
        normal = np.array([-u_i[1], u_i[0]])
        for j in tm2[x + 1:]:
            a_j, b_j = np.array(path[j].a[:2]), np.array(path[j].b[:2])
            u_j = (b_j - a_j) / np.linalg.norm(b_j - a_j)
            if abs(abs(u_i @ u_j) - 1) > 1e-3:
                continue
            off = float((a_j - a_i) @ normal)
            if abs(abs(off) - pitch_um) > PAIR_TOL * w_um:
                continue
            t0, t1 = sorted(((a_j - a_i) @ u_i, (b_j - a_i) @ u_i))
            lo, hi = max(0.0, t0), min(len_i, t1)
            if hi - lo <= 1e-6:
                continue
            # one piece's projection inside the other's (two sides of the octagon): they face
            # each other along the gap's middle line, as long as the mean of the two
            nested = (t0 >= -1e-6 and t1 <= len_i + 1e-6) or (t0 <= 1e-6 and t1 >= len_i - 1e-6)
            length = (len_i + (t1 - t0)) / 2 if nested else hi - lo
            mid = a_i + u_i * (lo + hi) / 2
            on_j = float((mid - a_j) @ u_j)
            out.append((i, j, length, starts[i] + (lo + hi) / 2, starts[j] + on_j,
                        1 if off > 0 else -1))
    return out


def _share(nodes: int, p0: float, p1: float) -> np.ndarray:
    """Shares of a stretch [p0, p1] of the path (fractions 0..1) among the network's nodes
    0..nodes-1 (linear between the two nodes around each point), summing to 1."""
    out = np.zeros(nodes)
    n = nodes - 1
    for p in np.linspace(p0, p1, SUBSTEPS + 1)[:-1] + (p1 - p0) / (2 * SUBSTEPS):
        x = min(max(p * n, 0.0), n)
        k = min(int(x), n - 1)
        out[k] += (k + 1 - x) / SUBSTEPS
        out[k + 1] += (x - k) / SUBSTEPS
    return out


def _series_dz(drawn: geometry.Drawn, path: list[Segment], r_dc: dict, rho: dict,
               height: dict, k_eddy: float):
    """f -> the change of the series impedance from DC (ohm): crowding in the turns (their
    TopMetal2 resistance shared by turn length), in the TopMetal1 pieces as a lone strip, and
    the eddy loss."""
    spans = tuple((float(x0), float(x1)) for x0, x1 in drawn.turns)
    t2, t1 = height["TopMetal2"][1], height["TopMetal1"][1]
    diam = np.array([x0 + x1 for x0, x1 in spans])
    share = diam / diam.sum()
    tm1_len = sum(s.length for s in path if s.layer == "TopMetal1")

    def dz(f: np.ndarray) -> np.ndarray:
        f = tuple(float(v) for v in np.atleast_1d(f))
        w = 2 * math.pi * np.array(f)
        z0 = crowding.turn_impedance(spans, t2, rho["TopMetal2"], (0.0,))[0].real
        zl = crowding.turn_impedance(spans, t2, rho["TopMetal2"], (1e3,))[0].imag / (2 * math.pi * 1e3)
        zf = crowding.turn_impedance(spans, t2, rho["TopMetal2"], f)
        scale = r_dc["TopMetal2"] * share / z0         # the drawn turns over the rings
        out = ((zf - z0 - 1j * w[:, None] * zl) * scale).sum(axis=1)
        if tm1_len > 0:
            lone = ((0.0, drawn.w),)
            s0 = crowding.turn_impedance(lone, t1, rho["TopMetal1"], (0.0,), False)[0, 0].real
            sl = crowding.turn_impedance(lone, t1, rho["TopMetal1"], (1e3,), False)[0, 0].imag \
                / (2 * math.pi * 1e3)
            sf = crowding.turn_impedance(lone, t1, rho["TopMetal1"], f, False)[:, 0]
            out = out + (sf - s0 - 1j * w * sl) * r_dc["TopMetal1"] / s0
        return out + k_eddy * w ** 2

    return dz


def inductance_parts(drawn: geometry.Drawn, path: list[Segment] | None = None
                     ) -> tuple[float, float, float]:
    """(turns with the innermost open at the leads, the two leads, twice the leads' mutual
    with the turns) of ``drawn``, H (:mod:`dalnac.inductor.inductance`)."""
    path = centre_path(drawn) if path is None else path
    lead_a, lead_b = path[0], path[-1]
    if lead_a.layer == "TopVia2" or lead_b.layer == "TopVia2":
        raise geometry.GeometryError("the path does not start and end on a metal lead")
    w = drawn.w
    z2, t2 = pdk.conductor_height("TopMetal2")
    gap = math.dist(lead_a.b[:2], lead_b.a[:2])
    centres = [x0 + x1 for x0, x1 in drawn.turns]
    l_spiral = inductance.open_turns_l(centres, w, t2, gap)
    l_lead = inductance.leads_l((lead_a.length, lead_b.length), math.dist(lead_a.a, lead_b.b),
                                w, lead_a.thick)
    box = drawn.tm2.bbox()
    centre = (box.center().x * pdk.DBU_UM, (box.top - box.width() / 2) * pdk.DBU_UM,
              z2 + t2 / 2)
    gmd = inductance.GMD_RECT * (w + t2)
    m_lead = 2 * sum(inductance.lead_ring_m((seg.a, seg.b), centre,
                                            inductance.ring_radius(c), gmd)
                     for seg in (lead_a, lead_b) for c in centres)
    return l_spiral, l_lead, m_lead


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
    w, t2 = drawn.w, height["TopMetal2"][1]
    z2 = height["TopMetal2"][0] + t2 / 2
    l_spiral, l_lead, m_lead = inductance_parts(drawn, path)
    l_dc = l_spiral + l_lead + m_lead
    centres = [x0 + x1 for x0, x1 in drawn.turns]
    # --- series branch at frequency
    radii = [inductance.ring_radius(c) for c in centres]
    rho_sub = (pdk.SUBSTRATE_OHM_CM if rho_sub_ohm_cm is None else rho_sub_ohm_cm) * 1e-2
    k_eddy = eddy.k_eddy(radii, z2, 1 / rho_sub)
    ladder = series.fit(sum(r_dc.values()), l_dc,
                        _series_dz(drawn, path, r_dc, rho, height, k_eddy))
    # --- capacitance
    n = n_sections(drawn.nr_r)
    starts, total = _positions(path)
    pitch = drawn.turns[1][0] - drawn.turns[0][0] if drawn.nr_r > 1 else w + drawn.s
    s_gap = pitch - w
    pairs = facing_pairs(path, pitch, w)
    shielded = np.zeros(len(path))
    for i, j, length, _pi, _pj, _side in pairs:
        shielded[i] += length
        shielded[j] += length
    cox = np.zeros(n + 1)
    area_total = fringe_total = 0.0
    # the area term takes the drawn area of each metal (TopMetal2 where no TopMetal1 lies under
    # it: the lower metal shields it), shared along the path by each piece's length x w
    drawn_um2 = {"TopMetal2": (drawn.tm2 - drawn.tm1).area() * pdk.DBU_UM ** 2,
                 "TopMetal1": drawn.tm1.area() * pdk.DBU_UM ** 2}
    path_um2 = {m: sum(seg.width * seg.length for seg in path if seg.layer == m)
                for m in METALS}
    for k, seg in enumerate(path):
        if seg.layer == "TopVia2" or seg.length <= 0:
            continue
        area = capacitance.area_f_per_um2(seg.layer) * seg.width * seg.length \
            * drawn_um2[seg.layer] / path_um2[seg.layer]
        if seg.layer == "TopMetal2":
            hidden = min(shielded[k], 2 * seg.length)
            fringe = (capacitance.c_free_edge(seg.layer, w) * (2 * seg.length - hidden)
                      + capacitance.c_shielded_edge(s_gap) * hidden)
        else:
            fringe = capacitance.c_free_edge(seg.layer, seg.width) * 2 * seg.length
        area_total += area
        fringe_total += fringe
        cox += (area + fringe) * _share(n + 1, starts[k] / total,
                                        (starts[k] + seg.length) / total)
    couple: dict[tuple[int, int], float] = {}
    c_tt = c_internal = cs = 0.0

    def put(p_a: float, p_b: float, c: float) -> None:
        nonlocal c_internal, cs
        i, j = sorted((int(round(p_a * n)), int(round(p_b * n))))
        cs += c * (p_a - p_b) ** 2
        if i == j:
            c_internal += c
        else:
            couple[(i, j)] = couple.get((i, j), 0.0) + c

    ctt = capacitance.c_tt(w, s_gap, t2)
    for _i, _j, length, p_i, p_j, _side in pairs:
        c_tt += ctt * length
        put(p_i / total, p_j / total, ctt * length)
    for poly in crossing_overlaps(drawn):
        box_c = poly.bbox()
        xy = np.array([box_c.center().x, box_c.center().y]) * pdk.DBU_UM
        c = capacitance.c_cross(poly.area() * pdk.DBU_UM ** 2, poly.perimeter() * pdk.DBU_UM)
        c_tt += c
        put(_where(path, "TopMetal2", xy), _where(path, "TopMetal1", xy), c)
    # --- substrate: disk of the outer octagon's area on a half-space, shared like Cox
    area = 2 * (math.sqrt(2) - 1) * (drawn.d_out * 1e-6) ** 2
    r_disk = rho_sub / (4 * math.sqrt(area / math.pi))
    share = cox / cox.sum()
    rsi = tuple(float(r_disk / sh) for sh in share)
    csi = tuple(float(rho_sub * EPS0 * EPS_SI / r) for r in rsi)
    return Model(w=drawn.w, s=drawn.s, d=drawn.d_in, nr_r=drawn.nr_r, d_in=drawn.d_in,
                 d_out=drawn.d_out, l_spiral_h=l_spiral, l_lead_h=l_lead, m_lead_h=m_lead,
                 r_dc_ohm=r_dc, ladder=ladder, k_eddy=k_eddy,
                 cox_f=tuple(float(c) for c in cox), rsi_ohm=rsi, csi_f=csi,
                 couplings=tuple((i, j, float(c)) for (i, j), c in sorted(couple.items())),
                 c_tt_f=float(c_tt), c_internal_f=float(c_internal),
                 c_sub_area_f=float(area_total), c_sub_fringe_f=float(fringe_total),
                 cs_f=float(cs))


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
