"""Hand models of the LNA (dalnac.designs.lna): input impedance, S11, input-match Q and centre
frequency, and IIP3 of the main device, of the derivative-superposition pair and of the pair
under series feedback. Units: SI (H, F, ohm, S, A/V^k, V, Hz); powers in dBm.

Equations, from "An Ultra-wideband Low-power Low-noise Amplifier Linearized by Adjusted
Derivative Superposition and Feedback Techniques" (Alirezapoori et al.):

- section II.A, eq. (1): the inductively degenerated device seen at its gate is a series RLC,
  Z = s (Ls + Lg) + 1/(s Cgs) + gm Ls / Cgs; eq. (4) adds the feedback resistor Rf, which
  lowers the match's Q. Here Rf (with its DC block Cf) is a Miller branch from the drain D to
  the gate G1, Z_f = (Rf + 1/(s Cf)) / (1 - A_v), A_v = v_D / v_G1 = -Gm Z_D; the auxiliary
  device hangs on G1 through its coupling capacitor Ca (its own series RLC with Ls2); Rb feeds
  the bias; Cin and Lg are in series ahead of G1. The spirals' series resistance (their model at
  f) is in each L's branch, and each spiral's shunt to the substrate (Cox, Rsi || Csi of its
  model) at each end.
- section II.A, eqs. (5)-(6): Q_in = 1 / (2 omega_0 Rs Cgs), omega_0^2 = 1 / ((Ls + Lg) Cgs).
- section II.D, eq. (39): A_IIP3 = sqrt(4/3 |g1/g3|) (gate amplitude, V) for one device and,
  with g_k the sums of the main and auxiliary devices' coefficients (eqs. (41)-(42)), for the
  derivative-superposition pair; eq. (40): under series feedback of loop gain T0 = g1 Z_s
  (Z_s: the source degeneration at the tone frequency), A_IIP3 = sqrt(4/3 |g1 (1 + T0)^3 /
  (g3 - 2 g2^2 Z_s / (1 + T0))|); the term in g2^2 is the second-order interaction that the
  paper's section II.D names. Complex T0 (an inductive Z_s) is kept complex. For the pair,
  each device's term is taken over its own degeneration (the main device's Ls1 + Ls2, the
  auxiliary device's Ls2: its source is at the tap) and the two are summed.
- the input-referred IIP3 is A_IIP3 at G1 referred to the 50 ohm source's available power
  through the input network's gain H = v_G1 / v_emf: P = |A / H|^2 / (8 Rs).

Limits: small-signal, one frequency at a time; the cascode is its source admittance and its
drain capacitance; the body effect and the devices' output conductance in the input model
are left out; in the IIP3 model both devices see the same v_G1 (Ca a short at the tone) and
the two degenerations do not interact.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np

Z0 = 50.0


@dataclass(frozen=True)
class Network:
    """Elements of the hand model at one corner. MOS values are whole devices (all cells).

    Each spiral is a :class:`Spiral` (its lumped model's series branch and the shunt admittance
    at each end); the rest are numbers."""

    cin: float          # input DC block IN -> N1, F
    z_lg: object        # gate spiral N1 (LA) -> G1 (LB), Spiral
    rb: float           # bias resistor VB -> G1 (VB an AC ground), ohm
    gm1: float          # main device transconductance, S
    cgs1: float         # main device gate-source capacitance, F
    cgd1: float         # main device gate-drain capacitance (G1 to X), F
    rg1: float          # main device gate resistance (cells in parallel), ohm
    z_ls1: object       # spiral M1 source S1 (LA) -> tap T (LB), Spiral
    z_ls2: object       # spiral tap T (LA) -> VSS (LB), Spiral
    ca: float           # auxiliary coupling capacitor G1 -> GA, F
    rba: float          # auxiliary bias resistor VAUX -> GA, ohm
    gma: float          # auxiliary transconductance, S
    cgsa: float         # auxiliary gate-source capacitance, F
    rga: float          # auxiliary gate resistance, ohm
    rf: float           # feedback resistor F -> G1, ohm
    cf: float           # feedback DC block D -> F, F
    z_ld: object        # drain spiral VDD (LA) -> D (LB), Spiral
    c_d: float          # capacitance at the drain node D to AC ground (cascode drain), F
    g_cas: float        # cascode's transconductance: the conductance into its source X, S
    c_x: float          # capacitance at X (cascode Cgs, main device's drain), F
    cout: float         # output DC block D -> OUT, F
    r_load: float = Z0  # port 2, ohm
    r_src: float = Z0   # port 1, ohm
    y_main: object = None   # f -> 2x2 Y of M1 (port 1 gate, port 2 drain, source common), S
    y_aux: object = None    # f -> 2x2 Y of MA, S


@dataclass(frozen=True)
class Spiral:
    """A spiral as a pi: ``series(f)`` the branch LA-LB (ohm), ``shunt_a(f)`` and
    ``shunt_b(f)`` the admittance from LA and from LB to AC ground (S)."""

    series: object
    shunt_a: object
    shunt_b: object


def _par(*z: complex) -> complex:
    return 1 / sum(1 / x for x in z)


def z_source(n: Network, f: float) -> complex:
    """Degeneration seen from M1's source S1, ohm: LS1's pi (shunts at S1 and at T) with LS2's
    series branch and its T-end shunt to VSS."""
    z_t = 1 / (n.z_ls1.shunt_b(f) + n.z_ls2.shunt_a(f) + 1 / n.z_ls2.series(f))
    return 1 / (n.z_ls1.shunt_a(f) + 1 / (n.z_ls1.series(f) + z_t))


def z_tap(n: Network, f: float) -> complex:
    """Degeneration seen from the tap T (the auxiliary device's source), ohm: LS2 with the
    shunts at T (LS1's far end left open: M1's source is a current source)."""
    return 1 / (n.z_ls1.shunt_b(f) + n.z_ls2.shunt_a(f) + 1 / n.z_ls2.series(f))


def _l_total(n: Network, f: float) -> complex:
    return z_source(n, f)


def device_y(y0: np.ndarray, f0: float):
    """f -> Y of a device (2x2 or 3x3: gate, drain, bulk; source common) from its Y at ``f0``:
    the real part of each entry scaled by (f/f0)^2 (the non-quasi-static conductances grow as
    omega^2), except the DC conductances gm, gds, gmb (y21, y22, y23, kept), the imaginary
    part by f/f0 (capacitive)."""
    y0 = np.asarray(y0, dtype=complex)
    kept = {(1, 0), (1, 1), (1, 2)}

    def y(f: float) -> np.ndarray:
        k = f / f0
        out = np.empty_like(y0)
        for (i, j), v in np.ndenumerate(y0):
            out[i, j] = (v.real if (i, j) in kept else v.real * k * k) + 1j * v.imag * k
        return out
    return y


def degenerated(y: np.ndarray, z_s: complex, y_x: complex | None) -> tuple[complex, complex]:
    """(input admittance at the gate, drain current) per volt on the gate of a device of Y
    ``y`` (2x2, or 3x3 with the bulk at AC ground as port 3) with ``z_s`` from its source to
    ground and its drain loaded by ``y_x`` to ground (None: drain at AC ground): node
    equations, solved exactly. Terminal voltages against the source: vgs = 1 - vs,
    vds = vx - vs, vbs = -vs; KCL: i_g + i_d + i_b = vs / z_s, i_d = -y_x vx."""
    y = np.asarray(y, dtype=complex)
    if y.shape == (2, 2):
        y = np.pad(y, ((0, 1), (0, 1)))
    col = y.sum(axis=1)                       # d i / d vs (all terminal voltages fall with vs)
    tot = y.sum(axis=0)                       # sum of the three terminal currents per voltage

    def currents(vs: complex, vx: complex) -> np.ndarray:
        return y @ np.array([1 - vs, vx - vs, -vs])

    if y_x is None:
        # vx = 0: sum_i (y_i1 (1 - vs) - (y_i2 + y_i3) vs) = vs / z_s
        vs = tot[0] / (tot.sum() + 1 / z_s)
        i = currents(vs, 0)
        return complex(i[0]), complex(i[1])
    a = np.array([[-tot.sum() - 1 / z_s, tot[1]],
                  [-col[1], y[1, 1] + y_x]], dtype=complex)
    b = -np.array([tot[0], y[1, 0]], dtype=complex)
    vs, vx = np.linalg.solve(a, b)
    i = currents(vs, vx)
    return complex(i[0]), complex(i[1])


def gm_eff(n: Network, f: float) -> complex:
    """Drain current per volt at G1 of the degenerated main device, S:
    gm / (1 + Z_s (gm + s Cgs)) with Z_s = Ls1 + Ls2 (impedances at f)."""
    s = 2j * math.pi * f
    return n.gm1 / (1 + _l_total(n, f) * (n.gm1 + s * n.cgs1))


def z_drain(n: Network, f: float) -> complex:
    """Load at the drain D, ohm: Ld || C_d || (Cout + port 2) || (Cf + Rf to G1)."""
    s = 2j * math.pi * f
    return 1 / (1 / n.z_ld.series(f) + n.z_ld.shunt_b(f) + s * n.c_d
                + 1 / (1 / (s * n.cout) + n.r_load) + 1 / (n.rf + 1 / (s * n.cf)))


def z_gate(n: Network, f: float) -> complex:
    """Impedance from G1 to AC ground, ohm: main device (series RLC with its degeneration),
    its Cgd to X (Miller, with the gain to X: -Gm / (g_cas + s C_x)), auxiliary branch, feedback
    branch (Miller, with the gain to D) and bias resistor in parallel."""
    s = 2j * math.pi * f
    zs = _l_total(n, f)
    zs2 = z_tap(n, f)
    if n.y_main is not None:
        # the devices' own Y (gate resistance, non-quasi-static delay, Cgd inside)
        y_g, i_d = degenerated(n.y_main(f), zs, n.g_cas + s * n.c_x)
        y_a, i_da = degenerated(n.y_aux(f), zs2, None)
        z_aux = 1 / (s * n.ca) + 1 / y_a
        a_v = -(i_d + i_da / (1 + y_a / (s * n.ca))) * z_drain(n, f)
        z_f = (n.rf + 1 / (s * n.cf)) / (1 - a_v)
        return 1 / (y_g + 1 / z_aux + 1 / z_f + 1 / n.rb + n.z_lg.shunt_b(f))
    z_main = n.rg1 + 1 / (s * n.cgs1) + zs + n.gm1 * zs / (s * n.cgs1)
    a_v = -gm_eff(n, f) * z_drain(n, f)
    a_x = -gm_eff(n, f) / (n.g_cas + s * n.c_x)     # gain to the cascode's source X
    y_cgd = s * n.cgd1 * (1 - a_x)
    z_aux = 1 / (s * n.ca) + n.rga + 1 / (s * n.cgsa) + zs2 + n.gma * zs2 / (s * n.cgsa)
    z_f = (n.rf + 1 / (s * n.cf)) / (1 - a_v)
    return 1 / (1 / z_main + y_cgd + 1 / z_aux + 1 / z_f + 1 / n.rb + n.z_lg.shunt_b(f))


def z_in(n: Network, f: float) -> complex:
    """Impedance seen at IN, ohm: Cin in series with LG's pi closed by :func:`z_gate`."""
    s = 2j * math.pi * f
    z_n1 = 1 / (n.z_lg.shunt_a(f) + 1 / (n.z_lg.series(f) + z_gate(n, f)))
    return 1 / (s * n.cin) + z_n1


def s11_db(n: Network, f: float) -> float:
    """|S11| from :func:`z_in` against the 50 ohm port, dB (at most -300 dB: an exact match)."""
    z = z_in(n, f)
    return 20 * math.log10(max(abs((z - n.r_src) / (z + n.r_src)), 1e-15))


def gate_gain(n: Network, f: float) -> complex:
    """v_G1 per volt of the source's EMF (50 ohm source), plain ratio."""
    s = 2j * math.pi * f
    zg = z_gate(n, f)
    z_n1 = 1 / (n.z_lg.shunt_a(f) + 1 / (n.z_lg.series(f) + zg))
    v_n1 = z_n1 / (n.r_src + 1 / (s * n.cin) + z_n1)
    return v_n1 * zg / (n.z_lg.series(f) + zg)


def q_in(n: Network, f0: float) -> float:
    """Input-match Q of eq. (5): 1 / (2 omega_0 Rs Cgs)."""
    return 1 / (2 * 2 * math.pi * f0 * n.r_src * n.cgs1)


def f0_in(l_series: float, cgs: float) -> float:
    """Centre frequency of eq. (6): 1 / (2 pi sqrt((Ls + Lg) Cgs)), Hz."""
    return 1 / (2 * math.pi * math.sqrt(l_series * cgs))


# -- linearity -------------------------------------------------------------------------------
@dataclass(frozen=True)
class Poly:
    """Taylor coefficients of a drain current in its gate voltage: g1 (S), g2 (A/V^2),
    g3 (A/V^3)."""

    g1: float
    g2: float
    g3: float

    def __add__(self, other: "Poly") -> "Poly":
        return Poly(self.g1 + other.g1, self.g2 + other.g2, self.g3 + other.g3)

    def scaled(self, k: float) -> "Poly":
        return Poly(self.g1 * k, self.g2 * k, self.g3 * k)


def a_iip3(p: Poly) -> float:
    """Eq. (39): gate amplitude at the third-order intercept, V: sqrt(4/3 |g1/g3|)."""
    if p.g3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(p.g1 / p.g3))


