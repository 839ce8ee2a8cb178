"""ind_nmos: an inductively loaded common-source stage (an nmos array with a spiral from its
drain to VDD) through the whole flow, its stitched netlist's S-parameters beside the
schematic's with the same spiral model.

Without kit tools: the cell (pins, devices, the spiral's sizing), its simulation netlist (the
model's subcircuit in place of the inductor line, every other line the LVS netlist's; none for
a cell without a spiral), the side-by-side table in both orders, the S21 gate on networks made
here just past its tolerance on each side, the stage bias check, and the flow's record of the
steps that do not apply to this cell (drift, judge).

With kit tools (flow): the flow on ind_nmos passes gen, drc (0 markers), lvs (match), guard,
pex (stitched) and sim, and records drift and judge as not applicable; both netlists carry the
same model subcircuit; the table is what the two Touchstone files hold; |S21| at 4 GHz differs
by less than the design's tolerance but not by nothing, and a copy of the stitched netlist
without its parasitics comes back to the schematic; copies with the model's inductances doubled
or halved move S21 past the tolerance on each side; |S21| of both netlists against a hand model
(-2 gm (Z_spiral || 50 ohm), gm from the bench's own .op at the gate bias +- 5 mV) and |S22|
against the spiral alone; the supply
current under the routes' current bound at every corner; a garbled or missing stitched netlist
fails the sim step.
"""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from dalnac import pdk
from dalnac.benches.netlist_prep import NetlistError, prepare_text
from dalnac.benches.runner import BenchError
from dalnac.benches.sparams import read_touchstone
from dalnac.benches.stage_sp import (GRID, TABLE_HZ, check_stage_bias, compare, judge_s21,
                                     run_stage_sp, table_md)
from dalnac.designs import ind_nmos
from dalnac.flow import Flow, full_corners, main
from dalnac.inductor import model as ind_model
from dalnac.layout.tiler import nmos_array
from dalnac.netlist import emit, sim_path, sim_text, subckt_text
from dalnac.spec import load_limits

MODEL = ind_model.subckt_name("ind_nmos", "L1")
NONZERO_DB = 0.05
"""Least |S21| difference at 4 GHz the stitched netlist must show against the schematic, dB:
the layout's wiring gives 0.157 dB, a copy of the stitched netlist without its parasitics
0.002 dB (measured here)."""
BARE_DB = 0.01
"""Largest |S21| difference of the stitched netlist without its parasitics, dB."""
HAND_REL = 0.03
"""Largest relative error of |S21| against the hand model at 1 and 2 GHz (measured: 0.3 % and
0.2 % on the schematic, 0.2 % and 0.3 % on the stitched netlist)."""
HAND_S22_REL = 0.15
"""Largest relative error of 1 - |S22| at 1 GHz against the spiral alone (measured: 2.5 % on
the schematic, 9.3 % on the stitched netlist, whose wiring adds series resistance)."""


@pytest.fixture(scope="module")
def cell():
    return ind_nmos.build()


def _typical():
    return load_limits().corners.typical


# ---------------------------------------------------------------- without kit tools


def test_cell_sizes_and_pins(cell):
    """Pins IN OUT VDD VSS; 16 active fingers of 2 x 0.13 um and two dummies; one spiral of
    the sizing's w, s, d, nr_r from OUT to VDD on VSS; the sizing's L within 0.5 % of 1 nH."""
    assert [p.name for p in cell.pins] == list(ind_nmos.PINS) == ["IN", "OUT", "VDD", "VSS"]
    mos = [d for d in cell.devices if d.model == pdk.NMOS]
    assert len(mos) == ind_nmos.NF + 2 == 18
    assert sum(d.dummy for d in mos) == 2
    assert {(d.params["w"], d.params["l"]) for d in mos} == {("2u", "0.13u")}
    assert {d.nets["g"] for d in mos if not d.dummy} == {"IN"}
    (ind,) = [d for d in cell.devices if d.model == pdk.INDUCTOR]
    sp = ind_nmos.spiral()
    assert (ind.nets["la"], ind.nets["lb"], ind.nets["sub"]) == ("OUT", "VDD", "VSS")
    assert ind.params == {"w": f"{sp.w:g}u", "s": f"{sp.s:g}u", "d": f"{sp.d:g}u",
                          "nr_r": sp.nr_r}
    assert abs(sp.l_h / 1e-9 - 1) < 0.005 and sp.d_out <= ind_nmos.MAX_OUTER_UM
    assert ind_nmos.bias() == {"VDD": pdk.VDD_V, "IN": ind_nmos.VG_V}


