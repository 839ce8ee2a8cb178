"""ngspice benches on the test DUT (tests/cases/bench_dut.spice) and on failing decks.

Cross-checks: (a) NF of .noise against the NF of .sp's noise option, (b) PDC against the
operating-point current of the devices, (c) S21 of .sp against the .ac voltage gain into
50 ohm, the two-tone chain against a memoryless cubic with a known intercept, and (f) a
crashing deck, a deck writing no data, a garbled netlist line, a garbled waveform, a run past
a count limit, a run that cannot converge and a hung ngspice each raise.
"""
import json
import math
import os
import re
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
from dalnac.benches.two_tone import (TranSettings, TwoToneConfig, TwoToneSpec, fit_iip3,
                                     measure_iip3, run_level, tone_amplitude)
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


def test_hang_guard_fires_on_a_run_that_never_ends(tmp_path, monkeypatch):
    """An ngspice that never exits: the 1 s guard fires whatever the machine's load (the
    verdict does not depend on how fast anything runs) and the process is killed."""
    _fake_ngspice(tmp_path, monkeypatch, "echo $$ > pid\nexec sleep 100000")
    with pytest.raises(BenchError, match="hang guard fired"):
        run_deck(_tiny_deck("op"), tmp_path / "run", ["out.txt"], timeout_s=1)
    pid = int((tmp_path / "run" / "pid").read_text())
    with pytest.raises(ProcessLookupError):
        os.kill(pid, 0)


def test_hang_guard_is_an_outer_bound():
    assert runner.HANG_GUARD_S >= 12 * 3600
    assert TwoToneConfig().timeout_s is None      # the two-tone runs use the same guard


# ---- count limits in every deck (runner's constants)

def _decks(bench):
    ctx = dict(npoints=3, fstart=1e9, fstop=2e9)
    return {
        "op.j2": runner.render("op.j2", **bench.context(ground_probe=True, probes=[])),
        "sp.j2": runner.render("sp.j2", **bench.context(**ctx)),
        "noise.j2": runner.render("noise.j2", **bench.context(**ctx)),
        "ac.j2": runner.render("ac.j2", **bench.context(**ctx)),
        "op_nodes.j2": runner.render("op_nodes.j2", **bench.context(
            ground_probe=True, width=80, currents_file="c.txt", nodes_file="n.txt")),
        "nodes_dc_ac.j2": runner.render("nodes_dc_ac.j2", **bench.context(
            f_hz=4e9, width=80, dc_file="d.txt", ac_file="a.txt")),
        "tran.j2": runner.render("tran.j2", **bench.context(
            norton=True, f1=4e9, f2=4.01e9, pin_dbm=-30, amp=0.02, reltol=1e-5, vntol=1e-9,
            abstol=1e-12, tstep=1e-12, tstart=20e-9, tstop=220e-9)),
    }


def test_every_deck_sets_the_count_limits():
    b, _ = cubic_bench()
    for name, deck in _decks(b).items():
        assert (f".options itl1={runner.ITL1} itl2={runner.ITL2} itl4={runner.ITL4} "
                f"gminsteps={runner.GMIN_STEPS} srcsteps={runner.SRC_STEPS}\n") in deck, name
        # plain Newton first, the two ladders, no operating point from a transient
        assert f"\noptran 1 {runner.GMIN_STEPS} {runner.SRC_STEPS} 0 0 0\n" in deck, name
        assert deck.index("optran") > deck.index(".control"), name
    tran = _decks(b)["tran.j2"]
    assert "\nstop after 400000\n" in tran                # 2 per 1 ps step over 200 ns kept
    assert tran.index("stop after") < tran.index("\ntran ")
    assert "\nrusage tranpoints accept rejected\n" in tran


def _tone_case_run(tmp_path, monkeypatch, case: str, accepted: int, rejected: int = 0):
    """run_level on a fake ngspice that writes tests/cases/garbled/<case> as tran.dat and logs
    the given time-point counts. Tones 125 and 187.5 GHz: a 16 ps window, 16 samples at 1 ps
    after 2 ps of settling (the case files' grid); limit 2 x 18 = 36 points."""
    src = CASES / "garbled" / case
    _fake_ngspice(tmp_path, monkeypatch, f"cp '{src}' tran.dat\n"
                  f"echo 'Accepted timepoints = {accepted}'\n"
                  f"echo 'Rejected timepoints = {rejected}'\nexit 0")
    spec = TwoToneSpec(f1_hz=125e9, spacing_hz=62.5e9)
    settings = TranSettings(settle_s=2e-12, tstep_s=1e-12)
    b, _ = cubic_bench()
    return run_level(b, tmp_path / "run", -30.0, settings, spec, windows=1)


def test_run_level_reads_a_good_waveform(tmp_path, monkeypatch):
    res = _tone_case_run(tmp_path, monkeypatch, "tran_good.dat", 20)
    # 0.1 V per tone into 50 ohm is -10 dBm; 1 mV at the IM3 bins is -50 dBm
    assert res.window_a["f1"] == pytest.approx(-10.0, abs=1e-6)
    assert res.window_a["f2"] == pytest.approx(-10.0, abs=1e-6)
    assert res.window_a["im3_low"] == pytest.approx(-50.0, abs=1e-5)
    assert res.window_a["im3_high"] == pytest.approx(-50.0, abs=1e-5)


@pytest.mark.parametrize("case, match", [
    ("tran_short.dat", "expected 17"), ("tran_cut_mid_line.dat", "cut off"),
    ("tran_nonuniform.dat", "not uniform"), ("tran_late_start.dat", "not uniform"),
    ("tran_nan.dat", "non-finite"), ("tran_inf.dat", "non-finite"),
    ("tran_other_column.dat", "no column"), ("tran_ragged.dat", "columns")])
