"""Routing sized for DC current: the kit's ITF resistances (pdk.sheet_ohm, pdk.cut_ohm), the
router's budget arithmetic (cuts_for, cuts_for_ohm, width_for, width_for_ohm), cut arrays and
pads (cut_capacity, pad_for_cuts, cut_array, via_stack, wire) and the tiler's current-sized
straps (nmos_array(current_a=...)).

Each budget has a case at the limit and one just past it: a current or resistance 1e-6
(relative) past the value where n cuts or w um give exactly DC_DROP_BUDGET_V (or the
resistance asked for), or a box one grid step (5 nm) short of n cuts. Cut arrays are checked
against the kit's rule values read by name (V1_a, V1_b, V1_b1, V1_b1_nr, V1_c1, ...), with a
pair-by-pair check of the drawn cuts written here. One current-sized array and one
current-sized via stack run through the kit's DRC deck (flow); the array also through LVS.
"""
from __future__ import annotations

import itertools
import math
import os
import re
from pathlib import Path

import pytest

from dalnac import pdk
from dalnac.layout import router
from dalnac.layout.cell import Box, Cell, DescriptionError
from dalnac.layout.tiler import nmos_array, unit_geometry

CASES = Path(__file__).parent / "cases"
BUDGET = router.DC_DROP_BUDGET_V
GRID = pdk.GRID_UM
PAST = 1e-6
"""Relative step just past a limit: far above the router's float slack (1e-9 of one cut or one
grid step), far below one cut or one grid step."""

ROUTER_CUTS = tuple(pdk.CUTS.values())        # Via1..Via4, TopVia1
ROUTER_METALS = tuple(pdk.METALS)             # Metal1..Metal5, TopMetal1


# --- 1. the kit's ITF ---------------------------------------------------------------------

