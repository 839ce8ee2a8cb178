"""S11 of lna_core_small from ngspice's .sp on its extracted (RC) netlist against the hand model
of its input network (dalnac.designs.sizing.input_impedance), at both band edges and 4 GHz,
mos_tt/res_typ/cap_typ.

The hand model takes the drawn elements at the kit's typical values, the unit fingers'
small-signal constants (hand_model FINGER_CS, FINGER_CG) and, from the extraction, each net's
capacitance to AC ground and between nets and the wiring resistance in series with each branch
(:func:`_extracted`). The disagreement is |Z_hand - Z_sim| / |Z_sim| of the input impedance.

Measured on the RC extraction of the working tree (flow steps gen,pex into a scratch build,
then ``PDK=ihp-sg13g2 .venv/bin/python tests/test_s11_hand.py <build>/lna_core_small/flow.json``,
which prints the table below; disagreement in %). The same command on the flow.json of the
clean_flow fixture's copy (gen,drc,lvs,guard,pex) printed the same table:

    case          3.1 GHz  4.0 GHz  4.8 GHz
    clean           0.08     0.13     0.19
    Cin x 2         6.58     5.32     4.64      Cin / 2     13.09    10.36     8.75
    Rb x 2          9.62     9.36     9.08      Rb / 2      13.58    13.47    13.31
    Rf x 2         41.05    38.61    36.14      Rf / 2      28.20    28.16    27.92
    Cf x 2          3.81     2.92     2.42      Cf / 2       7.29     5.53     4.45
    RL x 2          4.21     4.20     4.18      RL / 2       6.15     5.90     5.64
    c_gate x 2     10.37    12.79    14.63      c_gate / 2   5.53     7.11     8.48

TOL = 2 % sits between the clean model's worst (0.19 %) and the weakest factor-of-two case's
worst (Cf x 2, 3.81 %). Under the former 15 % every case but Rf x 2 and Rf / 2 would pass.
"""
from __future__ import annotations

from collections import Counter, defaultdict
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dalnac import pdk
from dalnac.benches.setup import Bench
from dalnac.benches.sparams import run_sp
from dalnac.designs import lna_core_small as design
from dalnac.designs.sizing import InputNetwork, input_impedance, input_network, size_core
from dalnac.figures import Corner
from dalnac.signoff import pex

pytestmark = pytest.mark.xdist_group("clean_flow")
"""Its tests share the session's clean flow copy (conftest.clean_flow): one test process
runs them all (make test, --dist loadgroup), so the copy is made once."""

F_HZ = (3.1e9, 4.0e9, 4.8e9)
"""Both band edges and the middle of the band, Hz (points of the .sp grid)."""
TOL = 0.02
"""Largest |Z_hand - Z_sim| / |Z_sim| the clean hand model may show at any of F_HZ."""
CORNER = Corner("mos_tt", "res_typ", "cap_typ")
AC_GROUND = frozenset({"VSS", "VDD", "VB", "VCAS"})
"""Nets of the core held at AC ground by the bench (supply, bias sources, substrate)."""
COUPLING_FIELD = {frozenset({"IN", "G1"}): "cin", frozenset({"G1", "X"}): "c_gd",
                  frozenset({"G1", "OUT"}): "c_go", frozenset({"G1", "F"}): "c_gf",
                  frozenset({"F", "OUT"}): "cf", frozenset({"X", "OUT"}): "c_xo"}
"""The hand model's field each coupling between two signal nets adds to."""
GROUND_FIELD = {"IN": "c_pad", "G1": "c_plate", "F": "c_fnode", "X": "c_x", "OUT": "c_out"}
"""The hand model's field each signal net's capacitance to AC ground adds to."""


def _off(z_hand: complex, z_sim: complex) -> float:
    return abs(z_hand - z_sim) / abs(z_sim)


def _worst(net: InputNetwork, z_sim: dict[float, complex]) -> float:
    return max(_off(input_impedance(net, f), z_sim[f]) for f in F_HZ)


# ------------------------------------------------------------ the extraction's inputs

