"""The sizing's hand models against independent numbers: the MOS alpha-power fit against an
ngspice DC sweep of the kit's model; rppd and cmim sizes against the kit's formulas; the unit
finger's small-signal constants and the kit-model rppd and cmim values against ngspice runs of
the kit's models."""
from __future__ import annotations

import math
import subprocess
from dataclasses import fields

import pytest

from dalnac import pdk
from dalnac.benches.runner import HANG_GUARD_S   # an outer bound against a hang only
from dalnac.designs import hand_model as hm
from dalnac.designs.sizing import CoreTargets, size_core

DECK = """* sg13_lv_nmos DC sweep for the hand model
.lib cornerMOSlv.lib mos_tt
X1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=5 m=1
Vd d 0 0.4
Vg g 0 0.6
.control
set num_threads=1
dc Vg 0.6 0.8 0.05
let id = -i(Vd)
print v(g) id
.endc
.end
"""


@pytest.mark.flow
def test_alpha_power_fit_tracks_the_kit_model(tmp_path):
    pdk.copy_spiceinit(tmp_path)
    (tmp_path / "dc.cir").write_text(DECK)
    p = subprocess.run(["ngspice", "-b", "dc.cir"], cwd=tmp_path, env=pdk.tool_env(),
                       capture_output=True, text=True, timeout=HANG_GUARD_S)
    assert p.returncode == 0, p.stdout + p.stderr
    rows = [ln.split() for ln in p.stdout.splitlines() if ln[:1].isdigit()]
    points = [(float(r[1]), float(r[3])) for r in rows if len(r) >= 4]
    assert len(points) == 5, p.stdout
    for vgs, i_sim in points:
        i_hand = hm.nmos_id(10.0, vgs)
        assert i_hand == pytest.approx(i_sim, rel=0.1), (vgs, i_hand, i_sim)
    # gm from the hand model against the simulated slope at 0.7 V
    (v1, i1), (v2, i2) = points[1], points[3]
    gm_sim = (i2 - i1) / (v2 - v1)
    gm_hand = hm.nmos_gm(hm.nmos_id(10.0, 0.7), 0.7 - hm.NMOS_VT_V)
    assert gm_hand == pytest.approx(gm_sim, rel=0.15)


def test_rppd_length_inverts_value():
    for r, w in ((100.0, 4.0), (5000.0, 0.5)):
        assert hm.rppd_value(w, hm.rppd_length(r, w)) == pytest.approx(r)
    # 260 ohm/sq: 10 squares of a 1 um wide rppd are 2.6 kohm plus two 35 ohm ends
    assert hm.rppd_value(1.0, 10.0) == pytest.approx(2600 + 70)


def test_cmim_side_from_area_capacitance():
    assert hm.cmim_side(1.5e-15 * 100.0) == pytest.approx(10.0)


def test_sizing_solves_its_own_equations():
    s = size_core()
    rlp = s.rl * 50 / (s.rl + 50)
    r_in = (s.rf + rlp) / (1 + s.gm1 * rlp)
    assert r_in * s.rb / (r_in + s.rb) == pytest.approx(50.0)
    assert s.rl * s.i_d == pytest.approx(pdk.VDD_V - 0.6)
    assert s.nf1 % 2 == 0 and s.nf1 * s.finger_w >= hm.nmos_width_for(s.i_d, 0.35)


FINGER_DECK = """* unit finger of sg13_lv_nmos at the core's bias (hand_model FINGER_CS, FINGER_CG)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options temp=27
* common source, source and bulk grounded: gate driven (A), drain driven (B)
XA da ga 0 0 sg13_lv_nmos w={w}u l={l}u ng=1 as={a}p ad={a}p ps={p}u pd={p}u
VGA ga 0 dc {vb} ac 1
VDA da 0 dc {vx} ac 0
XB db gb 0 0 sg13_lv_nmos w={w}u l={l}u ng=1 as={a}p ad={a}p ps={p}u pd={p}u
VGB gb 0 dc {vb} ac 0
VDB db 0 dc {vx} ac 1
* common gate, gate and bulk at AC ground: source driven (C), drain driven (D)
XC dc gc sc 0 sg13_lv_nmos w={w}u l={l}u ng=1 as={a}p ad={a}p ps={p}u pd={p}u
VGC gc 0 dc {vcas}
VSC sc 0 dc {vx} ac 1
VDC dc 0 dc {vo} ac 0
XD dd gd sd 0 sg13_lv_nmos w={w}u l={l}u ng=1 as={a}p ad={a}p ps={p}u pd={p}u
VGD gd 0 dc {vcas}
VSD sd 0 dc {vx} ac 0
VDD dd 0 dc {vo} ac 1
* the drawn RL, Rf, Rb and Cin, Cf of the core
XRL r1 0 0 rppd w={rl_w}u l={rl_l}u ps=0 b=0 m=1
XRF r2 0 0 rppd w={rf_w}u l={rf_l}u ps=0 b=0 m=1
XRB r3 0 0 rppd w={rb_w}u l={rb_l}u ps=0 b=0 m=1
VR1 r1 0 dc 0.1
VR2 r2 0 dc 0.1
VR3 r3 0 dc 0.1
XCIN c1 0 cap_cmim w={cin}u l={cin}u
XCF c2 0 cap_cmim w={cf}u l={cf}u
VC1 c1 0 dc 0 ac 1
VC2 c2 0 dc 0 ac 1
.control
set num_threads=1
op
let rl = 0.1 / -i(vr1)
let rf = 0.1 / -i(vr2)
let rb = 0.1 / -i(vr3)
ac lin 1 {f} {f}
let w = 2 * pi * {f}
let cin = imag(-i(vc1)) / w
let cf = imag(-i(vc2)) / w
set numdgt=8
print real(-i(vga)) imag(-i(vga)) real(-i(vda)) imag(-i(vda))
print real(-i(vgb)) imag(-i(vgb)) real(-i(vdb)) imag(-i(vdb))
print real(-i(vsc)) imag(-i(vsc)) real(-i(vdc)) imag(-i(vdc))
print real(-i(vsd)) imag(-i(vsd)) real(-i(vdd)) imag(-i(vdd))
print op1.rl op1.rf op1.rb cin cf
.endc
.end
"""
F_AC_HZ = 4e9


