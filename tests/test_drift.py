"""Post-layout DC drift gate (dalnac.benches.drift).

Synthetic operating points: a just-past case on each side of each limit (supply current, Vgs,
Vds) and just-inside cases that hold, one device of several past a limit while the rest hold,
the worst-value reducers on unequal inputs in both orders, and garbled or missing inputs.
ngspice runs (flow): tests/cases/bench_dut.spice against itself (zero drift) and against
tests/cases/drift_dut_rc.spice (the same circuit in kpex's RC form), where a series resistor
R in M1's source moves M1's Vgs by -I*R.
"""
import dataclasses
import json
import math
from pathlib import Path

import pytest

from dalnac import pdk
from dalnac.benches import drift
from dalnac.benches.dc import run_op
from dalnac.benches.drift import (DriftError, DriftLimits, MosOp, OpPoint, judge_drift,
                                  op_point, read_currents, read_nodes, run_drift)
from dalnac.benches.netlist_prep import NetlistError, prepare_text
from dalnac.benches.setup import Bench
from dalnac.figures import Corner

CASES = Path(__file__).parent / "cases"
DUT = CASES / "bench_dut.spice"
DUT_RC = CASES / "drift_dut_rc.spice"
CELL = "bench_dut"
BIAS = {"VB": 0.7, "VCAS": 1.2}
TT = Corner("mos_tt", "res_typ", "cap_typ")
R_SOURCE_LINE = "Rext_1 VSS.$1.Metal1 VSS 0.001"

EPS_V = 1e-6          # how far past (or inside) a voltage limit the planted cases sit, V
EPS_REL = 1e-6        # the same for the supply current, relative

flow = pytest.mark.flow


def test_limits_are_the_issue_figures():
    assert (drift.SUPPLY_CURRENT_REL, drift.VGS_TOL_V, drift.VDS_TOL_V) == (0.03, 0.010, 0.020)
    assert DriftLimits() == DriftLimits(0.03, 0.010, 0.020)
    for text in ("3 %", "10 mV", "20 mV"):
        assert text in drift.__doc__


# ---- synthetic operating points

def mos(inst, g, d, s, vg, vd, vs, model=pdk.NMOS, w=2e-6, l=0.13e-6):
    return MosOp(inst=inst, model=model, w=w, l=l, d=d, g=g, s=s, vd=vd, vg=vg, vs=vs)


SCH = OpPoint(5.0e-3, [
    mos("XM1", "G1", "X", "VSS", vg=0.72, vd=0.31, vs=0.0),
    mos("XM2", "VCAS", "OUT", "X", vg=1.067, vd=0.64, vs=0.31),
    mos("XMP", "VBP", "OUT", "VDD", vg=0.5, vd=0.64, vs=1.2, model=pdk.PMOS),
])


def ext_fingers():
    """Extracted fingers equal to the schematic: three of M1 (X$2 with d and s swapped), two
    of M2 (X$5 swapped), one pmos; net names in other case as ngspice folds case."""
    return [
        mos("X$1", "G1", "X", "VSS", vg=0.72, vd=0.31, vs=0.0),
        mos("X$2", "g1", "VSS", "x", vg=0.72, vd=0.0, vs=0.31),
        mos("X$3", "G1", "X", "VSS", vg=0.72, vd=0.31, vs=0.0),
        mos("X$4", "VCAS", "OUT", "X", vg=1.067, vd=0.64, vs=0.31),
        mos("X$5", "VCAS", "X", "OUT", vg=1.067, vd=0.31, vs=0.64),
        mos("X$6", "VBP", "OUT", "VDD", vg=0.5, vd=0.64, vs=1.2, model=pdk.PMOS),
    ]


def ext_op(devices=None, i_supply=5.0e-3):
    return OpPoint(i_supply, ext_fingers() if devices is None else devices)


