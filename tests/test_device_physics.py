"""Device physics benches (dalnac.benches.device) at mos_tt.

(a) the DC sweep's g1 against the model's own gm (.op, @n.x1.nsg13_lv_nmos[gm]) at three
points, its coefficients against a sweep run here before (VDS 0.5 V); (b) the DC sweep's
A_IIP3 and sign of g3 against the two-tone transient for the LNA's main and auxiliary devices,
and g3 at two tone amplitudes; (c) the checker fails for a factor 2 in g1 or g3, a negated g3
and just past each of its limits, naming the quantity; (d) the small-signal values against the
DC sweep, the model's op values and the two-tone gate current; (e) garbled or missing output
raises; (f) g3_zero_vgs on synthetic sweeps in both orders, and without a crossing.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from dalnac import pdk
from dalnac.benches import device as dv
from dalnac.benches.runner import BenchError, read_print, run_deck

CORNER = "mos_tt"
VDS = 0.34
MAIN = dv.DeviceSpec(pdk.NMOS, w_um=30, l_um=0.13, ng=15, m=8, rfmode=1)
AUX = dv.DeviceSpec(pdk.NMOS, w_um=28, l_um=0.13, ng=14, m=4, rfmode=1)
BIAS = {"main": (MAIN, 0.75), "aux": (AUX, 0.5)}
AMP_V = 0.005


@pytest.fixture(scope="module")
def runs(tmp_path_factory) -> dict:
    """DC sweeps and two-tone runs of both devices (5 and 10 mV per tone)."""
    base = tmp_path_factory.mktemp("device")
    out = {"base": base}
    for name, (spec, vgs) in BIAS.items():
        dc = dv.run_dc_sweep(spec, CORNER, VDS, base / name / "dc")
        out[name] = {
            "dc": dc, "at": dv.scale_to_width(dc.at(vgs), spec.width_um),
            "tt": dv.run_two_tone(spec, CORNER, vgs, VDS, AMP_V, base / name / "tt5"),
            "tt10": dv.run_two_tone(spec, CORNER, vgs, VDS, 2 * AMP_V, base / name / "tt10"),
        }
    return out


# ---- (a) the DC sweep against the model ------------------------------------------------------

MODEL_DECK = """* the model's own gm, gds, ids and rg at three gate voltages (test only)
.lib cornerMOSlv.lib {corner}
.options temp={temp}
VD d 0 dc {vds}
{lines}
.control
set num_threads=1
op
set numdgt=12
print {prints} > model.txt
.endc
.end
"""


def model_op(spec: dv.DeviceSpec, vgs_list, vds: float, run_dir: Path) -> list[dict]:
    """The model's own operating-point values of ``spec`` at each VGS (a copy per VGS)."""
    lines, prints = [], []
    for k, vgs in enumerate(vgs_list):
        lines += [f"VG{k} g{k} 0 dc {vgs}", f"X{k} d g{k} 0 0 {spec.instance}"]
        prints += [f"@n.x{k}.nsg13_lv_nmos[{q}]" for q in ("gm", "gds", "ids", "rg")]
    deck = MODEL_DECK.format(corner=CORNER, temp=dv.TEMP_C, vds=vds, lines="\n".join(lines),
                             prints=" ".join(prints))
    run_deck(deck, run_dir, ["model.txt"], name="model")
    values = read_print(run_dir / "model.txt", prints)
    return [{q: values[f"@n.x{k}.nsg13_lv_nmos[{q}]"] for q in ("gm", "gds", "ids", "rg")}
            for k in range(len(vgs_list))]


def test_sweep_g1_matches_model_gm(runs):
    points = (0.5, 0.65, 0.75)
    model = model_op(MAIN, points, VDS, runs["base"] / "model")
    dc = runs["main"]["dc"]
    for vgs, op in zip(points, model):
        at = dv.scale_to_width(dc.at(vgs), MAIN.width_um)
        assert at["g1"] == pytest.approx(op["gm"], rel=0.01), vgs
        assert at["id"] == pytest.approx(op["ids"], rel=1e-6), vgs


