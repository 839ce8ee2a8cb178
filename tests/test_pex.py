"""Tests of dalnac.signoff.pex: the kpex run (flow) and the strict reader of its netlist.

Inputs: netlists kpex 0.6.12 wrote for the cells of tests/cases/pex_layouts.py
(tests/cases/pex_*.spice) and, in the flow tests, GDS written into tmp_path at test time.
"""
from __future__ import annotations

import os
import re
import stat
from pathlib import Path

import pytest

from cases import pex_layouts
from dalnac import pdk
from dalnac.signoff import pex
from dalnac.signoff.pex import PexError

CASES = Path(__file__).parent / "cases"
CC = CASES / "pex_nmos_wires_cc.spice"
RC = CASES / "pex_nmos_wires_rc.spice"
MIX = CASES / "pex_mix_rppd_fingers_cc.spice"
CMIM = CASES / "pex_cmim_cc.spice"
FF = 1e-15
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


def test_cap_inside_one_net_fails(tmp_path):
    text = ".SUBCKT t A sub!\nCext_1 A.$0.Metal1 A.$1.Metal1 1f\n.ENDS t\n"
    with pytest.raises(PexError, match="two nodes of net A"):
        pex.parse_extracted(_write(tmp_path, text))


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
    for arg in ("--2.5D", "--blackbox True", "--pdk ihp-sg13g2", "--mode CC", "--cell top"):
        assert arg in cmd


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
    return case, pex.run_pex(case.gds, case.topcell, tmp_path_factory.mktemp("pex_w100"))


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
    result2 = pex.run_pex(long.gds, long.topcell, tmp_path / "pex")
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
    case, cc = wires_100
    rc = pex.run_pex(case.gds, case.topcell, tmp_path / "rc", mode="RC")
    print(f"kpex 2.5D RC: {rc.seconds:.1f} s")
    assert rc.parsed.resistors
    for net in ("A", "B", "G"):
        assert pex.net_capacitance(rc, net) == pytest.approx(pex.net_capacitance(cc, net), rel=0.02)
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
    print(f"kpex 2.5D CC, cmim: {result.seconds:.1f} s")
    (cap,) = result.parsed.devices
    assert cap.model == pdk.CMIM and cap.nodes == ("TOP", "BOT")
    assert cap.params["w"] == pytest.approx(5e-6) and cap.params["l"] == pytest.approx(5e-6)
    plates = result.coupling_f[("BOT", "TOP")]
    assert plates < 0.1 * 25 * pdk.CMIM_F_PER_UM2


@pytest.mark.flow
def test_kpex_on_missing_top_cell_fails(wires_100, tmp_path):
    case, _ = wires_100
    with pytest.raises(PexError, match="kpex failed"):
        pex.run_pex(case.gds, "nosuch", tmp_path / "run")
