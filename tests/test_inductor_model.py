"""The inductor2 model (dalnac.inductor) against independent methods, at every spiral the
project draws: the three inductor cells, the LNA's four spirals and the kit's published EM
example (dalnac.inductor.report.SPIRALS).

Each independent check (dalnac.inductor.checks: a filament solve of the drawn polygons for L,
the leads' L, R_dc and R at 1, 4 and 10 GHz; kpex on a copy cut once per turn for the
capacitances; ngspice on the model's own subcircuit) is run on each spiral, shown to fail on a
factor of 2 and just past its limit on each side, and held to its listed misses. The model's
parts are checked against hand numbers (the ITF stack, areas, the substrate network), and the
network against its own properties (reciprocity, passivity, its DC and low-frequency limits).
"""
from __future__ import annotations

import dataclasses
import math
import re

import klayout.db as kdb
import numpy as np
import pytest
import skrf

from dalnac import pdk
from dalnac.benches.runner import BenchError
from dalnac.inductor import (capacitance, checks, crowding, geometry, inductance, model,
                             path, report, series, sizing, twoport)

TARGETS_H = (0.3e-9, 1e-9, 2.5e-9)
MAX_OUTER_UM = 200.0
EPS0 = 8.8541878128e-12
MU0 = 4e-7 * math.pi


@pytest.fixture(scope="module")
def sized() -> dict:
    """target -> (candidate, drawn spiral, model)."""
    out = {}
    for target in TARGETS_H:
        cand = sizing.size(target, max_outer_um=MAX_OUTER_UM)
        drawn = geometry.draw(cand.w, cand.s, cand.d, cand.nr_r)
        out[target] = (cand, drawn, model.build(drawn))
    return out


SERIES_R = re.compile(r"^R\d+$")
SERIES_RK = re.compile(r"^RK\d+_\d+$")
SERIES_L = re.compile(r"^L(S\d+|K\d+_\d+)$")


def scaled(text: str, patterns: tuple[re.Pattern, ...], factor: float) -> str:
    """A copy of a subcircuit text with the value of each element whose name matches one of
    ``patterns`` scaled by ``factor``."""
    out = []
    for line in text.splitlines():
        parts = line.split()
        if parts and not line.startswith(("*", ".")) \
                and any(p.match(parts[0].upper()) for p in patterns):
            parts[-1] = repr(float(parts[-1]) * factor)
        out.append(" ".join(parts))
    return "\n".join(out) + "\n"


def values(text: str) -> dict[str, float]:
    """Element name -> value of a subcircuit text."""
    return {ln.split()[0].upper(): float(ln.split()[-1]) for ln in text.splitlines()
            if ln.strip() and not ln.startswith(("*", "."))}


# ---- kit facts read for the model ----------------------------------------------------------

def hand_t_over_er_to_tm2() -> float:
    """The ITF's dielectrics from the silicon to TopMetal2's bottom, t / er summed by hand (um)."""
    return 0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + (0.64 + 0.92 + 3 * 1.03 + 1.34 + 4.8) / 4.1


def test_itf_stack_places_the_top_metals():
    assert pdk.conductor_height("TopMetal2") == pytest.approx((11.63, 3.0))
    assert pdk.conductor_height("TopMetal1") == pytest.approx((6.83, 2.0))
    assert pdk.dielectric_t_over_er(0.0, 11.63) == pytest.approx(hand_t_over_er_to_tm2())
    assert pdk.dielectric_t_over_er(8.83, 11.63) == pytest.approx(2.8 / 4.1)


@pytest.mark.parametrize("text", [
    "CONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011 }\nDIELECTRIC ox {THICKNESS=1.0 ER=4.1 }\n",
    "DIELECTRIC ox {THICKNESS=abc ER=4.1 }\nCONDUCTOR TopMetal2 {THICKNESS=3.0 }\n",
    "DIELECTRIC ox {THICKNESS=1.0 }\nCONDUCTOR TopMetal2 {THICKNESS=3.0 }\n",
    "",
], ids=["conductor-on-top", "garbled-thickness", "no-permittivity", "empty"])
def test_itf_stack_refuses_a_garbled_file(tmp_path, monkeypatch, text):
    bad = tmp_path / "bad.itf"
    bad.write_text(text)
    monkeypatch.setattr(pdk, "itf_path", lambda: bad)
    pdk.itf_stack.cache_clear()
    try:
        with pytest.raises(pdk.KitError):
            pdk.itf_stack()
            pdk.conductor_height("TopMetal2")
    finally:
        pdk.itf_stack.cache_clear()


