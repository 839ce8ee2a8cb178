"""IIP3 bench: two-tone transient, DFT at exact bins, lines of slope 1 and 3, convergence.

Two equal tones f1 and f2 = f1 + spacing (4.0 and 4.01 GHz) from a 50 ohm source; Pin is the
available power per tone, Pin = A^2 / (8 x 50 ohm) for an EMF amplitude A. The output is the
voltage across the 50 ohm load (behind the ideal DC-block); P = |V|^2 / (2 x 50 ohm) per bin.

Time grid: the transient runs with the maximum step equal to the print step (1 ps to start
with) and keeps data from the settling time on; ngspice's ``linearize`` resamples v(load) onto
that uniform grid. A window is a whole number of common periods of f1 and f2 (1/gcd = 100 ns),
so f1, f2, 2f1-f2 and 2f2-f1 fall on exact bins of a rectangular window. Powers come from the
window right after the settling time (A). The runs at the base settings go on for a second
window (B); IIP3 from B must match IIP3 from A within ``settle_db`` or the settling time is
doubled (a counted number of times).

Counts, not time: a run may take at most runner.tran_point_limit time points (2 per print step);
ngspice stops it at that many kept points and the run's own count of points from time 0 on
(its log) is checked against the same limit. The waveform file is read by :func:`read_tran`,
which refuses (BenchError, never a figure) a missing column, a row cut off or ragged, a
non-number, nan or inf, a time off the uniform grid, or fewer samples than the windows need.

Fit: Pfund = Pin + G (slope exactly 1, G the mean of Pfund - Pin) and Pim3 = 3 Pin + C (slope
exactly 3); IIP3 = (G - C) / 2, per IM3 side; the figure is the lower of the two sides. The
free least-squares slopes must lie within 1 +- fund_slope_tol and 3 +- im3_slope_tol, else the
result is undecided and raises.

Convergence: the measurement is repeated with reltol / 10 and with the step / 2 (window A
only). If either moves IIP3 by convergence_db or more, that setting is tightened and the check
repeats, at most ``max_tighten`` times; past that the bench raises. The settings used and
every run's wall time (s) are reported.
"""
from __future__ import annotations

import concurrent.futures as cf
import json
import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from .runner import (TRAN_POINTS_PER_STEP, Z0_OHM, BenchError, read_wrdata, render,
                     run_deck, tran_point_limit, transient_points)
from .setup import Bench


PRINT_REL = 5e-9
"""Rounding of a time in the transient's wrdata file (9 significant digits), relative."""


class UndecidedError(BenchError):
    """The two-tone data do not show slopes near 1 and 3, or do not converge or settle."""


@dataclass(frozen=True)
class TwoToneSpec:
    """The specification's [two_tone] table (Hz, dBm, dB)."""

    f1_hz: float = 4.0e9
    spacing_hz: float = 10e6
    max_level_dbm: float = -25.0
    min_points: int = 3
    convergence_db: float = 0.1

    @property
    def f2_hz(self) -> float:
        return self.f1_hz + self.spacing_hz

    @classmethod
    def from_limits(cls, two_tone) -> "TwoToneSpec":
        """From the project's limits copy (dalnac.spec.TwoTone: GHz, MHz, dBm, dB)."""
        return cls(f1_hz=round(two_tone.f1_ghz * 1e9),
                   spacing_hz=round(two_tone.spacing_mhz * 1e6),
                   max_level_dbm=two_tone.max_level_dbm, min_points=two_tone.min_points,
                   convergence_db=two_tone.convergence_db)


@dataclass(frozen=True)
class TranSettings:
    """Transient settings of one two-tone run: reltol, step and settling time (s), vntol (V),
    abstol (A)."""

    reltol: float = 1e-5
    tstep_s: float = 1e-12
    # 20 ns of settling to start with: the window A/B check below doubles it where the output
    # has not settled (reports/shortcuts.md compares it with 80 ns at the typical corner)
    settle_s: float = 20e-9
    vntol: float = 1e-9
    abstol: float = 1e-12


