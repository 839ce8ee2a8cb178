"""Tests of dalnac.signoff.pex: the kpex run (flow) and the strict reader of its netlist.

Inputs: netlists kpex 0.6.12 wrote for the cells of tests/cases/pex_layouts.py and
tests/cases/pex_tie_layouts.py (tests/cases/pex_*_cc.spice, pex_*_rc.spice), netlists written by
hand in kpex's RC form (tests/cases/pex_hand_rc_*.spice) and, in the flow tests, GDS written into
tmp_path at test time (the small cases and lna_core_small).
"""
from __future__ import annotations

import os
import re
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

from cases import pex_layouts, pex_tie_layouts
from dalnac import pdk
from dalnac.signoff import pex
from dalnac.signoff.pex import PexError

CASES = Path(__file__).parent / "cases"
CC = CASES / "pex_nmos_wires_cc.spice"
RC = CASES / "pex_nmos_wires_rc.spice"
MIX = CASES / "pex_mix_rppd_fingers_cc.spice"
MIX_RC = CASES / "pex_mix_rppd_fingers_rc.spice"
CMIM = CASES / "pex_cmim_cc.spice"
TIE_CC = CASES / "pex_tie_cc.spice"
TIE_RC = CASES / "pex_tie_rc.spice"
HAND_SUB = CASES / "pex_hand_rc_substrate.spice"
HAND_SIGNAL = CASES / "pex_hand_rc_signal_same_net.spice"
FF = 1e-15
CC_RC_REL = 2e-5
"""Relative tolerance on a net's total capacitance, CC against RC extraction of one layout
(measured in test_cc_rc_totals_on_the_project_cell)."""
EPS0_F_PER_UM = 8.8541878128e-18


# ---------------------------------------------------------------- hand estimate


def _itf_stack() -> list[tuple[str, str, float, float, dict[str, str]]]:
    """(kind, name, thickness um, er, all fields) of the kit's typical ITF stack, top down."""
    path = pdk.tech_dir() / "parasitics" / "itf" / "sg13g2_typ.itf"
    if not path.is_file():
        raise pdk.KitError(f"kit ITF stack not found: {path}")
    stack = []
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{(.*)\}", line)
        if m:
            fields = dict(re.findall(r"(\w+)=([\w.]+)", m.group(3)))
            stack.append((m.group(1), m.group(2), float(fields["THICKNESS"]),
                          float(fields.get("ER", 0)), fields))
    return stack


def _t_over_er(stack, idx: int) -> float:
    """Sum of thickness / permittivity of the dielectrics from the conductor at ``idx`` down
    to the top of the trench oxide, um."""
    t_over_er = 0.0
    for kind, name, t, er, _ in stack[idx + 1:]:
        if name == "Trench":
            break
        if kind == "DIELECTRIC":
            t_over_er += t / er
    return t_over_er


def hand_wire_cap_f(metal: str, length_um: float, width_um: float) -> float:
    """Hand estimate of a lone wire's capacitance to the substrate, F: parallel plate over the
    series of the kit ITF's dielectrics between the silicon surface (top of the trench oxide)
    and the wire, plus the fringe of both long edges and both ends by Sakurai and Tamaru's
    single-line formula (IEEE Trans. Electron Devices, 1983), 1.40 (T/H)^0.222 per edge."""
    stack = _itf_stack()
    idx = next(i for i, s in enumerate(stack) if s[0] == "CONDUCTOR" and s[1] == metal)
    thickness = stack[idx][2]
    t_over_er = _t_over_er(stack, idx)
    k = stack[idx + 1][3]  # the oxide right under the wire
    h_eq = k * t_over_er  # um of that oxide giving the same area capacitance
    area = EPS0_F_PER_UM / t_over_er * length_um * width_um
    fringe_per_um = EPS0_F_PER_UM * k * 1.40 * (thickness / h_eq) ** 0.222
    return area + fringe_per_um * 2 * (length_um + width_um)


def test_hand_estimate_matches_kit_table_for_metal2_area():
    """The ITF series stack reproduces the kit's own Metal2 area capacitance (18.18 aF/um^2 in
    the magic extraction table) within 2 %: the hand estimate reads the stack right."""
    stack = _itf_stack()
    idx = next(i for i, s in enumerate(stack) if s[1] == "Metal2")
    t_over_er = _t_over_er(stack, idx)
    assert EPS0_F_PER_UM / t_over_er * 1e18 == pytest.approx(18.18, rel=0.02)


# ---------------------------------------------------------------- reader


def test_cc_netlist_devices_ports_and_caps():
    n = pex.parse_extracted(CC)
    assert n.subckt == "pex_nmos_wires"
    assert n.ports == ("G", "A", "VSS", "B", pex.SUBSTRATE_NET)
    models = sorted(d.model for d in n.devices)
    assert models == ["ptap1", pdk.NMOS]
    mos = next(d for d in n.devices if d.model == pdk.NMOS)
    assert mos.nodes == ("A", "G", "B", "sub!")
    assert mos.params == {"w": 1e-6, "l": 1.3e-7, "as": 3.4e-13, "ad": 3.4e-13,
                          "ps": 2.68e-6, "pd": 2.68e-6}
    assert len(n.capacitors) == 8 and not n.resistors
    assert n.cap_to_gnd_f["B"] == pytest.approx(8.93814 * FF)
    assert n.coupling_f[("A", "B")] == pytest.approx(0.068595 * FF)
    expected_b = (8.93814 + 0.068595 + 0.0247646) * FF
    assert pex.net_capacitance(n, "B") == pytest.approx(expected_b)
    expected_a = (0.902669 + 0.068595 + 0.0182245 + 0.00634088) * FF
    assert pex.net_capacitance(n, "A") == pytest.approx(expected_a)


def test_rc_netlist_folds_nodes_to_the_cc_totals():
    cc, rc = pex.parse_extracted(CC), pex.parse_extracted(RC)
    assert len(rc.resistors) == 20
    assert {pex.net_of_node(n) for d in rc.devices for n in d.nodes} == {"A", "B", "G", "VSS", "sub!"}
    assert rc.cap_to_gnd_f.keys() == cc.cap_to_gnd_f.keys()
    for net in ("A", "B", "G"):
        assert pex.net_capacitance(rc, net) == pytest.approx(pex.net_capacitance(cc, net), rel=1e-3)


def test_mix_netlist_rppd_fingers_and_unlabelled_nets():
    n = pex.parse_extracted(MIX)
    rppd = [d for d in n.devices if d.model == pdk.RPPD]
    fingers = [d for d in n.devices if d.model == pdk.NMOS]
    assert len(rppd) == 1 and len(fingers) == 4
    assert rppd[0].nodes[2] == "sub!"
    assert rppd[0].params == {"w": 5e-7, "l": 2e-6, "ps": 0.0, "b": 0.0, "m": 1.0}
    assert all(d.params["w"] == 1e-6 for d in fingers)
    assert "\\$I1" in n.cap_to_gnd_f


