"""The inductor2 model (dalnac.inductor) against independent methods, at three sized spirals.

The spirals are sized by dalnac.inductor.sizing for 0.3, 1 and 2.5 nH within an outer diameter
of 200 um. Each cross-check (L against a partial-inductance sum, DC R against a square count,
closed-form Q, L and self-resonance against an ngspice two-port) is run on all three and is
shown to fail on a factor of 2 planted in a copy of the model or of its subcircuit text.
"""
from __future__ import annotations

import dataclasses
import math

import klayout.db as kdb
import numpy as np
import pytest
import skrf

from dalnac import pdk
from dalnac.benches.runner import BenchError
from dalnac.inductor import checks, geometry, model, partial, path, sizing, squares, twoport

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


def scaled(text: str, prefixes: tuple[str, ...], factor: float) -> str:
    """A copy of a subcircuit text with the value of each element named ``prefixes``* scaled."""
    out = []
    for line in text.splitlines():
        parts = line.split()
        if parts and not line.startswith(("*", ".")) and parts[0].upper().startswith(prefixes):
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
    assert metal == pytest.approx(area / 6.0, rel=0.03)


@pytest.mark.parametrize("layer", ["tv2", "tm1"])
def test_centre_path_fails_on_a_drawing_without_a_layer(layer):
    drawn = dataclasses.replace(geometry.draw(6.0, 2.1, 100.0, 3), **{layer: kdb.Region()})
    with pytest.raises(geometry.GeometryError):
        path.centre_path(drawn)


# ---- element values against hand numbers -------------------------------------------------

def test_subckt_holds_the_model(sized):
    for _cand, _drawn, m in sized.values():
        v = values(m.subckt("x"))
        dc_l = v["LS"] + sum(val for k, val in v.items() if k.startswith("LK"))
        assert dc_l == pytest.approx(m.l_h, rel=1e-6)
        assert v["R0"] == pytest.approx(m.r_dc, rel=1e-6)
        assert v["CS"] == pytest.approx(m.cs_f, rel=1e-6)
        assert (v["COX1"], v["COX2"]) == pytest.approx(m.cox_f, rel=1e-6)


def test_skin_ladder_matches_the_slab_expression(sized):
    """The subcircuit's series branch (R0, R-L sections, LS) against x coth x at 1-20 GHz."""
    _cand, _drawn, m = sized[2.5e-9]
    v = values(m.subckt("x"))
    for f in (1e9, 4e9, 10e9, 20e9):
        jw = 2j * math.pi * f
        z = v["R0"] + jw * v["LS"]
        k = 1
        while f"RK{k}" in v:
            z += v[f"RK{k}"] * jw * v[f"LK{k}"] / (v[f"RK{k}"] + jw * v[f"LK{k}"])
            k += 1
        assert z.real == pytest.approx(m.r_ac(f)[0], rel=0.005)
        assert z.imag == pytest.approx(m.z_series(f)[0].imag, rel=0.001)


def test_q_matches_yue_wong_expression(sized):
    """Q = (w Ls / Rs) Rp / (Rp + ((w Ls / Rs)^2 + 1) Rs) (1 - Rs^2 (Cs + Cp) / Ls
    - w^2 Ls (Cs + Cp)), Rp and Cp the shunt branch in parallel form (Yue and Wong)."""
    for _cand, _drawn, m in sized.values():
        for f in (1e9, 4e9, 10e9):
            w = 2 * math.pi * f
            z = m.z_series(f)[0]
            rs, ls = z.real, z.imag / w
            cox, rsi, csi = m.cox_f[0], m.rsi_ohm[0], m.csi_f[0]
            rp = 1 / (w * w * cox * cox * rsi) + rsi * (cox + csi) ** 2 / cox ** 2
            cp = cox * (1 + w * w * (cox + csi) * csi * rsi ** 2) \
                / (1 + w * w * (cox + csi) ** 2 * rsi ** 2)
            q = (w * ls / rs) * rp / (rp + ((w * ls / rs) ** 2 + 1) * rs) \
                * (1 - rs ** 2 * (m.cs_f + cp) / ls - w * w * ls * (m.cs_f + cp))
            assert m.q(f)[0] == pytest.approx(q, rel=1e-6)


