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


def input_impedance(s: CoreSizes, f_hz: float) -> complex:
    """Hand model of the impedance seen at IN, ohm: Cin in series with the gate node,
    where Rb, the Miller-split feedback branch and Cgs + Cgd(1 + A) sit in parallel."""
    w = 2 * math.pi * f_hz
    rlp = s.rl * Z0 / (s.rl + Z0)
    w1 = s.nf1 * s.finger_w
    a = s.gm1 * rlp                                  # gain magnitude from gate to output
    z_fb = (s.rf + 1 / (1j * w * s.cf) + rlp) / (1 + a)
    c_gate = hm.nmos_cgs(w1, s.l) + hm.nmos_cgd(w1) * (1 + a)
    y = 1 / s.rb + 1 / z_fb + 1j * w * c_gate
    return 1 / (1j * w * s.cin) + 1 / y


def s11_db(s: CoreSizes, f_hz: float) -> float:
    """|S11| in dB from :func:`input_impedance` against 50 ohm."""
    z = input_impedance(s, f_hz)
    return 20 * math.log10(abs((z - Z0) / (z + Z0)))


__all__ = ["CoreTargets", "CoreSizes", "size_core", "input_impedance", "s11_db"]