def test_itf_stack_refuses_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(pdk, "itf_path", lambda: tmp_path / "none.itf")
    pdk.itf_stack.cache_clear()
    try:
        with pytest.raises(pdk.KitError):
            pdk.itf_stack()
    finally:
        pdk.itf_stack.cache_clear()


# ---- the drawn geometry ------------------------------------------------------------------

@pytest.mark.parametrize("nr_r,least", [(1, 14.76), (2, 25.84), (3, 45.53), (5, 45.53)])
def test_least_d_read_from_the_pcell(nr_r, least):
    """The least d for w = 2 um, s = 2.1 um as measured in shared/kit-notes.md."""
    assert geometry.least_d(2.0, 2.1, nr_r) == pytest.approx(least, abs=0.005)


LEAST_D_CASES = [(w, s, nr) for w in (2.0, 7.0, 20.0) for s in (2.1, 3.5) for nr in (1, 2, 3, 6)]


@pytest.mark.parametrize("w,s,nr_r", LEAST_D_CASES)
def test_sizing_least_d_is_the_kit_rule_and_the_pcell_agrees(w, s, nr_r):
    """The PCell's least d read back agrees with pdk.inductor_min_d_um (within 1 nm); the
    sizing asks that rule rounded up onto the 0.01 um step, and the PCell draws it as asked."""
    rule = pdk.inductor_min_d_um(w, s, nr_r)
    assert geometry.least_d(w, s, nr_r) == pytest.approx(rule, abs=0.0011)
    asked = sizing.least_d(w, s, nr_r)
    assert rule - 1e-9 <= asked < rule + geometry.GRID_UM
    assert geometry.draw(w, s, asked, nr_r).d_in == pytest.approx(asked, abs=0.0011)


def test_sizing_takes_its_least_d_from_the_kit_rule(monkeypatch):
    """With the rule raised by 7 um no candidate (0.3 nH, two turns) is drawn under it; with the
    kit's rule some are."""
    def below(found, shift):
        return [c for c in found if c.d < pdk.inductor_min_d_um(c.w, c.s, c.nr_r) + shift - 1e-9]
    found = sizing.candidates(0.3e-9, turns=(2,))
    assert below(found, 7.0)
    real = pdk.inductor_min_d_um
    monkeypatch.setattr(pdk, "inductor_min_d_um", lambda w, s, n: real(w, s, n) + 7.0)
    raised = sizing.candidates(0.3e-9, turns=(2,))
    assert raised and not below(raised, 0.0)


def test_sizing_fails_when_the_rule_is_below_the_pcells_least(monkeypatch):
    """A least d 1 um under the PCell's is drawn larger than asked: a SizingError, never a
    spiral sized on a d the PCell does not draw."""
    real = pdk.inductor_min_d_um
    monkeypatch.setattr(pdk, "inductor_min_d_um", lambda w, s, n: real(w, s, n) - 1.0)
    with pytest.raises(sizing.SizingError, match="the PCell drew"):
        sizing.size(1e-9, turns=(2,), widths_um=(5.0,))


def test_drawn_diameters():
    drawn = geometry.draw(5.0, 2.1, 60.0, 2)
    assert drawn.d_in == pytest.approx(60.0)
    # turns 2 (w + s + 0.01) apart in diameter (the PCell's step)
    assert drawn.d_out == pytest.approx(60.0 + 2 * 2 * 5.0 + 2 * (2.1 + 0.01))
    assert [x1 - x0 for x0, x1 in drawn.turns] == pytest.approx([5.0, 5.0])


