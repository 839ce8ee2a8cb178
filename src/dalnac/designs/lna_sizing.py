"""Sizing of the LNA (dalnac.designs.lna) from hand models and the kit's device physics.
Units: SI (A, V, ohm, F, H, Hz), widths in um, current densities in A/um.

The device physics come from ngspice runs of the kit's sg13_lv_nmos cells as the LNA uses them
(rfmode=1, the kit's RF form: gate resistance, NQS), at each MOS corner
(dalnac.benches.device): DC sweeps give g1, g2, g3 per um of width; .ac runs give gm, Cgs, Cgd
and the gate resistance at the bias. The hand models are dalnac.designs.lna_hand, from "An
Ultra-wideband Low-power Low-noise Amplifier Linearized by Adjusted Derivative Superposition
and Feedback Techniques" (section II); its 180 nm values (Table I) are not used.

Steps (:func:`size_lna`):

1. Main device M1: current density J1 (Targets.j1) and the input match's Q (section II.A,
   eq. (5), Q_in = 1 / (2 omega_0 Rs Cgs)) give its width from Cgs per um at the typical
   corner; the width is a whole number of cells (Targets.cell1_um each). VB at each MOS corner
   is the Vgs that carries J1 there (a current mirror's bias; the bias cell comes later).
2. Auxiliary device MA: the in-phase part of the main device's third-order coefficient under
   its degeneration (eq. (40), the second-order interaction included) is what the auxiliary
   device's positive g3 (weak inversion, eqs. (41)-(42)) must cancel: its width is that part
   over the auxiliary cell's largest g3 per um, times Targets.aux_margin, but at most
   Targets.aux_max_frac of the main width, in whole cells (rounded down); the uncapped width
   is reported (notes 'aux_w_rule_um'). VAUX at each MOS corner: the g3 cancellation point
   (:func:`aux_cancellation_vgs`).
3. Input network: for each Rf of Targets.rf_grid_ohm and each match frequency f_m of
   Targets.f_match_grid_hz the split inductance Ls = Ls1 + Ls2 and Lg solve Z_in(f_m) = 50 ohm
   (real part: the degeneration's gm Ls / Cgs with the Rf term, eqs. (1), (4); imaginary
   part: the resonance, eq. (6)); per Rf the f_m with the least worst hand |S11| at the band
   edges and centre. Ls2 is the least spiral the inductor sizing draws (Targets.ls2_h);
   Ls1 = Ls - Ls2.
4. Output: an L-match from the 50 ohm port up to R_p at the drain (each of
   Targets.r_drain_grid_ohm): the series block Cout sets Q_out = sqrt(R_p / 50 - 1), and Ld
   resonates the drain's capacitance with the match's reactance at f0. Among the (R_p, Rf)
   whose worst hand |S11| is at or below Targets.s11_target_db, the one with the greatest least
   hand |S21| (lna_hand.s21, section II.B) over S21_CHECK_HZ wins.
5. Spirals drawn by dalnac.inductor.sizing (best Q within Targets.max_outer_um); steps 3-4
   are solved twice, first with ideal spirals of Q Targets.q_spiral_est, then with the drawn
   spirals' shunts to the substrate, and the spirals drawn again; capacitors and resistors on
   the layout grid; the hand model is then evaluated on the drawn values.
"""
from __future__ import annotations

import functools
import math
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import fsolve, minimize_scalar

from dalnac import pdk
from dalnac.benches import device as dev
from dalnac.designs import hand_model as hm
from dalnac.designs import lna_hand as lh
from dalnac.inductor import model as ind_model
from dalnac.inductor import sizing as ind_sizing

MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
"""The kit's MOS corner sections the sizing characterises (the specification's [corners].mos)."""
TYPICAL = "mos_tt"


AUX_SEARCH_V = (0.25, 0.70)
"""Auxiliary gate-source voltages searched for the g3 cancellation point, V (weak and moderate
inversion, where the device's g3 is positive)."""
AUX_STEP_V = 0.005
"""Grid step of that search, V."""