def shift(dev: MosOp, quantity: str, dv: float) -> MosOp:
    """``dev`` with its Vgs (Vsg) or Vds (Vsd) changed by ``dv`` and the other one kept."""
    pmos = dev.model == pdk.PMOS
    if quantity == "vgs":
        new = dataclasses.replace(dev, vg=dev.vg - dv if pmos else dev.vg + dv)
    else:
        # nmos: move the upper terminal (Vgs reads the lower one); pmos: the lower one
        hi_is_d = dev.vd >= dev.vs
        move_d = hi_is_d != pmos
        step = -dv if pmos else dv
        new = dataclasses.replace(dev, vd=dev.vd + step) if move_d else \
            dataclasses.replace(dev, vs=dev.vs + step)
    other = "vds" if quantity == "vgs" else "vgs"
    assert getattr(new, quantity) - getattr(dev, quantity) == pytest.approx(dv, abs=1e-12)
    assert getattr(new, other) == pytest.approx(getattr(dev, other), abs=1e-15)
    return new


def test_vgs_vds_formulas_by_hand():
    n = mos("n", "G", "D", "S", vg=0.8, vd=0.1, vs=0.5)      # d below s: s side is 0.1
    assert n.vgs == pytest.approx(0.7) and n.vds == pytest.approx(0.4)
    p = mos("p", "G", "D", "S", vg=0.4, vd=1.1, vs=0.7, model=pdk.PMOS)
    assert p.vgs == pytest.approx(0.7) and p.vds == pytest.approx(0.4)   # Vsg, Vsd


def test_equal_points_hold_with_zero_drift():
    res = judge_drift(SCH, ext_op())
    assert res.ok and res.supply_ok and res.supply_rel == 0.0
    assert [r.inst for r in res.rows] == [f"X${k}" for k in range(1, 7)]
    assert all(r.d_vgs == 0.0 and r.d_vds == 0.0 for r in res.rows)
    assert [r.sch_inst for r in res.rows] == ["XM1"] * 3 + ["XM2"] * 2 + ["XMP"]
    assert res.failures() == [] and "PASS" in res.report()


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("margin,holds", [(EPS_REL, False), (-EPS_REL, True)])
def test_supply_current_limit(sign, margin, holds):
    rel = sign * (drift.SUPPLY_CURRENT_REL + margin)
    res = judge_drift(SCH, ext_op(i_supply=SCH.i_supply * (1 + rel)))
    assert res.supply_rel == pytest.approx(rel, abs=1e-12)
    assert all(r.ok for r in res.rows)
    assert res.supply_ok is holds and res.ok is holds
    assert ("OVER" in res.report()) is not holds
    assert bool(res.failures()) is not holds


@pytest.mark.parametrize("target", ["X$2", "X$5", "X$6"])      # nmos swapped x2, pmos
@pytest.mark.parametrize("quantity", ["vgs", "vds"])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_one_device_of_several(target, quantity, sign, past):
    """One finger just past (or just inside) a limit on one side; every other finger equal."""
    limit = drift.VGS_TOL_V if quantity == "vgs" else drift.VDS_TOL_V
    dv = sign * (limit + (EPS_V if past else -EPS_V))
    devs = [shift(d, quantity, dv) if d.inst == target else d for d in ext_fingers()]
    res = judge_drift(SCH, ext_op(devs))
    row = {r.inst: r for r in res.rows}[target]
    assert getattr(row, f"d_{quantity}") == pytest.approx(dv, abs=1e-12)
    assert res.ok is not past
    bad = [r.inst for r in res.rows if not r.ok]
    assert bad == ([target] if past else [])
    over = res.over_vgs if quantity == "vgs" else res.over_vds
    assert [r.inst for r in over] == bad
    assert not (res.over_vds if quantity == "vgs" else res.over_vgs)
    worst = res.worst_vgs if quantity == "vgs" else res.worst_vds
    assert worst.inst == target
    if past:
        assert len(res.failures()) == 1 and res.failures()[0].startswith(target + ":")
        assert f" {target} " in res.report() and "FAIL" in res.report()
        assert f"over the {'Vgs' if quantity == 'vgs' else 'Vds'} limit: 1 of 6" in res.report()