def test_cmim_netlist_keeps_the_kit_device():
    n = pex.parse_extracted(CMIM)
    (cap,) = n.devices
    assert (cap.model, cap.nodes, cap.params) == (pdk.CMIM, ("TOP", "BOT"), {"w": 5e-6, "l": 5e-6, "m": 1.0})


def test_net_of_node():
    assert pex.net_of_node("A.$0.Metal1") == "A"
    assert pex.net_of_node("VSS.P0.pSD") == "VSS"
    assert pex.net_of_node("x.y.V3.Metal2") == "x.y"
    assert pex.net_of_node("\\$I4") == "\\$I4"
    assert pex.net_of_node("sub!") == "sub!"


@pytest.mark.parametrize("text,value", [("0.45f", 0.45e-15), ("1e-06", 1e-6), ("2.5meg", 2.5e6),
                                         ("17", 17.0), ("3P", 3e-12)])
def test_spice_number(text, value):
    assert pex.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "0.9xf", "1..2", "nan", "1e400", "1.0 f"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(PexError):
        pex.spice_number(text)


def _write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    return path


GARBLINGS = {
    "cap without value": ("Cext_6 B sub! 8.93814f", "Cext_6 B sub!"),
    "cap bad value": ("Cext_6 B sub! 8.93814f", "Cext_6 B sub! 8.9x3814f"),
    "cap extra token": ("Cext_6 B sub! 8.93814f", "Cext_6 B sub! 8.93814f 2"),
    "negative cap": ("Cext_6 B sub! 8.93814f", "Cext_6 B sub! -8.93814f"),
    "unknown element": ("Cext_6 B sub! 8.93814f", "Q6 B sub! A npn"),
    "M line": ("X$1 VSS sub! ptap1", "M1 A G B sub! sg13_lv_nmos w=1u l=0.13u"),
    "device too few nodes": ("X$1 VSS sub! ptap1", "X$1 VSS ptap1"),
    "device unknown model": ("X$1 VSS sub! ptap1", "X$1 VSS sub! nokit_tap"),
    "device param no value": ("+ pd=2.68e-06", "+ pd="),
    "device param garbled": ("+ pd=2.68e-06", "+ pd=2.6q8e-06"),
    "device param repeated": ("+ pd=2.68e-06", "+ pd=2.68e-06 pd=1e-6"),
    "device token after params": ("+ pd=2.68e-06", "+ pd=2.68e-06 B"),
    "no .ENDS": (".ENDS pex_nmos_wires", ""),
    ".ENDS other name": (".ENDS pex_nmos_wires", ".ENDS other"),
    "line after .ENDS": (".ENDS pex_nmos_wires", ".ENDS pex_nmos_wires\nCext_9 A B 1f"),
    "second .SUBCKT": (".ENDS pex_nmos_wires", ".ENDS pex_nmos_wires\n.SUBCKT two A\n.ENDS two"),
    "no .SUBCKT": (".SUBCKT pex_nmos_wires G A VSS B sub!", ""),
    "bare word": ("Cext_6 B sub! 8.93814f", "Cext_6 B sub! 8.93814f\nhello"),
    "control card": ("Cext_6 B sub! 8.93814f", ".include other.spice"),
}


@pytest.mark.parametrize("name", sorted(GARBLINGS))
def test_garbled_line_fails(tmp_path, name):
    old, new = GARBLINGS[name]
    text = CC.read_text()
    assert old in text
    with pytest.raises(PexError):
        pex.parse_extracted(_write(tmp_path, text.replace(old, new, 1)))


def test_continuation_before_any_card_fails(tmp_path):
    with pytest.raises(PexError, match="continuation"):
        pex.parse_extracted(_write(tmp_path, "+ w=1\n.SUBCKT t A sub!\n.ENDS t\n"))


def test_cap_inside_one_signal_net_is_listed_not_summed(tmp_path):
    text = ".SUBCKT t A sub!\nCext_1 A.$0.Metal1 A.$1.Metal1 1f\nCext_2 A sub! 2f\n.ENDS t\n"
    n = pex.parse_extracted(_write(tmp_path, text))
    assert n.same_net_caps_off_substrate == ["Cext_1"]
    assert [c.name for c in n.capacitors] == ["Cext_1", "Cext_2"]
    assert n.cap_to_substrate_f == {"A": pytest.approx(2 * FF)}
    assert pex.net_capacitance(n, "A") == pytest.approx(2 * FF)


def test_empty_and_missing_netlist_fail(tmp_path):
    with pytest.raises(PexError, match="no .SUBCKT"):
        pex.parse_extracted(_write(tmp_path, "* nothing\n"))
    with pytest.raises(PexError, match="not found"):
        pex.parse_extracted(tmp_path / "missing.spice")


@pytest.mark.parametrize("order", [("A B", "B sub!"), ("B A", "sub! B")])
def test_coupling_and_ground_in_both_node_orders(tmp_path, order):
    """Unequal capacitances, each pair written in both orders: the sums land on the right nets."""
    pair, gnd = order
    text = (f".SUBCKT t A B sub!\nC1 {pair} 1f\nC2 {gnd} 5f\nC3 A sub! 2f\nC4 {pair} 0.5f\n.ENDS t\n")
    n = pex.parse_extracted(_write(tmp_path, text))
    assert n.coupling_f == {("A", "B"): pytest.approx(1.5 * FF)}
    assert n.cap_to_gnd_f == {"A": pytest.approx(2 * FF), "B": pytest.approx(5 * FF)}
    assert pex.net_capacitance(n, "A") == pytest.approx(3.5 * FF)
    assert pex.net_capacitance(n, "B") == pytest.approx(6.5 * FF)


def test_net_capacitance_refuses_unknown_and_substrate_net():
    n = pex.parse_extracted(CC)
    with pytest.raises(PexError, match="no extracted capacitance"):
        pex.net_capacitance(n, "IN")
    with pytest.raises(PexError, match="substrate"):
        pex.net_capacitance(n, "sub!")


# ---------------------------------------------------------------- RC reader and per-net report


def _net(report: list[pex.NetRC], name: str) -> pex.NetRC:
    (row,) = [r for r in report if r.net == name]
    return row


