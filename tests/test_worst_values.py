"""Every reducer that takes or reports a worst, least or greatest value, on unequal inputs in
both orders: a min in the place of a max (np.min for np.max, argmin for argmax, a signed value
for its magnitude) fails one of these tests.

Reducers tested in their modules' own test files (test_drift, test_reduce, test_pex,
test_op_currents, test_benches_analysis, test_judge) are not repeated here; the list of every
reducer and the test that catches its swap is in the docstring of each section below.
"""
import math
import types
from pathlib import Path

import numpy as np
import pytest

from dalnac import judge
from dalnac.benches import crosscheck
from dalnac.benches import two_tone as tt
from dalnac.benches.dc import DcResult
from dalnac.benches.drift import DeviceDrift, DriftLimits, DriftResult
from dalnac.figures import Corner
from dalnac.spec import Row

BAND = np.array([3.1e9, 3.15e9, 3.2e9, 3.25e9])
BOTH_ORDERS = [(0, 1), (1, 0)]


def _orders(small, big):
    """The two unequal values placed at two band points, in both orders (others zero)."""
    out = []
    for i, j in BOTH_ORDERS:
        d = np.zeros(BAND.size)
        d[i + 1], d[j + 1] = small, big
        out.append(d)
    return out


# ---------------------------------------------------------------- cross-checks (crosscheck.py)
# s21_mismatch_db, s21_phase_mismatch_deg, nf_mismatch_db: np.max over the band;
# ground_current_mismatch: |I_gnd - sum| / I_VDD.

def _sp(s21, nf=None):
    return types.SimpleNamespace(band_hz=BAND, s21=np.asarray(s21, dtype=complex),
                                 nf_sp_db=np.full(BAND.size, 2.0) if nf is None else nf)


def _ac(s21):
    return types.SimpleNamespace(freq_hz=BAND, s21=np.asarray(s21, dtype=complex))


@pytest.mark.parametrize("sign", [+1, -1])
def test_s21_mismatch_is_the_greatest_difference_both_orders(sign):
    base = np.full(BAND.size, 4.0 + 0j)
    for d in _orders(sign * 0.01, -sign * 0.05):
        ac = base * 10 ** (d / 20)
        assert crosscheck.s21_mismatch_db(_sp(base), _ac(ac)) == pytest.approx(0.05, rel=1e-9)
        assert crosscheck.s21_mismatch_db(_sp(ac), _ac(base)) == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("sign", [+1, -1])
def test_s21_phase_mismatch_is_the_greatest_difference_both_orders(sign):
    base = np.full(BAND.size, 3.0 - 2.0j)
    for d in _orders(sign * 0.02, -sign * 0.07):
        ac = base * np.exp(1j * np.radians(d))
        assert crosscheck.s21_phase_mismatch_deg(_sp(base), _ac(ac)) == \
            pytest.approx(0.07, rel=1e-9)
        assert crosscheck.s21_phase_mismatch_deg(_sp(ac), _ac(base)) == \
            pytest.approx(0.07, rel=1e-9)


@pytest.mark.parametrize("sign", [+1, -1])
def test_nf_mismatch_is_the_greatest_difference_both_orders(sign):
    sp_nf = np.full(BAND.size, 2.0)
    for d in _orders(sign * 0.01, -sign * 0.03):
        noise = types.SimpleNamespace(freq_hz=BAND, nf_sim_temp_db=sp_nf + d)
        assert crosscheck.nf_mismatch_db(noise, _sp(np.ones(BAND.size), sp_nf)) == \
            pytest.approx(0.03, rel=1e-9)


@pytest.mark.parametrize("gap", [+2e-9, -2e-9])
def test_ground_current_mismatch_is_the_magnitude_relative_to_the_supply(gap):
    # I_VDD 5 mA, bias sources 1 nA and 3 nA: Kirchhoff's sum is 5.000004 mA
    def dc(i_gnd):
        return DcResult(i_vdd=5e-3, i_vb=1e-9, i_vcas=3e-9, i_gnd=i_gnd, v_out=0.6,
                        pdc_supply_mw=6.0, pdc_mw=6.0)
    total = 5e-3 + 4e-9
    assert crosscheck.ground_current_mismatch(dc(total)) == pytest.approx(0.0, abs=1e-15)
    assert crosscheck.ground_current_mismatch(dc(total + gap)) == \
        pytest.approx(abs(gap) / 5e-3, rel=1e-6)