def _terminal(parsed: pex.PexNetlist, model: str, nets: set[str], net: str) -> str:
    """The node on ``net`` of the one ``model`` device whose terminals reach exactly ``nets``
    (the substrate terminal of an rppd left out)."""
    found = []
    for d in parsed.devices:
        if d.model != model:
            continue
        ends = {t: n for t, n in d.terminals() if t != "bn"}
        if {pex.net_of_node(n) for n in ends.values()} == nets:
            found += [n for n in ends.values() if pex.net_of_node(n) == net]
    assert len(found) == 1, f"expected one {model} between {sorted(nets)}, found {found}"
    return found[0]


def _mean_resistance(resistors: list[pex.Parasitic], ref: str, nodes: Counter) -> float:
    """Resistance, ohm, from ``ref`` to a group of nodes that draw equal currents (each node
    weighted by its count): the mean potential of the group per ampere,
    sum_ij w_i w_j G_ij / (sum w)^2 with G_ij = (R_ri + R_rj - R_ij) / 2."""
    pairs = pex.pair_resistances(resistors, [ref, *nodes])
    r = lambda a, b: 0.0 if a == b else pairs[(a, b) if a < b else (b, a)]
    total = sum(nodes.values())
    g = sum(wi * wj * (r(ref, i) + r(ref, j) - r(i, j)) / 2
            for i, wi in nodes.items() for j, wj in nodes.items())
    return g / total ** 2


def _star(resistors: list[pex.Parasitic], a: str, b: str, c: str) -> tuple[float, float, float]:
    """Legs (a, b, c), ohm, of the star with the three nodes' pairwise resistances."""
    p = pex.pair_resistances(resistors, [a, b, c])
    r = lambda x, y: p[(x, y) if x < y else (y, x)]
    ab, ac, bc = r(a, b), r(a, c), r(b, c)
    return (ab + ac - bc) / 2, (ab + bc - ac) / 2, (ac + bc - ab) / 2


def _short(nodes, name: str) -> list[pex.Parasitic]:
    """Zero-ohm resistors tying ``nodes`` to one node ``name``."""
    return [pex.Parasitic("R", f"short_{name}_{i}", name, n, 0.0) for i, n in enumerate(nodes)]


def _extracted(net: InputNetwork, parsed: pex.PexNetlist) -> InputNetwork:
    """``net`` with the extraction's capacitances and wiring resistances added. Every
    capacitance between two nets that are not both AC ground lands in a field (an unknown
    pair fails the test); resistances are effective resistances of each net's extracted
    resistor network between the device terminals (pin nodes where the branch ends on a pin).
    Left out: the wires of X (M1's drains to M2's sources), of VCAS (the cascode's gates), of
    IN (pin to Cin) and the leg from M2's drains to OUT's branch point. Setting every resistor
    of one net to 1 milliohm in a copy of the RC netlist moved the simulated Zin by at most
    0.19 % (X), 0.32 % (VCAS) and 0.06 % (IN) over F_HZ; the drain leg was not measured apart
    (all of OUT's resistors: 0.53 %)."""
    assert parsed.mode == "RC", parsed.mode
    adds: dict[str, float] = defaultdict(float)
    for (a, b), c in parsed.cap_between_f.items():
        if a in AC_GROUND and b in AC_GROUND:
            continue
        if a in AC_GROUND or b in AC_GROUND:
            signal = b if a in AC_GROUND else a
            assert signal in GROUND_FIELD, f"capacitance from {signal} to AC ground: no field"
            adds[GROUND_FIELD[signal]] += c
        else:
            pair = frozenset({a, b})
            assert pair in COUPLING_FIELD, f"coupling {a}-{b}: no field in the hand model"
            adds[COUPLING_FIELD[pair]] += c

    by_net: dict[str, list[pex.Parasitic]] = defaultdict(list)
    for r in parsed.resistors:
        by_net[pex.net_of_node(r.a)].append(r)
    cin = _terminal(parsed, pdk.CMIM, {"IN", "G1"}, "G1")
    rf_g, rf_f = (_terminal(parsed, pdk.RPPD, {"G1", "F"}, x) for x in ("G1", "F"))
    rb_g, rb_vb = (_terminal(parsed, pdk.RPPD, {"G1", "VB"}, x) for x in ("G1", "VB"))
    cf_f, cf_o = (_terminal(parsed, pdk.CMIM, {"F", "OUT"}, x) for x in ("F", "OUT"))
    rl_o, rl_vdd = (_terminal(parsed, pdk.RPPD, {"OUT", "VDD"}, x) for x in ("OUT", "VDD"))
    m1 = [d for d in parsed.devices if d.model == pdk.NMOS and pex.net_of_node(d.nodes[1]) == "G1"]
    m2 = [d for d in parsed.devices if d.model == pdk.NMOS
          and pex.net_of_node(d.nodes[1]) == "VCAS"]
    assert len(m1) == len(m2) == size_core().nf1, (len(m1), len(m2))
    gates = Counter(d.nodes[1] for d in m1)
    sources = Counter(n for d in m1 for n in (d.nodes[0], d.nodes[2])
                      if pex.net_of_node(n) == "VSS")
    drains2 = [n for d in m2 for n in (d.nodes[0], d.nodes[2]) if pex.net_of_node(n) == "OUT"]
    assert sum(sources.values()) == len(m1) and len(drains2) == len(m2)

    # G1: a star from Cin's plate to Rb, Rf and the gates
    plate, leg_rb, leg_rf = _star(by_net["G1"], cin, rb_g, rf_g)
    to_gates = _mean_resistance(by_net["G1"], cin, gates) - plate
    # OUT: a star from the cascode's drains (tied) to RL and Cf
    out = by_net["OUT"] + _short(drains2, "M2_DRAINS")
    _, leg_rl, leg_cf = _star(out, "M2_DRAINS", rl_o, cf_o)
    pin = lambda name, node: pex.pair_resistances(by_net[name], [name, node])[
        tuple(sorted((name, node)))]
    return replace(
        net, **{k: getattr(net, k) + v for k, v in adds.items()},
        r_plate=plate, r_gate_wire=to_gates,
        r_b_wire=leg_rb + pin("VB", rb_vb),
        r_f_wire=leg_rf + pex.pair_resistances(by_net["F"], [rf_f, cf_f])[
            tuple(sorted((rf_f, cf_f)))] + leg_cf,
        r_l_wire=leg_rl + pin("VDD", rl_vdd),
        r_source=_mean_resistance(by_net["VSS"], "VSS", sources))


