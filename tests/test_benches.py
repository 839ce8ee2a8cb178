"""ngspice benches on the test DUT (tests/cases/bench_dut.spice) and on failing decks.

Cross-checks: (a) NF of .noise against the NF of .sp's noise option, (b) PDC against the
operating-point current of the devices, (c) S21 of .sp against the .ac voltage gain into
50 ohm, the two-tone chain against a memoryless cubic with a known intercept, and (f) a
crashing deck, a deck writing no data and a garbled netlist line each raise.
"""
import json
import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from dalnac.benches import corner as corner_mod
from dalnac.benches import runner
from dalnac.benches.crosscheck import (nf_mismatch_db, run_ac, s21_mismatch_db,
                                       s21_phase_mismatch_deg)
from dalnac.benches.dc import run_op
from dalnac.benches.netlist_prep import NetlistError, PreparedNetlist, prepare_text
from dalnac.benches.noise import run_noise
from dalnac.benches.runner import BenchError, run_deck
from dalnac.benches.setup import Bench
from dalnac.benches.sparams import run_sp
from dalnac.benches.two_tone import (TranSettings, TwoToneSpec, fit_iip3, measure_iip3,
                                     run_level, tone_amplitude)
from dalnac.figures import Corner, CornerFigures

CASES = Path(__file__).parent / "cases"
DUT = CASES / "bench_dut.spice"
CELL = "bench_dut"
BIAS = {"VB": 0.7, "VCAS": 1.2}
TT = Corner("mos_tt", "res_typ", "cap_typ")

flow = pytest.mark.flow


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return Bench.from_files(DUT, CELL, TT, BIAS, tmp_path_factory.mktemp("bench"))


@pytest.fixture(scope="module")
def sp(bench, tmp_path_factory):
    return run_sp(bench, tmp_path_factory.mktemp("sp"))


# ---- (a) NF of .noise against NF of .sp (noise option), every band point

@flow
def test_nf_noise_matches_sp(bench, sp, tmp_path):
    noise = run_noise(bench, tmp_path)
    assert noise.freq_hz[0] == 3.1e9 and noise.freq_hz[-1] == 4.8e9
    assert np.max(np.diff(noise.freq_hz)) <= 50e6
    # same definition (source at the simulation temperature): agree to 0.01 dB, far tighter
    # than a factor of two (3 dB) or a sign error would allow
    assert nf_mismatch_db(noise, sp) < 0.01
    assert np.all(sp.nf_sp_db > 0.5) and np.all(noise.nf_db < 10)
    # the judged figure references the source to 290 K: F - 1 grows by 300.15 / 290
    f_sim = 10 ** (noise.nf_sim_temp_db / 10)
    f_290 = 10 ** (noise.nf_db / 10)
    assert np.allclose(f_290 - 1, (f_sim - 1) * 300.15 / 290, rtol=1e-9)


# ---- (b) PDC against the operating-point current of the devices

@flow
def test_pdc_matches_device_current(bench, tmp_path):
    # the supply feeds RL, whose only DC path is the cascode M2 (RF is blocked by CF)
    dc = run_op(bench, tmp_path, probes={"ids_m2": "@n.xdut.xm2.nsg13_lv_nmos[ids]",
                                         "ids_m1": "@n.xdut.xm1.nsg13_lv_nmos[ids]"})
    p_dev_mw = 1.2 * dc.probes["ids_m2"] * 1e3
    assert dc.pdc_supply_mw == pytest.approx(p_dev_mw, rel=1e-4)
    assert dc.probes["ids_m1"] == pytest.approx(dc.probes["ids_m2"], rel=1e-4)
    # bias sources feed gates only: the total is the supply part plus nA-level currents
    assert 0 <= dc.pdc_mw - dc.pdc_supply_mw < 1e-3
    assert dc.pdc_mw == pytest.approx(1.2 * (dc.i_vdd + dc.i_vb + dc.i_vcas) * 1e3)
    assert 1.0 < dc.pdc_mw < 12.0


# ---- (c) S21 of .sp against the .ac voltage gain into 50 ohm

