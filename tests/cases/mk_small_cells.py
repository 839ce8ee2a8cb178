"""Small test cells for the DRC and LVS wrappers, written into a folder at test time.

Each maker draws a layout with klayout.db and the kit's SG13_dev PCells, writes it as GDS and
writes the matching schematic netlist in the kit's LVS form. Nothing here is committed as GDS.
Lengths are in micrometres; the layout's database unit is 1 nm.

Cells:
- nmos_pair: two sg13_lv_nmos in series (A -M1- X -M2- B, gates G1/G2), bulk tied by a
  plain ptap strip (Activ+pSD+Cont+Metal1, no Substrate marker) to pin SUB.
- res_cap: one rppd (P, N, bulk SUB) and one cap_cmim (T on TopMetal1, BOT on Metal5).
- metal_pair: two Metal1 boxes a given distance apart (for the M1.b spacing limit).
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import klayout.db as kdb

from dalnac import pdk

NMOS_PAIR_PORTS = ("A", "B", "G1", "G2", "SUB")
RES_CAP_PORTS = ("P", "N", "T", "BOT", "SUB")


@dataclasses.dataclass(frozen=True)
class SmallCell:
    """A generated cell: GDS, netlist (None for DRC-only cells), cell name, port order."""

    gds: Path
    netlist: Path | None
    cell: str
    ports: tuple[str, ...]


def _um(v: float) -> int:
    return pdk.to_dbu(v)


def _layer(ly: kdb.Layout, name: str, datatype: int | None = None) -> int:
    layer, dt = pdk.LAYERS[name]
    return ly.layer(layer, dt if datatype is None else datatype)


def _pcell(ly: kdb.Layout, name: str, params: dict) -> kdb.Cell:
    pdk.pcell_library()
    cell = ly.create_cell(name, pdk.PCELL_LIB, params)
    if cell is None:
        raise RuntimeError(f"PCell {name} with {params} could not be made")
    return cell


def _boxes(ly: kdb.Layout, cell: kdb.Cell, name: str) -> list[kdb.Box]:
    """Boxes of the drawing layer ``name`` in ``cell`` (recursive), in the cell's frame."""
    out = []
    it = cell.begin_shapes_rec(_layer(ly, name))
    while not it.at_end():
        out.append(it.shape().bbox().transformed(it.trans()))
        it.next()
    return out


def _pin(ly: kdb.Layout, top: kdb.Cell, metal: str, box: kdb.Box, net: str) -> None:
    """Pin as the kit wants it: drawing shape, pin shape (datatype 2), text (datatype 25)."""
    top.shapes(_layer(ly, metal)).insert(box)
    top.shapes(_layer(ly, metal, pdk.PIN_DATATYPE)).insert(box)
    top.shapes(_layer(ly, metal, pdk.TEXT_DATATYPE)).insert(kdb.Text(net, kdb.Trans(box.center())))


