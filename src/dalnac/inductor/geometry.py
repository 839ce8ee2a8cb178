"""The kit's inductor2 as its PCell draws it, read back with klayout.db. Lengths in um.

The PCell (SG13_dev inductor2) takes w, s and d as strings ('5u') and nr_r as an int; d is the
inner diameter across flats of the octagon. A d below the PCell's least d for w, s and nr_r is
drawn larger without a word (kit notes), so every figure here is read from what is drawn.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass

import klayout.db as kdb

from dalnac import pdk

PCELL = pdk.INDUCTOR_PCELL
TERMINALS = pdk.INDUCTOR_TERMINALS
GRID_UM = pdk.INDUCTOR_WD_STEP_UM
"""Step of w and d in the PCell, um."""


class GeometryError(pdk.KitError):
    """The PCell drew something this module does not read (a missing layer, pin or turn)."""


def params(w_um: float, s_um: float, d_um: float, nr_r: int) -> dict:
    """PCell parameters for a spiral of width, space and inner diameter in um, nr_r turns."""
    return {"w": f"{w_um:.6g}u", "s": f"{s_um:.6g}u", "d": f"{d_um:.6g}u", "nr_r": int(nr_r)}


@dataclass(frozen=True)
class Drawn:
    """One drawn inductor2. Regions in database units (1 nm); figures in um.

    d_in, d_out: inner and outer diameter across flats of the drawn turns (scan through the
    octagon's centre); turns: (inner x, outer x) of each turn's right side on that scan, inside
    out; pins: pin box per terminal on ``pin_layer``.
    """

    w: float
    s: float
    d: float
    nr_r: int
    tm2: kdb.Region
    tm1: kdb.Region
    tv2: kdb.Region
    pins: dict[str, kdb.Box]
    pin_layer: str
    d_in: float
    d_out: float
    turns: tuple[tuple[float, float], ...]


def draw(w_um: float, s_um: float, d_um: float, nr_r: int) -> Drawn:
    """Instantiate the PCell and read its metal, cuts, pins and diameters back."""
    return _draw(round(w_um, 6), round(s_um, 6), round(d_um, 6), int(nr_r))


@functools.lru_cache(maxsize=256)
def _draw(w_um: float, s_um: float, d_um: float, nr_r: int) -> Drawn:
    if nr_r < 1:
        raise GeometryError(f"{PCELL}: nr_r={nr_r}, at least 1 turn")
    lib = pdk.pcell_library()
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    decl = lib.layout().pcell_declaration(PCELL)
    if decl is None:
        raise GeometryError(f"the kit's {pdk.PCELL_LIB} library has no PCell {PCELL}")
    cell = ly.cell(ly.add_pcell_variant(lib, decl.id(), params(w_um, s_um, d_um, nr_r)))

    def region(name: str, datatype: int | None = None) -> kdb.Region:
        lay, dt = pdk.layer(name)
        li = ly.find_layer(lay, dt if datatype is None else datatype)
        reg = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        return reg.merged()

    tm2, tm1, tv2 = region("TopMetal2"), region("TopMetal1"), region("TopVia2")
    if tm2.is_empty():
        raise GeometryError(f"{PCELL} {params(w_um, s_um, d_um, nr_r)}: no TopMetal2 drawn")
    texts: dict[str, kdb.Point] = {}
    for li in ly.layer_indexes():
        for sh in cell.shapes(li).each():
            if sh.is_text() and sh.text_string in TERMINALS:
                texts[sh.text_string] = sh.text_pos
    pins, pin_layer = {}, ""
    for name in ("TopMetal1", "TopMetal2"):
        boxes = list(region(name, pdk.PIN_DATATYPE).each())
        for term, pos in texts.items():
            for poly in boxes:
                if poly.bbox().contains(pos):
                    pins[term], pin_layer = poly.bbox(), name
    if set(pins) != set(TERMINALS):
        raise GeometryError(f"{PCELL}: pins found {sorted(pins)}, expected {TERMINALS}")
    d_in, d_out, turns = _scan(tm2, nr_r)
    return Drawn(w=w_um, s=s_um, d=d_um, nr_r=nr_r, tm2=tm2, tm1=tm1, tv2=tv2, pins=pins,
                 pin_layer=pin_layer, d_in=d_in, d_out=d_out, turns=turns)


def _scan(tm2: kdb.Region, nr_r: int) -> tuple[float, float, tuple[tuple[float, float], ...]]:
    """Inner and outer diameter and the turns' x spans on a horizontal line through the
    octagon's centre (its top is TopMetal2's top; it is as tall as it is wide)."""
    box = tm2.bbox()
    dbu = pdk.DBU_UM
    width = box.width()
    yc = box.top - width // 2
    line = kdb.Region(kdb.Box(0, yc - 1, box.right + 1, yc + 1))
    spans = sorted(((p.bbox().left * dbu, p.bbox().right * dbu)
                    for p in (tm2 & line).merged().each()))
    if len(spans) != nr_r:
        raise GeometryError(f"{PCELL}: {len(spans)} turns cut by the centre line, "
                            f"nr_r={nr_r}")
    return 2 * spans[0][0], 2 * spans[-1][1], tuple(spans)


def via_arrays(drawn: Drawn) -> list[tuple[tuple[float, float], int]]:
    """(centre (x, y) in um, number of cuts) of each TopVia2 array: cuts closer than twice the
    kit's TopVia2 space (TV2_b) apart are one array (arrays are drawn 3 um apart or more)."""
    grow = pdk.to_dbu(pdk.rule("TV2_b"))
    out = []
    for cluster in drawn.tv2.sized(grow).merged().each():
        cuts = drawn.tv2 & kdb.Region(cluster)
        c = cuts.bbox().center()
        out.append(((c.x * pdk.DBU_UM, c.y * pdk.DBU_UM), cuts.count()))
    return out


def least_d(w_um: float, s_um: float, nr_r: int) -> float:
    """Least inner diameter the PCell draws for w, s and nr_r, um, read back from a spiral
    asked with d = 1 um, which the PCell raises to its least (the read-back that
    pdk.inductor_min_d_um, the rule the sizing uses, is compared with in the tests)."""
    return draw(w_um, s_um, 1.0, nr_r).d_in
