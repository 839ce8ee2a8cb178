"""Bench arithmetic without ngspice: IIP3 fit, DFT bins, Touchstone and K/|Delta|, grids,
noise figure, bias and cross-check gates."""
import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from dalnac.benches import corner as corner_mod
from dalnac.benches.grid import BAND_GRID, SP_GRID, LinGrid, band_mask, check_on_grid
from dalnac.benches.noise import nf_db
from dalnac.benches import dc as dc_mod
from dalnac.benches import runner
from dalnac.benches.runner import BenchError, read_print, read_print_all, read_wrdata
from dalnac.benches.setup import check_bias
from dalnac.benches.sparams import read_touchstone, rollett
from dalnac.benches.two_tone import (TwoToneConfig, TwoToneSpec, UndecidedError, bin_powers_dbm,
                                     fit_iip3, read_tran, samples_per_window, tone_amplitude,
                                     tone_bins, window_s)

GARBLED = Path(__file__).parent / "cases" / "garbled"

PIN = [-35.0, -30.0, -25.0]


def lines(iip3, gain, pin=PIN):
    """Exact slope-1 and slope-3 lines through a known intercept (dBm)."""
    pin = np.asarray(pin)
    return pin + gain, 3 * pin + gain - 2 * iip3


# ---- (d) IIP3 fit on synthetic data with a known intercept

def test_fit_recovers_known_intercept():
    pf, pim = lines(-5.0, 15.0)
    fit = fit_iip3(PIN, pf, pim, pim)
    assert fit.iip3_dbm == pytest.approx(-5.0, abs=1e-12)
    assert fit.low.oip3_dbm == pytest.approx(10.0, abs=1e-12)
    assert fit.low.slope_fund == pytest.approx(1.0) and fit.low.slope_im3 == pytest.approx(3.0)


def test_fit_is_order_free_and_takes_the_lower_side():
    pf, lo = lines(-5.0, 15.0)
    _, hi = lines(-3.0, 15.0)
    assert fit_iip3(PIN, pf, lo, hi).iip3_dbm == pytest.approx(-5.0)
    assert fit_iip3(PIN, pf, hi, lo).iip3_dbm == pytest.approx(-5.0)
    order = [2, 0, 1]
    fit = fit_iip3(np.array(PIN)[order], pf[order], lo[order], hi[order])
    assert fit.iip3_dbm == pytest.approx(-5.0)


def test_fit_with_noise_free_curvature_stays_close():
    # a slight compression of the top point moves the forced-slope fit a little, not a lot
    pf, pim = lines(0.0, 10.0)
    pf = pf - np.array([0.0, 0.01, 0.05])
    fit = fit_iip3(PIN, pf, pim, pim)
    assert abs(fit.iip3_dbm - 0.0) < 0.05


@pytest.mark.parametrize("im3_slope, ok", [(3.29, True), (3.31, False), (2.71, True),
                                           (2.69, False)])
def test_im3_slope_limit_each_side(im3_slope, ok):
    pin = np.array(PIN)
    pf = pin + 10
    pim = im3_slope * pin + 20
    if ok:
        fit_iip3(pin, pf, pim, pim)
    else:
        with pytest.raises(UndecidedError, match="IM3"):
            fit_iip3(pin, pf, pim, pim)
        with pytest.raises(UndecidedError, match="IM3"):  # only one side off
            fit_iip3(pin, pf, 3 * pin + 20, pim)


@pytest.mark.parametrize("slope, ok", [(1.09, True), (1.11, False), (0.91, True),
                                       (0.89, False)])
def test_fundamental_slope_limit_each_side(slope, ok):
    pin = np.array(PIN)
    pf = slope * pin + 10
    pim = 3 * pin + 20
    if ok:
        fit_iip3(pin, pf, pim, pim)
    else:
        with pytest.raises(UndecidedError, match="fundamental"):
            fit_iip3(pin, pf, pim, pim)