def _print_values(stdout: str) -> dict[str, float]:
    """'name = value' lines of ngspice's print, value as float, the name without the plot
    prefix ngspice puts on vectors of another plot ('op1.op1.rl' -> 'rl'); other lines skipped."""
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq and name.strip():
            out[name.strip().split(".")[-1]] = float(value.split()[0].rstrip(","))
    return out


def _finger_run(tmp_path) -> dict[str, float]:
    s, t = size_core(), CoreTargets()
    g = lambda geom: pdk.snap(geom)
    deck = FINGER_DECK.format(
        w=hm.FINGER_W_UM, l=t.l, a=hm.FINGER_AS_UM2, p=hm.FINGER_PS_UM, vb=s.vb, vcas=s.vcas,
        vx=t.v_x, vo=t.v_out, f=F_AC_HZ,
        rl_w=g(s.rl_geom[0]), rl_l=g(s.rl_geom[1]), rf_w=g(s.rf_geom[0]), rf_l=g(s.rf_geom[1]),
        rb_w=g(s.rb_geom[0]), rb_l=g(s.rb_geom[1]), cin=g(s.cin_side), cf=g(s.cf_side))
    pdk.copy_spiceinit(tmp_path)
    (tmp_path / "finger.cir").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "finger.cir"], cwd=tmp_path, env=pdk.tool_env(),
                       capture_output=True, text=True, timeout=HANG_GUARD_S)
    assert p.returncode == 0, p.stdout + p.stderr
    v = _print_values(p.stdout)
    want = [f"{part}(-i({src}))" for src in ("vga", "vda", "vgb", "vdb", "vsc", "vdc", "vsd", "vdd")
            for part in ("real", "imag")] + ["rl", "rf", "rb", "cin", "cf"]
    missing = [k for k in want if k not in v]
    assert not missing, f"ngspice printed no {missing}:\n{p.stdout}"
    return v


def finger_constants(v: dict[str, float]) -> tuple[hm.CommonSourceFinger, hm.CommonGateFinger]:
    """The two fingers' small-signal constants from the run's Y-parameters (see hand_model)."""
    w = 2 * math.pi * F_AC_HZ
    y = lambda src: complex(v[f"real(-i({src}))"], v[f"imag(-i({src}))"])
    y11, y21, y12, y22 = y("vga"), y("vda"), y("vgb"), y("vdb")
    c_gd = -y12.imag / w
    cs = hm.CommonSourceFinger(gm=y21.real, gds=y22.real, c_gs=y11.imag / w - c_gd, c_gd=c_gd,
                               c_db=y22.imag / w - c_gd,
                               tau=(-y21.imag / w - c_gd) / y21.real,
                               r_g=y11.real / y11.imag ** 2)
    z11, z21, z12, z22 = y("vsc"), y("vdc"), y("vsd"), y("vdd")
    cg = hm.CommonGateFinger(g_s=z11.real, gds=-z12.real, c_s=z11.imag / w, c_d=z22.imag / w,
                             tau=(z21.imag / w) / -z21.real)
    return cs, cg


@pytest.mark.flow
def test_finger_constants_track_the_kit_model(tmp_path):
    """FINGER_CS and FINGER_CG against a fresh .ac run of the kit's model at size_core's bias
    (each field within 0.5 %), and the kit-model rppd and cmim values of the drawn RL, Rf, Rb,
    Cin, Cf against the same run's .op and .ac (within 0.05 %)."""
    v = _finger_run(tmp_path)
    cs, cg = finger_constants(v)
    for kept, run in ((hm.FINGER_CS, cs), (hm.FINGER_CG, cg)):
        for f in fields(kept):
            assert getattr(kept, f.name) == pytest.approx(getattr(run, f.name), rel=5e-3), (
                type(kept).__name__, f.name, getattr(run, f.name))
    s = size_core()
    g = lambda geom: (pdk.snap(geom[0]), pdk.snap(geom[1]))
    for key, geom in (("rl", s.rl_geom), ("rf", s.rf_geom), ("rb", s.rb_geom)):
        assert hm.rppd_model_value(*g(geom)) == pytest.approx(v[key], rel=5e-4), key
    for key, side in (("cin", s.cin_side), ("cf", s.cf_side)):
        side = pdk.snap(side)
        assert hm.cmim_model_value(side, side) == pytest.approx(v[key], rel=5e-4), key