def test_simulation_netlist_carries_the_model(cell, tmp_path):
    """The simulation netlist: the model's subcircuit, then the LVS subckt with the inductor
    line an instance of it; netlist_prep takes it with the stage's pins."""
    text = sim_text(cell)
    block = ind_model.from_params(next(d for d in cell.devices
                                       if d.model == pdk.INDUCTOR).params).subckt(MODEL)
    assert block in text
    lvs = subckt_text(cell).splitlines()
    sim_lines = text.splitlines()
    top = sim_lines[sim_lines.index(lvs[0]):]
    assert top[-1] == ".end" and top[-2] == lvs[-1]
    (l_line,) = [ln for ln in lvs if ln.startswith("L1 ")]
    assert l_line.split()[:5] == ["L1", "OUT", "VDD", "VSS", pdk.INDUCTOR]
    assert [ln if ln != l_line else f"XL1 OUT VDD VSS {MODEL}" for ln in lvs] == top[:-1]
    prepared = prepare_text(text, "ind_nmos", ports=ind_nmos.PINS)
    assert prepared.devices == {pdk.NMOS: 18}
    assert prepared.plain_l == block.count("\nL")
    gds, spice = emit(cell, tmp_path)
    assert sim_path(tmp_path, "ind_nmos").read_text() == text
    assert l_line in spice.read_text()


def test_cell_without_inductor_gets_no_simulation_netlist(tmp_path):
    arr = nmos_array("M", 2, 1.0, 0.13)
    emit(arr, tmp_path)
    assert (tmp_path / "M.spice").is_file() and not sim_path(tmp_path, "M").exists()