@pytest.mark.parametrize("nr_r", [1, 2, 3, 4])
def test_centre_path_runs_from_la_to_lb(nr_r):
    drawn = geometry.draw(6.0, 2.1, 100.0, nr_r)
    segs = path.centre_path(drawn)
    for s, t in zip(segs, segs[1:]):
        assert s.b == pytest.approx(t.a, abs=1e-6)
    la, lb = drawn.pins["LA"], drawn.pins["LB"]
    assert la.left * 1e-3 < segs[0].a[0] < la.right * 1e-3 and segs[0].a[1] == pytest.approx(-1)
    assert lb.left * 1e-3 < segs[-1].b[0] < lb.right * 1e-3 and segs[-1].b[1] == pytest.approx(-1)
    vias = [s for s in segs if s.layer == "TopVia2"]
    assert len(vias) == (0 if nr_r == 1 else 2 * nr_r)
    metal = sum(s.length for s in segs if s.layer != "TopVia2")
    area = (drawn.tm2.area() + drawn.tm1.area()) * 1e-6
    assert metal == pytest.approx(area / 6.0, rel=0.03, abs=0)


@pytest.mark.parametrize("layer", ["tv2", "tm1"])
def test_centre_path_fails_on_a_drawing_without_a_layer(layer):
    drawn = dataclasses.replace(geometry.draw(6.0, 2.1, 100.0, 3), **{layer: kdb.Region()})
    with pytest.raises(geometry.GeometryError):
        path.centre_path(drawn)




# ---- the model's parts against hand numbers -------------------------------------------------

def test_subckt_holds_the_model(sized):
    for _cand, _drawn, m in sized.values():
        v = values(m.subckt("x"))
        n = m.sections
        assert sum(val for k, val in v.items() if SERIES_R.match(k)) == pytest.approx(
            m.r_dc, rel=1e-6, abs=0)
        assert sum(val for k, val in v.items() if SERIES_L.match(k)) == pytest.approx(
            m.l_h, rel=1e-6, abs=0)
        assert sum(v[f"COX{k}"] for k in range(n + 1)) == pytest.approx(m.c_sub_f, rel=1e-6, abs=0)
        assert sum(val for k, val in v.items() if k.startswith("CC")) == pytest.approx(
            sum(c for _i, _j, c in m.couplings), rel=1e-6, abs=0)
        assert 1 / sum(1 / v[f"RSI{k}"] for k in range(n + 1)) == pytest.approx(
            1 / sum(1 / r for r in m.rsi_ohm), rel=1e-6, abs=0)


def test_series_branch_of_the_subckt_is_the_ladder(sized):
    """Each section's R, R-L terms and L from the subcircuit text, in series, against
    Model.z_series at 1-20 GHz."""
    _cand, _drawn, m = sized[2.5e-9]
    v = values(m.subckt("x"))
    for f in (1e9, 4e9, 10e9, 20e9):
        jw = 2j * math.pi * f
        z = 0j
        for k in range(m.sections):
            z += v[f"R{k}"] + jw * v[f"LS{k}"]
            j = 1
            while f"RK{k}_{j}" in v:
                rk, lk = v[f"RK{k}_{j}"], v[f"LK{k}_{j}"]
                z += rk * jw * lk / (rk + jw * lk)
                j += 1
        assert z.real == pytest.approx(m.r_ac(f)[0], rel=1e-6, abs=0)
        assert z.imag == pytest.approx(m.z_series(f)[0].imag, rel=1e-6, abs=0)