def _kit_itf_text() -> str:
    """The kit's typical-parasitics ITF, found from $PDK_ROOT here (not through pdk)."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" \
        / "sg13g2_typ.itf"
    return path.read_text()


def _itf_field(kind: str, name: str, key: str) -> float:
    m = re.search(rf"^\s*{kind}\s+{name}\s*\{{[^}}]*?\b{key}\s*=\s*([0-9.eE+-]+)",
                  _kit_itf_text(), re.M)
    assert m, f"{kind} {name} {key} not in the kit's ITF"
    return float(m.group(1))


@pytest.fixture
def itf_from(monkeypatch):
    """Point pdk.itf_path at another file, with the ITF cache cleared before and after."""
    def use(path: Path) -> None:
        monkeypatch.setattr(pdk, "itf_path", lambda: Path(path))
        pdk.itf.cache_clear()
    yield use
    pdk.itf.cache_clear()


def test_itf_path_is_the_kits_typical_file():
    assert pdk.itf_path() == Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" \
        / "parasitics" / "itf" / "sg13g2_typ.itf"


@pytest.mark.parametrize("metal", ROUTER_METALS)
def test_sheet_ohm_is_the_itf_rpsq(metal):
    assert pdk.sheet_ohm(metal) == _itf_field("CONDUCTOR", metal, "RPSQ")


@pytest.mark.parametrize("cut,itf_name", [(c, c) for c in ROUTER_CUTS]
                         + [("Cont", "ContIntActiv"), ("ContPoly", "Cont")])
def test_cut_ohm_is_the_itf_rpv(cut, itf_name):
    assert pdk.cut_ohm(cut) == _itf_field("VIA", itf_name, "RPV")


def test_missing_itf_raises(itf_from, tmp_path):
    itf_from(tmp_path / "none.itf")
    with pytest.raises(pdk.KitError, match="ITF file not found"):
        pdk.sheet_ohm("Metal2")
    with pytest.raises(pdk.KitError, match="ITF file not found"):
        pdk.cut_ohm("Via1")


def test_garbled_itf_raises(itf_from):
    itf_from(CASES / "itf_garbled.itf")
    with pytest.raises(pdk.KitError, match="no CONDUCTOR or VIA"):
        pdk.sheet_ohm("Metal1")
    with pytest.raises(pdk.KitError, match="no CONDUCTOR or VIA"):
        router.cuts_for("Via1", 1e-3)


def test_binary_itf_raises(itf_from, tmp_path):
    bad = tmp_path / "bad.itf"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage{}" * 5)
    itf_from(bad)
    with pytest.raises(pdk.KitError):
        pdk.cut_ohm("Via1")


def test_good_entries_of_a_partly_garbled_itf_still_read(itf_from):
    itf_from(CASES / "itf_bad_values.itf")
    assert pdk.sheet_ohm("Metal1") == 0.110
    assert pdk.sheet_ohm("TopMetal1") == 0.018
    assert pdk.cut_ohm("Via4") == 9.0
    assert pdk.cut_ohm("TopVia1") == 2.2


# Failed at e91847f (fixed after it): a value that is not a positive finite number is returned
# as read (0, nan, inf) or raises a bare ValueError from float(), not KitError. The entries
# with no RPSQ field raise KitError already.
@pytest.mark.parametrize("getter,name,what", [
    (pdk.sheet_ohm, "Metal5", "no RPSQ field"),
    (pdk.sheet_ohm, "Metal4", "RPSQ=0"),
    (pdk.sheet_ohm, "Metal3", "RPSQ=nan"),
    (pdk.sheet_ohm, "Metal2", "RPSQ=0.0x88"),
    (pdk.cut_ohm, "Via3", "RPV=0"),
    (pdk.cut_ohm, "Via2", "RPV=inf"),
    (pdk.cut_ohm, "Via1", "RPV=9ohm"),
])
def test_garbled_itf_value_raises_kit_error(itf_from, getter, name, what):
    itf_from(CASES / "itf_bad_values.itf")
    with pytest.raises(pdk.KitError):
        getter(name)


@pytest.mark.parametrize("getter,name", [(pdk.sheet_ohm, "Metal9"), (pdk.sheet_ohm, "Via1"),
                                         (pdk.sheet_ohm, "nokit"), (pdk.cut_ohm, "Via9"),
                                         (pdk.cut_ohm, "Metal1"), (pdk.cut_rules, "Via9"),
                                         (pdk.cut_rules, "TopVia2"), (pdk.metal_rules, "Metal9")])
def test_unknown_layer_or_cut_raises(getter, name):
    with pytest.raises(pdk.KitError, match=name):
        getter(name)


# --- 2. budget arithmetic ----------------------------------------------------------------

@pytest.mark.parametrize("cut", ["Via1", "TopVia1", "Via4"])
@pytest.mark.parametrize("n", [1, 2, 3, 9, 10, 73, 100])
def test_cuts_for_at_and_just_past_the_budget(cut, n):
    """n cuts carry exactly BUDGET at I = n * BUDGET / R: n; 1e-6 more current: n + 1."""
    i_n = n * BUDGET / pdk.cut_ohm(cut)
    assert router.cuts_for(cut, i_n) == n
    assert router.cuts_for(cut, i_n * (1 + PAST)) == n + 1
    assert router.cuts_for(cut, i_n * (1 - PAST)) == n
    # the drop the answer gives is within the budget, one cut fewer is not
    assert pdk.cut_ohm(cut) / n * i_n <= BUDGET * (1 + 1e-12)
    m = router.cuts_for(cut, i_n * (1 + PAST))
    assert pdk.cut_ohm(cut) / (m - 1) * i_n * (1 + PAST) > BUDGET


def test_cuts_for_zero_current_is_one_and_budget_scales():
    assert router.cuts_for("Via1", 0.0) == 1
    i = 10 * BUDGET / pdk.cut_ohm("Via1")
    assert router.cuts_for("Via1", i, budget_v=2 * BUDGET) == 5
    assert router.cuts_for("Via1", i, budget_v=BUDGET / 2) == 20


@pytest.mark.parametrize("cut", ["Via1", "TopVia1"])
@pytest.mark.parametrize("n", [1, 2, 5, 18, 100])
def test_cuts_for_ohm_at_and_just_past_the_budget(cut, n):
    """n cuts have exactly R/n: asked for r = R/n -> n; for r 1e-6 smaller -> n + 1."""
    r_n = pdk.cut_ohm(cut) / n
    assert router.cuts_for_ohm(cut, r_n) == n
    assert router.cuts_for_ohm(cut, r_n * (1 - PAST)) == n + 1
    assert router.cuts_for_ohm(cut, r_n * (1 + PAST)) == n


def test_cuts_for_ohm_above_one_cut_is_one():
    assert router.cuts_for_ohm("Via1", 1e3) == 1


@pytest.mark.parametrize("metal,length,w", [("Metal2", 100.0, 2.0), ("Metal2", 29.74, 1.005),
                                            ("Metal1", 7.0, 0.5), ("TopMetal1", 500.0, 3.33),
                                            ("Metal5", 1.0, 0.205)])
def test_width_for_at_and_one_grid_step_past(metal, length, w):
    """At the current where w um gives exactly BUDGET: w; 1e-6 more current: w + 5 nm."""
    i_w = w * BUDGET / (pdk.sheet_ohm(metal) * length)
    assert router.width_for(metal, length, i_w) == pytest.approx(w, abs=1e-9)
    assert router.width_for(metal, length, i_w * (1 + PAST)) == pytest.approx(w + GRID, abs=1e-9)
    assert router.width_for(metal, length, i_w * (1 - PAST)) == pytest.approx(w, abs=1e-9)


@pytest.mark.parametrize("factor,scale", [(0.5, 2), (0.125, 8)])
def test_width_for_feed_factor_scales(factor, scale):
    """A bar fed from an end (1/2) or the middle (1/8): its width at ``scale`` times the
    current is the full-current width, at the limit and just past."""
    metal, length, w = "Metal2", 29.74, 1.5
    i_w = w * BUDGET / (pdk.sheet_ohm(metal) * length)
    assert router.width_for(metal, length, scale * i_w, factor) == pytest.approx(w, abs=1e-9)
    assert router.width_for(metal, length, scale * i_w * (1 + PAST), factor) \
        == pytest.approx(w + GRID, abs=1e-9)
    for i in (1e-4, 3.3e-3, 8.1e-3):
        assert router.width_for(metal, length, i, factor) == router.width_for(metal, length,
                                                                              i * factor)


def test_width_for_never_under_the_kits_least_width():
    for metal in ROUTER_METALS:
        least = pdk.metal_rules(metal)["width"]
        assert router.width_for(metal, 10.0, 0.0) == least
        assert router.width_for(metal, 0.0, 1.0) == least
        assert router.width_for_ohm(metal, 0.0, 1.0) == least


@pytest.mark.parametrize("metal,length,w", [("Metal2", 100.0, 2.0), ("Metal3", 12.3, 0.63),
                                            ("TopMetal1", 800.0, 4.0)])
def test_width_for_ohm_at_and_one_grid_step_past(metal, length, w):
    r_w = pdk.sheet_ohm(metal) * length / w
    assert router.width_for_ohm(metal, length, r_w) == pytest.approx(w, abs=1e-9)
    assert router.width_for_ohm(metal, length, r_w * (1 - PAST)) == pytest.approx(w + GRID, abs=1e-9)
    assert router.width_for_ohm(metal, length, r_w * (1 + PAST)) == pytest.approx(w, abs=1e-9)


NAN, INF = float("nan"), float("inf")


# Failed at e91847f (fixed after it): NaN and inf reach math.ceil and raise a bare ValueError or
# OverflowError, not RouteError; a negative or NaN feed factor is not checked at all (a
# negative one returns the least width).
@pytest.mark.parametrize("call", [
    pytest.param(lambda: router.cuts_for("Via1", -1e-9), id="cuts_for-current-negative"),
    pytest.param(lambda: router.cuts_for("Via1", NAN), id="cuts_for-current-nan"),
    pytest.param(lambda: router.cuts_for("Via1", INF), id="cuts_for-current-inf"),
    pytest.param(lambda: router.cuts_for("Via1", 1e-3, budget_v=0.0), id="cuts_for-budget-zero"),
    pytest.param(lambda: router.cuts_for("Via1", 1e-3, budget_v=-1e-3), id="cuts_for-budget-negative"),
    pytest.param(lambda: router.cuts_for("Via1", 1e-3, budget_v=NAN), id="cuts_for-budget-nan"),
    pytest.param(lambda: router.cuts_for_ohm("Via1", 0.0), id="cuts_for_ohm-r-zero"),
    pytest.param(lambda: router.cuts_for_ohm("Via1", -0.5), id="cuts_for_ohm-r-negative"),
    pytest.param(lambda: router.cuts_for_ohm("Via1", NAN), id="cuts_for_ohm-r-nan"),
    pytest.param(lambda: router.width_for("Metal2", 10.0, -1e-9), id="width_for-current-negative"),
    pytest.param(lambda: router.width_for("Metal2", 10.0, NAN), id="width_for-current-nan"),
    pytest.param(lambda: router.width_for("Metal2", 10.0, INF), id="width_for-current-inf"),
    pytest.param(lambda: router.width_for("Metal2", -1.0, 1e-3), id="width_for-length-negative"),
    pytest.param(lambda: router.width_for("Metal2", NAN, 1e-3), id="width_for-length-nan"),
    pytest.param(lambda: router.width_for("Metal2", 10.0, 1e-3, factor=-0.5), id="width_for-factor-negative"),
    pytest.param(lambda: router.width_for("Metal2", 10.0, 1e-3, factor=NAN), id="width_for-factor-nan"),
    pytest.param(lambda: router.width_for("Metal2", 10.0, 1e-3, budget_v=NAN), id="width_for-budget-nan"),
    pytest.param(lambda: router.width_for_ohm("Metal2", 10.0, 0.0), id="width_for_ohm-r-zero"),
    pytest.param(lambda: router.width_for_ohm("Metal2", 10.0, -1.0), id="width_for_ohm-r-negative"),
    pytest.param(lambda: router.width_for_ohm("Metal2", 10.0, NAN), id="width_for_ohm-r-nan"),
    pytest.param(lambda: router.width_for_ohm("Metal2", -1.0, 1.0), id="width_for_ohm-length-negative"),
    pytest.param(lambda: router.width_for_ohm("Metal2", NAN, 1.0), id="width_for_ohm-length-nan"),
    pytest.param(lambda: router.wire(Cell("w"), "Metal2", 0, 0, 5, 0, 0.2, "N", current_a=-1e-3), id="wire-current-negative"),
    pytest.param(lambda: router.wire(Cell("w"), "Metal2", 0, 0, 5, 0, 0.2, "N", current_a=NAN), id="wire-current-nan"),
    pytest.param(lambda: router.via_stack(Cell("v"), 0, 0, "Metal1", "Metal3", "N", current_a=-1e-3), id="via_stack-current-negative"),
    pytest.param(lambda: router.via_stack(Cell("v"), 0, 0, "Metal1", "Metal3", "N", current_a=NAN), id="via_stack-current-nan"),
])
def test_bad_budget_inputs_raise_route_error(call):
    with pytest.raises(router.RouteError):
        call()


# --- 3. cut arrays and pads --------------------------------------------------------------

# The kit's rule names for each cut: size, space, big-array space, big-array row/column
# count, lower-metal and upper-metal enclosure (the end-cap values, which the router keeps
# on every side).
KIT_CUT_RULES = {
    "Via1": ("V1_a", "V1_b", "V1_b1", "V1_b1_nr", "V1_c1", "Vn_c1"),
    "Via2": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", "Vn_c1", "Vn_c1"),
    "Via3": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", "Vn_c1", "Vn_c1"),
    "Via4": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", "Vn_c1", "Vn_c1"),
    "TopVia1": ("TV1_a", "TV1_b", None, None, "TV1_c", "TV1_d"),
}
CUT_METALS = {c: pair for pair, c in pdk.CUTS.items()}


def _kit(cut: str) -> dict[str, float]:
    names = dict(zip(("a", "b", "b1", "nr", "enc_lo", "enc_up"), KIT_CUT_RULES[cut]))
    return {k: (pdk.rule(v) if v else 0.0) for k, v in names.items()}


def _fill_count(cut: str, w: float, h: float) -> int:
    """How many cuts a w x h overlap holds as cut_array fills it, counted by trying every
    column and row count: columns at the kit's plain space, rows at the plain space unless the
    array has more than nr rows and more than nr columns, then at the big-array space."""
    k = _kit(cut)
    enc = max(k["enc_lo"], k["enc_up"])
    iw, ih = w - 2 * enc, h - 2 * enc

    def fits(n: int, span: float, space: float) -> bool:
        return n * k["a"] + (n - 1) * space <= span + 1e-9

    nx = max([n for n in range(1, 400) if fits(n, iw, k["b"])], default=0)
    if nx == 0:
        return 0
    rows = [n for n in range(1, 400)
            if fits(n, ih, k["b1"] if k["nr"] and nx > k["nr"] and n > k["nr"] else k["b"])]
    return nx * max(rows, default=0)


def _gap(a: Box, b: Box) -> float:
    dx = max(0.0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0.0, b.y0 - a.y1, a.y0 - b.y1)
    return math.hypot(dx, dy)


def _rule_errors(cut: str, cuts: list[Box], lower: list[Box], upper: list[Box]) -> list[str]:
    """Every drawn cut pair and enclosure against the kit's rule values (um, 1 nm slack)."""
    k = _kit(cut)
    errs = []
    for c in cuts:
        if abs(c.w - k["a"]) > 1e-6 or abs(c.h - k["a"]) > 1e-6:
            errs.append(f"{cut} {c} is not {k['a']} square")
        for metals, enc, side in ((lower, k["enc_lo"], "lower"), (upper, k["enc_up"], "upper")):
            if not any(m.x0 <= c.x0 - enc + 1e-6 and c.x1 + enc - 1e-6 <= m.x1
                       and m.y0 <= c.y0 - enc + 1e-6 and c.y1 + enc - 1e-6 <= m.y1
                       for m in metals):
                errs.append(f"{cut} {c}: {side} metal encloses it by less than {enc}")
    for a, b in itertools.combinations(cuts, 2):
        if _gap(a, b) < k["b"] - 1e-6:
            errs.append(f"{cut} {a} and {b} are {_gap(a, b):.3f} apart, under {k['b']}")
    xs = sorted({round(c.x0, 4) for c in cuts})
    ys = sorted({round(c.y0, 4) for c in cuts})
    if k["nr"] and len(xs) > k["nr"] and len(ys) > k["nr"]:
        col_gap = min(b - a for a, b in zip(xs, xs[1:])) - k["a"]
        row_gap = min(b - a for a, b in zip(ys, ys[1:])) - k["a"]
        if max(col_gap, row_gap) < k["b1"] - 1e-6:
            errs.append(f"{cut}: a {len(xs)}x{len(ys)} array with gaps {col_gap:.3f} and "
                        f"{row_gap:.3f}, neither at least {k['b1']}")
    return errs