def test_run_level_refuses_a_garbled_waveform(tmp_path, monkeypatch, case, match):
    with pytest.raises(BenchError, match=match):
        _tone_case_run(tmp_path, monkeypatch, case, 20)
    assert not (tmp_path / "run" / "powers.json").exists()


@pytest.mark.parametrize("accepted, rejected, ok", [(36, 0, True), (37, 0, False),
                                                    (30, 7, False)])
def test_run_level_time_point_limit_each_side(tmp_path, monkeypatch, accepted, rejected, ok):
    if ok:
        _tone_case_run(tmp_path, monkeypatch, "tran_good.dat", accepted, rejected)
    else:
        with pytest.raises(BenchError, match="time points, more than its limit of 36"):
            _tone_case_run(tmp_path, monkeypatch, "tran_good.dat", accepted, rejected)


def test_run_level_without_point_counts_fails(tmp_path, monkeypatch):
    src = CASES / "garbled" / "tran_good.dat"
    _fake_ngspice(tmp_path, monkeypatch, f"cp '{src}' tran.dat\nexit 0")
    b, _ = cubic_bench()
    with pytest.raises(BenchError, match="accepted and rejected"):
        run_level(b, tmp_path / "run", -30.0, TranSettings(settle_s=2e-12),
                  TwoToneSpec(f1_hz=125e9, spacing_hz=62.5e9), windows=1)


# ---- runs that cannot converge fail with ngspice's reason (real ngspice, counts only)

def _behavioural_bench(body: str, cell: str = "beh") -> Bench:
    """A test-only DUT of behavioural sources (built directly, not through netlist_prep)."""
    text = f".subckt {cell} IN OUT VDD VSS VB VCAS\nRIN IN 0 50\nROUT IN OUT 50\n{body}.ends\n"
    prepared = PreparedNetlist(text=text, cell=cell, ports=["IN", "OUT", "VDD", "VSS", "VB",
                                                            "VCAS"])
    return Bench(prepared=prepared, corner=TT, bias=dict(BIAS))


NO_DC_SOLUTION = "B1 0 a I = 1 + v(a)*v(a)\n"
"""KCL at node a: 1 + v^2 (+ the 1 Tohm shunt) = 0 has no real root."""


@flow
def test_operating_point_without_solution_fails_after_both_ladders(tmp_path):
    b = _behavioural_bench(NO_DC_SOLUTION)
    with pytest.raises(BenchError) as err:
        run_op(b, tmp_path / "op")
    msg = str(err.value)
    assert "op.cir" in msg and "gmin stepping failed" in msg and "source stepping failed" in msg
    log = (tmp_path / "op" / "op.log").read_text()
    assert "spice3 gmin stepping" in log          # the fixed ladder, not the dynamic one
    assert "Transient op" not in log              # no operating point from a transient


@flow
def test_small_signal_bench_without_operating_point_fails(tmp_path):
    with pytest.raises(BenchError, match="gmin stepping failed"):
        run_sp(_behavioural_bench(NO_DC_SOLUTION), tmp_path / "sp")


@flow
def test_transient_that_loses_its_solution_fails_with_the_reason(tmp_path):
    """KCL at node a: v^2 = 1 - t / 10 ps, no root after 10 ps: every time point past it
    exceeds ITL4 iterations, the step is cut down to ngspice's least step, and the run fails."""
    b = _behavioural_bench("B1 0 a I = v(a)*v(a) - 1 + time*1e11\nRA a 0 1meg\n")
    with pytest.raises(BenchError, match="(?i)timestep too small"):
        run_level(b, tmp_path / "tran", -30.0, TranSettings())


@flow
def test_time_point_limit_stops_a_transient(tmp_path):
    """A DUT with a 0.2 ps pulse train: its edges force about 20 points per 1 ps step, past
    the limit of 2; ngspice stops the run at the limit and the bench fails with that reason."""
    b = _behavioural_bench("VP p 0 pulse(0 1 0 0.05p 0.05p 0.05p 0.2p)\nRP p 0 1k\n")
    spec = TwoToneSpec(f1_hz=125e9, spacing_hz=62.5e9)
    with pytest.raises(BenchError, match="time-point limit") as err:
        run_level(b, tmp_path / "tran", -30.0, TranSettings(settle_s=2e-12), spec)
    assert re.search(r"condition met: stop\s+after 32", str(err.value))   # 2 x 16 kept


@flow
def test_settling_points_over_the_limit_fail(tmp_path):
    """Breakpoints only before the kept data (a PWL source with 100 corners in the first
    2 ps): the kept part stays under its limit, the whole run's points do not."""
    corners = " ".join(f"{k * 0.02e-12:.4g} {k % 2}" for k in range(100))
    b = _behavioural_bench(f"VP p 0 pwl({corners})\nRP p 0 1k\n")
    spec = TwoToneSpec(f1_hz=125e9, spacing_hz=62.5e9)
    with pytest.raises(BenchError, match="more than its limit of 36"):
        run_level(b, tmp_path / "tran", -30.0, TranSettings(settle_s=2e-12), spec)


@flow
def test_dut_with_its_input_device_off_draws_no_current(tmp_path):
    """The test DUT at VB = 0 draws 3.4 nA (its devices off): not a figure, a failure."""
    b = Bench.from_files(DUT, CELL, TT, {"VB": 0.0, "VCAS": 1.2}, tmp_path)
    with pytest.raises(BenchError, match="draws no current"):
        run_op(b, tmp_path / "op")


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
