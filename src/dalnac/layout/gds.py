"""Write a :class:`~dalnac.layout.cell.Cell` as GDS with klayout.db.

Devices come from the kit's SG13_dev PCells (parameters as the kit declares them) and are
flattened into the cell, so each GDS holds exactly one cell. Pins are written as the
kit's LVS deck reads them: drawing shape, pin shape (datatype 2), text (datatype 25).
Labels of internal nets are a text (datatype 25) on a shape of the net, without a pin shape.
Units: um in the Cell, database unit 1 nm in the file.
"""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

import klayout.db as kdb

from dalnac import pdk
from dalnac.layout.cell import Box, Cell, DescriptionError

ROT = {0: 0, 90: 1, 180: 2, 270: 3}  # klayout rotation codes


def _box(b: Box) -> kdb.Box:
    return kdb.Box(pdk.to_dbu(b.x0), pdk.to_dbu(b.y0), pdk.to_dbu(b.x1), pdk.to_dbu(b.y1))


def to_layout(cell: Cell) -> tuple[kdb.Layout, kdb.Cell]:
    """Build the klayout Layout of ``cell`` (flat, one top cell named cell.name). A schematic
    cell (ports without shapes) has no layout: DescriptionError."""
    cell.check()
    if cell.schematic_only:
        raise DescriptionError("pins", [p.name for p in cell.pins if p.box is None],
                               "ports with no shape: a schematic cell has no layout")
    lib = pdk.pcell_library()
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    ly.technology_name = pdk.TECH_NAME
    top = ly.create_cell(cell.name)
    variants: dict[tuple, int] = {}
    for dev in cell.devices:
        pcell = pdk.PCELL_OF[dev.model]
        key = (pcell, tuple(sorted(dev.params.items())))
        if key not in variants:
            decl = lib.layout().pcell_declaration(pcell)
            declared = {p.name for p in decl.get_parameters()}
            unknown = set(dev.params) - declared
            if unknown:
                raise ValueError(f"{dev.name}: PCell {pcell} has no parameter(s) {sorted(unknown)}")
            variants[key] = ly.add_pcell_variant(lib, decl.id(), dict(dev.params))
        trans = kdb.Trans(ROT[dev.rot], False, pdk.to_dbu(dev.x), pdk.to_dbu(dev.y))
        top.insert(kdb.CellInstArray(variants[key], trans))
    for shape in cell.shapes:
        layer, dt = pdk.LAYERS[shape.layer]
        top.shapes(ly.layer(layer, dt)).insert(_box(shape.box))
    for pin in cell.pins:
        layer, _ = pdk.LAYERS[pin.layer]
        top.shapes(ly.layer(layer, pdk.PIN_DATATYPE)).insert(_box(pin.box))
        text = kdb.Text(pin.name, kdb.Trans(pdk.to_dbu(pin.box.cx), pdk.to_dbu(pin.box.cy)))
        top.shapes(ly.layer(layer, pdk.TEXT_DATATYPE)).insert(text)
    for label in cell.labels:
        layer, _ = pdk.LAYERS[label.layer]
        text = kdb.Text(label.net, kdb.Trans(pdk.to_dbu(label.box.cx), pdk.to_dbu(label.box.cy)))
        top.shapes(ly.layer(layer, pdk.TEXT_DATATYPE)).insert(text)
    top.flatten(-1, True)
    # drop the PCell variant cells now that their shapes live in the top cell
    ly.cleanup()
    return ly, top


def write_gds(cell: Cell, path: Path) -> Path:
    """Write ``cell`` to ``path`` (written whole to a temporary file first, then moved)."""
    ly, _ = to_layout(cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(fd)
    try:
        ly.write(tmp)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return path