@pytest.mark.parametrize("pin, ok", [([-35, -30, -25], True), ([-35, -30, -24.99], False),
                                     ([-30, -25], False), ([-30, -30, -25], False),
                                     ([-40, -35, -30, -25], True)])
def test_levels_count_and_ceiling(pin, ok):
    pf, pim = lines(0.0, 10.0, pin)
    if ok:
        fit_iip3(pin, pf, pim, pim)
    else:
        with pytest.raises(UndecidedError):
            fit_iip3(pin, pf, pim, pim)


def test_fit_rejects_garbled_data():
    pf, pim = lines(0.0, 10.0)
    with pytest.raises(UndecidedError):
        fit_iip3(PIN, pf[:2], pim, pim)
    with pytest.raises(UndecidedError):
        fit_iip3(PIN, pf, np.array([np.nan, 1.0, 2.0]), pim)


# ---- two-tone grid, bins and amplitudes

def test_window_and_bins():
    spec = TwoToneSpec()
    assert window_s(spec) == pytest.approx(100e-9)
    assert tone_bins(spec, window_s(spec)) == {"f1": 400, "f2": 401, "im3_low": 399,
                                               "im3_high": 402}
    assert samples_per_window(100e-9, 1e-12) == 100000
    assert samples_per_window(100e-9, 0.5e-12) == 200000
    with pytest.raises(BenchError):
        samples_per_window(100e-9, 0.3e-12)
    with pytest.raises(BenchError):
        tone_bins(spec, 150e-9 / 1.7)
    with pytest.raises(BenchError):
        window_s(TwoToneSpec(f1_hz=4.0e9 + 0.5))


def test_tone_amplitude_is_available_power():
    a = tone_amplitude(-25.0)
    assert a * a / (8 * 50) == pytest.approx(10 ** (-2.5) * 1e-3)
    assert tone_amplitude(0.0) == pytest.approx(math.sqrt(0.4))


def test_bin_powers_on_known_tones():
    n, dt = 100000, 1e-12
    t = np.arange(n) * dt
    a1 = math.sqrt(2 * 50 * 1e-3)          # 0 dBm into 50 ohm
    a3 = a1 * 10 ** (-60 / 20)             # -60 dBm
    v = 0.3 + a1 * np.cos(2 * np.pi * 4.0e9 * t + 0.4) + a3 * np.sin(2 * np.pi * 3.99e9 * t)
    p = bin_powers_dbm(v, {"f1": 400, "im3_low": 399, "im3_high": 402})
    assert p["f1"] == pytest.approx(0.0, abs=1e-9)
    assert p["im3_low"] == pytest.approx(-60.0, abs=1e-6)
    assert p["im3_high"] < -200                # exact bins: no leakage
    with pytest.raises(BenchError):
        bin_powers_dbm(v, {"x": 60000})


# ---- (e) Touchstone reading and Rollett K / |Delta| on known 2-ports

def _write_s2p(path, s11, s21, s12, s22, z0=50):
    rows = []
    for f in (1e9, 2e9, 3e9):
        vals = []
        for s in (s11, s21, s12, s22):
            vals += [complex(s).real, complex(s).imag]
        rows.append(f"{f:e} " + " ".join(f"{x:e}" for x in vals))
    path.write_text("!hand-made\n# Hz S RI R %g\n" % z0 + "\n".join(rows) + "\n")
    return path


def test_attenuator_from_scikit_rf(tmp_path):
    freq = skrf.Frequency(1, 3, 3, unit="GHz")
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = 0.5          # matched 6 dB attenuator
    skrf.Network(frequency=freq, s=s, z0=50).write_touchstone(str(tmp_path / "att"))
    net = read_touchstone(tmp_path / "att.s2p")
    k, delta = rollett(net)
    assert np.allclose(k, (1 + 0.25 ** 2) / (2 * 0.25))   # 2.125
    assert np.allclose(delta, 0.25)


