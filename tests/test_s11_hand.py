"""S11 of lna_core_small at 4 GHz from ngspice's .sp against the hand model of its input
network (dalnac.designs.sizing.input_impedance), on the schematic netlist at mos_tt.

The tolerance (15 % of |Zin|) is shown to catch a factor of 2 in Rf, Cin, gm or Rb: each
such error in the hand model lands outside it."""
from __future__ import annotations

from dataclasses import replace

import numpy as np
import pytest

from dalnac.benches.setup import Bench
from dalnac.benches.sparams import run_sp
from dalnac.designs import lna_core_small as design
from dalnac.designs.sizing import input_impedance, size_core
from dalnac.figures import Corner
from dalnac.netlist import emit

F_HZ = 4e9
TOL = 0.15


def _off(z_hand: complex, z_sim: complex) -> float:
    return abs(z_hand - z_sim) / abs(z_sim)


@pytest.fixture(scope="module")
def z_sim(tmp_path_factory) -> complex:
    d = tmp_path_factory.mktemp("s11")
    _, spice = emit(design.build(), d / "build")
    bench = Bench.from_files(spice, design.NAME, Corner("mos_tt", "res_typ", "cap_typ"),
                             design.bias(), d / "work")
    net = run_sp(bench, d / "sp").network
    i = int(np.argmin(np.abs(net.f - F_HZ)))
    assert abs(net.f[i] - F_HZ) < 1.0, "4 GHz is on the .sp grid"
    g = net.s[i, 0, 0]
    return 50.0 * (1 + g) / (1 - g)


@pytest.mark.flow
def test_s11_matches_hand_model(z_sim):
    s = size_core()
    z_hand = input_impedance(s, F_HZ)
    assert _off(z_hand, z_sim) < TOL, (z_hand, z_sim)
    g_hand = (z_hand - 50) / (z_hand + 50)
    g_sim = (z_sim - 50) / (z_sim + 50)
    assert 20 * np.log10(abs(g_hand)) == pytest.approx(20 * np.log10(abs(g_sim)), abs=2.0)
    assert np.sign(z_hand.imag) == np.sign(z_sim.imag) == -1  # capacitive, as the model says


@pytest.mark.flow
@pytest.mark.parametrize("field,factor", [("rf", 2.0), ("rf", 0.5), ("cin", 0.5), ("gm1", 2.0), ("rb", 0.5),
                                          ("gm1", 0.5)])
def test_tolerance_catches_a_factor_of_two(z_sim, field, factor):
    s = size_core()
    wrong = replace(s, **{field: getattr(s, field) * factor})
    assert _off(input_impedance(wrong, F_HZ), z_sim) > TOL