@pytest.mark.parametrize("quantity", ["vgs", "vds"])
@pytest.mark.parametrize("big", [+0.007, -0.007])
def test_worst_reducer_both_orders(quantity, big):
    """Drifts of 7 mV and 3 mV of the other sign, both orders: the worst is the 7 mV one."""
    small = -math.copysign(0.003, big)
    for order in ((big, small), (small, big)):
        devs = ext_fingers()
        devs[0] = shift(devs[0], quantity, order[0])
        devs[2] = shift(devs[2], quantity, order[1])
        res = judge_drift(SCH, ext_op(devs))
        worst = res.worst_vgs if quantity == "vgs" else res.worst_vds
        assert getattr(worst, f"d_{quantity}") == pytest.approx(big, abs=1e-12)
        assert worst.inst == ("X$1" if order[0] == big else "X$3")
        other = res.worst_vds if quantity == "vgs" else res.worst_vgs
        assert getattr(other, "d_vds" if quantity == "vgs" else "d_vgs") == 0.0
        assert res.ok


def test_counts_over_each_limit():
    devs = ext_fingers()
    devs[0] = shift(devs[0], "vgs", 0.011)
    devs[3] = shift(devs[3], "vgs", -0.012)
    devs[4] = shift(devs[4], "vds", 0.021)
    res = judge_drift(SCH, ext_op(devs))
    assert [r.inst for r in res.over_vgs] == ["X$1", "X$4"]
    assert [r.inst for r in res.over_vds] == ["X$5"]
    assert "over the Vgs limit: 2 of 6; over the Vds limit: 1 of 6" in res.report()
    data = json.loads(json.dumps(res.to_json()))
    assert data["over_vgs"] == 2 and data["over_vds"] == 1 and data["ok"] is False
    assert data["worst_vgs"] == "X$4" and data["worst_vds"] == "X$5"


# ---- undecided inputs raise

def test_unmatched_extracted_device_raises():
    devs = ext_fingers() + [mos("X$7", "G2", "X", "VSS", vg=0.72, vd=0.31, vs=0.0)]
    with pytest.raises(DriftError, match=r"X\$7"):
        judge_drift(SCH, ext_op(devs))
    for change in ({"w": 2.1e-6}, {"l": 0.14e-6}, {"model": pdk.PMOS}, {"d": "OUT"}):
        devs = ext_fingers()
        devs[1] = dataclasses.replace(devs[1], **change)
        with pytest.raises(DriftError, match=r"X\$2"):
            judge_drift(SCH, ext_op(devs))


def test_schematic_class_without_extracted_device_raises():
    devs = [d for d in ext_fingers() if d.inst != "X$6"]
    with pytest.raises(DriftError, match="XMP"):
        judge_drift(SCH, ext_op(devs))


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_values_raise(value):
    for key in ("vg", "vd", "vs", "w"):
        devs = ext_fingers()
        devs[3] = dataclasses.replace(devs[3], **{key: value})
        with pytest.raises(DriftError, match="finite"):
            judge_drift(SCH, ext_op(devs))
    with pytest.raises(DriftError, match="supply"):
        judge_drift(SCH, ext_op(i_supply=value))
    with pytest.raises(DriftError, match="supply"):
        judge_drift(OpPoint(value, SCH.devices), ext_op())


@pytest.mark.parametrize("i_supply", [None, 0.0, -5e-3, "5e-3"])
def test_missing_or_absurd_supply_current_raises(i_supply):
    with pytest.raises(DriftError, match="supply"):
        judge_drift(SCH, ext_op(i_supply=i_supply))


