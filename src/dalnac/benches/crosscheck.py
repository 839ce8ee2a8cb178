"""Cross-checks between benches: figures measured two independent ways must agree.

- S21 from ``.sp`` against an ``.ac`` voltage gain into 50 ohm: with a 1 V EMF through 50 ohm
  and a 50 ohm load, S21 = 2 V(load) / 1 V.
- NF from ``.noise`` (source at the simulation temperature) against the NF that ``.sp``
  computes with its noise option, at the same frequencies.
- PDC against the operating-point current of named devices times 1.2 V (tests), and the
  ground current against the sum of the currents the sources deliver (every corner).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .dc import DcResult, supply_sum
from .grid import BAND_GRID, LinGrid, check_on_grid
from .noise import NoiseResult
from .runner import BenchError, RunResult, read_wrdata, render, run_deck
from .setup import Bench
from .sparams import SpResult, db20


@dataclass
class AcResult:
    """S21 (complex) from the .ac bench, per frequency (Hz)."""

    freq_hz: np.ndarray
    s21: np.ndarray
    run: RunResult


def run_ac(bench: Bench, run_dir: Path, grid: LinGrid = BAND_GRID,
           timeout_s: float | None = None) -> AcResult:
    """.ac voltage gain into 50 ohm from a 50 ohm source, as S21 = 2 V(load) / V(EMF).
    ``timeout_s``: the run's hang guard (s; None: runner.HANG_GUARD_S)."""
    deck = render("ac.j2", **bench.context(npoints=grid.npoints, fstart=grid.start_hz,
                                           fstop=grid.stop_hz))
    run = run_deck(deck, run_dir, ["ac.dat"], dut_text=bench.prepared.text,
                   timeout_s=timeout_s, name="ac")
    cols = read_wrdata(Path(run_dir) / "ac.dat", ["vo_re", "vo_im"])
    freq = check_on_grid(cols["frequency"], grid, f"{run_dir}/ac.dat")
    return AcResult(freq_hz=freq, s21=2.0 * (cols["vo_re"] + 1j * cols["vo_im"]), run=run)


def s21_mismatch_db(sp: SpResult, ac: AcResult) -> float:
    """Greatest |S21| difference (dB) between .sp and .ac over the .ac points (in the band)."""
    idx = _match(sp.band_hz, ac.freq_hz)
    return float(np.max(np.abs(db20(sp.s21[idx]) - db20(ac.s21))))


def s21_phase_mismatch_deg(sp: SpResult, ac: AcResult) -> float:
    """Greatest phase difference (degrees) between .sp and .ac S21 over the .ac points."""
    idx = _match(sp.band_hz, ac.freq_hz)
    ratio = sp.s21[idx] / ac.s21
    return float(np.max(np.abs(np.degrees(np.angle(ratio)))))


def nf_mismatch_db(noise: NoiseResult, sp: SpResult) -> float:
    """Greatest difference (dB) between .noise NF (source at sim. temp.) and .sp NF."""
    idx = _match(sp.band_hz, noise.freq_hz)
    sp_nf = sp.nf_sp_db[idx]
    if not np.all(np.isfinite(sp_nf)):
        raise BenchError("cross-check: .sp gave no noise figure")
    return float(np.max(np.abs(noise.nf_sim_temp_db - sp_nf)))


def ground_current_mismatch(dc: DcResult) -> float:
    """|I_gnd - (I_VDD + every bias source's current)| relative to I_VDD (Kirchhoff at the
    DUT)."""
    return abs(dc.i_gnd - supply_sum(dc.i_vdd, dc.i_bias)) / dc.i_vdd


def _match(have_hz: np.ndarray, want_hz: np.ndarray) -> np.ndarray:
    """Indices into ``have_hz`` of each of ``want_hz``; every one must be present."""
    idx = np.searchsorted(have_hz, want_hz * (1 - 1e-7))
    if np.any(idx >= have_hz.size) or \
            not np.allclose(have_hz[np.minimum(idx, have_hz.size - 1)], want_hz, rtol=1e-6):
        raise BenchError("cross-check: the two sweeps do not share their frequencies")
    return idx