def test_hand_rc_substrate_merged_into_vss():
    """tests/cases/pex_hand_rc_substrate.spice: the substrate is VSS (nmos bulk, rppd third
    terminal); Cext_1 and Cext_2 join nodes of VSS. Hand sums, fF: VSS to substrate 2 + 0.5,
    couplings IN 1, OUT 3, VB 0.125; IN 1 to substrate (Cext_3), 0.25 coupling to OUT (Cext_4);
    OUT 3 (Cext_5) and 0.25; VB 0.125 (Cext_6)."""
    n = pex.parse_extracted(HAND_SUB)
    assert n.mode == "RC"
    assert n.substrate_nets == {"VSS"}
    assert [c.name for c in n.same_net_caps] == ["Cext_1", "Cext_2"]
    assert n.same_net_caps_off_substrate == []
    assert len(n.capacitors) == 6  # the same-net capacitors stay in the netlist
    assert n.cap_to_substrate_f == pytest.approx(
        {"VSS": 2.5 * FF, "IN": 1 * FF, "OUT": 3 * FF, "VB": 0.125 * FF})
    assert n.cap_to_gnd_f == n.cap_to_substrate_f
    assert n.coupling_f == {("IN", "OUT"): pytest.approx(0.25 * FF)}
    assert pex.net_capacitance(n, "VSS") == pytest.approx(4.125 * FF)
    assert pex.net_capacitance(n, "OUT") == pytest.approx(3.25 * FF)
    report = pex.net_report(n)
    assert [r.net for r in report] == ["IN", "OUT", "VB", "VSS"]
    vss = _net(report, "VSS")
    assert vss.substrate and vss.port and vss.mode == "RC"
    assert vss.cap_to_substrate_f == pytest.approx(2.5 * FF)
    assert vss.coupling_f == pytest.approx(4.125 * FF)
    assert vss.total_f == pytest.approx(4.125 * FF)
    assert (vss.same_net_caps, vss.same_net_cap_f) == (2, pytest.approx(2.5 * FF))
    assert [m for m, _ in vss.largest_couplings_f] == ["OUT", "IN", "VB"]
    assert [v for _, v in vss.largest_couplings_f] == pytest.approx([3 * FF, 1 * FF, 0.125 * FF])
    out = _net(report, "OUT")
    assert not out.substrate
    assert (out.cap_to_substrate_f, out.coupling_f, out.total_f) == (
        pytest.approx(3 * FF), pytest.approx(0.25 * FF), pytest.approx(3.25 * FF))
    assert out.largest_couplings_f == (("IN", pytest.approx(0.25 * FF)),)
    assert out.same_net_caps == 0


def test_hand_rc_pin_to_farthest_terminal():
    """Hand resistances, ohm: OUT to X$1:d 10 + 20 = 30, to X$2:1 10 + 5 || 5 = 12.5; IN to
    X$1:g 60; VB to X$2:2 7; VSS to X$1:s 4 + 1 + 17 = 22 (bulk and rppd bn are the pin node)."""
    report = pex.net_report(pex.parse_extracted(HAND_SUB))
    want = {"OUT": (30.0, "X$1:d", 2), "IN": (60.0, "X$1:g", 1), "VB": (7.0, "X$2:2", 1),
            "VSS": (22.0, "X$1:s", 3)}
    for net, (ohm, far, terms) in want.items():
        row = _net(report, net)
        assert row.resistance_basis == "pin" and row.resistance_from == net
        assert row.resistance_ohm == pytest.approx(ohm, rel=1e-9)
        assert (row.resistance_to, row.device_terminals) == (far, terms)


def test_hand_rc_same_net_cap_on_signal_net_is_listed():
    """tests/cases/pex_hand_rc_signal_same_net.spice: the substrate case plus Cext_7 joining
    two nodes of OUT (0.0625 fF): listed by name, counted on OUT, kept in the netlist, not in
    OUT's capacitance to substrate or its total."""
    n = pex.parse_extracted(HAND_SIGNAL)
    assert n.same_net_caps_off_substrate == ["Cext_7"]
    assert [c.name for c in n.same_net_caps] == ["Cext_1", "Cext_2", "Cext_7"]
    assert len(n.capacitors) == 7
    out = _net(pex.net_report(n), "OUT")
    assert (out.same_net_caps, out.same_net_cap_f) == (1, pytest.approx(0.0625 * FF))
    assert out.cap_to_substrate_f == pytest.approx(3 * FF)
    assert out.total_f == pytest.approx(3.25 * FF)
    assert pex.net_capacitance(n, "OUT") == pytest.approx(3.25 * FF)


def test_kpex_rc_tie_case_same_net_caps_on_vss():
    """tests/cases/pex_tie_rc.spice (kpex, plain substrate tie): no sub!, the nmos bulk is the
    plain node VSS and Cext_26..28 join VSS wire nodes to VSS (1.79393 + 0.0444933 + 0.154923
    fF); the per-net totals match the CC netlist of the same layout within CC_RC_REL."""
    rc, cc = pex.parse_extracted(TIE_RC), pex.parse_extracted(TIE_CC)
    assert pex.SUBSTRATE_NET not in rc.nets() and pex.SUBSTRATE_NET not in rc.ports
    assert rc.substrate_nets == {"VSS"} and cc.substrate_nets == {"VSS"}
    (mos,) = rc.devices
    assert mos.nodes[3] == "VSS"
    assert [c.name for c in rc.same_net_caps] == ["Cext_26", "Cext_27", "Cext_28"]
    assert rc.same_net_caps_off_substrate == [] and cc.same_net_caps == []
    vss = _net(pex.net_report(rc), "VSS")
    assert vss.same_net_cap_f == pytest.approx((1.79393 + 0.0444933 + 0.154923) * FF)
    assert vss.cap_to_substrate_f == pytest.approx(vss.same_net_cap_f)
    assert rc.nets() == cc.nets() == {"A", "G", "VSS"}
    for net in ("A", "G", "VSS"):
        assert pex.net_capacitance(rc, net) == pytest.approx(pex.net_capacitance(cc, net),
                                                             rel=CC_RC_REL)


def test_kpex_rc_nets_fold_like_cc():
    """Each committed CC/RC pair of kpex netlists: the RC nodes of every device fold to the
    CC device's nets, and both name the same nets."""
    for cc_path, rc_path in ((CC, RC), (TIE_CC, TIE_RC), (MIX, MIX_RC)):
        cc, rc = pex.parse_extracted(cc_path), pex.parse_extracted(rc_path)
        assert (cc.mode, rc.mode) == ("CC", "RC")
        assert rc.nets() == cc.nets()
        assert cc.ports == rc.ports
        folded = {d.name: (d.model, tuple(pex.net_of_node(x) for x in d.nodes)) for d in rc.devices}
        assert folded == {d.name: (d.model, d.nodes) for d in cc.devices}


def test_kpex_rc_mix_case_nets_without_pin():
    """tests/cases/pex_mix_rppd_fingers_rc.spice: unlabelled nets, no ports but sub!. A net
    with two device terminals on one node reports 0 ohm between them; a net with one
    terminal and no pin has nothing to measure."""
    n = pex.parse_extracted(MIX_RC)
    report = pex.net_report(n)
    shared = _net(report, "\\$I4")  # drain of finger X$2 and source of X$3
    assert shared.resistance_basis == "terminals"
    assert shared.resistance_ohm == 0.0
    assert {shared.resistance_from, shared.resistance_to} == {"X$2:d", "X$3:s"}
    lone = _net(report, "\\$I1")
    assert (lone.resistance_ohm, lone.resistance_basis) == (None, "one device terminal, no pin")
    sub = _net(report, "sub!")
    assert sub.substrate and sub.resistance_ohm == 0.0 and sub.device_terminals == 5