def test_sweep_against_earlier_sweep(tmp_path):
    """A sweep of w=30u ng=15 rfmode=1 at VDS 0.5 V run here before gave 31.97 uA/um, g1 0.280
    mS/um, d2I/dV2 1.542 mA/V^2/um, d3I/dV3 +1.449 mA/V^3/um at 0.65 V; d3I/dV3 -3.466 at
    0.80 V, +5.87 at 0.5 V; the g3 zero near 0.69 V. g2 and g3 here are 1/2 and 1/6 of them."""
    dc = dv.run_dc_sweep(dv.DeviceSpec(pdk.NMOS, 30, 0.13, 15, 1, 1), CORNER, 0.5, tmp_path)
    at = dc.at(0.65)
    assert at["id"] == pytest.approx(31.97e-6, rel=1e-3)
    assert at["g1"] == pytest.approx(0.280e-3, rel=5e-3)
    assert at["g2"] == pytest.approx(1.542e-3 / 2, rel=5e-3)
    assert at["g3"] == pytest.approx(1.449e-3 / 6, rel=1e-2)
    assert dc.at(0.80)["g3"] == pytest.approx(-3.466e-3 / 6, rel=1e-2)
    assert dc.at(0.50)["g3"] == pytest.approx(5.87e-3 / 6, rel=1e-2)
    assert dc.g3_zero_vgs() == pytest.approx(0.69, abs=0.005)


def test_density_and_g3_zero_of_main_device(runs):
    dc = runs["main"]["dc"]
    j = dc.at(0.75)["id"]
    assert 55e-6 < j < 70e-6
    assert dc.vgs_at_density(j) == pytest.approx(0.75, abs=1e-4)
    assert 0.6 < dc.g3_zero_vgs() < 0.75
    with pytest.raises(BenchError, match="density"):
        dc.vgs_at_density(2 * dc.id[-1] / dc.width_um)


# ---- (b) two-tone against the DC sweep -------------------------------------------------------

@pytest.mark.parametrize("name, sign", [("main", -1), ("aux", +1)])
def test_two_tone_matches_dc(runs, name, sign):
    r = runs[name]
    res = dv.require_device_iip3(r["at"], r["tt"])
    assert res.passed and res.sign_ok and not res.causes
    assert math.copysign(1, r["tt"].g3_tt) == sign == math.copysign(1, r["at"]["g3"])
    assert abs(res.diff_db) < 0.05 and abs(res.g3_ratio - 1) < 0.01
    # a second amplitude gives the same g3 (higher orders small), and also passes
    assert r["tt10"].g3_tt == pytest.approx(r["tt"].g3_tt, rel=0.01)
    dv.require_device_iip3(r["at"], r["tt10"])


# ---- (c) the checker's limits ----------------------------------------------------------------

def _scaled(at: dict, g1: float = 1.0, g3: float = 1.0) -> dict:
    return dict(at, g1=at["g1"] * g1, g3=at["g3"] * g3)


@pytest.mark.parametrize("name", ["main", "aux"])
@pytest.mark.parametrize("g1, g3, cause, other", [
    (1, 2, "g3", "g1"), (1, 0.5, "g3", "g1"), (1, -1, "sign of g3", "g1"),
    (2, 1, "g1", "g3"), (0.5, 1, "g1", "g3")])
def test_checker_catches_factor_two_and_sign(runs, name, g1, g3, cause, other):
    r = runs[name]
    res = dv.check_device_iip3(_scaled(r["at"], g1, g3), r["tt"])
    assert not res.passed and cause in res.causes and other not in res.causes
    if g3 != -1:
        assert "A_IIP3" in res.causes and abs(res.diff_db) > 2.9
    else:
        assert not res.sign_ok
    with pytest.raises(BenchError, match=cause):
        dv.require_device_iip3(_scaled(r["at"], g1, g3), r["tt"])


def test_checker_just_past_each_limit(runs):
    at, tt = runs["main"]["at"], runs["main"]["tt"]
    base = dv.check_device_iip3(at, tt)
    r1, r3 = base.g1_ratio, base.g3_ratio
    for side in (+1, -1):
        # g1 and g3 each just past (fail) and just inside (pass) their relative limits
        for q, tol in (("g1", dv.G1_TOL_REL), ("g3", dv.G3_TOL_REL)):
            r0 = r1 if q == "g1" else r3
            past = dv.check_device_iip3(_scaled(at, **{q: (1 + side * tol * 1.02) / r0}), tt)
            assert not past.passed and q in past.causes, (q, side, past)
            inside = dv.check_device_iip3(_scaled(at, **{q: (1 + side * tol * 0.98) / r0}), tt)
            assert q not in inside.causes, (q, side, inside)
        # A_IIP3 just past its limit with g1 and g3 both within theirs
        g1 = 1 + side * 0.75 * dv.G1_TOL_REL
        for margin, fails in ((1.02, True), (0.98, False)):
            target = side * dv.TOL_DB * margin
            g3 = g1 / 10 ** (target / 10)      # 20 log10 sqrt(g1/g3) = 10 log10(g1/g3)
            res = dv.check_device_iip3(_scaled(at, g1 / r1, g3 / r3), tt)
            assert abs(res.g1_ratio - 1) < dv.G1_TOL_REL
            assert abs(res.g3_ratio - 1) < dv.G3_TOL_REL
            assert res.diff_db == pytest.approx(side * dv.TOL_DB * margin, abs=1e-9)
            assert res.causes == (("A_IIP3",) if fails else ()), (side, margin, res)