S21_CHECK_HZ = (3.1e9, 3.5e9, 3.9e9, 4.3e9, 4.8e9)
"""Frequencies the sizing takes the least hand |S21| over, Hz (the band's edges and inside)."""


class LnaSizingError(ValueError):
    """The hand equations have no solution for the targets."""


@dataclass(frozen=True)
class Targets:
    """What the sizing aims for, with the design's fixed choices."""

    f_low: float = 3.1e9            # band edges, Hz (specification [band])
    f_high: float = 4.8e9
    f_tone: float = 4.0e9           # two-tone frequency, Hz (specification [two_tone])
    j1: float = 34e-6               # main device current density, A/um
    q_in: float = 1.8               # input-match Q of eq. (5) the main width is chosen for
    l_um: float = 0.13              # channel length of every MOS, um
    finger_um: float = 2.0          # finger width, um
    cell1_um: float = 30.0          # width of one main-device cell (one instance), um
    cell_a_um: float = 28.0         # width of one auxiliary cell, um
    aux_margin: float = 1.25        # auxiliary g3 peak over what it must cancel
    aux_max_frac: float = 0.5       # auxiliary width at most this share of the main's: its
                                    # Cgs loads the input match and its noise adds
    v_x: float = 0.35               # design drain voltage of M1 (the cascode's source), V
    vcas: float = 1.0               # cascode gate bias, V
    rf_grid_ohm: tuple = tuple(range(500, 2001, 100))  # Rf values tried, ohm
    f_match_grid_hz: tuple = tuple(f * 1e8 for f in range(31, 49))  # where Z_in = 50 ohm
    s11_target_db: float = -14.0    # hand |S11| at the band edges and centre (4 dB inside
                                    # the row: the hand model's distance to .sp, see
                                    # dalnac.lna_schematic)
    r_drain_grid_ohm: tuple = tuple(range(100, 301, 20))  # drain loads the output match
                                                          # is tried for, ohm
    cin_x_ohm: float = 10.0         # |X(Cin)| at f_low, ohm
    ca_x_ohm: float = 25.0          # |X(Ca)| at f_low, ohm
    cf_x_frac: float = 0.05         # |X(Cf)| at f_low over Rf
    c_cas: float = 2e-12            # decoupling of the cascode's gate to VSS, F
    rb_ohm: float = 5000.0          # bias feed resistors Rb (VB -> G1) and Rba (VAUX -> GA)
    r_width_um: float = 2.0         # rppd width, um
    ls2_h: float = 40e-12           # Ls2: the least spiral the inductor sizing draws, H
    q_spiral_est: float = 17.0      # spiral Q assumed while solving, before drawing
    max_outer_um: float = 200.0     # spirals' largest outer diameter, um

    @property
    def f0(self) -> float:
        """Centre of the band, Hz: the geometric mean of its edges."""
        return math.sqrt(self.f_low * self.f_high)


@dataclass(frozen=True)
class Cells:
    """How a device is drawn: ``count`` instances of ``w_um`` with ``ng`` fingers, length l_um."""

    count: int
    w_um: float
    ng: int
    l_um: float

    @property
    def total_um(self) -> float:
        return self.count * self.w_um

    def spec(self, whole: bool = True) -> "dev.DeviceSpec":
        """The device (all cells, ``whole``) or one cell, in the kit's RF form (rfmode=1)."""
        return dev.DeviceSpec(pdk.NMOS, self.w_um, self.l_um, self.ng,
                              self.count if whole else 1, 1)


@dataclass
class DevicePoint:
    """One device (all its cells) at its bias: Taylor coefficients (whole device), small-signal
    values (S, F, ohm) and its drain current (A)."""

    vgs: float
    vds: float
    poly: lh.Poly
    gm: float
    cgs: float
    cgd: float
    c_dd: float
    r_gate: float
    i_d: float
    y: object = None        # 3x3 complex Y at f_hz (gate, drain, bulk; source common), S
    f_hz: float = 0.0


