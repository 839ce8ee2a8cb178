"""Device physics of one sg13_lv_nmos instance from ngspice runs: the inputs of the LNA's hand
models.

Three benches, each an ngspice control script (templates device_dc.j2, device_ac.j2,
device_two_tone.j2) run by runner.run_deck in a folder of its own, on the kit's model
(``.lib cornerMOSlv.lib <mos corner>``) at setup.TEMP_C, source and bulk at 0, ideal bench
sources:

- :func:`run_dc_sweep`: drain current over VGS 0..pdk.VDD_V at a fixed VDS; the power-series
  coefficients g1, g2, g3 per um of width from scipy's Savitzky-Golay filter.
- :func:`run_small_signal`: the 2x2 Y matrix at one frequency (.ac) and the values derived
  from it (gm, gds, cgg, cgd, cgs, a rough series gate resistance).
- :func:`run_two_tone`: a quasi-static two-tone transient on the gate; g1 and g3 from the drain
  current's complex amplitudes at f1 and 2f1-f2, and the input intercept amplitude.

:func:`check_device_iip3` compares the DC sweep's A_IIP3 = sqrt(4/3 |g1/g3|) and sign of g3
with the two-tone run's. Convention everywhere: i_d = I_D + g1 v + g2 v^2 + g3 v^3 for a gate
voltage step v, so g2 = (1/2) d2I/dV2 and g3 = (1/6) d3I/dV3 (not the plain derivatives, which
are 2x and 6x these). Units SI (A, V, S, F, ohm, Hz) unless a name says "per um" (divided by
the total gate width w_um x m).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.signal import savgol_filter

from .. import pdk
from .runner import (TRAN_POINTS_PER_STEP, BenchError, read_print, read_print_all,
                     read_wrdata, render, run_deck, tran_point_limit, transient_points)
from .setup import TEMP_C

SAVGOL_WINDOW_V = 0.040
"""Width of the Savitzky-Golay window, V (21 points at the 2 mV default step). Long enough
that the 15-digit print rounding of the current, amplified by 1/step^3 in g3, averages out;
short enough that the smoothing's bias on g3 stays small: on w=30u ng=15 rfmode=1 at VDS
0.5 V (mos_tt) this window with SAVGOL_POLYORDER at 2 mV steps gave g1 within 3.4e-7 of the
model's own gm and d3I/dV3 within 1e-3 of its peak of the second derivative of the model's gm
(swept at 0.5 mV) at 0.4-1.0 V; an 80 mV window of order 6 within 2e-3."""
SAVGOL_POLYORDER = 5
"""Order of the local polynomial: two orders above the third derivative taken, so that the
curvature of g3 over the window does not bias it."""
DC_DIGITS = 15
"""Significant digits ngspice writes (``set numdgt``) instead of its 9. With 9, g3 of the main
device (w=30u ng=15 m=8 rfmode=1, VDS 0.34 V, mos_tt) moved by up to 3e-5 (relative) at
0.4-0.9 V: small, but the rounding is the noise g3's 1/step^3 amplifies."""
DC_RELTOL = 1e-8
DC_ABSTOL = 1e-16
"""Newton tolerances of the DC and AC benches (relative; A). With ngspice's default reltol
1e-3 (abstol 1e-12), g3 of the same device was 32 % off at VGS 0.4 V and 2.5e-4 at 0.5 V."""
VNTOL = 1e-12
"""Newton voltage tolerance of all three benches, V."""
VGS_MAX_V = pdk.VDD_V
"""Top of the VGS sweep, V (the supply)."""
GRID_TOL_V = 1e-9
"""Largest distance of a swept VGS from its grid point and of v(d) from VDS, V."""

TT_RELTOL = 1e-7
TT_ABSTOL = 1e-15
"""Newton tolerances of the two-tone transient (relative; A)."""
TT_STEP_S = 0.1e-9
"""Largest step of the two-tone transient and step of the grid its window is read on, s (100
points a period at 100 MHz). ngspice's own step control may take shorter steps (it did on the
auxiliary device at 10 mV per tone); the computed points are resampled onto the uniform grid
by a cubic spline. On both test devices at 5 mV per tone, half this step moved g3_tt by under
1e-5 and reltol 1e-8 instead of TT_RELTOL by under 4e-4 (relative)."""
TT_SETTLE_WINDOWS = 1
"""Windows (1/gcd(f1, f2)) of settling before the first measured window."""
TT_SETTLE_REL = 1e-3
"""Largest relative change of g3 between the first and the second measured window; more means
the run has not settled and raises."""

