"""The two-dimensional field solve (dalnac.inductor.field2d) against closed forms, and the spiral
model's capacitance closed forms (dalnac.inductor.capacitance) held to that solve.

The solve is checked on cases with a known answer: the parallel-plate limit in the kit's stack,
a zero-thickness microstrip in air (E. Hammerstad and O. Jensen, "Accurate models for microstrip
computer-aided design", IEEE MTT-S Int. Microwave Symp. Digest, 1980) and two coplanar
zero-thickness strips without ground (conformal mapping, C / eps0 = K(k') / K(k), k = s /
(s + 2 w)). Then each closed form of capacitance.py is recomputed from the solve at the ends of
its fitted range and must stay within capacitance.FIT_REL_TOL; doubling or halving a
coefficient must break that.

The held-to-the-solve cases run at mesh scale 2 (spacing 0.04 um at the edges, growth 0.15):
on these quantities it is within 0.25 % of mesh scale 1 (the converged default, itself within
0.06 % of a mesh halved again); mesh scale 3 is 0.63 % off. Lengths in um, capacitances in F/um.
"""
from __future__ import annotations

import math

import numpy as np
import pytest
from scipy.special import ellipk

from dalnac.inductor import capacitance, field2d

EPS0 = 8.8541878128e-18
"""F/um."""
MESH = 2.0
"""Mesh scale of the held-to-the-solve cases (see the module docstring)."""
ITF_LAYERS = [(0.0, 0.4, 8.85), (0.4, 0.8, 3.95), (0.8, 0.84, 6.5), (0.84, 14.63, 4.1),
              (14.63, 15.03, 6.6), (15.03, 20.03, 1.0)]
"""The kit ITF's dielectrics bottom up (Trench, fox, nitride, dummyOx to oxTopMetal2 merged,
nitTop, air), um, er: written out from the ITF's entries."""
HAND_T_OVER_ER = {"TopMetal1": 0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + (6.83 - 0.84) / 4.1,
                  "TopMetal2": 0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + (11.63 - 0.84) / 4.1}
"""Sum of t / er from the silicon to each metal's bottom, um, summed by hand."""


# ---- the solver on cases with a known answer ---------------------------------------------

def test_stack_is_the_itf() -> None:
    layers, metals = field2d.stack()
    assert np.allclose(layers, ITF_LAYERS, atol=1e-9)
    assert metals["TopMetal1"] == pytest.approx((6.83, 8.83))
    assert metals["TopMetal2"] == pytest.approx((11.63, 14.63))


@pytest.mark.parametrize("metal", ["TopMetal1", "TopMetal2"])
def test_parallel_plate_limit(metal: str) -> None:
    """Under the middle of a strip 100 um wide the silicon's charge density is eps0 / sum(t/er);
    capacitance.py's area term is the same number."""
    layers, metals = field2d.stack()
    c, (x, _z, q) = field2d.solve([(-50.0, 50.0, *metals[metal])], layers, mesh=MESH,
                                  charges=True)
    i = int(np.argmin(np.abs(x)))
    density = -q[0, i, 0] / ((x[i + 1] - x[i - 1]) / 2)
    plate = EPS0 / HAND_T_OVER_ER[metal]
    assert density == pytest.approx(plate, rel=1e-4, abs=0)
    assert capacitance.area_f_per_um2(metal) == pytest.approx(plate, rel=1e-6, abs=0)
    assert c[0, 0] > plate * 100


def hammerstad_jensen_c_over_eps0(u: float) -> float:
    """C / eps0 of a zero-thickness microstrip w / h = u in air: eta0 / Z01(u), Z01 of
    Hammerstad and Jensen (1980), stated accurate to 0.03 % for u <= 1000."""
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    return 2 * math.pi / math.log(f / u + math.sqrt(1 + (2 / u) ** 2))


@pytest.mark.parametrize("u", [1.0, 2.0, 5.0, 10.0])
def test_microstrip_in_air(u: float) -> None:
    h = 10.0
    c = field2d.solve([(-u * h / 2, u * h / 2, h, h)], [], mesh=MESH)
    assert c[0, 0] / EPS0 == pytest.approx(hammerstad_jensen_c_over_eps0(u), rel=5e-3, abs=0)


@pytest.mark.parametrize("w, s", [(8.0, 5.5), (20.0, 3.0)])
def test_coplanar_strips_without_ground(w: float, s: float) -> None:
    k = s / (s + 2 * w)
    rects = [(-s / 2 - w, -s / 2, 0.0, 0.0), (s / 2, s / 2 + w, 0.0, 0.0)]
    c = field2d.solve(rects, [], z_lo=-field2d.MARGIN_UM, ground=False)
    assert -c[0, 1] / EPS0 == pytest.approx(ellipk(1 - k * k) / ellipk(k * k), rel=3e-3, abs=0)
    assert np.allclose(c.sum(axis=1), 0.0, atol=1e-6 * c[0, 0])


def test_bundle_matrix_is_symmetric() -> None:
    c = field2d.maxwell(field2d.bundle("TopMetal2", 5.0, 3.0, 4), mesh=MESH)
    cg, cc = field2d.branches(c)
    assert np.allclose(c, c.T, rtol=1e-9, atol=0.0)
    assert np.all(cg > 0) and np.all(cc[~np.eye(4, dtype=bool)] > 0)
    assert np.allclose(cg, cg[::-1], rtol=1e-9)                  # mirrored bundle
    assert cc[0, 1] > cc[0, 2] > cc[0, 3]


