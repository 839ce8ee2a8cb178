"""The kit's inductor2 in the compiler and the three inductor cells (dalnac.designs.inductors).

Without kit tools: the least inner diameter d of pdk.inductor_min_d_um against the d the PCell
draws (read back from its shapes), the refusal of sizes the PCell would alter, the netlist line,
the drawn w, s, d of each cell read back from its GDS, and where the leads and pins lie.
With kit tools (flow): each cell and a one-turn spiral at its least d signed off with the kit's
DRC (no density, 0 markers) and LVS (sizes compared); planted faults in copies of a cell's
netlist or GDS that LVS or DRC must catch."""
from __future__ import annotations

import math
import re
import shutil

import klayout.db as kdb
import pytest

from dalnac import pdk
from dalnac.designs.inductors import (MAX_OUTER_UM, PINS, TARGET_NH, inductor_cell,
                                      inductor_cells, inductor_sizes, outer_diameter_um, sized)
from dalnac.inductor import geometry, model, sizing
from dalnac.layout import router
from dalnac.layout.cell import Cell, DescriptionError, Device
from dalnac.layout.inductor import STUB_UM, inductor_params, place_inductor
from dalnac.netlist import device_line, emit
from dalnac.signoff.drc import run_drc
from dalnac.signoff.lvs import LvsError, lvs_tolerance, run_lvs_wrapped

CELLS = {c.name: c for c in inductor_cells()}
INDUCTOR_SIZES = inductor_sizes()
NM = 0.0011
"""Read-back tolerance, um: the PCell draws d/2 and w on 1 nm, so a d on the 5 nm grid comes
back within 1 nm."""


# --- reading a spiral back from its shapes --------------------------------------------------