TOL_DB = 0.25
"""Largest |hand - two-tone| of 20 log10(A_IIP3 / 1 V), dB; a factor 2 in g1 or g3 moves it
3.01 dB. Measured at mos_tt, VDS 0.34 V, DC sweep at 2 mV steps, two-tone at 100/110 MHz:
main device (w=30u l=0.13u ng=15 m=8 rfmode=1, VGS 0.75 V, 62.3 uA/um): -0.002 dB at 5 mV
per tone, -0.008 dB at 10 mV, -0.032 dB at 20 mV; auxiliary device (w=28u ng=14 m=4, VGS
0.5 V, 4.8 uA/um): -0.003, -0.011 and -0.0435 dB. 0.25 dB is a change of 5.9 % in g1/g3."""
G1_TOL_REL = 0.02
"""Largest |g1_dc / g1_tt - 1| (measured on both devices above: under 4e-5 up to 20 mV)."""
G3_TOL_REL = 0.05
"""Largest |g3_dc / g3_tt - 1| (measured above: 4e-4 and 6e-4 at 5 mV, 1.9e-3 and 2.6e-3 at
10 mV, 7.4e-3 and 1.0e-2 at 20 mV per tone: the fifth-order terms grow with the tone)."""

_CORNER = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


# ---- the device -------------------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceSpec:
    """One sg13_lv_nmos instance: ``w_um`` total width of ONE instance (um), ``l_um`` (um),
    ``ng`` fingers of the instance, ``m`` instances in parallel, ``rfmode`` 0 or 1 (the kit's RF
    form: 40 ohm gate resistance rgo per instance, NQS model). Total width w_um x m."""

    model: str
    w_um: float
    l_um: float
    ng: int
    m: int = 1
    rfmode: int = 0

    def __post_init__(self) -> None:
        if self.model != pdk.NMOS:
            raise BenchError(f"device: model {self.model!r}: the device benches drive an "
                             f"{pdk.NMOS} (positive VGS and VDS)")
        for name in ("ng", "m"):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, int) or v < 1:
                raise BenchError(f"device: {name}={v!r} is not a whole number >= 1")
        if self.rfmode not in (0, 1) or isinstance(self.rfmode, bool):
            raise BenchError(f"device: rfmode={self.rfmode!r} is not 0 or 1")
        for name in ("w_um", "l_um"):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise BenchError(f"device: {name}={v!r} is not a number")
        finger = self.w_um / self.ng
        if finger < pdk.min_w_um(pdk.NMOS) - 1e-9 or self.l_um < pdk.min_l_um(pdk.NMOS) - 1e-9:
            raise BenchError(f"device: finger width {finger:g} um or length {self.l_um:g} um "
                             f"below the kit's least {pdk.min_w_um(pdk.NMOS)} / "
                             f"{pdk.min_l_um(pdk.NMOS)} um")
        for what, v in (("finger width", finger), ("length", self.l_um)):
            if abs(v / pdk.GRID_UM - round(v / pdk.GRID_UM)) > 1e-6:
                raise BenchError(f"device: {what} {v:g} um is off the {pdk.GRID_UM} um grid")

    @property
    def width_um(self) -> float:
        """Total gate width, um (w_um x m)."""
        return self.w_um * self.m

    @property
    def instance(self) -> str:
        """The model and parameters as a deck's instance line ends."""
        return (f"{self.model} w={self.w_um:.12g}u l={self.l_um:.12g}u ng={self.ng} "
                f"m={self.m} rfmode={self.rfmode}")


def _context(spec: DeviceSpec, mos_corner: str, **extra) -> dict:
    if not isinstance(mos_corner, str) or not _CORNER.fullmatch(mos_corner):
        raise BenchError(f"device: mos corner {mos_corner!r} is not a corner section name")
    ctx = {"instance": spec.instance, "mos_corner": mos_corner, "temp_c": TEMP_C,
           "vntol": VNTOL}
    ctx.update(extra)
    return ctx


def _check_voltage(name: str, v: float, low: float = 0.0) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) \
            or not low <= v <= pdk.VDD_V:
        raise BenchError(f"device: {name}={v!r} is not a voltage within {low}..{pdk.VDD_V} V")
    return float(v)


# ---- DC sweep ---------------------------------------------------------------------------------

