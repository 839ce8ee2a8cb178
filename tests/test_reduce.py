"""Reduction of an extracted netlist for the two-tone transient (dalnac.benches.reduce) and the
check of the reduced netlist against the full one (dalnac.benches.corner).

Inputs:
- tests/cases/reduce_dut_rc.spice: a DUT in kpex's RC form written by hand (two M1 fingers
  with R networks, a cascode finger, RL, RB, CIN), with synthetic node voltages: merges, the
  written R and C, a just-past case on each side of each bound (DC, real and imaginary part of
  the small-signal voltage) for each terminal, classes that never merge, the orientation of a
  finger written with drain and source swapped, and garbled or missing inputs;
- fake kpex ``netlist`` executables and a fake ngspice run written into tmp_path;
- flow: tests/cases/reduce_cascode_rc.spice (kpex's RC output for the small cell of
  tests/cases/reduce_layouts.py, made as its header says), reduced and simulated against the
  full netlist, and random RC ladders (numpy, fixed seed) reduced with bounds 0.
"""
from __future__ import annotations

import dataclasses
import math
import re
import stat
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cases import reduce_layouts
from dalnac.benches import corner, drift
from dalnac.benches import reduce as red
from dalnac.benches.corner import REDUCED_LIMITS, check_agreement, reduced_agreement
from dalnac.benches.drift import read_nodes, run_op_nodes
from dalnac.benches.netlist_prep import NetlistError, PreparedNetlist, prepare_text
from dalnac.benches.reduce import (REDUCE_AC_REL, REDUCE_DC_V, REDUCED_AGREE_DB, NodeVoltages,
                                   ReduceError, merge_fingers, run_node_voltages, ticer,
                                   transient_netlist)
from dalnac.benches.runner import BENCH_NODES, BenchError, RunResult
from dalnac.benches.setup import Bench, check_bias
from dalnac.figures import Corner
from dalnac.signoff.pex import net_of_node

CASES = Path(__file__).parent / "cases"
SYN = CASES / "reduce_dut_rc.spice"
SYN_CELL = "reduce_dut"
KPEX_CASE = CASES / "reduce_cascode_rc.spice"
KPEX_CELL = reduce_layouts.NAME
BIAS = reduce_layouts.BIAS
TT = Corner("mos_tt", "res_typ", "cap_typ")
F1_HZ = 4.0e9
EPS = 1e-9
"""How far past a bound the planted cases sit, relative to the bound."""
FF = 1e-15
NMOS = "sg13_lv_nmos"

flow = pytest.mark.flow

# Synthetic node voltages per net: (DC V, small-signal V). IN's 0.8 V is the largest.
BASE = {"IN": (0.0, 0.8 + 0j), "OUT": (0.6, 0.5 - 0.3j), "VDD": (1.2, 0j), "VSS": (0.0, 0j),
        "VB": (0.72, 0j), "VCAS": (1.067, 0j), "G": (0.72, 0.3 + 0.1j), "X": (0.3, -0.2 + 0.1j)}
AC_SCALE = 0.8
TERMINALS = {"d": 0, "g": 1, "s": 2}


# ---------------------------------------------------------------- helpers


def prep(text: str | None = None) -> PreparedNetlist:
    """The synthetic DUT (or ``text``) as the flow prepares an extracted netlist: unmerged."""
    return prepare_text(SYN.read_text() if text is None else text, SYN_CELL,
                        merge_parallel=False)


def close(x, rel: float = 1e-9):
    """pytest.approx with a relative tolerance only (its default absolute 1e-12 would pass
    any capacitance or junction area)."""
    return pytest.approx(x, rel=rel, abs=0)


def dut_nodes(prepared: PreparedNetlist) -> set[str]:
    """Every node of the DUT but ground: device terminals and the ends of each plain R and C."""
    nodes = {n for i in prepared.instances for n in i.nodes}
    for line in prepared.text.splitlines():
        tok = line.split()
        if len(tok) == 4 and tok[0][0] in "RrCc":
            nodes.update(tok[1:3])
    return nodes - {"0"}


def swap(text: str, old: str, new: str) -> str:
    """``text`` with its one occurrence of ``old`` replaced (a planted change never misses)."""
    assert text.count(old) == 1, (old, text.count(old))
    return text.replace(old, new)


def net(prepared: PreparedNetlist, node: str) -> str:
    """The net of a simulation node (kpex's name looked up through the renaming)."""
    inverse = {new: orig for orig, new in prepared.renamed.items()}
    return net_of_node(inverse.get(node, node))


def inst(prepared: PreparedNetlist, name: str):
    """The kit instance written for the netlist's instance ``name`` (kpex's spelling)."""
    sim = prepared.renamed.get(name, name)
    (found,) = [i for i in prepared.instances if i.inst == sim]
    return found


def volts(prepared: PreparedNetlist, over: dict | None = None) -> NodeVoltages:
    """Synthetic voltages: every node at its net's BASE value, then ``over`` {node: (dc, ac)}."""
    inverse = {new: orig for orig, new in prepared.renamed.items()}
    dc, ac = {}, {}
    for n in dut_nodes(prepared):
        dc[n], ac[n] = BASE[net_of_node(inverse.get(n, n)).upper()]
    for n, (v, u) in (over or {}).items():
        assert n in dc, n
        dc[n], ac[n] = v, u
    return NodeVoltages(f_hz=F1_HZ, dc=dc, ac=ac)


def mos(reduction) -> list:
    return [i for i in reduction.prepared.instances if i.model == NMOS]


def finger_count(reduction) -> int:
    return sum(int(i.values.get("m", 1)) for i in mos(reduction))


