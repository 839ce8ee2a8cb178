"""The series branch of a spiral's model at frequency: the resistance and inductance changes
from current crowding (:mod:`dalnac.inductor.crowding`) and substrate eddy loss
(:mod:`dalnac.inductor.eddy`), and the R-L ladder that carries them into SPICE.
Resistances in ohm, inductances in H, time constants in s, frequencies in Hz.

The change of the series impedance from its DC value, dZ(f) = Z(f) - R_dc - j omega L_dc, is
fitted by a Foster ladder of parallel R-L sections in series with R_dc and a series inductance
L_dc - sum L_k: a section R_k || L_k (tau_k = L_k / R_k) adds R_k omega^2 tau_k^2 (1 - j omega
tau_k) / (1 + omega^2 tau_k^2) to dZ, so R rises and L falls with frequency and the network is
passive for every R_k >= 0. The time constants are fixed (TAUS_S) and the R_k are the
non-negative least-squares fit to the real part of dZ over FIT_HZ, each row relative to the
resistance there; sections whose R_k come out below DROP_REL R_dc are dropped. The inductance then follows (in
a network of resistors and inductors the two are tied), and it is held to the same limit as
the resistance.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import nnls

FIT_HZ = tuple(float(f) for f in np.geomspace(1e8, 6e10, 28))
"""Frequencies the ladder is fitted at (0.1-60 GHz, 10 a decade)."""
HELD_HZ = 4e10
"""The fit is held to FIT_REL_TOL up to this frequency (the LNA's benches reach 20 GHz, the
two-tone's third harmonic 12 GHz; the fit's points above keep its last terms from bending at
the edge). Above it the ladder's R is an extrapolation; a spiral's self-resonance there rests
on its L and C, not on R."""
TAUS_S = tuple(float(t) for t in np.geomspace(1e-13, 1e-9, 10))
"""Time constants of the candidate sections (2.5 a decade): few terms, each a node of every
network section in the transient benches; the fit stays within FIT_REL_TOL (0.65 % at worst)
with at most eight of them on every spiral the inductor sizing tries."""
DROP_REL = 1e-6
"""A section whose R_k is below this fraction of R_dc is dropped (it moves nothing, and a
resistor of 1e-15 ohm does not help a SPICE matrix)."""
FIT_REL_TOL = 0.01
"""The fitted ladder's R(f) must lie within this fraction of the target's R(f) over FIT_HZ,
and its inductance within this fraction of the target's L(f) (else FitError)."""


class FitError(ValueError):
    """The ladder does not reproduce the series impedance within FIT_REL_TOL."""


@dataclass(frozen=True)
class Ladder:
    """R_dc, L_dc and the Foster sections (R_k, L_k) of a series branch (ohm, H)."""

    r_dc: float
    l_dc: float
    sections: tuple[tuple[float, float], ...]

    @property
    def l_series(self) -> float:
        """The series inductance beside the sections, H: L_dc - sum L_k."""
        return self.l_dc - sum(lk for _rk, lk in self.sections)

    def z(self, f_hz) -> np.ndarray:
        """Series impedance at f (ohm, complex array)."""
        f = np.atleast_1d(np.asarray(f_hz, dtype=float))
        jw = 2j * math.pi * f
        out = self.r_dc + jw * self.l_series
        for rk, lk in self.sections:
            out = out + rk * jw * lk / (rk + jw * lk)
        return out


def fit(r_dc: float, l_dc: float, dz, freqs_hz=FIT_HZ, taus_s=TAUS_S) -> Ladder:
    """The ladder whose dZ matches ``dz`` (a function f -> complex array, ohm) at ``freqs_hz``;
    FitError when the fitted R(f) or L(f) misses the target by more than FIT_REL_TOL at any of
    those frequencies up to HELD_HZ."""
    if not (r_dc > 0 and l_dc > 0):
        raise ValueError(f"R_dc {r_dc} ohm, L_dc {l_dc} H")
    f = np.asarray(freqs_hz, dtype=float)
    w = 2 * math.pi * f
    target = np.asarray(dz(f), dtype=complex)
    tau = np.asarray(taus_s, dtype=float)
    wt = w[:, None] * tau[None, :]
    base = wt ** 2 / (1 + wt ** 2)                     # dR per ohm of R_k
    r_scale = r_dc + np.abs(target.real)
    a = base / r_scale[:, None]
    b = target.real / r_scale
    rk, _res = nnls(a, b, maxiter=50 * a.shape[1])
    ladder = Ladder(r_dc, l_dc, tuple((float(r), float(r * t)) for r, t in zip(rk, tau)
                                      if r > DROP_REL * r_dc))
    got = ladder.z(f) - r_dc - 1j * w * l_dc
    held = f <= HELD_HZ * (1 + 1e-9)
    r_err = np.max((np.abs(got.real - target.real) / (r_dc + target.real))[held])
    l_err = np.max((np.abs((got.imag - target.imag) / w) / (l_dc + target.imag / w))[held])
    if r_err > FIT_REL_TOL or l_err > FIT_REL_TOL:
        raise FitError(f"ladder fit: R off by {r_err:.2%}, L off by {l_err:.2%} "
                       f"(limit {FIT_REL_TOL:.0%})")
    return ladder