@dataclass
class CornerDesign:
    """Bias and device points at one MOS corner, with the hand figures there."""

    mos: str
    vb: float
    vaux: float
    main: DevicePoint
    aux: DevicePoint
    cas: DevicePoint
    s11_db: dict = field(default_factory=dict)      # f (Hz) -> hand |S11|, dB
    iip3: lh.Iip3Hand | None = None
    sweeps: dict = field(default_factory=dict)      # 'main', 'aux' -> dev.DcSweep (one cell)


@dataclass
class LnaSizes:
    """The sized LNA: cells, element values as drawn, spirals, and per-corner bias and hand
    figures. Element values in SI; drawn geometry in um."""

    targets: Targets
    m1: Cells
    m2: Cells
    ma: Cells
    rf: float
    cf: float
    cin: float
    ca: float
    cout: float
    rb: float
    rba: float
    c_cas: float
    spirals: dict            # 'LG', 'LD', 'LS1', 'LS2' -> ind_sizing.Candidate
    geometry: dict           # element -> (w, l) um of the drawn rppd / cap_cmim
    corners: dict            # mos corner -> CornerDesign
    notes: dict = field(default_factory=dict)

    def bias(self, mos: str) -> dict[str, float]:
        """Bench bias at MOS corner ``mos``, V (VDD, VB, VCAS, VAUX)."""
        c = self.corners[mos]
        return {"VDD": pdk.VDD_V, "VB": round(c.vb, 4), "VCAS": self.targets.vcas,
                "VAUX": round(c.vaux, 4)}

    def models(self) -> dict:
        """The spirals' lumped models (dalnac.inductor.model.Model) by name."""
        return {k: ind_model.model(c.w, c.s, c.d, c.nr_r) for k, c in self.spirals.items()}


# -- device physics ----------------------------------------------------------------------------
def _point(cells: Cells, mos: str, vgs: float, vds: float, sweep, run_dir: Path,
           f_hz: float) -> DevicePoint:
    at = sweep.at(vgs)
    w = cells.total_um
    ss = dev.run_small_signal(cells.spec(), mos, vgs, vds, f_hz, run_dir)
    return DevicePoint(vgs=vgs, vds=vds,
                       poly=lh.Poly(at["g1"] * w, at["g2"] * w, at["g3"] * w),
                       gm=ss.gm, cgs=ss.cgs, cgd=ss.cgd,
                       c_dd=float(ss.y[1, 1].imag / (2 * math.pi * f_hz)), r_gate=ss.r_gate,
                       i_d=at["id"] * w, y=np.array(ss.y3), f_hz=f_hz)


# -- the sizing --------------------------------------------------------------------------------
def _network(t: Targets, m: DevicePoint, a: DevicePoint, c: DevicePoint, *, rf: float,
             z_lg, z_ls1, z_ls2, z_ld, cin: float, ca: float, cf: float, cout: float,
             rb: float, rba: float) -> lh.Network:
    return lh.Network(cin=cin, z_lg=z_lg, rb=rb, z_ls1=z_ls1, z_ls2=z_ls2, ca=ca,
                      rba=rba, rf=rf, cf=cf, z_ld=z_ld, c_d=c.c_dd, cout=cout,
                      y_main=lh.device_y(m.y, m.f_hz), y_aux=lh.device_y(a.y, a.f_hz),
                      y_cas=lh.device_y(c.y, c.f_hz))