def test_checker_refuses_other_width_or_bias(runs):
    r = runs["main"]
    with pytest.raises(BenchError, match="wide"):
        dv.check_device_iip3(r["dc"].at(0.75), r["tt"])        # per um, not scaled
    with pytest.raises(BenchError, match="two-tone"):
        dv.check_device_iip3(dv.scale_to_width(r["dc"].at(0.70), MAIN.width_um), r["tt"])
    with pytest.raises(BenchError):
        dv.check_device_iip3(dict(r["at"], g3=float("nan")), r["tt"])


# ---- (d) small signal --------------------------------------------------------------------------

def test_small_signal_against_dc_model_and_two_tone(runs, tmp_path):
    for name, (spec, vgs) in BIAS.items():
        r = runs[name]
        ss = dv.run_small_signal(spec, CORNER, vgs, VDS, 100e6, tmp_path / name)
        op = model_op(spec, [vgs], VDS, tmp_path / f"{name}_model")[0]
        assert ss.gm == pytest.approx(r["at"]["g1"], rel=0.01)
        assert ss.id_a == pytest.approx(r["at"]["id"], rel=1e-6)
        assert ss.gds == pytest.approx(op["gds"], rel=0.01)
        # the two-tone run's gate current at f1: a transient, not .ac
        tt = r["tt"]
        cgg_tt = tt.ig_f1.imag / (2 * math.pi * tt.f1_hz * tt.amp_v)
        assert ss.cgg == pytest.approx(cgg_tt, rel=0.01)
        assert 0 < ss.cgd < ss.cgg and ss.cgs == pytest.approx(ss.cgg - ss.cgd)
        # Re(1/y11) holds the model's gate resistance plus the channel's NQS share
        assert op["rg"] <= ss.r_gate <= 1.2 * op["rg"]
        per = ss.per_um()
        assert per["gm"] * spec.width_um == pytest.approx(ss.gm)
        assert per["cgg"] == pytest.approx(ss.cgg / spec.width_um)
        # at 4 GHz: the same capacitances within 1 %, gm within 1 %
        rf = dv.run_small_signal(spec, CORNER, vgs, VDS, 4e9, tmp_path / f"{name}_4g")
        assert rf.cgg == pytest.approx(ss.cgg, rel=0.01)
        assert rf.gm == pytest.approx(ss.gm, rel=0.01)


# ---- (e) garbled or missing output -------------------------------------------------------------

def _garble(lines: list[str], how: str) -> str:
    body = list(lines)
    if how == "nan":
        body[100] = body[100].replace(body[100].split()[1], "nan")
    elif how == "cut":
        return "\n".join(body)[:-10]
    elif how == "short":
        del body[-1]
    elif how == "gap":
        del body[300]
    elif how == "off_grid":
        body[200] = body[200].replace(body[200].split()[0], "0.3995")
    elif how == "vds":
        body[50] = " ".join(body[50].split()[:2] + ["0.5"])
    elif how == "column":
        body[0] = body[0].replace("idrain", "ix")
    elif how == "text":
        body[20] = body[20] + " x"
    elif how == "empty":
        return ""
    return "\n".join(body) + "\n"


@pytest.mark.parametrize("how", ["nan", "cut", "short", "gap", "off_grid", "vds", "column",
                                 "text", "empty"])
def test_garbled_sweep_raises(runs, tmp_path, how):
    good = Path(runs["main"]["dc"].run_dir) / "dc.dat"
    lines = good.read_text().splitlines()
    dv.read_dc_sweep(good, VDS, 0.002)          # the unchanged file reads
    bad = tmp_path / "dc.dat"
    bad.write_text(_garble(lines, how))
    with pytest.raises(BenchError):
        dv.read_dc_sweep(bad, VDS, 0.002)


def test_missing_sweep_output_and_wrong_corner_raise(tmp_path, monkeypatch):
    with pytest.raises(BenchError):
        dv.run_dc_sweep(MAIN, "mos_nokit", VDS, tmp_path / "corner")
    real = dv.render
    monkeypatch.setattr(dv, "render", lambda name, **ctx: real(name, **ctx).replace(
        "wrdata dc.dat", "* wrdata dc.dat"))
    with pytest.raises(BenchError, match="dc.dat"):
        dv.run_dc_sweep(MAIN, CORNER, VDS, tmp_path / "nodata")