@dataclass(frozen=True)
class TwoToneConfig:
    """How the bench measures: levels (dBm per tone), slope tolerances, loop counts, the
    hang guard (s)."""

    # 3 dB apart, the top one at the ceiling: on the LNA core the IM3 of a -35 dBm level sat
    # near the transient's numerical floor (it moved 0.4-0.8 dB between reltol 1e-5, 1e-6
    # and 1e-7) while -30 and -25 dBm moved under 0.1 dB.
    levels_dbm: tuple[float, ...] = (-31.0, -28.0, -25.0)
    fund_slope_tol: float = 0.1
    im3_slope_tol: float = 0.3
    settle_db: float = 0.05
    max_tighten: int = 2
    max_settle_doublings: int = 2
    # hang guard of each ngspice run, s (None: runner.HANG_GUARD_S); the deck bounds the run
    # by its time-point and iteration counts
    timeout_s: float | None = None
    keep_waveforms: bool = False


def tone_amplitude(pin_dbm: float, z0: float = Z0_OHM) -> float:
    """EMF amplitude (V) of a source of impedance z0 whose available power is pin_dbm."""
    return math.sqrt(8.0 * z0 * 1e-3 * 10.0 ** (pin_dbm / 10.0))


def window_s(spec: TwoToneSpec) -> float:
    """Shortest window holding whole periods of f1 and f2: 1/gcd(f1, f2), s."""
    f1, f2 = spec.f1_hz, spec.f2_hz
    if f1 != round(f1) or f2 != round(f2) or spec.spacing_hz <= 0:
        raise BenchError(f"two-tone: tones {f1}, {f2} Hz must be whole, distinct Hz")
    return 1.0 / math.gcd(int(round(f1)), int(round(f2)))


def tone_bins(spec: TwoToneSpec, window: float) -> dict[str, int]:
    """DFT bin of f1, f2, 2f1-f2, 2f2-f1 in a rectangular window of ``window`` s."""
    freqs = {"f1": spec.f1_hz, "f2": spec.f2_hz, "im3_low": 2 * spec.f1_hz - spec.f2_hz,
             "im3_high": 2 * spec.f2_hz - spec.f1_hz}
    bins = {}
    for name, f in freqs.items():
        k = f * window
        if abs(k - round(k)) > 1e-6:
            raise BenchError(f"two-tone: {name} = {f} Hz is not on a bin of a {window} s window")
        bins[name] = int(round(k))
    return bins


def samples_per_window(window: float, tstep: float) -> int:
    """Whole number of steps in a window; raises if the step does not divide it."""
    n = window / tstep
    if abs(n - round(n)) > 1e-6:
        raise BenchError(f"two-tone: step {tstep} s does not divide the window {window} s")
    return int(round(n))


def bin_powers_dbm(v: np.ndarray, bins: dict[str, int], z0: float = Z0_OHM) -> dict[str, float]:
    """Power (dBm into z0) of each bin of a real waveform over a rectangular window."""
    n = v.size
    spec = np.fft.rfft(v) / n
    out = {}
    for name, k in bins.items():
        if not 0 < k < n // 2:
            raise BenchError(f"two-tone: bin {k} outside the spectrum of {n} samples")
        amp = 2.0 * abs(spec[k])
        p_w = amp * amp / (2.0 * z0)
        if p_w <= 0:
            raise BenchError(f"two-tone: no power at bin {name}")
        out[name] = 10.0 * math.log10(p_w / 1e-3)
    return out


@dataclass
class SideFit:
    """Lines of slope 1 and 3 through one IM3 side; slopes of the free fits (dB/dB)."""

    iip3_dbm: float
    oip3_dbm: float
    gain_db: float
    im3_offset_db: float
    slope_fund: float
    slope_im3: float


@dataclass
class Iip3Fit:
    """IIP3 from both IM3 sides; the figure is the lower side."""

    iip3_dbm: float
    low: SideFit
    high: SideFit
    pin_dbm: list[float]
    pfund_dbm: list[float]
    pim3_low_dbm: list[float]
    pim3_high_dbm: list[float]