# ------------------------------------------------------------------ fixtures

def _rc_netlist(flow: dict) -> Path:
    """The RC netlist the flow's pex step wrote (flow.json as a dict)."""
    st = flow["steps"]["pex"]
    assert st["ok"] is True, f"extraction did not run: {st['summary']}\n{flow.get('log', '')}"
    assert st["data"]["mode"] == "RC", st["data"]["mode"]
    path = Path(st["data"]["netlist"])
    assert path.is_file(), path
    return path


def _simulated(rc_netlist: Path, work: Path) -> dict[float, complex]:
    """Zin, ohm, at each of F_HZ from one .sp run on the RC netlist in ``work``."""
    bench = Bench.from_files(rc_netlist, design.NAME, CORNER, design.bias(), work / "dut",
                             internal_ports=design.INTERNAL_NETS)
    net = run_sp(bench, work / "sp").network
    out = {}
    for f in F_HZ:
        i = int(np.argmin(np.abs(net.f - f)))
        assert abs(net.f[i] - f) < 1.0, f"{f} Hz is not on the .sp grid"
        g = net.s[i, 0, 0]
        out[f] = 50.0 * (1 + g) / (1 - g)
    return out


def _hand(rc_netlist: Path) -> InputNetwork:
    return _extracted(input_network(size_core()), pex.parse_extracted(rc_netlist, mode="RC"))


@pytest.fixture(scope="module")
def rc_netlist(clean_flow) -> Path:
    return _rc_netlist(clean_flow)


@pytest.fixture(scope="module")
def z_sim(rc_netlist, tmp_path_factory) -> dict[float, complex]:
    return _simulated(rc_netlist, tmp_path_factory.mktemp("s11_rc"))


@pytest.fixture(scope="module")
def hand(rc_netlist) -> InputNetwork:
    return _hand(rc_netlist)


# --------------------------------------------------------------------- tests

@pytest.mark.flow
def test_s11_matches_hand_model(z_sim, hand):
    for f in F_HZ:
        z_hand = input_impedance(hand, f)
        assert _off(z_hand, z_sim[f]) < TOL, (f, z_hand, z_sim[f])
        g_hand = (z_hand - 50) / (z_hand + 50)
        g_sim = (z_sim[f] - 50) / (z_sim[f] + 50)
        assert 20 * np.log10(abs(g_hand)) == pytest.approx(20 * np.log10(abs(g_sim)), abs=0.5)
        assert np.sign(z_hand.imag) == np.sign(z_sim[f].imag) == -1  # capacitive, as the model says


