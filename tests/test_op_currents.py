"""DC currents of the arrays from the schematic's operating point (dalnac.designs.op_currents)
and lna_core_small sized by them.

The array currents of lna_core_small are compared with an independent number: the supply
current of the flow's own DC bench (dalnac.benches.dc.run_op) on the netlist the compiler
writes for the same draft layout (emitted to a file, parallel fingers merged, as the flow
runs it), at each of the specification's 17 corners (typical and the 16 extremes). In that
circuit the only DC path from VDD runs through RL, M2 and M1 (Cf, Cin and the bench's output
block carry none), so each array's drain current is the supply current the bench reports
(I_VDD + I_VB + I_VCAS, PDC / 1.2 V) less the bias sources' currents (gate currents of
under 2 nA here), within TOL_A. The largest-over-corners choice is checked on a fake
operating point with unequal corners in both orders, and with min planted for max.
"""
from __future__ import annotations

import pytest

from dalnac import pdk
from dalnac.benches.dc import DcResult
from dalnac.benches.runner import BenchError
from dalnac.designs import lna_core_small, op_currents
from dalnac.designs.op_currents import array_currents, array_of
from dalnac.figures import Corner
from dalnac.netlist import subckt_text

TOL_A = 10e-9
"""Array current against the bench's supply current, A (1.2e-6 of 8.1 mA, 2.7e-6 of 3.7 mA).
Measured on this design at e91847f: at most 3.1 nA apart at any of the 17 corners (M2 at
mos_ss/res_wcs). One finger of 56 is 66 uA at the least corner; the corners span 3.7 to
8.1 mA."""


# --- naming -----------------------------------------------------------------------------

@pytest.mark.parametrize("inst,array", [("XM1_7", "M1"), ("XM2_DL", "M2"), ("XM2_DR", "M2"),
                                        ("xm1_56", "M1"), ("M1_3", "M1"), ("XM12_1", "M12"),
                                        ("XA_B_3", "A_B")])
def test_array_of_names_the_array(inst, array):
    assert array_of(inst) == array


# Failed at e91847f for 'XM1_' (fixed after it): an empty finger index is taken as a name.
@pytest.mark.parametrize("inst", ["XM1", "X_3", "", "X", "_1", "XM1_"])
def test_array_of_refuses_a_name_without_array_and_index(inst):
    with pytest.raises(BenchError):
        array_of(inst)


# --- the largest over corners, on a fake operating point ---------------------------------------

@pytest.fixture(scope="module")
def draft():
    """lna_core_small laid out with no current: the layout the currents are taken from."""
    return lna_core_small.build(currents={"M1": 0.0, "M2": 0.0})


@pytest.fixture
def fresh_cache():
    op_currents._currents.cache_clear()
    yield
    op_currents._currents.cache_clear()


SS, FF = Corner("mos_ss", "res_typ", "cap_typ"), Corner("mos_ff", "res_typ", "cap_typ")


def _fake_run_op(per_finger: dict[tuple[str, str], float]):
    """A run_op that reads no simulator: each finger of array A at corner C carries
    per_finger[(C.mos, A)] amperes, reported as ngspice does (ids < 0 here, as for a
    current leaving the drain)."""
    def run_op(bench, run_dir, probes=None, timeout_s=600.0):
        values = {}
        for name, expr in (probes or {}).items():
            inst = expr.split(".")[2]                      # '@n.xdut.xm1_7.nsg13...' -> 'xm1_7'
            values[name] = -per_finger[(bench.corner.mos, array_of(inst))]
        return DcResult(i_vdd=1e-3, i_vb=0.0, i_vcas=0.0, i_gnd=1e-3, v_out=0.6,
                        pdc_supply_mw=1.2, pdc_mw=1.2, probes=values)
    return run_op


def _fingers(cell, array: str) -> int:
    return sum(1 for d in cell.devices if d.name.startswith(array + "_"))


UNEQUAL = {("mos_ss", "M1"): 1.0e-4, ("mos_ff", "M1"): 2.0e-4,     # M1 largest at ff
           ("mos_ss", "M2"): 3.0e-4, ("mos_ff", "M2"): 1.5e-4}     # M2 largest at ss


@pytest.mark.parametrize("order", [(SS, FF), (FF, SS)], ids=["ss-ff", "ff-ss"])
def test_each_array_takes_its_own_largest_corner(draft, fresh_cache, monkeypatch, order):
    monkeypatch.setattr(op_currents, "run_op", _fake_run_op(UNEQUAL))
    got = array_currents(draft, lna_core_small.bias(), list(order))
    assert set(got) == {"M1", "M2"}
    n1, n2 = _fingers(draft, "M1"), _fingers(draft, "M2")
    assert n1 == n2 == 58                                   # 56 fingers and two dummies
    assert got["M1"] == pytest.approx(n1 * 2.0e-4, rel=1e-12)
    assert got["M2"] == pytest.approx(n2 * 3.0e-4, rel=1e-12)


@pytest.mark.parametrize("order", [(SS, FF), (FF, SS)], ids=["ss-ff", "ff-ss"])
def test_min_planted_for_max_is_caught(draft, fresh_cache, monkeypatch, order):
    """The same check fails when the module takes the least corner instead (a patch applied
    here, at run time, to the module's own name ``max``)."""
    monkeypatch.setattr(op_currents, "run_op", _fake_run_op(UNEQUAL))
    monkeypatch.setattr(op_currents, "max", lambda a, b: b if a == 0.0 else min(a, b),
                        raising=False)
    got = array_currents(draft, lna_core_small.bias(), list(order))
    assert got["M1"] == pytest.approx(58 * 1.0e-4, rel=1e-12)
    assert got["M1"] != pytest.approx(58 * 2.0e-4, rel=1e-3)
    assert got["M2"] != pytest.approx(58 * 3.0e-4, rel=1e-3)


