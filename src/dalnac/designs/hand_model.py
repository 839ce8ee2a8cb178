"""Hand models of SG13G2 devices used for sizing. Units: A, V, um, F, ohm.

The MOS model is the alpha-power law, Id = W * K * (Vgs - Vt)**alpha, with
gm = alpha * Id / (Vgs - Vt). Its three constants were fitted to the kit's mos_tt model
of sg13_lv_nmos at L = 0.13 um, Vds = 0.4 V, Vgs = 0.6-0.8 V, 27 C (an ngspice DC sweep);
tests/test_hand_model.py reruns that sweep and compares. Capacitances are textbook
estimates: Cgs = 2/3 Cox W L + Cov W.

The input-network model (dalnac.designs.sizing.input_impedance) uses instead the small-signal
parameters of one unit finger at the core's bias, read from the kit's mos_tt model by an ngspice
.ac run (:data:`FINGER_CS`, :data:`FINGER_CG`; tests/test_hand_model.py reruns it and compares),
and the kit models' values of the drawn rppd and cap_cmim (:func:`rppd_model_value`,
:func:`cmim_model_value`).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from dalnac import pdk

NMOS_K_A_PER_UM = 6.99e-4
"""Alpha-power prefactor of sg13_lv_nmos, A/um/V**alpha (fitted, see module docstring)."""
NMOS_VT_V = 0.376
"""Threshold of the alpha-power fit, V."""
NMOS_ALPHA = 2.42
"""Exponent of the alpha-power fit (moderate inversion at Vds = 0.4 V)."""
COX_F_PER_UM2 = 13e-15
"""Gate-oxide capacitance per area of the low-voltage devices, F/um^2 (about 2.6 nm oxide)."""
COV_F_PER_UM = 0.3e-15
"""Gate overlap capacitance per width, F/um."""

RPPD_END_OHM_UM = 35.0
"""rppd end resistance times width, ohm*um (the kit's rzspec of 35e-6 ohm*m)."""


def nmos_id(w_um: float, vgs: float) -> float:
    """Drain current of an sg13_lv_nmos of width ``w_um`` at ``vgs``, A (saturation)."""
    vov = max(vgs - NMOS_VT_V, 0.0)
    return w_um * NMOS_K_A_PER_UM * vov ** NMOS_ALPHA


def nmos_width_for(i_d: float, vov: float) -> float:
    """Width, um, that carries ``i_d`` A at overdrive ``vov`` V."""
    return i_d / (NMOS_K_A_PER_UM * vov ** NMOS_ALPHA)


def nmos_gm(i_d: float, vov: float) -> float:
    """Transconductance, S, at drain current ``i_d`` A and overdrive ``vov`` V."""
    return NMOS_ALPHA * i_d / vov


def nmos_cgs(w_um: float, l_um: float) -> float:
    """Gate-source capacitance in saturation, F."""
    return 2.0 / 3.0 * COX_F_PER_UM2 * w_um * l_um + COV_F_PER_UM * w_um


def nmos_cgd(w_um: float) -> float:
    """Gate-drain (overlap) capacitance in saturation, F."""
    return COV_F_PER_UM * w_um


def rppd_length(r_ohm: float, w_um: float) -> float:
    """Drawn length, um, of an rppd of width ``w_um`` giving ``r_ohm`` at res_typ."""
    body = r_ohm - 2 * RPPD_END_OHM_UM / w_um
    if body <= 0:
        raise ValueError(f"rppd of {r_ohm} ohm is below its two ends at w={w_um} um")
    return body * w_um / pdk.RPPD_SHEET_OHM


def rppd_value(w_um: float, l_um: float) -> float:
    """Resistance, ohm, of an rppd drawn ``w_um`` x ``l_um`` at res_typ."""
    return pdk.RPPD_SHEET_OHM * l_um / w_um + 2 * RPPD_END_OHM_UM / w_um


def cmim_side(c_f: float) -> float:
    """Side, um, of a square cap_cmim of capacitance ``c_f`` F."""
    return math.sqrt(c_f / pdk.CMIM_F_PER_UM2)


def rppd_model_value(w_um: float, l_um: float) -> float:
    """Resistance, ohm, of an rppd drawn ``w_um`` x ``l_um`` in the kit's model at res_typ:
    sheet resistance over the body's effective width (pdk.RPPD_DW_UM wider) plus the two ends.
    It gives the kit's DC resistance at res_typ of RL, Rf and Rb as drawn (99.80, 116.33,
    248.87 ohm, ngspice .op of each rppd with 0.1 V across)."""
    return pdk.RPPD_SHEET_OHM * l_um / (w_um + pdk.RPPD_DW_UM) + 2 * RPPD_END_OHM_UM / w_um


def cmim_model_value(w_um: float, l_um: float) -> float:
    """Capacitance, F, of a cap_cmim drawn ``w_um`` x ``l_um`` in the kit's model at cap_typ:
    area plus perimeter term."""
    return pdk.CMIM_F_PER_UM2 * w_um * l_um + pdk.CMIM_F_PER_UM_EDGE * 2 * (w_um + l_um)


FINGER_W_UM = 2.0
"""Width of the unit finger the small-signal constants below belong to, um (l = 0.13 um, ng = 1)."""
FINGER_AS_UM2 = 0.38
"""Source and drain area of an inner finger of a tiled array as kpex reports it, um^2 (shared
diffusion at the 0.38 um gap): as = ad of the .ac run below."""
FINGER_PS_UM = 2.38
"""Source and drain perimeter of that inner finger as kpex reports it, um."""


@dataclass(frozen=True)
class CommonSourceFinger:
    """Small-signal model of one unit finger with source and bulk at AC ground, from its
    Y-parameters (port 1 gate, port 2 drain) at one bias. Units: S, F, s, ohm.

    y11 = jw (c_gs + c_gd) + r_g (w (c_gs + c_gd))**2, y12 = -jw c_gd,
    y21 = gm (1 - jw tau) - jw c_gd, y22 = gds + jw (c_gd + c_db)."""

    gm: float       # transconductance, S
    gds: float      # output conductance, S
    c_gs: float     # gate-source capacitance, overlap included, F
    c_gd: float     # gate-drain capacitance, overlap included, F
    c_db: float     # drain capacitance to source and bulk, F
    tau: float      # transconductance delay (transcapacitance / gm), s
    r_g: float      # gate resistance of the kit's model, ohm


@dataclass(frozen=True)
class CommonGateFinger:
    """Small-signal model of one unit finger with gate and bulk at AC ground, from its
    Y-parameters (port 1 source, port 2 drain) at one bias. Units: S, F, s.

    y11 = g_s + jw c_s, y12 = -gds, y21 = -g_s (1 - jw tau), y22 = gds + jw c_d."""

    g_s: float      # conductance into the source, gm + gmb + gds, S
    gds: float      # output conductance, S
    c_s: float      # source capacitance to AC ground, F
    c_d: float      # drain capacitance to AC ground, F
    tau: float      # transconductance delay, s


FINGER_CS = CommonSourceFinger(gm=7.0727e-4, gds=7.9103e-5, c_gs=2.1703e-15, c_gd=1.3243e-15,
                               c_db=4.3503e-16, tau=6.381e-13, r_g=50.1)
"""Main-device finger at Vgs = 0.722 V, Vds = 0.3 V (the core's VB and its target V(X)), 27 C,
mos_tt, 4 GHz (ngspice .ac; tests/test_hand_model.py::test_finger_constants_track_the_kit_model)."""
FINGER_CG = CommonGateFinger(g_s=8.8807e-4, gds=8.8396e-5, c_s=2.1452e-15, c_d=1.7374e-15,
                             tau=5.279e-13)
"""Cascode finger at Vg = 1.067 V, Vs = 0.3 V, Vd = 0.6 V, bulk 0 V (the core's VCAS and its
target V(X) and V(OUT)), 27 C, mos_tt, 4 GHz (same run)."""
