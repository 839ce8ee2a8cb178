"""Small layouts for the parasitic-extraction tests, written at test time with klayout.db.

Each builder writes one GDS (never committed) from the kit's PCells plus plain wires and
returns a description of what it drew, so a test can set a hand estimate beside kpex's
number. Lengths are in micrometres. Pins follow the kit's LVS convention: the drawing
shape, the same shape on datatype 2 and the net name as text on datatype 25.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from dalnac import pdk


@dataclass(frozen=True)
class Wire:
    """A straight wire: layer name, net, and its box in um (x0, y0, x1, y1)."""

    layer: str
    net: str
    box: tuple[float, float, float, float]

    @property
    def width_um(self) -> float:
        x0, y0, x1, y1 = self.box
        return min(x1 - x0, y1 - y0)

    @property
    def length_um(self) -> float:
        x0, y0, x1, y1 = self.box
        return max(x1 - x0, y1 - y0)


@dataclass(frozen=True)
class Case:
    """A written layout: GDS path, top cell, the long wires drawn and the pin names."""

    gds: Path
    topcell: str
    wires: tuple[Wire, ...]
    pins: tuple[str, ...]


def _box(x0: float, y0: float, x1: float, y1: float):
    import klayout.db as kdb

    return kdb.Box(pdk.to_dbu(x0), pdk.to_dbu(y0), pdk.to_dbu(x1), pdk.to_dbu(y1))


def _layer(layout, name: str, datatype: int | None = None) -> int:
    import klayout.db as kdb

    layer, dt = pdk.layer(name)
    return layout.layer(kdb.LayerInfo(layer, dt if datatype is None else datatype))


def _pin(layout, cell, layer: str, net: str, box: tuple[float, float, float, float]) -> None:
    """Drawing shape, pin shape (datatype 2) and net text (datatype 25) on ``box``."""
    import klayout.db as kdb

    b = _box(*box)
    cell.shapes(_layer(layout, layer)).insert(b)
    cell.shapes(_layer(layout, layer, pdk.PIN_DATATYPE)).insert(b)
    cell.shapes(_layer(layout, layer, pdk.TEXT_DATATYPE)).insert(
        kdb.Text(net, kdb.Trans(b.center().x, b.center().y)))


def _pcell(layout, name: str, params: dict):
    lib = pdk.pcell_library()
    cell = layout.create_cell(name, pdk.PCELL_LIB, params)
    if cell is None:
        raise pdk.KitError(f"PCell {name} of {lib.name()} did not instantiate with {params}")
    return cell


def nmos_gate_drain(layout, top) -> Wire:
    """Place the kit nmos (W=1 um, L=0.13 um) at the origin of ``top`` with its gate on pin G
    and its drain on a 10 um Metal1 wire to pin A; return that wire. The PCell's source Metal1
    is at x 0.07..0.23, its drain x 0.58..0.74, y 0..1; gate poly x 0.34..0.47."""
    import klayout.db as kdb

    mos = _pcell(layout, "nmos", {"w": "1u", "l": "0.13u", "ng": 1})
    top.insert(kdb.CellInstArray(mos.cell_index(), kdb.Trans()))
    # gate: poly extension, a poly pad with one contact and a Metal1 pad -> pin G
    top.shapes(_layer(layout, "GatPoly")).insert(_box(0.34, 1.0, 0.47, 1.40))
    top.shapes(_layer(layout, "GatPoly")).insert(_box(0.255, 1.35, 0.555, 1.65))
    top.shapes(_layer(layout, "Cont")).insert(_box(0.325, 1.42, 0.485, 1.58))
    _pin(layout, top, "Metal1", "G", (0.255, 1.37, 0.555, 1.63))
    # drain -> pin A on Metal1, 10 um to the right
    wire_a = Wire("Metal1", "A", (0.58, 0.30, 10.0, 0.70))
    top.shapes(_layer(layout, "Metal1")).insert(_box(*wire_a.box))
    _pin(layout, top, "Metal1", "A", (9.5, 0.30, 10.0, 0.70))
    return wire_a


def nmos_wires(gds: Path, topcell: str = "pex_nmos_wires", *, wire_len_um: float = 100.0,
               wire_w_um: float = 1.0, tap: bool = True) -> Case:
    """Kit nmos (W=1 um, L=0.13 um) with a Metal1 wire from its drain to pin A, a long
    Metal2 wire of ``wire_len_um`` x ``wire_w_um`` from its source to pin B, a gate contact
    to pin G and (with ``tap``) a ptap1 to pin VSS. Writes ``gds``; returns the Case."""
    import klayout.db as kdb

    pdk.pcell_library()
    layout = kdb.Layout()
    layout.dbu = pdk.DBU_UM
    top = layout.create_cell(topcell)
    wire_a = nmos_gate_drain(layout, top)

    # source -> Metal1 pad -> Via1 -> long Metal2 wire to the left -> pin B
    top.shapes(_layer(layout, "Metal1")).insert(_box(-0.60, 0.30, 0.23, 0.70))
    top.shapes(_layer(layout, "Via1")).insert(_box(-0.50, 0.405, -0.31, 0.595))
    x_end = pdk.snap(-0.20 - wire_len_um)
    wire_b = Wire("Metal2", "B", (x_end, 0.5 - wire_w_um / 2, -0.20, 0.5 + wire_w_um / 2))
    top.shapes(_layer(layout, "Metal2")).insert(_box(*wire_b.box))
    _pin(layout, top, "Metal2", "B", (x_end, wire_b.box[1], x_end + 0.5, wire_b.box[3]))

    pins = ["A", "B", "G"]
    if tap:
        ptap = _pcell(layout, "ptap1", {"w": "0.78u", "l": "0.78u"})
        top.insert(kdb.CellInstArray(ptap.cell_index(), kdb.Trans(pdk.to_dbu(2.0), pdk.to_dbu(-2.0))))
        _pin(layout, top, "Metal1", "VSS", (2.14, -1.86, 2.64, -1.36))
        pins.append("VSS")
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return Case(gds=gds, topcell=topcell, wires=(wire_a, wire_b), pins=tuple(pins))


def cmim_pair(gds: Path, topcell: str = "pex_cmim", *, w_um: float = 5.0, l_um: float = 5.0) -> Case:
    """Kit cmim PCell (``w_um`` x ``l_um``) with its top plate (TopMetal1) to pin TOP and its
    bottom plate (Metal5) to pin BOT. Writes ``gds``; returns the Case."""
    import klayout.db as kdb

    pdk.pcell_library()
    layout = kdb.Layout()
    layout.dbu = pdk.DBU_UM
    top = layout.create_cell(topcell)
    cap = _pcell(layout, "cmim", {"w": f"{w_um}u", "l": f"{l_um}u"})
    top.insert(kdb.CellInstArray(cap.cell_index(), kdb.Trans()))
    # PCell: MIM 0..w x 0..l, Metal5 bottom plate 0.6 um beyond, TopMetal1 0.02 um beyond
    _pin(layout, top, "TopMetal1", "TOP", (0.5, 0.5, w_um - 0.5, l_um - 0.5))
    _pin(layout, top, "Metal5", "BOT", (-0.6, -0.6, -0.1, l_um + 0.6))
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return Case(gds=gds, topcell=topcell, wires=(), pins=("TOP", "BOT"))


def nmos_fingers_rppd(gds: Path, topcell: str = "mix") -> Case:
    """Kit nmos with 4 unconnected fingers (W=4 um, L=0.13 um) and a kit rppd (w=0.5 um,
    l=2 um) 10 um above it, no wires and no pin texts (kpex names the nets \\$I<k>).
    Writes ``gds``; returns the Case."""
    import klayout.db as kdb

    pdk.pcell_library()
    layout = kdb.Layout()
    layout.dbu = pdk.DBU_UM
    top = layout.create_cell(topcell)
    mos = _pcell(layout, "nmos", {"w": "4u", "l": "0.13u", "ng": 4})
    res = _pcell(layout, "rppd", {"w": "0.5u", "l": "2u"})
    top.insert(kdb.CellInstArray(mos.cell_index(), kdb.Trans()))
    top.insert(kdb.CellInstArray(res.cell_index(), kdb.Trans(0, pdk.to_dbu(10.0))))
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return Case(gds=gds, topcell=topcell, wires=(), pins=())