# Failed at e91847f (fixed after it): a NaN read for one finger at one corner is dropped by
# max() without a word, so the array is sized from the other corners (or for 0 A).
@pytest.mark.parametrize("order", [(SS, FF), (FF, SS)], ids=["ss-ff", "ff-ss"])
def test_an_unreadable_current_raises(draft, fresh_cache, monkeypatch, order):
    bad = dict(UNEQUAL)
    bad[("mos_ff", "M1")] = float("nan")
    monkeypatch.setattr(op_currents, "run_op", _fake_run_op(bad))
    with pytest.raises(BenchError):
        array_currents(draft, lna_core_small.bias(), list(order))


def test_a_failed_run_raises(draft, fresh_cache, monkeypatch):
    def run_op(bench, run_dir, probes=None, timeout_s=600.0):
        raise BenchError("op: ngspice stopped")
    monkeypatch.setattr(op_currents, "run_op", run_op)
    with pytest.raises(BenchError, match="ngspice stopped"):
        array_currents(draft, lna_core_small.bias(), [SS])


def test_bad_bias_raises(draft, fresh_cache):
    with pytest.raises(BenchError):
        array_currents(draft, {"VB": 0.7}, [SS])


# --- against the DC bench's supply current (ngspice) ---------------------------------------

def _spec_corners() -> list[Corner]:
    from dalnac.spec import load_limits

    c = load_limits().corners
    return [c.typical, *c.extremes]


@pytest.fixture(scope="module")
def supply(draft, tmp_path_factory):
    """Supply current less bias-source currents (A) of the DC bench at each spec corner, on
    the netlist the compiler writes for the draft (parallel fingers merged, as in the flow)."""
    from dalnac.benches.dc import run_op
    from dalnac.benches.setup import Bench
    from dalnac.netlist import emit

    tmp = tmp_path_factory.mktemp("op_supply")
    _, spice = emit(draft, tmp / "emit")
    out = {}
    for k, corner in enumerate(_spec_corners()):
        bench = Bench.from_files(spice, draft.name, corner, lna_core_small.bias(), tmp / f"w{k}")
        r = run_op(bench, tmp / f"op{k}")
        total = r.pdc_mw * 1e-3 / pdk.VDD_V                 # I_VDD + I_VB + I_VCAS, A
        assert abs(r.i_vb) + abs(r.i_vcas) < 1e-8
        out[corner] = total - (r.i_vb + r.i_vcas)
        assert out[corner] == pytest.approx(r.i_vdd, rel=1e-9)
    return out


@pytest.mark.flow
def test_spec_has_seventeen_corners():
    corners = _spec_corners()
    assert len(corners) == len(set(corners)) == 17


@pytest.mark.flow
def test_array_currents_are_the_largest_supply_current(draft, supply, fresh_cache):
    got = array_currents(draft, lna_core_small.bias())          # default: the spec's corners
    largest = max(supply.values())
    least = min(supply.values())
    assert least < largest * 0.9, "the corners differ: a min for max would show"
    for name in ("M1", "M2"):
        assert got[name] == pytest.approx(largest, rel=0, abs=TOL_A), name


@pytest.mark.flow
def test_array_currents_at_each_corner(draft, supply, fresh_cache):
    for corner, i_supply in supply.items():
        got = array_currents(draft, lna_core_small.bias(), [corner])
        for name in ("M1", "M2"):
            assert got[name] == pytest.approx(i_supply, rel=0, abs=TOL_A), (corner.name, name)


# --- lna_core_small sized by its currents --------------------------------------------------

@pytest.mark.flow
def test_build_sizes_routes_and_keeps_the_netlist(draft, fresh_cache, monkeypatch):
    seen = []

    def spy(cell, bias, corners=None):
        seen.append(subckt_text(cell))
        got = array_currents(cell, bias, corners)
        seen.append(got)
        return got
    monkeypatch.setattr(lna_core_small, "array_currents", spy)
    built = lna_core_small.build()
    assert seen[0] == subckt_text(draft), "the currents come from the draft's netlist"
    assert seen[1]["M1"] > 1e-3 and seen[1]["M2"] > 1e-3
    assert subckt_text(built) == subckt_text(draft)
    sized = {(s.layer, s.box, s.net) for s in built.shapes}
    plain = {(s.layer, s.box, s.net) for s in draft.shapes}
    assert sized != plain, "the routes were sized"
    v1 = sum(1 for s in built.shapes if s.layer == "Via1" and s.net == "VSS")
    v1_draft = sum(1 for s in draft.shapes if s.layer == "Via1" and s.net == "VSS")
    assert v1 > v1_draft


FAKE = {"M1": 8.1e-3, "M2": 8.1e-3}


def test_build_with_given_currents_keeps_the_netlist(draft, monkeypatch):
    monkeypatch.setattr(lna_core_small, "array_currents", lambda cell, bias, corners=None: FAKE)
    assert subckt_text(lna_core_small.build()) == subckt_text(draft)
    assert subckt_text(lna_core_small.build(currents=FAKE)) == subckt_text(draft)


def test_build_refuses_a_sizing_that_changes_the_netlist(monkeypatch):
    """A planted fault: an array sized for a current gets one more finger."""
    real = lna_core_small.nmos_array

    def one_more(name, nf, *args, current_a=0.0, **kw):
        return real(name, nf + (1 if current_a > 0 else 0), *args, current_a=current_a, **kw)
    monkeypatch.setattr(lna_core_small, "array_currents", lambda cell, bias, corners=None: FAKE)
    monkeypatch.setattr(lna_core_small, "nmos_array", one_more)
    with pytest.raises(RuntimeError, match="changed the netlist"):
        lna_core_small.build()