@dataclass
class DcSweep:
    """Drain current ``id`` (A, of the whole device, as delivered by the drain source) over
    ``vgs`` (V, a uniform grid; given in descending order it is reversed) at ``vds`` (V), for
    a device of total width ``width_um`` (um). Non-finite values, fewer points than the
    Savitzky-Golay window or a non-uniform grid raise BenchError."""

    vgs: np.ndarray
    id: np.ndarray
    width_um: float
    vds: float
    spec: DeviceSpec | None = None
    mos_corner: str = ""
    run_dir: str = ""

    def __post_init__(self) -> None:
        vgs = np.asarray(self.vgs, dtype=float)
        cur = np.asarray(self.id, dtype=float)
        if vgs.ndim != 1 or vgs.shape != cur.shape:
            raise BenchError(f"dc sweep: vgs {vgs.shape} and id {cur.shape} differ in shape")
        if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(cur))):
            raise BenchError("dc sweep: non-finite value")
        if not (isinstance(self.width_um, (int, float)) and self.width_um > 0):
            raise BenchError(f"dc sweep: width {self.width_um!r} um is not positive")
        if vgs.size >= 2 and vgs[0] > vgs[-1]:
            vgs, cur = vgs[::-1].copy(), cur[::-1].copy()
        if vgs.size < SAVGOL_POLYORDER + 2:
            raise BenchError(f"dc sweep: {vgs.size} points, too few for the derivatives")
        step = (vgs[-1] - vgs[0]) / (vgs.size - 1)
        grid = vgs[0] + step * np.arange(vgs.size)
        if not step > 0 or np.max(np.abs(vgs - grid)) > max(GRID_TOL_V, 1e-6 * step):
            raise BenchError("dc sweep: vgs is not a uniform grid")
        self.vgs, self.id = vgs, cur

    @property
    def step_v(self) -> float:
        return float((self.vgs[-1] - self.vgs[0]) / (self.vgs.size - 1))

    @cached_property
    def _coeffs(self) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        win, order = _window_points(self.step_v, SAVGOL_WINDOW_V)
        if win > self.vgs.size:
            raise BenchError(f"dc sweep: {self.vgs.size} points, fewer than the {win}-point "
                             f"Savitzky-Golay window")
        j = self.id / self.width_um
        return tuple(savgol_filter(j, win, order, deriv=n, delta=self.step_v) / math.factorial(n)
                     for n in (1, 2, 3))

    def derivatives(self) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """(g1, g2, g3) per um of width on the ``vgs`` grid: the power-series coefficients
        g1 = dI/dV (A/V/um), g2 = (1/2) d2I/dV2 (A/V^2/um), g3 = (1/6) d3I/dV3 (A/V^3/um),
        from scipy.signal.savgol_filter (deriv 1, 2, 3; SAVGOL_WINDOW_V, SAVGOL_POLYORDER)."""
        return tuple(a.copy() for a in self._coeffs)

    def at(self, vgs: float) -> dict[str, float]:
        """Values at ``vgs`` (V) per um of width, by cubic-spline interpolation of the grid:
        'id' (A/um), 'g1' (A/V/um), 'g2' (A/V^2/um), 'g3' (A/V^3/um), with 'vgs', 'vds' (V) and
        'width_um' = 1.0 (scale_to_width gives the device's). Outside the sweep raises."""
        if not (self.vgs[0] <= vgs <= self.vgs[-1]):
            raise BenchError(f"dc sweep: vgs {vgs!r} V outside {self.vgs[0]}..{self.vgs[-1]} V")
        g1, g2, g3 = self._coeffs
        out = {"vgs": float(vgs), "vds": float(self.vds), "width_um": 1.0}
        for name, arr in (("id", self.id / self.width_um), ("g1", g1), ("g2", g2), ("g3", g3)):
            out[name] = float(CubicSpline(self.vgs, arr)(vgs))
        return out

    def vgs_at_density(self, j_a_per_um: float) -> float:
        """VGS (V) where the drain current per um is ``j_a_per_um`` (A/um): monotonic (PCHIP)
        interpolation over the top part of the sweep where the current rises at every step;
        a density outside that part raises."""
        j = self.id / self.width_um
        falls = np.nonzero(np.diff(j) <= 0)[0]
        start = int(falls[-1]) + 1 if falls.size else 0
        if not j[start] <= j_a_per_um <= j[-1]:
            raise BenchError(f"dc sweep: density {j_a_per_um!r} A/um outside the rising part "
                             f"{j[start]:.4g}..{j[-1]:.4g} A/um")
        return float(PchipInterpolator(j[start:], self.vgs[start:])(j_a_per_um))

    def g3_zero_vgs(self) -> float:
        """VGS (V) where g3 crosses from positive (moderate inversion) to negative (strong
        inversion): the first sign change from > 0 to <= 0 above the VGS where g3 is largest
        (small wiggles lower down, in weak inversion, are ignored), linearly interpolated
        between the two grid points. Raises when g3's largest value is not positive or g3
        does not turn negative above it."""
        g3 = self._coeffs[2]
        k0 = int(np.argmax(g3))
        if not g3[k0] > 0:
            raise BenchError("dc sweep: g3 is nowhere positive")
        for k in range(k0, g3.size - 1):
            if g3[k] > 0 >= g3[k + 1]:
                frac = g3[k] / (g3[k] - g3[k + 1])
                return float(self.vgs[k] + frac * (self.vgs[k + 1] - self.vgs[k]))
        raise BenchError(f"dc sweep: g3 does not cross from positive to negative above "
                         f"{self.vgs[k0]:.4g} V (where it peaks)")


