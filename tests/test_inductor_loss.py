"""Tests of the spiral model's loss and inductance building blocks against textbook results
evaluated here: dalnac.inductor.crowding (two-dimensional current-crowding solve),
dalnac.inductor.eddy (substrate eddy loss), dalnac.inductor.series (the Foster R-L ladder) and
dalnac.inductor.inductance (closed-form inductances).

Lengths in um, resistivity in ohm m, conductivity in S/m, frequencies in Hz, resistances in ohm
(ohm/m for a straight conductor), inductances in H (H/m for a straight conductor).

References, each named where it is used: the skin-effect limit of a conductor's resistance,
R = rho / (delta P) times the mean square of the surface current over its mean squared, here
for a square section from the Schwarz-Christoffel map of its exterior (W. R. Smythe, "Static
and Dynamic Electricity", ch. 4); the low-frequency skin correction's f^2 law; Grover's ring
self-inductance mu0 r (ln(8 r / g) - 2) and his round-wire ring mu0 r (ln(8 r / rho) - 7/4)
(F. W. Grover, "Inductance Calculations"); the Neumann integral mu0 / (4 pi) oint oint dl1 . dl2
/ R; the vector potential of a circular loop (J. D. Jackson, "Classical Electrodynamics",
3rd ed., eq. 5.37 and its small-k form 5.38); the impedance of a parallel R-L section; the
geometric mean distance ln g = (1 / A1 A2) int int ln |x - y| (Maxwell, in Grover).
Every reference integral runs through scipy.integrate; an IntegrationWarning fails the test.
"""
from __future__ import annotations

import math

import numpy as np
import pytest
from scipy import integrate
from scipy.special import beta, ellipe, ellipk

from dalnac.inductor import crowding, eddy, inductance, series

pytestmark = pytest.mark.filterwarnings("error::scipy.integrate.IntegrationWarning")

MU0 = 4e-7 * math.pi
RHO_TM2 = 3.3e-8
"""Resistivity of the test conductors, ohm m (TopMetal2-like)."""
T_TM2 = 3.0
"""Thickness of the test conductors, um."""
TURNS_TM2 = ((69.345, 77.345), (79.455, 87.455), (89.565, 97.565))
"""A 3-turn TopMetal2 cross-section: each turn's (inner, outer) distance from the spiral's
centre across flats, um."""
OCTAGON_EQUAL_AREA = math.sqrt(8 * math.tan(math.pi / 8) / math.pi)
"""Radius of the circle with the area of a regular octagon over the octagon's inradius: the
octagon's area is 8 x^2 tan(pi / 8) for inradius x."""


def approx(expected, rel: float):
    """pytest.approx with only a relative tolerance (its default absolute 1e-12 would pass
    any two inductances in H or eddy constants in ohm s^2)."""
    return pytest.approx(expected, rel=rel, abs=0)


def skin_depth_m(rho_ohm_m: float, f_hz: float) -> float:
    """Skin depth sqrt(rho / (pi f mu0)), m."""
    return math.sqrt(rho_ohm_m / (math.pi * f_hz * MU0))


@pytest.fixture
def fresh_cache():
    """turn_impedance's cache emptied before and after the test (a test that changes the
    cells or watches the solve must not leave or read cached results)."""
    crowding.turn_impedance.cache_clear()
    yield
    crowding.turn_impedance.cache_clear()


# ---- crowding: DC --------------------------------------------------------------------------

def test_straight_conductor_dc_resistance_is_rho_over_area():
    """DC: a straight conductor's resistance per metre is rho / (w t) (relative 1e-12)."""
    w, t = 8.0, T_TM2
    z = crowding.turn_impedance(((0.0, w),), t, RHO_TM2, (0.0,), False)
    assert z.shape == (1, 1)
    assert z[0, 0].imag == 0.0
    assert z[0, 0].real == approx(RHO_TM2 / (w * t * 1e-12), rel=1e-12)


