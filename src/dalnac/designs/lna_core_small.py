"""lna_core_small: the first, inductor-less form of the LNA core, laid out by dalnac.

Main device M1 and cascode M2 are tiled nmos arrays stacked so their guard rings share a
side; the load RL and the feedback branch Rf + Cf sit to the right, the input DC block Cin
and the bias resistor Rb to the left. Pins: IN, OUT, VDD, VSS, VB, VCAS. Every size comes
from :func:`dalnac.designs.sizing.size_core`. Horizontal routes run on Metal3, vertical
trunks on Metal4; lengths in um.

    python -m dalnac.designs.lna_core_small [build_dir]   # writes the GDS and netlist
"""
from __future__ import annotations

import sys
from pathlib import Path

from dalnac import pdk
from dalnac.designs.sizing import CoreSizes, size_core
from dalnac.layout import pcells, router
from dalnac.layout.cell import Box, Cell, Device, um_str
from dalnac.layout.tiler import nmos_array
from dalnac.netlist import emit

NAME = "lna_core_small"
PINS = ("IN", "OUT", "VDD", "VSS", "VB", "VCAS")
WIDE = 1.0      # width of supply and signal routes, um
GAP = 2.5       # clearance between placed blocks, um


def _rppd(cell: Cell, name: str, geom: tuple[float, float], a: str, b: str,
          x: float, y: float, anchor: str = "a") -> tuple[Box, Box]:
    """Place an rppd upright with the pad of terminal ``anchor`` ('a', bottom, or 'b', top)
    centred at (x, y); return (pad a, pad b)."""
    params = {"w": um_str(geom[0]), "l": um_str(geom[1])}
    pa, pb = pcells.rppd_pads(params)
    ref = pa if anchor == "a" else pb
    ox, oy = pdk.snap(x - ref.cx), pdk.snap(y - ref.cy)
    cell.add_device(Device(name, pdk.RPPD, params, {"a": a, "b": b, "sub": "VSS"}, ox, oy))
    return pa.moved(ox, oy), pb.moved(ox, oy)


def _cmim(cell: Cell, name: str, side: float, plus: str, minus: str,
          x0: float, y0: float) -> tuple[Box, Box, Box]:
    """Place a square cap_cmim with its MIM's lower-left corner at (x0, y0)."""
    s = um_str(side)
    params = {"w": s, "l": s}
    mim, m5, tm1 = pcells.cmim_plates(params)
    ox, oy = pdk.snap(x0 - mim.x0), pdk.snap(y0 - mim.y0)
    cell.add_device(Device(name, pdk.CMIM, params, {"plus": plus, "minus": minus}, ox, oy))
    return mim.moved(ox, oy), m5.moved(ox, oy), tm1.moved(ox, oy)


def _pin_at(cell: Cell, name: str, layer: str, x: float, y: float, half: float = 0.25) -> None:
    cell.add_pin(name, layer, Box.of(x - half, y - half, x + half, y + half))