def _window_points(step_v: float, window_v: float) -> tuple[int, int]:
    """(odd number of points, order) of the Savitzky-Golay window for a step (V)."""
    order = SAVGOL_POLYORDER
    least = order + 1 if order % 2 == 0 else order + 2
    return max(2 * int(round(window_v / step_v / 2.0)) + 1, least), order


def scale_to_width(values: dict[str, float], width_um: float) -> dict[str, float]:
    """``values`` of DcSweep.at (per um) for a device of ``width_um`` (um): id, g1, g2, g3
    multiplied by the width, 'width_um' set to it."""
    if values.get("width_um") != 1.0:
        raise BenchError("device: scale_to_width takes the per-um values of DcSweep.at")
    out = dict(values, width_um=float(width_um))
    for name in ("id", "g1", "g2", "g3"):
        out[name] = values[name] * width_um
    return out


def read_dc_sweep(path: Path, vds: float, vgs_step: float,
                  vgs_max: float = VGS_MAX_V) -> tuple[np.ndarray, np.ndarray]:
    """(vgs, id) from the DC bench's wrdata file (V, A). BenchError for a file
    runner.read_wrdata refuses (missing column, ragged or cut-off row, non-number, nan, inf),
    a scale that is not the VGS sweep, a point count other than the sweep's, a VGS off its
    grid or a drain voltage other than ``vds`` (by more than GRID_TOL_V)."""
    cols = read_wrdata(Path(path), ["idrain", "v(d)"])
    if "v-sweep" not in cols:
        raise BenchError(f"{path}: the scale column is not the VGS sweep (v-sweep)")
    vgs, cur, vd = cols["v-sweep"], cols["idrain"], cols["v(d)"]
    n = round(vgs_max / vgs_step)
    if abs(n - vgs_max / vgs_step) > 1e-6:
        raise BenchError(f"device: step {vgs_step} V does not divide 0..{vgs_max} V")
    if vgs.size != n + 1:
        raise BenchError(f"{path}: {vgs.size} points, the sweep has {n + 1}")
    off = np.abs(vgs - vgs_step * np.arange(n + 1))
    if np.max(off) > GRID_TOL_V:
        k = int(np.argmax(off))
        raise BenchError(f"{path}: point {k} at {vgs[k]!r} V is off the {vgs_step} V grid")
    if np.max(np.abs(vd - vds)) > GRID_TOL_V:
        raise BenchError(f"{path}: drain voltage is not {vds} V")
    return vgs, cur


def run_dc_sweep(spec: DeviceSpec, mos_corner: str, vds: float, run_dir: Path,
                 vgs_step: float = 0.002) -> DcSweep:
    """Drain current (A) of ``spec`` over VGS 0..VGS_MAX_V (V) in steps of ``vgs_step`` at
    ``vds`` (V), ngspice ``dc`` in ``run_dir`` (deck dc.cir, data dc.dat)."""
    vds = _check_voltage("vds", vds)
    if not (isinstance(vgs_step, (int, float)) and 0 < vgs_step <= 0.01):
        raise BenchError(f"device: vgs_step {vgs_step!r} V is not within 0..0.01 V")
    deck = render("device_dc.j2", **_context(
        spec, mos_corner, vds=vds, vgs_max=VGS_MAX_V, vgs_step=vgs_step, reltol=DC_RELTOL,
        abstol=DC_ABSTOL, digits=DC_DIGITS))
    run_dir = Path(run_dir)
    run_deck(deck, run_dir, ["dc.dat"], name="dc")
    vgs, cur = read_dc_sweep(run_dir / "dc.dat", vds, vgs_step)
    return DcSweep(vgs=vgs, id=cur, width_um=spec.width_um, vds=vds, spec=spec,
                   mos_corner=mos_corner, run_dir=str(run_dir))


