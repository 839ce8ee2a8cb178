"""The LNA's schematic, its sizing and the cross-checks of its hand models (dalnac.designs.lna,
lna_sizing, lna_hand; dalnac.lna_schematic, lna_report).

The sizing runs once here (ngspice device runs at the five MOS corners). The circuit-level
cross-checks are tested on their functions with cases just past each limit, and on the numbers
of the 17-corner run committed in reports/lna_schematic.json (made by `make schematic-corners`):
the hand figures there must be the ones this sizing computes, and each check fails when its
hand figure is doubled, halved or (for the auxiliary device's g3) negated.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import pytest

from dalnac import pdk
from dalnac.benches.runner import BenchError
from dalnac.designs import lna, lna_hand as lh, lna_sizing
from dalnac.layout.cell import DescriptionError
from dalnac.layout.gds import to_layout
from dalnac.lna_report import least_iip3, render
from dalnac.lna_schematic import (IIP3_HAND_TOL_DB, S11_CHECK_HZ, S11_HAND_TOL, ds_check,
                                  iip3_check, s11_check)

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "reports" / "lna_schematic.json"
FACTOR2_DB = 10 * math.log10(2)


@pytest.fixture(scope="module")
def sizes(tmp_path_factory) -> lna_sizing.LnaSizes:
    return lna_sizing.size_lna(work_dir=tmp_path_factory.mktemp("lna_sizing"))


@pytest.fixture(scope="module")
def record() -> dict:
    assert RECORD.is_file(), f"{RECORD} missing: run `make schematic-corners`"
    return json.loads(RECORD.read_text())


def _typ(record: dict) -> dict:
    return record["checks"]["mos_tt/res_typ/cap_typ"]


# -- the description -----------------------------------------------------------------------------
def test_cell_ports_devices_and_netlists(sizes, tmp_path):
    cell = lna.build(sizes)
    assert tuple(p.name for p in cell.pins) == lna.PINS
    names = [d.name for d in cell.devices]
    for prefix, cells in (("M1_", sizes.m1), ("M2_", sizes.m2), ("MA_", sizes.ma)):
        mos = [d for d in cell.devices if d.name.startswith(prefix)]
        assert len(mos) == cells.count
        assert all(d.params == {"w": f"{cells.w_um:g}u", "l": f"{cells.l_um:g}u",
                                "ng": str(cells.ng)} for d in mos)
    for name, sp in sizes.spirals.items():
        dev = next(d for d in cell.devices if d.name == name)
        assert dev.model == pdk.INDUCTOR and dev.params["nr_r"] == sp.nr_r
        assert float(dev.params["d"][:-1]) == pytest.approx(sp.d)
    assert {"CIN", "RB", "CA", "RBA", "CF", "RF", "COUT", "CCAS"} <= set(names)
    spice, sim = lna.write(tmp_path, sizes)
    lvs_mos = [ln for ln in spice.read_text().splitlines() if ln.startswith("M")]
    sim_mos = [ln for ln in sim.read_text().splitlines() if ln.startswith("M")]
    assert lvs_mos and all("rfmode" not in ln for ln in lvs_mos)
    assert len(sim_mos) == len(lvs_mos) and all(ln.endswith(" rfmode=1") for ln in sim_mos)
    body = sim.read_text().split(".subckt lna ")[1].split(".ends lna")[0].splitlines()
    assert not any(ln.startswith("L") for ln in body)
    assert sorted(ln.split()[0] for ln in body if ln.startswith("X")) == \
        sorted("X" + name for name in sizes.spirals)
    with pytest.raises(DescriptionError, match="schematic cell has no layout"):
        to_layout(cell)


def test_bias_per_corner(sizes):
    vb = {m: sizes.corners[m].vb for m in lna_sizing.MOS_CORNERS}
    assert vb["mos_ff"] < vb["mos_fs"] < vb["mos_tt"] < vb["mos_sf"] < vb["mos_ss"]
    for m, cd in sizes.corners.items():
        b = sizes.bias(m)
        assert set(b) == {"VDD", "VB", "VCAS", "VAUX"}
        assert 0 < b["VAUX"] < b["VB"] < b["VCAS"] < pdk.VDD_V, m
        # the main device carries J1 at its bias at every corner (a mirror's bias)
        assert cd.main.i_d == pytest.approx(sizes.targets.j1 * sizes.m1.total_um, rel=1e-6)


def test_main_width_from_eq5(sizes):
    t = sizes.targets
    w1 = 1 / (2 * 2 * math.pi * t.f0 * lh.Z0 * t.q_in * sizes.notes["cgs_per_um"])
    assert lh.q_in(sizes.notes["cgs_per_um"] * w1, t.f0) == pytest.approx(t.q_in)
    assert sizes.notes["w1_eq5_um"] == pytest.approx(w1)
    assert sizes.m1.count == round(w1 / t.cell1_um)


def test_aux_bias_is_the_cancellation_point(sizes):
    """At each corner VAUX is where |Re g3| of the pair under feedback is least (10 mV either
    side is larger)."""
    n = lna_sizing.network(sizes, sizes.corners["mos_tt"])
    z_s, z_s2 = lh.z_source(n, sizes.targets.f_tone), lh.z_tap(n, sizes.targets.f_tone)
    for m, cd in sizes.corners.items():
        sw = cd.sweeps["aux"]

        def re_g3(v):
            at = sw.at(v)
            aux = lh.Poly(at["g1"], at["g2"], at["g3"]).scaled(sizes.ma.total_um)
            return abs(lh.g3_pair_feedback(cd.main.poly, aux, z_s, z_s2).real)
        assert re_g3(cd.vaux) < re_g3(cd.vaux - 0.01), m
        assert re_g3(cd.vaux) < re_g3(cd.vaux + 0.01), m


def test_aux_g3_sign_flip_turns_the_ds_gain(sizes):
    """By hand the auxiliary device adds to IIP3 at every corner; with its g3 negated it takes
    away, so the DS cross-check (same sign as the two-tone bench) fails."""
    for m, cd in sizes.corners.items():
        n = lna_sizing.network(sizes, cd)
        clean = lh.iip3(n, cd.main.poly, cd.aux.poly, sizes.targets.f_tone)
        flipped = lh.iip3(n, cd.main.poly, lh.with_aux_g3_negated(cd.aux.poly),
                          sizes.targets.f_tone)
        assert clean.ds_gain_db > 0 > flipped.ds_gain_db, m
        assert not ds_check(flipped.ds_gain_db, abs(clean.ds_gain_db))["ok"]


# -- the cross-check gates -----------------------------------------------------------------------
def test_s11_check_limits():
    sim = {f: complex(40 + k, 10 - 5 * k) for k, f in enumerate(S11_CHECK_HZ)}
    assert s11_check(dict(sim), sim)["ok"]
    for k in (2.0, 0.5):
        assert not s11_check({f: z * k for f, z in sim.items()}, sim)["ok"]
    for f0 in S11_CHECK_HZ:                  # one frequency just past, each side; others exact
        for sign in (+1, -1):
            hand = dict(sim)
            hand[f0] = sim[f0] * (1 + sign * (S11_HAND_TOL + 1e-4))
            res = s11_check(hand, sim)
            assert not res["ok"] and max(res["rel"], key=res["rel"].get) == f0
            hand[f0] = sim[f0] * (1 + sign * (S11_HAND_TOL - 1e-4))
            assert s11_check(hand, sim)["ok"]
    with pytest.raises(BenchError):
        s11_check({S11_CHECK_HZ[0]: 50j}, sim)
    with pytest.raises(BenchError):
        s11_check({**sim, S11_CHECK_HZ[1]: complex(math.nan, 0)}, sim)


def test_iip3_check_limits():
    for sign in (+1, -1):
        assert not iip3_check(2.0 + sign * (IIP3_HAND_TOL_DB + 0.01), 2.0)["ok"]
        assert iip3_check(2.0 + sign * (IIP3_HAND_TOL_DB - 0.01), 2.0)["ok"]
    with pytest.raises(BenchError):
        iip3_check(math.nan, 1.0)
    with pytest.raises(BenchError):
        iip3_check(1.0, -math.inf)


def test_ds_check_signs():
    assert ds_check(0.8, 0.4)["ok"] and ds_check(-0.3, -0.1)["ok"]
    assert not ds_check(-0.3, 0.4)["ok"] and not ds_check(0.3, -0.4)["ok"]
    assert not ds_check(0.0, 0.4)["ok"] and not ds_check(0.3, 0.0)["ok"]
    with pytest.raises(BenchError):
        ds_check(math.nan, 0.4)


# -- the recorded 17-corner run --------------------------------------------------------------------
def test_record_names_its_run(record):
    prov = record["provenance"]
    assert prov["command"].startswith("python -m dalnac.lna_schematic")
    assert "--corners full" in prov["command"] and record["corner_set"] == "full"
    assert len(record["checks"]) == 17
    assert len(prov["commit"].split("+")[0]) == 40


def test_record_hand_figures_are_this_sizings(sizes, record):
    """The committed run's hand figures are what the sizing computes now (the report is not
    stale against the hand model)."""
    cd = sizes.corners["mos_tt"]
    typ = _typ(record)
    assert typ["iip3"]["hand_dbm"] == pytest.approx(cd.iip3.pair_feedback_dbm, abs=1e-6)
    n = lna_sizing.network(sizes, cd)
    for f, (re, im) in typ["s11_check"]["z_hand"].items():
        assert complex(re, im) == pytest.approx(lh.z_in(n, float(f)), rel=1e-6)
    assert typ["ds_check"]["hand_db"] == pytest.approx(cd.iip3.ds_gain_db, abs=1e-6)


def test_recorded_iip3_check_catches_factor_two(record):
    i = _typ(record)["iip3"]
    assert iip3_check(i["hand_dbm"], i["sim_dbm"])["ok"]
    for d in (+FACTOR2_DB, -FACTOR2_DB):
        assert not iip3_check(i["hand_dbm"] + d, i["sim_dbm"])["ok"]


def test_recorded_s11_check_catches_factor_two(record):
    sc = _typ(record)["s11_check"]
    hand = {float(f): complex(*z) for f, z in sc["z_hand"].items()}
    sim = {float(f): complex(*z) for f, z in sc["z_sim"].items()}
    assert s11_check(hand, sim)["ok"] == sc["ok"]
    for k in (2.0, 0.5):
        assert not s11_check({f: z * k for f, z in hand.items()}, sim)["ok"]


def test_recorded_ds_check_catches_the_sign_flip(sizes, record):
    d = _typ(record)["ds_check"]
    assert d["ok"] and ds_check(d["hand_db"], d["sim_db"])["ok"]
    cd = sizes.corners["mos_tt"]
    n = lna_sizing.network(sizes, cd)
    flipped = lh.iip3(n, cd.main.poly, lh.with_aux_g3_negated(cd.aux.poly),
                      sizes.targets.f_tone)
    assert not ds_check(flipped.ds_gain_db, d["sim_db"])["ok"]


def test_recorded_device_checks_pass(record):
    for key in ("main", "aux"):
        dev = record["devices"][key]
        assert dev["passed"] and dev["sign_ok"], key


def test_aux_strong_inversion_note_matches_the_record(record):
    """built.toml's note on AUX_STRONG_INVERSION names the study's least IIP3 of the record."""
    from dalnac.judge import listed_notes
    notes, _ = listed_notes(ROOT)
    least = least_iip3(record["aux_study"])
    assert f"{least['iip3_dbm']:+.2f} dBm" in notes["AUX_STRONG_INVERSION"]
    assert f"VAUX {least['vaux']:.2f} V" in notes["AUX_STRONG_INVERSION"]
    assert least["iip3_dbm"] > -8.0          # why the fault stays listed


# -- the report ----------------------------------------------------------------------------------
def test_least_iip3_both_orders():
    a, b = {"vaux": 0.5, "iip3_dbm": 2.0}, {"vaux": 0.8, "iip3_dbm": -1.0}
    assert least_iip3([a, b]) is b and least_iip3([b, a]) is b


def test_report_refuses_a_record_without_a_section():
    with pytest.raises(KeyError, match="no section 'devices'"):
        render({"provenance": {}, "sizing": {}, "corners": [], "aux_study": [],
                "failures": [], "misses": []})


def test_corner_worst_both_orders():
    """Least S21, greatest S11 and NF inside the band (edges included, outside ignored), least
    K and greatest |Delta| over the sweep, with the values in either order."""
    from dalnac.figures import Corner, CornerFigures, Sweep
    from dalnac.lna_report import corner_worst

    f = [3.0, 3.1, 4.0, 4.8, 5.0]
    for order in (1, -1):
        def sw(vals):
            return Sweep(f[::order], vals[::order])
        fig = CornerFigures(Corner("mos_tt", "res_typ", "cap_typ"),
                            s21_db=sw([0.0, 11.0, 13.0, 12.0, 1.0]),
                            s11_db=sw([-1.0, -12.0, -20.0, -11.0, -2.0]),
                            nf_db=sw([9.0, 2.5, 2.0, 3.0, 8.0]),
                            k=sw([3.0, 1.2, 1.5, 2.0, 1.9]), delta=sw([0.1, 0.5, 0.3, 0.2, 0.4]),
                            iip3_dbm=3.0, pdc_mw=9.0)
        assert corner_worst(fig, 3.1, 4.8) == {"s21_min": 11.0, "s11_max": -11.0, "nf_max": 3.0,
                                               "k_min": 1.2, "delta_max": 0.5}


def test_hand_worst_and_least_both_orders(monkeypatch):
    values = {1.0: -12.0, 2.0: -20.0, 3.0: -11.0}
    monkeypatch.setattr(lh, "s11_db", lambda n, f: values[f])
    monkeypatch.setattr(lh, "s21_db", lambda n, f: -values[f])
    for freqs in ((1.0, 2.0, 3.0), (3.0, 2.0, 1.0)):
        assert lh.worst_s11_db(None, freqs) == -11.0
        assert lh.least_s21_db(None, freqs) == 11.0


def test_aux_g3_peak_is_the_greatest(sizes):
    sw = sizes.corners["mos_tt"].sweeps["aux"]
    peak = lna_sizing.aux_g3_peak(sw)
    lo, hi = lna_sizing.AUX_SEARCH_V
    assert peak == sizes.notes["aux_g3_peak_per_um"]
    assert peak > sw.at(lo)["g3"] and peak > sw.at(hi)["g3"] and peak > 0