def elements(text: str) -> list[tuple[str, str, str, float]]:
    """(kind, node a, node b, value) of every plain R and C line of a simulation netlist."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if len(tok) == 4 and tok[0][0] in "RC":
            out.append((tok[0][0], tok[1], tok[2], float(tok[3])))
    return out


def by_pair(text: str, kind: str) -> dict[frozenset, float]:
    """Conductance (R, S) or capacitance (C, F) between each pair of nodes, parallel ones summed."""
    out: dict[frozenset, float] = {}
    for k, a, b, v in elements(text):
        if k == kind:
            key = frozenset((a, b))
            out[key] = out.get(key, 0.0) + (1.0 / v if kind == "R" else v)
    return out


def finger_nodes(prepared, t: int) -> tuple[str, str]:
    """Terminal ``t`` (0 d, 1 g, 2 s, as written) of the fingers X$1 and X$2."""
    return inst(prepared, "X$1").nodes[t], inst(prepared, "X$2").nodes[t]


# ---------------------------------------------------------------- 1. merging on the synthetic DUT


def test_bounds_are_the_module_constants():
    assert (REDUCE_DC_V, REDUCE_AC_REL, REDUCED_AGREE_DB) == (5.0e-4, 1.0e-2, 0.05)
    assert REDUCED_LIMITS == {"reduced_s21_db": REDUCED_AGREE_DB,
                              "reduced_s11_db": REDUCED_AGREE_DB,
                              "reduced_nf_db": REDUCED_AGREE_DB}


def test_equal_fingers_merge_into_one_instance_with_m2():
    p = prep()
    r = merge_fingers(p, volts(p))
    assert [i.inst for i in mos(r)] == ["X_1", "X_3"]
    merged, cascode = mos(r)
    assert merged.values["m"] == 2.0 and "m" not in cascode.values
    assert (merged.values["w"], merged.values["l"]) == close((2e-6, 0.13e-6))
    assert cascode.nodes == inst(p, "X$3").nodes and cascode.values == inst(p, "X$3").values
    assert r.groups == {f"{NMOS} g=G d/s=VSS,X": [2], f"{NMOS} g=VCAS d/s=OUT,X": [1]}
    assert r.before == {"nodes": 17, "R": 10, "C": 7, "mos": 3}
    assert r.after == {"nodes": 14, "R": 6, "C": 3, "mos": 2}
    assert (r.spread_dc_v, r.spread_ac_v) == (0.0, 0.0)
    assert r.tol_dc_v == REDUCE_DC_V and r.tol_ac_v == REDUCE_AC_REL * AC_SCALE
    # the other kit devices are written as they were
    for name in ("X$4", "X$5", "X$6"):
        (got,) = [i for i in r.prepared.instances if i.inst == p.renamed[name]]
        assert (got.model, got.nodes, got.values) == (inst(p, name).model, inst(p, name).nodes,
                                                      inst(p, name).values)
    assert r.prepared.ports == p.ports and r.prepared.merged == 0


def test_merge_keeps_every_r_and_c_between_sets_and_drops_c_inside():
    """Rext_1 || Rext_2 (X), Rext_4 || Rext_5 (G), Rext_6 || Rext_7 (VSS) become one resistor
    each with their conductances summed; Cext_3 + Cext_4, Cext_5 + Cext_6 add; Rext_8, Cext_1
    and Cext_2 lie inside a joined set: the resistor goes, the capacitors are counted dropped."""
    p = prep()
    r = merge_fingers(p, volts(p))
    (merged,) = [i for i in mos(r) if i.inst == "X_1"]
    s_set, g_set, d_set = merged.nodes[:3]      # oriented: drain on VSS (the lesser net name)
    assert [net(p, n) for n in merged.nodes] == ["VSS", "G", "X", "VSS"]
    assert {d_set, g_set, s_set} <= {"X.P1.nSD", "X.P2.nSD", "G.P1.GatPoly", "G.P2.GatPoly",
                                     "n_VSS__1_Metal1", "VSS.P2.nSD"}
    conductance = {frozenset((d_set, "X")): 1 / 2 + 1 / 3,
                   frozenset(("X", "X.P3.nSD")): 1.0,
                   frozenset((g_set, "G")): 2 / 69,
                   frozenset((s_set, "VSS")): 1 / 4 + 1 / 6,
                   frozenset(("VCAS", "VCAS.P1.GatPoly")): 1 / 69,
                   frozenset(("OUT", "OUT.P1.nSD")): 1.0}
    got_g = by_pair(r.prepared.text, "R")
    assert set(got_g) == set(conductance)
    for key, g in conductance.items():
        assert got_g[key] == close(g, 1e-11), key
    capacitance = {frozenset((d_set, "VSS")): 3 * FF, frozenset((g_set, d_set)): 0.7 * FF,
                   frozenset(("OUT", "X")): 0.5 * FF}
    got_c = by_pair(r.prepared.text, "C")
    assert set(got_c) == set(capacitance)
    for key, c in capacitance.items():
        assert got_c[key] == close(c, 1e-11), key
    assert r.dropped_c_f == close(0.3 * FF, 1e-12)
    # totals: all conductance between sets kept (Rext_8 was inside one), all C kept or dropped
    total_g_before = sum(1 / v for k, *_, v in elements(p.text) if k == "R") - 1 / 10
    assert sum(got_g.values()) == close(total_g_before, 1e-11)
    total_c_before = sum(v for k, *_, v in elements(p.text) if k == "C")
    assert sum(got_c.values()) + r.dropped_c_f == close(total_c_before, 1e-11)


def test_fingers_apart_leave_every_element_as_it_was():
    p = prep()
    d1, _ = finger_nodes(p, 0)
    r = merge_fingers(p, volts(p, {d1: (BASE["X"][0] + 0.01, BASE["X"][1])}))
    assert finger_count(r) == 3 and len(mos(r)) == 3
    assert r.dropped_c_f == 0.0
    assert by_pair(r.prepared.text, "R") == close(by_pair(p.text, "R"), 1e-12)
    assert by_pair(r.prepared.text, "C") == close(by_pair(p.text, "C"), 1e-12)
    assert r.after == {"nodes": 17, "R": 10, "C": 7, "mos": 3}
    assert r.groups[f"{NMOS} g=G d/s=VSS,X"] == [1, 1]


THIRD = ("X$7 X.P7.nSD G.P7.GatPoly VSS.P7.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07\n"
         "+ as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06\n"
         "Rext_11 X.P7.nSD X 5\nRext_12 G G.P7.GatPoly 69\nRext_13 VSS.P7.nSD VSS 7\n")


def with_third_finger() -> PreparedNetlist:
    return prep(swap(SYN.read_text(), "Rext_1 ", THIRD + "Rext_1 "))


@pytest.mark.parametrize("kind", ["dc", "re", "im"])
@pytest.mark.parametrize("third,sizes", [(0.9, [3]), (1.0, [3]), (1.0 + EPS, [2, 1]),
                                         (1.2, [2, 1])])
def test_three_fingers_judged_by_the_spread_of_the_joined_set(kind, third, sizes):
    """Drains at 0, 0.4 and ``third`` x the bound (DC, real or imaginary part): the pairs
    (1,2) and (2,3) are each within the bound, but the third finger joins only if the whole
    set's spread is."""
    p = with_third_finger()
    drains = [inst(p, n).nodes[0] for n in ("X$1", "X$2", "X$7")]
    over = {n: _offset(kind, v * _bound(kind)) for n, v in zip(drains, (0.0, 0.4, third))}
    r = merge_fingers(p, volts(p, over))
    assert r.groups[f"{NMOS} g=G d/s=VSS,X"] == sizes
    assert finger_count(r) == 4
    spread = r.spread_dc_v if kind == "dc" else r.spread_ac_v
    assert spread == close(_bound(kind) * (third if sizes == [3] else 0.4), 1e-12)
    assert spread <= _bound(kind)


@pytest.mark.parametrize("drains,pair", [((1.05, 0.55, 0.0), ("X_1", "X_2")),
                                         ((0.0, 0.55, 1.05), ("X_2", "X_7"))])
def test_closest_fingers_join_first(drains, pair):
    """Drains at 0, 0.55 and 1.05 x REDUCE_DC_V in either order: the pair 0.5 apart joins
    first; the third finger would spread the set past the bound and stays alone."""
    p = with_third_finger()
    nodes = [inst(p, n).nodes[0] for n in ("X$1", "X$2", "X$7")]
    over = {n: (v * REDUCE_DC_V, BASE["X"][1]) for n, v in zip(nodes, drains)}
    r = merge_fingers(p, volts(p, over))
    assert r.groups[f"{NMOS} g=G d/s=VSS,X"] == [2, 1]
    (merged,) = [i for i in mos(r) if i.values.get("m") == 2.0]
    assert merged.inst == pair[0]
    assert pair[1] not in [i.inst for i in mos(r)]
    assert r.spread_dc_v == close(0.5 * REDUCE_DC_V)