def aux_cancellation_vgs(main: lh.Poly, aux_sweep, aux_w_um: float, z_s: complex,
                         z_s2: complex) -> float:
    """The g3 cancellation point, V: the auxiliary Vgs in AUX_SEARCH_V (weak and moderate
    inversion) at which the real part of the pair's third-order coefficient under feedback
    (lna_hand.g3_pair_feedback) is closest to zero: where the auxiliary device's positive g3
    cancels the in-phase part of the main device's (its zero when the device is wide enough,
    else the nearest approach). Grid of AUX_STEP_V, then scipy's bounded minimisation of
    |Re g3| between the best grid point's neighbours."""
    def re_g3(v: float) -> float:
        at = aux_sweep.at(v)
        aux = lh.Poly(at["g1"], at["g2"], at["g3"]).scaled(aux_w_um)
        return float(lh.g3_pair_feedback(main, aux, z_s, z_s2).real)

    lo, hi = AUX_SEARCH_V
    grid = np.arange(lo, hi + AUX_STEP_V / 2, AUX_STEP_V)
    vals = np.abs([re_g3(v) for v in grid])
    k = int(np.argmin(vals))
    if k in (0, len(grid) - 1):
        raise LnaSizingError(f"the least |Re g3| of the pair lies at the edge of {lo}-{hi} V "
                             f"({grid[k]:.3f} V): no cancellation point inside the search")
    res = minimize_scalar(lambda v: abs(re_g3(v)), bounds=(grid[k - 1], grid[k + 1]),
                          method="bounded", options={"xatol": 1e-6})
    return float(res.x)


def aux_g3_peak(aux_sweep) -> float:
    """The auxiliary cell's greatest g3 per um over AUX_SEARCH_V (A/V^3/um)."""
    lo, hi = AUX_SEARCH_V
    return max(aux_sweep.at(v)["g3"] for v in np.arange(lo, hi + AUX_STEP_V / 2, AUX_STEP_V))


def _cells(total_um: float, cell_um: float, finger_um: float, l_um: float) -> Cells:
    count = max(1, round(total_um / cell_um))
    return Cells(count, cell_um, int(round(cell_um / finger_um)), l_um)


def _rppd_geom(r: float, w: float) -> tuple[float, float]:
    return (w, pdk.snap(hm.rppd_length(r, w)))


def _cmim_geom(c: float) -> tuple[float, float]:
    side = pdk.snap(hm.cmim_side(c))
    return (side, side)


def _spiral_like(l_h: float, template, q: float) -> lh.Spiral:
    """A spiral of inductance ``l_h`` for the solve: with no ``template`` an ideal one of
    quality ``q``; else the template's pi (a drawn spiral: (lna_hand.Spiral, its L in H)) with
    its series branch scaled to ``l_h`` and its shunts kept."""
    if template is None:
        return lh.ideal_spiral(l_h, q)
    pi, l0 = template
    return lh.Spiral(lambda f: pi.series(f) * l_h / l0, pi.shunt_a, pi.shunt_b)


def _solve_input(t: Targets, m, a, c, rf, cf, cin, ca, z_ld, cout, f_match: float,
                 templates: dict) -> tuple[float, float]:
    """Ls (= Ls1 + Ls2) and Lg, H, with Z_in(f_match) = 50 + 0j (spirals from
    :func:`_spiral_like` with ``templates``)."""
    q = t.q_spiral_est

    def eqs(x):
        n = _input_network(t, m, a, c, rf, cf, cin, ca, z_ld, cout, x[0] * 1e-9, x[1] * 1e-9,
                           templates)
        z = lh.z_in(n, f_match)
        return [(z.real - lh.Z0) / lh.Z0, z.imag / lh.Z0]

    sol, info, ok, msg = fsolve(eqs, [0.3, 2.5], full_output=True)
    if ok != 1 or sol[0] * 1e-9 <= t.ls2_h or sol[1] <= 0:
        raise LnaSizingError(f"input match at Rf={rf:g} ohm: no Ls, Lg ({msg.strip()}; {sol})")
    return sol[0] * 1e-9, sol[1] * 1e-9


def _input_network(t, m, a, c, rf, cf, cin, ca, z_ld, cout, ls, lg, templates) -> lh.Network:
    q = t.q_spiral_est
    return _network(t, m, a, c, rf=rf, z_lg=_spiral_like(lg, templates.get("LG"), q),
                    z_ls1=_spiral_like(max(ls - t.ls2_h, 1e-13), templates.get("LS1"), q),
                    z_ls2=_spiral_like(t.ls2_h, templates.get("LS2"), q), z_ld=z_ld, cin=cin,
                    ca=ca, cf=cf, cout=cout, rb=t.rb_ohm, rba=t.rb_ohm)