def _region(ly: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    li = ly.find_layer(*layer)
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged()


def spiral_read_back(ly: kdb.Layout, cell: kdb.Cell) -> dict:
    """w, the spacings, d and the turn count of the one spiral in ``cell``, um, read on a
    horizontal line through the middle of its IND marker: the TopMetal2 there is one stretch
    per turn on each side; d is the gap between the innermost two."""
    marker = _region(ly, cell, pdk.INDUCTOR_LAYERS["IND"])
    assert marker.count() == 1, "one IND marker"
    bb = marker.bbox()
    yc = bb.center().y
    cut = _region(ly, cell, pdk.LAYERS["TopMetal2"]) & kdb.Region(
        kdb.Box(bb.left, yc - 1, bb.right, yc + 1))
    segs = sorted((p.bbox().left * ly.dbu, p.bbox().right * ly.dbu) for p in cut.each())
    left = [sg for sg in segs if sg[1] < bb.center().x * ly.dbu]
    right = [sg for sg in segs if sg[0] > bb.center().x * ly.dbu]
    assert len(left) == len(right) and len(left) + len(right) == len(segs), segs
    spaces = [right[i + 1][0] - right[i][1] for i in range(len(right) - 1)]
    spaces += [left[i + 1][0] - left[i][1] for i in range(len(left) - 1)]
    return {"w": [b - a for a, b in segs], "s": spaces, "d": right[0][0] - left[-1][1],
            "d_out": right[-1][1] - left[0][0], "nr_r": len(right)}


def _pcell(params: dict) -> tuple[kdb.Layout, kdb.Cell]:
    lib = pdk.pcell_library()
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    decl = lib.layout().pcell_declaration(pdk.INDUCTOR_PCELL)
    return ly, ly.cell(ly.add_pcell_variant(lib, decl.id(), params))


def _drawn_d(w: float, s: float, d: float, nr: int) -> float:
    ly, c = _pcell({"w": f"{w}u", "s": f"{s}u", "d": f"{d:.2f}u", "nr_r": nr})
    return spiral_read_back(ly, c)["d"]


# --- the least d ----------------------------------------------------------------------------

MIN_D_CASES = [(w, s, nr) for w in (2.0, 3.0, 5.0) for s in (2.1, 3.0) for nr in (1, 2, 3, 5)]


@pytest.mark.parametrize("w,s,nr", MIN_D_CASES)
def test_least_d_is_where_the_pcell_stops_raising_d(w, s, nr):
    """Asked d = 1 um is drawn at the least d; the least d rounded up onto the PCell's 0.01 um
    step is drawn as asked; one step less is drawn larger than asked (raised)."""
    least = pdk.inductor_min_d_um(w, s, nr)
    assert _drawn_d(w, s, 1.0, nr) == pytest.approx(least, abs=NM)
    at = math.ceil(least / pdk.INDUCTOR_WD_STEP_UM - 1e-6) * pdk.INDUCTOR_WD_STEP_UM
    assert _drawn_d(w, s, at, nr) == pytest.approx(at, abs=NM)
    below = at - pdk.INDUCTOR_WD_STEP_UM
    assert _drawn_d(w, s, below, nr) > below + 0.004


def test_least_d_known_values():
    """The values measured for w = 2 um, s = 2.1 um (kit notes) and w = 5 um, nr_r = 3."""
    assert pdk.inductor_min_d_um(2.0, 2.1, 1) == pytest.approx(14.76)
    assert pdk.inductor_min_d_um(2.0, 2.1, 2) == pytest.approx(25.84)
    assert pdk.inductor_min_d_um(2.0, 2.1, 3) == pytest.approx(45.53)
    assert pdk.inductor_min_d_um(2.0, 2.1, 7) == pytest.approx(45.53)
    assert pdk.inductor_min_d_um(5.0, 2.1, 3) == pytest.approx(84.76)


def test_wmin_smin_and_layers_are_the_pcells():
    decl = pdk.pcell_library().layout().pcell_declaration(pdk.INDUCTOR_PCELL)
    defaults = {p.name: p.default for p in decl.get_parameters()}
    assert defaults["Wmin"] == f"{pdk.INDUCTOR_W_MIN_UM:g}u"
    assert defaults["Smin"] == f"{pdk.INDUCTOR_S_MIN_UM:g}u"
    ly, c = _pcell({"w": "3u", "s": "2.1u", "d": "40u", "nr_r": 2})
    for name, layer in pdk.INDUCTOR_LAYERS.items():
        li = ly.find_layer(*layer)
        assert li is not None and not c.shapes(li).is_empty(), name
    texts = [s.text_string for s in c.shapes(ly.find_layer(*pdk.INDUCTOR_LAYERS["TEXT"])).each()]
    assert pdk.INDUCTOR_PCELL in texts


def test_turns_are_drawn_s_plus_the_extra_apart():
    ly, c = _pcell({"w": "3u", "s": "2.1u", "d": "40u", "nr_r": 4})
    got = spiral_read_back(ly, c)
    assert got["nr_r"] == 4
    for sp in got["s"]:
        assert sp == pytest.approx(2.1 + pdk.INDUCTOR_S_DRAWN_EXTRA_UM, abs=NM)


# --- refusing what the PCell would alter ------------------------------------------------------

def _ind(**kw) -> Device:
    params = {"w": "3u", "s": "2.1u", "d": "36u", "nr_r": 2}
    rot = kw.pop("rot", 0)
    params.update(kw)
    return Device("L1", pdk.INDUCTOR, params, {"la": "LA", "lb": "LB", "sub": "SUB"}, rot=rot)


def test_least_d_accepted_one_step_less_refused():
    least = pdk.inductor_min_d_um(3.0, 2.1, 2)               # 34.095
    at = math.ceil(least / 0.01 - 1e-6) * 0.01                # 34.10
    Cell("x").add_device(_ind(d=f"{at:.2f}u"))
    with pytest.raises(DescriptionError) as err:
        Cell("x").add_device(_ind(d=f"{at - 0.01:.2f}u"))
    assert err.value.field == "L1.d" and err.value.value == "34.09u"
    assert "34.095u" in str(err.value)


@pytest.mark.parametrize("field,kw", [
    ("L1.w", {"w": "1.99u"}),                 # under Wmin
    ("L1.s", {"s": "2.095u"}),                # under Smin
    ("L1.w", {"w": "3.005u"}),                # off the PCell's 0.01 um step
    ("L1.d", {"d": "36.005u"}),
    ("L1.s", {"s": "2.1025u"}),               # off the 5 nm step
    ("L1.d", {"d": "36"}),                    # no unit
    ("L1.nr_r", {"nr_r": "2"}),               # a string, not an int
    ("L1.nr_r", {"nr_r": 0}),
    ("L1.nr_r", {"nr_r": True}),
    ("L1.nr_r", {"nr_r": 2.0}),
    ("L1.rot", {"rot": 180}),
    ("L1.params", {"l": "1p"}),
    ("L1.d", {"d": "45.52u", "nr_r": 3}),     # least d for nr_r = 3 is 58.615 (w = 3)
])
def test_bad_inductor_names_field_and_value(field, kw):
    with pytest.raises(DescriptionError) as err:
        Cell("x").add_device(_ind(**kw))
    assert err.value.field == field
    assert field in str(err.value) and repr(err.value.value) in str(err.value)


def test_params_off_the_grid_refused():
    with pytest.raises(DescriptionError) as err:
        inductor_params("A", 3.0, 2.1, 36.002, 2)
    assert err.value.field == "A.d" and err.value.value == 36.002
    assert inductor_params("A", 3.0, 2.1, 36.0, 2) == {"w": "3u", "s": "2.1u", "d": "36u",
                                                        "nr_r": 2}


# --- netlist and drawn cells ------------------------------------------------------------------

def test_netlist_line_is_the_lvs_form():
    assert device_line(_ind()) == "L1 LA LB SUB inductor w=3u s=2.1u d=36u nr_r=2"


def test_sizes_are_the_sizings_best_q_within_the_area():
    """Each cell's size is the candidate of highest model Q at sizing.F_Q_HZ among all that
    draw its target within MAX_OUTER_UM; its model L is the target within sizing.L_REL_TOL
    (the model against the independent filament solve: tests/test_inductor_model.py); d is on
    the PCell's step and at least the kit's least d."""
    assert sorted(TARGET_NH.values()) == [0.3, 1.0, 2.5]
    for name, (w, s, d, nr) in INDUCTOR_SIZES.items():
        target = TARGET_NH[name] * 1e-9
        found = sizing.candidates(target, max_outer_um=MAX_OUTER_UM)
        assert sized(name) == max(found, key=lambda c: c.q), name
        assert len(found) > 1, name
        drawn = geometry.draw(w, s, d, nr)
        assert drawn.d_out <= MAX_OUTER_UM
        assert model.build(drawn).l_h == pytest.approx(target, rel=sizing.L_REL_TOL), name
        assert d >= pdk.inductor_min_d_um(w, s, nr)
        assert round(d / pdk.INDUCTOR_WD_STEP_UM, 6) == round(d / pdk.INDUCTOR_WD_STEP_UM)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_draws_the_asked_w_s_d(name, tmp_path):
    """The spiral read back from the emitted GDS has the asked w and d (within 1 nm), nr_r
    turns and turn gaps of s up to s + INDUCTOR_S_DRAWN_EXTRA_UM."""
    w, s, d, nr = INDUCTOR_SIZES[name]
    gds, spice = emit(CELLS[name], tmp_path)
    assert f"L1 LA LB SUB inductor w={w:g}u s={s:g}u d={d:g}u nr_r={nr}" in spice.read_text()
    ly = kdb.Layout()
    ly.read(str(gds))
    got = spiral_read_back(ly, ly.top_cell())
    assert got["nr_r"] == nr
    assert got["d"] == pytest.approx(d, abs=NM)
    assert all(x == pytest.approx(w, abs=NM) for x in got["w"]), got["w"]
    assert all(s - NM <= x <= s + pdk.INDUCTOR_S_DRAWN_EXTRA_UM + NM for x in got["s"]), got["s"]
    extra = 2 * (nr - 1) * pdk.INDUCTOR_S_DRAWN_EXTRA_UM
    assert got["d_out"] == pytest.approx(outer_diameter_um(w, s, d, nr) + extra, abs=2 * NM)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_pins_lie_below_the_marker_la_left(name, tmp_path):
    cell = CELLS[name]
    pins = {p.name: p for p in cell.pins}
    assert tuple(pins) == PINS
    assert pins["LA"].layer == pins["LB"].layer == "TopMetal1"
    assert pins["SUB"].layer == "Metal1"
    assert pins["LA"].box.x1 < pins["LB"].box.x0
    for p in pins.values():
        assert p.box.y1 < 0.0, p                       # the marker starts at y = 0
    gds, _ = emit(cell, tmp_path)
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    texts = {s.text_string: s.text.x * ly.dbu
             for s in top.shapes(ly.find_layer(*pdk.INDUCTOR_LAYERS["IND.text"])).each()}
    assert pins["LA"].box.x0 <= texts["LA"] <= pins["LA"].box.x1
    assert pins["LB"].box.x0 <= texts["LB"] <= pins["LB"].box.x1


@pytest.mark.parametrize("w,n_cuts", [(2.0, 1), (3.85, 1), (3.86, 4), (5.0, 4)])
def test_one_turn_leads_end_in_topvia2_on_topmetal1(w, n_cuts):
    """A TopMetal2 lead ends in a w x w TopMetal1 pad with TopVia2 cuts at the kit's size, space
    and enclosure (TV2_a, TV2_b, TV2_c/d); 3.86 um = 2 x 0.5 + 2 x 0.9 + 1.06 is the least
    pad that holds two per row."""
    r0 = pdk.topvia2_rules()
    assert 2 * max(r0["enc_lo"], r0["enc_up"]) + 2 * r0["size"] + r0["space"] == pytest.approx(3.86)
    r = pdk.topvia2_rules()
    c = Cell("one")
    least = pdk.inductor_min_d_um(w, 2.1, 1)
    d = math.ceil(least / 0.01 - 1e-6) * 0.01
    placed = place_inductor(c, "L1", inductor_params("one", w, 2.1, round(d, 2), 1), "A", "B", "S")
    for end, net in ((placed.la, "A"), (placed.lb, "B")):
        cuts = [s.box for s in c.shapes if s.layer == "TopVia2" and s.net == net]
        assert len(cuts) == n_cuts
        for b in cuts:
            assert b.w == pytest.approx(r["size"]) and b.h == pytest.approx(r["size"])
            assert min(b.x0 - end.x0, end.x1 - b.x1, b.y0 - end.y0, end.y1 - b.y1) \
                >= max(r["enc_lo"], r["enc_up"]) - 1e-9
        for i, a in enumerate(cuts):
            for b in cuts[i + 1:]:
                assert max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1) >= r["space"] - 1e-9
        assert any(s.layer == "TopMetal1" and s.box == end for s in c.shapes)
        assert any(s.layer == "TopMetal2" and s.net == net and s.box.y0 == end.y0 for s in c.shapes)
        pin_bottom = -1.0                              # the PCell's pins: y -1..1 um
        assert end.y0 == pytest.approx(min(-STUB_UM, pin_bottom - w))
        assert end.y1 <= pin_bottom + 1e-9