def _boxes(cell: Cell, layer: str) -> list[Box]:
    return [s.box for s in cell.shapes if s.layer == layer]


SIDES = [0.29, 0.295, 0.69, 0.7, 0.705, 1.105, 1.11, 1.515, 1.52, 1.725, 1.73, 1.93, 2.21,
         2.7, 3.0, 4.135, 5.1]


@pytest.mark.parametrize("cut", ["Via1", "Via3", "TopVia1"])
def test_cut_capacity_against_a_count_of_every_row_and_column(cut):
    for w, h in itertools.product(SIDES + [1.26, 2.1, 2.94, 3.78], repeat=2):
        assert router.cut_capacity(cut, w, h) == _fill_count(cut, w, h), (cut, w, h)


def _span(cut: str, n: int, space: float) -> float:
    """Side (um) of an overlap that holds exactly n cuts in a line at ``space``."""
    k = _kit(cut)
    return round(2 * max(k["enc_lo"], k["enc_up"]) + n * k["a"] + (n - 1) * space, 6)


@pytest.mark.parametrize("cut", ["Via1", "TopVia1"])
@pytest.mark.parametrize("n", [1, 2, 3, 4, 7])
def test_cut_capacity_exact_side_and_one_grid_step_short(cut, n):
    """A one-row overlap exactly n cuts wide holds n; one grid step narrower holds n - 1."""
    k = _kit(cut)
    row = _span(cut, 1, k["b"])
    side = _span(cut, n, k["b"])
    assert router.cut_capacity(cut, side, row) == n
    assert router.cut_capacity(cut, side - GRID, row) == n - 1
    assert router.cut_capacity(cut, row, side) == n
    assert router.cut_capacity(cut, row, side - GRID) == n - 1