@pytest.mark.parametrize("order", [(0.2, 0.6), (0.6, 0.2)])
def test_reported_dc_spread_is_the_largest_either_order(order):
    """Drain set spread and gate set spread unequal, both orders: the larger is reported."""
    p = prep()
    (d1, d2), (g1, g2) = finger_nodes(p, 0), finger_nodes(p, 1)
    over = {d1: (0.3, BASE["X"][1]), d2: (0.3 + order[0] * REDUCE_DC_V, BASE["X"][1]),
            g1: (0.72, BASE["G"][1]), g2: (0.72 - order[1] * REDUCE_DC_V, BASE["G"][1])}
    r = merge_fingers(p, volts(p, over))
    assert finger_count(r) == 3 and len(mos(r)) == 2
    assert r.spread_dc_v == close(0.6 * REDUCE_DC_V)


@pytest.mark.parametrize("order", [(0.2, 0.6), (0.6, 0.2)])
def test_reported_ac_spread_is_the_largest_part_either_order(order):
    """Real part spread on the drains, imaginary part spread on the gates, unequal, both
    orders: the larger is reported."""
    p = prep()
    tol = REDUCE_AC_REL * AC_SCALE
    (d1, d2), (g1, g2) = finger_nodes(p, 0), finger_nodes(p, 1)
    over = {d1: (0.3, 0j), d2: (0.3, complex(order[0] * tol, 0)),
            g1: (0.72, 0j), g2: (0.72, complex(0, -order[1] * tol))}
    r = merge_fingers(p, volts(p, over))
    assert len(mos(r)) == 2
    assert r.spread_ac_v == close(0.6 * tol)


@pytest.mark.parametrize("largest", ["IN", "OUT"])
def test_ac_bound_scales_with_the_largest_node_voltage(largest):
    """The largest |V| (0.8 V) on IN or on OUT, the other 0.5 V: tol_ac_v = REDUCE_AC_REL x 0.8."""
    p = prep()
    other = "OUT" if largest == "IN" else "IN"
    r = merge_fingers(p, volts(p, {largest: (BASE[largest][0], 0.8 + 0j),
                                   other: (BASE[other][0], 0.5j)}))
    assert r.tol_ac_v == REDUCE_AC_REL * 0.8


def test_reduced_netlist_round_trips_through_the_reader():
    p = prep()
    r = merge_fingers(p, volts(p))
    again = prepare_text(r.prepared.text, SYN_CELL, merge_parallel=False)
    assert again.text == r.prepared.text
    assert r.prepared.renamed == p.renamed
    data = r.to_json()
    assert data["groups"] == r.groups and data["dropped_c_f"] == r.dropped_c_f


# ---------------------------------------------------------------- 2. each bound, each side


def _offset(kind: str, delta: float) -> tuple[float, complex]:
    """(dc, ac) of the second finger's node when the first sits at (0, 0): ``delta`` on the
    quantity ``kind`` ('dc', 're', 'im')."""
    return {"dc": (delta, 0j), "re": (0.0, complex(delta, 0.0)),
            "im": (0.0, complex(0.0, delta))}[kind]


def _bound(kind: str) -> float:
    return REDUCE_DC_V if kind == "dc" else REDUCE_AC_REL * AC_SCALE


@pytest.mark.parametrize("kind", ["dc", "re", "im"])
@pytest.mark.parametrize("terminal", sorted(TERMINALS))
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("past", [False, True])
def test_one_terminal_at_or_just_past_a_bound(kind, terminal, sign, past):
    """The two fingers' nodes of one terminal differ by exactly the bound (merge) or just past
    it (no merge), with either sign; every other terminal is equal."""
    p = prep()
    n1, n2 = finger_nodes(p, TERMINALS[terminal])
    delta = sign * _bound(kind) * (1 + EPS if past else 1.0)
    r = merge_fingers(p, volts(p, {n1: (0.0, 0j), n2: _offset(kind, delta)}))
    assert r.groups[f"{NMOS} g=G d/s=VSS,X"] == ([1, 1] if past else [2])
    assert len(mos(r)) == (3 if past else 2)
    if not past:
        spread = r.spread_dc_v if kind == "dc" else r.spread_ac_v
        assert spread == abs(delta) == _bound(kind)


@pytest.mark.parametrize("kind", ["dc", "re", "im"])
@pytest.mark.parametrize("terminal", sorted(TERMINALS))
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_terminal_of_three_past_blocks_the_merge(kind, terminal, sign):
    """d, g and s each differ by exactly the bound (holding), but ``terminal`` just past it."""
    p = prep()
    over = {}
    for name, t in TERMINALS.items():
        n1, n2 = finger_nodes(p, t)
        delta = sign * _bound(kind) * (1 + EPS if name == terminal else 1.0)
        over[n1], over[n2] = (0.0, 0j), _offset(kind, delta)
    r = merge_fingers(p, volts(p, over))
    assert len(mos(r)) == 3 and r.groups[f"{NMOS} g=G d/s=VSS,X"] == [1, 1]
    # and with that terminal back at the bound, the same fingers merge
    n1, n2 = finger_nodes(p, TERMINALS[terminal])
    over[n2] = _offset(kind, sign * _bound(kind))
    assert len(mos(merge_fingers(p, volts(p, over)))) == 2


def test_both_ac_parts_within_the_bound_merge():
    """Real and imaginary part of the drains' difference each at 0.9 of the bound: the
    docstring's rule (real and imaginary part each) joins them."""
    p = prep()
    tol = REDUCE_AC_REL * AC_SCALE
    n1, n2 = finger_nodes(p, 0)
    r = merge_fingers(p, volts(p, {n1: (0.3, 0j), n2: (0.3, complex(0.9 * tol, 0.9 * tol))}))
    assert len(mos(r)) == 2


@pytest.mark.parametrize("tol_dc,ac_rel", [(1e-3, REDUCE_AC_REL), (REDUCE_DC_V, 2e-2)])
def test_bounds_passed_in_are_used(tol_dc, ac_rel):
    """A difference past the module's bound but within a looser bound passed in merges."""
    p = prep()
    (d1, d2) = finger_nodes(p, 0)
    over = {d1: (0.0, 0j), d2: (1.5 * REDUCE_DC_V, 1.5 * REDUCE_AC_REL * AC_SCALE + 0j)}
    assert len(mos(merge_fingers(p, volts(p, over)))) == 3
    r = merge_fingers(p, volts(p, over), tol_dc_v=tol_dc, ac_rel=ac_rel)
    loosened_both = tol_dc > REDUCE_DC_V and ac_rel > REDUCE_AC_REL
    assert len(mos(r)) == (2 if loosened_both else 3)
    r = merge_fingers(p, volts(p, over), tol_dc_v=1e-3, ac_rel=2e-2)
    assert len(mos(r)) == 2 and r.tol_dc_v == 1e-3 and r.tol_ac_v == 2e-2 * AC_SCALE


# ---------------------------------------------------------------- 3. what never merges; orientation


def test_two_port_nodes_never_merge(monkeypatch):
    """Gates on the port nodes VB and VCAS, with net_of_node patched (in this test only) so
    that both fold to one net BIAS: equal voltages, one class, but two ports stay apart."""
    text = swap(SYN.read_text(), "G.P1.GatPoly VSS.$1", "VB VSS.$1")
    p = prep(swap(text, "G.P2.GatPoly VSS.P2", "VCAS VSS.P2"))
    real = red.net_of_node
    monkeypatch.setattr(red, "net_of_node",
                        lambda n: "BIAS" if real(n).upper() in ("VB", "VCAS") else real(n))
    r = merge_fingers(p, volts(p, {"VB": (0.72, 0j), "VCAS": (0.72, 0j)}))
    assert r.groups[f"{NMOS} g=BIAS d/s=VSS,X"] == [1, 1]
    assert len(mos(r)) == 3


