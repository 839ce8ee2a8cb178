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