@pytest.mark.parametrize("span, tol", [((69.345, 77.345), 2e-3), ((1000.0, 1002.0), 1e-5)])
def test_ring_dc_resistance_is_rho_length_over_area(span, tol):
    """DC: one ring turn's resistance is rho 2 pi r / (w t), r the radius of the octagon's
    equal-area circle at the turn's centre line. Tolerance: at DC the current divides across
    the width as 1 / radius, which lowers R by about (w / r)^2 / 12 (1e-3 for 8 um at 67 um;
    3e-7 for 2 um at 911 um)."""
    x0, x1 = span
    w = x1 - x0
    r_m = OCTAGON_EQUAL_AREA * (x0 + x1) / 2 * 1e-6
    z = crowding.turn_impedance((span,), T_TM2, RHO_TM2, (0.0,), True)
    assert z[0, 0].real == approx(RHO_TM2 * 2 * math.pi * r_m / (w * T_TM2 * 1e-12),
                                         rel=tol)


# ---- crowding: skin effect ---------------------------------------------------------------

def square_skin_factor() -> float:
    """High-frequency resistance of a square section over rho / (delta P) (P its perimeter).

    In the skin limit the surface current density is that of the surface charge on the same
    conductor held at one potential, so R = (rho / delta) oint K^2 ds / I^2. The exterior of
    the unit circle maps onto the square's exterior by dz/dzeta = A (1 - zeta^-4)^(1/2)
    (Schwarz-Christoffel, four right-angled corners); on the circle |dz/dzeta| = A (2 |sin
    2 theta|)^(1/2) and K = I / (2 pi |dz/dzeta|), so the factor is (1 / 4 pi^2) int_0^2pi
    |z'| dtheta int_0^2pi dtheta / |z'|, with int_0^2pi |sin 2 theta|^p dtheta = 2 B((p + 1) /
    2, 1 / 2)."""
    def sin_power(p: float) -> float:
        return 2 * beta((p + 1) / 2, 0.5)
    return (math.sqrt(2) * sin_power(0.5)) * (sin_power(-0.5) / math.sqrt(2)) \
        / (4 * math.pi ** 2)


def test_square_skin_factor_is_four_over_pi():
    """The conformal-map factor evaluates to 4 / pi (checks the reference, 1e-12)."""
    assert square_skin_factor() == approx(4 / math.pi, rel=1e-12)


def test_lone_square_meets_skin_limit():
    """A lone 20 um square conductor at 30 GHz (delta = 0.53 um, delta / side = 0.026):
    R per metre against the skin limit (4 / pi) rho / (delta P). Tolerance 5 %: the limit's
    corrections are first order in delta / side (the skin layers overlap at the corners)."""
    side, f = 20.0, 3e10
    delta = skin_depth_m(RHO_TM2, f)
    limit = square_skin_factor() * RHO_TM2 / (delta * 4 * side * 1e-6)
    z = crowding.turn_impedance(((0.0, side),), side, RHO_TM2, (f,), False)[0, 0]
    assert z.real == approx(limit, rel=0.05)
    # and far above DC, as a skin-limited conductor must be (side / (4 delta) = 9.5)
    assert z.real > 5 * RHO_TM2 / (side * side * 1e-12)


def test_thin_strip_low_frequency_rise_is_quadratic():
    """A thin wide strip (30 um x 2 um) far below its crowding frequency: R - R_dc and
    L_dc - L both grow as f^2 (the first term of the low-frequency skin correction), checked
    at 1, 2 and 4 MHz as ratios of 4 (relative 1e-3)."""
    f = (1e6, 2e6, 4e6)
    ratio, dl = crowding.resistance_ratio(((0.0, 30.0),), 2.0, RHO_TM2, f, ring=False)
    rise = ratio[:, 0] - 1
    assert np.all(rise > 0)
    assert np.all(dl[:, 0] < 0)
    assert rise[1] / rise[0] == approx(4, rel=1e-3)
    assert rise[2] / rise[1] == approx(4, rel=1e-3)
    assert dl[1, 0] / dl[0, 0] == approx(4, rel=1e-3)
    assert dl[2, 0] / dl[1, 0] == approx(4, rel=1e-3)


# ---- crowding: ring inductance -------------------------------------------------------------