# ---------------------------------------------------------------- two-tone (two_tone.py)
# fit_iip3: min of the two IM3 sides (test_benches_analysis: lower side, both orders);
# measure_iip3: |window B - window A|, |reltol/10 - base|, |step/2 - base|, each of either sign.

def _lines(iip3, pin):
    pin = np.asarray(pin, dtype=float)
    return pin + 10.0, 3 * pin + 10.0 - 2 * iip3


def _fake_level(iip3_of, settle_gap=0.0):
    def fake(bench, run_dir, pin, s, spec, config, windows):
        def powers(iip3):
            pf, pim = _lines(iip3, [pin])
            return {"f1": pf[0], "f2": pf[0], "im3_low": pim[0], "im3_high": pim[0]}
        return tt.LevelResult(pin_dbm=pin, settings=s, window_a=powers(iip3_of(s)),
                              window_b=powers(iip3_of(s) + settle_gap) if windows == 2 else None,
                              seconds=0.0, run_dir=str(run_dir))
    return fake


@pytest.mark.parametrize("gap", [+0.2, -0.2])
def test_settling_gap_of_either_sign_is_not_settled(tmp_path, monkeypatch, gap):
    monkeypatch.setattr(tt, "run_level", _fake_level(lambda s: 0.0, settle_gap=gap))
    with pytest.raises(tt.UndecidedError, match="not settled"):
        tt.measure_iip3(None, tmp_path)


@pytest.mark.parametrize("which", ["reltol", "step"])
@pytest.mark.parametrize("move", [+0.15, -0.15])
def test_convergence_move_of_either_sign_and_either_setting_fails(tmp_path, monkeypatch,
                                                                    which, move):
    base = tt.TranSettings()

    def iip3(s):
        moved = s.reltol < base.reltol if which == "reltol" else s.tstep_s < base.tstep_s
        return move if moved else 0.0
    monkeypatch.setattr(tt, "run_level", _fake_level(iip3))
    with pytest.raises(tt.UndecidedError, match="not converged"):
        tt.measure_iip3(None, tmp_path, config=tt.TwoToneConfig(max_tighten=0))


def test_reported_convergence_deltas_are_magnitudes(tmp_path, monkeypatch):
    base = tt.TranSettings()
    monkeypatch.setattr(tt, "run_level", _fake_level(
        lambda s: -0.03 if s.reltol < base.reltol else (0.02 if s.tstep_s < base.tstep_s
                                                       else 0.0), settle_gap=-0.01))
    res = tt.measure_iip3(None, tmp_path)
    assert res.reltol_delta_db == pytest.approx(0.03)
    assert res.step_delta_db == pytest.approx(0.02)
    assert res.settle_delta_db == pytest.approx(0.01)


# ---------------------------------------------------------------- the judge (judge.py)
# _term: min for sense 'min', max for sense 'max' (first of equals); _sweep_term over corners
# and band points, |value| where magnitude; RowResult.margin: the least margin of its terms.

def _fig(name, values, freqs=(3.1, 3.15, 3.2)):
    sweep = types.SimpleNamespace(freq_ghz=list(freqs), values=list(values))
    return types.SimpleNamespace(corner=types.SimpleNamespace(name=name), s21_db=sweep,
                                 delta=sweep)


@pytest.mark.parametrize("sense, worst", [("min", 9.0), ("max", 12.0)])
def test_term_picks_the_worst_point_in_both_orders(sense, worst):
    a, b = (12.0, "ss", 3.1), (9.0, "ff", 4.8)
    for pts in ([a, b], [b, a]):
        term = judge._term("S21", pts, sense, 10.0, False)
        assert term.value == worst
        assert (term.corner, term.freq_ghz) == ((b[1], b[2]) if worst == 9.0 else (a[1], a[2]))


@pytest.mark.parametrize("sense, worst, where", [("min", 8.0, ("ff", 3.15)),
                                                 ("max", 13.0, ("ss", 3.2))])