def test_other_undecided_inputs_raise():
    with pytest.raises(DriftError, match="no MOS"):
        judge_drift(SCH, ext_op([]))
    with pytest.raises(DriftError, match="twice"):
        judge_drift(SCH, ext_op(ext_fingers() + [ext_fingers()[0]]))
    with pytest.raises(DriftError, match="not a MOS"):
        judge_drift(SCH, ext_op([dataclasses.replace(ext_fingers()[0], model=pdk.RPPD)]))
    split = OpPoint(SCH.i_supply, SCH.devices + [dataclasses.replace(SCH.devices[0],
                                                                      inst="XM1b", vg=0.73)])
    with pytest.raises(DriftError, match="different voltages"):
        judge_drift(split, ext_op())
    with pytest.raises(DriftError, match="limit"):
        judge_drift(SCH, ext_op(), DriftLimits(vgs_v=math.nan))


# ---- the node bench's files

NODES_OK = "in = 0.000000000000e+00\nvdd#branch = -5.53736719620e-03\nxdut.d1 = 4.2e-01\n" \
           "n.xdut.xrb.nr1#flow(b_re1) = 7.666662443784e-11\n"


def test_read_nodes_reads_every_line(tmp_path):
    f = tmp_path / "nodes.txt"
    f.write_text(NODES_OK + "\n")
    got = read_nodes(f)
    assert got == {"in": 0.0, "vdd#branch": -5.53736719620e-03, "xdut.d1": 0.42,
                   "n.xdut.xrb.nr1#flow(b_re1)": 7.666662443784e-11}


@pytest.mark.parametrize("garble,match", [
    ("xdut.d1 = 4.2q-01", "unreadable"),
    ("xdut.d1 = 4.2e-01,", "unreadable"),
    ("xdut.d1 4.2e-01", "unparsed"),
    ("xdut.d1 = 4.2e-01 V", "unparsed"),
    ("Error: no such vector", "unparsed"),
    ("xdut.d1 = nan", "non-finite"),
    ("xdut.d1 = inf", "non-finite"),
    ("xdut.D1 = 0.5", "twice"),
])
def test_read_nodes_garbled_raises(tmp_path, garble, match):
    f = tmp_path / "nodes.txt"
    f.write_text(NODES_OK + garble + "\n")
    with pytest.raises(DriftError, match=match):
        read_nodes(f)


