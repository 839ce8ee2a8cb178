"""Noise-figure bench: ngspice ``.noise`` over the band, 50 ohm source, 50 ohm load.

The bench drives IN from an ideal source through RSRC = 50 ohm and loads OUT (behind the ideal
DC-block) with RLOAD = 50 ohm; ``.noise`` gives, per frequency, the total output noise density
and each generator's share at the output (points-per-summary 1). The noise figure is the
noise the DUT adds at the output, over the output noise of the source resistor:

    N_dut = N_total - N_rsrc - N_rload          (V^2/Hz at RLOAD)
    F     = 1 + N_dut / (N_rsrc * T0 / T)

where N_rsrc is the source resistor's share at the simulation temperature T (27 C = 300.15 K)
and T0 = 290 K is the IEEE reference source temperature. The load resistor's own noise is not
the DUT's and is taken out (as the 2-port noise figure of ``.sp`` does). With T0 = T this is
F = (N_total - N_rload) / N_rsrc, the definition ngspice's ``.sp`` noise option uses (its
normalisation is 4 k T at the simulation temperature); :func:`nf_db` gives either.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .grid import BAND_GRID, check_on_grid
from .runner import BenchError, RunResult, read_wrdata, render, run_deck
from .setup import Bench

T0_K = 290.0
"""IEEE reference temperature of the source, K."""
KELVIN = 273.15


def nf_db(total: np.ndarray, source: np.ndarray, load: np.ndarray, temp_k: float,
          t0_k: float | None = T0_K) -> np.ndarray:
    """Noise figure (dB) from output noise densities (V/sqrt(Hz)) of .noise.

    ``total`` is onoise_spectrum, ``source`` and ``load`` the source and load resistors'
    shares; ``temp_k`` the simulation temperature. ``t0_k`` None: source at ``temp_k``.
    Raises where a share exceeds the total or the result is not a number.
    """
    total, source, load = (np.asarray(a, dtype=float) ** 2 for a in (total, source, load))
    added = total - source - load
    if np.any(source <= 0) or np.any(added < -1e-9 * total):
        raise BenchError("noise: source share is zero or the shares exceed the total")
    ref = source * ((t0_k / temp_k) if t0_k is not None else 1.0)
    f = 1.0 + np.maximum(added, 0.0) / ref
    out = 10.0 * np.log10(f)
    if not np.all(np.isfinite(out)):
        raise BenchError("noise: noise figure is not a number")
    return out


@dataclass
class NoiseResult:
    """Noise figure over the band (Hz, dB), IEEE T0 = 290 K and source-at-T versions."""

    freq_hz: np.ndarray
    nf_db: np.ndarray
    nf_sim_temp_db: np.ndarray
    run: RunResult


def run_noise(bench: Bench, run_dir: Path, timeout_s: float | None = None) -> NoiseResult:
    """Run the .noise bench over the band grid in ``run_dir``; NF per frequency."""
    deck = render("noise.j2", **bench.context(npoints=BAND_GRID.npoints,
                                              fstart=BAND_GRID.start_hz,
                                              fstop=BAND_GRID.stop_hz))
    run = run_deck(deck, run_dir, ["noise.dat"], dut_text=bench.prepared.text,
                   timeout_s=timeout_s, name="noise")
    cols = read_wrdata(Path(run_dir) / "noise.dat",
                       ["onoise_spectrum", "onoise_rsrc", "onoise_rload"])
    freq = check_on_grid(cols["frequency"], BAND_GRID, f"{run_dir}/noise.dat")
    temp_k = bench.temp_c + KELVIN
    args = (cols["onoise_spectrum"], cols["onoise_rsrc"], cols["onoise_rload"], temp_k)
    return NoiseResult(freq_hz=freq, nf_db=nf_db(*args), nf_sim_temp_db=nf_db(*args, t0_k=None),
                       run=run)
