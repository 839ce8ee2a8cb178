"""A small layout whose substrate is tied by plain shapes, for the extraction tests.

The tiler's guard ring contacts the substrate with plain Activ, pSD, Cont and Metal1 (no ptap1
PCell); kpex then merges the substrate into the tied net. This builder draws the same kind of
tie at the size of tests/cases/pex_layouts.py's cells, writes one GDS (never committed) and
returns a pex_layouts.Case. Lengths in micrometres.
"""
from __future__ import annotations

from pathlib import Path

from cases.pex_layouts import Case, Wire, _box, _layer, _pin, nmos_gate_drain
from dalnac import pdk


def nmos_plain_tie(gds: Path, topcell: str = "pex_tie", *, vss_wire_len_um: float = 30.0) -> Case:
    """Kit nmos (W=1 um, L=0.13 um) whose source joins, on Metal1, a plain substrate tie (a
    1 x 1 um Activ under pSD with one Cont and Metal1) 3 um to its left; a Metal1 wire of
    ``vss_wire_len_um`` x 1 um from the tie down to pin VSS; the drain on a 10 um Metal1 wire
    to pin A; a gate contact to pin G. Writes ``gds``; returns the Case."""
    import klayout.db as kdb

    pdk.pcell_library()
    layout = kdb.Layout()
    layout.dbu = pdk.DBU_UM
    top = layout.create_cell(topcell)
    wire_a = nmos_gate_drain(layout, top)

    # plain substrate tie at x -3.5..-2.5, joined to the source by a Metal1 bar
    top.shapes(_layer(layout, "Activ")).insert(_box(-3.5, 0.0, -2.5, 1.0))
    top.shapes(_layer(layout, "pSD")).insert(_box(-3.64, -0.14, -2.36, 1.14))
    top.shapes(_layer(layout, "Cont")).insert(_box(-3.08, 0.42, -2.92, 0.58))
    top.shapes(_layer(layout, "Metal1")).insert(_box(-3.5, 0.30, 0.23, 0.70))

    # the tie's VSS wire: Metal1 down from the tie to pin VSS
    y_end = pdk.snap(0.30 - vss_wire_len_um)
    wire_vss = Wire("Metal1", "VSS", (-3.5, y_end, -2.5, 0.30))
    top.shapes(_layer(layout, "Metal1")).insert(_box(*wire_vss.box))
    _pin(layout, top, "Metal1", "VSS", (-3.5, y_end, -2.5, y_end + 0.5))

    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return Case(gds=gds, topcell=topcell, wires=(wire_a, wire_vss), pins=("A", "G", "VSS"))
