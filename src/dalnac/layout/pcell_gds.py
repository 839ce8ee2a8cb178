"""One variant of a kit PCell in a layout of its own, and written as drawn to a GDS. Lengths
in um.

The independent checks of the spiral model (dalnac.inductor.filament, dalnac.inductor.kpexcap)
read a spiral from a GDS that this module writes from the kit's PCell, not from the model's
own reading of the drawing (dalnac.inductor.geometry).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from dalnac import pdk


def pcell_layout(pcell: str, params: dict) -> tuple[kdb.Layout, kdb.Cell]:
    """A layout (dbu pdk.DBU_UM, the kit's technology) holding one variant of the kit's PCell
    ``pcell`` with ``params``, and that variant's cell. KitError when the library has no such
    PCell."""
    lib = pdk.pcell_library()
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    ly.technology_name = pdk.TECH_NAME
    decl = lib.layout().pcell_declaration(pcell)
    if decl is None:
        raise pdk.KitError(f"the kit's {pdk.PCELL_LIB} library has no PCell {pcell}")
    return ly, ly.cell(ly.add_pcell_variant(lib, decl.id(), dict(params)))


def flat_layout(pcell: str, params: dict, top: str = "top") -> tuple[kdb.Layout, kdb.Cell]:
    """The PCell variant flattened under a new top cell ``top``: (layout, top cell)."""
    ly, cell = pcell_layout(pcell, params)
    root = ly.create_cell(top)
    root.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    root.flatten(-1, True)
    return ly, root


def write_pcell_gds(pcell: str, params: dict, path: Path, top: str = "top") -> Path:
    """Write the PCell variant as drawn, flattened under a top cell ``top``, to ``path``."""
    ly, _root = flat_layout(pcell, params, top)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