@flow
def test_s21_sp_matches_ac(bench, sp, tmp_path):
    ac = run_ac(bench, tmp_path)
    assert s21_mismatch_db(sp, ac) < 0.01
    assert s21_phase_mismatch_deg(sp, ac) < 0.1
    # the read-back sweep holds both band edges and both stability limits exactly
    f = sp.network.f
    for edge in (0.1e9, 3.1e9, 4.8e9, 20e9):
        assert np.min(np.abs(f - edge)) <= 1e-6 * edge
    assert sp.band_hz[0] == 3.1e9 and sp.band_hz[-1] == 4.8e9 and sp.band_hz.size == 171
    assert sp.stab_hz[0] == 0.1e9 and sp.stab_hz[-1] == 20e9 and sp.k.size == 1991
    assert np.all(sp.s21_db > 0)                    # the test DUT has some gain


# ---- folding parallel fingers into m changes nothing electrically

@flow
def test_merged_fingers_simulate_like_separate_ones(tmp_path):
    fingers = "\n".join(f"M1_{i} d1 g VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15 m=1"
                         for i in range(4))
    text = DUT.read_text().replace("M1 d1 g VSS VSS sg13_lv_nmos w=120u l=0.13u ng=60 m=1",
                                   fingers)
    assert text.count("M1_") == 4
    res = {}
    for merge in (True, False):
        prepared = prepare_text(text, CELL, merge_parallel=merge)
        assert prepared.merged == (3 if merge else 0)
        b = Bench(prepared=prepared, corner=TT, bias=dict(BIAS))
        res[merge] = (run_op(b, tmp_path / f"op{merge}"), run_sp(b, tmp_path / f"sp{merge}"))
    (dc_m, sp_m), (dc_s, sp_s) = res[True], res[False]
    # 1e-6: the benches' 1 Tohm node shunts draw a few pA more where separate fingers have
    # more internal nodes; a real difference between the forms would be far larger
    assert dc_m.i_vdd == pytest.approx(dc_s.i_vdd, rel=1e-6)
    assert np.max(np.abs(sp_m.network.s - sp_s.network.s)) < 1e-5  # Touchstone keeps 7 digits
    assert np.allclose(sp_m.nf_sp_db, sp_s.nf_sp_db, atol=1e-6)


# ---- the two-tone chain on a memoryless cubic with a known intercept

A1, IIP3_WANT = 4.0, 5.0                            # linear gain (V/V); intercept, dBm


def cubic_bench():
    """A behavioural cubic y = a1 x - a3 x^3 behind a 50 ohm input termination and a 50 ohm
    output resistor. Test-only stand-in for a DUT (built directly, not through netlist_prep)."""
    a_iip3_sq = 2 * 50 * 1e-3 * 10 ** (IIP3_WANT / 10)   # input amplitude^2 at the intercept
    a3 = 4.0 / 3.0 * A1 / a_iip3_sq
    text = (".subckt cubic IN OUT VDD VSS VB VCAS\nRIN IN 0 50\n"
            f"BOUT o 0 V = {A1}*v(IN) - {a3:.12g}*v(IN)*v(IN)*v(IN)\nROUT o OUT 50\n.ends\n")
    prepared = PreparedNetlist(text=text, cell="cubic", ports=["IN", "OUT", "VDD", "VSS",
                                                              "VB", "VCAS"])
    return Bench(prepared=prepared, corner=TT, bias=dict(BIAS)), a3


def cubic_powers(pin_dbm, a3):
    """Exact load powers (dBm) of the cubic: fundamental and one IM3 tone."""
    a = tone_amplitude(pin_dbm) / 2                  # amplitude at IN (matched)
    fund = (A1 * a - 9 / 4 * a3 * a ** 3) / 2         # halved by ROUT into RLOAD
    im3 = (3 / 4 * a3 * a ** 3) / 2
    return tuple(10 * math.log10(x * x / 100 / 1e-3) for x in (fund, im3))


