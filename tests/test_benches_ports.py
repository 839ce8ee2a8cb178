"""DUT shapes of the benches: the LNA core stand-in's six ports and a seven-port DUT with VAUX.

- The stand-in's decks (op, sp, noise, ac, two-tone tran, drift's op_nodes, reduce's nodes and
  an op with probes), rendered by the benches' own calls (run_deck replaced by a stub that keeps
  the deck), against tests/cases/bench_decks/: those files were rendered from
  tests/cases/bench_dut.spice (the stand-in's ports, in its order) before the benches took
  other DUT shapes, so the six-port decks stay byte for byte as they were.
- tests/cases/bench_dut_aux.spice (ports IN VAUX OUT VDD VSS VB VCAS): each of its decks is the
  six-port deck with one VAUX source (ideal or Norton) after VCAS, i(vaux) printed after
  i(vcas) and its own port order on the XDUT line; a bias without VAUX, or with VAUX for a
  six-port DUT, raises; PDC and Kirchhoff's sum count all three bias sources
  (tests/cases/op_print_aux.txt, written by hand: I_VDD 5 mA, VB 0.1 mA, VCAS -0.2 mA, VAUX
  0.4 mA delivered, ground 5.3 mA).
- flow: the seven-port DUT's operating point in ngspice (gate of the auxiliary device at VAUX,
  PDC and ground current), drift's node bench and reduce's node run on it.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from dalnac.benches import corner as corner_mod
from dalnac.benches import crosscheck, dc, drift, noise, reduce, sparams, two_tone
from dalnac.benches.crosscheck import ground_current_mismatch
from dalnac.benches.dc import DcResult, read_op, run_op
from dalnac.benches.drift import DriftError, read_currents
from dalnac.benches.netlist_prep import DUT_PORTS, NetlistError
from dalnac.benches.runner import BIAS_PINS, BenchError, bias_pins
from dalnac.benches.setup import Bench, check_bias
from dalnac.figures import Corner

CASES = Path(__file__).parent / "cases"
DECKS = CASES / "bench_decks"
DUT6, CELL6 = CASES / "bench_dut.spice", "bench_dut"
DUT7, CELL7 = CASES / "bench_dut_aux.spice", "bench_dut_aux"
PORTS7 = ("IN", "VAUX", "OUT", "VDD", "VSS", "VB", "VCAS")
BIAS6 = {"VB": 0.7, "VCAS": 1.2}
BIAS7 = {"VB": 0.7, "VCAS": 1.2, "VAUX": 0.45}
OP_AUX = CASES / "op_print_aux.txt"
TT = Corner("mos_tt", "res_typ", "cap_typ")
DECK_NAMES = ("op", "sp", "noise", "ac", "tran", "op_nodes", "nodes", "probes_op")

flow = pytest.mark.flow


class _Stop(Exception):
    pass


def render_decks(bench: Bench, monkeypatch, where: Path) -> dict[str, str]:
    """Every deck of DECK_NAMES as the benches render it (run_deck stubbed: no ngspice)."""
    decks: dict[str, str] = {}
    tag = [""]

    def stub(deck, run_dir, outputs, *, dut_text=None, timeout_s=None, name="bench"):
        decks[tag[0] + name] = deck
        raise _Stop

    for mod in (crosscheck, dc, drift, noise, reduce, sparams, two_tone):
        monkeypatch.setattr(mod, "run_deck", stub)
    calls = [("", lambda: dc.run_op(bench, where)),
             ("", lambda: sparams.run_sp(bench, where)),
             ("", lambda: noise.run_noise(bench, where)),
             ("", lambda: crosscheck.run_ac(bench, where)),
             ("", lambda: two_tone.run_level(bench, where, -30.0, two_tone.TranSettings())),
             ("", lambda: drift.run_op_nodes(bench, where, fold=False)),
             ("", lambda: reduce.run_node_voltages(bench, where, 4e9)),
             ("probes_", lambda: dc.run_op(bench, where, probes={
                 "id1": "@n.xdut.xm1.nsg13_lv_nmos[ids]", "vg1": "v(xdut.g)"}))]
    for prefix, call in calls:
        tag[0] = prefix
        with pytest.raises(_Stop):
            call()
    assert sorted(decks) == sorted(DECK_NAMES)
    return decks


@pytest.fixture
def decks6(tmp_path, monkeypatch):
    bench = Bench.from_files(DUT6, CELL6, TT, BIAS6, tmp_path / "b6")
    return render_decks(bench, monkeypatch, tmp_path / "x")


@pytest.fixture
def decks7(tmp_path, monkeypatch):
    bench = Bench.from_files(DUT7, CELL7, TT, BIAS7, tmp_path / "b7", ports=PORTS7)
    return render_decks(bench, monkeypatch, tmp_path / "x")


# ---- the stand-in's decks are the committed ones, byte for byte

@pytest.mark.parametrize("name", DECK_NAMES)
def test_six_port_decks_are_the_committed_ones(decks6, name):
    want = (DECKS / f"bench_dut_mos_tt_{name}.cir").read_bytes()
    assert decks6[name].encode() == want


def test_six_port_deck_comparison_fails_on_a_changed_value(tmp_path, monkeypatch):
    """A VCAS off by 1 mV changes the decks: the comparison above sees a bias value."""
    bench = Bench.from_files(DUT6, CELL6, TT, {"VB": 0.7, "VCAS": 1.199}, tmp_path / "b")
    decks = render_decks(bench, monkeypatch, tmp_path / "x")
    for name in DECK_NAMES:
        assert decks[name].encode() != (DECKS / f"bench_dut_mos_tt_{name}.cir").read_bytes()


# ---- a seven-port DUT: one VAUX source, its value, its place

def _expected_seven_port(six: str) -> str:
    """The six-port deck turned into the seven-port one by hand: cell and node order of the
    XDUT line, a VAUX source after VCAS (either form), i(vaux) after i(vcas)."""
    out = []
    for line in six.splitlines(keepends=True):
        if line.startswith("XDUT "):
            nodes = line.split()[1:-1]         # in out vdd <vss or 0> vb vcas
            assert nodes[:3] == ["in", "out", "vdd"] and nodes[4:] == ["vb", "vcas"]
            line = f"XDUT in vaux out vdd {nodes[3]} vb vcas {CELL7}\n"
        line = line.replace(" i(vcas) ", " i(vcas) i(vaux) ")
        out.append(line)
        if line.startswith("VCAS vcas 0 dc "):
            out.append("VAUX vaux 0 dc 0.45\n")
        elif line.startswith("RVCAS vcas 0 "):
            out.append("IVAUX 0 vaux dc 450\nRVAUX vaux 0 0.001 noisy=0\n")
    return "".join(out)


@pytest.mark.parametrize("name", DECK_NAMES)
def test_seven_port_deck_is_the_six_port_one_with_a_vaux_source(decks7, name):
    six = (DECKS / f"bench_dut_mos_tt_{name}.cir").read_text()
    assert decks7[name] == _expected_seven_port(six)
    sources = [ln.split()[0] for ln in decks7[name].splitlines()
               if ln.split()[:1] and ln.split()[0] in ("VB", "VCAS", "VAUX", "IVB", "IVCAS",
                                                       "IVAUX")]
    assert sources in (["VB", "VCAS", "VAUX"], ["IVB", "IVCAS", "IVAUX"])


def test_vaux_source_takes_the_vaux_value_in_any_case(tmp_path, monkeypatch):
    bench = Bench.from_files(DUT7, CELL7, TT, {"vaux": 0.3, "Vb": 0.7, "VCAS": 1.2, "VDD": 1.2},
                             tmp_path / "b", ports=tuple(p.lower() for p in PORTS7))
    assert bench.bias == {"VB": 0.7, "VCAS": 1.2, "VAUX": 0.3}
    decks = render_decks(bench, monkeypatch, tmp_path / "x")
    assert "\nVAUX vaux 0 dc 0.3\n" in decks["op"]
    assert "\nIVAUX 0 vaux dc 300\n" in decks["tran"]


# ---- bias pins and the bias dict

def test_bias_pins_of_each_shape():
    assert BIAS_PINS == ("VB", "VCAS", "VAUX")
    assert bias_pins(DUT_PORTS) == ("VB", "VCAS")
    assert bias_pins(PORTS7) == ("VB", "VCAS", "VAUX")
    assert bias_pins(("vaux", "in", "out", "vdd", "vss")) == ("VAUX",)
    for bad in (("IN", "OUT", "VDD", "VSS", "VX"), ("IN", "OUT", "VDD", "VB"),
                ("IN", "OUT", "VDD", "VSS", "VB", "vb")):
        with pytest.raises(BenchError):
            bias_pins(bad)


def test_check_bias_seven_ports():
    assert check_bias(BIAS7, PORTS7) == {"VB": 0.7, "VCAS": 1.2, "VAUX": 0.45}
    assert check_bias({"VAUX": 0.0, "VB": 1.2, "VCAS": 0.0, "VDD": 1.2}, PORTS7) == \
        {"VB": 1.2, "VCAS": 0.0, "VAUX": 0.0}
    for bad in (BIAS6,                                        # VAUX missing
                dict(BIAS7, VAUX=-0.01), dict(BIAS7, VAUX=1.21),  # just outside 0..VDD
                dict(BIAS7, VAUX=True), dict(BIAS7, VAUX="0.45"), dict(BIAS7, VAUX=math.nan),
                dict(BIAS7, vaux=0.45),                       # named twice
                dict(BIAS7, VDD=1.1), dict(BIAS7, VX=0.5)):
        with pytest.raises(BenchError):
            check_bias(bad, PORTS7)


def test_check_bias_six_ports_refuses_vaux():
    assert check_bias(BIAS6) == check_bias(BIAS6, DUT_PORTS) == BIAS6
    with pytest.raises(BenchError, match="bias pins"):
        check_bias(BIAS7)
    with pytest.raises(BenchError, match="bias pins"):
        check_bias(BIAS7, DUT_PORTS)


def test_bench_refuses_a_bias_that_is_not_the_duts(tmp_path):
    with pytest.raises(BenchError, match="VAUX"):
        Bench.from_files(DUT7, CELL7, TT, BIAS6, tmp_path / "a", ports=PORTS7)
    with pytest.raises(BenchError, match="bias pins"):
        Bench.from_files(DUT6, CELL6, TT, BIAS7, tmp_path / "b")
    # a bench put together by hand is checked when it renders
    six = Bench.from_files(DUT6, CELL6, TT, BIAS6, tmp_path / "c")
    with pytest.raises(BenchError, match="bias pins"):
        Bench(prepared=six.prepared, corner=TT, bias=BIAS7).context()
    # the netlist's ports must be the ports given
    with pytest.raises(NetlistError, match="ports"):
        Bench.from_files(DUT7, CELL7, TT, BIAS6, tmp_path / "d")
    with pytest.raises(NetlistError, match="ports"):
        Bench.from_files(DUT6, CELL6, TT, BIAS7, tmp_path / "e", ports=PORTS7)


def test_run_corner_refuses_a_missing_vaux_before_any_run(tmp_path):
    with pytest.raises(BenchError, match="VAUX"):
        corner_mod.run_corner(DUT7, CELL7, TT, BIAS6, tmp_path / "run", ports=PORTS7)
    with pytest.raises(BenchError, match="bias pins"):
        corner_mod.run_corner(DUT6, CELL6, TT, BIAS7, tmp_path / "run6")
    assert not (tmp_path / "run" / "op").exists() and not (tmp_path / "run6" / "op").exists()


def _fake_run_corner(dut, cell, corner, bias, run_dir, jobs=1, **kwargs):
    """Stands in for run_corner in a worker process: returns the ports it was given."""
    return kwargs["ports"]


def test_run_corners_passes_the_ports(tmp_path, monkeypatch):
    monkeypatch.setattr(corner_mod, "run_corner", _fake_run_corner)
    assert corner_mod.run_corners(DUT7, CELL7, [TT], BIAS7, tmp_path, workers=1,
                                  ports=PORTS7) == [PORTS7]
    assert corner_mod.run_corners(DUT6, CELL6, [TT], BIAS6, tmp_path, workers=1) == [DUT_PORTS]


# ---- PDC and Kirchhoff's sum over three bias sources (hand-written print file)

def test_pdc_sums_three_bias_sources():
    r = read_op(OP_AUX, ports=PORTS7)
    assert r.i_bias == pytest.approx({"VB": 1e-4, "VCAS": -2e-4, "VAUX": 4e-4}, rel=1e-12)
    assert list(r.i_bias) == ["VB", "VCAS", "VAUX"]
    assert r.i_vb == pytest.approx(1e-4) and r.i_vcas == pytest.approx(-2e-4)
    # 1.2 V x (5 + 0.1 - 0.2 + 0.4) mA; without VAUX it would be 5.88, with |VCAS| 6.84
    assert r.pdc_mw == pytest.approx(6.36, rel=1e-12)
    assert r.pdc_supply_mw == pytest.approx(6.0, rel=1e-12)
    assert ground_current_mismatch(r) == pytest.approx(0.0, abs=1e-12)


def test_six_port_read_of_the_same_file_leaves_vaux_out():
    r = read_op(OP_AUX)                          # the stand-in's ports: VB and VCAS only
    assert set(r.i_bias) == {"VB", "VCAS"}
    assert r.pdc_mw == pytest.approx(1.2 * (5e-3 + 1e-4 - 2e-4) * 1e3, rel=1e-12)
    # the ground current then misses VAUX's 0.4 mA
    assert ground_current_mismatch(r) == pytest.approx(4e-4 / 5e-3, rel=1e-9)


def test_seven_port_read_without_vaux_raises(tmp_path):
    f = tmp_path / "op.txt"
    f.write_text("".join(ln for ln in OP_AUX.read_text().splitlines(keepends=True)
                         if not ln.startswith("i(vaux)")))
    with pytest.raises(BenchError, match="i\\(vaux\\)"):
        read_op(f, ports=PORTS7)
    assert read_op(f).pdc_mw == pytest.approx(1.2 * 4.9)


def test_dc_result_without_a_pin_raises_instead_of_zero():
    r = DcResult(i_vdd=1e-3, i_gnd=1e-3, v_out=0.6, pdc_supply_mw=1.2, pdc_mw=1.2,
                 i_bias={"VAUX": 0.0})
    with pytest.raises(BenchError, match="VB"):
        r.i_vb
    with pytest.raises(BenchError, match="VCAS"):
        r.i_vcas
    legacy = DcResult(i_vdd=1e-3, i_vb=1e-9, i_vcas=2e-9, i_gnd=1e-3, v_out=0.6,
                      pdc_supply_mw=1.2, pdc_mw=1.2)
    assert legacy.i_bias == {"VB": 1e-9, "VCAS": 2e-9}
    with pytest.raises(TypeError):
        DcResult(i_vdd=1e-3, i_vb=1e-9, i_gnd=1e-3, v_out=0.6, pdc_supply_mw=1.2,
                 pdc_mw=1.2, i_bias={"VB": 1e-9})


def test_drift_currents_sum_three_bias_sources():
    cur = read_currents(OP_AUX, PORTS7)
    assert cur == pytest.approx({"vdd": 5e-3, "vb": 1e-4, "vcas": -2e-4, "vaux": 4e-4,
                                 "gnd": 5.3e-3}, rel=1e-12)
    with pytest.raises(DriftError, match="ground current"):
        read_currents(OP_AUX)                    # six ports: VAUX's 0.4 mA unaccounted


# ---- flow: the seven-port DUT in ngspice

@flow
def test_seven_port_operating_point(tmp_path):
    bench = Bench.from_files(DUT7, CELL7, TT, BIAS7, tmp_path / "b", ports=PORTS7)
    r = run_op(bench, tmp_path / "op", probes={"v_ga": "v(xdut.ga)", "v_g": "v(xdut.g)",
                                               "v_cas": "v(vcas)"})
    # each gate sits at its own bias pin's voltage (RA, RB carry gate leakage only)
    assert r.probes["v_ga"] == pytest.approx(0.45, abs=1e-6)
    assert r.probes["v_g"] == pytest.approx(0.7, abs=1e-6)
    assert r.probes["v_cas"] == pytest.approx(1.2, abs=1e-9)
    assert set(r.i_bias) == {"VB", "VCAS", "VAUX"}
    assert all(abs(i) < 1e-7 for i in r.i_bias.values())
    assert r.pdc_mw == pytest.approx(1.2e3 * (r.i_vdd + sum(r.i_bias.values())), rel=1e-12)
    assert ground_current_mismatch(r) < corner_mod.KCL_REL
    assert 1.0 < r.pdc_mw < 12.0


@flow
def test_seven_port_drift_and_node_voltages(tmp_path):
    # one netlist on both sides of the drift gate: no drift, every device matched
    res = drift.run_drift(DUT7, DUT7, CELL7, TT, BIAS7, tmp_path / "drift", ports=PORTS7)
    assert res.ok and len(res.rows) == 3
    assert res.i_supply_ext == pytest.approx(res.i_supply_sch, rel=1e-9)
    bench = Bench.from_files(DUT7, CELL7, TT, BIAS7, tmp_path / "b", merge_parallel=False,
                             ports=PORTS7)
    volts = reduce.run_node_voltages(bench, tmp_path / "nodes", 4e9)
    assert volts.dc["VAUX"] == pytest.approx(0.45, abs=1e-9)
    assert volts.dc["ga"] == pytest.approx(0.45, abs=1e-6)
    merged = reduce.merge_fingers(bench.prepared, volts)
    assert merged.prepared.ports == list(PORTS7)