def _match(t: Targets, typ: "CornerDesign", cin, ca, templates: dict) -> tuple:
    """Steps 3 and 4: (rf, cf, ls, lg, f_match, worst hand |S11| dB, r_p, cout, ld, least hand
    |S21| dB over S21_CHECK_HZ), the candidate with the greatest least |S21| among those whose
    worst |S11| is at or below Targets.s11_target_db."""
    chosen = None
    c_d = typ.cas.c_dd
    if "LD" in templates:
        c_d += templates["LD"][0].shunt_b(t.f0).imag / (2 * math.pi * t.f0)
    for r_p in t.r_drain_grid_ohm:
        cout, ld = _output(t, c_d, r_p)
        z_ld = _spiral_like(ld, templates.get("LD"), t.q_spiral_est)
        for rf in t.rf_grid_ohm:
            cf = 1 / (2 * math.pi * t.f_low * t.cf_x_frac * rf)
            best = None
            for f_m in t.f_match_grid_hz:
                try:
                    ls, lg = _solve_input(t, typ.main, typ.aux, typ.cas, rf, cf, cin, ca, z_ld,
                                          cout, f_m, templates)
                except LnaSizingError:
                    continue
                n = _input_network(t, typ.main, typ.aux, typ.cas, rf, cf, cin, ca, z_ld, cout,
                                   ls, lg, templates)
                worst = lh.worst_s11_db(n, (t.f_low, t.f0, t.f_high))
                if best is None or worst < best[5]:
                    best = (rf, cf, ls, lg, f_m, worst, n)
            if best is None or best[5] > t.s11_target_db:
                continue
            gain = lh.least_s21_db(best[6], S21_CHECK_HZ)
            if chosen is None or gain > chosen[-1]:
                chosen = (*best[:6], r_p, cout, ld, gain)
    if chosen is None:
        raise LnaSizingError(f"no Rf in {t.rf_grid_ohm[0]}-{t.rf_grid_ohm[-1]} ohm and drain "
                             f"load in {t.r_drain_grid_ohm[0]}-{t.r_drain_grid_ohm[-1]} ohm "
                             f"gives a hand |S11| at or below {t.s11_target_db} dB in the band")
    return chosen


def _draw(t: Targets, targets_h: dict) -> dict:
    """Step 5 for the spirals: name -> ind_sizing.Candidate."""
    return {name: ind_sizing.size(l_h, max_outer_um=t.max_outer_um)
            for name, l_h in targets_h.items()}


def _templates(spirals: dict) -> dict:
    out = {}
    for name, c in spirals.items():
        mdl = ind_model.model(c.w, c.s, c.d, c.nr_r)
        out[name] = (lh.spiral(mdl), mdl.l_h)
    return out


def _output(t: Targets, c_d: float, r_p: float) -> tuple[float, float]:
    """Cout and Ld of the output L-match (step 4) to ``r_p`` ohm at the drain, F and H."""
    w0 = 2 * math.pi * t.f0
    q_out = math.sqrt(r_p / lh.Z0 - 1)
    cout = 1 / (w0 * lh.Z0 * q_out)
    x_p = r_p / q_out
    ld = 1 / (w0 * (w0 * c_d + 1 / x_p))
    return cout, ld


