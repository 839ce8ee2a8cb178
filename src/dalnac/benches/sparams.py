"""S-parameter bench: ngspice ``.sp`` 0.1-20 GHz, Touchstone out, read with scikit-rf.

Port 1 (z0 = 50 ohm) drives IN directly (the DUT blocks DC itself); port 2 (50 ohm) sits behind
the bench's ideal DC-block at OUT. ngspice writes the 2-port with ``wrs2p``; scikit-rf reads it.
S21 and S11 (dB) are taken over the band, Rollett's K and |Delta| over 0.1-20 GHz. The same run
asks ``.sp`` for its noise figure (donoise = 1), kept for the cross-check against ``.noise``.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from .grid import BAND_HZ, SP_GRID, STABILITY_HZ, band_mask, check_on_grid
from .runner import BenchError, RunResult, read_wrdata, render, run_deck
from .setup import Bench


def read_touchstone(path: Path) -> skrf.Network:
    """A 2-port Touchstone file as a scikit-rf Network; anything else raises BenchError."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no Touchstone file {path}")
    try:
        net = skrf.Network(str(path))
    except Exception as exc:  # scikit-rf raises several types on a garbled file
        raise BenchError(f"{path}: unreadable Touchstone file: {exc}") from exc
    if net.nports != 2:
        raise BenchError(f"{path}: {net.nports}-port, expected a 2-port")
    if net.f.size == 0 or not np.all(np.isfinite(net.s)):
        raise BenchError(f"{path}: no points or non-finite S-parameters")
    if not np.allclose(net.z0, 50.0):
        raise BenchError(f"{path}: reference impedance is not 50 ohm")
    return net


def rollett(net: skrf.Network) -> tuple[np.ndarray, np.ndarray]:
    """Rollett's K and |Delta| per frequency of a 2-port.

    K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|), Delta = S11 S22 - S12 S21;
    scikit-rf's ``Network.stability`` is this K. A non-finite K (S12 S21 = 0) raises.
    """
    s = net.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    k = np.asarray(net.stability, dtype=float)
    if not np.all(np.isfinite(k)):
        raise BenchError("Rollett K is not finite (S12*S21 = 0 at some frequency)")
    return k, delta


def db20(x: np.ndarray) -> np.ndarray:
    """20 log10 |x|, dB."""
    return 20.0 * np.log10(np.abs(x))


@dataclass
class SpResult:
    """S-parameter figures of one corner. Frequencies in Hz, S in dB."""

    network: skrf.Network
    band_hz: np.ndarray
    s21_db: np.ndarray
    s11_db: np.ndarray
    s21: np.ndarray         # complex S21 over the band
    nf_sp_db: np.ndarray    # .sp's noise figure over the band, source at the simulation temp.
    stab_hz: np.ndarray
    k: np.ndarray
    delta: np.ndarray
    run: RunResult


def analyse(net: skrf.Network, nf_sp: dict[str, np.ndarray] | None, run: RunResult) -> SpResult:
    """Figures from a read-back network (and the .sp noise figure columns)."""
    freq = check_on_grid(net.f, SP_GRID, f"{run.run_dir}/sp.s2p")
    band = band_mask(freq, *BAND_HZ, "S-parameter band")
    stab = band_mask(freq, *STABILITY_HZ, "stability range")
    k, delta = rollett(net)
    nf_band = np.full(int(band.sum()), np.nan)
    if nf_sp is not None:
        nf_freq = check_on_grid(nf_sp["frequency"], SP_GRID, f"{run.run_dir}/sp_nf.dat")
        nf_band = nf_sp["nf_sp"][band_mask(nf_freq, *BAND_HZ, ".sp noise figure")]
    return SpResult(network=net, band_hz=freq[band], s21_db=db20(net.s[band, 1, 0]),
                    s11_db=db20(net.s[band, 0, 0]), s21=net.s[band, 1, 0], nf_sp_db=nf_band,
                    stab_hz=freq[stab],
                    k=k[stab], delta=delta[stab], run=run)


def run_sp(bench: Bench, run_dir: Path, timeout_s: float | None = None) -> SpResult:
    """Run the S-parameter bench in ``run_dir`` and return its figures."""
    deck = render("sp.j2", **bench.context(npoints=SP_GRID.npoints, fstart=SP_GRID.start_hz,
                                           fstop=SP_GRID.stop_hz))
    run = run_deck(deck, run_dir, ["sp.s2p", "sp_nf.dat"], dut_text=bench.prepared.text,
                   timeout_s=timeout_s, name="sp")
    net = read_touchstone(Path(run_dir) / "sp.s2p")
    nf_sp = read_wrdata(Path(run_dir) / "sp_nf.dat", ["nf_sp"])
    return analyse(net, nf_sp, run)