def g3_feedback(p: Poly, z_s: complex) -> complex:
    """Third-order coefficient of the loop's input, eq. (40)'s denominator:
    g3 - 2 g2^2 Z_s / (1 + T0), T0 = g1 Z_s, A/V^3 (complex)."""
    t0 = p.g1 * z_s
    return p.g3 - 2 * p.g2 ** 2 * z_s / (1 + t0)


def a_iip3_feedback(p: Poly, z_s: complex) -> float:
    """Eq. (40): gate amplitude at the intercept under series feedback Z_s, V:
    sqrt(4/3 |g1 (1 + T0)^3 / g3_feedback|)."""
    t0 = p.g1 * z_s
    g3 = g3_feedback(p, z_s)
    if g3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(p.g1 * (1 + t0) ** 3 / g3))


def iip3_dbm(a_gate_v: float, h: complex, r_src: float = Z0) -> float:
    """Input-referred IIP3, dBm: the available power of a 50 ohm source whose EMF puts
    ``a_gate_v`` on the gate through the gate gain ``h``: |A / h|^2 / (8 Rs)."""
    p_w = (a_gate_v / abs(h)) ** 2 / (8 * r_src)
    return 10 * math.log10(p_w / 1e-3)


@dataclass(frozen=True)
class Iip3Hand:
    """The hand IIP3 figures at one corner (dBm at the input, and the gate amplitudes, V)."""

    main_dbm: float          # main device alone, eq. (39)
    pair_dbm: float          # DS pair, eq. (39) on the summed coefficients
    pair_feedback_dbm: float  # DS pair under the degeneration, eq. (40)
    a_main_v: float
    a_pair_v: float
    a_pair_feedback_v: float
    gate_gain: complex


