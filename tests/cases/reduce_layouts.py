"""A small cascode cell for the netlist-reduction tests, drawn with the project's tiler.

``cascode_fingers`` lays out, with dalnac.layout.tiler.nmos_array and dalnac.layout.router:
M1 (FINGERS1 nmos fingers, gate G1, drain X, source VSS) under the cascode M2 (FINGERS2
fingers, gate VCAS, source X, drain OUT), their guard rings sharing a side as in
lna_core_small; the load RL (rppd, OUT to VDD) above M2; the gate-bias resistor RB (rppd,
VB to G1) and the input DC block CIN (cap_cmim, IN to G1) on the left. Pins IN, OUT, VDD,
VSS, VB, VCAS; the internal nets G1 and X are labelled (kpex makes them ports). Lengths in
um, currents in A. ``python tests/cases/reduce_layouts.py OUT_DIR`` writes the GDS and the
schematic netlist and runs kpex RC on the cell (dalnac.signoff.pex.run_pex), which is how
tests/cases/reduce_cascode_rc.spice was made.
"""
from __future__ import annotations

import sys
from pathlib import Path

from dalnac import pdk
from dalnac.designs import hand_model as hm
from dalnac.layout import pcells, router
from dalnac.layout.cell import Box, Cell, Device, um_str
from dalnac.layout.place import stack_sharing_ring
from dalnac.layout.tiler import nmos_array

NAME = "reduce_cascode"
PINS = ("IN", "OUT", "VDD", "VSS", "VB", "VCAS")
INTERNAL_NETS = ("G1", "X")
FINGERS1 = 3
FINGERS2 = 2
FINGER_W = 2.0
L = 0.13
I_D = 0.4e-3
"""Drain current the routes are sized for, A (the .op bench gives 0.29 mA at BIAS)."""
BIAS = {"VB": 0.72, "VCAS": 1.067}
RL_OHM = 1500.0
RB_OHM = 1000.0
CIN_F = 0.3e-12
GAP = 2.5
SIG = router.SIGNAL_R_BUDGET_OHM


def _rppd(cell: Cell, name: str, r_ohm: float, w_um: float, a: str, b: str,
          x: float, y: float, anchor: str) -> tuple[Box, Box]:
    """An upright rppd of ``r_ohm`` with the pad of terminal ``anchor`` centred at (x, y)."""
    params = {"w": um_str(w_um), "l": um_str(hm.rppd_length(r_ohm, w_um))}
    pa, pb = pcells.rppd_pads(params)
    ref = pa if anchor == "a" else pb
    ox, oy = pdk.snap(x - ref.cx), pdk.snap(y - ref.cy)
    cell.add_device(Device(name, pdk.RPPD, params, {"a": a, "b": b, "sub": "VSS"}, ox, oy))
    return pa.moved(ox, oy), pb.moved(ox, oy)


def _pin(cell: Cell, name: str, layer: str, x: float, y: float, half: float = 0.25) -> None:
    cell.add_pin(name, layer, Box.of(x - half, y - half, x + half, y + half))