def test_big_array_rows_take_the_wider_space():
    """Four columns: four rows need the big-array row space; one grid step less gives three.
    Three columns: four rows at the plain space are allowed (not a big array)."""
    k = _kit("Via1")
    nr = int(k["nr"])
    cols4, cols3 = _span("Via1", nr + 1, k["b"]), _span("Via1", nr, k["b"])
    rows4_wide = _span("Via1", nr + 1, k["b1"])
    rows4_plain = _span("Via1", nr + 1, k["b"])
    assert router.cut_capacity("Via1", cols4, rows4_wide) == (nr + 1) ** 2
    assert router.cut_capacity("Via1", cols4, rows4_wide - GRID) == (nr + 1) * nr
    assert router.cut_capacity("Via1", cols4, rows4_plain) == (nr + 1) * nr
    assert router.cut_capacity("Via1", cols3, rows4_plain) == nr * (nr + 1)


@pytest.mark.parametrize("cut", ["Via1", "Via2", "TopVia1"])
@pytest.mark.parametrize("w,h", [(0.29, 0.29), (1.73, 1.73), (1.52, 1.52), (4.135, 0.705),
                                 (0.7, 4.135), (3.0, 2.21), (2.94, 2.94), (5.1, 5.1)])
def test_cut_array_cuts_meet_the_kits_rules(cut, w, h):
    c = Cell("ca")
    lo, up = CUT_METALS[cut]
    box = Box.of(0.0, 0.0, w, h)
    c.add_shape(lo, box, "N")
    c.add_shape(up, box, "N")
    if router.cut_capacity(cut, w, h) == 0:
        with pytest.raises(router.RouteError, match="no room"):
            router.cut_array(c, cut, box, "N")
        return
    n = router.cut_array(c, cut, box, "N")
    cuts = _boxes(c, cut)
    assert n == len(cuts) == router.cut_capacity(cut, w, h)
    assert _rule_errors(cut, cuts, [box], [box]) == []