def g3_pair_feedback(main: Poly, aux: Poly, z_s: complex, z_s2: complex) -> complex:
    """Third-order coefficient of the derivative-superposition pair under its degeneration,
    A/V^3 (complex): the main device's :func:`g3_feedback` over Z_s = Ls1 + Ls2 plus the
    auxiliary device's over its own Z_s2 = Ls2 (its source sits at the tap, section II.D,
    Fig. 10)."""
    return g3_feedback(main, z_s) + g3_feedback(aux, z_s2)


def a_iip3_pair_feedback(main: Poly, aux: Poly, z_s: complex, z_s2: complex) -> float:
    """Eq. (40) for the pair, V: sqrt(4/3 |(g1 + g1a) (1 + T0)^3 / g3_pair|), T0 = g1 Z_s of
    the main device (the loop that sets the gate-to-current gain)."""
    g3 = g3_pair_feedback(main, aux, z_s, z_s2)
    if g3 == 0:
        return math.inf
    t0 = main.g1 * z_s
    return math.sqrt(4 / 3 * abs((main.g1 + aux.g1) * (1 + t0) ** 3 / g3))


def iip3(n: Network, main: Poly, aux: Poly, f: float) -> Iip3Hand:
    """The three hand IIP3 figures at tone frequency ``f``: main alone, the pair (eq. (39) on
    the summed coefficients), and the pair under the degeneration
    (:func:`a_iip3_pair_feedback`, Z_s = Ls1 + Ls2 and Z_s2 = Ls2 at f)."""
    h = gate_gain(n, f)
    a_m, a_p = a_iip3(main), a_iip3(main + aux)
    a_f = a_iip3_pair_feedback(main, aux, z_source(n, f), z_tap(n, f))
    return Iip3Hand(iip3_dbm(a_m, h, n.r_src), iip3_dbm(a_p, h, n.r_src),
                    iip3_dbm(a_f, h, n.r_src), a_m, a_p, a_f, h)