@pytest.mark.parametrize("s, k_want, d_want", [
    ((0.3, 2.0, 0.05, 0.4), (1 - 0.09 - 0.16 + 0.02 ** 2) / 0.2, 0.02),
    ((0.3, 5.0, 0.2, 0.4), (1 - 0.09 - 0.16 + 0.88 ** 2) / 2.0, 0.88),
    ((0.3j, 2.0, 0.05j, -0.4), None, None),
])
def test_rollett_hand_values(tmp_path, s, k_want, d_want):
    net = read_touchstone(_write_s2p(tmp_path / "n.s2p", *s))
    k, delta = rollett(net)
    s11, s21, s12, s22 = s
    d = s11 * s22 - s12 * s21
    k_hand = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))
    assert np.allclose(k, k_hand) and np.allclose(delta, abs(d))
    if k_want is not None:
        assert np.allclose(k, k_want) and np.allclose(delta, d_want)
    # Touchstone column order is S11 S21 S12 S22: a swap of S21/S12 would show in S21
    assert np.allclose(net.s[:, 1, 0], s21)


def test_touchstone_bad_inputs_raise(tmp_path):
    with pytest.raises(BenchError):
        read_touchstone(tmp_path / "none.s2p")
    (tmp_path / "g.s2p").write_text("# Hz S RI R 50\n1e9 0.1 0 zz 0 0 0 0 0\n")
    with pytest.raises(BenchError):
        read_touchstone(tmp_path / "g.s2p")
    with pytest.raises(BenchError, match="50 ohm"):
        read_touchstone(_write_s2p(tmp_path / "z.s2p", 0.1, 1, 0.1, 0.1, z0=75))
    (tmp_path / "one.s1p").write_text("# Hz S RI R 50\n1e9 0.1 0\n2e9 0.1 0\n")
    with pytest.raises(BenchError, match="2-port"):
        read_touchstone(tmp_path / "one.s1p")
    with pytest.raises(BenchError, match="not finite"):
        rollett(read_touchstone(_write_s2p(tmp_path / "u.s2p", 0.1, 1, 0, 0.1)))


# ---- frequency grids

def test_grids_hold_the_judged_points():
    f = SP_GRID.points()
    assert SP_GRID.npoints == 1991 and BAND_GRID.npoints == 171
    for edge in (0.1e9, 3.1e9, 4.8e9, 20e9):
        assert np.any(np.isclose(f, edge, rtol=1e-12))
    assert np.allclose(BAND_GRID.points(), f[(f >= 3.1e9 - 1) & (f <= 4.8e9 + 1)])
    with pytest.raises(BenchError):
        LinGrid.spanning(0.1e9, 20e9, 30e6)


def test_check_on_grid_and_band_mask():
    f = SP_GRID.points() * (1 + 2e-7)          # printing error is tolerated
    assert np.array_equal(check_on_grid(f, SP_GRID, "x"), SP_GRID.points())
    bad = SP_GRID.points().copy()
    bad[300] += 5e6                             # the 3.1 GHz point moved
    with pytest.raises(BenchError, match="point 300"):
        check_on_grid(bad, SP_GRID, "x")
    with pytest.raises(BenchError):
        check_on_grid(SP_GRID.points()[:-1], SP_GRID, "x")
    mask = band_mask(SP_GRID.points(), 3.1e9, 4.8e9, "x")
    assert mask.sum() == 171
    no_edge = np.arange(3.0e9, 5.0e9, 40e6)     # 3.1 and 4.8 GHz not on it
    with pytest.raises(BenchError, match="edge"):
        band_mask(no_edge, 3.1e9, 4.8e9, "x")
    for step, ok in ((50e6, True), (50.1e6, False)):
        grid = np.concatenate([[3.1e9], 3.1e9 + step * np.arange(1, 34), [4.8e9]])
        grid = np.unique(np.clip(grid, 3.1e9, 4.8e9))
        if ok:
            band_mask(grid, 3.1e9, 4.8e9, "x")
        else:
            with pytest.raises(BenchError, match="coarser"):
                band_mask(grid, 3.1e9, 4.8e9, "x")