def test_cc_report_is_zero_ohm_with_mode_noted():
    report = pex.net_report(pex.parse_extracted(CC))
    for row in report:
        assert row.mode == "CC"
        assert (row.resistance_ohm, row.resistance_basis) == (0.0, "CC")


def test_rc_case_pin_resistances_by_hand():
    """tests/cases/pex_nmos_wires_rc.spice, pin G: 15 ohm (Rext_15) + 45.7692307692 ohm
    (Rext_16) in series to the gate node."""
    g = _net(pex.net_report(pex.parse_extracted(RC)), "G")
    assert g.resistance_ohm == pytest.approx(15 + 45.7692307692, rel=1e-9)
    assert g.resistance_to == "X$2:g"


@pytest.mark.parametrize("text,subs", [
    (".SUBCKT t A sub!\nC1 A sub! 1f\n.ENDS t\n", {"sub!"}),
    (".SUBCKT t A B\nX1 A B A B sg13_lv_nmos w=1e-06 l=1.3e-07\n.ENDS t\n", {"B"}),
    (".SUBCKT t A B W\nX1 A B A W sg13_lv_pmos w=1e-06 l=1.3e-07\n.ENDS t\n", set()),
    (".SUBCKT t A B Q\nX1 A B Q rppd w=5e-07 l=2e-06\n.ENDS t\n", {"Q"}),
    (".SUBCKT t VSS S\nX1 VSS.P0.pSD S ptap1\n.ENDS t\n", {"S"}),
    (".SUBCKT t VDD W\nX1 VDD W ntap1\n.ENDS t\n", set()),
    (".SUBCKT t A B\nX1 A B VSS.P3.nSD VSS.$1.Metal1 sg13_lv_nmos w=1e-06 l=1.3e-07\n.ENDS t\n",
     {"VSS"}),
])
def test_substrate_nets_definition(tmp_path, text, subs):
    """sub! if present, nmos bulks, rppd third terminal, ptap1 terminal 2; not a pmos bulk
    (n-well) nor an ntap1; RC nodes fold to their net."""
    assert pex.substrate_nets(pex.parse_extracted(_write(tmp_path, text))) == subs


def test_coupling_to_substrate_net_counts_on_both_sides(tmp_path):
    """A capacitor between two substrate nets is each one's capacitance to substrate; one
    between a substrate net and a signal net is the signal net's capacitance to substrate and
    the substrate net's coupling."""
    text = (".SUBCKT t A B VSS sub!\nX1 A B VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07\n"
            "C1 VSS sub! 4f\nC2 A VSS 1f\nC3 A sub! 2f\nC4 A B 0.5f\n.ENDS t\n")
    n = pex.parse_extracted(_write(tmp_path, text))
    assert n.substrate_nets == {"VSS", "sub!"}
    assert n.cap_to_substrate_f == pytest.approx({"VSS": 4 * FF, "sub!": 4 * FF, "A": 3 * FF})
    assert n.coupling_f == {("A", "B"): pytest.approx(0.5 * FF)}
    vss = _net(pex.net_report(n), "VSS")
    assert vss.coupling_f == pytest.approx(1 * FF) and vss.total_f == pytest.approx(5 * FF)


def test_mode_inferred_and_checked(tmp_path):
    assert pex.parse_extracted(CC).mode == "CC"
    assert pex.parse_extracted(RC).mode == "RC"
    assert pex.parse_extracted(CC, mode="RC").mode == "RC"
    with pytest.raises(PexError, match="read as a CC netlist"):
        pex.parse_extracted(RC, mode="CC")
    with pytest.raises(PexError, match="unknown kpex mode"):
        pex.parse_extracted(RC, mode="XX")


RC_GARBLINGS = {
    "rc value garbled": ("Rext_9 VSS.$1.Metal1 VSS.P0.nSD 17",
                         "Rext_9 VSS.$1.Metal1 VSS.P0.nSD 1x7"),
    "rc cap garbled": ("Cext_1 VSS.$0.Metal1 VSS 2f", "Cext_1 VSS.$0.Metal1 VSS 2ff"),
    "rc unknown card": ("Rext_10 VB VB.P0.GatPoly 7", "Rext_10 VB VB.P0.GatPoly 7\nL1 VB VSS 1n"),
    "rc no .ENDS": (".ENDS hand_rc", ""),
    "rc resistor between nets": ("Rext_10 VB VB.P0.GatPoly 7", "Rext_10 VB OUT.P1.GatPoly 7"),
    "rc resistor without value": ("Rext_10 VB VB.P0.GatPoly 7", "Rext_10 VB VB.P0.GatPoly"),
}


@pytest.mark.parametrize("name", sorted(RC_GARBLINGS))
def test_garbled_rc_line_fails(tmp_path, name):
    old, new = RC_GARBLINGS[name]
    text = HAND_SUB.read_text()
    assert old in text
    with pytest.raises(PexError):
        pex.parse_extracted(_write(tmp_path, text.replace(old, new, 1)))


def test_missing_rc_netlist_fails(tmp_path):
    with pytest.raises(PexError, match="not found"):
        pex.parse_extracted(tmp_path / "rc.spice", mode="RC")


@pytest.mark.parametrize("cut,terminal", [
    ("Rext_2 OUT.$0.Metal1 OUT.P0.nSD 20\n", "X$1:d"),
    ("Rext_5 IN IN.P0.GatPoly 60\n", "X$1:g"),
    ("Rext_9 VSS.$1.Metal1 VSS.P0.nSD 17\n", "X$1:s"),
    ("Rext_3 OUT.$0.Metal1 OUT.P1.GatPoly 5\nRext_4 OUT.$0.Metal1 OUT.P1.GatPoly 5\n", "X$2:1"),
])
def test_terminal_cut_off_from_its_pin_fails(tmp_path, cut, terminal):
    """Removing the resistors that reach one device terminal: net_report raises naming it."""
    text = HAND_SUB.read_text()
    assert cut in text
    n = pex.parse_extracted(_write(tmp_path, text.replace(cut, "")))
    with pytest.raises(PexError, match=re.escape(terminal) + ".*no resistive path"):
        pex.net_report(n)


def test_one_of_two_parallel_resistors_cut_is_no_error(tmp_path):
    """Just inside the limit of the cut-off check: one of the two parallel 5 ohm resistors to
    X$2:1 removed, it is still reached (OUT to X$2:1 now 10 + 5 = 15 ohm)."""
    text = HAND_SUB.read_text().replace("Rext_4 OUT.$0.Metal1 OUT.P1.GatPoly 5\n", "")
    report = pex.net_report(pex.parse_extracted(_write(tmp_path, text)))
    assert _net(report, "OUT").resistance_ohm == pytest.approx(30.0)