@pytest.mark.parametrize("how", ["gap", "cut", "short", "nan"])
def test_garbled_two_tone_raises(runs, tmp_path, how):
    tt = runs["main"]["tt"]
    good = Path(tt.run_dir) / "tt.dat"
    samples = 2 * round(1 / math.gcd(int(tt.f1_hz), int(tt.f2_hz)) / tt.tstep_s)
    dv.read_two_tone(good, tt.settle_s, tt.tstep_s, samples)
    lines = good.read_text().splitlines()
    if how == "short":
        lines = lines[:len(lines) // 2]
    bad = tmp_path / "tt.dat"
    bad.write_text(_garble(lines, how) if how != "short" else "\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        dv.read_two_tone(bad, tt.settle_s, tt.tstep_s, samples)


def test_device_spec_refuses():
    for kwargs in ({"model": pdk.PMOS}, {"w_um": 27.5}, {"ng": 0}, {"rfmode": 2},
                   {"l_um": 0.1}, {"m": 1.5}):
        args = dict(model=pdk.NMOS, w_um=28, l_um=0.13, ng=14, m=4, rfmode=1)
        args.update(kwargs)
        with pytest.raises(BenchError):
            dv.DeviceSpec(**args)
    assert AUX.width_um == 112 and MAIN.width_um == 240


# ---- (f) g3_zero_vgs on synthetic sweeps --------------------------------------------------------

def _bump(v: np.ndarray, vc: float, s: float) -> np.ndarray:
    """A current whose second derivative is exp(-x^2/2), x = (v - vc)/s: its g3 is positive
    below vc and negative above, zero at vc, largest at vc - s."""
    x = (v - vc) / s
    return s * s * math.sqrt(2 * math.pi) * (x * norm.cdf(x) + norm.pdf(x))


def _synthetic(sign: float = 1.0) -> tuple[np.ndarray, np.ndarray]:
    v = np.round(np.arange(601) * 0.002, 9)
    main = sign * 1e-3 * _bump(v, 0.69, 0.08)
    # weak-inversion wiggles at a tenth of the main peak: + to - at 0.1 V, - to + at 0.2 V
    w = 0.1 * 1e-3 * 0.03 / 0.08
    cur = 1e-4 * v + main + w * _bump(v, 0.10, 0.03) - w * _bump(v, 0.20, 0.03)
    return v, cur


def test_g3_zero_both_orders():
    v, cur = _synthetic()
    up = dv.DcSweep(vgs=v, id=cur, width_um=1.0, vds=VDS)
    down = dv.DcSweep(vgs=v[::-1], id=cur[::-1], width_um=1.0, vds=VDS)
    g3 = up.derivatives()[2]
    assert g3[np.argmin(abs(v - 0.05))] > 0 > g3[np.argmin(abs(v - 0.15))]   # the wiggles
    assert g3[np.argmin(abs(v - 0.25))] > 0
    assert up.g3_zero_vgs() == pytest.approx(0.69, abs=0.002)
    assert down.g3_zero_vgs() == pytest.approx(0.69, abs=0.002)
    # the same sweep with the main bump reversed crosses only from negative to positive
    v, cur = _synthetic(sign=-1.0)
    with pytest.raises(BenchError, match="does not cross"):
        dv.DcSweep(vgs=v, id=cur, width_um=1.0, vds=VDS).g3_zero_vgs()


def test_g3_zero_without_crossing_raises():
    v = np.round(np.arange(601) * 0.002, 9)
    expo = dv.DcSweep(vgs=v, id=1e-9 * np.exp(v / 0.05), width_um=1.0, vds=VDS)
    with pytest.raises(BenchError, match="does not cross"):
        expo.g3_zero_vgs()
    falling = dv.DcSweep(vgs=v, id=-((v + 0.1) ** 4), width_um=1.0, vds=VDS)
    with pytest.raises(BenchError, match="nowhere positive"):
        falling.g3_zero_vgs()


def test_synthetic_sweep_refuses_bad_grids():
    v, cur = _synthetic()
    for vv, cc in ((np.r_[v[:10], v[11:]], np.r_[cur[:10], cur[11:]]),
                   (v, np.r_[cur[:-1], np.nan]), (v[:5], cur[:5]), (v, cur[:-1])):
        with pytest.raises(BenchError):
            dv.DcSweep(vgs=vv, id=cc, width_um=1.0, vds=VDS)