@pytest.mark.parametrize("gates", [("VB", "VB.P7.GatPoly"), ("VB.P7.GatPoly", "VB")])
def test_port_node_joins_a_node_of_its_net_and_names_the_set(gates):
    """Gates on the port node VB and on VB.P7.GatPoly (net VB) at equal voltages, either
    finger on the port: the fingers merge and the merged gate is written as the port VB."""
    text = swap(SYN.read_text(), "G.P1.GatPoly VSS.$1", f"{gates[0]} VSS.$1")
    text = swap(text, "G.P2.GatPoly VSS.P2", f"{gates[1]} VSS.P2")
    p = prep(swap(text, "Rext_5 G G.P2.GatPoly 69", "Rext_5 VB VB.P7.GatPoly 69"))
    r = merge_fingers(p, volts(p, {"VB.P7.GatPoly": (0.72, 0j)}))
    (merged,) = [i for i in mos(r) if i.values.get("m") == 2.0]
    assert merged.nodes[1] == "VB"
    assert "VB.P7.GatPoly" not in dut_nodes(r.prepared)


def test_clusters_refuse_two_ports_and_two_nets():
    cl = red._Clusters(REDUCE_DC_V, 0.01)
    cl.add("VB", "N", "VB", 0.5, 0j)
    cl.add("VCAS", "N", "VCAS", 0.5, 0j)
    cl.add("a", "N", None, 0.5, 0j)
    cl.add("b", "M", None, 0.5, 0j)
    data = cl.data
    assert cl.combine(data["VB"], data["VCAS"]) is None
    assert cl.combine(data["a"], data["b"]) is None
    joined = cl.combine(data["a"], data["VB"])
    assert joined is not None and joined.port == "VB" and joined.net == "N"
    assert cl.plan([("a", "VB"), ("a", "VCAS")]) is None      # VCAS would join VB via a


def test_fingers_on_different_drain_nets_never_merge():
    """X$2's drain moved to a node of net OUT at X$1's drain voltage: different class."""
    text = SYN.read_text().replace("X.P2.nSD", "OUT.P2.nSD")
    p = prep(swap(text, "Rext_2 OUT.P2.nSD X 3", "Rext_2 OUT.P2.nSD OUT 3"))
    r = merge_fingers(p, volts(p, {"OUT.P2.nSD": BASE["X"]}))
    assert len(mos(r)) == 3 and finger_count(r) == 3


CLASS_CHANGES = {
    "w": ("X$2 X.P2.nSD G.P2.GatPoly VSS.P2.nSD VSS sg13_lv_nmos w=2e-06",
          "X$2 X.P2.nSD G.P2.GatPoly VSS.P2.nSD VSS sg13_lv_nmos w=1e-06"),
    "l": ("VSS.P2.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07",
          "VSS.P2.nSD VSS sg13_lv_nmos w=2e-06 l=1.5e-07"),
    "gate net": ("X$2 X.P2.nSD G.P2.GatPoly", "X$2 X.P2.nSD VB.P2.GatPoly"),
}
"""One change to X$2 that makes it a finger of another class (the gate net's other
references move along in the test)."""


@pytest.mark.parametrize("change", sorted(CLASS_CHANGES))
def test_fingers_of_different_classes_never_merge(change):
    text = swap(SYN.read_text(), *CLASS_CHANGES[change])
    if change == "gate net":
        text = swap(text.replace("G.P2.GatPoly", "VB.P2.GatPoly"),
                    "Rext_5 G VB.P2.GatPoly", "Rext_5 VB VB.P2.GatPoly")
    p = prep(text)
    over = {"VB.P2.GatPoly": BASE["G"]} if change == "gate net" else {}
    r = merge_fingers(p, volts(p, over))
    assert len(mos(r)) == 3 and finger_count(r) == 3


@pytest.mark.parametrize("change", ["w", "l"])
def test_groups_account_for_every_finger(change):
    p = prep(swap(SYN.read_text(), *CLASS_CHANGES[change]))
    r = merge_fingers(p, volts(p))
    assert sum(sum(sizes) for sizes in r.groups.values()) == r.before["mos"] == 3


def test_swapped_twin_merges_with_the_oriented_parameters():
    """X$2 written with drain and source swapped and as/ad, ps/pd swapped with them: the same
    device. It merges with X$1; the merged instance has its drain on the lesser net name
    (VSS) and the areas of that orientation: ad = 0.38 pm2 (the VSS side), as = 0.68 pm2."""
    text = swap(
        SYN.read_text(),
        "X$2 X.P2.nSD G.P2.GatPoly VSS.P2.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07\n"
        "+ as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06",
        "X$2 VSS.P2.nSD G.P2.GatPoly X.P2.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07\n"
        "+ as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06")
    p = prep(text)
    assert inst(p, "X$2").nodes[0] == "VSS.P2.nSD"
    r = merge_fingers(p, volts(p))
    (merged,) = [i for i in mos(r) if i.values.get("m") == 2.0]
    assert [net(p, n) for n in merged.nodes] == ["VSS", "G", "X", "VSS"]
    assert merged.values["ad"] == close(3.8e-13)
    assert merged.values["as"] == close(6.8e-13)
    assert merged.values["pd"] == close(2.38e-6)
    assert merged.values["ps"] == close(4.68e-6)
    # the unswapped finger alone is written in the same orientation
    apart = merge_fingers(p, volts(p, {"X.P2.nSD": (0.31, BASE["X"][1])}))
    for i in mos(apart):
        if i.nodes[1].startswith("G."):
            assert [net(p, n) for n in i.nodes] == ["VSS", "G", "X", "VSS"]
            assert (i.values["ad"], i.values["as"]) == close((3.8e-13, 6.8e-13))


def test_swapped_twin_with_unswapped_areas_stays_apart():
    """Drain and source swapped but as/ad left: a different device, a different class."""
    p = prep(swap(SYN.read_text(), "X$2 X.P2.nSD G.P2.GatPoly VSS.P2.nSD",
                  "X$2 VSS.P2.nSD G.P2.GatPoly X.P2.nSD"))
    r = merge_fingers(p, volts(p))
    assert len(mos(r)) == 3


# ---------------------------------------------------------------- 4. garbled input fails


NODE_FILES = {
    "unparsed line": ("v1 = 0.5\nv2 0.3\n", False),
    "garbled value": ("v1 = 0.5\nv2 = 0.3.1\n", False),
    "nan": ("v1 = 0.5\nv2 = nan\n", False),
    "inf": ("v1 = inf\n", False),
    "negative inf": ("v1 = -inf\n", False),
    "name twice": ("v1 = 0.5\nV1 = 0.5\n", False),
    "empty": ("", False),
    "blank lines only": ("\n  \n", False),
    "complex in a dc file": ("v1 = 0.5,0.0\n", False),
    "real in an ac file": ("frequency = 4e9,0\nv1 = 0.5\n", True),
    "three parts in an ac file": ("v1 = 0.5,0.1,0.2\n", True),
    "nan imaginary part": ("v1 = 0.5,nan\n", True),
}


@pytest.mark.parametrize("name", sorted(NODE_FILES))
def test_garbled_node_file_fails(tmp_path, name):
    text, complex_values = NODE_FILES[name]
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(ReduceError):
        red._read(path, complex_values)


