"""The inductor model's two-port in ngspice (.sp), read back with scikit-rf. f in Hz.

The subcircuit text (:meth:`dalnac.inductor.model.Model.subckt`) is simulated up to 1 THz,
40 points a decade, from 0.1 GHz or, for a check frequency that is not on that grid, from the
largest f / 10^k at or below 0.1 GHz (so the check frequency is a point of the sweep), with 50 ohm ports at LA and LB and the substrate port grounded
(bench template inductor_sp.j2, one ngspice thread, run folder of the caller's). From the
Touchstone file: Z11 with LB grounded is 1 / Y11; Q = Im Z11 / Re Z11, L = Im Z11 / omega,
and the self-resonance is the lowest frequency where Im Z11 falls through zero, found where
Im Y11 rises through zero (smooth there; linear between the two points around it, in log f).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dalnac.benches.runner import BenchError, render, run_deck
from dalnac.benches.sparams import read_touchstone

CELL = "dalnac_inductor"
TOUCHSTONE = "ind.s2p"
F_START_HZ = 1e8
F_STOP_HZ = 1e12
POINTS_PER_DECADE = 40
F_CHECK_HZ = 1e9
"""Frequency the checks read Q and L at, Hz (on the sweep's grid)."""


@dataclass(frozen=True)
class TwoPort:
    """Figures read from one simulation: Q and L (H) at f_hz, self-resonance (Hz)."""

    f_hz: float
    q: float
    l_h: float
    f_sr_hz: float


def sweep_start(f_hz: float) -> float:
    """Start of the sweep, Hz: F_START_HZ when ``f_hz`` is on its grid, else f_hz / 10^k for
    the least k that puts it at or below F_START_HZ."""
    steps = math.log10(f_hz / F_START_HZ) * POINTS_PER_DECADE
    if abs(steps - round(steps)) < 1e-6:
        return F_START_HZ
    return f_hz / 10 ** math.ceil(math.log10(f_hz / F_START_HZ))


def deck(f_start_hz: float = F_START_HZ) -> str:
    """The bench deck (the DUT subcircuit goes to dut.spice)."""
    return render("inductor_sp.j2", cell=CELL, z0=50.0, points_per_decade=POINTS_PER_DECADE,
                  fstart=f_start_hz, fstop=F_STOP_HZ, touchstone=TOUCHSTONE)


def figures(path: Path, f_hz: float = F_CHECK_HZ) -> TwoPort:
    """Q and L at ``f_hz`` and the self-resonance from a Touchstone file; BenchError when
    ``f_hz`` is not a point of the sweep or Im Z11 never falls through zero."""
    net = read_touchstone(Path(path))
    f = net.f
    z11 = 1 / net.y[:, 0, 0]
    k = int(np.argmin(np.abs(f - f_hz)))
    if abs(f[k] / f_hz - 1) > 1e-6:
        raise BenchError(f"{path}: {f_hz:g} Hz is not a point of the sweep (nearest {f[k]:g})")
    im = z11.imag
    b11 = net.y[:, 0, 0].imag                        # smooth where Im Z11 jumps: find its zero
    cross = np.nonzero((b11[:-1] < 0) & (b11[1:] >= 0))[0]
    if not cross.size:
        raise BenchError(f"{path}: Im Z11 does not fall through zero up to {f[-1]:g} Hz")
    j = cross[0]
    lf = np.log(f[j:j + 2])
    f_sr = math.exp(lf[0] + (lf[1] - lf[0]) * b11[j] / (b11[j] - b11[j + 1]))
    return TwoPort(f_hz=float(f[k]), q=float(im[k] / z11[k].real),
                   l_h=float(im[k] / (2 * math.pi * f[k])), f_sr_hz=f_sr)


def simulate(subckt_text: str, run_dir: Path, f_hz: float = F_CHECK_HZ) -> TwoPort:
    """Simulate the subcircuit text (named CELL, ports LA LB SUB) in ``run_dir``; Q and L at
    ``f_hz``."""
    run_deck(deck(sweep_start(f_hz)), Path(run_dir), [TOUCHSTONE], dut_text=subckt_text,
             name="inductor_sp")
    return figures(Path(run_dir) / TOUCHSTONE, f_hz)
