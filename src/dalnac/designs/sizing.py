"""Sizing of the LNA core from hand equations. Units: A, V, ohm, F, um, Hz.

The core is a cascode common-source stage with a resistive load RL, a shunt feedback
branch Rf + Cf from the output to the gate, an input DC-block Cin and a gate-bias resistor
Rb from VB. For a resistive-feedback stage loaded by RL' = RL || 50 ohm, the input
resistance is Rin = (Rf + RL') / (1 + gm RL') and the voltage gain is about
-(gm - 1/Rf) RL' (Razavi, RF Microelectronics, resistive-feedback LNA). The bias resistor Rb
sits in parallel with Rin at RF (VB is an AC ground); it is kept low (5 x 50 ohm) so that
the input stays lossy where the DC blocks open up below 1 GHz, which holds Rollett's K
above 1 down to 0.1 GHz. Rf is then solved for Rin || Rb = 50 ohm. The inductively degenerated form of the full LNA (UWB LNA linearized by
adjusted derivative superposition, section II) adds Ls1/Ls2; this small core has none.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from dalnac import pdk
from dalnac.designs import hand_model as hm

Z0 = 50.0


@dataclass(frozen=True)
class CoreTargets:
    """What the sizing aims for."""

    i_d: float = 6.0e-3          # drain current of the core, A (7.2 mW at 1.2 V)
    vov1: float = 0.35           # overdrive of the main device, V
    v_out: float = 0.6           # DC output voltage, V (headroom for the cascode)
    v_x: float = 0.3             # DC voltage between main and cascode device, V
    finger_w: float = 2.0        # unit finger width, um
    l: float = 0.13              # channel length, um
    f_low: float = 3.1e9         # band low edge, Hz (specification [band])
    f_high: float = 4.8e9        # band high edge, Hz
    cin_x_frac: float = 0.15     # |X(Cin)| at f_low as a fraction of 50 ohm
    cf_x_frac: float = 0.15      # |X(Cf)| at f_low as a fraction of Rf
    rb: float = 250.0            # gate-bias resistor, ohm (5 x 50 ohm: low-frequency loss)
    r_wide: float = 4.0          # width of the low-value rppd (RL, Rf), um
    r_narrow: float = 2.0        # width of the bias rppd, um


@dataclass
class CoreSizes:
    """The sized core: device sizes, bias voltages and the hand figures behind them."""

    nf1: int
    nf2: int
    finger_w: float
    l: float
    rl: float
    rf: float
    rb: float
    cin: float
    cf: float
    vb: float
    vcas: float
    gm1: float
    i_d: float
    rl_geom: tuple[float, float]    # (w, l) um
    rf_geom: tuple[float, float]
    rb_geom: tuple[float, float]
    cin_side: float
    cf_side: float
    notes: dict[str, float] = field(default_factory=dict)

    @property
    def bias(self) -> dict[str, float]:
        """Bench bias voltages, V."""
        return {"VDD": pdk.VDD_V, "VB": self.vb, "VCAS": self.vcas}


def _even_fingers(w_total: float, finger_w: float) -> int:
    n = max(2, math.ceil(w_total / finger_w))
    return n + (n % 2)


def size_core(t: CoreTargets = CoreTargets()) -> CoreSizes:
    """Size the core from the hand equations of the module docstring."""
    w1 = hm.nmos_width_for(t.i_d, t.vov1)
    nf1 = _even_fingers(w1, t.finger_w)
    w1 = nf1 * t.finger_w
    vov1 = (t.i_d / (w1 * hm.NMOS_K_A_PER_UM)) ** (1 / hm.NMOS_ALPHA)
    gm1 = hm.nmos_gm(t.i_d, vov1)
    nf2 = nf1                                    # cascode as wide as the main device
    vov2 = vov1
    body_shift = 0.15 * t.v_x                    # crude body effect on the cascode's Vt, V
    vb = hm.NMOS_VT_V + vov1
    vcas = t.v_x + hm.NMOS_VT_V + body_shift + vov2
    rl = (pdk.VDD_V - t.v_out) / t.i_d
    rlp = rl * Z0 / (rl + Z0)
    r_in_fb = Z0 * t.rb / (t.rb - Z0)            # Rin of the feedback stage, Rin || Rb = 50
    rf = r_in_fb * (1 + gm1 * rlp) - rlp
    cin = 1 / (2 * math.pi * t.f_low * t.cin_x_frac * Z0)
    cf = 1 / (2 * math.pi * t.f_low * t.cf_x_frac * rf)
    rl_geom = (t.r_wide, hm.rppd_length(rl, t.r_wide))
    rf_geom = (t.r_wide, hm.rppd_length(rf, t.r_wide))
    rb_geom = (t.r_narrow, hm.rppd_length(t.rb, t.r_narrow))
    gain = (gm1 - 1 / rf) * rlp
    return CoreSizes(nf1=nf1, nf2=nf2, finger_w=t.finger_w, l=t.l, rl=rl, rf=rf, rb=t.rb,
                     cin=cin, cf=cf, vb=round(vb, 3), vcas=round(vcas, 3), gm1=gm1, i_d=t.i_d,
                     rl_geom=rl_geom, rf_geom=rf_geom, rb_geom=rb_geom,
                     cin_side=hm.cmim_side(cin), cf_side=hm.cmim_side(cf),
                     notes={"vov1": vov1, "rl_eff": rlp, "hand_gain_db": 20 * math.log10(gain)})


@dataclass(frozen=True)
class InputNetwork:
    """Element values of the hand model of the core seen from IN (:func:`input_impedance`).
    Units: F, ohm, S, s, A, V.

    cin, rb, rf, cf, rl are the drawn elements alone (:func:`input_network`: the kit models'
    values at res_typ/cap_typ). The device fields scale the unit-finger constants of
    hand_model (FINGER_CS for the main device M1, FINGER_CG for the cascode M2) by the finger
    count. The wiring fields default to 0 (the schematic) and take extracted values: r_*_wire
    in series with their element, c_* to AC ground (VSS, VDD, VB and VCAS) or between nets."""

    cin: float            # input DC block, IN to the gate net G1, F
    rb: float             # gate-bias resistor, G1 to VB (AC ground), ohm
    rf: float             # feedback resistor, G1 to F, ohm
    cf: float             # feedback capacitor, F to OUT, F
    rl: float             # load resistor, OUT to VDD, ohm
    gm1: float            # M1 transconductance, S
    tau1: float           # M1 transconductance delay, s
    gds1: float           # M1 output conductance, S
    c_gate: float         # M1 gate-source capacitance, overlap included: the gate capacitance, F
    c_gd: float           # gate-drain capacitance, G1 to X, F
    r_gate: float         # the kit model's gate resistance of M1's fingers in parallel, ohm
    i_d: float            # M1 drain current, A (for the source lift through r_source)
    vov1: float           # M1 overdrive, V (same)
    g_cas: float          # conductance into the cascode's source, gm2 + gmb2 + gds2, S
    tau2: float           # cascode transconductance delay, s
    gds2: float           # cascode output conductance, S
    c_x: float            # X to AC ground (M1 drains, M2 sources), F
    c_out: float          # OUT to AC ground (M2 drains), F
    r_port: float = Z0    # termination of OUT (the bench's port 2), ohm
    c_pad: float = 0.0    # IN to AC ground, F
    c_plate: float = 0.0  # G1 to AC ground, taken at Cin's plate, F
    r_plate: float = 0.0  # Cin's plate to the point where G1 branches to Rb, Rf and the gates, ohm
    r_b_wire: float = 0.0     # in series with Rb, ohm
    r_f_wire: float = 0.0     # in series with Rf (and Cf), ohm
    r_l_wire: float = 0.0     # in series with RL, ohm
    r_gate_wire: float = 0.0  # branch point to M1's gates (wire, poly; fingers in parallel), ohm
    r_source: float = 0.0     # M1's sources to VSS, ohm
    c_fnode: float = 0.0  # F to AC ground, F
    c_xo: float = 0.0     # X to OUT, F
    c_go: float = 0.0     # G1 to OUT, F
    c_gf: float = 0.0     # G1 to F (across Rf), F


def input_network(s: CoreSizes) -> InputNetwork:
    """The hand model's elements for the sized core as drawn, without wiring: the kit models'
    values of the drawn rppd and cap_cmim (lengths on the layout grid) and nf x the unit
    fingers' small-signal constants."""
    n1 = s.nf1 * s.finger_w / hm.FINGER_W_UM
    n2 = s.nf2 * s.finger_w / hm.FINGER_W_UM
    cs, cg = hm.FINGER_CS, hm.FINGER_CG
    r = lambda geom: hm.rppd_model_value(pdk.snap(geom[0]), pdk.snap(geom[1]))
    c = lambda side: hm.cmim_model_value(pdk.snap(side), pdk.snap(side))
    return InputNetwork(
        cin=c(s.cin_side), rb=r(s.rb_geom), rf=r(s.rf_geom), cf=c(s.cf_side), rl=r(s.rl_geom),
        gm1=n1 * cs.gm, tau1=cs.tau, gds1=n1 * cs.gds, c_gate=n1 * cs.c_gs, c_gd=n1 * cs.c_gd,
        r_gate=cs.r_g / n1, i_d=s.i_d, vov1=s.notes["vov1"],
        g_cas=n2 * cg.g_s, tau2=cg.tau, gds2=n2 * cg.gds,
        c_x=n1 * cs.c_db + n2 * cg.c_s, c_out=n2 * cg.c_d)