def test_rule_check_here_finds_a_big_array_at_plain_space():
    """The pair check above is not blind: a 4x4 Via1 array at the plain space fails it, and
    so does a pair one grid step too close."""
    k = _kit("Via1")
    p = k["a"] + k["b"]
    grid4 = [Box.of(i * p, j * p, i * p + k["a"], j * p + k["a"]) for i in range(4) for j in range(4)]
    metal = [Box.of(-1, -1, 5, 5)]
    assert any("neither" in e for e in _rule_errors("Via1", grid4, metal, metal))
    close = [Box.of(0, 0, k["a"], k["a"]), Box.of(p - GRID, 0, p - GRID + k["a"], k["a"])]
    assert any("apart" in e for e in _rule_errors("Via1", close, metal, metal))
    assert _rule_errors("Via1", close[:1], [Box.of(0, 0, 0.29, 0.285)], metal)


def _grown_sides_minimal(cut: str, n: int, w0: float, h0: float) -> list[str]:
    r = pdk.cut_rules(cut)
    pitch = r["size"] + r["space"]
    w, h = router.pad_for_cuts(cut, n, w0, h0)
    out = []
    if w > w0 + 1e-9 and _fill_count(cut, pdk.snap(w - pitch), h) >= n:
        out.append(f"w {w} could be {pdk.snap(w - pitch)}")
    if h > h0 + 1e-9 and _fill_count(cut, w, pdk.snap(h - pitch)) >= n:
        out.append(f"h {h} could be {pdk.snap(h - pitch)}")
    return out


PAD_N = [1, 2, 3, 9, 10, 12, 13, 16, 17, 18, 25, 30, 50, 72, 73]


def _least(cut: str) -> float:
    r = pdk.cut_rules(cut)
    return pdk.snap(r["size"] + 2 * max(r["enc_lo"], r["enc_up"]))


@pytest.mark.parametrize("cut", ["Via1", "TopVia1"])
@pytest.mark.parametrize("n", PAD_N)
def test_pad_for_cuts_holds_n_on_the_grid(cut, n):
    least = _least(cut)
    w, h = router.pad_for_cuts(cut, n, least, least)
    assert _fill_count(cut, w, h) >= n
    assert w >= least and h >= least
    for v in (w, h):
        assert abs(v / GRID - round(v / GRID)) < 1e-6