def test_sweep_term_worst_over_corners_and_band_both_orders(sense, worst, where):
    ss, ff = _fig("ss", [11.0, 12.0, 13.0]), _fig("ff", [10.0, 8.0, 12.5])
    for figs in ([ss, ff], [ff, ss]):
        term = judge._sweep_term(figs, "s21_db", "S21", 3.1, 3.2, sense, 10.0, False, 50.0)
        assert term.value == worst and (term.corner, term.freq_ghz) == where


def test_sweep_term_magnitude_takes_the_greatest_magnitude():
    # a negative value of larger magnitude is the worst |Delta|, whichever corner comes first
    a, b = _fig("ss", [0.3, -0.9, 0.5]), _fig("ff", [0.6, 0.2, -0.1])
    for figs in ([a, b], [b, a]):
        term = judge._sweep_term(figs, "delta", "|Delta|", 3.1, 3.2, "max", 1.0, True, 50.0,
                                 magnitude=True)
        assert term.value == 0.9 and term.corner == "ss" and term.freq_ghz == 3.15


def test_row_margin_is_the_least_margin_of_its_terms():
    row = Row(id="K", figure="", unit="", sense="min", limit=1.0, strict=True)
    k = judge.Term("K", 1.5, "tt", 3.1, "min", 1.0, True)            # margin +0.5
    d = judge.Term("|Delta|", 0.8, "ss", 3.1, "max", 1.0, True)      # margin +0.2
    for terms in ((k, d), (d, k)):
        assert judge.RowResult("binding", row, "met", terms).margin == pytest.approx(0.2)


# ---------------------------------------------------------------- the flow's drift summary
# flow.Flow.drift: max over corners of |supply change|, |worst Vgs|, |worst Vds| (summary).

def _drift_result(corner, supply_rel, d_vgs, d_vds):
    row = DeviceDrift(inst="X1", cls="c", sch_inst="XM1", vgs_sch=0.5, vgs_ext=0.5 + d_vgs,
                      vds_sch=0.3, vds_ext=0.3 + d_vds, vgs_ok=True, vds_ok=True)
    res = DriftResult(limits=DriftLimits(), i_supply_sch=5e-3,
                      i_supply_ext=5e-3 * (1 + supply_rel), rows=[row])
    res.corner = corner
    return res


@pytest.mark.parametrize("order", [0, 1])
def test_flow_drift_summary_names_the_worst_corner_of_each_quantity(tmp_path, monkeypatch,
                                                                     order):
    from dalnac import flow
    from dalnac.benches import drift

    # corner A: supply -2 % (worst), Vgs +1 mV, Vds -6 mV (worst); B: +1 %, -4 mV (worst), +2 mV
    results = {"A": (-0.02, 0.001, -0.006), "B": (0.01, -0.004, 0.002)}
    names = ["A", "B"] if order == 0 else ["B", "A"]
    corners = [Corner("mos_ss" if n == "A" else "mos_ff", "res_typ", "cap_typ") for n in names]
    by_mos = {"mos_ss": "A", "mos_ff": "B"}
    monkeypatch.setattr(drift, "run_drift", lambda sch, net, cell, c, bias, run_dir, **kw:
                        _drift_result(by_mos[c.mos], *results[by_mos[c.mos]]))
    f = flow.Flow("lna_core_small", tmp_path, cores=1)
    monkeypatch.setattr(f, "_corners", lambda: corners)
    f.steps["pex"].data["netlist"] = str(tmp_path / "none.spice")
    st = flow.Step("drift")
    f.drift(st)
    assert "supply -2.00 % (A)" in st.summary
    assert "Vgs -4.00 mV (B)" in st.summary
    assert "Vds -6.00 mV (A)" in st.summary


# ---------------------------------------------------------------- the shortcuts record
# shortcuts.run: np.max over the band of |full - reduced| for S21, S11 and NF.

