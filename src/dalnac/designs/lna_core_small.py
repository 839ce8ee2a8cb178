"""lna_core_small: the first, inductor-less form of the LNA core, laid out by dalnac.

Main device M1 and cascode M2 are tiled nmos arrays stacked so their guard rings share a
side, and the load RL stands above the cascode: the DC path VDD-RL-M2-M1-VSS runs straight
up the middle, each stub, bar and cut sized for the arrays' DC currents (from the
schematic's operating point) within the router's budget. The feedback branch Rf + Cf sits
to the right, the input DC block Cin and the bias resistor Rb to the left. Pins: IN, OUT,
VDD, VSS, VB, VCAS. Every size comes from :func:`dalnac.designs.sizing.size_core`.
Horizontal routes run on Metal3, vertical trunks on Metal4; lengths in um.

    python -m dalnac.designs.lna_core_small [build_dir]   # writes the GDS and netlist
"""
from __future__ import annotations

import sys
from pathlib import Path

from dalnac import pdk
from dalnac.designs.op_currents import array_currents
from dalnac.designs.sizing import CoreSizes, size_core
from dalnac.layout import pcells, router
from dalnac.layout.cell import Box, Cell, Device, um_str
from dalnac.layout.place import stack_sharing_ring
from dalnac.layout.tiler import nmos_array
from dalnac.netlist import emit, subckt_text

NAME = "lna_core_small"
PINS = ("IN", "OUT", "VDD", "VSS", "VB", "VCAS")
INTERNAL_NETS = ("G1", "X", "F")
"""Internal nets labelled in the layout (text, no pin): the gate of M1, the cascode node and
the node between Rf and Cf."""
WIDE = 1.0      # width of supply and signal routes, um
GAP = 2.5       # clearance between placed blocks, um
SIG = router.SIGNAL_R_BUDGET_OHM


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


def _pad_stack(cell: Cell, pad: Box, side: str, lower: str, upper: str, net: str) -> Box:
    """A via stack on an rppd terminal pad, sized to the signal budget, as wide as the pad and
    set on the side of it away from the resistor body ('below' the bottom pad, 'above' the top
    pad), so that no metal covers the body. Returns the stack's pad."""
    w, h = router.stack_pad(lower, upper, pad.w, None, r_max_ohm=SIG)
    y = pad.y1 - h / 2 if side == "below" else pad.y0 + h / 2
    return router.via_stack(cell, pad.cx, pdk.snap(y), lower, upper, net, w, h, r_max_ohm=SIG)


def _pin_at(cell: Cell, name: str, layer: str, x: float, y: float, half: float = 0.25) -> None:
    cell.add_pin(name, layer, Box.of(x - half, y - half, x + half, y + half))


def build(s: CoreSizes | None = None, currents: dict[str, float] | None = None) -> Cell:
    """Lay out the core sized by ``s`` (default: :func:`size_core`). ``currents``: the DC drain
    current of each array, A ({'M1': .., 'M2': ..}); default: from the operating point of the
    core's own schematic netlist (dalnac.designs.op_currents), which the layout does not
    change: the two netlists are compared and must be the same."""
    s = s or size_core()
    if currents is None:
        draft = _layout(s, {"M1": 0.0, "M2": 0.0})
        currents = array_currents(draft, bias())
        cell = _layout(s, currents)
        if subckt_text(cell) != subckt_text(draft):
            raise RuntimeError(f"{NAME}: sizing the routes for their currents changed the netlist")
        return cell
    return _layout(s, currents)