def test_missing_node_file_fails(tmp_path):
    with pytest.raises(ReduceError, match="no such file"):
        red._read(tmp_path / "nodes.txt", False)


def test_node_file_read(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("frequency = 4.000000000000e+09,0.000000000000e+00\n\n"
                    "XDUT.A.P1 = -1.5e-01,2.5e-03\n")
    got = red._read(path, True)
    assert got == {"frequency": 4e9 + 0j, "xdut.a.p1": -0.15 + 2.5e-3j}


def _fake_nodes_run(monkeypatch, dc_text: str, ac_text: str) -> list:
    """Replace the ngspice run of run_node_voltages (in this test only) by one that writes
    the two node files; returns the list of calls."""
    calls = []

    def fake(deck, run_dir, outputs, *, dut_text=None, timeout_s=600.0, name="bench"):
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / red.DC_FILE).write_text(dc_text)
        (run_dir / red.AC_FILE).write_text(ac_text)
        calls.append((deck, outputs, name))
        return RunResult(run_dir=run_dir, log="", seconds=0.5)

    monkeypatch.setattr(red, "run_deck", fake)
    return calls


def _node_files(prepared, f_hz=F1_HZ, drop: str | None = None) -> tuple[str, str]:
    """Node files as ngspice's print all writes them for the synthetic voltages."""
    v = volts(prepared)
    ports = {p.upper(): BENCH_NODES[p.upper()] for p in prepared.ports}
    dc = ["vdd#branch = -1.0e-03"]
    ac = [f"frequency = {f_hz:.12e},0.000000000000e+00"]
    for n in sorted(v.dc):
        key = ports.get(n.upper(), f"xdut.{n.lower()}")
        if key == "vss" or key == drop:
            continue
        dc.append(f"{key} = {v.dc[n]:.12e}")
        ac.append(f"{key} = {v.ac[n].real:.12e},{v.ac[n].imag:.12e}")
    return "\n".join(dc) + "\n", "\n".join(ac) + "\n"


def _bench(prepared) -> Bench:
    return Bench(prepared=prepared, corner=TT, bias=check_bias(BIAS))


def test_node_voltages_read_back_by_node(monkeypatch, tmp_path):
    p = prep()
    calls = _fake_nodes_run(monkeypatch, *_node_files(p))
    got = run_node_voltages(_bench(p), tmp_path, F1_HZ)
    want = volts(p)
    assert set(got.dc) == set(got.ac) == dut_nodes(p)
    for n in want.dc:
        assert got.dc[n] == pytest.approx(want.dc[n], abs=1e-12), n
        assert got.ac[n] == pytest.approx(want.ac[n], abs=1e-12), n
    assert got.dc["VSS"] == 0.0 and got.ac["VSS"] == 0j and got.seconds == 0.5
    deck, outputs, _ = calls[0]
    assert outputs == [red.DC_FILE, red.AC_FILE]
    assert "ac lin 1 4000000000 4000000000" in deck


@pytest.mark.parametrize("f_run", [F1_HZ * (1 + 1e-6), F1_HZ * (1 - 1e-6), 2 * F1_HZ])
def test_node_voltages_at_the_wrong_frequency_fail(monkeypatch, tmp_path, f_run):
    p = prep()
    _fake_nodes_run(monkeypatch, *_node_files(p, f_hz=f_run))
    with pytest.raises(ReduceError, match="not 4000000000"):
        run_node_voltages(_bench(p), tmp_path, F1_HZ)


def test_node_voltages_without_frequency_fail(monkeypatch, tmp_path):
    p = prep()
    dc, ac = _node_files(p)
    _fake_nodes_run(monkeypatch, dc, "\n".join(ac.splitlines()[1:]) + "\n")
    with pytest.raises(ReduceError, match="ran at None"):
        run_node_voltages(_bench(p), tmp_path, F1_HZ)


@pytest.mark.parametrize("drop", ["xdut.x.p2.nsd", "out", "xdut.g"])
def test_node_voltages_missing_a_node_fail(monkeypatch, tmp_path, drop):
    p = prep()
    _fake_nodes_run(monkeypatch, *_node_files(p, drop=drop))
    with pytest.raises(ReduceError, match=re.escape(drop)):
        run_node_voltages(_bench(p), tmp_path, F1_HZ)


@pytest.mark.parametrize("side", ["dc", "ac"])
def test_merge_refuses_a_missing_node_voltage(side):
    p = prep()
    v = volts(p)
    del getattr(v, side)["G.P2.GatPoly"]
    with pytest.raises(ReduceError, match="G.P2.GatPoly"):
        merge_fingers(p, v)


def test_merge_refuses_all_zero_small_signal_voltages():
    p = prep()
    v = volts(p)
    v.ac = {n: 0j for n in v.ac}
    with pytest.raises(ReduceError, match="zero"):
        merge_fingers(p, v)


@pytest.mark.parametrize("tol_dc,ac_rel", [(-1e-12, REDUCE_AC_REL), (REDUCE_DC_V, -1e-12)])
def test_merge_refuses_negative_bounds(tol_dc, ac_rel):
    p = prep()
    with pytest.raises(ReduceError, match="negative"):
        merge_fingers(p, volts(p), tol_dc_v=tol_dc, ac_rel=ac_rel)


def test_merge_refuses_a_netlist_whose_fingers_were_merged():
    """X$2 on X$1's nodes: the reader with merge_parallel folds it into X$1's m."""
    text = swap(SYN.read_text(), "X$2 X.P2.nSD G.P2.GatPoly VSS.P2.nSD",
                "X$2 X.P1.nSD G.P1.GatPoly VSS.$1.Metal1")
    p = prepare_text(text, SYN_CELL, merge_parallel=True)
    assert p.merged == 1
    with pytest.raises(ReduceError, match="not merged"):
        merge_fingers(p, volts(p))


def test_merge_refuses_a_second_subckt():
    """A netlist the reader takes (a local cell beside the DUT) but the reduction does not."""
    p = prep(SYN.read_text() + ".SUBCKT extra A B\nR1 A B 10\n.ENDS extra\n")
    with pytest.raises(ReduceError, match="second .subckt"):
        merge_fingers(p, volts(prep()))


@pytest.mark.parametrize("line", ["L1 X G 1n", "Rext_99 X G", "V1 X 0 1", "E1 X 0 G 0 2",
                                  ".include other.spice"])
def test_merge_refuses_a_line_it_cannot_read(line):
    p = prep()
    p = dataclasses.replace(p, text=p.text.replace(".ends", line + "\n.ends", 1))
    with pytest.raises(ReduceError, match="cannot read"):
        merge_fingers(p, volts(p))


def test_merge_refuses_a_zero_ohm_resistor_between_sets():
    p = prep()
    p = dataclasses.replace(p, text=p.text.replace(".ends", "Rext_99 X G 0\n.ends", 1))
    with pytest.raises(ReduceError, match="Rext_99"):
        merge_fingers(p, volts(p))


def test_merge_refuses_a_garbled_value():
    p = prep()
    p = dataclasses.replace(p, text=p.text.replace(".ends", "Cext_99 X G 1..2f\n.ends", 1))
    with pytest.raises((ReduceError, NetlistError)):
        merge_fingers(p, volts(p))


# ---- ticer without kpex