def fit_side(pin: np.ndarray, pfund: np.ndarray, pim3: np.ndarray) -> SideFit:
    """Intercept of Pfund = Pin + G and Pim3 = 3 Pin + C (dBm); free slopes alongside."""
    gain = float(np.mean(pfund - pin))
    offset = float(np.mean(pim3 - 3.0 * pin))
    iip3 = (gain - offset) / 2.0
    slope_f = float(np.polyfit(pin, pfund, 1)[0])
    slope_3 = float(np.polyfit(pin, pim3, 1)[0])
    return SideFit(iip3_dbm=iip3, oip3_dbm=iip3 + gain, gain_db=gain, im3_offset_db=offset,
                   slope_fund=slope_f, slope_im3=slope_3)


def fit_iip3(pin_dbm, pfund_dbm, pim3_low_dbm, pim3_high_dbm, spec: TwoToneSpec = TwoToneSpec(),
             config: TwoToneConfig = TwoToneConfig()) -> Iip3Fit:
    """IIP3 (dBm) from per-level powers; raises UndecidedError unless the data are fit to judge.

    Every level must be at or below spec.max_level_dbm, at least spec.min_points distinct
    levels, and the free slopes within the tolerances of ``config``.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    arrays = [np.asarray(a, dtype=float) for a in (pfund_dbm, pim3_low_dbm, pim3_high_dbm)]
    if any(a.shape != pin.shape for a in arrays) or pin.ndim != 1:
        raise UndecidedError("two-tone fit: level and power lists differ in length")
    if not all(np.all(np.isfinite(a)) for a in (pin, *arrays)):
        raise UndecidedError("two-tone fit: non-finite power")
    if np.unique(pin).size < spec.min_points:
        raise UndecidedError(f"two-tone fit: {np.unique(pin).size} distinct levels, "
                             f"at least {spec.min_points} needed")
    if np.any(pin > spec.max_level_dbm + 1e-9):
        raise UndecidedError(f"two-tone fit: a level above {spec.max_level_dbm} dBm per tone")
    pfund, plow, phigh = arrays
    low, high = fit_side(pin, pfund, plow), fit_side(pin, pfund, phigh)
    for name, side in (("2f1-f2", low), ("2f2-f1", high)):
        if abs(side.slope_fund - 1.0) > config.fund_slope_tol:
            raise UndecidedError(f"two-tone fit: fundamental slope {side.slope_fund:.3f} is not "
                                 f"within 1 +- {config.fund_slope_tol}")
        if abs(side.slope_im3 - 3.0) > config.im3_slope_tol:
            raise UndecidedError(f"two-tone fit: IM3 ({name}) slope {side.slope_im3:.3f} is not "
                                 f"within 3 +- {config.im3_slope_tol}")
    return Iip3Fit(iip3_dbm=min(low.iip3_dbm, high.iip3_dbm), low=low, high=high,
                   pin_dbm=pin.tolist(), pfund_dbm=pfund.tolist(), pim3_low_dbm=plow.tolist(),
                   pim3_high_dbm=phigh.tolist())


@dataclass
class LevelResult:
    """Powers (dBm) of one two-tone run in window A (and B, where run); its wall time (s)."""

    pin_dbm: float
    settings: TranSettings
    window_a: dict[str, float]
    window_b: dict[str, float] | None
    seconds: float
    run_dir: str


def _settings_tag(s: TranSettings, pin_dbm: float) -> str:
    return f"rt{s.reltol:.0e}_dt{s.tstep_s * 1e15:.0f}fs_st{s.settle_s * 1e9:.0f}ns_p{pin_dbm:+.1f}"


def read_tran(path: Path, tstart_s: float, tstep_s: float, samples: int) -> np.ndarray:
    """The first ``samples`` values of v(outl) (V) in a transient's ``wrdata`` file: time and
    v(outl) on the uniform grid of ``tstep_s`` from ``tstart_s`` on (ngspice's linearize).

    BenchError (never a figure) for a file runner.read_wrdata refuses (missing column, ragged or
    cut-off row, non-number, nan or inf), times off that grid (by more than 1e-6 of a step plus
    the print's rounding, PRINT_REL of the time), or fewer than ``samples`` + 1 points.
    """
    cols = read_wrdata(path, ["v(outl)"])
    if "time" not in cols:
        raise BenchError(f"{path}: the scale column is not time")
    t, v = cols["time"], cols["v(outl)"]
    if t.size < samples + 1:
        raise BenchError(f"{path}: {t.size} samples, expected {samples + 1} (run ended early?)")
    grid = tstart_s + np.arange(t.size) * tstep_s
    # wrdata prints 9 significant digits: a time is good to PRINT_REL of itself
    off = np.abs(t - grid) > 1e-6 * tstep_s + PRINT_REL * np.abs(grid)
    if np.any(off):
        k = int(np.argmax(off))
        raise BenchError(f"{path}: time grid is not uniform from the settling time on: sample "
                         f"{k} at {t[k]!r} s, expected {grid[k]!r} s")
    return v[:samples]


def run_level(bench: Bench, run_dir: Path, pin_dbm: float, settings: TranSettings,
              spec: TwoToneSpec = TwoToneSpec(), config: TwoToneConfig = TwoToneConfig(),
              windows: int = 1) -> LevelResult:
    """One two-tone transient at ``pin_dbm`` per tone in ``run_dir``: bin powers per window.

    ``windows`` 1 or 2: window A starts at the settling time, B right after it.
    """
    if windows not in (1, 2):
        raise BenchError("two-tone: one or two windows")
    run_dir = Path(run_dir)
    window = window_s(spec)
    bins = tone_bins(spec, window)
    n = samples_per_window(window, settings.tstep_s)
    tstop = settings.settle_s + windows * window
    deck = render("tran.j2", **bench.context(
        norton=True, f1=spec.f1_hz, f2=spec.f2_hz, pin_dbm=pin_dbm, amp=tone_amplitude(pin_dbm),
        reltol=settings.reltol, vntol=settings.vntol, abstol=settings.abstol,
        tstep=settings.tstep_s, tstart=settings.settle_s, tstop=tstop))
    run = run_deck(deck, run_dir, ["tran.dat"], dut_text=bench.prepared.text,
                   timeout_s=config.timeout_s, name="tran")
    points = transient_points(run.log, f"{run_dir}/tran.log")
    limit = tran_point_limit(tstop, settings.tstep_s)
    if points > limit:
        raise BenchError(f"{run_dir}: the transient took {points} time points, more than its "
                         f"limit of {limit} ({TRAN_POINTS_PER_STEP:g} per {settings.tstep_s:g} s "
                         f"step over {tstop:g} s)")
    path = run_dir / "tran.dat"
    v = read_tran(path, settings.settle_s, settings.tstep_s, windows * n)
    result = LevelResult(pin_dbm=pin_dbm, settings=settings,
                         window_a=bin_powers_dbm(v[:n], bins),
                         window_b=bin_powers_dbm(v[n:2 * n], bins) if windows == 2 else None,
                         seconds=run.seconds, run_dir=str(run_dir))
    (run_dir / "powers.json").write_text(json.dumps(asdict(result), indent=1))
    if not config.keep_waveforms:
        path.unlink()
    return result


def _fit_window(levels: list[LevelResult], window: str, spec: TwoToneSpec,
                config: TwoToneConfig) -> Iip3Fit:
    rows = sorted(levels, key=lambda r: r.pin_dbm)
    pw = [getattr(r, window) for r in rows]
    if any(p is None for p in pw):
        raise BenchError(f"two-tone: {window} was not simulated")
    pfund = [(p["f1"] + p["f2"]) / 2.0 for p in pw]
    return fit_iip3([r.pin_dbm for r in rows], pfund, [p["im3_low"] for p in pw],
                    [p["im3_high"] for p in pw], spec, config)


@dataclass
class Iip3Result:
    """The judged IIP3 (dBm), its fit, the settings used and the convergence evidence."""

    iip3_dbm: float
    fit: Iip3Fit
    settings: TranSettings
    settle_delta_db: float
    reltol_delta_db: float
    step_delta_db: float
    attempts: int
    runs: list[LevelResult] = field(default_factory=list)
    seconds_total: float = 0.0

    def to_json(self) -> dict:
        return asdict(self)


def measure_iip3(bench: Bench, run_dir: Path, spec: TwoToneSpec = TwoToneSpec(),
                 config: TwoToneConfig = TwoToneConfig(),
                 settings: TranSettings = TranSettings(), jobs: int = 1) -> Iip3Result:
    """Converged IIP3 (dBm) of the DUT at ``bench``'s corner; runs in ``run_dir/<tag>``.

    1. Settling: the base settings run two windows; IIP3 from window A and from window B must
       agree within ``config.settle_db``, else the settling time doubles (counted).
    2. Convergence: reltol / 10 and step / 2 (one window each) must move IIP3 (window A) by
       less than ``spec.convergence_db``, else the offending setting is tightened (counted).
    ``jobs`` ngspice runs go at once (each single-threaded). Raises UndecidedError when the
    fit is undecided or the counts run out.
    """
    run_dir = Path(run_dir)
    if any(lv > spec.max_level_dbm for lv in config.levels_dbm):
        raise UndecidedError(f"two-tone: levels {config.levels_dbm} exceed "
                             f"{spec.max_level_dbm} dBm")
    done: dict[tuple[TranSettings, float], LevelResult] = {}

    def runs_for(wanted: list[TranSettings], windows: int) -> None:
        todo = [(s, p) for s in wanted for p in config.levels_dbm if (s, p) not in done]
        with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            futs = {pool.submit(run_level, bench, run_dir / _settings_tag(s, p), p, s, spec,
                                config, windows): (s, p) for s, p in todo}
            try:
                for fut in cf.as_completed(futs):
                    done[futs[fut]] = fut.result()
            except BaseException:
                for fut in futs:      # runs not started yet are dropped, the rest finish
                    fut.cancel()
                raise

    def fit(s: TranSettings, window: str = "window_a") -> Iip3Fit:
        return _fit_window([done[(s, p)] for p in config.levels_dbm], window, spec, config)

    current = settings
    for doubling in range(config.max_settle_doublings + 1):
        runs_for([current], windows=2)
        d_settle = abs(fit(current, "window_b").iip3_dbm - fit(current).iip3_dbm)
        if d_settle < config.settle_db:
            break
        if doubling == config.max_settle_doublings:
            raise UndecidedError(f"two-tone: not settled after {current.settle_s:g} s "
                                 f"(windows A and B differ by {d_settle:.3f} dB)")
        current = replace(current, settle_s=current.settle_s * 2)

    for attempt in range(1, config.max_tighten + 2):
        tighter = replace(current, reltol=current.reltol / 10)
        finer = replace(current, tstep_s=current.tstep_s / 2)
        runs_for([tighter, finer], windows=1)
        base = fit(current)
        d_rel = abs(fit(tighter).iip3_dbm - base.iip3_dbm)
        d_step = abs(fit(finer).iip3_dbm - base.iip3_dbm)
        if d_rel < spec.convergence_db and d_step < spec.convergence_db:
            break
        if attempt == config.max_tighten + 1:
            raise UndecidedError(
                f"two-tone: IIP3 not converged at reltol {current.reltol:g}, step "
                f"{current.tstep_s:g} s (reltol/10 moves it {d_rel:.3f} dB, step/2 "
                f"{d_step:.3f} dB; limit {spec.convergence_db} dB)")
        current = replace(current,
                          reltol=tighter.reltol if d_rel >= spec.convergence_db else current.reltol,
                          tstep_s=finer.tstep_s if d_step >= spec.convergence_db
                          else current.tstep_s)
    runs = sorted(done.values(), key=lambda r: r.run_dir)
    result = Iip3Result(iip3_dbm=base.iip3_dbm, fit=base, settings=current,
                        settle_delta_db=d_settle, reltol_delta_db=d_rel, step_delta_db=d_step,
                        attempts=attempt, runs=runs,
                        seconds_total=sum(r.seconds for r in runs))
    (run_dir / "iip3.json").write_text(json.dumps(result.to_json(), indent=1))
    return result