def with_aux_g3_negated(aux: Poly) -> Poly:
    """The auxiliary device's coefficients with g3 of the opposite sign (a test's fault)."""
    return replace(aux, g3=-aux.g3)


def spiral(model) -> Spiral:
    """The pi of a spiral's lumped model (dalnac.inductor.model.Model): series branch with its
    interwinding capacitance Cs across, and at each end Cox in series with Rsi || Csi."""
    def series(f: float) -> complex:
        z = complex(np.asarray(model.z_series(f))[0])
        return 1 / (1 / z + 2j * math.pi * f * model.cs_f)

    def shunt(end: int):
        def y(f: float) -> complex:
            s = 2j * math.pi * f
            z_sub = model.rsi_ohm[end] / (1 + s * model.rsi_ohm[end] * model.csi_f[end])
            return 1 / (1 / (s * model.cox_f[end]) + z_sub)
        return y

    return Spiral(series, shunt(0), shunt(1))


def ideal_spiral(l_h: float, q: float) -> Spiral:
    """A spiral of inductance ``l_h`` and quality ``q`` with no shunt (the sizing's draft)."""
    return Spiral(lambda f: l_h * 2 * math.pi * f * (1 / q + 1j), lambda f: 0j, lambda f: 0j)


__all__ = ["Network", "Poly", "Iip3Hand", "gm_eff", "z_drain", "z_gate", "z_in", "s11_db",
           "gate_gain", "q_in", "f0_in", "a_iip3", "g3_feedback", "a_iip3_feedback", "iip3_dbm",
           "iip3", "g3_pair_feedback", "a_iip3_pair_feedback", "with_aux_g3_negated", "Spiral",
           "spiral", "ideal_spiral", "z_source", "z_tap"]