def _layout(s: CoreSizes, currents: dict[str, float]) -> Cell:
    cell = Cell(NAME)
    i1, i2 = currents["M1"], currents["M2"]

    # -- main device and cascode, stacked; their rings share one side -------------------
    # M1's source leaves down from the middle of its strap to VSS; its drain goes up and
    # meets the cascode's source coming down, across the shared ring side (node X); the
    # cascode's drain leaves up from the middle of its bar into the load RL above it.
    m1 = nmos_array("M1", s.nf1, s.finger_w, s.l, s_side="bottom", s_to_ring=True,
                    d_side="top", current_a=i1)
    m2 = nmos_array("M2", s.nf2, s.finger_w, s.l, s_side="bottom", d_side="top", current_a=i2)
    p1, p2 = stack_sharing_ring(cell, m1, m2, {"G": "G1", "S": "VSS", "D": "X"},
                                {"G": "VCAS", "S": "X", "D": "OUT", "B": "VSS"})
    arrays = cell.bbox()

    # -- above the cascode: the load RL, upright; OUT below it, VDD on top ----------------
    cx = p2["D"].cx
    v1 = pdk.cut_rules("Via1")
    least = v1["size"] + 2 * v1["enc_lo"]
    sw, sh = router.pad_for_cuts("Via1", router.cuts_for("Via1", i2), least, least)
    y_out = pdk.snap(p2["D"].cy + GAP / 2 + sh / 2)          # centre of OUT's Via1 stack
    router.wire(cell, "Metal2", cx, p2["D"].cy, cx, y_out, least, "OUT", i2)
    out_pad = router.via_stack(cell, cx, y_out, "Metal1", "Metal2", "OUT", sw, sh, i2)
    rl_a, rl_b = _rppd(cell, "RL", s.rl_geom, "OUT", "VDD", cx,
                       pdk.snap(out_pad.y1 - 0.15), anchor="a")
    # VDD: a Metal1 plate on RL's top pad, the pin in its middle (no cut in the DC path)
    vdd_plate = Box.of(rl_b.x0, rl_b.y0, rl_b.x1, rl_b.y1 + 2.0)
    cell.add_shape("Metal1", vdd_plate, "VDD")
    _pin_at(cell, "VDD", "Metal1", vdd_plate.cx, vdd_plate.cy)
    _pin_at(cell, "OUT", "Metal2", cx, y_out)

    # -- right: the feedback branch Rf (G1 to F) and Cf (OUT to F) ------------------------
    # Every level and wire of the feedback loop, the gate feed and the output is sized to the
    # signal budget (router.SIGNAL_R_BUDGET_OHM): their resistance adds to Rf's.
    tm1 = pdk.metal_rules("TopMetal1")
    y_top = pdk.snap(vdd_plate.y1 + GAP)        # TopMetal1 gate bus above everything
    x_rf = pdk.snap(arrays.x1 + GAP + s.rf_geom[0] / 2)
    rf_a, rf_b = _rppd(cell, "RF", s.rf_geom, "G1", "F", x_rf, y_top)
    ga = _pad_stack(cell, rf_a, "below", "Metal1", "TopMetal1", "G1")

    x_c = pdk.snap(x_rf + s.rf_geom[0] / 2 + GAP)
    cf_mim, cf_m5, cf_tm1 = _cmim(cell, "CF", s.cf_side, "OUT", "F",
                                  x_c + 3.0, pdk.snap(y_out - 5.0))
    # OUT: from the right end of its stack straight up to TopMetal1 and on to Cf's top plate
    ow, _ = router.stack_pad("Metal2", "TopMetal1", r_max_ohm=SIG)
    x_o = pdk.snap(out_pad.x1 - ow / 2)
    router.via_stack(cell, x_o, y_out, "Metal2", "TopMetal1", "OUT", r_max_ohm=SIG)
    router.wire(cell, "TopMetal1", x_o, y_out, cf_tm1.x0 + tm1["width"], y_out, tm1["width"],
                "OUT", r_max_ohm=SIG)
    # F: top of Rf to the bottom plate of Cf on Metal5.
    fb = _pad_stack(cell, rf_b, "above", "Metal1", "Metal5", "F")
    router.wire(cell, "Metal5", rf_b.cx, fb.cy, cf_m5.x0 + 1.0, fb.cy, WIDE, "F", r_max_ohm=SIG)

    # -- left: gate trunk, bias resistor, input DC block ----------------------------------
    # The gate net G1 gathers on a TopMetal1 trunk left of the arrays: M1's gate port, Rb
    # and Cin's jumper join it from the side, the feedback resistor Rf over the bus on top.
    x_t = pdk.snap(arrays.x0 - GAP - 1.0)
    g1 = p1["G"]
    router.via_stack(cell, g1.cx, g1.cy, "Metal2", "Metal3", "G1", r_max_ohm=SIG)
    router.wire(cell, "Metal3", g1.cx, g1.cy, x_t, g1.cy, WIDE, "G1", r_max_ohm=SIG)
    router.via_stack(cell, x_t, g1.cy, "Metal3", "TopMetal1", "G1", r_max_ohm=SIG)
    # VCAS leaves the cascode's gate port on Metal2, under the trunk, to its pin.
    gc = p2["G"]
    x_rb = pdk.snap(x_t - GAP - 1.0 - s.rb_geom[0] / 2)
    router.route(cell, "VCAS", [(gc.cx, gc.cy), (x_t - 2.5, gc.cy)], ["Metal2"], 0.5)
    _pin_at(cell, "VCAS", "Metal2", x_t - 2.5, gc.cy)
    # Rb hangs below the trunk's lower end: pad b (G1) at the trunk's bottom row.
    y_rb_b = pdk.snap(g1.cy - 4.0)
    rb_a, rb_b = _rppd(cell, "RB", s.rb_geom, "VB", "G1", x_rb, y_rb_b, anchor="b")
    gb = _pad_stack(cell, rb_b, "above", "Metal1", "Metal3", "G1")
    router.wire(cell, "Metal3", rb_b.cx, gb.cy, x_t, gb.cy, WIDE, "G1", r_max_ohm=SIG)
    router.via_stack(cell, x_t, gb.cy, "Metal3", "TopMetal1", "G1", r_max_ohm=SIG)
    router.via_stack(cell, rb_a.cx, rb_a.cy, "Metal1", "Metal3", "VB")
    _pin_at(cell, "VB", "Metal3", rb_a.cx, rb_a.cy)
    # Cin: the top plate carries the IN pin; the bottom plate (G1) reaches the gate trunk
    # through a TopMetal1 jumper, so that while Metal1-Metal5 are etched the plate is not yet
    # tied to the gate and the kit's cumulative antenna ratio (Ant.b) does not count it.
    x_cin1 = pdk.snap(x_rb - s.rb_geom[0] / 2 - GAP - 3.0)
    cin_side = pdk.snap(s.cin_side)
    cin_mim, cin_m5, cin_tm1 = _cmim(cell, "CIN", cin_side, "IN", "G1",
                                     x_cin1 - cin_side, pdk.snap(rb_b.cy - cin_side / 2))
    qw, _ = router.stack_pad("Metal5", "TopMetal1", r_max_ohm=SIG)
    y_tab = pdk.snap(rb_b.cy - 4.0)
    x_q = pdk.snap(cin_tm1.x1 + tm1["space"] + qw / 2 + 0.1)
    router.wire(cell, "Metal5", cin_m5.x1 - 1.0, y_tab, x_q, y_tab, WIDE, "G1", r_max_ohm=SIG)
    router.via_stack(cell, x_q, y_tab, "Metal5", "TopMetal1", "G1", r_max_ohm=SIG)
    router.wire(cell, "TopMetal1", x_q, y_tab, x_t, y_tab, tm1["width"], "G1", r_max_ohm=SIG)
    # the trunk and the bus to Rf, as wide as the stacks that join them
    tw = max(qw, router.stack_pad("Metal3", "TopMetal1", r_max_ohm=SIG)[0])
    router.route(cell, "G1", [(x_t, y_tab), (x_t, y_top), (ga.cx, y_top), (ga.cx, ga.cy)],
                 ["TopMetal1"] * 3, tw, r_max_ohm=SIG)
    _pin_at(cell, "IN", "TopMetal1", cin_tm1.cx, cin_tm1.cy, half=1.0)

    # -- VSS: the source port of M1 below its ring (the source is tied to both rings) ------
    _pin_at(cell, "VSS", "Metal2", p1["S"].cx, p1["S"].cy)
    cell.pins.sort(key=lambda p: PINS.index(p.name))
    # Internal nets named in the layout, so the extraction's nets carry the schematic's names.
    for net in INTERNAL_NETS:
        cell.add_label(net)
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