def _net(s21: complex, s11: complex = 0.1, s22: complex = 0.2) -> skrf.Network:
    f = skrf.Frequency.from_f(GRID.points(), unit="hz")
    s = np.zeros((f.npoints, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, 0.01, s22
    return skrf.Network(frequency=f, s=s, z0=50)


@pytest.mark.parametrize("sign", [1, -1])
def test_s21_gate_each_side_of_the_tolerance(sign):
    """|S21| of the second network off the first by the tolerance +- 0.001 dB, above and below:
    just inside passes, just past fails."""
    tol = ind_nmos.S21_TOL_DB
    base = _net(0.6 * np.exp(1j * 2.0))
    for off, ok in ((tol - 1e-3, True), (tol + 1e-3, False)):
        other = _net(0.6 * 10 ** (sign * off / 20) * np.exp(1j * 2.0))
        chk = judge_s21(base, other, 4e9, tol)
        assert chk.diff_db == pytest.approx(sign * off, abs=1e-9)
        assert chk.ok is ok, (sign, off)


def test_compare_in_both_orders():
    """The table's differences are second - first: swapping the networks swaps their columns
    and turns the sign of every difference."""
    a, b = _net(0.5, 0.3, 0.7), _net(0.8, 0.2, 0.9)
    ab, ba = compare(a, b), compare(b, a)
    assert [r.f_hz for r in ab] == list(TABLE_HZ)
    for x, y in zip(ab, ba):
        assert x.first_db == y.second_db and x.second_db == y.first_db
        for k in ("S21", "S11", "S22"):
            assert x.diff_db[k] == pytest.approx(-y.diff_db[k])
        assert x.diff_db["S21"] == pytest.approx(20 * np.log10(0.8 / 0.5))
        assert x.diff_db["S11"] == pytest.approx(20 * np.log10(0.2 / 0.3))
    md = table_md(ab, "schematic", "stitched")
    assert "| 4 | -6.021 | -1.938 | +4.082 |" in md


def test_compare_and_gate_refuse_bad_input():
    a = _net(0.5)
    with pytest.raises(BenchError, match="4.05 GHz is not a point"):
        compare(a, a, (4.05e9,))
    for bad in (0.0, -0.3, float("nan"), True):
        with pytest.raises(BenchError, match="tolerance"):
            judge_s21(a, a, 4e9, bad)


def test_stage_bias_check():
    assert check_stage_bias({"VDD": 1.2, "IN": 0.72}) == {"VDD": 1.2, "IN": 0.72}
    for bad in ({"VDD": 1.2}, {"VDD": 1.2, "IN": 0.7, "VB": 0.7}, {"VDD": 1.5, "IN": 0.7},
                {"VDD": 1.2, "IN": 1.3}, {"VDD": 1.2, "IN": -0.1}, {"VDD": 1.2, "IN": "0.7"}):
        with pytest.raises(BenchError):
            check_stage_bias(bad)


def test_steps_that_do_not_apply_are_recorded_not_passed(tmp_path):
    """drift and judge asked for on ind_nmos: each recorded as not applicable with its reason
    (no verdict), the report says so, and a run of nothing else fails (nothing was checked)."""
    rc = main(["ind_nmos", "--build", str(tmp_path), "--steps", "drift,judge"])
    assert rc != 0
    rec = json.loads((tmp_path / "ind_nmos" / "flow.json").read_text())
    for step in ("drift", "judge"):
        st = rec["steps"][step]
        assert st["ok"] is None and st["data"]["applicable"] is False
        assert st["summary"] == f"not applicable to ind_nmos: {ind_nmos.NOT_APPLICABLE[step]}"
    report = (tmp_path / "ind_nmos" / "report.md").read_text()
    assert re.search(r"^\| judge \| .* \| not applicable \| ", report, re.M)
    assert re.search(r"^\| drift \| .* \| not applicable \| ", report, re.M)


def test_sim_without_its_extraction_is_not_run(tmp_path):
    assert main(["ind_nmos", "--build", str(tmp_path), "--steps", "sim"]) != 0
    rec = json.loads((tmp_path / "ind_nmos" / "flow.json").read_text())
    assert rec["steps"]["sim"]["ok"] is None
    assert rec["steps"]["sim"]["summary"] == "not run: step pex did not pass"


def test_lna_core_flow_marks_nothing_not_applicable(tmp_path):
    flow = Flow("lna_core_small", tmp_path)
    assert flow.not_applicable == {}
    assert getattr(flow.design, "SIM", None) is None


# ---------------------------------------------------------------- the flow (kit tools)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The whole flow on ind_nmos: (exit code, flow.json, cell folder)."""
    build = tmp_path_factory.mktemp("ind_nmos_flow")
    rc = main(["ind_nmos", "--build", str(build), "--cores", "2"])
    folder = build / "ind_nmos"
    return rc, json.loads((folder / "flow.json").read_text()), folder


@pytest.mark.flow
def test_flow_passes_every_step_that_applies(run):
    rc, rec, folder = run
    steps = rec["steps"]
    for name, st in steps.items():
        print(f"{name}: {st['ok']} ({st['seconds']} s) {st['summary']}")
    assert rc == 0
    for name in ("gen", "drc", "lvs", "guard", "pex", "sim"):
        assert steps[name]["ok"] is True, name
    assert Path(steps["gen"]["data"]["sim_spice"]).is_file()
    assert steps["drc"]["data"]["count"] == 0
    assert steps["lvs"]["data"]["match"] is True
    pex = steps["pex"]["data"]
    assert pex["mode"] == "RC, inductors stitched"
    assert pex["netlist"].endswith("ind_nmos.stitched.spice")
    assert pex["devices"] == {pdk.NMOS: 18, pdk.INDUCTOR: 1}
    (sp,) = pex["spirals"]
    assert sp["nets"] == ["OUT", "VDD", "VSS"] and sp["subckt"] == MODEL
    assert set(pex["stitched_nets"]) >= {"IN", "OUT", "VDD", "VSS"}
    assert pex["counts"]["R"] > 0 and pex["counts"]["C"] > 0
    for name in ("drift", "judge"):
        assert steps[name]["ok"] is None and steps[name]["data"]["applicable"] is False
    assert "## S-parameters, schematic against stitched netlist" in (folder / "report.md").read_text()


def _block(text: str, name: str) -> str:
    m = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert m, name
    return m.group(0)


@pytest.mark.flow
def test_both_netlists_carry_the_same_model(run):
    _rc, rec, folder = run
    stitched = Path(rec["steps"]["pex"]["data"]["netlist"]).read_text()
    schematic = sim_path(folder, "ind_nmos").read_text()
    assert _block(stitched, MODEL) == _block(schematic, MODEL)
    assert re.search(rf"^XL1 L1\.LA\.cut L1\.LB\.cut VSS {MODEL}$", stitched, re.M)
    assert re.search(rf"^XL1 OUT VDD VSS {MODEL}$", schematic, re.M)


@pytest.mark.flow
def test_table_is_what_the_touchstone_files_hold(run):
    _rc, rec, folder = run
    data = rec["steps"]["sim"]["data"]
    sch = read_touchstone(data["touchstone"]["schematic"])
    ext = read_touchstone(data["touchstone"]["stitched"])
    assert Path(data["touchstone"]["schematic"]).parent == folder
    rows = compare(sch, ext)
    assert [r["f_hz"] for r in data["rows"]] == list(TABLE_HZ)
    for got, want in zip(data["rows"], rows):
        for k in ("S21", "S11", "S22"):
            assert got["schematic_db"][k] == pytest.approx(want.first_db[k], abs=1e-9)
            assert got["stitched_db"][k] == pytest.approx(want.second_db[k], abs=1e-9)
            assert got["diff_db"][k] == pytest.approx(want.diff_db[k], abs=1e-9)
    assert data["table_md"] == table_md(rows, "schematic", "stitched")
    print(data["table_md"])
    assert data["table_md"] in (folder / "sparams.md").read_text()


def _copy(text: str, tmp: Path, name: str) -> Path:
    path = tmp / f"{name}.spice"
    path.write_text(text)
    return path


def _bench(netlist: Path, tmp: Path, name: str, bias: dict | None = None):
    return run_stage_sp(netlist, "ind_nmos", _typical(), bias or ind_nmos.bias(), tmp / name,
                        label=name)


@pytest.mark.flow
def test_s21_difference_is_small_but_not_nothing(run, tmp_path):
    """|S21| at 4 GHz: NONZERO_DB <= |stitched - schematic| <= S21_TOL_DB. In a copy of the
    stitched netlist with every capacitor dropped, every resistor (kpex's and the leads) at
    1 uohm and the drawn junction areas and perimeters dropped, the difference falls under
    BARE_DB at every frequency of the table: it is the layout's wiring and capacitance."""
    _rc, rec, folder = run
    chk = rec["steps"]["sim"]["data"]["s21_check"]
    print(f"S21 at 4 GHz: stitched - schematic = {chk['diff_db']:+.4f} dB")
    assert chk["f_hz"] == ind_nmos.S21_CHECK_HZ == 4e9
    assert NONZERO_DB <= abs(chk["diff_db"]) <= ind_nmos.S21_TOL_DB
    text = Path(rec["steps"]["pex"]["data"]["netlist"]).read_text()
    bare = []
    for line in text.splitlines():
        if line.startswith("Cext") or line.startswith("+ as="):
            continue
        if line.startswith(("Rext", "RLEAD")):
            tok = line.split()
            line = " ".join(tok[:3] + ["1e-6"])
        bare.append(line)
    assert len(bare) < len(text.splitlines())
    sch = read_touchstone(rec["steps"]["sim"]["data"]["touchstone"]["schematic"])
    res = _bench(_copy("\n".join(bare) + "\n", tmp_path, "bare"), tmp_path, "bare")
    for row in compare(sch, res.network):
        print(f"bare copy at {row.f_hz / 1e9:g} GHz: {row.diff_db['S21']:+.4f} dB")
        assert abs(row.diff_db["S21"]) < BARE_DB


def _scaled_inductances(text: str, factor: float, expected: int) -> str:
    """The stitched netlist with every inductor of the spiral's model subcircuit times factor;
    ``expected``: how many inductors the model's subcircuit holds."""
    out, inside, n = [], False, 0
    for line in text.splitlines():
        if line.startswith(f".subckt {MODEL} "):
            inside = True
        elif line.startswith(f".ends {MODEL}"):
            inside = False
        elif inside and line.startswith("L"):
            tok = line.split()
            line = " ".join(tok[:3] + [f"{float(tok[3]) * factor:.9g}"])
            n += 1
        out.append(line)
    assert n == expected, (n, expected)
    return "\n".join(out) + "\n"


@pytest.mark.flow
@pytest.mark.parametrize("factor, sign", [(2.0, 1), (0.5, -1)])
def test_planted_inductance_moves_s21_past_the_tolerance(run, cell, tmp_path, factor, sign):
    """The model's inductances doubled (halved) in a copy of the stitched netlist: |S21| at
    4 GHz rises (falls) past the tolerance; the sim step's gate fails on it."""
    _rc, rec, _folder = run
    text = Path(rec["steps"]["pex"]["data"]["netlist"]).read_text()
    model = ind_model.from_params(next(d for d in cell.devices if d.model == pdk.INDUCTOR).params)
    count = sum(1 for ln in model.subckt(MODEL).splitlines() if ln.startswith("L"))
    res = _bench(_copy(_scaled_inductances(text, factor, count), tmp_path, "planted"), tmp_path,
                 "planted")
    sch = read_touchstone(rec["steps"]["sim"]["data"]["touchstone"]["schematic"])
    chk = judge_s21(sch, res.network, ind_nmos.S21_CHECK_HZ, ind_nmos.S21_TOL_DB)
    print(f"L x {factor}: S21 at 4 GHz moved {chk.diff_db:+.3f} dB")
    assert not chk.ok
    assert sign * chk.diff_db > 2 * ind_nmos.S21_TOL_DB


@pytest.mark.flow
@pytest.mark.parametrize("which", ["schematic", "stitched"])
def test_s21_against_a_hand_model(run, tmp_path, cell, which):
    """|S21| at 1 and 2 GHz against -2 gm (Z || 50 ohm): Z the spiral model's series impedance
    (dalnac.inductor.model.Model.z_series), gm = dI(VDD)/dV(IN) from the bench's .op at the
    gate bias +- 5 mV on the same netlist (Cgs, Cgd, r_o and the wiring left out), within
    HAND_REL; |S22| at 1 GHz against the spiral alone, within HAND_S22_REL. A factor of 2 in
    gm, in the load's reactance or in its resistance would be far past either."""
    _rc, rec, folder = run
    netlist = (sim_path(folder, "ind_nmos") if which == "schematic"
               else Path(rec["steps"]["pex"]["data"]["netlist"]))
    net = read_touchstone(rec["steps"]["sim"]["data"]["touchstone"][which])
    b = ind_nmos.bias()
    up = _bench(netlist, tmp_path, "up", dict(b, IN=b["IN"] + 0.005))
    down = _bench(netlist, tmp_path, "down", dict(b, IN=b["IN"] - 0.005))
    gm = (up.i_supply_a - down.i_supply_a) / 0.010
    model = ind_model.from_params(next(d for d in cell.devices if d.model == pdk.INDUCTOR).params)
    for f in (1e9, 2e9):
        z = model.z_series(f)[0]
        hand = abs(2 * gm / (1 / z + 1 / 50.0))
        k = int(np.argmin(abs(net.f - f)))
        got = abs(net.s[k, 1, 0])
        print(f"{which} {f / 1e9:g} GHz: gm {gm * 1e3:.3f} mS, hand {hand:.4f}, bench {got:.4f}")
        assert got == pytest.approx(hand, rel=HAND_REL)
    # S22 at 1 GHz: OUT sees the spiral to VDD (AC ground); its loss 1 - |S22| against
    # 1 - |(Z - 50) / (Z + 50)| (the transistor's output conductance and the drain's
    # capacitance left out, and in the stitched netlist the wiring in series)
    z = model.z_series(1e9)[0]
    hand_loss = 1 - abs((z - 50.0) / (z + 50.0))
    loss = 1 - abs(net.s[int(np.argmin(abs(net.f - 1e9))), 1, 1])
    print(f"{which} 1 GHz: 1 - |S22| hand {hand_loss:.5f}, bench {loss:.5f}")
    assert loss == pytest.approx(hand_loss, rel=HAND_S22_REL)


@pytest.mark.flow
def test_supply_current_under_the_routes_bound_at_every_corner(run, tmp_path):
    """The schematic's supply current at all 17 corner combinations: each under
    ind_nmos.ROUTE_CURRENT_A, the largest at a fast nmos corner."""
    _rc, _rec, folder = run
    got = {}
    for k, corner in enumerate(full_corners(load_limits())):
        res = run_stage_sp(sim_path(folder, "ind_nmos"), "ind_nmos", corner, ind_nmos.bias(),
                           tmp_path / f"c{k}")
        got[corner.name] = res.i_supply_a
    worst = max(got, key=got.get)
    print(f"largest supply current {got[worst] * 1e3:.3f} mA at {worst}")
    assert got[worst] < ind_nmos.ROUTE_CURRENT_A
    assert worst.startswith("mos_ff")


@pytest.mark.flow
def test_garbled_or_missing_stitched_netlist_fails_the_sim_step(run, tmp_path):
    """The sim step on a copy of the gen outputs with the stitched netlist garbled (one
    parasitic line's value not a number) or missing: the step fails, never a pass."""
    _rc, rec, folder = run
    text = Path(rec["steps"]["pex"]["data"]["netlist"]).read_text()
    garbled = text.replace("\nRext_1 ", "\nRext_1 x ", 1)
    assert garbled != text
    with pytest.raises(NetlistError):
        prepare_text(garbled, "ind_nmos", ports=ind_nmos.PINS)
    for name, content in (("garbled", garbled), ("missing", None)):
        flow = Flow("ind_nmos", tmp_path / name)
        flow.dir.mkdir(parents=True)
        shutil.copyfile(sim_path(folder, "ind_nmos"), flow.sim_spice)
        netlist = flow.dir / "stitched.spice"
        if content is not None:
            netlist.write_text(content)
        flow.steps["pex"].ok = True
        flow.steps["pex"].data = {"netlist": str(netlist)}
        assert flow.run(["sim"]) is False
        st = flow.steps["sim"]
        assert st.ok is False and st.summary.startswith("could not run: NetlistError"), st.summary
