"""The guard-ring rule: each term of its verdict (closed tie ring, Metal1 closing over it,
contacts on every side) fails alone on one array of two while the other passes; a missing
or garbled input fails, and so does a layout with no array (nothing checked is no pass)."""
from __future__ import annotations

import pytest

from dalnac.layout.cell import Box, Cell
from dalnac.layout.gds import write_gds
from dalnac.layout.tiler import nmos_array
from dalnac.signoff.guardring import GuardRingError, check_gds


def _two_arrays(damage=None) -> Cell:
    """Two arrays side by side; ``damage(cell_of_array_b)`` spoils the second one's ring."""
    top = Cell("pair")
    a = nmos_array("A", 2, 1.0, 0.13)
    b = nmos_array("B", 2, 1.0, 0.13)
    if damage:
        damage(b)
    top.merge(a, rename={n: "A" + n for n in "DGSB"})
    dx = a.bbox().x1 - b.bbox().x0 + 3.0
    top.merge(b, dx, 0.0, rename={n: "B" + n for n in "DGSB"})
    top.add_pin("AD", "Metal2", Box.of(0, 20, 0.4, 20.4))
    return top


def _run(cell: Cell, tmp_path):
    gds = write_gds(cell, tmp_path / "pair.gds")
    res = check_gds(gds, "pair")
    return res


def _ring_sides(cell: Cell, layer: str):
    inner, outer = cell.marks["ring_inner"], cell.marks["ring_outer"]
    if layer == "pSD":
        return [s for s in cell.shapes if s.layer == layer and s.net == "B"]
    return [s for s in cell.shapes if s.layer == layer and s.net == "B"
            and outer.x0 <= s.box.x0 and s.box.x1 <= outer.x1
            and not (inner.x0 < s.box.cx < inner.x1 and inner.y0 < s.box.cy < inner.y1)]


def _drop(cell: Cell, layer: str, which):
    sides = _ring_sides(cell, layer)
    for s in which(sides, cell):
        cell.shapes.remove(s)


def _left_side(sides, cell):
    inner = cell.marks["ring_inner"]
    return [s for s in sides if s.box.x1 <= inner.x0 + 1e-9
            and inner.y0 <= s.box.y0 and s.box.y1 <= inner.y1]


def test_two_good_arrays_pass(tmp_path):
    res = _run(_two_arrays(), tmp_path)
    assert res.ok and len(res.arrays) == 2, res.report()


@pytest.mark.parametrize("layer,term", [("Activ", "no closed substrate-tie ring"),
                                        ("Metal1", "Metal1 does not close"),
                                        ("Cont", "no Cont on the ring's left side")])
def test_each_term_fails_alone_on_one_array(layer, term, tmp_path):
    res = _run(_two_arrays(lambda b: _drop(b, layer, _left_side)), tmp_path)
    verdicts = sorted((a.bbox_um[0], a.ok, a.reason) for a in res.arrays)
    assert [v[1] for v in verdicts] == [True, False], res.report()
    assert term in verdicts[1][2]
    assert not res.ok


def test_ring_without_psd_is_not_a_tie(tmp_path):
    res = _run(_two_arrays(lambda b: _drop(b, "pSD", lambda s, c: s)), tmp_path)
    assert not res.ok


def test_missing_gds_fails(tmp_path):
    with pytest.raises(GuardRingError, match="no GDS"):
        check_gds(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage" * 3)
    with pytest.raises(GuardRingError):
        check_gds(bad)


def test_layout_without_arrays_fails(tmp_path):
    c = Cell("empty")
    c.add_shape("Metal1", Box.of(0, 0, 1, 1), "X")
    from dalnac.layout.cell import Device
    from dalnac import pdk
    c.add_device(Device("R1", pdk.RPPD, {"w": "0.5u", "l": "2u"}, {"a": "X", "b": "Y", "sub": "Z"}, 5, 5))
    c.add_pin("X", "Metal1", Box.of(0, 0, 0.3, 0.3))
    gds = write_gds(c, tmp_path / "empty.gds")
    with pytest.raises(GuardRingError, match="no MOS array"):
        check_gds(gds, "empty")


def test_unknown_top_cell_fails(tmp_path):
    gds = write_gds(_two_arrays(), tmp_path / "pair.gds")
    with pytest.raises(GuardRingError, match="no cell"):
        check_gds(gds, "nokit_cell")


def test_tiler_has_no_switch_to_drop_the_ring():
    """A planted fault is a patch on a copy, never a switch in the product: nmos_array has no
    parameter that leaves its ring out, and every array it draws passes the rule."""
    import inspect

    assert "ring" not in inspect.signature(nmos_array).parameters


@pytest.mark.parametrize("kw", [{}, {"s_side": "bottom", "s_to_ring": True, "d_side": "top"},
                                {"s_side": "right"}])
def test_every_tiled_array_has_its_ring(kw, tmp_path):
    gds = write_gds(nmos_array("A", 3, 1.0, 0.13, **kw), tmp_path / "a.gds")
    res = check_gds(gds, "A")
    assert res.ok and len(res.arrays) == 1, res.report()