def test_cox_against_the_drawn_area(sized):
    """Cox1 + Cox2 against the drawn metal areas over plate insulators summed by hand."""
    for _cand, drawn, m in sized.values():
        c2 = EPS0 * 1e-6 / hand_t_over_er_to_tm2()
        c1 = EPS0 * 1e-6 / (hand_t_over_er_to_tm2() - 4.8 / 4.1)
        hand = c2 * drawn.tm2.area() * 1e-6 + c1 * drawn.tm1.area() * 1e-6
        assert sum(m.cox_f) == pytest.approx(hand, rel=0.05)
        assert m.cox_f[0] == pytest.approx(m.cox_f[1], rel=0.1)


def test_cs_of_a_two_turn_spiral_by_hand():
    """Two leads under the outer turn (LA and LB against the path's middle) and one crossover
    (a quarter against three quarters of the path): three w x w overlaps, each at (1/2)^2."""
    m = model.model(14.0, 2.1, 126.39, 2)
    hand = 3 * 14.0 ** 2 * 0.25 * EPS0 * 4.1 / 2.8e-6 * 1e-12
    assert m.cs_f == pytest.approx(hand, rel=0.15)


def test_substrate_network_by_hand(sized):
    for _cand, drawn, m in sized.values():
        rho = 0.5                                       # 50 ohm cm
        r = math.sqrt(2 * (math.sqrt(2) - 1) / math.pi) * drawn.d_out * 1e-6
        assert m.rsi_ohm[0] == pytest.approx(2 * rho / (4 * r), rel=1e-9)
        assert m.rsi_ohm[0] * m.csi_f[0] == pytest.approx(rho * EPS0 * 11.7, rel=1e-9)


# ---- the partial-inductance sum against textbook loops -------------------------------------

def test_partial_sum_against_textbook_cases():
    seg = path.Segment
    a = seg((0, 0, 0), (100, 0, 0), "TopMetal2", 5.0, 3.0)
    b = seg((0, 10, 0), (100, 10, 0), "TopMetal2", 5.0, 3.0)
    c = seg((100, 0, 0), (100, 50, 0), "TopMetal2", 5.0, 3.0)
    assert partial.mutual(a, b) == pytest.approx(model.parallel_m(100, 10), rel=1e-6)
    assert partial.mutual(a, c) == 0.0
    # a square loop of side 100 um: 2 mu0 a / pi (ln(a / g) - 0.774), g the section's GMD
    side, g = 100.0, 0.2235 * 8.0
    pts = [(0, 0), (side, 0), (side, side), (0, side), (0, 0)]
    loop = [seg((*p, 0), (*q, 0), "TopMetal2", 5.0, 3.0) for p, q in zip(pts, pts[1:])]
    hand = 2 * MU0 * side * 1e-6 / math.pi * (math.log(side / g) - 0.774)
    assert partial.partial_l(loop) == pytest.approx(hand, rel=0.02)


# ---- cross-check 1: L against the partial-inductance sum -----------------------------------

@pytest.mark.parametrize("target", TARGETS_H)
def test_l_against_partial_sum(sized, target):
    cand, drawn, m = sized[target]
    assert m.l_h == pytest.approx(target, rel=sizing.L_REL_TOL)
    checks.require([checks.l_vs_partial(m, drawn)])


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_l_check_fails_on_a_factor_of_2(sized, factor):
    for _cand, drawn, m in sized.values():
        bad = dataclasses.replace(m, l_spiral_h=m.l_spiral_h * factor,
                                  l_lead_h=m.l_lead_h * factor)
        assert not checks.l_vs_partial(bad, drawn).ok


LIMIT_EDGES = [(1 - 1e-6, True), (1 + 1e-6, False)]
"""(|error| over the check's limit, passes): just inside and just past the limit."""


@pytest.mark.parametrize("edge,ok", LIMIT_EDGES)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_l_check_limit_on_each_side(sized, edge, ok, sign):
    _cand, drawn, m = sized[1e-9]
    ref = partial.partial_l(path.centre_path(drawn))
    want = ref * (1 + sign * checks.L_REL_TOL * edge)
    planted = dataclasses.replace(m, l_spiral_h=want - m.l_lead_h)
    assert checks.l_vs_partial(planted, drawn).ok is ok


# ---- cross-check 2: DC R against the square count ------------------------------------------

@pytest.mark.parametrize("target", TARGETS_H)
def test_r_against_square_count(sized, target):
    _cand, drawn, m = sized[target]
    checks.require([checks.r_vs_squares(m, drawn)])


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_r_check_fails_on_a_factor_of_2(sized, factor):
    for _cand, drawn, m in sized.values():
        bad = dataclasses.replace(m, r_dc_ohm={k: v * factor for k, v in m.r_dc_ohm.items()})
        assert not checks.r_vs_squares(bad, drawn).ok