PAIR_NET = (".SUBCKT pairs VSS\n"
            "X$1 \\$5.P0.GatPoly VSS VSS rppd w=5e-07 l=2e-06 ps=0 b=0 m=1\n"
            "X$2 \\$5.P1.GatPoly VSS VSS rppd w=5e-07 l=2e-06 ps=0 b=0 m=1\n"
            "X$3 \\$5.P2.GatPoly VSS VSS rppd w=5e-07 l=2e-06 ps=0 b=0 m=1\n"
            "Rext_1 \\$5.P0.GatPoly \\$5.$0.Metal1 10\n"
            "Rext_2 \\$5.$0.Metal1 \\$5.P1.GatPoly 5\n"
            "Rext_3 \\$5.$0.Metal1 \\$5.P2.GatPoly 20\n"
            ".ENDS pairs\n")


def test_net_without_pin_reports_largest_terminal_pair(tmp_path):
    """Net \\$5 has no port node: pairs X$1:1-X$2:1 15 ohm, X$1:1-X$3:1 30, X$2:1-X$3:1 25;
    the largest is 30 ohm, whichever order the devices are written in."""
    first = PAIR_NET
    lines = first.splitlines(keepends=True)
    swapped = "".join([lines[0], lines[3], lines[2], lines[1], *lines[4:]])
    for text in (first, swapped):
        row = _net(pex.net_report(pex.parse_extracted(_write(tmp_path, text))), "\\$5")
        assert row.resistance_basis == "terminals" and not row.port
        assert row.resistance_ohm == pytest.approx(30.0)
        assert {row.resistance_from, row.resistance_to} == {"X$1:1", "X$3:1"}


def test_net_without_pin_cut_off_terminal_fails(tmp_path):
    text = PAIR_NET.replace("Rext_3 \\$5.$0.Metal1 \\$5.P2.GatPoly 20\n", "")
    with pytest.raises(PexError, match=r"X\$3:1 .*no resistive path"):
        pex.net_report(pex.parse_extracted(_write(tmp_path, text)))


# ---------------------------------------------------------------- effective resistance


def _r(a: str, b: str, ohm: float, k: list[int] = [0]) -> pex.Parasitic:
    k[0] += 1
    return pex.Parasitic("R", f"R{k[0]}", a, b, ohm)


def _bridge() -> list[pex.Parasitic]:
    """Wheatstone bridge s-m1 1, s-m2 2, m1-t 2, m2-t 1, m1-m2 1 ohm. By hand (node equations,
    1 A into s, t at 0 V): V(m1) = 4/7 V(s), V(m2) = 3/7 V(s), V(s) = 1.4 V: 1.4 ohm; the
    bridge formula (R1 R2 (R3+R4) + R3 R4 (R1+R2) + R5 (R1+R3)(R2+R4)) / ((R1+R2)(R3+R4) +
    R5 (R1+R2+R3+R4)) gives 21/15 = 1.4 ohm."""
    return [_r("s", "m1", 1), _r("s", "m2", 2), _r("m1", "t", 2), _r("m2", "t", 1),
            _r("m1", "m2", 1)]


@pytest.mark.parametrize("network,ref,node,ohm", [
    ([_r("a", "b", 10), _r("b", "c", 20)], "a", "c", 30.0),
    ([_r("a", "b", 10), _r("b", "c", 20)], "c", "b", 20.0),
    ([_r("a", "b", 10), _r("a", "b", 40)], "a", "b", 8.0),
    ([_r("a", "b", 10), _r("b", "c", 0.0), _r("c", "d", 5)], "a", "d", 15.0),
    (_bridge(), "s", "t", 1.4),
    (_bridge(), "t", "s", 1.4),
    (_bridge(), "s", "s", 0.0),
])
def test_effective_resistance_by_hand(network, ref, node, ohm):
    assert pex.effective_resistance(network, ref, [node])[node] == pytest.approx(ohm, rel=1e-12)


def test_effective_resistance_is_not_the_shortest_path():
    """Two 10 ohm paths a-b-d and a-c-d (5 + 5 ohm each) and a 25 ohm resistor a-d: the
    shortest path is 10 ohm, the effective resistance 10 || 10 || 25 = 4.1667 ohm."""
    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import dijkstra

    network = [_r("a", "b", 5), _r("b", "d", 5), _r("a", "c", 5), _r("c", "d", 5), _r("a", "d", 25)]
    names = ["a", "b", "c", "d"]
    ix = {n: i for i, n in enumerate(names)}
    graph = coo_matrix(([r.value for r in network], ([ix[r.a] for r in network],
                                                     [ix[r.b] for r in network])), shape=(4, 4))
    shortest = dijkstra(graph, directed=False, indices=0)[3]
    effective = pex.effective_resistance(network, "a", ["d"])["d"]
    assert shortest == pytest.approx(10.0)
    assert effective == pytest.approx(1 / (1 / 10 + 1 / 10 + 1 / 25))
    assert abs(effective - shortest) > 2.0


def test_pair_resistances_bridge():
    pairs = pex.pair_resistances(_bridge(), ["s", "t", "m1"])
    assert pairs[("s", "t")] == pytest.approx(1.4)
    for ref in ("s", "t"):
        pair = ("m1", ref)
        assert pairs[pair] == pytest.approx(pex.effective_resistance(_bridge(), ref, ["m1"])["m1"])


def test_effective_resistance_unreachable_node_fails():
    with pytest.raises(PexError, match="no resistive path from a to z"):
        pex.effective_resistance([_r("a", "b", 1), _r("y", "z", 1)], "a", ["b", "z"])


@pytest.mark.parametrize("items", [
    [("X1:d", 30.0), ("X2:1", 12.5)],
    [("X2:1", 12.5), ("X1:d", 30.0)],
])
def test_farthest_terminal_is_the_largest_in_either_order(items):
    key, ohm = pex.farthest_terminal(dict(items))
    assert (key, ohm) == ("X1:d", 30.0)


def test_farthest_terminal_in_report_either_device_order(tmp_path):
    """The hand case with its two device lines swapped: OUT's farthest terminal stays X$1:d
    (30 ohm), not X$2:1 (12.5 ohm)."""
    text = HAND_SUB.read_text()
    x1 = ("X$1 OUT.P0.nSD IN.P0.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=1e-06 l=1.3e-07\n"
          "+ as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06\n")
    x2 = "X$2 OUT.P1.GatPoly VB.P0.GatPoly VSS rppd w=5e-07 l=2e-06 ps=0 b=0 m=1\n"
    assert x1 + x2 in text
    for variant in (text, text.replace(x1 + x2, x2 + x1)):
        out = _net(pex.net_report(pex.parse_extracted(_write(tmp_path, variant))), "OUT")
        assert (out.resistance_to, out.resistance_ohm) == ("X$1:d", pytest.approx(30.0))


@pytest.mark.parametrize("caps", [("C1 A B 1f", "C2 A D 3f", "C3 A E 2f"),
                                  ("C3 A E 2f", "C2 A D 3f", "C1 A B 1f")])
def test_largest_couplings_largest_first_either_order(tmp_path, caps):
    text = ".SUBCKT t A B D E sub!\n" + "\n".join(caps) + "\nC4 A sub! 9f\n.ENDS t\n"
    a = _net(pex.net_report(pex.parse_extracted(_write(tmp_path, text))), "A")
    assert [m for m, _ in a.largest_couplings_f] == ["D", "E", "B"]
    assert a.coupling_f == pytest.approx(6 * FF) and a.cap_to_substrate_f == pytest.approx(9 * FF)