# ---- noise figure from .noise shares

def test_nf_from_shares():
    src, load, added = 1.0, 0.5, 1.0          # V^2/Hz at the load, in units
    total = math.sqrt(src + load + added)
    # source at the simulation temperature: F = (total - load) / source = 2
    assert nf_db(total, 1.0, math.sqrt(load), 300.15, None) == pytest.approx(10 * math.log10(2))
    # IEEE T0 = 290 K: the source share scales down, F - 1 scales up by 300.15 / 290
    f290 = 1 + 300.15 / 290
    assert nf_db(total, 1.0, math.sqrt(load), 300.15) == pytest.approx(10 * math.log10(f290))
    # a factor of two in the source share is 1.8 dB here: far outside any tolerance
    assert abs(nf_db(total, math.sqrt(2), math.sqrt(load), 300.15, None)
               - nf_db(total, 1.0, math.sqrt(load), 300.15, None)) > 1.0


def test_nf_rejects_impossible_shares():
    with pytest.raises(BenchError):
        nf_db(1.0, 1.0, 0.5, 300.15)          # shares exceed the total
    with pytest.raises(BenchError):
        nf_db(1.0, 0.0, 0.5, 300.15)          # no source share


# ---- bias and cross-check gates

def test_bias_check():
    assert check_bias({"VB": 0.7, "vcas": 1.2}) == {"VB": 0.7, "VCAS": 1.2}
    assert check_bias({"VDD": 1.2, "VB": 0.7, "VCAS": 1.2}) == {"VB": 0.7, "VCAS": 1.2}
    for bad in ({"VDD": 1.1, "VB": 0.7, "VCAS": 1.2}, {"VB": 0.7, "vb": 0.6, "VCAS": 1.2},
                {"VDD": True, "VB": 0.7, "VCAS": 1.2}, {"VB": 0.7},
                {"VB": 0.7, "VCAS": 1.2, "VX": 1.0}, {"VB": -0.01, "VCAS": 1.0},
                {"VB": 0.7, "VCAS": 1.21}, {"VB": True, "VCAS": 1.0}, {"VB": "0.7", "VCAS": 1},
                {"VB": float("nan"), "VCAS": 1.0}):
        with pytest.raises(BenchError):
            check_bias(bad)


def test_agreement_gate_limits():
    ok = {"nf_noise_vs_sp_db": 0.0, "s21_sp_vs_ac_db": 0.0, "s21_sp_vs_ac_deg": 0.0,
          "ground_current_rel": 0.0}
    corner_mod.check_agreement(ok)
    limits = {"nf_noise_vs_sp_db": corner_mod.NF_AGREE_DB,
              "s21_sp_vs_ac_db": corner_mod.S21_AGREE_DB,
              "s21_sp_vs_ac_deg": corner_mod.S21_AGREE_DEG,
              "ground_current_rel": corner_mod.KCL_REL}
    for key, limit in limits.items():
        corner_mod.check_agreement(dict(ok, **{key: limit * 0.99}))
        with pytest.raises(BenchError, match=key):
            corner_mod.check_agreement(dict(ok, **{key: limit * 1.01}))
        with pytest.raises(BenchError, match=key):
            corner_mod.check_agreement(dict(ok, **{key: float("nan")}))
        with pytest.raises(BenchError, match="missing"):
            corner_mod.check_agreement({k: v for k, v in ok.items() if k != key})


# ---- readers of ngspice's text outputs