def test_ladder_holds_the_crowding_and_eddy_figures(sized):
    """The ladder's R(f) against the crowding solve of the turns and the eddy loss, evaluated
    here at frequencies off the fit's grid (1, 4, 10 GHz), within series.FIT_REL_TOL."""
    for _cand, drawn, m in sized.values():
        spans = tuple((float(a), float(b)) for a, b in drawn.turns)
        t2 = pdk.conductor_height("TopMetal2")[1]
        rho2 = pdk.sheet_ohm("TopMetal2") * t2 * 1e-6
        ratio, _dl = crowding.resistance_ratio(spans, t2, rho2, [1e9, 4e9, 10e9])
        diam = np.array([a + b for a, b in spans])
        r_tm2 = m.r_dc_ohm["TopMetal2"] * (ratio @ (diam / diam.sum()))
        r_tm1 = np.zeros(3)
        if m.r_dc_ohm["TopMetal1"] > 0:
            t1 = pdk.conductor_height("TopMetal1")[1]
            lone, _ = crowding.resistance_ratio(((0.0, drawn.w),), t1,
                                                pdk.sheet_ohm("TopMetal1") * t1 * 1e-6,
                                                [1e9, 4e9, 10e9], ring=False)
            r_tm1 = m.r_dc_ohm["TopMetal1"] * lone[:, 0]
        w = 2 * math.pi * np.array([1e9, 4e9, 10e9])
        want = r_tm2 + r_tm1 + m.r_dc_ohm["TopVia2"] + m.k_eddy * w ** 2
        assert m.r_ac([1e9, 4e9, 10e9]) == pytest.approx(want, rel=series.FIT_REL_TOL, abs=0)


def test_c_sub_area_against_the_drawn_area(sized):
    """The area term of the capacitance to the silicon against the drawn TopMetal2 (where no
    TopMetal1 lies under it) and TopMetal1 areas over the ITF's dielectrics summed by hand."""
    for _cand, drawn, m in sized.values():
        c2 = EPS0 * 1e-6 / hand_t_over_er_to_tm2()
        c1 = EPS0 * 1e-6 / (hand_t_over_er_to_tm2() - 4.8 / 4.1)
        hand = c2 * (drawn.tm2 - drawn.tm1).area() * 1e-6 + c1 * drawn.tm1.area() * 1e-6
        assert m.c_sub_area_f == pytest.approx(hand, rel=1e-6, abs=0)
        assert m.c_sub_f == pytest.approx(m.c_sub_area_f + m.c_sub_fringe_f, rel=1e-9, abs=0)


def test_turn_coupling_against_the_facing_length(sized, tmp_path):
    """The model's neighbouring-turn coupling over capacitance.c_tt is the facing length its
    centre path finds; kpexcap measures the facing length of the drawing itself (its own
    reader): within 5 %, crossings and the cut's ends aside."""
    from dalnac.inductor import kpexcap
    _cand, drawn, m = sized[2.5e-9]
    pitch = drawn.turns[1][0] - drawn.turns[0][0]
    pairs = model.facing_pairs(path.centre_path(drawn), pitch, drawn.w)
    length = sum(p[2] for p in pairs)
    cut = kpexcap.cut_copy(tmp_path / "cut", params=kpexcap.spiral_params(
        drawn.w, drawn.s, drawn.d_in, drawn.nr_r))
    facing = sum(kpexcap.facing_lengths_um(cut, pitch - drawn.w + 0.1).values())
    assert length == pytest.approx(facing, rel=0.05, abs=0)
    c_pairs = capacitance.c_tt(drawn.w, pitch - drawn.w, 3.0) * length
    assert c_pairs < m.c_tt_f < 1.2 * c_pairs


def test_substrate_network_by_hand(sized):
    for _cand, drawn, m in sized.values():
        rho = 0.5                                       # 50 ohm cm
        r = math.sqrt(2 * (math.sqrt(2) - 1) / math.pi) * drawn.d_out * 1e-6
        assert 1 / sum(1 / x for x in m.rsi_ohm) == pytest.approx(rho / (4 * r), rel=1e-9, abs=0)
        for rsi, csi in zip(m.rsi_ohm, m.csi_f):
            assert rsi * csi == pytest.approx(rho * EPS0 * 11.7, rel=1e-9, abs=0)
        shares = np.array(m.cox_f) / m.c_sub_f
        assert np.array(m.rsi_ohm) * shares == pytest.approx(
            np.full(len(shares), rho / (4 * r)), rel=1e-9, abs=0)