def _fake_netlist_tool(tmp_path: Path, script: str) -> Path:
    """A venv folder whose bin/netlist is ``script`` (sh; $2 input, $4 output)."""
    venv = tmp_path / "fake-venv"
    exe = venv / "bin" / "netlist"
    exe.parent.mkdir(parents=True)
    exe.write_text("#!/bin/sh\n" + script)
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    return venv


SUMMARY = ("* netlist reduce (TICER tau=0.1ps max degree 5, floating max degree 64): "
           "10 R, 7 C, 11 nodes -> 4 R, 5 C, 6 nodes")


def test_ticer_with_missing_executable_fails(tmp_path):
    (tmp_path / "empty-venv").mkdir()
    with pytest.raises(ReduceError, match="not found"):
        ticer(prep(), tmp_path / "run", venv=tmp_path / "empty-venv")


def test_ticer_leaves_a_netlist_without_parasitics_alone(tmp_path):
    """Nothing for TICER (no plain R or C): the netlist comes back as it was, counts 0, and no
    tool runs (the venv given holds none)."""
    text = "\n".join(line for line in SYN.read_text().splitlines()
                     if not line.startswith(("Rext", "Cext")))
    p = prep(text)
    assert p.parasitic_r == p.parasitic_c == 0
    (tmp_path / "empty-venv").mkdir()
    got, counts = ticer(p, tmp_path / "run", venv=tmp_path / "empty-venv")
    assert got is p and set(counts.values()) == {0}
    assert not (tmp_path / "run" / "merged.spice").exists()


def test_ticer_reads_the_tool_output_and_passes_tau(tmp_path):
    venv = _fake_netlist_tool(tmp_path, f'echo "$@"\n{{ head -2 "$2"; echo "{SUMMARY}"; '
                                        f'tail -n +3 "$2"; }} > "$4"\n')
    p = prep()
    got, counts = ticer(p, tmp_path / "run", tau_s=0.25e-12, venv=venv)
    assert counts == {"r0": 10, "c0": 7, "n0": 11, "r1": 4, "c1": 5, "n1": 6}
    assert got.instances == p.instances and got.renamed == p.renamed
    log = (tmp_path / "run" / "netlist_reduce.out").read_text()
    assert "reduce" in log and "--ticer-tau 2.5e-13" in log
    assert (tmp_path / "run" / "merged.spice").read_text() == p.text


TICER_FAKES = {
    "no summary line": ('cp "$2" "$4"\n', "summary"),
    "two summary lines": (f'cp "$2" "$4"\necho "{SUMMARY}" >> "$4"\necho "{SUMMARY}" >> "$4"\n',
                          "summary"),
    "garbled summary line": (f'cp "$2" "$4"\necho "{SUMMARY.replace("10 R", "ten R")}" >> "$4"\n',
                             "summary"),
    "exit 1": (f'cp "$2" "$4"\necho "{SUMMARY}" >> "$4"\nexit 1\n', "exit 1"),
    "no output": ("exit 0\n", "failed"),
}


@pytest.mark.parametrize("name", sorted(TICER_FAKES))
def test_ticer_failures(tmp_path, name):
    script, match = TICER_FAKES[name]
    venv = _fake_netlist_tool(tmp_path, script)
    with pytest.raises(ReduceError, match=match):
        ticer(prep(), tmp_path / "run", venv=venv)


def test_ticer_stale_output_is_not_read(tmp_path):
    """A reduced.spice left from an earlier run and a tool that writes nothing: fails."""
    run = tmp_path / "run"
    run.mkdir()
    (run / "reduced.spice").write_text(prep().text + SUMMARY + "\n")
    venv = _fake_netlist_tool(tmp_path, "exit 0\n")
    with pytest.raises(ReduceError, match="failed"):
        ticer(prep(), run, venv=venv)


GARBLED_OUT = f'cp "$2" "$4"\necho "{SUMMARY}" >> "$4"\necho "L1 X G 1n" >> "$4"\n'


def test_ticer_output_the_reader_refuses_fails(tmp_path):
    venv = _fake_netlist_tool(tmp_path, GARBLED_OUT)
    with pytest.raises((ReduceError, NetlistError)):
        ticer(prep(), tmp_path / "run", venv=venv)


def test_ticer_output_the_reader_refuses_raises_reduce_error(tmp_path):
    venv = _fake_netlist_tool(tmp_path, GARBLED_OUT)
    with pytest.raises(ReduceError):
        ticer(prep(), tmp_path / "run", venv=venv)


# ---------------------------------------------------------------- 5. reduced against full


BAND = np.array([3.1e9, 3.5e9, 4.0e9, 4.8e9])


def _sp(s21, s11):
    return SimpleNamespace(band_hz=BAND.copy(), s21_db=np.asarray(s21, float),
                           s11_db=np.asarray(s11, float))


def _noise(nf):
    return SimpleNamespace(freq_hz=BAND.copy(), nf_db=np.asarray(nf, float))


FULL = (_sp([10.0, 10.5, 11.0, 9.0], [-12.0, -15.0, -14.0, -10.0]), _noise([3.0, 2.8, 2.9, 3.3]))
KEYS = {"reduced_s21_db": 0, "reduced_s11_db": 1, "reduced_nf_db": 2}


def _reduced(key: str, deltas) -> tuple:
    """The full sweeps with ``deltas`` (dB, per band point) added to the quantity of ``key``."""
    arrays = [FULL[0].s21_db.copy(), FULL[0].s11_db.copy(), FULL[1].nf_db.copy()]
    arrays[KEYS[key]] = arrays[KEYS[key]] + np.asarray(deltas)
    return _sp(arrays[0], arrays[1]), _noise(arrays[2])


@pytest.mark.parametrize("key", sorted(KEYS))
@pytest.mark.parametrize("deltas", [(0.01, 0.0, -0.04, 0.02), (0.02, -0.04, 0.0, 0.01),
                                    (-0.04, 0.01, 0.02, 0.0)])
def test_reduced_agreement_is_the_greatest_difference_over_the_band(key, deltas):
    """Unequal differences in several orders: the greatest |difference| (0.04 dB) is reported,
    never the least (0.0) or a signed value (0.02)."""
    red_sp, red_noise = _reduced(key, deltas)
    got = reduced_agreement(FULL[0], FULL[1], red_sp, red_noise)
    assert got[key] == pytest.approx(0.04, abs=1e-12)
    assert all(v == 0.0 for k, v in got.items() if k != key)
    # the full and the reduced netlist exchanged: the same
    back = reduced_agreement(red_sp, red_noise, FULL[0], FULL[1])
    assert back[key] == pytest.approx(0.04, abs=1e-12)


def test_reduced_agreement_refuses_different_frequencies():
    red_sp, red_noise = _reduced("reduced_s21_db", [0, 0, 0, 0])
    red_sp.band_hz = BAND * (1 + 1e-3)
    with pytest.raises(BenchError, match="frequencies"):
        reduced_agreement(FULL[0], FULL[1], red_sp, red_noise)
    red_sp, red_noise = _reduced("reduced_s21_db", [0, 0, 0, 0])
    red_noise.freq_hz = BAND * (1 + 1e-3)
    with pytest.raises(BenchError, match="frequencies"):
        reduced_agreement(FULL[0], FULL[1], red_sp, red_noise)