def test_read_wrdata_and_print(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text(" frequency  a  b\n 1.0e9 1.0 2.0\n 2.0e9 3.0 4.0\n")
    d = read_wrdata(p, ["b"])
    assert np.array_equal(d["frequency"], [1e9, 2e9]) and np.array_equal(d["b"], [2.0, 4.0])
    with pytest.raises(BenchError, match="no column"):
        read_wrdata(p, ["c"])
    p.write_text(" frequency  a\n 1.0e9 1.0 2.0\n")
    with pytest.raises(BenchError):
        read_wrdata(p, ["a"])
    p.write_text(" frequency  a\n")
    with pytest.raises(BenchError, match="no data"):
        read_wrdata(p, ["a"])
    q = tmp_path / "op.txt"
    q.write_text("i(vdd) = -5.5e-03\nv(out) = 6.4e-01\n")
    assert read_print(q, ["i(vdd)", "v(out)"]) == {"i(vdd)": -5.5e-3, "v(out)": 0.64}
    with pytest.raises(BenchError, match="no value"):
        read_print(q, ["i(vb)"])


# ---- garbled outputs of ngspice (tests/cases/garbled): refused, never a figure

TRAN_START, TRAN_STEP, TRAN_SAMPLES = 2e-12, 1e-12, 16   # the case files' grid


def test_read_tran_good_case():
    v = read_tran(GARBLED / "tran_good.dat", TRAN_START, TRAN_STEP, TRAN_SAMPLES)
    assert v.size == TRAN_SAMPLES and v[0] == pytest.approx(0.202) and v[8] == pytest.approx(0.0)
    # the grid from a start one step later is not the file's grid
    with pytest.raises(BenchError, match="not uniform"):
        read_tran(GARBLED / "tran_good.dat", TRAN_START + TRAN_STEP, TRAN_STEP, TRAN_SAMPLES)


@pytest.mark.parametrize("name, match", [
    ("tran_short.dat", "12 samples, expected 17"),       # fewer samples than the window needs
    ("tran_cut_mid_line.dat", "cut off"),                # last row stops inside a number
    ("tran_nonuniform.dat", "not uniform.*sample 7"),    # one time half a step off
    ("tran_late_start.dat", "not uniform.*sample 0"),    # the grid starts a step late
    ("tran_nan.dat", "non-finite"), ("tran_minus_nan.dat", "non-finite"),
    ("tran_inf.dat", "non-finite"),
    ("tran_other_column.dat", "no column"),
    ("tran_ragged.dat", "1 values, 2 columns"),
])
def test_read_tran_refuses_a_garbled_file(name, match):
    with pytest.raises(BenchError, match=match):
        read_tran(GARBLED / name, TRAN_START, TRAN_STEP, TRAN_SAMPLES)


def test_read_tran_missing_file():
    with pytest.raises(BenchError, match="no such file"):
        read_tran(GARBLED / "absent.dat", TRAN_START, TRAN_STEP, TRAN_SAMPLES)


@pytest.mark.parametrize("name", ["tran_nan.dat", "tran_minus_nan.dat", "tran_inf.dat"])
def test_read_wrdata_refuses_non_finite_values(name):
    with pytest.raises(BenchError, match=r":7: non-finite value"):
        read_wrdata(GARBLED / name, ["v(outl)"])


def test_read_wrdata_refuses_a_row_cut_mid_line():
    with pytest.raises(BenchError, match="cut off"):
        read_wrdata(GARBLED / "tran_cut_mid_line.dat", ["v(outl)"])


def test_read_print_good_case():
    got = read_print(GARBLED / "op_good.txt", ["i(vdd)", "v(out)"])
    assert got == {"i(vdd)": -5.56271786243e-03, "v(out)": 6.371222409917e-01}


@pytest.mark.parametrize("name, match", [
    ("op_garbled_value.txt", "unreadable value"),
    ("op_nan.txt", "non-finite"), ("op_minus_inf.txt", "non-finite"),
    ("op_extra_token.txt", "unparsed line"),
    ("op_twice.txt", "given twice"),
    ("op_cut_mid_line.txt", "cut off"),
    ("absent.txt", "no such file"),
])
def test_read_print_refuses_a_garbled_file(name, match):
    with pytest.raises(BenchError, match=match):
        read_print(GARBLED / name, ["i(vdd)", "v(out)"])


@pytest.mark.parametrize("name, match", [("nodes_ac_garbled.txt", "unreadable value"),
                                         ("nodes_ac_nan.txt", "non-finite")])
def test_read_print_all_refuses_a_garbled_complex_value(name, match):
    with pytest.raises(BenchError, match=match):
        read_print_all(GARBLED / name, complex_values=True)


def test_read_op_good_case():
    dc = dc_mod.read_op(GARBLED / "op_good.txt")
    assert dc.i_vdd == pytest.approx(5.56271786243e-03)
    assert dc.pdc_supply_mw == pytest.approx(1.2 * 5.56271786243)


@pytest.mark.parametrize("name", ["op_zero_current.txt", "op_off_current.txt",
                                  "op_reversed_current.txt"])
def test_read_op_refuses_a_dut_that_draws_no_current(name):
    # zero, 3.4 nA (the test DUT with its input device off) and a supply taking current in
    with pytest.raises(BenchError, match="draws no current"):
        dc_mod.read_op(GARBLED / name)


@pytest.mark.parametrize("scale, ok", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_read_op_least_supply_current_each_side(tmp_path, scale, ok):
    i = dc_mod.MIN_SUPPLY_A * scale
    text = (GARBLED / "op_good.txt").read_text().replace("i(vdd) = -5.56271786243e-03",
                                                          f"i(vdd) = {-i!r}")
    (tmp_path / "op.txt").write_text(text)
    if ok:
        assert dc_mod.read_op(tmp_path / "op.txt").i_vdd == i
    else:
        with pytest.raises(BenchError, match="draws no current"):
            dc_mod.read_op(tmp_path / "op.txt")


@pytest.mark.parametrize("name", ["op_garbled_value.txt", "op_nan.txt", "op_cut_mid_line.txt"])
def test_read_op_refuses_a_garbled_file(name):
    with pytest.raises(BenchError):
        dc_mod.read_op(GARBLED / name)


# ---- the transient's time-point count, read from its log

def test_transient_points_from_the_log():
    log = "...\nTransient timepoints = 230\nAccepted timepoints = 220\nRejected timepoints = 10\n"
    assert runner.transient_points(log) == 230
    for bad in ("Accepted timepoints = 220\n", "Rejected timepoints = 0\n", "",
                "Accepted timepoints = 2\nAccepted timepoints = 2\nRejected timepoints = 0\n"):
        with pytest.raises(BenchError):
            runner.transient_points(bad)


def test_tran_point_limit():
    assert runner.tran_point_limit(18e-12, 1e-12) == 36          # 2 per step
    assert runner.tran_point_limit(220e-9, 1e-12) == 440000
    assert runner.tran_point_limit(100e-9, 0.125e-12) == 1600000
    with pytest.raises(BenchError):
        runner.tran_point_limit(0.0, 1e-12)


def test_config_levels_respect_spec():
    assert max(TwoToneConfig().levels_dbm) <= TwoToneSpec().max_level_dbm
    assert len(set(TwoToneConfig().levels_dbm)) >= TwoToneSpec().min_points


# ---- the settle / convergence loop of measure_iip3, on a fake transient

def _fake_level(iip3_of, settle_gap_of=lambda s: 0.0, calls=None):
    """A stand-in for run_level: exact lines through iip3_of(settings), gain 10 dB."""
    from dalnac.benches.two_tone import LevelResult

    def fake(bench, run_dir, pin, s, spec, config, windows):
        if calls is not None:
            calls.append((s, pin, windows))

        def powers(iip3):
            pf, pim = lines(iip3, 10.0, [pin])
            return {"f1": pf[0], "f2": pf[0], "im3_low": pim[0], "im3_high": pim[0]}
        iip3 = iip3_of(s)
        return LevelResult(pin_dbm=pin, settings=s, window_a=powers(iip3),
                           window_b=powers(iip3 + settle_gap_of(s)) if windows == 2 else None,
                           seconds=0.0, run_dir=str(run_dir))
    return fake


def test_loop_accepts_converged_result(tmp_path, monkeypatch):
    from dalnac.benches import two_tone as tt
    calls = []
    monkeypatch.setattr(tt, "run_level", _fake_level(lambda s: 1.0 + 0.05 * s.reltol / 1e-5,
                                                     calls=calls))
    res = tt.measure_iip3(None, tmp_path)
    assert res.iip3_dbm == pytest.approx(1.05)
    assert res.settings == tt.TranSettings() and res.attempts == 1
    assert len(calls) == 9                       # 3 levels x (base, reltol/10, step/2)
    assert sorted(w for _, _, w in calls) == [1] * 6 + [2] * 3


def test_loop_tightens_reltol_then_accepts(tmp_path, monkeypatch):
    from dalnac.benches import two_tone as tt
    # 0.5 dB high at reltol 1e-5, converged from 1e-6 on
    monkeypatch.setattr(tt, "run_level", _fake_level(lambda s: 1.0 + (0.5 if s.reltol > 2e-6
                                                                       else 0.0)))
    res = tt.measure_iip3(None, tmp_path)
    assert res.settings.reltol == pytest.approx(1e-6) and res.attempts == 2
    assert res.iip3_dbm == pytest.approx(1.0)
    with pytest.raises(UndecidedError, match="not converged"):
        tt.measure_iip3(None, tmp_path, config=TwoToneConfig(max_tighten=0))


@pytest.mark.parametrize("gap, ok", [(0.099, True), (0.101, False)])
def test_loop_convergence_limit_each_side(tmp_path, monkeypatch, gap, ok):
    from dalnac.benches import two_tone as tt
    monkeypatch.setattr(tt, "run_level", _fake_level(lambda s: gap if s.tstep_s < 1e-12 else 0.0))
    cfg = TwoToneConfig(max_tighten=0)
    if ok:
        tt.measure_iip3(None, tmp_path, config=cfg)
    else:
        with pytest.raises(UndecidedError, match="step/2"):
            tt.measure_iip3(None, tmp_path, config=cfg)


def test_loop_doubles_settling_then_gives_up(tmp_path, monkeypatch):
    from dalnac.benches import two_tone as tt
    first = tt.TranSettings().settle_s
    monkeypatch.setattr(tt, "run_level", _fake_level(
        lambda s: 0.0, settle_gap_of=lambda s: 0.2 if s.settle_s < 3.9 * first else 0.0))
    res = tt.measure_iip3(None, tmp_path)
    assert res.settings.settle_s == pytest.approx(4 * first)   # doubled twice
    monkeypatch.setattr(tt, "run_level", _fake_level(lambda s: 0.0,
                                                     settle_gap_of=lambda s: 0.2))
    with pytest.raises(UndecidedError, match="not settled"):
        tt.measure_iip3(None, tmp_path)


def test_loop_refuses_levels_above_ceiling(tmp_path):
    from dalnac.benches import two_tone as tt
    with pytest.raises(UndecidedError):
        tt.measure_iip3(None, tmp_path, config=TwoToneConfig(levels_dbm=(-35, -30, -20)))


# ---- the benches' constants against the project's limits copy

def test_constants_match_the_limits_copy():
    from dalnac.benches.grid import BAND_HZ, MAX_BAND_STEP_HZ, STABILITY_HZ
    from dalnac.spec import load_limits
    limits = load_limits()
    assert TwoToneSpec.from_limits(limits.two_tone) == TwoToneSpec()
    assert BAND_HZ == (limits.band.low_ghz * 1e9, limits.band.high_ghz * 1e9)
    assert MAX_BAND_STEP_HZ == limits.band.max_step_mhz * 1e6
    k = limits.row("K")
    assert STABILITY_HZ == (k.low_ghz * 1e9, k.high_ghz * 1e9)
    assert SP_GRID.step_hz <= MAX_BAND_STEP_HZ