def test_lead_ends_are_routable():
    """A via stack down to Metal5 on each lead end and a TopMetal1 wire away from it leave
    no short; a wire joining the two ends is a short the router reports."""
    c = Cell("r")
    placed = place_inductor(c, "L1", inductor_params("r", 3.0, 2.1, 36.0, 2), "A", "B", "S")
    for end, net in ((placed.la, "A"), (placed.lb, "B")):
        router.via_stack(c, end.cx, end.cy, "Metal5", "TopMetal1", net, end.w, end.h)
        router.wire(c, "TopMetal1", end.cx, end.cy, end.cx, end.cy - 10.0, end.w, net)
    router.check_shorts(c)
    router.wire(c, "TopMetal1", placed.la.cx, placed.la.cy, placed.lb.cx, placed.la.cy, 2.0, "A")
    with pytest.raises(router.RouteError, match="nets A and B touch on TopMetal1"):
        router.check_shorts(c)


# --- sign-off (kit tools) ----------------------------------------------------------------------

@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(CELLS))
def test_inductor_cell_signs_off(name, tmp_path):
    gds, spice = emit(CELLS[name], tmp_path)
    drc = run_drc(gds, name, tmp_path / "drc", cores=1)
    assert drc.count == 0, drc.by_rule
    lvs = run_lvs_wrapped(gds, spice, name, list(PINS), tmp_path / "lvs")
    assert lvs.match, lvs.details