@pytest.mark.parametrize("order", [0, 1])
def test_shortcuts_deltas_are_the_greatest_differences(tmp_path, monkeypatch, order):
    from dalnac import netlist, shortcuts
    from dalnac.benches import noise, reduce, setup, sparams, two_tone
    from dalnac.designs import lna_core_small
    from dalnac.signoff import pex

    full = np.array([12.0, 12.5, 13.0, 12.8])
    devs = _orders(0.01, -0.04)[order]          # greatest |difference| 0.04 dB at one point

    def sweeps(run_dir):
        red = "reduced" in str(run_dir)
        return full + devs if red else full
    monkeypatch.setattr(sparams, "run_sp", lambda b, d: types.SimpleNamespace(
        s21_db=sweeps(d), s11_db=-sweeps(d)))
    monkeypatch.setattr(noise, "run_noise", lambda b, d: types.SimpleNamespace(
        nf_db=sweeps(d) / 4))
    monkeypatch.setattr(lna_core_small, "build", lambda: None)
    monkeypatch.setattr(netlist, "emit", lambda cell, d: (Path(d) / "x.gds", None))
    monkeypatch.setattr(pex, "run_pex", lambda *a, **k: types.SimpleNamespace(
        netlist=Path("x.spice")))
    monkeypatch.setattr(setup.Bench, "from_files", classmethod(
        lambda cls, *a, **k: types.SimpleNamespace(bias={"VB": 0.7, "VCAS": 1.0})))
    red = types.SimpleNamespace(prepared=None, to_json=lambda: {
        "fingers": {"before": {"mos": 2}}, "mos_after": 1,
        "ticer": {"n0": 1, "n1": 1, "r0": 1, "r1": 1, "c0": 1, "c1": 1}})
    monkeypatch.setattr(reduce, "transient_netlist", lambda b, d, f: red)
    monkeypatch.setattr(shortcuts, "_iip3_base", lambda *a: {
        "iip3_dbm": 0.0, "iip3_window_b_dbm": 0.0, "seconds": 0.0})
    proc = types.SimpleNamespace(iip3_dbm=0.0, settle_delta_db=0.0, reltol_delta_db=0.0,
                                 step_delta_db=0.0, seconds_total=0.0)
    monkeypatch.setattr(two_tone, "measure_iip3", lambda *a, **k: proc)
    monkeypatch.setattr(shortcuts, "provenance", lambda cmd: {
        "command": cmd, "commit": "x", "date": "x", "cores": 1})
    rec = shortcuts.run("lna_core_small", tmp_path, 1)
    deltas = [r["delta_db"] for r in rec["rows"][:3]]
    assert deltas == pytest.approx([0.04, 0.04, 0.01])
    assert [r["ok"] for r in rec["rows"][:3]] == [True, True, True]


# ---------------------------------------------------------------- the finger merge (reduce.py)
# merge_fingers' pair distance: the largest of the real and the imaginary part of the
# small-signal difference (over its bound); pairs are joined closest first. Its other
# reducers (span, scale, spreads, closest first by DC) are tested in test_reduce.py.

@pytest.mark.parametrize("offsets, pair, alone", [
    ((0.0, -0.9, 0.5 + 0.5j), ("X_1", "X_7"), "X_2"),
    ((0.0, 0.5 + 0.5j, -0.9), ("X_1", "X_2"), "X_7")])
def test_pair_distance_is_the_larger_ac_part(offsets, pair, alone):
    """Drains of three fingers at small-signal offsets (x the bound): one pair 0.9 apart in
    the real part only, one 0.5 apart in both parts; the pair 0.5 apart (by its larger part)
    joins first and the third finger would spread the set past the bound (1.4). Taking the
    smaller part (0.0) would join the other pair."""
    from test_reduce import AC_SCALE, BASE, NMOS, inst, mos, volts, with_third_finger

    from dalnac.benches.reduce import REDUCE_AC_REL, merge_fingers

    p = with_third_finger()
    tol = REDUCE_AC_REL * AC_SCALE
    drains = [inst(p, n).nodes[0] for n in ("X$1", "X$2", "X$7")]
    over = {n: (BASE["X"][0], BASE["X"][1] + off * tol) for n, off in zip(drains, offsets)}
    r = merge_fingers(p, volts(p, over))
    assert r.groups[f"{NMOS} g=G d/s=VSS,X"] == [2, 1]
    (merged,) = [i for i in mos(r) if i.values.get("m") == 2.0]
    names = [i.inst for i in mos(r)]
    assert merged.inst == pair[0] and pair[1] not in names and alone in names
