"""Shapes of one kit PCell variant, read from the PCell itself (um, PCell origin).

Placement code asks here where a PCell draws its terminals instead of copying numbers.
"""
from __future__ import annotations

import functools

import klayout.db as kdb

from dalnac import pdk
from dalnac.layout.cell import Box


@functools.cache
def _shapes(pcell: str, params: tuple[tuple[str, str], ...]) -> dict[str, tuple[Box, ...]]:
    lib = pdk.pcell_library()
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    decl = lib.layout().pcell_declaration(pcell)
    cell = ly.cell(ly.add_pcell_variant(lib, decl.id(), dict(params)))
    out: dict[str, tuple[Box, ...]] = {}
    for name, (layer, dt) in pdk.LAYERS.items():
        li = ly.find_layer(layer, dt)
        if li is None:
            continue
        boxes = []
        for s in cell.shapes(li).each():
            b = s.bbox()
            boxes.append(Box.of(b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu))
        if boxes:
            out[name] = tuple(sorted(boxes, key=lambda b: (b.y0, b.x0)))
    return out


def shapes(pcell: str, params: dict[str, str]) -> dict[str, tuple[Box, ...]]:
    """Boxes per layer name of the PCell ``pcell`` with ``params`` (sorted bottom-up)."""
    return _shapes(pcell, tuple(sorted(params.items())))


def rppd_pads(params: dict[str, str]) -> tuple[Box, Box]:
    """(bottom, top) Metal1 terminal pads of an rppd: terminals a and b."""
    m1 = shapes("rppd", params).get("Metal1", ())
    if len(m1) != 2:
        raise pdk.KitError(f"rppd PCell {params}: expected two Metal1 pads, got {len(m1)}")
    return m1[0], m1[1]


def cmim_plates(params: dict[str, str]) -> tuple[Box, Box, Box]:
    """(MIM, Metal5 bottom plate, TopMetal1 top plate) of a cap_cmim."""
    sh = shapes("cmim", params)
    try:
        return sh["MIM"][0], sh["Metal5"][0], sh["TopMetal1"][0]
    except KeyError as exc:
        raise pdk.KitError(f"cmim PCell {params}: no {exc} shape") from None


@functools.cache
def _inductor(params: tuple[tuple[str, object], ...]) -> tuple[Box, Box, str, Box]:
    lib = pdk.pcell_library()
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    decl = lib.layout().pcell_declaration(pdk.INDUCTOR_PCELL)
    cell = ly.cell(ly.add_pcell_variant(lib, decl.id(), dict(params)))

    def boxes(layer: int, dt: int) -> list[Box]:
        li = ly.find_layer(layer, dt)
        if li is None:
            return []
        return [Box.of(s.bbox().left * ly.dbu, s.bbox().bottom * ly.dbu, s.bbox().right * ly.dbu,
                       s.bbox().top * ly.dbu) for s in cell.shapes(li).each() if not s.is_text()]

    leads = [(m, b) for m in ("TopMetal1", "TopMetal2")
             for b in boxes(pdk.LAYERS[m][0], pdk.PIN_DATATYPE)]
    text_li = ly.find_layer(*pdk.INDUCTOR_LAYERS["IND.text"])
    texts = {} if text_li is None else {
        s.text_string: (s.text.x * ly.dbu, s.text.y * ly.dbu)
        for s in cell.shapes(text_li).each() if s.is_text()}
    marker = boxes(*pdk.INDUCTOR_LAYERS["IND"])
    if len(leads) != 2 or len({m for m, _ in leads}) != 1 or set(texts) != {"LA", "LB"} \
            or len(marker) != 1:
        raise pdk.KitError(f"{pdk.INDUCTOR_PCELL} PCell {dict(params)}: expected two lead pins "
                           f"on one top metal, texts LA and LB and one IND marker; got "
                           f"{[(m, b) for m, b in leads]}, {sorted(texts)}, {len(marker)} markers")
    by_text = {}
    for name, (x, y) in texts.items():
        hit = [b for _, b in leads if b.x0 <= x <= b.x1 and b.y0 <= y <= b.y1]
        if len(hit) != 1:
            raise pdk.KitError(f"{pdk.INDUCTOR_PCELL} PCell {dict(params)}: text {name} is on "
                               f"{len(hit)} lead pins")
        by_text[name] = hit[0]
    if not by_text["LA"].x1 < by_text["LB"].x0:
        raise pdk.KitError(f"{pdk.INDUCTOR_PCELL} PCell {dict(params)}: LA is not left of LB")
    return by_text["LA"], by_text["LB"], leads[0][0], marker[0]


def inductor_leads(params: dict[str, object]) -> tuple[Box, Box, str, Box]:
    """(LA pin, LB pin, their metal, IND marker bounding box) of an inductor2, um, PCell
    origin: the two lead pin boxes the PCell draws at its bottom edge (y -1..1 um), LA left."""
    return _inductor(tuple(sorted(params.items())))