def test_ring_dc_inductance_matches_grover():
    """One ring turn's inductance from the cells (Im Z / omega at 1 kHz) against Grover's ring
    mu0 r (ln(8 r / g) - 2), g = 0.2235 (w + t), within 1 %."""
    x0, x1 = TURNS_TM2[0]
    w = x1 - x0
    f = 1e3
    z = crowding.turn_impedance(((x0, x1),), T_TM2, RHO_TM2, (f,), True)[0, 0]
    l_cells = z.imag / (2 * math.pi * f)
    r = OCTAGON_EQUAL_AREA * (x0 + x1) / 2 * 1e-6
    g = 0.2235 * (w + T_TM2) * 1e-6
    assert l_cells == approx(MU0 * r * (math.log(8 * r / g) - 2), rel=0.01)


# ---- crowding: proximity -------------------------------------------------------------------

def test_proximity_raises_resistance_as_conductors_close():
    """Two 8 um x 3 um straight conductors with the same current at 10 GHz: each one's
    resistance rises as the gap closes (40, 10, 4, 1 um) and is above a lone conductor's."""
    f = 1e10
    lone = crowding.turn_impedance(((0.0, 8.0),), T_TM2, RHO_TM2, (f,), False)[0, 0].real
    r = []
    for gap in (40.0, 10.0, 4.0, 1.0):
        z = crowding.turn_impedance(((0.0, 8.0), (8.0 + gap, 16.0 + gap)), T_TM2, RHO_TM2,
                                    (f,), False)[0]
        assert z[0].real == approx(z[1].real, rel=1e-9)     # mirror images
        r.append(z[0].real)
    assert r[0] > lone
    assert all(b > a for a, b in zip(r, r[1:])), r


def edge_current_density(spans, f_hz, monkeypatch) -> list[tuple[float, float]]:
    """Mean |J| (A/um^2 for one ampere per conductor) in each conductor's leftmost and
    rightmost column of cells, read from the module's own solve: np.linalg.solve is wrapped
    to record Z^-1 B and the conductors' voltages, whose product is the cell currents; the
    cells' positions and sizes are the module's (crowding._cells)."""
    solve = np.linalg.solve
    record = []

    def recording(a, b):
        out = solve(a, b)
        record.append(out)
        return out

    monkeypatch.setattr(np.linalg, "solve", recording)
    crowding.turn_impedance(tuple(spans), T_TM2, RHO_TM2, (f_hz,), False)
    monkeypatch.setattr(np.linalg, "solve", solve)
    assert len(record) == 2, "the solve did not run (cached?) or changed its steps"
    zb, v = record
    current = zb @ v
    x, _z, a, b, owner = crowding._cells(tuple(spans), T_TM2)
    assert current.shape == x.shape
    for k in range(len(spans)):
        assert current[owner == k].sum() == approx(1.0, rel=1e-9)
    density = np.abs(current) / (a * b)
    out = []
    for k in range(len(spans)):
        mine = owner == k
        xs = x[mine]
        out.append((density[mine][xs == xs.min()].mean(), density[mine][xs == xs.max()].mean()))
    return out


def test_proximity_pushes_current_to_outer_edges(fresh_cache, monkeypatch):
    """Two conductors with the same current at 10 GHz, 4 um apart: the current density on
    each one's outer edge (away from the other) is above that on its inner edge; a lone
    conductor's two edges carry the same (relative 1e-9)."""
    f = 1e10
    (l_left, l_right), = edge_current_density([(0.0, 8.0)], f, monkeypatch)
    assert l_left == approx(l_right, rel=1e-9)
    (a_out, a_in), (b_in, b_out) = edge_current_density([(0.0, 8.0), (12.0, 20.0)], f,
                                                        monkeypatch)
    assert a_out > 1.5 * a_in
    assert b_out > 1.5 * b_in
    assert a_out == approx(b_out, rel=1e-9)


# ---- crowding: input checks and grading ---------------------------------------------------

@pytest.mark.parametrize("freqs", [[0.0], [-1e9], [1e9, 0.0]])
def test_resistance_ratio_refuses_non_positive_frequency(freqs):
    with pytest.raises(ValueError):
        crowding.resistance_ratio(((0.0, 8.0),), T_TM2, RHO_TM2, freqs)


