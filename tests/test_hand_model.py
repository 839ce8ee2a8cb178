"""The sizing's hand models against independent numbers: the MOS alpha-power fit against an
ngspice DC sweep of the kit's model; rppd and cmim sizes against the kit's formulas."""
from __future__ import annotations

import subprocess

import pytest

from dalnac import pdk
from dalnac.designs import hand_model as hm
from dalnac.designs.sizing import size_core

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
                       capture_output=True, text=True, timeout=120)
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