@pytest.mark.parametrize("call", [
    lambda: field2d.maxwell([(0.0, 5.0, "TopMetal2"), (4.0, 9.0, "TopMetal2")]),
    lambda: field2d.maxwell([(0.0, 5.0, "TopMetal2"), (5.0, 9.0, "TopMetal2")]),
    lambda: field2d.maxwell([(0.0, 5.0, "TopMetal3")]),
    lambda: field2d.maxwell([(5.0, 5.0, "TopMetal2")]),
    lambda: field2d.maxwell([(5.0, 4.0, "TopMetal2")]),
    lambda: field2d.maxwell([]),
    lambda: field2d.maxwell([(0.0, 5.0, "TopMetal2")], mesh=0.0),
    lambda: field2d.solve([(0.0, 1.0, 2.0, 1.0)], ITF_LAYERS),
    lambda: field2d.solve([(0.0, 1.0, 0.0, 1.0)], ITF_LAYERS),
    lambda: field2d.solve([(0.0, 1.0, 5.0, 700.0)], ITF_LAYERS),
    lambda: field2d.bundle("TopMetal2", 0.0, 2.0, 3),
    lambda: field2d.bundle("TopMetal2", 5.0, 0.0, 3),
    lambda: field2d.bundle("TopMetal2", 5.0, 2.0, 0),
], ids=["overlap", "touch", "no-such-metal", "zero-width", "negative-width", "no-conductor",
        "zero-mesh", "negative-thickness", "on-the-ground", "above-the-domain", "bundle-w",
        "bundle-s", "bundle-n"])
def test_bad_input_raises(call) -> None:
    with pytest.raises(ValueError):
        call()


# ---- capacitance.py's closed forms held to the solve -------------------------------------

GAPS = [(2.0, 2.1), (2.0, 5.5), (20.0, 2.1), (20.0, 5.5)]
WIDTHS = [2.0, 20.0]


@pytest.fixture(scope="module")
def solved() -> dict:
    """The solve's values at the ends of the fitted ranges, F/um."""
    return {
        "gap": {ws: field2d.inner_gap(*ws, mesh=MESH) for ws in GAPS},
        "edge": {(m, w): field2d.edge_fringe(m, w, mesh=MESH)
                 for m in ("TopMetal2", "TopMetal1") for w in WIDTHS},
        "cross": {w: field2d.crossing_fringe(w, mesh=MESH) for w in WIDTHS},
        "plate": field2d.plate_term(),
        "t": field2d.stack()[1]["TopMetal2"][1] - field2d.stack()[1]["TopMetal2"][0],
    }


def errors(solved: dict) -> dict[str, float]:
    """Largest relative error of each closed form of capacitance.py against the solve."""
    def worst(pairs) -> float:
        return max(abs(model / solve - 1) for model, solve in pairs)

    gap, edge = solved["gap"], solved["edge"]
    out = {
        "c_tt": worst((capacitance.c_tt(w, s, solved["t"]), gap[w, s][0]) for w, s in GAPS),
        "c_shielded_edge": worst((capacitance.c_shielded_edge(s), gap[w, s][1])
                                 for w, s in GAPS),
    }
    for metal in ("TopMetal2", "TopMetal1"):
        out[f"c_free_edge {metal}"] = worst((capacitance.c_free_edge(metal, w), edge[metal, w])
                                            for w in WIDTHS)
    # a crossing of two strips w wide: plate w^2 plus two edges of each 2-D case, w long
    out["c_cross"] = worst((capacitance.c_cross(w * w, 4 * w),
                            solved["plate"] * w * w + 2 * w * sum(solved["cross"][w]))
                           for w in WIDTHS)
    return out


@pytest.mark.parametrize("form", ["c_tt", "c_shielded_edge", "c_free_edge TopMetal2",
                                  "c_free_edge TopMetal1", "c_cross"])
def test_closed_form_within_tolerance(solved: dict, form: str) -> None:
    assert errors(solved)[form] <= capacitance.FIT_REL_TOL


def _scaled(values: tuple, index: int, factor: float) -> tuple:
    return tuple(v * factor if k == index else v for k, v in enumerate(values))


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("constant, form", [
    ("TT_FIT", "c_tt"), ("SH_FIT", "c_shielded_edge"), ("F_FIT TopMetal2", "c_free_edge TopMetal2"),
    ("F_FIT TopMetal1", "c_free_edge TopMetal1"), ("CROSS_FRINGE_F_PER_UM", "c_cross")])
def test_scaled_coefficient_fails(solved: dict, monkeypatch, constant: str, form: str,
                                  factor: float) -> None:
    """The first coefficient of each fit (A of c_tt, S0, F0, G0, the crossing's fringe) doubled
    or halved puts the closed form outside FIT_REL_TOL of the solve."""
    if constant.startswith("F_FIT"):
        metal = constant.split()[1]
        monkeypatch.setitem(capacitance.F_FIT, metal, _scaled(capacitance.F_FIT[metal], 0, factor))
    elif constant == "CROSS_FRINGE_F_PER_UM":
        monkeypatch.setattr(capacitance, constant, capacitance.CROSS_FRINGE_F_PER_UM * factor)
    else:
        monkeypatch.setattr(capacitance, constant,
                            _scaled(getattr(capacitance, constant), 0, factor))
    assert errors(solved)[form] > capacitance.FIT_REL_TOL