def input_impedance(s: CoreSizes | InputNetwork, f_hz: float) -> complex:
    """Hand model of the impedance seen at IN, ohm, at ``f_hz``; ``s``: an
    :class:`InputNetwork`, or sizes (then :func:`input_network` of them).

    Node equations of the small-signal core, solved in closed form from the output back to the gate,
    each node voltage per volt at the branch point P of the gate net:

    - feedback: Rf (+ wire, with c_gf across) and Cf with F's capacitance form a T; its Pi
      equivalent has a bridge y_br between P and OUT (Miller split: y_br (1 - A_out) at P)
      and a shunt at each end;
    - OUT: RL (+ wire) || the 50 ohm port || c_out || gds2, the feedback's output half and
      c_xo to X; the cascode feeds it g_cas (1 - jw tau2) v_X;
    - X: the cascode's input admittance g_cas + gds1 + jw (c_x + c_gd + c_xo), less what
      OUT feeds back through gds2 and c_xo (the cascode's input impedance as M1's load);
      M1 drives X with gm (1 - jw tau1) - jw c_gd;
    - gate: r_gate + r_gate_wire in series with c_gate and the Miller-split c_gd (1 - A_x);
    - source wire r_source: lifts M1's source at DC by i_d r_source, which lowers gm by
      (alpha - 1) i_d r_source / vov1 (alpha-power law), and degenerates gm and c_gate by
      1 + gm r_source;
    - P: Rb (+ wire), the feedback's input half and the gate branch; r_plate and the plate's
      c_plate lead to Cin, and c_pad at IN shunts the whole.
    """
    n = s if isinstance(s, InputNetwork) else input_network(s)
    jw = 2j * math.pi * f_hz
    # feedback T -> Pi: z1 on the gate side, z2 (Cf) on the output side, z3 (F) to ground
    zr = n.rf + n.r_f_wire
    z1 = zr / (1 + jw * n.c_gf * zr)
    z2 = 1 / (jw * n.cf)
    if n.c_fnode > 0:
        z3 = 1 / (jw * n.c_fnode)
        d = z1 * z2 + z2 * z3 + z3 * z1
        y_br, y_p_sh, y_o_sh = z3 / d, z2 / d, z1 / d
    else:
        y_br, y_p_sh, y_o_sh = 1 / (z1 + z2), 0.0, 0.0
    y_br += jw * n.c_go
    # M1 with its source wire
    gm_dc = n.gm1 * (1 - (hm.NMOS_ALPHA - 1) * n.i_d * n.r_source / n.vov1)
    deg = 1 + gm_dc * n.r_source
    gm = gm_dc / deg * (1 - jw * n.tau1)
    y_gs = jw * n.c_gate / deg
    # OUT, then X: v_out = (t_xo v_x + y_br) / y_oo, v_x = a v_g + b
    y_oo = (n.gds2 + 1 / (n.rl + n.r_l_wire) + 1 / n.r_port + jw * (n.c_out + n.c_xo)
            + y_o_sh + y_br)
    t_xo = n.g_cas * (1 - jw * n.tau2) + jw * n.c_xo
    back = n.gds2 + jw * n.c_xo
    y_x = n.gds1 + n.g_cas + jw * (n.c_x + n.c_gd + n.c_xo) - back * t_xo / y_oo
    a = -(gm - jw * n.c_gd) / y_x
    b = back * y_br / (y_oo * y_x)
    # gate: current into the gate branch per volt at P
    y_g = y_gs + jw * n.c_gd * (1 - a)
    r_g = n.r_gate + n.r_gate_wire
    v_g = (1 + r_g * jw * n.c_gd * b) / (1 + r_g * y_g)
    i_gate = y_g * v_g - jw * n.c_gd * b
    a_out = (t_xo * (a * v_g + b) + y_br) / y_oo
    y_p = 1 / (n.rb + n.r_b_wire) + y_p_sh + y_br * (1 - a_out) + i_gate
    z_plate = 1 / (jw * n.c_plate + 1 / (n.r_plate + 1 / y_p))
    z = 1 / (jw * n.cin) + z_plate
    return 1 / (jw * n.c_pad + 1 / z)


def s11_db(s: CoreSizes | InputNetwork, f_hz: float) -> float:
    """|S11| in dB from :func:`input_impedance` against 50 ohm."""
    z = input_impedance(s, f_hz)
    return 20 * math.log10(abs((z - Z0) / (z + Z0)))


__all__ = ["CoreTargets", "CoreSizes", "InputNetwork", "size_core", "input_network",
           "input_impedance", "s11_db"]