@pytest.mark.parametrize("length", [0.6, 3.0, 8.0, 40.0, 123.4])
def test_grading_cells_sum_to_length_with_edge_cells(length):
    """Boundaries from 0 to the length (1e-12), positive cells, the first and last
    EDGE_CELL_UM, symmetric about the middle."""
    b = crowding.grading(length)
    cells = np.diff(b)
    assert b[0] == 0.0
    assert b[-1] == approx(length, rel=1e-12)
    assert np.all(cells > 0)
    assert cells[0] == approx(crowding.EDGE_CELL_UM, rel=1e-12)
    assert cells[-1] == approx(crowding.EDGE_CELL_UM, rel=1e-12)
    np.testing.assert_allclose(cells, cells[::-1], rtol=1e-12)


def test_grading_short_conductor_is_one_cell():
    """A conductor shorter than two edge cells is one cell."""
    np.testing.assert_allclose(crowding.grading(0.4), [0.0, 0.4])


@pytest.mark.parametrize("length", [0.0, -1.0, float("nan")])
def test_grading_refuses_non_positive_length(length):
    with pytest.raises(ValueError):
        crowding.grading(length)


# ---- crowding: convergence -----------------------------------------------------------------

def test_halving_edge_cells_moves_r_by_under_two_percent(fresh_cache, monkeypatch):
    """R(10 GHz) of each turn of the 3-turn TopMetal2 cross-section (rings) with EDGE_CELL_UM
    halved moves by less than 2 %. grading() takes EDGE_CELL_UM as a default argument, bound
    when the module loads, so the constant and that default are both replaced, and the cells
    are counted to show the change reached the solve."""
    f = (1e10,)
    cells = len(crowding._cells(TURNS_TM2, T_TM2)[0])
    r_base = crowding.turn_impedance(TURNS_TM2, T_TM2, RHO_TM2, f, True)[0].real
    half = crowding.EDGE_CELL_UM / 2
    monkeypatch.setattr(crowding, "EDGE_CELL_UM", half)
    monkeypatch.setattr(crowding.grading, "__defaults__", (half, crowding.GROWTH))
    crowding.turn_impedance.cache_clear()
    assert len(crowding._cells(TURNS_TM2, T_TM2)[0]) > cells
    r_fine = crowding.turn_impedance(TURNS_TM2, T_TM2, RHO_TM2, f, True)[0].real
    change = np.abs(r_fine / r_base - 1)
    assert np.all(change < 0.02), f"R(10 GHz) per turn {r_base} -> {r_fine} ohm"


# ---- eddy ----------------------------------------------------------------------------------

def ring_vector_potential(a: float, rho: float, z: float) -> float:
    """A_phi per ampere of a ring of radius a in the plane z = 0 at cylindrical (rho, z), any
    length unit, T m / A: Jackson eq. 5.37 with r sin(theta) = rho, r^2 = rho^2 + z^2,
    A = (mu0 a / pi) ((2 - k^2) K(k) - 2 E(k)) / (k^2 sqrt(a^2 + rho^2 + z^2 + 2 a rho)),
    k^2 = 4 a rho / (a^2 + rho^2 + z^2 + 2 a rho); for k^2 < 1e-3 the bracket over k^2 is
    its series (pi k^2 / 16)(1 + 3 k^2 / 4 + 75 k^4 / 128) (eq. 5.38 and one term more), which
    keeps the cancellation of K and E out."""
    s = a * a + rho * rho + z * z + 2 * a * rho
    m = 4 * a * rho / s
    if m < 1e-3:
        bracket = math.pi * m / 16 * (1 + 0.75 * m + 75 / 128 * m * m)
    else:
        bracket = ((2 - m) * ellipk(m) - 2 * ellipe(m)) / m
    return MU0 * a / (math.pi * math.sqrt(s)) * bracket


@pytest.mark.parametrize("rho, z", [(10.0, -5.0), (66.0, -14.0), (300.0, -100.0),
                                    (0.5, -20.0), (0.01, -20.0), (5000.0, -3000.0)])