def test_farthest_terminal_of_nothing_fails():
    with pytest.raises(PexError):
        pex.farthest_terminal({})


# ---------------------------------------------------------------- run_pex without kpex


def _fake_venv(tmp_path: Path, script: str) -> Path:
    venv = tmp_path / "fake-venv"
    exe = venv / "bin" / "kpex"
    exe.parent.mkdir(parents=True)
    exe.write_text("#!/bin/sh\n" + script)
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    return venv


@pytest.fixture
def dummy_gds(tmp_path) -> Path:
    path = tmp_path / "dummy.gds"
    path.write_bytes(b"not read by the fake kpex")
    return path


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PexError, match="GDS not found"):
        pex.run_pex(tmp_path / "missing.gds", "top", tmp_path / "run")


def test_missing_venv_fails(tmp_path, dummy_gds):
    with pytest.raises(PexError, match="kpex venv missing"):
        pex.run_pex(dummy_gds, "top", tmp_path / "run", venv=tmp_path / "no-venv")


def test_no_repo_root_fails(tmp_path):
    with pytest.raises(PexError, match="no repository root"):
        pex.find_kpex_venv(start=tmp_path)


def test_repo_venv_found():
    venv = pex.find_kpex_venv()
    assert venv.name == ".venv-kpex" and (venv / "bin" / "kpex").is_file()


def test_kpex_crash_fails(tmp_path, dummy_gds):
    venv = _fake_venv(tmp_path, "echo boom >&2\nexit 3\n")
    with pytest.raises(PexError, match=r"exit 3(.|\n)*boom"):
        pex.run_pex(dummy_gds, "top", tmp_path / "run", venv=venv)


def test_kpex_without_netlist_fails(tmp_path, dummy_gds):
    venv = _fake_venv(tmp_path, "exit 0\n")
    with pytest.raises(PexError, match="wrote no netlist"):
        pex.run_pex(dummy_gds, "top", tmp_path / "run", venv=venv)


_WRITE_OUT = ('while [ $# -gt 0 ]; do if [ "$1" = --out-netlist ]; then out=$2; fi; shift; done\n'
              'cat > "$out" <<EOF\n{body}EOF\n')


def test_kpex_garbled_netlist_fails(tmp_path, dummy_gds):
    body = ".SUBCKT top A sub!\nCext_1 A sub! 1.2.3f\n.ENDS top\n"
    venv = _fake_venv(tmp_path, _WRITE_OUT.format(body=body))
    with pytest.raises(PexError, match="not a number"):
        pex.run_pex(dummy_gds, "top", tmp_path / "run", venv=venv)


def test_kpex_netlist_of_another_cell_fails(tmp_path, dummy_gds):
    body = ".SUBCKT other A sub!\nCext_1 A sub! 1f\n.ENDS other\n"
    venv = _fake_venv(tmp_path, _WRITE_OUT.format(body=body))
    with pytest.raises(PexError, match="not 'top'"):
        pex.run_pex(dummy_gds, "top", tmp_path / "run", venv=venv)


def test_fake_kpex_result_and_arguments(tmp_path, dummy_gds):
    """run_pex hands kpex the 2.5D engine, --blackbox True and the kit, and reads what it writes."""
    body = ".SUBCKT top A sub!\nCext_1 A sub! 1.5f\n.ENDS top\n"
    venv = _fake_venv(tmp_path, _WRITE_OUT.format(body=body))
    result = pex.run_pex(dummy_gds, "top", tmp_path / "run", venv=venv)
    assert result.cap_to_gnd_f == {"A": pytest.approx(1.5 * FF)}
    assert result.seconds > 0
    cmd = result.log.read_text().splitlines()[0]
    for arg in ("--2.5D", "--blackbox True", "--pdk ihp-sg13g2", "--mode RC", "--threads 4",
                "--cell top"):
        assert arg in cmd
    assert result.mode == "RC" and result.parsed.mode == "RC"
    assert [r.net for r in result.nets] == ["A", "sub!"]
    net = result.nets[0]
    assert (net.resistance_ohm, net.resistance_basis) == (None, "no device terminal")


def test_fake_kpex_mode_and_threads_passed(tmp_path, dummy_gds):
    body = ".SUBCKT top A sub!\nCext_1 A sub! 1.5f\n.ENDS top\n"
    venv = _fake_venv(tmp_path, _WRITE_OUT.format(body=body))
    result = pex.run_pex(dummy_gds, "top", tmp_path / "run", venv=venv, mode="CC", threads=7)
    cmd = result.log.read_text().splitlines()[0]
    assert "--mode CC" in cmd and "--threads 7" in cmd
    assert result.mode == "CC"


@pytest.mark.parametrize("threads", [0, -1, 2.5, "4", True])
def test_bad_thread_count_fails(tmp_path, dummy_gds, threads):
    with pytest.raises(PexError, match="threads"):
        pex.run_pex(dummy_gds, "top", tmp_path / "run", threads=threads)


def test_kpex_netlist_with_cut_off_terminal_fails(tmp_path, dummy_gds):
    """run_pex reports per net, so a device terminal cut off from its pin fails the run."""
    body = HAND_SUB.read_text().replace("Rext_2 OUT.$0.Metal1 OUT.P0.nSD 20\n", "")
    body = body.replace("$", "\\$").replace(".SUBCKT hand_rc", ".SUBCKT top").replace(
        ".ENDS hand_rc", ".ENDS top")
    venv = _fake_venv(tmp_path, _WRITE_OUT.format(body=body))
    with pytest.raises(PexError, match=r"X\$1:d .*no resistive path to the port node OUT"):
        pex.run_pex(dummy_gds, "top", tmp_path / "run", venv=venv)


def test_nonempty_run_dir_fails(tmp_path, dummy_gds):
    run = tmp_path / "run"
    run.mkdir()
    (run / "old.spice").write_text("* stale\n")
    with pytest.raises(PexError, match="not empty"):
        pex.run_pex(dummy_gds, "top", run)


def test_unknown_mode_fails(tmp_path, dummy_gds):
    with pytest.raises(PexError, match="unknown kpex mode"):
        pex.run_pex(dummy_gds, "top", tmp_path / "run", mode="CCC")


# ---------------------------------------------------------------- kpex runs


@pytest.fixture(scope="module")
def env_kit():
    os.environ["PDK"] = pdk.PDK_NAME
    pdk.kit_dir()


@pytest.fixture(scope="module")
def wires_100(tmp_path_factory, env_kit):
    case = pex_layouts.nmos_wires(tmp_path_factory.mktemp("gds") / "w100.gds", wire_len_um=100.0)
    return case, pex.run_pex(case.gds, case.topcell, tmp_path_factory.mktemp("pex_w100"), mode="CC")