def build(s: CoreSizes | None = None) -> Cell:
    """Lay out the core sized by ``s`` (default: :func:`size_core`)."""
    s = s or size_core()
    cell = Cell(NAME)

    # -- main device and cascode, stacked; their rings share one side -------------------
    m1 = nmos_array("M1", s.nf1, s.finger_w, s.l, s_side="left", s_to_ring=True)
    m2 = nmos_array("M2", s.nf2, s.finger_w, s.l, s_side="right")
    dy2 = pdk.snap(m1.marks["ring_outer"].y1 - m2.marks["ring_outer"].y0 - (
        m1.marks["ring_outer"].y1 - m1.marks["ring_inner"].y1))
    cell.merge(m1, rename={"G": "G1", "S": "VSS", "D": "X"})
    cell.merge(m2, 0.0, dy2, rename={"G": "VCAS", "S": "X", "D": "OUT", "B": "VSS"})
    p1 = {p.name: p.box for p in m1.pins}
    p2 = {p.name: p.box.moved(0.0, dy2) for p in m2.pins}
    arrays = cell.bbox()

    # X: drain of M1 up to the source of M2, on Metal2 at the right-hand ports.
    router.route(cell, "X", [(p1["D"].cx, p1["D"].cy), (p2["S"].cx, p2["S"].cy)],
                 ["Metal2"], WIDE)

    # -- right: load RL, then Rf above, then Cf ------------------------------------------
    y_out = p2["D"].cy
    x_rl = pdk.snap(arrays.x1 + GAP)
    rl_a, rl_b = _rppd(cell, "RL", s.rl_geom, "OUT", "VDD", x_rl, y_out)
    router.via_stack(cell, rl_a.cx, rl_a.cy, "Metal1", "Metal3", "OUT")
    router.route(cell, "OUT", [(p2["D"].cx, y_out), (rl_a.cx, y_out)], ["Metal2"], WIDE)
    router.via_stack(cell, rl_b.cx, rl_b.cy, "Metal1", "Metal3", "VDD")
    _pin_at(cell, "VDD", "Metal3", rl_b.cx, rl_b.cy)

    y_top = pdk.snap(arrays.y1 + GAP)           # Metal3 feedback/gate bus above the arrays
    x_rf = pdk.snap(x_rl + s.rl_geom[0] / 2 + GAP + s.rf_geom[0] / 2)
    rf_a, rf_b = _rppd(cell, "RF", s.rf_geom, "G1", "F", x_rf, y_top)
    router.via_stack(cell, rf_a.cx, rf_a.cy, "Metal1", "Metal3", "G1")

    x_c = pdk.snap(x_rf + s.rf_geom[0] / 2 + GAP)   # OUT's stack up to the top plate of Cf
    cf_mim, cf_m5, cf_tm1 = _cmim(cell, "CF", s.cf_side, "OUT", "F",
                                  x_c + 3.0, pdk.snap(y_out - 5.0))
    router.route(cell, "OUT", [(rl_a.cx, y_out), (x_c, y_out)], ["Metal3"], WIDE)
    router.via_stack(cell, x_c, y_out, "Metal3", "TopMetal1", "OUT")
    tm1_w = pdk.metal_rules("TopMetal1")["width"]
    router.wire(cell, "TopMetal1", x_c, y_out, cf_tm1.x0 + tm1_w, y_out, tm1_w, "OUT")
    _pin_at(cell, "OUT", "Metal3", pdk.snap((rl_a.cx + x_c) / 2), y_out)
    # F: top of Rf to the bottom plate of Cf on Metal5.
    router.via_stack(cell, rf_b.cx, rf_b.cy, "Metal1", "Metal5", "F")
    router.wire(cell, "Metal5", rf_b.cx, rf_b.cy, cf_m5.x0 + 1.0, rf_b.cy, WIDE, "F")

    # -- left: gate trunk, bias resistor, input DC block ----------------------------------
    x_t = pdk.snap(arrays.x0 - GAP)              # Metal4 trunk of the gate net G1
    g1 = p1["G"]
    router.route(cell, "G1", [(g1.cx, g1.cy), (x_t, g1.cy), (x_t, y_top), (rf_a.cx, y_top)],
                 ["Metal3", "Metal4", "Metal3"], WIDE)
    router.via_stack(cell, g1.cx, g1.cy, "Metal2", "Metal3", "G1")
    # VCAS leaves the cascode's gate port on Metal2, under the trunk, to its pin.
    gc = p2["G"]
    x_rb = pdk.snap(x_t - GAP - s.rb_geom[0] / 2)
    router.route(cell, "VCAS", [(gc.cx, gc.cy), (x_t - 1.5, gc.cy)], ["Metal2"], 0.5)
    _pin_at(cell, "VCAS", "Metal2", x_t - 1.5, gc.cy)
    # Rb hangs below the trunk's lower end: pad b (G1) at the trunk's bottom row.
    y_rb_b = pdk.snap(g1.cy - 3.0)
    rb_a, rb_b = _rppd(cell, "RB", s.rb_geom, "VB", "G1", x_rb, y_rb_b, anchor="b")
    router.via_stack(cell, rb_b.cx, rb_b.cy, "Metal1", "Metal3", "G1")
    router.route(cell, "G1", [(rb_b.cx, rb_b.cy), (x_t, rb_b.cy), (x_t, g1.cy)],
                 ["Metal3", "Metal4"], WIDE)
    router.via_stack(cell, rb_a.cx, rb_a.cy, "Metal1", "Metal3", "VB")
    _pin_at(cell, "VB", "Metal3", rb_a.cx, rb_a.cy)
    # Cin: the top plate carries the IN pin; the bottom plate (G1) reaches the gate trunk
    # through a TopMetal1 jumper, so that while Metal1-Metal5 are etched the plate is not yet
    # tied to the gate and the kit's cumulative antenna ratio (Ant.b) does not count it.
    tm1 = pdk.metal_rules("TopMetal1")
    x_cin1 = pdk.snap(x_rb - s.rb_geom[0] / 2 - GAP - 3.0)
    cin_side = pdk.snap(s.cin_side)
    cin_mim, cin_m5, cin_tm1 = _cmim(cell, "CIN", cin_side, "IN", "G1",
                                     x_cin1 - cin_side, pdk.snap(rb_b.cy - cin_side / 2))
    y_tab = pdk.snap(rb_b.cy - 2.0)
    x_q = pdk.snap(cin_tm1.x1 + tm1["space"] + tm1["width"] / 2 + 0.1)
    router.wire(cell, "Metal5", cin_m5.x1 - 1.0, y_tab, x_q, y_tab, WIDE, "G1")
    router.via_stack(cell, x_q, y_tab, "Metal5", "TopMetal1", "G1")
    router.wire(cell, "TopMetal1", x_q, y_tab, x_t, y_tab, tm1["width"], "G1")
    router.via_stack(cell, x_t, y_tab, "Metal4", "TopMetal1", "G1")
    router.wire(cell, "Metal4", x_t, y_tab, x_t, rb_b.cy, WIDE, "G1")
    _pin_at(cell, "IN", "TopMetal1", cin_tm1.cx, cin_tm1.cy, half=1.0)

    # -- VSS: the source port of M1, which is tied to both rings ---------------------------
    _pin_at(cell, "VSS", "Metal2", p1["S"].cx, p1["S"].cy)
    cell.pins.sort(key=lambda p: PINS.index(p.name))
    router.check_shorts(cell)
    return cell


def bias() -> dict[str, float]:
    """Bench bias of the core, V: VDD, VB (gate of M1 through Rb) and VCAS."""
    return size_core().bias


def main(argv: list[str]) -> int:
    out = Path(argv[1]) if len(argv) > 1 else Path("build") / NAME
    gds, spice = emit(build(), out)
    print(f"wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