# ---- small signal -----------------------------------------------------------------------------

@dataclass(frozen=True)
class SmallSignal:
    """The device's 2x2 Y matrix ``y`` (S; port 1 gate, port 2 drain, source and bulk the
    common terminal) at ``f_hz`` and bias ``vgs``, ``vds`` (V), from ngspice .ac, and the drain
    current ``id_a`` (A) of its .op. Derived, for the whole device:

    gm = Re y21 (S) and gds = Re y22 (S): the transconductance and output conductance at f_hz,
    NQS and gate-resistance effects included (at 4 GHz against 100 MHz, mos_tt, VDS 0.34 V:
    main device at VGS 0.75 V gm -0.3 %, gds +11 %; auxiliary at 0.5 V gm -0.6 %, gds +23 %);
    cgg = Im y11 / w (F), cgd = -Im y12 / w (F), cgs = cgg - cgd (F), w = 2 pi
    f_hz: gate capacitances as seen at f_hz (cgs also holds the gate-bulk part);
    r_gate = Re(1/y11) (ohm): a rough series gate resistance, which also holds the channel's
    NQS share and is meaningful only where |y11| is mostly capacitive."""

    spec: DeviceSpec
    mos_corner: str
    vgs: float
    vds: float
    f_hz: float
    y: np.ndarray
    id_a: float
    run_dir: str = ""
    y3: np.ndarray | None = None     # 3x3 Y with the bulk as port 3 (source common), S

    @property
    def gm(self) -> float:
        return float(self.y[1, 0].real)

    @property
    def gds(self) -> float:
        return float(self.y[1, 1].real)

    @property
    def cgg(self) -> float:
        return float(self.y[0, 0].imag / (2 * math.pi * self.f_hz))

    @property
    def cgd(self) -> float:
        return float(-self.y[0, 1].imag / (2 * math.pi * self.f_hz))

    @property
    def cgs(self) -> float:
        return self.cgg - self.cgd

    @property
    def r_gate(self) -> float:
        return float((1.0 / self.y[0, 0]).real)

    def per_um(self) -> dict[str, float]:
        """id (A/um), gm, gds (S/um), cgg, cgd, cgs (F/um): the device's values divided by its
        total width (r_gate is not a per-width quantity and is left out)."""
        w = self.spec.width_um
        return {"id": self.id_a / w, "gm": self.gm / w, "gds": self.gds / w,
                "cgg": self.cgg / w, "cgd": self.cgd / w, "cgs": self.cgs / w}


def run_small_signal(spec: DeviceSpec, mos_corner: str, vgs: float, vds: float, f_hz: float,
                     run_dir: Path) -> SmallSignal:
    """Y matrix (S) of ``spec`` at ``f_hz`` (Hz) biased at ``vgs``, ``vds`` (V): ngspice .op
    and .ac in ``run_dir`` (deck ac.cir, data op.txt and ac.txt)."""
    vgs, vds = _check_voltage("vgs", vgs), _check_voltage("vds", vds)
    if not (isinstance(f_hz, (int, float)) and math.isfinite(f_hz) and f_hz > 0):
        raise BenchError(f"device: frequency {f_hz!r} Hz is not positive")
    deck = render("device_ac.j2", **_context(
        spec, mos_corner, vgs=vgs, vds=vds, f_hz=f_hz, reltol=DC_RELTOL, abstol=DC_ABSTOL,
        digits=DC_DIGITS))
    run_dir = Path(run_dir)
    run_deck(deck, run_dir, ["op.txt", "ac.txt"], name="ac")
    op = read_print(run_dir / "op.txt", ["idrain", "vdrain", "vgate"])
    if abs(op["vdrain"] - vds) > GRID_TOL_V or abs(op["vgate"] - vgs) > GRID_TOL_V:
        raise BenchError(f"{run_dir}/op.txt: bias {op['vgate']}, {op['vdrain']} V is not the "
                         f"asked {vgs}, {vds} V")
    values = read_print_all(run_dir / "ac.txt", complex_values=True)
    names = {f"y{i}{j}" for i in (1, 2, 3) for j in (1, 2, 3)}
    if set(values) != names:
        raise BenchError(f"{run_dir}/ac.txt: values {sorted(values)}, expected {sorted(names)}")
    y3 = np.array([[values[f"y{i}{j}"] for j in (1, 2, 3)] for i in (1, 2, 3)])
    y = y3[:2, :2].copy()
    return SmallSignal(spec=spec, mos_corner=mos_corner, vgs=vgs, vds=vds, f_hz=float(f_hz),
                       y=y, id_a=op["idrain"], run_dir=str(run_dir), y3=y3)