@pytest.mark.flow
def test_long_wire_within_hand_estimate(wires_100, tmp_path, env_kit):
    """The Metal2 wire to pin B (100 um and 200 um x 1 um) against the hand estimate: within
    x/1.4..x1.4 each, so a factor-2 error on either side fails; the 200 um wire has 1.8..2.2x."""
    case, result = wires_100
    print(f"kpex 2.5D CC, 100 um wire: {result.seconds:.1f} s")
    wire = case.wires[1]
    hand = hand_wire_cap_f("Metal2", wire.length_um, wire.width_um)
    got = pex.net_capacitance(result, "B")
    assert 1 / 1.4 < got / hand < 1.4, (got, hand)

    long = pex_layouts.nmos_wires(tmp_path / "w200.gds", "pex_w200", wire_len_um=200.0)
    result2 = pex.run_pex(long.gds, long.topcell, tmp_path / "pex", mode="CC")
    print(f"kpex 2.5D CC, 200 um wire: {result2.seconds:.1f} s")
    got2 = pex.net_capacitance(result2, "B")
    hand2 = hand_wire_cap_f("Metal2", long.wires[1].length_um, long.wires[1].width_um)
    assert 1 / 1.4 < got2 / hand2 < 1.4, (got2, hand2)
    assert 1.8 < got2 / got < 2.2


@pytest.mark.flow
def test_extracted_cell_devices_pins_and_substrate(wires_100):
    case, result = wires_100
    n = result.parsed
    assert set(n.ports) == set(case.pins) | {pex.SUBSTRATE_NET}
    (mos,) = [d for d in n.devices if d.model == pdk.NMOS]
    assert mos.params["w"] == pytest.approx(1e-6) and mos.params["l"] == pytest.approx(0.13e-6)
    assert mos.nodes[1] == "G" and {mos.nodes[0], mos.nodes[2]} == {"A", "B"}
    assert mos.nodes[3] == pex.SUBSTRATE_NET
    (tap,) = [d for d in n.devices if d.model == "ptap1"]
    assert tap.nodes == ("VSS", pex.SUBSTRATE_NET)
    assert pex.net_capacitance(result, "A") < pex.net_capacitance(result, "B")
    assert result.netlist.is_file() and result.netlist.parent.name.startswith("pex_w100")


@pytest.mark.flow
def test_rc_mode_same_totals(wires_100, tmp_path):
    """CC against RC on the 100 um wire case: same nets, totals within CC_RC_REL (see
    test_cc_rc_totals_on_the_project_cell for the measurement)."""
    case, cc = wires_100
    rc = pex.run_pex(case.gds, case.topcell, tmp_path / "rc", mode="RC")
    print(f"kpex 2.5D RC: {rc.seconds:.1f} s")
    assert rc.parsed.resistors
    assert rc.parsed.nets() == cc.parsed.nets()
    for net in ("A", "B", "G", "VSS"):
        assert pex.net_capacitance(rc, net) == pytest.approx(pex.net_capacitance(cc, net),
                                                             rel=CC_RC_REL)
    # the Metal2 wire of pin B: one resistor from the pin node to the wire's node, 100 squares
    rpsq = next(float(s[4]["RPSQ"]) for s in _itf_stack() if s[1] == "Metal2")  # ohm/square
    (r_wire,) = [r.value for r in rc.parsed.resistors
                 if {r.a, r.b} <= {"B"} | {x for x in (r.a, r.b) if x.endswith(".Metal2")}
                 and "B" in (r.a, r.b)]
    squares = case.wires[1].length_um / case.wires[1].width_um
    assert r_wire == pytest.approx(squares * rpsq, rel=0.2)


@pytest.mark.flow
def test_cmim_is_black_boxed(tmp_path, env_kit):
    """With --blackbox True the kit's cap_cmim stays a device; an ideal stand-in would put about
    37.5 fF (25 um^2 x 1.5 fF/um^2) between the plates."""
    case = pex_layouts.cmim_pair(tmp_path / "cmim.gds")
    result = pex.run_pex(case.gds, case.topcell, tmp_path / "pex")
    print(f"kpex 2.5D RC, cmim: {result.seconds:.1f} s")
    (cap,) = result.parsed.devices
    assert cap.model == pdk.CMIM
    assert tuple(pex.net_of_node(n) for n in cap.nodes) == ("TOP", "BOT")
    assert cap.params["w"] == pytest.approx(5e-6) and cap.params["l"] == pytest.approx(5e-6)
    plates = result.coupling_f[("BOT", "TOP")]
    assert plates < 0.1 * 25 * pdk.CMIM_F_PER_UM2


@pytest.mark.flow
def test_kpex_on_missing_top_cell_fails(wires_100, tmp_path):
    case, _ = wires_100
    with pytest.raises(PexError, match="kpex failed"):
        pex.run_pex(case.gds, "nosuch", tmp_path / "run")


# ---------------------------------------------------------------- RC against CC and ngspice


def _ngspice_resistance(resistors: list[pex.Parasitic], reference: str, node: str,
                        folder: Path) -> float:
    """Effective resistance, ohm, by ngspice: the resistors as a deck, ``reference`` as ground,
    1 A into ``node``, .op; the node voltage read from `print` at 12 digits. 1e15 ohm shunts
    (rshunt) keep nodes that are not reached from the reference solvable."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise RuntimeError("ngspice not found on PATH")
    names = {reference: "0"}
    for r in resistors:
        for x in (r.a, r.b):
            names.setdefault(x, f"n{len(names)}")
    lines = ["* effective resistance of one extracted net"]
    lines += [f"R{k} {names[r.a]} {names[r.b]} {r.value!r}" for k, r in enumerate(resistors)]
    lines += [f"I1 0 {names[node]} 1", ".options rshunt=1e15", ".control", "set num_threads=1",
              "op", "set numdgt=12", f"print v({names[node]})", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "reff.cir"
    deck.write_text("\n".join(lines) + "\n")
    proc = subprocess.run([exe, "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    m = re.search(rf"^v\({names[node]}\) = (\S+)$", proc.stdout, re.MULTILINE)
    if proc.returncode != 0 or not m:
        raise RuntimeError(f"ngspice failed on {deck}:\n{proc.stdout}\n{proc.stderr}")
    return float(m.group(1))


def _check_pin_resistances_with_ngspice(parsed: pex.PexNetlist, folder: Path) -> int:
    """Each 'pin' row of net_report(parsed) against ngspice on that net's resistors, within
    1e-6 relative (the solver and ngspice both solve the same network; ngspice prints 12
    digits). Returns the number of rows compared."""
    checked = 0
    terminal_node = {f"{d.name}:{t}": n for d in parsed.devices for t, n in d.terminals()}
    for row in pex.net_report(parsed):
        if row.resistance_basis != "pin":
            continue
        resistors = [r for r in parsed.resistors if pex.net_of_node(r.a) == row.net]
        node = terminal_node[row.resistance_to]
        if node == row.net:
            assert row.resistance_ohm == 0.0
            continue
        spice = _ngspice_resistance(resistors, row.net, node, folder / f"net{checked}")
        assert row.resistance_ohm == pytest.approx(spice, rel=1e-6), (row.net, spice)
        checked += 1
    return checked


@pytest.mark.flow
def test_pin_resistance_against_ngspice_on_kpex_cases(tmp_path):
    """The per-net pin-to-farthest-terminal resistance of the committed kpex RC netlists
    against ngspice's .op on the same resistors."""
    checked = sum(_check_pin_resistances_with_ngspice(pex.parse_extracted(path),
                                                      tmp_path / path.stem)
                  for path in (RC, TIE_RC, HAND_SUB))
    assert checked >= 9