def characterise(t: Targets, m1: Cells, ma: Cells, m2: Cells, mos: str, run_dir: Path,
                 z_s: complex, z_s2: complex) -> CornerDesign:
    """Bias and device points at one MOS corner (steps 1 and 2's biases)."""
    run_dir = Path(run_dir)
    # DC sweeps of one cell (values per um are those of the whole device)
    main_sw = dev.run_dc_sweep(m1.spec(False), mos, t.v_x, run_dir / "main_dc")
    aux_sw = dev.run_dc_sweep(ma.spec(False), mos, t.v_x, run_dir / "aux_dc")
    vb = main_sw.vgs_at_density(t.j1)
    main_at = main_sw.at(vb)
    main_poly = lh.Poly(main_at["g1"], main_at["g2"], main_at["g3"]).scaled(m1.total_um)
    vaux = aux_cancellation_vgs(main_poly, aux_sw, ma.total_um, z_s, z_s2)
    main = _point(m1, mos, vb, t.v_x, main_sw, run_dir / "main_ac", t.f0)
    aux = _point(ma, mos, vaux, t.v_x, aux_sw, run_dir / "aux_ac", t.f0)
    cas_sw = dev.run_dc_sweep(m2.spec(False), mos, pdk.VDD_V - t.v_x, run_dir / "cas_dc")
    cas = _point(m2, mos, t.vcas - t.v_x, pdk.VDD_V - t.v_x, cas_sw, run_dir / "cas_ac", t.f0)
    return CornerDesign(mos=mos, vb=vb, vaux=vaux, main=main, aux=aux, cas=cas,
                        sweeps={"main": main_sw, "aux": aux_sw})