@pytest.mark.parametrize("key", sorted(KEYS))
@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("sign", [+1, -1])
def test_reduced_netlist_check_just_past_and_just_inside(key, past, sign):
    """One quantity's greatest difference just past (or just inside) REDUCED_AGREE_DB, of
    either sign at one band point; the others agree."""
    delta = sign * REDUCED_AGREE_DB * (1 + 1e-6 if past else 1 - 1e-6)
    red_sp, red_noise = _reduced(key, [0.0, delta, 0.0, 0.0])
    checks = reduced_agreement(FULL[0], FULL[1], red_sp, red_noise)
    if past:
        with pytest.raises(BenchError, match=key):
            check_agreement(checks, "tt reduced netlist", REDUCED_LIMITS)
    else:
        check_agreement(checks, "tt reduced netlist", REDUCED_LIMITS)


@pytest.mark.parametrize("key", sorted(KEYS))
def test_reduced_netlist_check_missing_or_non_finite_fails(key):
    ok = {k: 0.0 for k in KEYS}
    check_agreement(ok, "tt", REDUCED_LIMITS)
    with pytest.raises(BenchError, match="missing"):
        check_agreement({k: v for k, v in ok.items() if k != key}, "tt", REDUCED_LIMITS)
    for bad in (math.nan, math.inf):
        with pytest.raises(BenchError, match=key):
            check_agreement(dict(ok, **{key: bad}), "tt", REDUCED_LIMITS)


def test_corner_uses_the_reduction_module_limit():
    assert corner.REDUCED_LIMITS is REDUCED_LIMITS
    assert set(REDUCED_LIMITS.values()) == {red.REDUCED_AGREE_DB}


# ---------------------------------------------------------------- 6. the small kpex case (flow)


def op_of(prepared: PreparedNetlist, run_dir: Path) -> tuple[float, dict[str, float]]:
    """Supply current (A) and every DUT node's DC voltage (V) from the drift gate's node
    bench (op_nodes.j2, VSS through a 0 V source), an ngspice run apart from the reducer's."""
    run_dir = Path(run_dir)
    op = run_op_nodes(_bench(prepared), run_dir, fold=False)
    raw = read_nodes(run_dir / drift.NODES_FILE)
    ports = {p.upper(): dict(BENCH_NODES, VSS="vss")[p.upper()] for p in prepared.ports}
    return op.i_supply, {n: raw[ports.get(n.upper(), f"xdut.{n.lower()}")]
                         for n in dut_nodes(prepared)}


@pytest.fixture(scope="module")
def kpex_bench(tmp_path_factory) -> Bench:
    return Bench.from_files(KPEX_CASE, KPEX_CELL, TT, BIAS, tmp_path_factory.mktemp("kpex"),
                            merge_parallel=False, internal_ports=reduce_layouts.INTERNAL_NETS)


@pytest.fixture(scope="module")
def kpex_volts(kpex_bench, tmp_path_factory) -> NodeVoltages:
    return run_node_voltages(kpex_bench, tmp_path_factory.mktemp("nodes"), F1_HZ)


@pytest.fixture(scope="module")
def kpex_full_op(kpex_bench, tmp_path_factory):
    return op_of(kpex_bench.prepared, tmp_path_factory.mktemp("op_full"))


@flow
def test_kpex_case_is_the_flows_input():
    """The committed case holds what the tests assume: 9 nmos (5 fingers, 4 dummies), two
    rppd, one cap_cmim, hundreds of R and C, G1 and X demoted from ports."""
    p = prepare_text(KPEX_CASE.read_text(), KPEX_CELL, merge_parallel=False,
                     internal_ports=reduce_layouts.INTERNAL_NETS)
    assert p.devices == {NMOS: 9, "rppd": 2, "cap_cmim": 1}
    assert sorted(p.demoted) == ["G1", "X"]
    assert p.parasitic_r > 400 and p.parasitic_c > 900


@flow
def test_kpex_case_node_voltages_against_independent_benches(kpex_bench, kpex_volts,
                                                             kpex_full_op, tmp_path):
    """DC: every node against the drift gate's node bench (within 1 uV). Small signal: 2 V(OUT)
    (1 V EMF through 50 ohm, 50 ohm load) against S21 of the .sp bench at f1 (within 1e-3,
    the 10 nF block's 4 mohm against 50 ohm is 1e-4)."""
    from dalnac.benches.sparams import run_sp

    i_supply, dc = kpex_full_op
    assert set(kpex_volts.dc) == set(dc) == dut_nodes(kpex_bench.prepared)
    for n, v in dc.items():
        assert kpex_volts.dc[n] == pytest.approx(v, abs=1e-6), n
    sp = run_sp(kpex_bench, tmp_path / "sp")
    (k,) = np.flatnonzero(np.isclose(sp.band_hz, F1_HZ, rtol=1e-9))
    s21 = sp.s21[k]
    assert abs(2 * kpex_volts.ac["OUT"]) == pytest.approx(abs(s21), rel=1e-3)
    assert abs(kpex_volts.ac["OUT"]) > 0.01
    assert max(abs(u) for u in kpex_volts.ac.values()) == abs(kpex_volts.ac["IN"])
    print(f"supply {i_supply * 1e3:.4f} mA, |S21(f1)| {20 * np.log10(abs(s21)):.3f} dB, "
          f"nodes run {kpex_volts.seconds:.2f} s")


@flow
def test_kpex_case_ticer_alone_keeps_the_operating_point(kpex_bench, kpex_volts, kpex_full_op,
                                                         tmp_path):
    """Bounds 0 (no finger merged), then kpex's TICER: the supply current and every node that
    survives within 1e-6 (relative; nodes against VDD) of the full netlist's."""
    i_full, dc_full = kpex_full_op
    merged = merge_fingers(kpex_bench.prepared, kpex_volts, tol_dc_v=0.0, ac_rel=0.0)
    assert merged.after["mos"] == merged.before["mos"] == 9
    assert merged.after["nodes"] == merged.before["nodes"]
    reduced, counts = ticer(merged.prepared, tmp_path / "ticer")
    assert counts["r0"] == merged.after["R"] and counts["c0"] == merged.after["C"]
    assert counts["n1"] < counts["n0"] and counts["r1"] < counts["r0"]
    # device terminals survive
    assert [(i.inst, i.nodes) for i in reduced.instances] == \
        [(i.inst, i.nodes) for i in merged.prepared.instances]
    i_red, dc_red = op_of(reduced, tmp_path / "op")
    assert i_red == pytest.approx(i_full, rel=1e-6)
    kept = set(dc_red)
    assert kept < set(dc_full)
    for n in kept:
        assert dc_red[n] == pytest.approx(dc_full[n], abs=1e-6 * 1.2), n
    print(f"TICER: {counts}; supply {i_full:.9e} -> {i_red:.9e} A")