# Failed at e91847f for Via1 and n = 13, 16, 25, 50, 72 (fixed after it): past three rows a
# step in the row direction can add no row (the big-array row pitch is larger than the pitch
# pad_for_cuts grows by), and the pad ends one pitch larger than it needs in one side:
# 13..15 Via1 cuts get 1.93 x 1.52 um, where 1.93 x 1.11 um holds 15; 16 get 1.93 x 1.93,
# where 1.52 x 1.93 holds 16.
@pytest.mark.parametrize("cut", ["Via1", "TopVia1"])
@pytest.mark.parametrize("n", PAD_N)
def test_pad_for_cuts_is_minimal(cut, n):
    """One pitch less in a side that grew holds fewer than n."""
    least = _least(cut)
    assert _grown_sides_minimal(cut, n, least, least) == []


def test_pad_for_cuts_keeps_a_pad_that_already_holds_n():
    assert router.pad_for_cuts("Via1", 10, 5.0, 0.29) == (5.0, 0.29)
    assert router.pad_for_cuts("Via1", 1, 0.29, 0.29) == (0.29, 0.29)


# --- 4. via stacks and wires sized for a current ------------------------------------------

STACK_LEVELS = list(ROUTER_CUTS)          # Metal1 -> TopMetal1: all five levels


@pytest.mark.parametrize("current", [0.0, 1e-4, 1e-3, 2.5e-3, 8.1e-3, 20e-3])
def test_via_stack_holds_the_cuts_and_drop_of_its_current(current):
    c = Cell("vs")
    pad = router.via_stack(c, 3.0, -2.0, "Metal1", "TopMetal1", "N", current_a=current)
    assert (pad.w, pad.h) == router.stack_pad("Metal1", "TopMetal1", current_a=current)
    r_total = 0.0
    for cut in STACK_LEVELS:
        n = len(_boxes(c, cut))
        assert n >= router.cuts_for(cut, current), (cut, n)
        r_level = pdk.cut_ohm(cut) / n
        assert current * r_level <= BUDGET * (1 + 1e-9), (cut, n)
        r_total += r_level
        lo, up = CUT_METALS[cut]
        assert _rule_errors(cut, _boxes(c, cut), _boxes(c, lo), _boxes(c, up)) == []
    assert current * r_total <= len(STACK_LEVELS) * BUDGET * (1 + 1e-9)
    router.check_shorts(c)


def test_via_stack_at_one_cut_past_its_current():
    """At the current where n Via1 cuts give exactly the budget the stack holds n or more;
    1e-6 more current and it holds more than n."""
    n = 30
    i_n = n * BUDGET / pdk.cut_ohm("Via1")
    at = Cell("a")
    router.via_stack(at, 0, 0, "Metal1", "Metal2", "N", current_a=i_n)
    past = Cell("p")
    router.via_stack(past, 0, 0, "Metal1", "Metal2", "N", current_a=i_n * (1 + PAST))
    assert len(_boxes(at, "Via1")) >= n
    assert len(_boxes(past, "Via1")) >= n + 1


@pytest.mark.parametrize("r_max", [router.SIGNAL_R_BUDGET_OHM, 0.1, 1.0, 9.0])
def test_via_stack_levels_within_r_max(r_max):
    c = Cell("vs")
    router.via_stack(c, 0, 0, "Metal1", "TopMetal1", "N", r_max_ohm=r_max)
    for cut in STACK_LEVELS:
        n = len(_boxes(c, cut))
        assert pdk.cut_ohm(cut) / n <= r_max * (1 + 1e-9), (cut, n)
        assert n >= router.cuts_for_ohm(cut, r_max)


@pytest.mark.parametrize("metal,length,current", [("Metal2", 29.74, 8.1e-3), ("Metal3", 100.0, 2e-3),
                                                  ("Metal1", 5.0, 3e-3), ("TopMetal1", 400.0, 20e-3)])
def test_wire_drop_within_budget_and_one_step_narrower_exceeds(metal, length, current):
    c = Cell("w")
    box = router.wire(c, metal, 0.0, 0.0, length, 0.0, 0.2, "N", current_a=current)
    width = box.h
    assert box.w == pytest.approx(length + width)       # ends extended by half the width
    assert width == router.width_for(metal, length, current)
    assert width > pdk.metal_rules(metal)["width"], "pick a current that sizes the wire"
    drop = pdk.sheet_ohm(metal) * length / width * current
    assert drop <= BUDGET * (1 + 1e-9)
    assert pdk.sheet_ohm(metal) * length / (width - GRID) * current > BUDGET


def test_wire_r_max_and_one_step_narrower_exceeds():
    c = Cell("w")
    box = router.wire(c, "Metal5", 0.0, 0.0, 0.0, 40.0, 0.2, "N", r_max_ohm=router.SIGNAL_R_BUDGET_OHM)
    r = pdk.sheet_ohm("Metal5") * 40.0 / box.w
    assert r <= router.SIGNAL_R_BUDGET_OHM * (1 + 1e-9)
    assert pdk.sheet_ohm("Metal5") * 40.0 / (box.w - GRID) > router.SIGNAL_R_BUDGET_OHM