# ---- two-tone ---------------------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceTwoTone:
    """Two equal gate tones A cos(2 pi f1 t) + A cos(2 pi f2 t) around ``vgs`` (V), drain held
    at ``vds`` (V). Measured: the complex amplitudes (A, phase referred to the tones' cosine
    at t = 0) of the drain current at f1 (``i_f1``), f2, 2f1-f2 (``i_im3``) and 2f2-f1, and of
    the gate current at f1 (``ig_f1``), by a DFT on exact bins over one window of whole periods
    of f1 and f2 (1/gcd), starting a whole number of windows after t = 0 (settling), on the
    uniform grid of ``tstep_s`` resampled from the computed points.

    g1_tt = Re I(f1) / A - (9/4) g3_tt A^2 (S): the in-phase fundamental less the cubic term's
    own share at f1 ((3/4 + 6/4) g3 A^3). g3_tt = (4/3) Re I(2f1-f2) / A^3 (A/V^3): the cubic
    term gives +(3/4) g3 A^3 cos(2 pi (2f1-f2) t). ``settle_rel``: relative change of g3_tt
    from this window to the next one."""

    spec: DeviceSpec
    mos_corner: str
    vgs: float
    vds: float
    amp_v: float
    f1_hz: float
    f2_hz: float
    tstep_s: float
    settle_s: float
    reltol: float
    i_f1: complex
    i_f2: complex
    i_im3: complex
    i_im3_high: complex
    ig_f1: complex
    g1_tt: float
    g3_tt: float
    settle_rel: float
    points: int
    run_dir: str = ""

    @property
    def a_iip3_v(self) -> float:
        """Input intercept amplitude per tone, V: sqrt(4/3 |g1_tt / g3_tt|)."""
        return math.sqrt(4.0 / 3.0 * abs(self.g1_tt / self.g3_tt))


def _bin(f_hz: float, window_s: float) -> int:
    k = f_hz * window_s
    if abs(k - round(k)) > 1e-6 or round(k) < 1:
        raise BenchError(f"device two-tone: {f_hz} Hz is not on a bin of a {window_s} s window")
    return int(round(k))


def read_two_tone(path: Path, window_start_s: float, tstep_s: float,
                  samples: int) -> tuple[np.ndarray, np.ndarray]:
    """(idrain, igate) (A) of the two-tone bench's wrdata file on the uniform grid of
    ``tstep_s`` (s): ``samples`` points from ``window_start_s`` on, resampled from the points
    ngspice computed by a cubic spline (scipy CubicSpline). BenchError for a file
    runner.read_wrdata refuses (missing column, ragged or cut-off row, non-number, nan, inf),
    times that do not rise, a gap between computed points longer than the step (by 1e-6 of
    it), or points that do not cover the grid with a step to spare at each end."""
    cols = read_wrdata(Path(path), ["idrain", "igate"])
    if "time" not in cols:
        raise BenchError(f"{path}: the scale column is not time")
    t = cols["time"]
    if t.size < 4 or not np.all(np.diff(t) > 0):
        raise BenchError(f"{path}: times do not rise from point to point")
    gaps = np.diff(t)
    if np.max(gaps) > tstep_s * (1 + 1e-6):
        k = int(np.argmax(gaps))
        raise BenchError(f"{path}: {gaps[k]!r} s between points at {t[k]!r} s, more than the "
                         f"{tstep_s} s step")
    grid = window_start_s + tstep_s * np.arange(samples)
    if t[0] > grid[0] - tstep_s * (1 - 1e-6) or t[-1] < grid[-1] + tstep_s * (1 - 1e-6):
        raise BenchError(f"{path}: points from {t[0]!r} to {t[-1]!r} s do not cover "
                         f"{grid[0]!r}..{grid[-1]!r} s with a step to spare (run ended early?)")
    return (CubicSpline(t, cols["idrain"])(grid), CubicSpline(t, cols["igate"])(grid))


def _amplitudes(x: np.ndarray, window_s: float, freqs: dict[str, float]) -> dict[str, complex]:
    """Complex amplitude of each frequency in samples x over one window that starts at a whole
    number of windows (so its phase is the one at t = 0): 2 X[k] / n of the DFT."""
    n = x.size
    spec = np.fft.rfft(x) / n * 2.0
    out = {}
    for name, f in freqs.items():
        k = _bin(f, window_s)
        if not k < n // 2:
            raise BenchError(f"device two-tone: bin {k} outside the spectrum of {n} samples")
        out[name] = complex(spec[k])
    return out