@flow
def test_kpex_case_transient_netlist(kpex_bench, kpex_full_op, tmp_path):
    """The flow's reduction at the module's bounds: the fingers of each array merge (M1's 3,
    M2's 2, M2's two dummies), the instance count drops from 9 to 5, every node that survives
    stays within REDUCE_DC_V of the full netlist's and the supply current within 1e-3
    (measured on this case: largest node move 0.21 mV, supply +4.8e-4)."""
    i_full, dc_full = kpex_full_op
    tn = transient_netlist(kpex_bench, tmp_path, F1_HZ)
    assert tn.fingers.before["mos"] == 9 and tn.fingers.after["mos"] == 5
    assert sum(1 for i in tn.prepared.instances if i.model == NMOS) == 5
    assert sorted(sizes for sizes in tn.fingers.groups.values()) == [[1], [1], [2], [2], [3]]
    assert tn.fingers.groups[f"{NMOS} g=G1 d/s=VSS,X"] == [3]
    assert tn.fingers.groups[f"{NMOS} g=VCAS d/s=OUT,X"] == [2]
    assert sum(int(i.values.get("m", 1)) for i in tn.prepared.instances
               if i.model == NMOS) == 9
    assert tn.fingers.spread_dc_v <= REDUCE_DC_V
    assert tn.fingers.spread_ac_v <= tn.fingers.tol_ac_v
    assert tn.ticer["n1"] < tn.ticer["n0"]
    data = tn.to_json()
    assert data["mos_after"] == 5 and data["f_hz"] == F1_HZ
    i_red, dc_red = op_of(tn.prepared, tmp_path / "op")
    moves = {n: abs(dc_red[n] - dc_full[n]) for n in dc_red if n in dc_full}
    assert moves and max(moves.values()) <= REDUCE_DC_V
    assert i_red == pytest.approx(i_full, rel=1e-3)
    print(f"largest node move {max(moves.values()) * 1e3:.3f} mV, supply "
          f"{i_red / i_full - 1:+.2e}, {len(dc_red)} of {len(dc_full)} nodes kept")


@flow
def test_kpex_case_is_the_extraction_of_the_layout(tmp_path):
    """The layout of tests/cases/reduce_layouts.py extracted again (kpex RC, about 10 s): the
    same ports, the same kit devices (model, parameters, nets of their terminals) and the same
    nets as the committed case. The routing may have changed since the case was made (its
    header names the commit); the circuit the reduction tests read is the layout's."""
    from dalnac.netlist import emit
    from dalnac.signoff import pex

    gds, _ = emit(reduce_layouts.build(), tmp_path / "layout")
    result = pex.run_pex(gds, KPEX_CELL, tmp_path / "pex", mode="RC")
    print(f"kpex RC on {KPEX_CELL}: {result.seconds:.1f} s")
    new, old = result.parsed, pex.parse_extracted(KPEX_CASE)

    def devices(n):
        return sorted((d.model, tuple(sorted(d.params.items())),
                       tuple(net_of_node(x) for x in d.nodes)) for d in n.devices)

    assert new.ports == old.ports
    assert devices(new) == devices(old)
    assert new.nets() == old.nets()
    assert new.resistors and new.capacitors


@flow
def test_ticer_counts_match_the_merge_counts_on_the_synthetic_dut(tmp_path):
    p = prep()
    r = merge_fingers(p, volts(p))
    reduced, counts = ticer(r.prepared, tmp_path)
    assert counts["r0"] == r.after["R"] and counts["c0"] == r.after["C"]
    assert [(i.inst, i.nodes, i.values) for i in reduced.instances] == \
        [(i.inst, i.nodes, i.values) for i in r.prepared.instances]
    assert reduced.ports == p.ports


# ---------------------------------------------------------------- 7. property: bounds 0 are exact


LADDER_SEED = 20251217
LADDER_CASES = 8
LADDER_NETS = {"d": ("X", "nSD"), "g": ("G", "GatPoly"), "s": ("VSS", "Metal1")}


def ladder_netlist(rng: np.random.Generator) -> str:
    """A DUT in kpex's RC form: two M1 fingers whose drain, gate and source reach the nets X, G
    and VSS through ladders of 1-3 random resistors (0.5-80 ohm, a parallel twin now and then,
    rungs between the two fingers' ladders), random capacitors (0.05-2 fF) between random
    nodes, either finger written with drain and source swapped (areas with them); a cascode
    finger, RL, RB and CIN as in the synthetic DUT."""
    lines = [".SUBCKT lad IN OUT VDD VSS VB VCAS"]
    parasitics: list[str] = []
    nodes: list[str] = ["X", "G", "VSS", "OUT"]
    chains: dict[tuple[int, str], list[str]] = {}
    k = 0

    def res(a: str, b: str) -> None:
        nonlocal k
        for _ in range(2 if rng.random() < 0.25 else 1):
            k += 1
            parasitics.append(f"Rext_{k} {a} {b} {rng.uniform(0.5, 80.0):.6g}")

    for f in (1, 2):
        for term, (net, layer) in LADDER_NETS.items():
            chain = [f"{net}.P{f}{j}.{layer}" for j in range(int(rng.integers(1, 4)))]
            prev = net
            for node in chain:
                res(prev, node)
                prev = node
            chains[(f, term)] = chain
            nodes += chain
        d, g, s = (chains[(f, t)][-1] for t in ("d", "g", "s"))
        areas = "as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06"
        if rng.random() < 0.5:
            d, s = s, d
            areas = "as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06"
        lines.append(f"X${f} {d} {g} {s} VSS sg13_lv_nmos w=2e-06 l=1.3e-07 {areas}")
    for term in LADDER_NETS:       # a rung between the two fingers' ladders
        res(chains[(1, term)][0], chains[(2, term)][-1])
    lines += ["X$3 OUT.P9.nSD VCAS.P9.GatPoly X.P9.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07",
              "X$4 VDD OUT VSS rppd w=1e-06 l=5.5e-06",
              "X$5 IN G cap_cmim w=1.4e-05 l=1.4e-05",
              "X$6 VB G VSS rppd w=2e-06 l=7.4e-06"]
    res("OUT", "OUT.P9.nSD")
    res("VCAS", "VCAS.P9.GatPoly")
    res("X", "X.P9.nSD")
    for j in range(int(rng.integers(4, 10))):
        a, b = rng.choice(len(nodes), size=2, replace=False)
        parasitics.append(f"Cext_{j + 1} {nodes[a]} {nodes[b]} {rng.uniform(0.05, 2.0):.6g}f")
    return "\n".join(lines + parasitics + [".ENDS lad"]) + "\n"


@flow
@pytest.mark.parametrize("case", range(LADDER_CASES))
def test_zero_bounds_leave_the_operating_point_unchanged(case, tmp_path):
    """Random ladders (seed LADDER_SEED, case number): merge_fingers with both bounds 0 keeps
    every node and every finger, and the reduced netlist's .op (supply current, every node)
    equals the full one's within 1e-6 (relative; nodes against VDD)."""
    text = ladder_netlist(np.random.default_rng([LADDER_SEED, case]))
    p = prepare_text(text, "lad", merge_parallel=False)
    v = run_node_voltages(_bench(p), tmp_path / "nodes", F1_HZ)
    r = merge_fingers(p, v, tol_dc_v=0.0, ac_rel=0.0)
    assert r.after["nodes"] == r.before["nodes"] and r.after["mos"] == r.before["mos"] == 3
    assert r.dropped_c_f == 0.0 and finger_count(r) == 3
    assert dut_nodes(r.prepared) == dut_nodes(p)
    i_full, dc_full = op_of(p, tmp_path / "op_full")
    i_red, dc_red = op_of(r.prepared, tmp_path / "op_red")
    assert i_full > 1e-5
    assert i_red == pytest.approx(i_full, rel=1e-6)
    assert set(dc_red) == set(dc_full)
    for n in dc_full:
        assert dc_red[n] == pytest.approx(dc_full[n], abs=1e-6 * 1.2), n
    # the same netlist at the module's bounds merges the fingers where they sit close
    merged = merge_fingers(p, v)
    assert finger_count(merged) == 3