@pytest.mark.flow
def test_one_turn_spiral_at_its_least_d_signs_off(tmp_path):
    cell = inductor_cell("ind_one", 2.0, 2.1, 14.76, 1)
    gds, spice = emit(cell, tmp_path)
    drc = run_drc(gds, "ind_one", tmp_path / "drc", cores=1)
    assert drc.count == 0, drc.by_rule
    lvs = run_lvs_wrapped(gds, spice, "ind_one", list(PINS), tmp_path / "lvs")
    assert lvs.match, lvs.details


@pytest.fixture(scope="module")
def small_cell(tmp_path_factory):
    """ind_0n3 emitted once: (gds, spice)."""
    return emit(CELLS["ind_0n3"], tmp_path_factory.mktemp("ind_0n3"))


def _sized(text: str, key: str, factor: float) -> str:
    def scale(m: re.Match) -> str:
        return f"{key}={float(m.group(1)) * factor:.4f}u"
    out, n = re.subn(rf"\b{key}=([0-9.]+)u", scale, text)
    assert n == 1
    return out


TOL = pdk.INDUCTOR_LVS_REL_TOL
PAST, WITHIN = 1 + TOL + 0.01, 1 + TOL - 0.01     # 6 % and 4 % off
NETLIST_FAULTS = {
    "d_plus_6pct": (lambda t: _sized(t, "d", PAST), False),
    "d_minus_6pct": (lambda t: _sized(t, "d", 2 - PAST), False),
    "w_plus_6pct": (lambda t: _sized(t, "w", PAST), False),
    "s_minus_6pct": (lambda t: _sized(t, "s", 2 - PAST), False),
    "nr_r_plus_1": (lambda t: re.sub(r"\bnr_r=(\d+)", lambda m: f"nr_r={int(m.group(1)) + 1}",
                                     t), False),
    "la_lb_swapped": (lambda t: t.replace("L1 LA LB SUB", "L1 LB LA SUB"), False),
    "d_plus_4pct": (lambda t: _sized(t, "d", WITHIN), True),
    "d_minus_4pct": (lambda t: _sized(t, "d", 2 - WITHIN), True),
}