@flow
def test_two_tone_single_run_powers(tmp_path):
    b, a3 = cubic_bench()
    res = run_level(b, tmp_path, -30.0, TranSettings(), windows=2)
    fund, im3 = cubic_powers(-30.0, a3)
    for w in (res.window_a, res.window_b):
        assert w["f1"] == pytest.approx(fund, abs=0.005)
        assert w["f2"] == pytest.approx(fund, abs=0.005)
        assert w["im3_low"] == pytest.approx(im3, abs=0.02)
        assert w["im3_high"] == pytest.approx(im3, abs=0.02)
    assert not (tmp_path / "tran.dat").exists()      # waveform dropped, powers kept
    assert json.loads((tmp_path / "powers.json").read_text())["pin_dbm"] == -30.0


@flow
def test_two_tone_recovers_known_intercept(tmp_path):
    b, a3 = cubic_bench()
    res = measure_iip3(b, tmp_path, jobs=2)
    levels = res.fit.pin_dbm
    exact = [cubic_powers(p, a3) for p in levels]
    want = fit_iip3(levels, [e[0] for e in exact], [e[1] for e in exact],
                    [e[1] for e in exact]).iip3_dbm
    assert res.iip3_dbm == pytest.approx(want, abs=0.02)
    assert res.iip3_dbm == pytest.approx(IIP3_WANT, abs=0.05)
    assert res.reltol_delta_db < TwoToneSpec().convergence_db
    assert res.step_delta_db < TwoToneSpec().convergence_db
    assert (tmp_path / "iip3.json").is_file()


# ---- (f) failures raise

def _tiny_deck(control: str) -> str:
    return f"tiny\nV1 a 0 1\nR1 a 0 1k\n.control\n{control}\n.endc\n.end\n"


@flow
def test_crashing_deck_raises(tmp_path):
    deck = "crash\nV1 a 0 1\nX1 a 0 nosuch_cell\n.control\nop\nprint v(a) > out.txt\n.endc\n.end\n"
    with pytest.raises(BenchError, match="exited with"):
        run_deck(deck, tmp_path, ["out.txt"])


@flow
def test_deck_writing_no_data_raises(tmp_path):
    with pytest.raises(BenchError, match="wrote no out.txt"):
        run_deck(_tiny_deck("op"), tmp_path, ["out.txt"])
    # a stale file from an earlier run does not pass as this run's data
    (tmp_path / "out.txt").write_text("v(a) = 1\n")
    with pytest.raises(BenchError, match="wrote no out.txt"):
        run_deck(_tiny_deck("op"), tmp_path, ["out.txt"])
    # an empty file is no data either
    with pytest.raises(BenchError, match="wrote no"):
        run_deck(_tiny_deck("op\nshell touch empty.txt"), tmp_path, ["empty.txt"])


@flow
def test_control_error_raises_though_ngspice_exits_zero(tmp_path):
    with pytest.raises(BenchError, match="no such command"):
        run_deck(_tiny_deck("op\nfrobnicate\nprint v(a) > out.txt"), tmp_path, ["out.txt"])


def _fake_ngspice(tmp_path, monkeypatch, body: str) -> None:
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\n" + body + "\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(runner, "ngspice_exe", lambda: str(fake))


@pytest.mark.parametrize("message", [
    "doAnalyses: TRAN:  Timestep too small; time = 4.7e-08, timestep = 1.25e-24",
    "Warning: singular matrix:  check node xdut.g",
    "Error: no such vector v(outl)",
    "tran simulation(s) aborted"])
def test_failure_in_log_raises_though_exit_is_zero(tmp_path, monkeypatch, message):
    # an ngspice that prints an analysis failure, writes its file anyway and exits 0
    _fake_ngspice(tmp_path, monkeypatch, f"echo '{message}'\necho 1 > out.txt\nexit 0")
    with pytest.raises(BenchError, match="reported"):
        run_deck(_tiny_deck("op"), tmp_path / "run", ["out.txt"])


@flow
def test_timeout_raises(tmp_path):
    deck = ("slow\nV1 a 0 sin(0 1 1e9)\nR1 a 0 1k\n.control\ntran 1f 1m\n"
            "wrdata t.dat v(a)\n.endc\n.end\n")
    with pytest.raises(BenchError, match="timed out"):
        run_deck(deck, tmp_path, ["t.dat"], timeout_s=2)


def test_killed_ngspice_raises(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "kill -SEGV $$")
    with pytest.raises(BenchError, match="exited with -11"):
        run_deck(_tiny_deck("op"), tmp_path / "run", ["out.txt"])