def build() -> Cell:
    """The cell described in the module docstring."""
    cell = Cell(NAME)
    m1 = nmos_array("M1", FINGERS1, FINGER_W, L, s_side="bottom", s_to_ring=True,
                    d_side="top", current_a=I_D)
    m2 = nmos_array("M2", FINGERS2, FINGER_W, L, s_side="bottom", d_side="top", current_a=I_D)
    p1, p2 = stack_sharing_ring(cell, m1, m2, {"G": "G1", "S": "VSS", "D": "X"},
                                {"G": "VCAS", "S": "X", "D": "OUT", "B": "VSS"})
    arrays = cell.bbox()

    # load above the cascode: OUT's Via1 stack, RL upright, a VDD plate on its top pad
    cx = p2["D"].cx
    v1 = pdk.cut_rules("Via1")
    least = v1["size"] + 2 * v1["enc_lo"]
    sw, sh = router.pad_for_cuts("Via1", router.cuts_for("Via1", I_D), least, least)
    y_out = pdk.snap(p2["D"].cy + GAP / 2 + sh / 2)
    router.wire(cell, "Metal2", cx, p2["D"].cy, cx, y_out, least, "OUT", I_D)
    out_pad = router.via_stack(cell, cx, y_out, "Metal1", "Metal2", "OUT", sw, sh, I_D)
    _, rl_b = _rppd(cell, "RL", RL_OHM, 1.0, "OUT", "VDD", cx, pdk.snap(out_pad.y1 - 0.15),
                    anchor="a")
    vdd_plate = Box.of(rl_b.x0, rl_b.y0, rl_b.x1, rl_b.y1 + 2.0)
    cell.add_shape("Metal1", vdd_plate, "VDD")
    _pin(cell, "VDD", "Metal1", vdd_plate.cx, vdd_plate.cy)
    _pin(cell, "OUT", "Metal2", cx, y_out)

    # VCAS: the cascode's gate port straight left on Metal2 to its pin
    x_left = pdk.snap(arrays.x0 - GAP)
    gc = p2["G"]
    router.route(cell, "VCAS", [(gc.cx, gc.cy), (x_left, gc.cy)], ["Metal2"], 0.5)
    _pin(cell, "VCAS", "Metal2", x_left, gc.cy)

    # G1: M1's gate port up to Metal3 and left to RB's top pad, on to CIN's bottom plate
    g1 = p1["G"]
    router.via_stack(cell, g1.cx, g1.cy, "Metal2", "Metal3", "G1", r_max_ohm=SIG)
    rb_params = {"w": um_str(2.0), "l": um_str(hm.rppd_length(RB_OHM, 2.0))}
    _, pad_b = pcells.rppd_pads(rb_params)
    _, stack_h = router.stack_pad("Metal1", "Metal3", pad_b.w, None, r_max_ohm=SIG)
    x_rb = pdk.snap(x_left - GAP - pad_b.w / 2)
    rb_a, rb_b = _rppd(cell, "RB", RB_OHM, 2.0, "VB", "G1", x_rb,
                       pdk.snap(g1.cy - stack_h / 2 + pad_b.h / 2), anchor="b")
    gb = router.via_stack(cell, rb_b.cx, pdk.snap(rb_b.y0 + stack_h / 2), "Metal1", "Metal3",
                          "G1", rb_b.w, None, r_max_ohm=SIG)
    x_v = pdk.snap(rb_b.x0 - GAP)
    router.wire(cell, "Metal3", g1.cx, gb.cy, x_v, gb.cy, 1.0, "G1", r_max_ohm=SIG)
    router.via_stack(cell, x_v, gb.cy, "Metal3", "Metal5", "G1", r_max_ohm=SIG)
    router.via_stack(cell, rb_a.cx, rb_a.cy, "Metal1", "Metal3", "VB")
    _pin(cell, "VB", "Metal3", rb_a.cx, rb_a.cy)

    side = um_str(hm.cmim_side(CIN_F))
    mim, m5, tm1 = pcells.cmim_plates({"w": side, "l": side})
    ox = pdk.snap(x_v - GAP - mim.x1)
    oy = pdk.snap(gb.cy - mim.cy)
    cell.add_device(Device("CIN", pdk.CMIM, {"w": side, "l": side}, {"plus": "IN", "minus": "G1"},
                           ox, oy))
    m5, tm1 = m5.moved(ox, oy), tm1.moved(ox, oy)
    router.wire(cell, "Metal5", m5.x1 - 0.5, gb.cy, x_v, gb.cy, 1.0, "G1", r_max_ohm=SIG)
    _pin(cell, "IN", "TopMetal1", tm1.cx, tm1.cy, half=1.0)

    _pin(cell, "VSS", "Metal2", p1["S"].cx, p1["S"].cy)
    cell.pins.sort(key=lambda p: PINS.index(p.name))
    for net in INTERNAL_NETS:
        cell.add_label(net)
    router.check_shorts(cell)
    return cell


def main(argv: list[str]) -> int:
    import os

    from dalnac.netlist import emit
    from dalnac.signoff.pex import run_pex

    os.environ["PDK"] = pdk.PDK_NAME
    out = Path(argv[1])
    gds, spice = emit(build(), out / "layout")
    result = run_pex(gds, NAME, out / "pex", mode="RC")
    print(f"wrote {gds}, {spice} and {result.netlist} (kpex {result.seconds:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