def test_read_nodes_empty_or_missing_raises(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(DriftError, match="no values"):
        read_nodes(tmp_path / "empty.txt")
    with pytest.raises(DriftError, match="no such file"):
        read_nodes(tmp_path / "absent.txt")


CURRENTS_OK = {"i(vdd)": -5.0e-3, "i(vb)": -1e-10, "i(vcas)": -2e-10, "i(vgnd)": 5.0003e-3}


def _currents(tmp_path, values):
    f = tmp_path / "currents.txt"
    f.write_text("".join(f"{k} = {v!r}\n" for k, v in values.items()))
    return f


def test_read_currents(tmp_path):
    vals = dict(CURRENTS_OK, **{"i(vgnd)": 5.0e-3 + 3e-10})
    cur = read_currents(_currents(tmp_path, vals))
    assert cur["vdd"] == 5.0e-3 and cur["vb"] == 1e-10 and cur["gnd"] == 5.0e-3 + 3e-10
    # just above the least current a DUT that draws current at all has (dc.MIN_SUPPLY_A)
    low = dict(vals, **{"i(vdd)": -1.01e-6, "i(vgnd)": 1.01e-6 + 3e-10})
    assert read_currents(_currents(tmp_path, low))["vdd"] == 1.01e-6


@pytest.mark.parametrize("change,match", [
    ({"i(vdd)": None}, "no value"),               # the supply current is missing
    ({"i(vgnd)": None}, "no value"),
    ({"i(vdd)": math.nan}, "nan"),
    ({"i(vdd)": 5.0e-3}, "delivers"),             # sign: the supply takes current in
    ({"i(vgnd)": 5.01e-3}, "ground current"),     # Kirchhoff broken
    ({"i(vdd)": -0.99e-6, "i(vgnd)": 0.99e-6 + 3e-10}, "draws no current"),  # just below 1 uA
])
def test_read_currents_missing_or_garbled_raises(tmp_path, change, match):
    vals = dict(CURRENTS_OK, **{"i(vgnd)": 5.0e-3 + 3e-10})
    for k, v in change.items():
        if v is None:
            vals.pop(k)
        else:
            vals[k] = v
    with pytest.raises(DriftError, match=match):
        read_currents(_currents(tmp_path, vals))


def _rc_prepared():
    return prepare_text(DUT_RC.read_text(), CELL, merge_parallel=False, internal_ports=("d1",))


def _rc_voltages(prep):
    """Node voltages as the node bench names them, for drift_dut_rc's MOS terminals."""
    def key(orig):
        return "xdut." + prep.renamed.get(orig, orig).lower()
    return {key("d1.P1.nSD"): 0.42, key("g.P0.GatPoly"): 0.70, key("VSS.$1.Metal1"): 0.002,
            key("d1.P2.nSD"): 0.43, key("VCAS.P0.GatPoly"): 1.19, key("OUT.P0.nSD"): 0.64,
            "vss": 0.0, "out": 0.645}


def test_op_point_maps_names_back_and_folds_nets():
    prep = _rc_prepared()
    assert prep.renamed["VSS.$1.Metal1"] != "VSS.$1.Metal1"      # ngspice-safe name
    op = op_point(prep, 5e-3, _rc_voltages(prep), fold=True)
    by = {d.inst: d for d in op.devices}
    assert set(by) == {"X$1", "X$2"}
    x1, x2 = by["X$1"], by["X$2"]
    assert (x1.d, x1.g, x1.s) == ("d1", "g", "VSS")
    assert (x1.vd, x1.vg, x1.vs) == (0.42, 0.70, 0.002)
    assert (x2.d, x2.g, x2.s) == ("d1", "VCAS", "OUT")
    assert (x2.vd, x2.vg, x2.vs) == (0.43, 1.19, 0.64)
    assert x1.vgs == pytest.approx(0.698) and x2.vds == pytest.approx(0.21)
    # unfolded, the nodes keep their own names and match nothing of a schematic
    assert op_point(prep, 5e-3, _rc_voltages(prep), fold=False).devices[0].s == "VSS.$1.Metal1"


def test_op_point_port_nodes_read_the_bench_nodes():
    prep = prepare_text(DUT.read_text(), CELL)
    volts = {"xdut.d1": 0.43, "xdut.g": 0.70, "vss": 0.0, "out": 0.64, "vcas": 1.2}
    op = op_point(prep, 5e-3, volts, fold=False)
    m2 = {d.inst: d for d in op.devices}["XM2"]
    assert (m2.d, m2.g, m2.s, m2.vd, m2.vg, m2.vs) == ("OUT", "VCAS", "d1", 0.64, 1.2, 0.43)


@pytest.mark.parametrize("drop", ["g.P0.GatPoly", "VSS.$1.Metal1", "d1.P2.nSD"])
def test_op_point_missing_node_raises(drop):
    prep = _rc_prepared()
    volts = _rc_voltages(prep)
    volts.pop("xdut." + prep.renamed.get(drop, drop).lower())
    with pytest.raises(DriftError, match="no voltage of node"):
        op_point(prep, 5e-3, volts, fold=True)


def test_op_point_missing_port_node_raises():
    prep = prepare_text(DUT.read_text(), CELL)
    volts = {"xdut.d1": 0.43, "xdut.g": 0.70, "out": 0.64, "vcas": 1.2}   # no 'vss'
    with pytest.raises(DriftError, match="no voltage of node vss"):
        op_point(prep, 5e-3, volts, fold=False)


def test_extracted_internal_port_not_named_raises_before_any_run(tmp_path):
    with pytest.raises(NetlistError, match="ports"):
        run_drift(DUT, DUT_RC, CELL, TT, BIAS, tmp_path)
    assert not (tmp_path / "schematic" / "op_nodes.log").exists()


# ---- ngspice runs

def _rc_copy(tmp_path, r_ohm: str) -> Path:
    text = DUT_RC.read_text()
    assert text.count(R_SOURCE_LINE) == 1
    out = tmp_path / f"drift_dut_rc_{r_ohm}.spice"
    out.write_text(text.replace(R_SOURCE_LINE, f"Rext_1 VSS.$1.Metal1 VSS {r_ohm}"))
    return out


@flow
def test_schematic_against_itself_has_zero_drift(tmp_path):
    res = run_drift(DUT, DUT, CELL, TT, BIAS, tmp_path)
    assert res.ok and res.supply_rel == 0.0
    assert [r.inst for r in res.rows] == ["XM1", "XM2"]
    assert all(r.d_vgs == 0.0 and r.d_vds == 0.0 for r in res.rows)
    assert 1e-3 < res.i_supply_sch < 12e-3
    assert json.loads((tmp_path / "drift.json").read_text())["ok"] is True
    for side in ("schematic", "extracted"):
        assert (tmp_path / side / ".spiceinit").is_file()
        assert "set num_threads=1" in (tmp_path / side / "op_nodes.cir").read_text()


@flow
@pytest.mark.parametrize("r_ohm", ["0.001", "4"])
def test_series_source_resistor_moves_vgs_by_i_r(tmp_path, r_ohm):
    """M1's source sits R above VSS: its Vgs falls by I*R, with I the supply current (its
    only DC path is RL-M2-M1-R; the gate carries no DC current)."""
    res = run_drift(DUT, _rc_copy(tmp_path, r_ohm), CELL, TT, BIAS, tmp_path / "run",
                    internal_ports=("d1",))
    rows = {r.inst: r for r in res.rows}
    assert set(rows) == {"X$1", "X$2"} and rows["X$2"].sch_inst == "XM2"
    i_r = res.i_supply_ext * float(r_ohm)
    hand = -i_r
    tol = 1e-6                                    # V; the gate moves by less than 0.1 uV
    assert rows["X$1"].d_vgs == pytest.approx(hand, abs=tol)
    if r_ohm == "4":
        # a factor of 2 or a swapped sign in the source drop would be far outside it
        assert abs(rows["X$1"].d_vgs - 2 * hand) > 1000 * tol
        assert abs(rows["X$1"].d_vgs + hand) > 1000 * tol
    ext_x1 = {d.inst: d for d in res.ext.devices}["X$1"]
    assert ext_x1.vs == pytest.approx(i_r, abs=tol) and ext_x1.s == "VSS"
    # the supply current agrees with the op bench (op.j2) on the same netlist
    prep = prepare_text(_rc_copy(tmp_path, r_ohm).read_text(), CELL, merge_parallel=False,
                        internal_ports=("d1",))
    dc = run_op(Bench(prepared=prep, corner=TT, bias=dict(BIAS)), tmp_path / "op")
    assert res.i_supply_ext == pytest.approx(dc.i_vdd, rel=1e-9)
    if r_ohm == "0.001":
        assert res.ok, res.report()
    else:
        # 4 ohm: about 19 mV on M1's Vgs and a 15 % lower supply current
        assert not res.ok and not res.supply_ok and res.supply_rel < -0.03
        assert not rows["X$1"].vgs_ok
        assert any(f.startswith("X$1: Vgs") for f in res.failures())


@flow
def test_unmatched_extracted_gate_raises(tmp_path):
    text = DUT_RC.read_text()
    old = "X$1 d1.P1.nSD g.P0.GatPoly"
    assert text.count(old) == 1
    bad = tmp_path / "bad.spice"
    bad.write_text(text.replace(old, "X$1 d1.P1.nSD gx.P0.GatPoly"))
    with pytest.raises(DriftError, match=r"X\$1"):
        run_drift(DUT, bad, CELL, TT, BIAS, tmp_path / "run", internal_ports=("d1",))