def test_ring_vector_potential_matches_its_defining_integral(rho, z):
    """The closed form above against the defining integral (Jackson eq. 5.35, azimuthal
    component) (mu0 a / 4 pi) int_0^2pi cos(phi) dphi / sqrt(a^2 + rho^2 + z^2 - 2 a rho
    cos(phi)) by quad (relative 1e-8), on both branches (k^2 below and above 1e-3): the
    reference potential is right before it is used. phi and pi - phi are taken together,
    1 / sqrt(s - x) - 1 / sqrt(s + x) = 2 x / (sqrt(s - x) sqrt(s + x) (sqrt(s + x) +
    sqrt(s - x))), x = 2 a rho cos(phi), so no cancellation is left to the quadrature."""
    a = 66.0
    s = a * a + rho * rho + z * z

    def paired(p: float) -> float:
        x = 2 * a * rho * math.cos(p)
        lo, hi = math.sqrt(s - x), math.sqrt(s + x)
        return math.cos(p) * 2 * x / (lo * hi * (lo + hi))

    direct = MU0 * a / (4 * math.pi) * 2 * integrate.quad(paired, 0, math.pi / 2, epsabs=0,
                                                          epsrel=1e-12, limit=200)[0]
    assert ring_vector_potential(a, rho, z) == approx(direct, rel=1e-8)


def half_line(f, cuts: list[float], eps: float) -> float:
    """int_0^inf f by quad on the pieces between ``cuts`` (from 0) and past the last cut c
    with x = c / u, u in (0, 1]."""
    total = sum(integrate.quad(f, lo, hi, epsabs=0, epsrel=eps, limit=200)[0]
                for lo, hi in zip(cuts[:-1], cuts[1:]))
    c = cuts[-1]
    total += integrate.quad(lambda u: f(c / u) * c / (u * u) if u > 0 else 0.0, 0, 1,
                            epsabs=0, epsrel=eps, limit=200)[0]
    return total


def k_eddy_reference(radii_um: list[float], height_um: float, sigma: float) -> float:
    """sigma int |A|^2 dV over the silicon half space (ohm s^2) by nested quad over depth d
    below the surface and radius rho, A the sum of the rings' potentials (one ampere each)
    at height_um + d below their plane; lengths in um inside, times 1e-18 for m^3."""
    a_max = max(radii_um)

    def over_radius(d: float) -> float:
        def f(rho: float) -> float:
            pot = sum(ring_vector_potential(a, rho, -(d + height_um)) for a in radii_um)
            return pot * pot * 2 * math.pi * rho
        return half_line(f, sorted({0.0, *radii_um, 2 * a_max, 10 * a_max}), 1e-7)

    return sigma * half_line(over_radius, [0.0, height_um, 10 * (a_max + height_um)],
                             1e-6) * 1e-18


H_TM2_MID = 13.13
"""TopMetal2 mid-plane height above the silicon, um (11.63 + 3 / 2)."""
SIGMA_SUB = 2.0
"""Substrate conductivity, S/m (50 ohm cm)."""


@pytest.mark.parametrize("radii", [[OCTAGON_EQUAL_AREA * 73.345], [55.0, 66.0, 75.0]])
def test_k_eddy_matches_integral_of_a_squared(radii):
    """k_eddy against sigma int |A|^2 dV by nested quad with Jackson's ring potential, within
    1 % (one ring of the 3-turn cross-section's inner turn, and three concentric rings)."""
    got = eddy.k_eddy(radii, H_TM2_MID, SIGMA_SUB)
    assert got == approx(k_eddy_reference(radii, H_TM2_MID, SIGMA_SUB), rel=0.01)


def test_k_eddy_scales_with_sigma_and_turns_squared():
    """k is proportional to sigma and, for coincident rings in series, to their number
    squared (relative 1e-9); zero conductivity gives zero."""
    a = 66.0
    one = eddy.k_eddy([a], H_TM2_MID, SIGMA_SUB)
    assert one > 0
    assert eddy.k_eddy([a], H_TM2_MID, 3 * SIGMA_SUB) == approx(3 * one, rel=1e-9)
    assert eddy.k_eddy([a, a], H_TM2_MID, SIGMA_SUB) == approx(4 * one, rel=1e-9)
    assert eddy.k_eddy([a, a, a], H_TM2_MID, SIGMA_SUB) == approx(9 * one, rel=1e-9)
    assert eddy.k_eddy([a], H_TM2_MID, 0.0) == 0.0