def test_route_sizes_its_wires_and_stacks():
    c = Cell("r")
    current = 4e-3
    router.route(c, "N", [(0, 0), (20, 0), (20, 30)], ["Metal2", "Metal3"], 0.3, current_a=current)
    m2 = max(_boxes(c, "Metal2"), key=lambda b: b.w)
    m3 = max(_boxes(c, "Metal3"), key=lambda b: b.h)
    assert pdk.sheet_ohm("Metal2") * 20 / m2.h * current <= BUDGET * (1 + 1e-9)
    assert pdk.sheet_ohm("Metal3") * 30 / m3.w * current <= BUDGET * (1 + 1e-9)
    assert len(_boxes(c, "Via2")) >= router.cuts_for("Via2", current)
    router.check_shorts(c)


# --- 5. the tiler's current-sized arrays ---------------------------------------------------

def _s_strap(cell: Cell) -> tuple[list[Box], Box]:
    """The source strap's Via1 cuts and its Metal2 box (the S Metal2 box holding them)."""
    cuts = [s.box for s in cell.shapes if s.layer == "Via1" and s.net == "S"]
    m2 = [s.box for s in cell.shapes if s.layer == "Metal2" and s.net == "S"]

    def held(b: Box) -> int:
        return sum(b.x0 <= c.x0 and c.x1 <= b.x1 and b.y0 <= c.y0 and c.y1 <= b.y1 for c in cuts)
    strap = max(m2, key=held)
    assert held(strap) == len(cuts)
    return cuts, strap


def _d_bar(cell: Cell) -> Box:
    """The drain bar: the widest D Metal2 box."""
    return max((s.box for s in cell.shapes if s.layer == "Metal2" and s.net == "D"),
               key=lambda b: b.w)


FEED = {"bottom": 1 / 8, "top": 1 / 8, "left": 1 / 2, "right": 1 / 2}
"""Worst drop of a bar collecting its current along its length, as a share of I * R: fed from
the middle (a port below or above it) or from an end."""

TILER_CASES = [
    (8, 2.0, "bottom", "top"),
    (16, 2.0, "bottom", "top"),
    (8, 2.0, "left", "right"),
    (16, 2.0, "right", "right"),
]


@pytest.mark.parametrize("nf,w,s_side,d_side", TILER_CASES)
@pytest.mark.parametrize("current", [0.0, 0.2e-3, 1e-3, 2e-3])
def test_nmos_array_source_strap_sized_for_its_current(nf, w, s_side, d_side, current):
    cell = nmos_array("A", nf, w, 0.13, s_side=s_side, d_side=d_side, current_a=current)
    router.check_shorts(cell)
    cuts, strap = _s_strap(cell)
    assert len(cuts) >= router.cuts_for("Via1", current)
    r_strap = pdk.sheet_ohm("Metal2") * strap.w / strap.h
    drop = current * r_strap * FEED[s_side]
    # Failed at e91847f for the end-fed straps (left, right) at 1 and 2 mA (fixed after it).
    assert drop <= BUDGET * (1 + 1e-9), f"strap {strap}: {drop * 1e3:.3f} mV"


@pytest.mark.parametrize("nf,w,s_side,d_side", TILER_CASES)
@pytest.mark.parametrize("current", [0.0, 1e-3, 2e-3])
def test_nmos_array_drain_bar_sized_for_its_current(nf, w, s_side, d_side, current):
    cell = nmos_array("A", nf, w, 0.13, s_side=s_side, d_side=d_side, current_a=current)
    bar = _d_bar(cell)
    drop = current * pdk.sheet_ohm("Metal2") * bar.w / bar.h * FEED[d_side]
    # Failed at e91847f for the end-fed bar (right) of 16 fingers at 2 mA (fixed after it).
    assert drop <= BUDGET * (1 + 1e-9), f"drain bar {bar}: {drop * 1e3:.3f} mV"


@pytest.mark.parametrize("value", [-1e-3, -1e-12, float("nan"), float("inf"), True, False, "1e-3"])
def test_nmos_array_bad_current_names_the_field(value):
    with pytest.raises(DescriptionError) as err:
        nmos_array("A", 4, 2.0, 0.13, current_a=value)
    assert err.value.field == "A.current_a"
    assert "A.current_a" in str(err.value)
    assert err.value.value is value


def _drain_columns(cell: Cell) -> dict[float, int]:
    """Via1 cuts of each drain column, by the column's centre x."""
    cols: dict[float, int] = {}
    for s in cell.shapes:
        if s.layer == "Via1" and s.net == "D":
            cols[s.box.cx] = cols.get(s.box.cx, 0) + 1
    return cols


def _fingers_on_column(cell: Cell, w: float, x: float) -> int:
    """Active fingers whose S/D strip is centred at x (from each device's PCell origin and
    the PCell's own strips)."""
    g = unit_geometry(pdk.NMOS, f"{w:g}u", "0.13u")
    return sum(1 for d in cell.devices if not d.dummy
               and any(abs(d.x + s.cx - x) < 1e-3 for s in (g.strip_left, g.strip_right)))