@pytest.mark.parametrize("edge,ok", LIMIT_EDGES)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_r_check_limit_on_each_side(sized, edge, ok, sign):
    _cand, drawn, m = sized[1e-9]
    want = squares.r_dc_squares(drawn) * (1 + sign * checks.R_REL_TOL * edge)
    planted = dataclasses.replace(m, r_dc_ohm={k: v * want / m.r_dc
                                               for k, v in m.r_dc_ohm.items()})
    assert checks.r_vs_squares(planted, drawn).ok is ok


def test_square_count_of_a_drawing_without_topmetal1_fails_the_check(sized):
    _cand, drawn, m = sized[1e-9]
    assert m.nr_r >= 2
    assert not checks.r_vs_squares(m, dataclasses.replace(drawn, tm1=kdb.Region())).ok


def test_square_count_by_hand_for_one_turn():
    """nr_r = 1: TopMetal2 only, no cut; squares = area / w^2."""
    drawn = geometry.draw(8.0, 2.1, 100.0, 1)
    count = squares.square_count(drawn)
    assert count["TopVia2"] == [] and count["TopMetal1"] == 0.0
    assert count["TopMetal2"] == pytest.approx(drawn.tm2.area() * 1e-6 / 64.0)


# ---- cross-check 3: the subcircuit in ngspice against the closed forms ----------------------

@pytest.mark.flow
@pytest.mark.parametrize("target", TARGETS_H)
def test_twoport_against_closed_form(sized, target, tmp_path):
    _cand, _drawn, m = sized[target]
    found = checks.require(checks.vs_twoport(m, tmp_path))
    assert [c.name for c in found] == ["L(1 GHz)", "Q(1 GHz)", "f_SR"]


@pytest.mark.flow
@pytest.mark.parametrize("prefixes,factor,failing", [
    (("LS", "LK"), 2.0, {"L(1 GHz)", "Q(1 GHz)", "f_SR"}),
    (("LS", "LK"), 0.5, {"L(1 GHz)", "Q(1 GHz)", "f_SR"}),
    (("R0", "RK"), 2.0, {"Q(1 GHz)"}),
], ids=["L-doubled", "L-halved", "R-doubled"])
def test_twoport_check_fails_on_a_factor_of_2(sized, tmp_path, prefixes, factor, failing):
    _cand, _drawn, m = sized[1e-9]
    text = scaled(m.subckt(twoport.CELL), prefixes, factor)
    found = checks.vs_twoport(m, tmp_path, subckt=text)
    assert {c.name for c in found if not c.ok} == failing
    with pytest.raises(checks.CheckError):
        checks.require(found)


@pytest.mark.parametrize("f_hz,start", [(1e9, 1e8), (4e9, 4e7), (5e8, 5e7), (1e8, 1e8)])
def test_twoport_sweep_puts_the_check_frequency_on_its_grid(f_hz, start):
    got = twoport.sweep_start(f_hz)
    assert got == pytest.approx(start, rel=1e-12) and got <= twoport.F_START_HZ * (1 + 1e-12)
    steps = math.log10(f_hz / got) * twoport.POINTS_PER_DECADE
    assert steps == pytest.approx(round(steps), abs=1e-9)


@pytest.mark.flow
def test_twoport_at_4ghz_against_closed_form(sized, tmp_path):
    """The two-port rows the cell report runs: at the sizing's 4 GHz."""
    _cand, _drawn, m = sized[2.5e-9]
    found = checks.require(checks.vs_twoport(m, tmp_path, f_hz=4e9))
    assert [c.name for c in found] == ["L(4 GHz)", "Q(4 GHz)", "f_SR"]
    assert found[1].value == pytest.approx(m.q(4e9)[0], rel=1e-12)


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
    assert figs.f_sr_hz == pytest.approx(5e9, rel=1e-3)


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
    assert cand.l_h == pytest.approx(target, rel=sizing.L_REL_TOL)
    assert drawn.d_in == pytest.approx(cand.d, abs=geometry.GRID_UM / 2)
    assert drawn.d_out <= MAX_OUTER_UM
    assert cand.q == pytest.approx(m.q(sizing.F_Q_HZ)[0], rel=1e-9)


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