@pytest.mark.parametrize("radii, height, sigma", [
    ([], 13.0, 2.0), ([0.0], 13.0, 2.0), ([50.0, -5.0], 13.0, 2.0),
    ([50.0], 0.0, 2.0), ([50.0], -1.0, 2.0), ([50.0], 13.0, -1.0)])
def test_k_eddy_refuses_bad_input(radii, height, sigma):
    with pytest.raises(ValueError):
        eddy.k_eddy(radii, height, sigma)


def test_k_eddy_integration_extent_is_enough(monkeypatch):
    """Doubling R_MAX_FACTOR (the integration's radius and depth over the largest ring)
    moves k by less than 0.1 % for the 3-turn rings."""
    radii = [OCTAGON_EQUAL_AREA * (x0 + x1) / 2 for x0, x1 in TURNS_TM2]
    base = eddy.k_eddy(radii, H_TM2_MID, SIGMA_SUB)
    monkeypatch.setattr(eddy, "R_MAX_FACTOR", 2 * eddy.R_MAX_FACTOR)
    assert eddy.k_eddy(radii, H_TM2_MID, SIGMA_SUB) == approx(base, rel=1e-3)


# ---- series ladder -------------------------------------------------------------------------

R_DC, L_DC = 2.0, 1.5e-9
SECTIONS = ((0.4, series.TAUS_S[2]), (1.0, series.TAUS_S[4]), (0.3, series.TAUS_S[6]))
"""Known Foster sections (R_k ohm, tau_k s) on the fit's own grid of time constants (about
1.4e-12, 1.9e-11 and 2.7e-10 s)."""


def foster_dz(sections, f):
    """dZ of parallel R-L sections in series, ohm: each R L j omega / (R + j omega L)
    (L = R tau) less its low-frequency j omega L."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    out = np.zeros(w.shape, dtype=complex)
    for rk, tau in sections:
        lk = rk * tau
        out += rk * 1j * w * lk / (rk + 1j * w * lk) - 1j * w * lk
    return out


def test_fit_reproduces_known_foster_sections():
    """fit() on dZ of three known sections: R(f) and L(f) over FIT_HZ within FIT_REL_TOL of
    the target's; every section passive (R_k >= 0, L_k >= 0), the series inductance beside
    them positive, and Re Z >= R_dc from 1 Hz to 1 THz."""
    ladder = series.fit(R_DC, L_DC, lambda f: foster_dz(SECTIONS, f))
    f = np.asarray([v for v in series.FIT_HZ if v <= series.HELD_HZ])
    w = 2 * math.pi * f
    want = R_DC + 1j * w * L_DC + foster_dz(SECTIONS, f)
    got = ladder.z(f)
    np.testing.assert_allclose(got.real, want.real, rtol=series.FIT_REL_TOL)
    np.testing.assert_allclose(got.imag / w, want.imag / w, rtol=series.FIT_REL_TOL)
    assert ladder.sections
    assert all(rk >= 0 and lk >= 0 for rk, lk in ladder.sections)
    assert ladder.l_series > 0
    dense = np.geomspace(1.0, 1e12, 241)
    assert np.all(ladder.z(dense).real >= R_DC * (1 - 1e-12))


def test_ladder_dc_and_low_frequency_limits():
    """A fitted ladder's Z at DC is R_dc (exactly real) and its inductance Im Z / omega at
    1 Hz is L_dc (relative 1e-9)."""
    ladder = series.fit(R_DC, L_DC, lambda f: foster_dz(SECTIONS, f))
    z0 = ladder.z(0.0)
    assert z0[0] == approx(R_DC, rel=1e-12)
    assert z0[0].imag == 0.0
    assert ladder.z(1.0)[0].imag / (2 * math.pi) == approx(L_DC, rel=1e-9)


def test_ladder_z_is_the_parallel_rl_network():
    """A hand-built ladder against R_dc + j omega L_s + R L j omega / (R + j omega L) at
    1 GHz, 31.8 GHz (omega tau = 1) and 1 THz (relative 1e-12)."""
    rk, lk = 0.5, 2.5e-12
    ladder = series.Ladder(1.0, 1e-9, ((rk, lk),))
    assert ladder.l_series == approx(1e-9 - lk, rel=1e-12)
    for f in (1e9, rk / lk / (2 * math.pi), 1e12):
        jw = 2j * math.pi * f
        want = 1.0 + jw * (1e-9 - lk) + rk * jw * lk / (rk + jw * lk)
        assert ladder.z(f)[0] == approx(want, rel=1e-12)


def test_fit_refuses_falling_resistance():
    """A non-passive target (R falls with f) raises FitError."""
    def falling(f):
        f = np.asarray(f, dtype=float)
        return -0.5 * f / (f + 1e10) + 0j
    with pytest.raises(series.FitError):
        series.fit(R_DC, L_DC, falling)


def test_fit_refuses_rising_inductance():
    """R rising with L also rising (impossible for a network of resistors and inductors)
    raises FitError."""
    def rising(f):
        w = 2 * math.pi * np.asarray(f, dtype=float)
        x = (w * 1e-11) ** 2 / (1 + (w * 1e-11) ** 2)
        return 0.5 * x + 1j * w * 0.1 * L_DC * x
    with pytest.raises(series.FitError):
        series.fit(R_DC, L_DC, rising)


@pytest.mark.parametrize("r_dc, l_dc", [(0.0, 1e-9), (-1.0, 1e-9), (1.0, 0.0)])
def test_fit_refuses_non_positive_dc_values(r_dc, l_dc):
    with pytest.raises(ValueError):
        series.fit(r_dc, l_dc, lambda f: foster_dz(SECTIONS, f))


# ---- inductance ----------------------------------------------------------------------------

def neumann_coaxial_circles(a: float, b: float, dz: float) -> float:
    """Neumann's mutual inductance of two coaxial circles of radii a, b (um) dz apart, H:
    (mu0 a b / 2) int_0^2pi cos(psi) dpsi / sqrt(a^2 + b^2 + dz^2 - 2 a b cos(psi)), by quad."""
    val = 2 * integrate.quad(
        lambda p: math.cos(p) / math.sqrt(a * a + b * b + dz * dz - 2 * a * b * math.cos(p)),
        0, math.pi, epsabs=0, epsrel=1e-12, limit=400)[0]
    return MU0 * a * b / 2 * val * 1e-6


@pytest.mark.parametrize("a, b, dz", [(50.0, 60.0, 0.0), (50.0, 52.0, 0.0), (40.0, 80.0, 10.0),
                                      (66.0, 66.0, 5.0)])
def test_ring_mutual_matches_neumann_integral(a, b, dz):
    """Maxwell's closed form against the Neumann integral (relative 1e-4)."""
    assert inductance.ring_mutual_l(a, b, dz) == approx(neumann_coaxial_circles(a, b, dz),
                                                               rel=1e-4)


