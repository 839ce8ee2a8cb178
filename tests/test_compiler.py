"""The compiler core: one Cell emits GDS and netlist; bad descriptions raise, naming the
field and the value, and write nothing; coordinates sit on the 5 nm grid."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from dalnac import pdk
from dalnac.layout import router
from dalnac.layout.cell import Box, Cell, DescriptionError, Device
from dalnac.layout.tiler import nmos_array, unit_geometry
from dalnac.netlist import emit, subckt_text


def _nmos(name="M1", w="1u", l="0.13u", ng="1", nets=None):
    return Device(name, pdk.NMOS, {"w": w, "l": l, "ng": ng, "m": "1"},
                  nets or {"d": "D", "g": "G", "s": "S", "b": "B"})


def _small_cell() -> Cell:
    c = Cell("two")
    c.add_device(_nmos())
    c.add_pin("D", "Metal1", Box.of(0, 0, 0.3, 0.3))
    return c


@pytest.mark.parametrize("value,expected", [(1.0025, 1.005), (-1.0025, -1.005), (0.0024, 0.0),
                                            (0.0025, 0.005), (1.0074, 1.005), (1.0076, 1.01)])
def test_snap_rounds_halves_away_from_zero(value, expected):
    assert pdk.snap(value) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("field,value,make", [
    ("kit", "nokit", lambda: Cell("x", kit="nokit")),
    ("device.model", "nmos_nokit", lambda: Cell("x").add_device(
        Device("M1", "nmos_nokit", {"w": "1u", "l": "0.13u"}, {"d": "a"}))),
    ("M1.w", "0.1u", lambda: Cell("x").add_device(_nmos(w="0.1u"))),
    ("M1.l", "0.12u", lambda: Cell("x").add_device(_nmos(l="0.12u"))),
    ("M1.ng", 0, lambda: Cell("x").add_device(_nmos(ng="0"))),
    ("A.nf", 0, lambda: nmos_array("A", 0, 1.0, 0.13)),
    ("A.nf", -2, lambda: nmos_array("A", -2, 1.0, 0.13)),
    ("A.w", 0.1, lambda: nmos_array("A", 2, 0.1, 0.13)),
    ("A.l", 0.1, lambda: nmos_array("A", 2, 1.0, 0.1)),
    ("R1.w", "0.4u", lambda: Cell("x").add_device(
        Device("R1", pdk.RPPD, {"w": "0.4u", "l": "2u"}, {"a": "a", "b": "b", "sub": "s"}))),
])
def test_bad_description_names_field_and_value(field, value, make):
    with pytest.raises(DescriptionError) as err:
        make()
    assert err.value.field == field
    assert err.value.value == value
    assert field in str(err.value) and repr(value) in str(err.value)


def test_pin_on_no_net_raises_and_writes_nothing(tmp_path):
    c = _small_cell()
    c.add_pin("NOWHERE", "Metal1", Box.of(1, 1, 1.3, 1.3))
    with pytest.raises(DescriptionError) as err:
        emit(c, tmp_path)
    assert err.value.field == "pin" and err.value.value == "NOWHERE"
    assert list(tmp_path.iterdir()) == []


def test_one_cell_emits_both_views_from_the_same_sizes(tmp_path):
    gds, spice = emit(_small_cell(), tmp_path)
    assert gds.name == "two.gds" and spice.name == "two.spice"
    text = spice.read_text()
    assert ".subckt two D\n" in text
    assert "M1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1" in text
    ly = kdb.Layout()
    ly.read(str(gds))
    assert [c.name for c in ly.top_cells()] == ["two"]
    assert len(list(ly.each_cell())) == 1, "devices are flattened: one cell per file"
    # the pin: drawing shape, pin shape (datatype 2) and a text on datatype 25
    m1 = pdk.LAYERS["Metal1"][0]
    top = ly.top_cell()
    texts = [s.text_string for s in top.shapes(ly.layer(m1, 25)).each()]
    assert texts == ["D"]
    assert not top.shapes(ly.layer(m1, 2)).is_empty()
    # the drawn gate is the netlist's width: GatPoly over Activ is 1 um tall
    act = kdb.Region(top.begin_shapes_rec(ly.layer(1, 0)))
    gate = act & kdb.Region(top.begin_shapes_rec(ly.layer(5, 0)))
    assert gate.bbox().height() * ly.dbu == pytest.approx(1.0)


def test_array_netlist_has_dummies_gate_tied_to_source():
    arr = nmos_array("A", 4, 1.0, 0.13)
    text = subckt_text(arr)
    assert "MA_DL D S S B sg13_lv_nmos" in text and "MA_DR D S S B sg13_lv_nmos" in text
    assert text.count(" G S B sg13_lv_nmos") == 4


def test_array_shares_diffusion_at_the_pcells_own_pitch():
    g = unit_geometry(pdk.NMOS, "1u", "0.13u")
    assert g.strip_left.moved(g.pitch, 0) == g.strip_right
    arr = nmos_array("A", 3, 1.0, 0.13)
    xs = sorted(d.x for d in arr.devices)
    assert all(abs((b - a) - g.pitch) < 1e-9 for a, b in zip(xs, xs[1:]))


def test_every_coordinate_is_on_the_grid():
    arr = nmos_array("A", 5, 1.37, 0.15)
    for s in arr.shapes:
        for v in (s.box.x0, s.box.y0, s.box.x1, s.box.y1):
            assert abs(v / pdk.GRID_UM - round(v / pdk.GRID_UM)) < 1e-6, (s, v)


def test_router_refuses_a_short():
    c = Cell("r")
    router.wire(c, "Metal2", 0, 0, 5, 0, 0.3, "A")
    router.wire(c, "Metal2", 2, -1, 2, 1, 0.3, "B")
    with pytest.raises(router.RouteError, match="nets A and B touch on Metal2"):
        router.check_shorts(c)


def test_via_stack_pads_meet_least_area():
    c = Cell("v")
    router.via_stack(c, 0, 0, "Metal1", "Metal4", "N")
    for s in c.shapes:
        if s.layer in ("Metal2", "Metal3"):
            assert s.box.w * s.box.h >= pdk.metal_rules(s.layer)["area"]