def _strip_limit(nf: int, w: float) -> tuple[float, int]:
    """(current, cuts of the limiting column): the largest array current at which every drain
    column's cuts carry its fingers' share (I / nf per finger) within the budget, from the
    columns of the array drawn at 0 A and the fingers each column serves."""
    cell = nmos_array("A", nf, w, 0.13)
    limits = []
    for x, n in _drain_columns(cell).items():
        fingers = _fingers_on_column(cell, w, x)
        if fingers:
            limits.append((n * BUDGET / pdk.cut_ohm("Via1") * nf / fingers, n))
    return min(limits)


# Failed at e91847f for odd nf (fixed after it): the tiler gives each inner drain strip
# current_a / (inner drain strips), but with odd nf one strip serves one finger and the
# others two, which carry 2 I / nf, more than the share they are sized for; it accepts up
# to (nf + 1) / nf of the limit.
@pytest.mark.parametrize("nf,w", [(4, 2.0), (8, 1.0), (2, 4.0), (1, 2.0), (3, 2.0), (5, 2.0)])
def test_nmos_array_drain_strip_limit_just_past(nf, w):
    """At the current where the fullest drain strip's cuts give exactly the budget the array
    builds; 1e-6 more and it raises DescriptionError naming current_a and the drain strip."""
    i_lim, n = _strip_limit(nf, w)
    nmos_array("A", nf, w, 0.13, current_a=i_lim)
    with pytest.raises(DescriptionError) as err:
        nmos_array("A", nf, w, 0.13, current_a=i_lim * (1 + PAST))
    assert err.value.field == "A.current_a"
    assert f"a drain strip holds {n} Via1 cuts, {n + 1} needed" in str(err.value)


def test_nmos_array_far_too_much_current_raises():
    with pytest.raises(DescriptionError) as err:
        nmos_array("A", 4, 2.0, 0.13, current_a=50e-3)
    assert err.value.field == "A.current_a"


# Failed at e91847f (fixed after it): the strap's height is sized for rows at the plain Via1
# pitch, but past three rows cut_array spaces them at the big-array pitch, so the strap
# holds fewer cuts than asked and the tiler refuses a current its drain strips can carry.
@pytest.mark.parametrize("nf,w,current", [(2, 10.0, 2.0e-3), (2, 10.0, 2.5e-3)])
def test_nmos_array_source_strap_grows_for_big_arrays(nf, w, current):
    assert current < _strip_limit(nf, w)[0], "the drain strips carry this current"
    cell = nmos_array("A", nf, w, 0.13, s_side="bottom", d_side="top", current_a=current)
    cuts, _ = _s_strap(cell)
    assert len(cuts) >= router.cuts_for("Via1", current)


# --- kit DRC and LVS on one current-sized array and one current-sized via stack (flow) --------

SIZED = dict(nf=16, w=4.0, s_side="left", d_side="right", current=6e-3)
"""An array whose source strap is a big Via1 array (more than 3 rows and columns)."""


@pytest.mark.flow
def test_current_sized_array_and_stack_pass_kit_drc_and_lvs(tmp_path):
    from dalnac.layout.gds import write_gds
    from dalnac.netlist import emit
    from dalnac.signoff.drc import run_drc
    from dalnac.signoff.lvs import run_lvs_wrapped

    arr = nmos_array("sized", SIZED["nf"], SIZED["w"], 0.13, s_side=SIZED["s_side"],
                     d_side=SIZED["d_side"], current_a=SIZED["current"])
    arr.pins.sort(key=lambda p: "DGSB".index(p.name))
    cuts, _ = _s_strap(arr)
    rows = {c.y0 for c in cuts}
    assert len(rows) > 3 and len(cuts) / len(rows) > 3, "the strap is a big array"

    # the S port continues left on Metal2 to a Metal1-TopMetal1 stack sized for the current
    top = Cell("sized_drc")
    top.merge(arr)
    s_pin = next(p.box for p in arr.pins if p.name == "S")
    x = s_pin.cx - 8.0
    router.wire(top, "Metal2", s_pin.cx, s_pin.cy, x, s_pin.cy, 0.2, "S", current_a=SIZED["current"])
    router.via_stack(top, x, s_pin.cy, "Metal1", "TopMetal1", "S", current_a=SIZED["current"])
    top.add_pin("S", "TopMetal1", Box.of(x - 0.5, s_pin.cy - 0.5, x + 0.5, s_pin.cy + 0.5))
    router.check_shorts(top)
    stack_v1 = [s.box for s in top.shapes if s.layer == "Via1" and s.net == "S"
                and s.box.x1 < s_pin.x0]
    assert len(stack_v1) >= router.cuts_for("Via1", SIZED["current"]) > 16
    gds = write_gds(top, tmp_path / "sized_drc.gds")
    drc = run_drc(gds, "sized_drc", tmp_path / "drc", cores=2)
    assert drc.count == 0, drc.by_rule

    gds, spice = emit(arr, tmp_path / "lvs_in")
    lvs = run_lvs_wrapped(gds, spice, "sized", list("DGSB"), tmp_path / "lvs")
    assert lvs.match, lvs.details