def test_ring_self_matches_grover_round_wire():
    """ring_self_l with a circular section's GMD (radius e^(-1/4)) against Grover's ring of
    round wire mu0 r (ln(8 r / rho_w) - 7/4) (relative 1e-12)."""
    r, wire = 60.0, 2.0
    assert inductance.ring_self_l(r, wire * math.exp(-0.25)) == approx(
        MU0 * r * 1e-6 * (math.log(8 * r / wire) - 1.75), rel=1e-12)


def test_ring_self_is_mutual_at_its_gmd():
    """The GMD method: a ring's self-inductance equals the mutual of two coaxial filaments g
    apart (Neumann integral), g / r = 1/120, relative 1e-4 (the difference is second order
    in g / r)."""
    r, g = 60.0, 0.5
    assert inductance.ring_self_l(r, g) == approx(neumann_coaxial_circles(r, r, g),
                                                          rel=1e-4)


def test_open_turns_zero_gap_is_closed_rings_and_falls_with_gap():
    """open_turns_l with no gap equals rings_l; it falls as the gap grows; a gap as long as
    the innermost turn is refused."""
    d, w, t = [120.0, 140.0], 8.0, T_TM2
    closed = inductance.rings_l(d, w, t)
    assert inductance.open_turns_l(d, w, t, 0.0) == closed
    values = [inductance.open_turns_l(d, w, t, g) for g in (1.0, 5.0, 10.0, 20.0, 50.0)]
    assert values[0] < closed
    assert all(b < a for a, b in zip(values, values[1:])), values
    with pytest.raises(ValueError):
        inductance.open_turns_l(d, w, t, 8 * math.tan(math.pi / 8) * 120.0)