@flow
def test_unknown_corner_raises(tmp_path):
    b = Bench.from_files(DUT, CELL, Corner("mos_xx", "res_typ", "cap_typ"), BIAS, tmp_path)
    with pytest.raises(BenchError):
        run_op(b, tmp_path / "op")


def test_garbled_netlist_raises_before_any_run(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(DUT.read_text().replace("w=0.5u l=10u", "w=0.5u l=10q"))
    with pytest.raises(NetlistError, match="line"):
        corner_mod.run_corner(bad, CELL, TT, BIAS, tmp_path / "run")
    assert not (tmp_path / "run" / "op").exists()
    with pytest.raises(BenchError, match="bias"):
        corner_mod.run_corner(DUT, CELL, TT, {"VB": 0.7}, tmp_path / "run2")


# ---- whole corner

@flow
def test_run_corner_bench_dut(tmp_path):
    # the test DUT settles within 40 ns (windows A and B agree to 0.01 dB there)
    fig = corner_mod.run_corner(DUT, CELL, TT, BIAS, tmp_path, jobs=2,
                                settings=TranSettings(settle_s=40e-9))
    assert isinstance(fig, CornerFigures) and fig.corner == TT
    # S21 and S11 span the whole .sp sweep (the judge cuts the band and 3.1-10.6 GHz from it)
    for sw in (fig.s21_db, fig.s11_db):
        assert sw.freq_ghz[0] == 0.1 and sw.freq_ghz[-1] == 20.0
        assert 3.1 in sw.freq_ghz and 4.8 in sw.freq_ghz and 10.6 in sw.freq_ghz
    assert fig.nf_db.freq_ghz[0] == 3.1 and fig.nf_db.freq_ghz[-1] == 4.8
    assert set(fig.nf_db.freq_ghz) <= set(fig.s21_db.freq_ghz)
    assert fig.k.freq_ghz[0] == 0.1 and fig.k.freq_ghz[-1] == 20.0
    assert -20 < fig.iip3_dbm < 20 and 1 < fig.pdc_mw < 12
    report = json.loads(Path(fig.runs["report"]).read_text())
    assert report["iip3"]["reltol_delta_db"] < 0.1 and report["iip3"]["step_delta_db"] < 0.1
    assert report["pdc"]["total_mw"] == fig.pdc_mw
    assert CornerFigures.from_json(fig.to_json()).iip3_dbm == fig.iip3_dbm
    for key in ("op", "sp", "noise", "ac"):
        assert (Path(fig.runs[key]) / ".spiceinit").is_file()


# ---- run_corners spreads corners over processes (fake corner runner, no ngspice)

def fake_run_corner(dut, cell, corner, bias, run_dir, jobs=1, **kwargs):
    Path(run_dir).mkdir(parents=True)
    (Path(run_dir) / "pid").write_text(f"{os.getpid()} {jobs}")
    if corner.mos == "mos_bad":
        raise BenchError("planted failure")
    return corner.name


def test_run_corners_order_folders_and_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(corner_mod, "run_corner", fake_run_corner)
    corners = [Corner("mos_ss", "res_bcs", "cap_wcs"), TT, Corner("mos_ff", "res_wcs", "cap_bcs")]
    out = corner_mod.run_corners(DUT, CELL, corners, BIAS, tmp_path / "a", workers=7)
    assert out == [c.name for c in corners]
    for c in corners:
        pid, jobs = (tmp_path / "a" / corner_mod.corner_tag(c) / "pid").read_text().split()
        assert int(pid) != os.getpid() and int(jobs) == 2
    with pytest.raises(BenchError, match="planted"):
        corner_mod.run_corners(DUT, CELL, [TT, Corner("mos_bad", "res_typ", "cap_typ")], BIAS,
                               tmp_path / "b", workers=2)
    with pytest.raises(BenchError, match="twice"):
        corner_mod.run_corners(DUT, CELL, [TT, TT], BIAS, tmp_path / "c", workers=2)
    with pytest.raises(BenchError):
        corner_mod.run_corners(DUT, CELL, [], BIAS, tmp_path / "d", workers=2)
