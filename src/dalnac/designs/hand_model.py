"""Hand models of SG13G2 devices used for sizing. Units: A, V, um, F, ohm.

The MOS model is the alpha-power law, Id = W * K * (Vgs - Vt)**alpha, with
gm = alpha * Id / (Vgs - Vt). Its three constants were fitted to the kit's mos_tt model
of sg13_lv_nmos at L = 0.13 um, Vds = 0.4 V, Vgs = 0.6-0.8 V, 27 C (an ngspice DC sweep);
tests/test_hand_model.py reruns that sweep and compares. Capacitances are textbook
estimates: Cgs = 2/3 Cox W L + Cov W.
"""
from __future__ import annotations

import math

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
