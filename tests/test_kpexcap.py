"""Tests of dalnac.inductor.kpexcap: the cut copy of an inductor2 spiral and its kpex extraction.

Without kpex: the cut leaves nr_r pieces for nr_r = 1..6, each one revolution (one left and one
right half-ring), labelled T1 (lead LA) .. Tn (lead LB), with only the spiral's conductors and
the labels in the copy; a spiral read from a GDS at an offset cuts like the PCell's; a short or an
open in the copy, a netlist with a piece missing, a stray net, a device or a garbled line, a
missing kpex venv raise.
With kpex (flow): two parallel TopMetal2 lines give kpex's sidewall and fringe formulas exactly;
the spiral w=8u s=2.1u d=138.69u nr_r=3 gives three nets, every pair coupled, each with
capacitance to the substrate above the parallel-plate part.
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as kdb
import pytest

from dalnac import pdk
from dalnac.inductor import kpexcap
from dalnac.inductor.kpexcap import KpexCapError
from dalnac.signoff.pex import PexError

flow = pytest.mark.flow

SPIRAL = (8.0, 2.1, 138.69)
"""w, s, d (um) of the spiral the tests cut."""


def _params(nr_r: int, w: float = SPIRAL[0], s: float = SPIRAL[1], d: float = SPIRAL[2]):
    return kpexcap.spiral_params(w, s, d, nr_r)


def _half_rings(tm2: kdb.Region, height: int) -> list[tuple[str, int]]:
    """(side, outer |x| in dbu) of each part of ``tm2`` on one side of x = 0 taller than 30 %
    of the spiral: the half-rings (jogs and stubs are shorter)."""
    big = 10 ** 8
    out = []
    for side, box in (("L", kdb.Box(-big, -big, 0, big)), ("R", kdb.Box(0, -big, big, big))):
        for poly in (tm2 & kdb.Region(box)).merged().each():
            b = poly.bbox()
            if b.height() > 0.3 * height:
                out.append((side, max(abs(b.left), abs(b.right))))
    return out


# ---------------------------------------------------------------- the cut (no kpex)


@pytest.mark.parametrize("nr_r", [1, 2, 3, 4, 5, 6])
@pytest.mark.parametrize("size", [SPIRAL, (2.0, 2.1, 45.53)])
def test_cut_gives_one_piece_per_turn(tmp_path, nr_r, size):
    cut = kpexcap.cut_copy(tmp_path, params=_params(nr_r, *size))
    assert cut.names == tuple(f"T{k}" for k in range(1, nr_r + 1))
    leads = [p.lead for p in cut.pieces]
    if nr_r == 1:
        assert leads == ["LA+LB"] and cut.cuts_um == ()
    else:
        assert leads == ["LA"] + [""] * (nr_r - 2) + ["LB"]
        assert len(cut.cuts_um) == 1
        x0, _, x1, _ = cut.cuts_um[0]
        assert (x0, x1) == (-1.0, 1.0) and cut.cut_width_um == kpexcap.CUT_UM
    regions = kpexcap.copy_regions(cut)
    tm2_all = kdb.Region()
    for r in regions.values():
        tm2_all += r["TopMetal2"]
    height = tm2_all.bbox().height()
    rings = sorted({x for r in regions.values() for _, x in _half_rings(r["TopMetal2"], height)})
    assert len(rings) == nr_r
    seen = []
    for name in cut.names:
        halves = _half_rings(regions[name]["TopMetal2"], height)
        # one revolution: exactly one half-ring on each side of the axis
        assert sorted(s for s, _ in halves) == ["L", "R"], (name, halves)
        seen += [(s, rings.index(x) + 1) for s, x in halves]
    # every half-ring of the spiral is in exactly one piece
    assert sorted(seen) == sorted((s, k) for s in "LR" for k in range(1, nr_r + 1))
    if nr_r >= 2:  # the path starts on the innermost left half-ring (LA) and ends on the right
        first = dict(_half_rings(regions["T1"]["TopMetal2"], height))
        last = dict(_half_rings(regions[f"T{nr_r}"]["TopMetal2"], height))
        assert rings.index(first["L"]) == 0 and rings.index(last["R"]) == 0


def test_nr4_winding_order(tmp_path):
    """The pieces of nr_r = 4 are L1+R2, L3+R4, L4+R3, L2+R1 (1 innermost)."""
    cut = kpexcap.cut_copy(tmp_path, params=_params(4))
    regions = kpexcap.copy_regions(cut)
    tm2_all = kdb.Region()
    for r in regions.values():
        tm2_all += r["TopMetal2"]
    height = tm2_all.bbox().height()
    rings = sorted({x for r in regions.values() for _, x in _half_rings(r["TopMetal2"], height)})
    found = []
    for name in cut.names:
        halves = dict(_half_rings(regions[name]["TopMetal2"], height))
        found.append(f"L{rings.index(halves['L']) + 1}+R{rings.index(halves['R']) + 1}")
    assert found == ["L1+R2", "L3+R4", "L4+R3", "L2+R1"]


def test_uncut_copy_is_one_piece(tmp_path):
    cut = kpexcap.cut_copy(tmp_path, params=_params(3), cut=False)
    assert cut.names == ("T1",) and cut.pieces[0].lead == "LA+LB" and cut.cuts_um == ()
    assert cut.removed_tm2_um2 == 0 and cut.cut_faces_um == ()


def test_cut_faces(tmp_path):
    """nr_r = 3 cuts one TopMetal2 jog and one TopMetal1 underpass crossing at 45 degrees: the
    two ends of each face each other over w sqrt 2 - 2 um (the strip is 2 um wide)."""
    cut = kpexcap.cut_copy(tmp_path, params=_params(3))
    w = SPIRAL[0]
    assert [layer for layer, _ in cut.cut_faces_um] == ["TopMetal1", "TopMetal2"]
    for _, length in cut.cut_faces_um:
        assert length == pytest.approx(w * math.sqrt(2) - kpexcap.CUT_UM, abs=0.02)


def test_copy_holds_only_conductors_and_labels(tmp_path):
    cut = kpexcap.cut_copy(tmp_path, params=_params(3))
    ly = kdb.Layout()
    ly.read(str(cut.gds))
    top = ly.cell(cut.cell)
    used = {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
            if not top.shapes(li).is_empty()}
    assert used == {pdk.layer("TopMetal2"), pdk.layer("TopMetal1"), pdk.layer("TopVia2"),
                    kpexcap.LABEL_LAYER}
    texts = sorted(s.text_string for s in top.shapes(ly.find_layer(*kpexcap.LABEL_LAYER))
                   .each(kdb.Shapes.STexts))
    assert texts == ["T1", "T2", "T3"]
    # the strips took metal out and no via
    assert cut.removed_tm2_um2 > 0 and cut.removed_tm1_um2 > 0
    assert sum(p.vias for p in cut.pieces) == 96


def _spiral_gds(tmp_path: Path, nr_r: int, at_um=(300.0, 500.0)) -> tuple[Path, tuple]:
    """A GDS with the PCell placed at ``at_um`` in a top cell 'chip' (as a design holds it) and
    the region (um) around the spiral."""
    lib = pdk.pcell_library()
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    ly.technology_name = pdk.TECH_NAME
    decl = lib.layout().pcell_declaration(pdk.INDUCTOR_PCELL)
    pcell = ly.cell(ly.add_pcell_variant(lib, decl.id(), _params(nr_r)))
    chip = ly.create_cell("chip")
    dx, dy = (pdk.to_dbu(v) for v in at_um)
    chip.insert(kdb.CellInstArray(pcell.cell_index(), kdb.Trans(dx, dy)))
    chip.flatten(-1, True)
    gds = tmp_path / "chip.gds"
    ly.write(str(gds))
    b = chip.bbox()
    region = (b.left * ly.dbu - 1, b.bottom * ly.dbu - 1, b.right * ly.dbu + 1, b.top * ly.dbu + 1)
    return gds, region


def test_cut_from_gds_matches_pcell(tmp_path):
    gds, region = _spiral_gds(tmp_path, 3)
    from_gds = kpexcap.cut_copy(tmp_path / "g", gds=gds, cell="chip", region_um=region, nr_r=3)
    from_pcell = kpexcap.cut_copy(tmp_path / "p", params=_params(3))
    assert [p.lead for p in from_gds.pieces] == ["LA", "", "LB"]
    for a, b in zip(from_gds.pieces, from_pcell.pieces):
        assert a.tm2_area_um2 == pytest.approx(b.tm2_area_um2, abs=1e-6)
        assert a.tm1_area_um2 == pytest.approx(b.tm1_area_um2, abs=1e-6)
        assert a.vias == b.vias
    assert from_gds.cuts_um[0][0] == pytest.approx(299.0)
    assert from_gds.cuts_um[0][2] == pytest.approx(301.0)


def _damaged(tmp_path: Path, damage) -> tuple[Path, tuple]:
    gds, region = _spiral_gds(tmp_path, 3, at_um=(0.0, 0.0))
    ly = kdb.Layout()
    ly.read(str(gds))
    damage(ly, ly.cell("chip"))
    ly.write(str(gds))
    return gds, region


def test_short_between_turns_raises(tmp_path):
    def bridge(ly, top):
        # TopMetal2 across the gap between the two inner turns on the left side, half way up
        top.shapes(ly.layer(*pdk.layer("TopMetal2"))).insert(
            kdb.Box(pdk.to_dbu(-80.0), pdk.to_dbu(120.0), pdk.to_dbu(-68.0), pdk.to_dbu(124.0)))
    gds, region = _damaged(tmp_path, bridge)
    with pytest.raises(KpexCapError, match="2 separate conductor"):
        kpexcap.cut_copy(tmp_path / "cut", gds=gds, cell="chip", region_um=region, nr_r=3)


def test_open_crossing_raises(tmp_path):
    def drop_top_vias(ly, top):
        # the TopVia2 arrays of the crossing at the top of the spiral
        li = ly.layer(*pdk.layer("TopVia2"))
        doomed = [s for s in top.shapes(li).each() if s.bbox().bottom > pdk.to_dbu(190.0)]
        assert doomed
        for s in doomed:
            top.shapes(li).erase(s)
    gds, region = _damaged(tmp_path, drop_top_vias)
    with pytest.raises(KpexCapError, match="separate conductor"):
        kpexcap.cut_copy(tmp_path / "cut", gds=gds, cell="chip", region_um=region, nr_r=3)


def test_wrong_turn_count_and_missing_lead_raise(tmp_path):
    gds, region = _spiral_gds(tmp_path, 3)
    with pytest.raises(KpexCapError, match=r"not 4 \(nr_r=4\)"):
        kpexcap.cut_copy(tmp_path / "a", gds=gds, cell="chip", region_um=region, nr_r=4)
    x0, y0, x1, y1 = region
    with pytest.raises(KpexCapError, match="LA"):   # region leaving out the left lead text
        kpexcap.cut_copy(tmp_path / "b", gds=gds, cell="chip", region_um=(300.0, y0, x1, y1),
                         nr_r=3)
    with pytest.raises(KpexCapError, match="either params or gds"):
        kpexcap.cut_copy(tmp_path / "c")
    with pytest.raises(KpexCapError, match="space rule"):
        kpexcap.cut_copy(tmp_path / "d", params=_params(3), cut_um=1.0)


def test_facing_length_of_three_turns(tmp_path):
    """Facing TopMetal2 at the drawn spacing (s + 0.01 um): T1 (L1+R2) and T3 (L2+R1) face
    along both sides, T2 (the outer ring) faces T1 on the right and T3 on the left."""
    cut = kpexcap.cut_copy(tmp_path, params=_params(3))
    facing = kpexcap.facing_lengths_um(cut, SPIRAL[1] + 0.1)
    assert set(facing) == {("T1", "T2"), ("T1", "T3"), ("T2", "T3")}
    # an octagon of flat-to-flat size D has a perimeter 8 D / (1 + sqrt 2); the gap between
    # rings k and k+1 lies at D = d + (2k - 1) w + (2k - 1) s + ... ~ d + 2 k w + (2k - 1) s.
    w, s, d = SPIRAL
    gap = lambda k: 8 * (d + 2 * k * w + (2 * k - 1) * s) / (1 + math.sqrt(2))
    # rings 1-2 face all round (L1-L2 and R2-R1) less the bottom gap and the top crossing
    assert 0.8 * gap(1) < facing[("T1", "T3")] < gap(1)
    # rings 2-3 face half each: R2-R3 (T1, T2) and L3-L2 (T2, T3)
    for pair in (("T1", "T2"), ("T2", "T3")):
        assert 0.8 * gap(2) / 2 < facing[pair] < gap(2) / 2


# ---------------------------------------------------------------- reading the netlist


NETLIST = """*** kpex CC netlist written for a test
.SUBCKT spiral_cut sub!
Cext_1 T1 T2 11.6023f
Cext_2 T1 T3 19.6608f
Cext_3 T1 sub! 35.7501f
Cext_4 T2 T3 11.6909f
Cext_5 T2 sub! 42.095f
Cext_6 T3 sub! 37.8355f
.ENDS spiral_cut
"""


def _netlist(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "spiral_cut.pex.spice"
    path.write_text(text)
    return path


def test_read_caps_sums(tmp_path):
    to_sub, coupling = kpexcap.read_caps(_netlist(tmp_path, NETLIST), ("T1", "T2", "T3"))
    assert to_sub == pytest.approx({"T1": 35.7501e-15, "T2": 42.095e-15, "T3": 37.8355e-15})
    assert coupling == pytest.approx({("T1", "T2"): 11.6023e-15, ("T1", "T3"): 19.6608e-15,
                                      ("T2", "T3"): 11.6909e-15})


def test_read_caps_missing_net_raises(tmp_path):
    text = "\n".join(line for line in NETLIST.splitlines() if "T2" not in line) + "\n"
    with pytest.raises(KpexCapError, match="T2"):
        kpexcap.read_caps(_netlist(tmp_path, text), ("T1", "T2", "T3"))


def test_read_caps_net_without_substrate_raises(tmp_path):
    text = NETLIST.replace("Cext_5 T2 sub! 42.095f\n", "")
    with pytest.raises(KpexCapError, match="T2"):
        kpexcap.read_caps(_netlist(tmp_path, text), ("T1", "T2", "T3"))


def test_read_caps_garbled_line_raises(tmp_path):
    text = NETLIST.replace("Cext_4 T2 T3 11.6909f", "Cext_4 T2 T3 11.69.09f")
    with pytest.raises(PexError, match="not a number"):
        kpexcap.read_caps(_netlist(tmp_path, text), ("T1", "T2", "T3"))
    text = NETLIST.replace("Cext_4 T2 T3 11.6909f", "Cext_4 T2 T3")
    with pytest.raises(PexError, match="name a b value"):
        kpexcap.read_caps(_netlist(tmp_path, text), ("T1", "T2", "T3"))
    text = NETLIST.replace(".ENDS spiral_cut\n", "")
    with pytest.raises(PexError, match="not closed"):
        kpexcap.read_caps(_netlist(tmp_path, text), ("T1", "T2", "T3"))


def test_read_caps_stray_net_or_device_raises(tmp_path):
    text = NETLIST.replace("Cext_6 T3 sub! 37.8355f", "Cext_6 T3 sub! 37.8355f\nCext_7 T3 X9 1f")
    with pytest.raises(KpexCapError, match="X9"):
        kpexcap.read_caps(_netlist(tmp_path, text), ("T1", "T2", "T3"))
    text = NETLIST.replace("Cext_6 T3 sub! 37.8355f", "Cext_6 T3 sub! 37.8355f\nRext_1 T3 T3 1")
    with pytest.raises(PexError, match="resistors"):
        kpexcap.read_caps(_netlist(tmp_path, text), ("T1", "T2", "T3"))
    text = NETLIST.replace("Cext_6 T3 sub! 37.8355f",
                           "Cext_6 T3 sub! 37.8355f\nX1 T1 T2 T3 sub! sg13_lv_nmos w=1u l=0.13u")
    with pytest.raises(KpexCapError, match="device"):
        kpexcap.read_caps(_netlist(tmp_path, text), ("T1", "T2", "T3"))
    with pytest.raises(PexError, match="not found"):
        kpexcap.read_caps(tmp_path / "none.spice", ("T1",))


def test_missing_kpex_venv_raises(tmp_path):
    cut = kpexcap.cut_copy(tmp_path / "cut", params=_params(2))
    with pytest.raises(PexError, match="kpex venv missing"):
        kpexcap.extract(cut, tmp_path / "run", venv=tmp_path / "no-venv")
    with pytest.raises(KpexCapError, match="threads"):
        kpexcap.extract(cut, tmp_path / "run2", threads=4)


# ---------------------------------------------------------------- with kpex


@flow
@pytest.mark.parametrize("s_um", [2.1, 5.5])
def test_kpex_line_pair_follows_its_formulas(tmp_path, s_um):
    """Two TopMetal2 lines 8 um wide, 200 um long: coupling = L C_sw / (s + offset) / 2 (each
    edge gets the coefficient divided by 4); to substrate per line = plate + fringe with the
    inner edge's fringe cut off at the neighbour, F atan(a s) / atan(a halo), a = 0.02 C_area."""
    w, length = 8.0, 200.0
    co = kpexcap.kpex_coefficients()
    cut = kpexcap.line_pair_copy(tmp_path / "cut", w, s_um, length)
    caps = kpexcap.extract(cut, tmp_path / "run", threads=2)
    assert set(caps.to_substrate_f) == {"T1", "T2"}
    sidewall = length * co["tm2_sidewall"] / (s_um + co["tm2_sidewall_offset"]) / 2 * 1e-18
    assert caps.coupling_total_f == pytest.approx(sidewall, rel=1e-4, abs=0)
    a = 0.02 * co["tm2_area"]
    shield = math.atan(a * s_um) / math.atan(a * co["side_halo"])
    per_line = (w * length * co["tm2_area"]
                + co["tm2_fringe"] * (length * (1 + shield) + 2 * w)) * 1e-18
    for value in caps.to_substrate_f.values():
        assert value == pytest.approx(per_line, rel=1e-3, abs=0)


@flow
def test_kpex_three_turn_spiral(tmp_path):
    cut = kpexcap.cut_copy(tmp_path / "cut", params=_params(3))
    caps = kpexcap.extract(cut, tmp_path / "run", threads=2)
    assert set(caps.to_substrate_f) == {"T1", "T2", "T3"}
    assert set(caps.coupling_f) == {("T1", "T2"), ("T1", "T3"), ("T2", "T3")}
    assert all(v > 0 for v in caps.coupling_f.values())
    assert caps.coupling_total_f == pytest.approx(sum(caps.coupling_f.values()))
    assert caps.substrate_total_f == pytest.approx(sum(caps.to_substrate_f.values()))
    plate = kpexcap.plate_to_substrate_f(cut, kpexcap.kpex_coefficients())
    assert 0 < plate < caps.substrate_total_f
    assert caps.seconds > 0 and caps.netlist.is_file()
    assert caps.run_dir == (tmp_path / "run").resolve()
    with pytest.raises(PexError, match="not empty"):   # one fresh folder per run
        kpexcap.extract(cut, tmp_path / "run", threads=1)