def test_lvs_tolerance_table_has_the_inductor():
    tol = lvs_tolerance(pdk.INDUCTOR)
    assert tol.relative == pytest.approx(0.05) and set(tol.params) == {"w", "s", "d"}


@pytest.mark.flow
@pytest.mark.parametrize("fault", sorted(NETLIST_FAULTS))
def test_lvs_on_a_changed_netlist(fault, small_cell, tmp_path):
    """Sizes 6 % off either way, another turn count or swapped leads fail LVS; 4 % off d
    either way matches (the kit's 5 % tolerance)."""
    gds, spice = small_cell
    patch, should_match = NETLIST_FAULTS[fault]
    text = spice.read_text()
    changed = patch(text)
    assert changed != text
    bad = tmp_path / spice.name
    bad.write_text(changed)
    lvs = run_lvs_wrapped(gds, bad, "ind_0n3", list(PINS), tmp_path / "lvs")
    assert lvs.match is should_match, lvs.details


def _without(gds, out, layer: tuple[int, int], text: str | None = None):
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*layer)
    assert li is not None
    top = ly.top_cell()
    gone = [s for s in top.shapes(li).each()
            if text is None or (s.is_text() and s.text_string == text)]
    assert gone
    for s in gone:
        top.shapes(li).erase(s)
    ly.write(str(out))
    return out


@pytest.mark.flow
@pytest.mark.parametrize("fault", ["no_inductor2_text", "no_tie_activ"])
def test_lvs_on_a_changed_layout(fault, small_cell, tmp_path):
    """Without the PCell's 'inductor2' text the spiral is no device (the layout extracts to
    nothing and the .lvsdb's cross-reference is empty: LvsError, never a pass); without the
    tie's Activ the SUB pin is not the spiral's substrate: a mismatch."""
    gds, spice = small_cell
    bad = tmp_path / "ind_0n3.gds"
    shutil.copy(spice, tmp_path / spice.name)
    if fault == "no_inductor2_text":
        _without(gds, bad, pdk.INDUCTOR_LAYERS["TEXT"], pdk.INDUCTOR_PCELL)
        with pytest.raises(LvsError, match="empty cross-reference"):
            run_lvs_wrapped(bad, tmp_path / spice.name, "ind_0n3", list(PINS), tmp_path / "lvs")
        return
    _without(gds, bad, pdk.LAYERS["Activ"])
    lvs = run_lvs_wrapped(bad, tmp_path / spice.name, "ind_0n3", list(PINS), tmp_path / "lvs")
    assert not lvs.match
    assert any("SUB" in line for line in lvs.details), lvs.details


@pytest.mark.flow
def test_drc_sees_topmetal2_just_under_its_space(small_cell, tmp_path):
    """A TopMetal2 bar 1.99 um (TM2_b is 2.0 um) right of the spiral's outermost turn fires
    TM2.b in a copy of the cell."""
    gds, _ = small_cell
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    tm2 = ly.find_layer(*pdk.LAYERS["TopMetal2"])
    got = spiral_read_back(ly, top)
    w, s, d, nr = INDUCTOR_SIZES["ind_0n3"]
    marker = top.dbbox_per_layer(ly.find_layer(*pdk.INDUCTOR_LAYERS["IND"]))
    x_out = (marker.center().x + got["d"] / 2 + nr * w
             + (nr - 1) * (s + pdk.INDUCTOR_S_DRAWN_EXTRA_UM))
    gap = pdk.rule("TM2_b") - 0.01
    yc = marker.center().y
    top.shapes(tm2).insert(kdb.DBox(x_out + gap, yc - 5, x_out + gap + 3, yc + 5))
    bad = tmp_path / "ind_0n3.gds"
    ly.write(str(bad))
    drc = run_drc(bad, "ind_0n3", tmp_path / "drc", cores=1)
    assert drc.by_rule.get("TM2.b", 0) >= 1, drc.by_rule
