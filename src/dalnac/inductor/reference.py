"""A published reference for the spiral model: the open kit's own EM simulation of an
octagonal TopMetal2 spiral, and the model of the same spiral held against it. f in Hz.

The IHP SG13G2 open PDK's repository publishes openEMS (FDTD) results of its example
'SG13_Octagon_L2n0': an inductor2-style octagon, w = 12 um, s = 3 um, inner diameter 200 um,
two turns, TopMetal1 underpass and leads, a lumped port between the two leads, the kit's
stack with a 50 ohm cm substrate (tests/fixtures/ihp_openems_octagon_l2n0/SOURCE.md names the
files, their paths and commit, and the set-up). These are EM simulation results published by
the kit's maintainers, not measurements. FIXTURE is the run on the finest mesh; the other runs
on the same geometry show the EM result's own spread, reported beside it.

The model's figures for that spiral are its one-port between LA and LB with the substrate
terminal left open (:meth:`dalnac.inductor.model.Model.z_diff`): the EM port drives the two
leads against each other and nothing else of the spiral touches a ground.

LIMITS were written down before the model's figures for this spiral were compared with the
EM result (the commit that added this file holds them and no comparison): each is the EM
runs' own spread against the finest (R_dc -4.9 %, L at 1 GHz -0.15 %, Q +2.3 % at 1 GHz,
-7.2 % at 4 GHz, -6.3 % at 10 GHz, self-resonance -4.0 %; the 1.5 um mesh the farthest) with
room for what the model claims for itself (L within a few % and R(f) within 10 % of its
independent checks, capacitance two-dimensional), for the stack's small differences (the EM
puts TopMetal2 11.23 um over a 20 ohm cm epitaxial layer; the ITF 11.63 um over the 50 ohm
cm substrate) and for the ports (the EM port sits about 5 um further down the leads than the
PCell's pins). A figure outside its limit is a listed miss with its numbers, never a wider
limit.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FIXTURE_DIR = Path(__file__).resolve().parents[3] / "tests" / "fixtures" / "ihp_openems_octagon_l2n0"
FIXTURE = "SG13_L2n0_30GHz_mesh0u5_50dB_finerZ2.s1p"
"""The finest of the published runs (0.5 um lateral mesh, finer vertical mesh)."""
SPREAD_RUNS = ("SG13_L2n0_30GHz_mesh0u5_50dB.s1p", "SG13_L2n0_30GHz_mesh1um_50dB.s1p",
               "SG13_L2n0_30GHz_mesh1u5_50dB.s1p")
"""The other published runs of the same spiral (coarser meshes)."""
SPIRAL = {"w": 12.0, "s": 3.0, "d": 200.0, "nr_r": 2}
"""The example's geometry as inductor2 parameters, um (SOURCE.md)."""
FREQS_HZ = (1e9, 4e9, 10e9)
"""Where L and Q are compared."""
LIMITS = {"R_dc": 0.08, "L(1 GHz)": 0.05, "Q(1 GHz)": 0.10, "Q(4 GHz)": 0.15,
          "Q(10 GHz)": 0.20, "f_SR": 0.15}
"""Relative limits of model / EM - 1, stated in advance (see the module's docstring)."""


class ReferenceError(ValueError):
    """The reference file cannot be read or does not hold what is compared."""


@dataclass(frozen=True)
class Figures:
    """R_dc (ohm), L at 1 GHz (H), Q at FREQS_HZ, self-resonance (Hz) of one one-port."""

    r_dc: float
    l_1ghz: float
    q: tuple[float, ...]
    f_sr: float

    def named(self) -> dict[str, float]:
        """The figures under the names of LIMITS."""
        out = {"R_dc": self.r_dc, "L(1 GHz)": self.l_1ghz}
        out.update({f"Q({f / 1e9:g} GHz)": q for f, q in zip(FREQS_HZ, self.q)})
        out["f_SR"] = self.f_sr
        return out


def read_z(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """(f in Hz, Z in ohm) of a one-port Touchstone file (scikit-rf); ReferenceError when it is
    missing, not a one-port or holds a non-finite value."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"reference file not found: {path}")
    try:
        net = skrf.Network(str(path))
    except Exception as exc:                      # scikit-rf raises many kinds on bad text
        raise ReferenceError(f"{path}: not a readable Touchstone file ({exc})") from None
    if net.nports != 1 or net.f.size < 10:
        raise ReferenceError(f"{path}: {net.nports} ports, {net.f.size} points")
    z = net.z[:, 0, 0]
    if not (np.all(np.isfinite(z)) and np.all(np.isfinite(net.f))):
        raise ReferenceError(f"{path}: a non-finite value")
    return net.f, z


def figures(f_hz: np.ndarray, z: np.ndarray) -> Figures:
    """The compared figures of a one-port Z(f): R at the lowest frequency (DC when the sweep
    starts at 0), L and Q at FREQS_HZ (Z interpolated linearly between the two points around
    each; their spacing must be under 2 % of f), and the lowest frequency where Im Z falls
    through zero (linear between the two points)."""
    f_hz, z = np.asarray(f_hz, float), np.asarray(z, complex)
    if f_hz.size < 2 or np.any(np.diff(f_hz) <= 0):
        raise ReferenceError("the sweep's frequencies do not rise")
    at = []
    for f in FREQS_HZ:
        k = int(np.searchsorted(f_hz, f))
        if k == 0 or k >= f_hz.size or (f_hz[k] - f_hz[k - 1]) > 0.02 * f:
            raise ReferenceError(f"{f:g} Hz is not inside the sweep at a step under 2 %")
        u = (f - f_hz[k - 1]) / (f_hz[k] - f_hz[k - 1])
        at.append(z[k - 1] + u * (z[k] - z[k - 1]))
    im = z.imag
    cross = np.nonzero((im[:-1] > 0) & (im[1:] <= 0) & (f_hz[:-1] > 0))[0]
    if not cross.size:
        raise ReferenceError(f"Im Z does not fall through zero up to {f_hz[-1]:g} Hz")
    j = cross[0]
    f_sr = f_hz[j] + (f_hz[j + 1] - f_hz[j]) * im[j] / (im[j] - im[j + 1])
    return Figures(r_dc=float(z[0].real),
                   l_1ghz=float(at[0].imag / (2 * math.pi * FREQS_HZ[0])),
                   q=tuple(float(v.imag / v.real) for v in at), f_sr=float(f_sr))


def model_figures(m, f_max_hz: float = 1e11) -> Figures:
    """The same figures of a spiral model's one-port between LA and LB with the substrate open
    (:meth:`dalnac.inductor.model.Model.z_diff`): R at 1 kHz, L and Q at FREQS_HZ, and the
    lowest self-resonance up to ``f_max_hz`` (a 400-point log sweep, then bisection)."""
    from scipy.optimize import brentq

    z = m.z_diff(FREQS_HZ)
    grid = np.geomspace(1e8, f_max_hz, 400)
    im = m.z_diff(grid).imag
    cross = np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0]
    if not cross.size:
        raise ReferenceError(f"the model's Im Z does not fall through zero up to {f_max_hz:g} Hz")
    k = cross[0]
    f_sr = brentq(lambda f: float(m.z_diff(f)[0].imag), grid[k], grid[k + 1], xtol=1.0)
    return Figures(r_dc=float(m.z_diff(1e3)[0].real),
                   l_1ghz=float(z[0].imag / (2 * math.pi * FREQS_HZ[0])),
                   q=tuple(float(v.imag / v.real) for v in z), f_sr=float(f_sr))