FACTORS = (2.0, 0.5)
ELEMENTS = ("cin", "rb", "rf", "cf", "rl", "c_gate")
"""The hand model's elements each scaled by each of FACTORS in turn."""


@pytest.mark.flow
@pytest.mark.parametrize("factor", FACTORS)
@pytest.mark.parametrize("field", ELEMENTS)
def test_tolerance_catches_a_factor_of_two(z_sim, hand, field, factor):
    """The element ``field`` of the hand model scaled by ``factor`` lands outside TOL at one
    of the three frequencies at least."""
    wrong = replace(hand, **{field: getattr(hand, field) * factor})
    assert _worst(wrong, z_sim) > TOL


def test_input_impedance_takes_sizes_or_network():
    """The sizes' own hand model (no wiring) is the same whether given as sizes or network."""
    s = size_core()
    assert input_impedance(s, 4e9) == input_impedance(input_network(s), 4e9)


def test_extracted_fails_on_an_unknown_coupling():
    """A coupling between two signal nets the hand model has no field for stops _extracted."""
    parsed = pex.PexNetlist(path=Path("none"), subckt=design.NAME, ports=(), mode="RC",
                            capacitors=[pex.Parasitic("C", "c1", "IN", "X", 1e-15)])
    with pytest.raises(AssertionError, match="IN-X|X-IN"):
        _extracted(input_network(size_core()), parsed)


def test_worst_is_the_largest_disagreement():
    """_worst takes the largest of the three disagreements, whichever frequency has it."""
    net = input_network(size_core())
    exact = {f: input_impedance(net, f) for f in F_HZ}
    for far, near in ((F_HZ[0], F_HZ[-1]), (F_HZ[-1], F_HZ[0])):
        z = {**exact, far: exact[far] * 1.10, near: exact[near] * 1.01}
        assert _worst(net, z) == pytest.approx(0.10 / 1.10)


def _r(a: str, b: str, ohm: float) -> pex.Parasitic:
    return pex.Parasitic("R", f"R{a}{b}", a, b, ohm)


def test_star_legs_from_pairwise_resistances():
    """Legs 1, 2 and 3 ohm from a hub: the pairs 3, 4, 5 ohm give them back, in any order."""
    rs = [_r("h", "a", 1.0), _r("h", "b", 2.0), _r("h", "c", 3.0)]
    assert _star(rs, "a", "b", "c") == pytest.approx((1.0, 2.0, 3.0))
    assert _star(rs, "c", "a", "b") == pytest.approx((3.0, 1.0, 2.0))


def test_mean_resistance_weights_the_nodes():
    """A 1 ohm trunk to two 2 ohm legs: 1 + 1 ohm with equal weights; with weights 1 and 3 the
    currents are 1/4 and 3/4 A, the potentials 1.5 and 2.5 V, their weighted mean 2.25 V."""
    rs = [_r("r", "t", 1.0), _r("t", "a", 2.0), _r("t", "b", 2.0)]
    assert _mean_resistance(rs, "r", Counter({"a": 1, "b": 1})) == pytest.approx(2.0)
    assert _mean_resistance(rs, "r", Counter({"a": 1, "b": 3})) == pytest.approx(2.25)
    assert _mean_resistance(rs, "r", Counter({"a": 3, "b": 1})) == pytest.approx(2.25)


def main(argv: list[str]) -> int:
    """Print the disagreement of the clean and of each scaled hand model at F_HZ, %, for the
    flow.json given (one .sp run in a temporary folder)."""
    import json
    import tempfile

    rc = _rc_netlist(json.loads(Path(argv[1]).read_text()))
    with tempfile.TemporaryDirectory() as work:
        z = _simulated(rc, Path(work))
    h = _hand(rc)
    row = lambda net: "  ".join(f"{100 * _off(input_impedance(net, f), z[f]):6.2f}" for f in F_HZ)
    print("case            " + "  ".join(f"{f / 1e9:4.1f} GHz" for f in F_HZ))
    print(f"clean           {row(h)}")
    for field in ELEMENTS:
        for factor in FACTORS:
            wrong = replace(h, **{field: getattr(h, field) * factor})
            print(f"{field:>7} x {factor:<5} {row(wrong)}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv))