def size_lna(t: Targets = Targets(), work_dir: Path | None = None) -> LnaSizes:
    """Size the LNA (module docstring's steps); ngspice runs go under ``work_dir`` (default: a
    temporary folder)."""
    if work_dir is None:
        with tempfile.TemporaryDirectory(prefix="lna_sizing_") as tmp:
            return size_lna(t, Path(tmp))
    work_dir = Path(work_dir)
    # step 1: main width from Q_in and Cgs per um (typical corner, at J1)
    probe = Cells(1, t.cell1_um, int(round(t.cell1_um / t.finger_um)), t.l_um)
    sw = dev.run_dc_sweep(probe.spec(), TYPICAL, t.v_x, work_dir / "probe_dc")
    ss = dev.run_small_signal(probe.spec(), TYPICAL, sw.vgs_at_density(t.j1), t.v_x, t.f0,
                              work_dir / "probe_ac")
    cgs_per_um = ss.cgs / probe.total_um
    w1 = lh.q_in(cgs_per_um, t.f0) / t.q_in         # eq. (5) solved for the width, um
    m1 = _cells(w1, t.cell1_um, t.finger_um, t.l_um)
    m2 = m1                                          # the cascode as wide as the main device
    # step 2: auxiliary width from the in-phase g3 it must cancel (typical corner), with the
    # degeneration estimated as (Ls of a first solve at the aux cell's size) -> iterate once
    ls_guess = 0.3e-9
    main_at = sw.at(sw.vgs_at_density(t.j1))
    main_poly = lh.Poly(main_at["g1"], main_at["g2"], main_at["g3"]).scaled(m1.total_um)
    ma_probe = Cells(1, t.cell_a_um, int(round(t.cell_a_um / t.finger_um)), t.l_um)
    aux_sw = dev.run_dc_sweep(ma_probe.spec(), TYPICAL, t.v_x, work_dir / "probe_aux_dc")
    g3_peak = aux_g3_peak(aux_sw)
    need = -lh.g3_feedback(main_poly,
                           lh.ideal_spiral(ls_guess, t.q_spiral_est).series(t.f_tone)).real
    if need <= 0:
        raise LnaSizingError(f"the main device's in-phase g3 under feedback is {-need:.3g} "
                             "A/V^3 (not negative): nothing for the auxiliary device to cancel")
    w_aux_rule = t.aux_margin * need / g3_peak
    w_aux = min(w_aux_rule, t.aux_max_frac * m1.total_um)
    ma = Cells(max(1, int(w_aux // t.cell_a_um)), t.cell_a_um,
               int(round(t.cell_a_um / t.finger_um)), t.l_um)
    # typical-corner device points for the solve
    z_s_guess = lh.ideal_spiral(ls_guess, t.q_spiral_est).series(t.f_tone)
    typ = characterise(t, m1, ma, m2, TYPICAL, work_dir / TYPICAL / "draft", z_s_guess,
                       lh.ideal_spiral(t.ls2_h, t.q_spiral_est).series(t.f_tone))
    cin = 1 / (2 * math.pi * t.f_low * t.cin_x_ohm)
    ca = 1 / (2 * math.pi * t.f_low * t.ca_x_ohm)
    # steps 3 and 4 twice: with ideal spirals, then with the drawn spirals' shunts
    templates: dict = {}
    for _pass in range(2):
        rf, cf, ls, lg, f_match, edges, r_p, cout, ld, gain = _match(t, typ, cin, ca, templates)
        spirals = _draw(t, {"LG": lg, "LD": ld, "LS1": ls - t.ls2_h, "LS2": t.ls2_h})
        templates = _templates(spirals)
    # step 5: resistors and capacitors
    geometry = {"RF": _rppd_geom(rf, t.r_width_um), "RB": _rppd_geom(t.rb_ohm, t.r_width_um),
                "RBA": _rppd_geom(t.rb_ohm, t.r_width_um)}
    for name, value in (("CIN", cin), ("CF", cf), ("CA", ca), ("COUT", cout),
                        ("CCAS", t.c_cas)):
        geometry[name] = _cmim_geom(value)
    drawn = {k: hm.rppd_model_value(*g) for k, g in geometry.items() if k.startswith("R")}
    drawn.update({k: hm.cmim_model_value(*g) for k, g in geometry.items() if k.startswith("C")})
    sizes = LnaSizes(targets=t, m1=m1, m2=m2, ma=ma, rf=drawn["RF"], cf=drawn["CF"],
                     cin=drawn["CIN"], ca=drawn["CA"], cout=drawn["COUT"], rb=drawn["RB"],
                     rba=drawn["RBA"], c_cas=drawn["CCAS"], spirals=spirals, geometry=geometry,
                     corners={},
                     notes={"w1_eq5_um": w1, "cgs_per_um": cgs_per_um, "aux_need_a_v3": need,
                            "aux_w_rule_um": w_aux_rule,
                            "aux_g3_peak_per_um": g3_peak, "ls_solved_h": ls, "lg_solved_h": lg,
                            "ld_solved_h": ld, "rf_solved_ohm": rf, "s11_worst_solved_db": edges,
                            "r_drain_ohm": r_p, "s21_least_solved_db": gain,
                            "f_match_hz": f_match,
                            "q_in_eq5": lh.q_in(typ.main.cgs, t.f0),
                            "f0_eq6_hz": lh.f0_in(ls + lg, typ.main.cgs)})
    # per-corner bias and hand figures on the drawn values
    draft = network(sizes, typ)
    z_s, z_s2 = lh.z_source(draft, t.f_tone), lh.z_tap(draft, t.f_tone)
    for mos in MOS_CORNERS:
        cd = characterise(t, m1, ma, m2, mos, work_dir / mos, z_s, z_s2)
        n = network(sizes, cd)
        cd.s11_db = {f: lh.s11_db(n, f) for f in (t.f_low, t.f_tone, t.f_high)}
        cd.iip3 = lh.iip3(n, cd.main.poly, cd.aux.poly, t.f_tone)
        sizes.corners[mos] = cd
    return sizes


def network(s: LnaSizes, cd: CornerDesign) -> lh.Network:
    """The hand model's elements for the drawn LNA at corner design ``cd``."""
    z = {k: lh.spiral(mdl) for k, mdl in s.models().items()}
    return _network(s.targets, cd.main, cd.aux, cd.cas, rf=s.rf, z_lg=z["LG"], z_ls1=z["LS1"],
                    z_ls2=z["LS2"], z_ld=z["LD"], cin=s.cin, ca=s.ca, cf=s.cf, cout=s.cout,
                    rb=s.rb, rba=s.rba)


@functools.cache
def sized() -> LnaSizes:
    """:func:`size_lna` at the default targets, once per process."""
    return size_lna()


__all__ = ["Targets", "Cells", "DevicePoint", "CornerDesign", "LnaSizes", "LnaSizingError",
           "MOS_CORNERS", "size_lna", "sized", "network", "characterise",
           "aux_cancellation_vgs"]