@pytest.fixture(scope="module")
def tie_runs(tmp_path_factory, env_kit):
    case = pex_tie_layouts.nmos_plain_tie(tmp_path_factory.mktemp("gds") / "tie.gds")
    runs = {mode: pex.run_pex(case.gds, case.topcell, tmp_path_factory.mktemp(f"tie_{mode}"),
                              mode=mode) for mode in pex.MODES}
    return case, runs


@pytest.mark.flow
def test_cc_rc_totals_on_the_tie_layout(tie_runs):
    """kpex in both modes on nmos_plain_tie(): the substrate is merged into VSS, the RC netlist
    holds same-net capacitors on VSS only, the nets fold alike and the totals agree within
    CC_RC_REL."""
    case, runs = tie_runs
    cc, rc = runs["CC"], runs["RC"]
    print(f"kpex 2.5D tie layout: CC {cc.seconds:.1f} s, RC {rc.seconds:.1f} s")
    assert rc.parsed.substrate_nets == {"VSS"} == cc.parsed.substrate_nets
    assert pex.SUBSTRATE_NET not in rc.parsed.nets()
    assert rc.parsed.same_net_caps and not rc.parsed.same_net_caps_off_substrate
    assert {pex.net_of_node(c.a) for c in rc.parsed.same_net_caps} == {"VSS"}
    assert rc.parsed.nets() == cc.parsed.nets() == set(case.pins)
    for net in case.pins:
        assert pex.net_capacitance(rc, net) == pytest.approx(pex.net_capacitance(cc, net),
                                                             rel=CC_RC_REL)


@pytest.fixture(scope="module")
def project_runs(tmp_path_factory, env_kit):
    from dalnac.designs import lna_core_small
    from dalnac.netlist import emit

    cell = lna_core_small.build()
    gds, _ = emit(cell, tmp_path_factory.mktemp("lna_core_small"))
    runs = {mode: pex.run_pex(gds, cell.name, tmp_path_factory.mktemp(f"lna_{mode}"), mode=mode)
            for mode in pex.MODES}
    return runs


@pytest.mark.flow
def test_cc_rc_totals_on_the_project_cell(project_runs):
    """CC against RC extraction of lna_core_small (kpex 0.6.12, --2.5D --blackbox True), total
    capacitance per net (net_capacitance: every capacitor to another net).

    Measured, RC minus CC relative to CC, on the cell emitted from the working tree over
    4624189 while its layout was being changed, in two states. First (8 threads; CC 17 s, RC
    51 s; 3175 R, 8730 C, 73 same-net C): F +1.2e-6 (25.1033 fF), G1 +6.3e-7 (65.9777), IN
    -4.7e-7 (13.2153), OUT +5.4e-8 (30.0903), VB -3.1e-7 (0.6071), VCAS -1.7e-7 (12.4260),
    VDD +3.0e-7 (0.9689), VSS +6.4e-7 (118.6635), X +2.3e-6 (32.8502). Second (4 threads; CC
    12.5 s, RC 91.7 s; 3639 R, 9483 C, 222 same-net C): F -1.1e-6 (25.0962 fF), G1 -3.8e-7
    (67.7688), IN -4.7e-7 (13.2153), OUT +1.4e-6 (34.1795), VB -9.7e-7 (0.6066), VCAS -8.9e-7
    (13.2528), VDD +1.9e-6 (1.3608), VSS -6.3e-7 (129.0154), X -4.7e-7 (38.5859). On the small
    cells nmos_wires, nmos_fingers_rppd and nmos_plain_tie: at most 1.7e-6. The differences
    are of the size of kpex printing each capacitor to 6 significant digits (each value off by
    up to 5e-6 of itself). CC_RC_REL = 2e-5: about 9x the largest measured difference (2.3e-6)
    and 2x what the 6-digit rounding of both netlists can add up to. The same-net capacitors on
    VSS (8.607 fF and 14.703 fF: VSS's wiring to the substrate, which is VSS) are in neither
    total; counted in they would move VSS by 7 % and 11 %.
    """
    cc, rc = project_runs["CC"], project_runs["RC"]
    print(f"kpex 2.5D lna_core_small: CC {cc.seconds:.1f} s, RC {rc.seconds:.1f} s")
    assert rc.parsed.nets() == cc.parsed.nets()
    folded = {d.name: (d.model, tuple(pex.net_of_node(x) for x in d.nodes))
              for d in rc.parsed.devices}
    assert folded == {d.name: (d.model, d.nodes) for d in cc.parsed.devices}
    assert rc.parsed.substrate_nets == {"VSS"} == cc.parsed.substrate_nets
    assert rc.parsed.same_net_caps and not rc.parsed.same_net_caps_off_substrate
    assert not cc.parsed.same_net_caps
    print(f"same-net capacitors in RC: {len(rc.parsed.same_net_caps)}, all on VSS")
    worst = 0.0
    for net in sorted(cc.parsed.nets()):
        c_cc, c_rc = pex.net_capacitance(cc, net), pex.net_capacitance(rc, net)
        worst = max(worst, abs(c_rc / c_cc - 1))
        print(f"{net:5} CC {c_cc / FF:9.4f} fF  RC {c_rc / FF:9.4f} fF  {c_rc / c_cc - 1:+.2e}")
        assert c_rc == pytest.approx(c_cc, rel=CC_RC_REL), net
    print(f"largest relative difference {worst:.2e} (tolerance {CC_RC_REL:.0e})")


@pytest.mark.flow
def test_project_cell_net_report(project_runs, tmp_path):
    """The RC report of lna_core_small: every port net measured from its pin, each figure
    against ngspice on the same resistors; the CC report has 0 ohm with the mode noted."""
    rc, cc = project_runs["RC"], project_runs["CC"]
    rows = {r.net: r for r in rc.nets}
    assert set(rows) == set(rc.parsed.ports)
    for row in rows.values():
        print(f"{row.net:5} Csub {row.cap_to_substrate_f / FF:8.3f} fF  Ccoup "
              f"{row.coupling_f / FF:8.3f} fF  same-net {row.same_net_caps:3d}  R "
              f"{row.resistance_ohm:8.3f} ohm to {row.resistance_to}")
        assert row.resistance_basis == "pin" and row.resistance_ohm > 0.0
    assert _check_pin_resistances_with_ngspice(rc.parsed, tmp_path) == len(rows)
    assert {(r.resistance_ohm, r.resistance_basis) for r in cc.nets} == {(0.0, "CC")}