def run_two_tone(spec: DeviceSpec, mos_corner: str, vgs: float, vds: float, amp_v: float,
                 run_dir: Path, f1_hz: float = 100e6, spacing_hz: float = 10e6,
                 tstep_s: float = TT_STEP_S, reltol: float = TT_RELTOL) -> DeviceTwoTone:
    """Two-tone transient of ``spec`` at ``vgs``, ``vds`` (V), ``amp_v`` (V) per tone at
    ``f1_hz`` and ``f1_hz + spacing_hz`` (Hz) in ``run_dir`` (deck tt.cir, data tt.dat).

    TT_SETTLE_WINDOWS windows of settling, then two measured windows (1/gcd(f1, f2) each);
    the figures come from the first, and g3 from the second must agree within TT_SETTLE_REL.
    Count-bounded: ngspice stops after runner.tran_point_limit kept points, and the run's own
    count of points from time 0 (its log) is checked against the limit for the whole run."""
    vgs, vds = _check_voltage("vgs", vgs), _check_voltage("vds", vds)
    if not (isinstance(amp_v, (int, float)) and 0 < amp_v <= 0.05 and amp_v < vgs):
        raise BenchError(f"device two-tone: tone amplitude {amp_v!r} V is not within 0..0.05 V")
    f1, f2 = float(f1_hz), float(f1_hz + spacing_hz)
    if f1 != round(f1) or f2 != round(f2) or not 0 < spacing_hz < f1:
        raise BenchError(f"device two-tone: tones {f1}, {f2} Hz must be whole, distinct Hz")
    window = 1.0 / math.gcd(int(round(f1)), int(round(f2)))
    samples = window / tstep_s
    if abs(samples - round(samples)) > 1e-6:
        raise BenchError(f"device two-tone: step {tstep_s} s does not divide the window {window} s")
    samples = int(round(samples))
    windows = 2
    settle = TT_SETTLE_WINDOWS * window
    # points kept from two steps before the first window to two steps after the last
    tstart = settle - 2 * tstep_s
    tstop = settle + windows * window + 2 * tstep_s
    deck = render("device_two_tone.j2", **_context(
        spec, mos_corner, vgs=vgs, vds=vds, amp=float(amp_v), f1=f1, f2=f2, tstep=tstep_s,
        tstart=tstart, tstop=tstop, reltol=reltol, abstol=TT_ABSTOL, digits=DC_DIGITS))
    run_dir = Path(run_dir)
    run = run_deck(deck, run_dir, ["tt.dat"], name="tt")
    points = transient_points(run.log, f"{run_dir}/tt.log")
    limit = tran_point_limit(tstop, tstep_s)
    if points > limit:
        raise BenchError(f"{run_dir}: the transient took {points} time points, more than its "
                         f"limit of {limit} ({TRAN_POINTS_PER_STEP:g} per {tstep_s:g} s step "
                         f"over {tstop:g} s)")
    idr, igt = read_two_tone(run_dir / "tt.dat", settle, tstep_s, windows * samples)
    freqs = {"f1": f1, "f2": f2, "im3": 2 * f1 - f2, "im3_high": 2 * f2 - f1}
    a = _amplitudes(idr[:samples], window, freqs)
    b = _amplitudes(idr[samples:], window, {"im3": freqs["im3"]})
    ig = _amplitudes(igt[:samples], window, {"f1": f1})
    amp = float(amp_v)
    g3 = 4.0 / 3.0 * a["im3"].real / amp ** 3
    if g3 == 0:
        raise BenchError(f"{run_dir}: no drain current at 2f1-f2")
    g3_b = 4.0 / 3.0 * b["im3"].real / amp ** 3
    g1 = a["f1"].real / amp - 9.0 / 4.0 * g3 * amp ** 2
    settle_rel = abs(g3_b / g3 - 1.0)
    if settle_rel > TT_SETTLE_REL:
        raise BenchError(f"{run_dir}: not settled: g3 moves {settle_rel:.2e} (relative) from "
                         f"the first to the second window (limit {TT_SETTLE_REL:g})")
    return DeviceTwoTone(spec=spec, mos_corner=mos_corner, vgs=vgs, vds=vds, amp_v=amp,
                         f1_hz=f1, f2_hz=f2, tstep_s=tstep_s, settle_s=settle, reltol=reltol,
                         i_f1=a["f1"], i_f2=a["f2"], i_im3=a["im3"], i_im3_high=a["im3_high"],
                         ig_f1=ig["f1"], g1_tt=g1, g3_tt=g3, settle_rel=settle_rel,
                         points=points, run_dir=str(run_dir))