def test_one_turn_gap_is_taken_out():
    """A one-turn spiral: the ring with the leads' gap taken out and the leads added is below
    the closed ring plus the leads (the gap counted twice), by 2 g/P of the ring less the gap
    bar's own partial inductance."""
    drawn = geometry.draw(20.0, 2.1, 136.09, 1)
    p = path.centre_path(drawn)
    gap = math.dist(p[0].b[:2], p[-1].a[:2])
    centre = drawn.turns[0][0] + drawn.turns[0][1]
    closed = inductance.rings_l([centre], 20.0, 3.0)
    opened = inductance.open_turns_l([centre], 20.0, 3.0, gap)
    share = 2 * gap / (inductance.OCTAGON_PERIMETER * centre)
    assert opened == pytest.approx(closed * (1 - share) + inductance.bar_l(gap, 20.0, 3.0),
                                   rel=1e-12, abs=0)
    assert 0.05 < 1 - opened / closed < 0.10


def test_strip_gmd_against_grover():
    """Two touching strips (d = w): g = w 4 e^-1.5 = 0.8925 w; far apart: g -> d."""
    assert inductance.strip_gmd(8.0 + 1e-9, 8.0) == pytest.approx(0.8925 * 8.0, rel=1e-3, abs=0)
    assert inductance.strip_gmd(1000.0, 2.0) == pytest.approx(1000.0, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        inductance.strip_gmd(2.0, 3.0)


# ---- the network ---------------------------------------------------------------------------

@pytest.mark.parametrize("f_hz", [1e9, 10e9, 30e9])
def test_network_is_reciprocal_and_passive(sized, f_hz):
    for _cand, _drawn, m in sized.values():
        y = m.y3(f_hz)
        assert y == pytest.approx(y.T, rel=1e-9, abs=1e-15)
        assert np.linalg.eigvalsh((y + y.conj().T) / 2).min() > -1e-12


def test_network_limits_at_low_frequency(sized):
    """With the substrate open, the one-port LA-LB at 1 kHz is R_dc, and at 1 MHz its
    inductance is the DC L (the capacitances carry nothing there)."""
    for _cand, _drawn, m in sized.values():
        assert m.z_diff(1e3)[0].real == pytest.approx(m.r_dc, rel=1e-6, abs=0)
        assert m.z_diff(1e6)[0].imag / (2 * math.pi * 1e6) == pytest.approx(m.l_h, rel=1e-3, abs=0)


def test_pi_reproduces_the_two_port(sized):
    _cand, _drawn, m = sized[1e-9]
    for f in (1e9, 4e9, 20e9):
        zs, ya, yb = m.pi(f)
        y = m.y2(f)
        assert (1 / zs + ya) == pytest.approx(y[0, 0], rel=1e-9, abs=0)
        assert (1 / zs + yb) == pytest.approx(y[1, 1], rel=1e-9, abs=0)
        assert -1 / zs == pytest.approx(y[0, 1], rel=1e-9, abs=0)


def test_self_resonance_falls_with_capacitance(sized):
    """Twice the capacitance to the silicon and between the turns: the self-resonance falls
    by about sqrt 2 (between 1.2 and 1.5 times lower)."""
    _cand, _drawn, m = sized[2.5e-9]
    more = dataclasses.replace(m, cox_f=tuple(2 * c for c in m.cox_f),
                               csi_f=tuple(2 * c for c in m.csi_f),
                               rsi_ohm=tuple(r / 2 for r in m.rsi_ohm),
                               couplings=tuple((i, j, 2 * c) for i, j, c in m.couplings))
    assert 1.2 < m.f_sr() / more.f_sr() < 1.5


# ---- independent checks on every spiral -------------------------------------------------------

@pytest.mark.flow
@pytest.mark.parametrize("name", report.SPIRALS)
def test_filament_checks_hold(spiral_checks, name):
    """L, the leads' L, R_dc and R at 1, 4, 10 GHz within their limits on every spiral."""
    m, fil, _caps = spiral_checks(name)
    found = checks.require(checks.vs_filament(m, fil))
    assert [c.name for c in found] == ["L", "L_lead", "R_dc", "R(1 GHz)", "R(4 GHz)",
                                       "R(10 GHz)"]


@pytest.mark.flow
@pytest.mark.parametrize("name", report.SPIRALS)
def test_kpex_checks_and_the_listed_miss(spiral_checks, name):
    """The capacitance to the silicon within its limit on every spiral; the turns' mutual
    capacitance of every spiral of two turns or more is the listed miss C_turns: kpex's is
    less than half the model's (its sidewall halved twice), never within the limit."""
    m, _fil, caps = spiral_checks(name)
    found = {c.name: c for c in checks.vs_kpex(m, caps)}
    assert found["C_sub"].ok, found["C_sub"]
    if m.nr_r == 1:
        assert set(found) == {"C_sub"}
    else:
        miss = found["C_turns"]
        assert not miss.ok and miss.error > 1.0, miss
        assert "C_turns" in report.LISTED_MISSES


def _scaled_ladder(m: model.Model, factor: float) -> model.Model:
    lad = m.ladder
    return dataclasses.replace(m, r_dc_ohm={k: v * factor for k, v in m.r_dc_ohm.items()},
                               ladder=series.Ladder(lad.r_dc * factor, lad.l_dc,
                                                    tuple((r * factor, l * factor)
                                                          for r, l in lad.sections)))


PLANTS = {
    "L": lambda m, x: dataclasses.replace(m, l_spiral_h=m.l_spiral_h * x,
                                          l_lead_h=m.l_lead_h * x, m_lead_h=m.m_lead_h * x),
    "L_lead": lambda m, x: dataclasses.replace(m, l_lead_h=m.l_lead_h * x),
    "R_dc": lambda m, x: _scaled_ladder(m, x),
    "R(1 GHz)": lambda m, x: _scaled_ladder(m, x),
    "R(4 GHz)": lambda m, x: _scaled_ladder(m, x),
    "R(10 GHz)": lambda m, x: _scaled_ladder(m, x),
    "C_sub": lambda m, x: dataclasses.replace(m, cox_f=tuple(c * x for c in m.cox_f)),
}
"""A copy of a model with the figure a check compares scaled by x."""


def _found(m, fil, caps) -> dict:
    return {c.name: c for c in checks.vs_filament(m, fil) + checks.vs_kpex(m, caps)}


@pytest.mark.flow
@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("figure", sorted(PLANTS))
def test_each_check_fails_on_a_factor_of_2(spiral_checks, figure, factor):
    """On every spiral, the figure doubled or halved in a copy of the model fails its check."""
    for name in report.SPIRALS:
        m, fil, caps = spiral_checks(name)
        bad = PLANTS[figure](m, factor)
        assert not _found(bad, fil, caps)[figure].ok, (name, figure, factor)


@pytest.mark.flow
@pytest.mark.parametrize("edge,ok", [(1 - 1e-6, True), (1 + 1e-6, False)])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("figure", sorted(PLANTS))
def test_each_check_on_each_side_of_its_limit(spiral_checks, figure, sign, edge, ok):
    """The figure set just inside and just past its limit, above and below the reference, on
    one spiral (ind_1n0): only the check of that figure moves across."""
    m, fil, caps = spiral_checks("ind_1n0")
    c = _found(m, fil, caps)[figure]
    want = c.reference * (1 + sign * c.rel_tol * edge)
    planted = PLANTS[figure](m, want / c.value)
    assert _found(planted, fil, caps)[figure].ok is ok


# ---- the subcircuit in ngspice against the closed forms -----------------------------------

@pytest.mark.flow
@pytest.mark.parametrize("target", TARGETS_H)
def test_twoport_against_closed_form(sized, target, tmp_path):
    _cand, _drawn, m = sized[target]
    found = checks.require(checks.vs_twoport(m, tmp_path))
    assert [c.name for c in found] == ["L(1 GHz)", "Q(1 GHz)", "f_SR"]


COX_CC = re.compile(r"^(COX\d+|CC\d+_\d+|CSI\d+)$")


@pytest.mark.flow
@pytest.mark.parametrize("patterns,factor,failing", [
    ((SERIES_L,), 2.0, {"L(1 GHz)", "Q(1 GHz)", "f_SR"}),
    ((SERIES_L,), 0.5, {"L(1 GHz)", "Q(1 GHz)", "f_SR"}),
    ((SERIES_R, SERIES_RK), 2.0, {"Q(1 GHz)"}),
    ((COX_CC,), 2.0, {"f_SR"}),
], ids=["L-doubled", "L-halved", "R-doubled", "C-doubled"])
def test_twoport_check_fails_on_a_factor_of_2(sized, tmp_path, patterns, factor, failing):
    _cand, _drawn, m = sized[1e-9]
    text = scaled(m.subckt(twoport.CELL), patterns, factor)
    found = checks.vs_twoport(m, tmp_path, subckt=text)
    assert {c.name for c in found if not c.ok} == failing
    with pytest.raises(checks.CheckError):
        checks.require(found)


@pytest.mark.parametrize("f_hz,start", [(1e9, 1e8), (4e9, 4e7), (5e8, 5e7), (1e8, 1e8)])
def test_twoport_sweep_puts_the_check_frequency_on_its_grid(f_hz, start):
    got = twoport.sweep_start(f_hz)
    assert got == pytest.approx(start, rel=1e-12, abs=0) and got <= twoport.F_START_HZ * (1 + 1e-12)
    steps = math.log10(f_hz / got) * twoport.POINTS_PER_DECADE
    assert steps == pytest.approx(round(steps), abs=1e-9)


@pytest.mark.flow
def test_twoport_at_4ghz_against_closed_form(sized, tmp_path):
    """The two-port rows the cell report runs: at the sizing's 4 GHz."""
    _cand, _drawn, m = sized[2.5e-9]
    found = checks.require(checks.vs_twoport(m, tmp_path, f_hz=4e9))
    assert [c.name for c in found] == ["L(4 GHz)", "Q(4 GHz)", "f_SR"]
    assert found[1].value == pytest.approx(m.q(4e9)[0], rel=1e-12, abs=0)


@pytest.mark.flow
def test_twoport_without_the_subcircuit_fails(tmp_path):
    with pytest.raises(BenchError):
        twoport.simulate("* nothing\n", tmp_path)


def _touchstone(tmp_path, f, y11) -> str:
    """A 2-port Touchstone file with this Y11 (port 2 a lone 50 ohm to ground)."""
    y = np.zeros((f.size, 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 1, 1] = y11, 1 / 50.0
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=skrf.network.y2s(y, 50),
                       z0=50)
    net.write_touchstone(str(tmp_path / "t"))
    return str(tmp_path / "t.s2p")


def test_twoport_reads_the_lowest_self_resonance(tmp_path):
    """Im Y11 falls through zero at 2 and 10 GHz (Im Z11 rises there: not a self-resonance)
    and rises through it at 5 and 20 GHz: 5 GHz is reported."""
    f = np.geomspace(1e8, 1e11, 121)
    lf = np.log(f)
    b = 1e-3 * np.prod([lf - math.log(fk) for fk in (2e9, 5e9, 10e9, 20e9)], axis=0)
    figs = twoport.figures(_touchstone(tmp_path, f, 1e-3 + 1j * b))
    assert figs.f_sr_hz == pytest.approx(5e9, rel=1e-3, abs=0)


def test_twoport_without_a_self_resonance_fails(tmp_path):
    f = np.geomspace(1e8, 1e11, 121)
    with pytest.raises(BenchError):
        twoport.figures(_touchstone(tmp_path, f, 1e-3 - 1j / (2 * np.pi * f * 1e-9)))


def test_twoport_off_grid_frequency_fails(tmp_path):
    f = np.geomspace(1.1e8, 1e11, 100)
    with pytest.raises(BenchError):
        twoport.figures(_touchstone(tmp_path, f, 1e-3 + 1j * (f - 5e9) * 1e-12))


def test_twoport_garbled_touchstone_fails(tmp_path):
    bad = tmp_path / "bad.s2p"
    bad.write_text("# Hz S RI R 50\n1e9 0.1 0.2 garbled\n")
    with pytest.raises(BenchError):
        twoport.figures(bad)
    with pytest.raises(BenchError):
        twoport.figures(tmp_path / "missing.s2p")


# ---- the comparison's limits ---------------------------------------------------------------

@pytest.mark.parametrize("ratio,ok", [(1.1 + 1e-9, False), (0.9 - 1e-9, False),
                                      (1.1 - 1e-9, True), (0.9 + 1e-9, True)])
def test_comparison_limit_on_each_side(ratio, ok):
    assert checks.compare("x", 2.0 * ratio, 2.0, 0.1).ok is ok


def test_require_names_the_one_failing_item():
    found = [checks.compare("a", 1.0, 1.0, 0.05), checks.compare("b", 1.06, 1.0, 0.05),
             checks.compare("c", 0.99, 1.0, 0.05)]
    with pytest.raises(checks.CheckError, match=r"^b: "):
        checks.require(found)
    with pytest.raises(checks.CheckError):
        checks.require([])


@pytest.mark.parametrize("value,ref", [(math.nan, 1.0), (1.0, 0.0), (1.0, -1.0), (1.0, math.inf)])
def test_comparison_refuses_what_it_cannot_judge(value, ref):
    with pytest.raises(checks.CheckError):
        checks.compare("x", value, ref, 0.1)


# ---- sizing --------------------------------------------------------------------------------

@pytest.mark.parametrize("target", TARGETS_H)
def test_sizing_meets_the_target_within_the_area(sized, target):
    cand, drawn, m = sized[target]
    assert cand.l_h == pytest.approx(target, rel=sizing.L_REL_TOL, abs=0)
    assert drawn.d_in == pytest.approx(cand.d, abs=geometry.GRID_UM / 2)
    assert drawn.d_out <= MAX_OUTER_UM
    assert cand.q == pytest.approx(m.q(sizing.F_Q_HZ)[0], rel=1e-9, abs=0)


def test_sizing_takes_the_highest_q_in_either_order():
    def cand(q: float, d_out: float) -> sizing.Candidate:
        return sizing.Candidate(w=2, s=2.1, d=50, nr_r=2, l_h=1e-9, q=q, f_q_hz=4e9,
                                d_out=d_out)
    lo, hi = cand(10.0, 100.0), cand(12.0, 150.0)
    assert sizing.best([lo, hi]) == hi and sizing.best([hi, lo]) == hi
    small, big = cand(12.0, 100.0), cand(12.0, 150.0)
    assert sizing.best([small, big]) == small and sizing.best([big, small]) == small
    with pytest.raises(sizing.SizingError):
        sizing.best([])


def test_a_tighter_area_gives_a_smaller_spiral_of_lower_q(sized):
    cand = sized[1e-9][0]
    tight = sizing.size(1e-9, max_outer_um=cand.d_out - 20)
    assert tight.d_out <= cand.d_out - 20 and tight.q <= cand.q


def test_sizing_fails_when_nothing_fits():
    with pytest.raises(sizing.SizingError):
        sizing.size(1e-9, max_outer_um=30.0)


# ---- independence ----------------------------------------------------------------------------

MODEL_MODULES = {f"dalnac.inductor.{m}" for m in (
    "model", "path", "geometry", "inductance", "crowding", "eddy", "series", "capacitance",
    "field2d", "sizing")}


@pytest.mark.parametrize("module", ["filament", "kpexcap", "reference", "twoport"])
def test_independent_checks_import_nothing_of_the_model(module):
    """Imported alone in a fresh interpreter, an independent check loads none of the model's
    modules (its formulas, centre path or geometry reader)."""
    import subprocess
    import sys
    code = (f"import sys, dalnac.inductor.{module}; "
            "print(' '.join(sorted(m for m in sys.modules if m.startswith('dalnac'))))")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                         check=True).stdout.split()
    assert f"dalnac.inductor.{module}" in out
    assert not MODEL_MODULES & set(out), sorted(MODEL_MODULES & set(out))
