"""Frequency grids of the judged sweeps (Hz), and the check that a sweep came back on them.

The S-parameter sweep is linear from 0.1 to 20 GHz in 10 MHz steps (1991 points), so both
band edges (3.1 and 4.8 GHz) and both stability limits (0.1 and 20 GHz) are grid points and
the band step (10 MHz) is finer than the specification's 50 MHz. The noise sweep uses the
same points inside the band (171 points).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .runner import BenchError

BAND_HZ = (3.1e9, 4.8e9)
"""The specification's band, Hz."""
STABILITY_HZ = (0.1e9, 20e9)
"""Range over which K and |Delta| are judged, Hz."""
MAX_BAND_STEP_HZ = 50e6
"""Coarsest step the specification allows inside the band, Hz."""
REL_TOL = 1e-6
"""Relative tolerance of a read-back frequency (ngspice prints 7 significant digits)."""


@dataclass(frozen=True)
class LinGrid:
    """A linear grid: ``npoints`` points from ``start_hz`` in steps of ``step_hz``."""

    start_hz: float
    step_hz: float
    npoints: int

    @property
    def stop_hz(self) -> float:
        return self.start_hz + (self.npoints - 1) * self.step_hz

    def points(self) -> np.ndarray:
        """The exact grid frequencies, Hz."""
        return self.start_hz + self.step_hz * np.arange(self.npoints)

    @classmethod
    def spanning(cls, start_hz: float, stop_hz: float, step_hz: float) -> "LinGrid":
        """Grid from start to stop; raises unless stop-start is a whole number of steps."""
        n = (stop_hz - start_hz) / step_hz
        if abs(n - round(n)) > 1e-9 * max(1.0, n):
            raise BenchError(f"grid: {start_hz}..{stop_hz} Hz is not a whole number of "
                             f"{step_hz} Hz steps")
        return cls(start_hz, step_hz, int(round(n)) + 1)


SP_GRID = LinGrid.spanning(STABILITY_HZ[0], STABILITY_HZ[1], 10e6)
BAND_GRID = LinGrid.spanning(BAND_HZ[0], BAND_HZ[1], 10e6)


def check_on_grid(freq_hz: np.ndarray, grid: LinGrid, what: str) -> np.ndarray:
    """Check a read-back sweep is ``grid`` point by point; return the exact grid values (Hz)."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    want = grid.points()
    if freq_hz.shape != want.shape:
        raise BenchError(f"{what}: {freq_hz.size} frequencies, expected {want.size}")
    if not np.allclose(freq_hz, want, rtol=REL_TOL, atol=0.0):
        bad = int(np.argmax(np.abs(freq_hz - want) / want))
        raise BenchError(f"{what}: point {bad} is {freq_hz[bad]} Hz, expected {want[bad]} Hz")
    return want


def band_mask(freq_hz: np.ndarray, low_hz: float, high_hz: float, what: str) -> np.ndarray:
    """Points of ``freq_hz`` inside [low, high]; both edges must be points, step <= 50 MHz."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    for edge in (low_hz, high_hz):
        if not np.any(np.isclose(freq_hz, edge, rtol=REL_TOL, atol=0.0)):
            raise BenchError(f"{what}: edge {edge / 1e9:g} GHz is not a point of the sweep")
    mask = (freq_hz >= low_hz * (1 - REL_TOL)) & (freq_hz <= high_hz * (1 + REL_TOL))
    inside = freq_hz[mask]
    if inside.size < 2:
        raise BenchError(f"{what}: fewer than two points in {low_hz}..{high_hz} Hz")
    step = float(np.max(np.diff(inside)))
    if step > MAX_BAND_STEP_HZ * (1 + REL_TOL):
        raise BenchError(f"{what}: band step {step / 1e6:g} MHz is coarser than "
                         f"{MAX_BAND_STEP_HZ / 1e6:g} MHz")
    return mask