# ---- DC prediction against the two-tone run ---------------------------------------------------

def a_iip3_db(g1: float, g3: float) -> float:
    """20 log10(A_IIP3 / 1 V) with A_IIP3 = sqrt(4/3 |g1/g3|) (V per tone), dB."""
    if g1 == 0 or g3 == 0 or not (math.isfinite(g1) and math.isfinite(g3)):
        raise BenchError(f"device: A_IIP3 undefined for g1={g1!r}, g3={g3!r}")
    return 20.0 * math.log10(math.sqrt(4.0 / 3.0 * abs(g1 / g3)))


@dataclass(frozen=True)
class Iip3Check:
    """DC-sweep (hand) against two-tone (sim) A_IIP3 as 20 log10 of volts (dB), their
    difference hand - sim, the g1 and g3 ratios hand / sim (signed), whether g3 has the same
    sign in both, the verdict and ``causes``: the quantities out of tolerance ('sign of g3',
    'A_IIP3', 'g1', 'g3')."""

    hand_db: float
    sim_db: float
    diff_db: float
    g1_ratio: float
    g3_ratio: float
    sign_ok: bool
    passed: bool
    causes: tuple[str, ...] = field(default_factory=tuple)


def check_device_iip3(dc: dict[str, float], tt: DeviceTwoTone, tol_db: float = TOL_DB,
                      g1_tol: float = G1_TOL_REL, g3_tol: float = G3_TOL_REL) -> Iip3Check:
    """Compare the DC sweep's values at the two-tone bias (``dc``: DcSweep.at scaled to the
    device's width with scale_to_width) with the two-tone run: A_IIP3 within ``tol_db`` dB, the
    sign of g3, g1 and g3 within ``g1_tol`` and ``g3_tol`` (relative). A ``dc`` for another
    width or bias raises BenchError (nothing to compare)."""
    for key in ("g1", "g3", "vgs", "vds", "width_um"):
        if key not in dc or not math.isfinite(dc[key]):
            raise BenchError(f"device check: the DC values have no finite {key!r}")
    if not math.isclose(dc["width_um"], tt.spec.width_um, rel_tol=1e-9):
        raise BenchError(f"device check: DC values for {dc['width_um']} um, the two-tone device "
                         f"is {tt.spec.width_um} um wide (scale_to_width)")
    if abs(dc["vgs"] - tt.vgs) > GRID_TOL_V or abs(dc["vds"] - tt.vds) > GRID_TOL_V:
        raise BenchError(f"device check: DC values at {dc['vgs']}, {dc['vds']} V, the two-tone "
                         f"run at {tt.vgs}, {tt.vds} V")
    hand = a_iip3_db(dc["g1"], dc["g3"])
    sim = a_iip3_db(tt.g1_tt, tt.g3_tt)
    g1_ratio, g3_ratio = dc["g1"] / tt.g1_tt, dc["g3"] / tt.g3_tt
    sign_ok = g3_ratio > 0
    causes = []
    if not sign_ok:
        causes.append("sign of g3")
    if not abs(hand - sim) <= tol_db:
        causes.append("A_IIP3")
    if not abs(g1_ratio - 1.0) <= g1_tol:
        causes.append("g1")
    if not abs(g3_ratio - 1.0) <= g3_tol:
        causes.append("g3")
    return Iip3Check(hand_db=hand, sim_db=sim, diff_db=hand - sim, g1_ratio=g1_ratio,
                     g3_ratio=g3_ratio, sign_ok=sign_ok, passed=not causes,
                     causes=tuple(causes))


def require_device_iip3(dc: dict[str, float], tt: DeviceTwoTone, tol_db: float = TOL_DB,
                        g1_tol: float = G1_TOL_REL, g3_tol: float = G3_TOL_REL) -> Iip3Check:
    """check_device_iip3, raising BenchError (naming the causes and numbers) when it fails."""
    res = check_device_iip3(dc, tt, tol_db, g1_tol, g3_tol)
    if not res.passed:
        raise BenchError(
            f"device check at VGS {tt.vgs} V, VDS {tt.vds} V: {', '.join(res.causes)} out of "
            f"tolerance: A_IIP3 hand {res.hand_db:.3f} dBV, two-tone {res.sim_db:.3f} dBV "
            f"(limit {tol_db} dB), g1 ratio {res.g1_ratio:.4f} (limit {g1_tol}), g3 ratio "
            f"{res.g3_ratio:.4f} (limit {g3_tol})")
    return res