RING_R = 50.0
GMD = 0.2235 * (8.0 + T_TM2)


def test_radial_lead_has_no_mutual_with_ring():
    """A lead along a radius in the ring's plane, pointing at the centre, is perpendicular
    to the ring wherever they are mirror images: M is zero (below 1e-9 of a tangent lead's)."""
    tangent = inductance.lead_ring_m(((RING_R, 60.0, 0.0), (RING_R, -60.0, 0.0)),
                                     (0.0, 0.0, 0.0), RING_R, GMD)
    radial = inductance.lead_ring_m(((200.0, 0.0, 0.0), (80.0, 0.0, 0.0)), (0.0, 0.0, 0.0),
                                    RING_R, GMD)
    assert abs(radial) < 1e-9 * abs(tangent)


def test_tangent_lead_sign_follows_ring_current():
    """A lead tangent to the ring at (r, 0), running -y (with the clockwise current seen
    from +z) has a positive mutual; reversed, the negative of it (relative 1e-12)."""
    p, q = (RING_R, 60.0, 0.0), (RING_R, -60.0, 0.0)
    along = inductance.lead_ring_m((p, q), (0.0, 0.0, 0.0), RING_R, GMD)
    against = inductance.lead_ring_m((q, p), (0.0, 0.0, 0.0), RING_R, GMD)
    assert along > 0
    assert against == approx(-along, rel=1e-12)


def neumann_lead_ring(p0, p1, centre, radius: float) -> float:
    """Neumann mutual of a straight lead p0 -> p1 and a clockwise ring (seen from +z) in the
    plane z = centre z, um -> H: mu0 / (4 pi) int_0^1 int_0^2pi t(phi) . (p1 - p0) / |p(s) -
    c(phi)| dphi ds, t = r (sin phi, -cos phi, 0), by dblquad."""
    x0, y0, z0 = p0
    dx, dy, dz = (p1[0] - x0, p1[1] - y0, p1[2] - z0)
    cx, cy, cz = centre

    def f(phi, s):
        px, py, pz = x0 + s * dx, y0 + s * dy, z0 + s * dz
        qx, qy = cx + radius * math.cos(phi), cy + radius * math.sin(phi)
        dist = math.sqrt((px - qx) ** 2 + (py - qy) ** 2 + (pz - cz) ** 2)
        return radius * (math.sin(phi) * dx - math.cos(phi) * dy) / dist

    val = integrate.dblquad(f, 0, 1, 0, 2 * math.pi, epsabs=0, epsrel=1e-8)[0]
    return MU0 / (4 * math.pi) * val * 1e-6


def test_lead_ring_mutual_matches_neumann_off_plane():
    """A lead 15-20 um above the ring's plane, slanted across it, against the Neumann double
    integral by dblquad, within 1 % (the regularising GMD is 0.01 um, far below the
    distances)."""
    p0, p1, centre = (-30.0, 70.0, 20.0), (60.0, 40.0, 15.0), (0.0, 0.0, 0.0)
    got = inductance.lead_ring_m((p0, p1), centre, RING_R, 0.01)
    assert got == approx(neumann_lead_ring(p0, p1, centre, RING_R), rel=0.01)


@pytest.mark.parametrize("dist, w", [(1.05, 1.0), (1.5, 1.0), (3.0, 1.0), (12.0, 8.0),
                                     (10.0, 1.0)])
def test_strip_gmd_matches_log_integral(dist, w):
    """strip_gmd against exp((1 / w^2) int int ln |x - y|) over two coplanar strips of width
    w, centres dist apart, by dblquad (relative 1e-4)."""
    val = integrate.dblquad(lambda y, x: math.log(abs(x - y)), -w / 2, w / 2,
                            dist - w / 2, dist + w / 2, epsabs=0, epsrel=1e-10)[0]
    assert inductance.strip_gmd(dist, w) == approx(math.exp(val / (w * w)), rel=1e-4)


@pytest.mark.parametrize("dist, w", [(1.0, 1.0), (0.5, 1.0), (2.0, 0.0)])
def test_strip_gmd_refuses_overlap(dist, w):
    with pytest.raises(ValueError):
        inductance.strip_gmd(dist, w)