def _ptap(ly: kdb.Layout, top: kdb.Cell, x0: int, x1: int, y_top: int) -> kdb.Box:
    """A plain ptap strip (no Substrate marker: the deck sees a short to pwell); returns its
    Activ box, which the caller covers with Metal1 as the SUB pin."""
    h = _um(0.36)
    act = kdb.Box(x0, y_top - h, x1, y_top)
    top.shapes(_layer(ly, "Activ")).insert(act)
    top.shapes(_layer(ly, "pSD")).insert(act.enlarged(_um(pdk.rule("pSD_c1")), _um(pdk.rule("pSD_c1"))))
    c = _um(pdk.rule("Cnt_a"))
    pitch = c + _um(pdk.rule("Cnt_b1")) + _um(0.12)  # space 0.32 um, above Cnt_b and Cnt_b1
    cy = act.center().y
    x = x0 + _um(0.1)
    while x + c <= x1 - _um(0.1):
        top.shapes(_layer(ly, "Cont")).insert(kdb.Box(x, cy - c // 2, x + c, cy + c // 2))
        x += pitch
    return act


def _gate_pad(ly: kdb.Layout, top: kdb.Cell, gate: kdb.Box) -> kdb.Box:
    """Extend a gate upward to a contacted poly pad; return the Metal1 pad box."""
    cx = gate.center().x
    pad_y0 = gate.top + _um(0.20)
    poly_pad = kdb.Box(cx - _um(0.15), pad_y0, cx + _um(0.15), pad_y0 + _um(0.30))
    top.shapes(_layer(ly, "GatPoly")).insert(kdb.Box(gate.left, gate.top - _um(0.01), gate.right, pad_y0 + 1))
    top.shapes(_layer(ly, "GatPoly")).insert(poly_pad)
    cy = poly_pad.center().y
    c = _um(pdk.rule("Cnt_a")) // 2
    top.shapes(_layer(ly, "Cont")).insert(kdb.Box(cx - c, cy - c, cx + c, cy + c))
    return kdb.Box(cx - _um(0.18), cy - _um(0.18), cx + _um(0.18), cy + _um(0.18))


def _fmt_um(v: float) -> str:
    return f"{v:.9g}u"


def nmos_pair(folder: Path, name: str = "nn2", w_um: float = 1.0, l_um: float = 0.13,
              layout_w_um: tuple[float, float] | None = None,
              netlist_w_um: tuple[float, float] | None = None,
              port_line: tuple[str, ...] | None = None) -> SmallCell:
    """Two nmos in series; ``layout_w_um``/``netlist_w_um`` damage one side's widths (um).

    ``port_line`` writes the .subckt line's ports in another order (the devices still use
    the same nets); default NMOS_PAIR_PORTS.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lw = layout_w_um or (w_um, w_um)
    nw = netlist_w_um or (w_um, w_um)
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    top = ly.create_cell(name)
    devs = []
    x = 0
    for w in lw:
        pc = _pcell(ly, "nmos", {"w": _fmt_um(w), "l": _fmt_um(l_um), "ng": "1"})
        t = kdb.Trans(x, 0)
        top.insert(kdb.CellInstArray(pc.cell_index(), t))
        m1 = sorted((b.transformed(t) for b in _boxes(ly, pc, "Metal1")), key=lambda b: b.left)
        gate = _boxes(ly, pc, "GatPoly")[0].transformed(t)
        devs.append((m1[0], m1[-1], gate))
        x = pc.bbox().transformed(t).right + _um(0.39)
    (a_m1, x1_m1, g1), (x2_m1, b_m1, g2) = devs
    # internal net X: Metal1 strap from M1's right S/D to M2's left S/D
    y0 = max(x1_m1.bottom, x2_m1.bottom)
    y1 = min(x1_m1.top, x2_m1.top)
    top.shapes(_layer(ly, "Metal1")).insert(kdb.Box(x1_m1.left, y0, x2_m1.right, y1))
    pads = [_gate_pad(ly, top, g) for g in (g1, g2)]
    right = b_m1.right + _um(0.07)
    ptap = _ptap(ly, top, 0, right, -_um(0.77))
    sub_m1 = ptap
    _pin(ly, top, "Metal1", a_m1, "A")
    _pin(ly, top, "Metal1", b_m1, "B")
    _pin(ly, top, "Metal1", pads[0], "G1")
    _pin(ly, top, "Metal1", pads[1], "G2")
    _pin(ly, top, "Metal1", sub_m1, "SUB")
    gds = folder / f"{name}.gds"
    ly.write(str(gds))
    ports = port_line or NMOS_PAIR_PORTS
    net = folder / f"{name}.cir"
    net.write_text(
        f"* {name}: two sg13_lv_nmos in series, written by tests/cases/mk_small_cells.py\n"
        f".subckt {name} {' '.join(ports)}\n"
        f"M1 A G1 X SUB {pdk.NMOS} w={_fmt_um(nw[0])} l={_fmt_um(l_um)} ng=1 m=1\n"
        f"M2 X G2 B SUB {pdk.NMOS} w={_fmt_um(nw[1])} l={_fmt_um(l_um)} ng=1 m=1\n"
        f".ends {name}\n")
    return SmallCell(gds, net, name, NMOS_PAIR_PORTS)


def res_cap(folder: Path, name: str = "rc", r_w_um: float = 0.5, r_l_um: float = 2.0,
            c_w_um: float = 3.0, c_l_um: float = 3.0) -> SmallCell:
    """One rppd (P, N, bulk SUB) and one cap_cmim (T on TopMetal1, BOT on Metal5)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    top = ly.create_cell(name)
    rc = _pcell(ly, "rppd", {"w": _fmt_um(r_w_um), "l": _fmt_um(r_l_um)})
    tr = kdb.Trans(0, 0)
    top.insert(kdb.CellInstArray(rc.cell_index(), tr))
    r_m1 = sorted((b.transformed(tr) for b in _boxes(ly, rc, "Metal1")), key=lambda b: b.bottom)
    cc = _pcell(ly, "cmim", {"w": _fmt_um(c_w_um), "l": _fmt_um(c_l_um)})
    tc = kdb.Trans(rc.bbox().right + _um(3.0) - cc.bbox().left, 0)
    top.insert(kdb.CellInstArray(cc.cell_index(), tc))
    tm1 = _boxes(ly, cc, "TopMetal1")[0].transformed(tc)
    m5_box = _boxes(ly, cc, "Metal5")[0].transformed(tc)
    ptap = _ptap(ly, top, rc.bbox().left, rc.bbox().right, rc.bbox().bottom - _um(0.5))
    _pin(ly, top, "Metal1", r_m1[0], "P")
    _pin(ly, top, "Metal1", r_m1[-1], "N")
    _pin(ly, top, "TopMetal1", tm1, "T")
    # Metal5 pin: a strip of the bottom plate outside TopMetal1
    m5_pin = kdb.Box(m5_box.left, m5_box.bottom, m5_box.right, m5_box.bottom + _um(0.4))
    top.shapes(_layer(ly, "Metal5", pdk.PIN_DATATYPE)).insert(m5_pin)
    top.shapes(_layer(ly, "Metal5", pdk.TEXT_DATATYPE)).insert(kdb.Text("BOT", kdb.Trans(m5_pin.center())))
    _pin(ly, top, "Metal1", ptap, "SUB")
    gds = folder / f"{name}.gds"
    ly.write(str(gds))
    net = folder / f"{name}.cir"
    net.write_text(
        f"* {name}: rppd and cap_cmim, written by tests/cases/mk_small_cells.py\n"
        f".subckt {name} {' '.join(RES_CAP_PORTS)}\n"
        f"R1 P N SUB {pdk.RPPD} w={_fmt_um(r_w_um)} l={_fmt_um(r_l_um)}\n"
        f"C1 T BOT {pdk.CMIM} w={_fmt_um(c_w_um)} l={_fmt_um(c_l_um)}\n"
        f".ends {name}\n")
    return SmallCell(gds, net, name, RES_CAP_PORTS)


def metal_pair(folder: Path, space_um: float, name: str = "m1pair") -> SmallCell:
    """Two 1 um x 1 um Metal1 boxes ``space_um`` apart (um); DRC only, no netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    top = ly.create_cell(name)
    m1 = _layer(ly, "Metal1")
    s = _um(1.0)
    top.shapes(m1).insert(kdb.Box(0, 0, s, s))
    x = s + _um(space_um)
    top.shapes(m1).insert(kdb.Box(x, 0, x + s, s))
    gds = folder / f"{name}.gds"
    ly.write(str(gds))
    return SmallCell(gds, None, name, ())
