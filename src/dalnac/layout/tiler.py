"""Unit-finger tiler: sg13_lv_nmos arrays with shared diffusion, dummies and a guard ring.

An array of ``nf`` active ng=1 fingers sits between one dummy finger at each end. Units
are placed at the pitch where one unit's drain strip lands on the next unit's source
strip, read from the kit's own PCell, so source and drain diffusion are shared. Straps:

* S strips run down on Metal1 to a Metal1 source bar below the array, under a Metal2 strap
  joined to it by rows of Via1;
* D strips carry a column of Via1 cuts to Metal2 strips that run up to a Metal2 drain bar;
* bar and strap heights, cut counts and port widths are sized for the array's DC current
  within the router's budget (router.DC_DROP_BUDGET_V);
* active gates join a GatPoly bar above the array, contacted to a Metal1 gate bar;
* dummy gates are contacted below the array into the source bar (gate tied to source).

A closed ptap ring (Activ, pSD, Cont, Metal1) surrounds it. Ports leave on Metal2 across
the ring: G on the left, S on the left, right or bottom, D on the right or top; B is the
ring's Metal1.
Lengths in um.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from dalnac import pdk
from dalnac.layout import pcells, router
from dalnac.layout.cell import Box, Cell, DescriptionError, Device, um_str


@dataclass(frozen=True)
class UnitGeometry:
    """Geometry of one ng=1 unit finger of the kit's PCell, um, origin at the PCell's."""

    pitch: float          # shift that lands one unit's right strip on the next's left
    activ: Box
    strip_left: Box       # Metal1 S/D strip left of the gate
    strip_right: Box
    gate: Box             # GatPoly finger


def unit_geometry(model: str, w: str, l: str) -> UnitGeometry:
    """Read the unit finger's shapes from the kit's PCell (not from numbers of our own)."""
    sh = pcells.shapes(pdk.PCELL_OF[model], {"w": w, "l": l, "ng": "1", "m": "1"})
    strips = sorted(sh.get("Metal1", ()), key=lambda b: b.x0)
    gates = sh.get("GatPoly", ())
    if len(strips) != 2 or len(gates) != 1 or not sh.get("Activ"):
        raise pdk.KitError(f"{model} PCell: expected 2 Metal1 strips, 1 gate and Activ, got "
                           f"{len(strips)}, {len(gates)} and {len(sh.get('Activ', ()))}")
    activ = max(sh["Activ"], key=lambda b: b.w * b.h)
    pitch = pdk.snap(strips[1].x0 - strips[0].x0)
    return UnitGeometry(pitch, activ, strips[0], strips[1], gates[0])


# Clearances of the array's own drawing, um, from the kit's rule table.
def _r(name: str) -> float:
    return pdk.rule(name)


def nmos_array(name: str, nf: int, w_um: float, l_um: float, kit: str = pdk.PDK_NAME,
               s_side: str = "left", s_to_ring: bool = False,
               d_side: str = "right", current_a: float = 0.0) -> Cell:
    """An sg13_lv_nmos array of ``nf`` fingers, each ``w_um`` x ``l_um``, with ports
    D, G, S, B (B is the guard ring). Device names are ``{name}_{k}``, dummies ``{name}_DL``
    and ``{name}_DR``. The S port leaves on ``s_side`` ('left', 'right', or 'bottom': down
    from the middle of the source strap), the D port on ``d_side`` ('right', or 'top': up from
    the middle of the drain bar); ``s_to_ring`` ties the source to the ring where its strap
    crosses it (S and B one net). ``current_a``: the DC drain current of the whole array (A)
    in the schematic's operating point; bars, straps, cuts and port stubs are sized for it
    within router.DC_DROP_BUDGET_V."""
    if s_side not in ("left", "right", "bottom"):
        raise DescriptionError(f"{name}.s_side", s_side, "'left', 'right' or 'bottom'")
    if d_side not in ("right", "top"):
        raise DescriptionError(f"{name}.d_side", d_side, "'right' or 'top'")
    if isinstance(current_a, bool) or not isinstance(current_a, (int, float)) \
            or not math.isfinite(current_a) or current_a < 0:
        raise DescriptionError(f"{name}.current_a", current_a, "a DC current >= 0 in A")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise DescriptionError(f"{name}.nf", nf, "an array needs a whole number of fingers >= 1")
    cell = Cell(name, kit=kit)
    model = pdk.NMOS
    w_s, l_s = um_str(w_um), um_str(l_um)
    for field_name, value, least in ((f"{name}.w", w_um, pdk.min_w_um(model)),
                                     (f"{name}.l", l_um, pdk.min_l_um(model))):
        if value < least - 1e-9:
            raise DescriptionError(field_name, value, f"under the kit's least {least} um")
    g = unit_geometry(model, w_s, l_s)
    p = g.pitch
    nu = nf + 2                               # units, dummies included
    W = g.activ.y1 - g.activ.y0
    top = g.activ.y1
    bot = g.activ.y0

    # Net of each S/D strip j = 0..nu: odd strips are S, even ones D, so the outer strips
    # (j = 0 and j = nu) of the dummies go to D: a dummy is an off device (gate on S)
    # between D and S, never one with all terminals on one net (LVS drops such a device).
    def strip_net(j: int) -> str:
        if j == 0 or j == nu:
            return "D"
        return "S" if (j - 1) % 2 == 0 else "D"

    for k in range(nu):
        left, right = strip_net(k), strip_net(k + 1)
        dummy = k == 0 or k == nu - 1
        dev_name = f"{name}_DL" if k == 0 else f"{name}_DR" if k == nu - 1 else f"{name}_{k}"
        gate = "S" if dummy else "G"
        # The PCell's left strip is one terminal, the right the other; MOS is symmetric.
        d, s = (right, left) if left == "S" else (left, right)
        cell.add_device(Device(dev_name, model, {"w": w_s, "l": l_s, "ng": "1", "m": "1"},
                               {"d": d, "g": gate, "s": s, "b": "S" if s_to_ring else "B"}, x=k * p, y=0.0,
                               dummy=dummy))

    def strip_box(j: int) -> Box:
        return g.strip_left.moved(j * p, 0.0)

    def gate_box(k: int) -> Box:
        return g.gate.moved(k * p, 0.0)

    cnt, cnt_sp = _r("Cnt_a"), _r("Cnt_b")
    enc_poly = _r("Cnt_d")
    m1_end = _r("M1_c1")
    m1_sp = _r("M1_b")
    gate_ext = g.gate.y1 - top                # poly end cap above/below Activ
    pad = cnt + 2 * enc_poly                  # poly pad for one contact

    # -- gate bar above the array (active gates only) --------------------------------
    g_first, g_last = gate_box(1), gate_box(nu - 2)
    gy0 = pdk.snap(top + gate_ext)
    gy1 = pdk.snap(gy0 + pad)
    gx0 = pdk.snap(g_first.cx - pad / 2)
    gx1 = pdk.snap(g_last.cx + pad / 2)
    cell.add_shape("GatPoly", Box.of(gx0, gy0, gx1, gy1), "G")
    for k in range(1, nu - 1):
        cx = gate_box(k).cx
        cell.add_shape("Cont", Box.of(cx - cnt / 2, gy0 + enc_poly, cx + cnt / 2,
                                      gy0 + enc_poly + cnt), "G")
    gm1_y0 = pdk.snap(gy0 + enc_poly - m1_end)
    gm1_y1 = pdk.snap(gy0 + enc_poly + cnt + m1_end)
    # The Metal1 gate bar runs left past the array to the gate port's via stack: two rows of
    # Via1, as many cuts as the signal budget asks for, kept a Metal2 space (plus a margin)
    # off the first strip; two rows stay clear of the source bar below on short fingers.
    gv1 = pdk.cut_rules("Via1")
    g_cuts = router.cuts_for_ohm("Via1", router.SIGNAL_R_BUDGET_OHM)
    per_row = math.ceil(g_cuts / 2)
    g_pad_w = pdk.snap(per_row * gv1["size"] + (per_row - 1) * gv1["space"] + 2 * gv1["enc_lo"])
    g_pad_h = pdk.snap(2 * gv1["size"] + gv1["space"] + 2 * gv1["enc_lo"])
    x_left = pdk.snap(min(-1.0, g.strip_left.x0 - _r("Mn_b") - 0.1 - g_pad_w / 2))
    cell.add_shape("Metal1", Box.of(x_left - 0.3, gm1_y0, gx1 + m1_end, gm1_y1), "G")

    # -- source bar below, dummy gates contacted into it ------------------------------
    # The bar is Metal1 under a Metal2 strap joined by rows of Via1 along its length; the
    # strap carries the array's current to the S port, so its height and the number of
    # cuts come from the routing budget (router.DC_DROP_BUDGET_V) at ``current_a``.
    sy1 = pdk.snap(bot - gate_ext)            # top of the dummy poly pads
    sy0 = pdk.snap(sy1 - pad)
    for k in (0, nu - 1):
        gb = gate_box(k)
        cell.add_shape("GatPoly", Box.of(gb.cx - pad / 2, sy0, gb.cx + pad / 2, sy1), "S")
        cell.add_shape("Cont", Box.of(gb.cx - cnt / 2, sy0 + enc_poly, gb.cx + cnt / 2,
                                      sy0 + enc_poly + cnt), "S")
    sbar_y1 = pdk.snap(min(sy0 + enc_poly + cnt + m1_end, bot - m1_sp))
    v1 = pdk.cut_rules("Via1")
    vpad = v1["size"] + 2 * v1["enc_lo"]
    v1_pitch = v1["size"] + v1["space"]
    sx0, sx1 = strip_box(0).x0, strip_box(nu).x1
    bar_len = sx1 - sx0
    s_cuts = router.cuts_for("Via1", current_a)
    x_right = pdk.snap(sx1 + 1.0)
    s_via_x = {"left": x_left, "right": x_right, "bottom": None}[s_side]
    bar_x0 = sx0 if s_via_x is None else min(sx0, s_via_x - 0.3)
    bar_x1 = sx1 if s_via_x is None else max(sx1, s_via_x + 0.3)
    # centre-fed: I R / 8 over the bar; end-fed: the feed carries all of I, the bar I R / 2
    s_drop_len = bar_len / 8 if s_side == "bottom" else (bar_x1 - bar_x0) - bar_len / 2
    strap_h = max(router.width_for("Metal2", s_drop_len, current_a),
                  router.pad_for_cuts("Via1", s_cuts, bar_x1 - bar_x0, vpad)[1])
    # the strap keeps Metal2 space to the drain columns, which start at the strips' bottom
    strap_y1 = pdk.snap(min(sy0 + enc_poly - m1_end - 0.1, g.strip_left.y0 - _r("Mn_b")))
    strap_y0 = pdk.snap(strap_y1 - strap_h)
    sbar_y0 = strap_y0
    cell.add_shape("Metal1", Box.of(bar_x0, sbar_y0, bar_x1, sbar_y1), "S")
    strap = Box.of(bar_x0, strap_y0, bar_x1, strap_y1)
    cell.add_shape("Metal2", strap, "S")
    placed = router.cut_array(cell, "Via1", strap, "S")
    if placed < s_cuts:
        raise DescriptionError(f"{name}.current_a", current_a,
                               f"the source strap holds {placed} Via1 cuts, {s_cuts} needed")
    for j in range(nu + 1):
        if strip_net(j) == "S":
            sb = strip_box(j)
            cell.add_shape("Metal1", Box.of(sb.x0, sbar_y0, sb.x1, sb.y0 + 0.01), "S")

    # -- drain strips: Via1 columns to Metal2, up to a Metal2 drain bar ---------------
    d_strips = [j for j in range(nu + 1) if strip_net(j) == "D"]
    x_right = pdk.snap(sx1 + 1.0)
    d_len = (strip_box(d_strips[-1]).cx - strip_box(d_strips[0]).cx) + vpad
    d_drop_len = d_len / 8 if d_side == "top" else \
        (x_right + 0.3 - strip_box(d_strips[0]).cx + vpad / 2) - d_len / 2
    dbar_h = max(0.5, vpad, router.width_for("Metal2", d_drop_len, current_a))
    dbar_y0 = pdk.snap(gm1_y1 + 0.3)
    dbar_y1 = pdk.snap(dbar_y0 + dbar_h)
    # each drain strip carries its share of the current (the outer strips of the dummies none)
    for j in d_strips:
        strip_i = current_a * sum(1 for k in (j - 1, j) if 1 <= k <= nf) / nf
        sb = strip_box(j)
        col = Box.of(sb.cx - vpad / 2, sb.y0, sb.cx + vpad / 2, sb.y1)
        cell.add_shape("Metal1", col, "D")
        cell.add_shape("Metal2", Box.of(col.x0, col.y0, col.x1, dbar_y1), "D")
        placed = router.cut_array(cell, "Via1", col, "D")
        if 0 < j < nu and placed < router.cuts_for("Via1", strip_i):
            raise DescriptionError(f"{name}.current_a", current_a,
                                   f"a drain strip holds {placed} Via1 cuts, "
                                   f"{router.cuts_for('Via1', strip_i)} needed")
    dbar_x1 = x_right + 0.3 if d_side == "right" else strip_box(d_strips[-1]).cx + vpad / 2
    cell.add_shape("Metal2", Box.of(strip_box(d_strips[0]).cx - vpad / 2, dbar_y0,
                                    dbar_x1, dbar_y1), "D")

    # -- guard ring -------------------------------------------------------------------
    inner = Box.of(min(x_left - 1.0, x_left - g_pad_w / 2 - 0.4), sbar_y0 - 0.8,
                   x_right + 1.0, dbar_y1 + 0.8)
    cell.marks["array"] = Box.of(g.activ.x0, g.activ.y0, strip_box(nu).x1 + (g.activ.x1 - g.strip_right.x1), g.activ.y1)
    cell.marks["ring_inner"] = inner
    cell.marks["ring_outer"] = inner.grown(RING_WIDTH)
    guard_ring(cell, inner, "S" if s_to_ring else "B")

    # -- ports: Metal2 stubs across the ring, pins just outside it ----------------------
    # S and D stubs carry the array's current: their width comes from the routing budget.
    ring_w = RING_WIDTH
    out_l = pdk.snap(inner.x0 - ring_w - 0.8)
    out_r = pdk.snap(inner.x1 + ring_w + 0.8)
    out_b = pdk.snap(inner.y0 - ring_w - 0.8)
    out_t = pdk.snap(inner.y1 + ring_w + 0.8)
    gy = pdk.snap((gm1_y0 + gm1_y1) / 2)
    sy = pdk.snap((strap_y0 + strap_y1) / 2)
    dy = pdk.snap((dbar_y0 + dbar_y1) / 2)
    cx = pdk.snap((sx0 + sx1) / 2)
    router.via_stack(cell, x_left, gy, "Metal1", "Metal2", "G", g_pad_w, g_pad_h)
    router.wire(cell, "Metal2", out_l, gy, x_left, gy, vpad, "G")
    if s_side == "bottom":
        s_pin = (cx, out_b)
        s_stub = router.wire(cell, "Metal2", cx, out_b, cx, sy, vpad, "S", current_a)
    else:
        s_out = out_l if s_side == "left" else out_r
        s_pin = (s_out, sy)
        s_stub = router.wire(cell, "Metal2", s_out, sy, s_via_x, sy, strap_h, "S", current_a)
    if d_side == "top":
        d_pin = (cx, out_t)
        router.wire(cell, "Metal2", cx, dy, cx, out_t, vpad, "D", current_a)
    else:
        d_pin = (out_r, dy)
        router.wire(cell, "Metal2", x_right, dy, out_r, dy, dbar_h, "D", current_a)
    if s_to_ring:
        # the S stub's crossing of the ring ties the source to the ring
        ring_sides = [Box.of(inner.x0 - ring_w, inner.y0 - ring_w, inner.x1 + ring_w, inner.y0),
                      Box.of(inner.x0 - ring_w, inner.y0, inner.x0, inner.y1),
                      Box.of(inner.x1, inner.y0, inner.x1 + ring_w, inner.y1)]
        side = ring_sides[{"bottom": 0, "left": 1, "right": 2}[s_side]]
        cross = Box.of(max(side.x0, s_stub.x0), max(side.y0, s_stub.y0),
                       min(side.x1, s_stub.x1), min(side.y1, s_stub.y1))
        router.cut_array(cell, "Via1", cross, "S")
    half = 0.2
    cell.add_pin("G", "Metal2", Box.of(out_l - half, gy - half, out_l + half, gy + half))
    cell.add_pin("S", "Metal2", Box.of(s_pin[0] - half, s_pin[1] - half,
                                       s_pin[0] + half, s_pin[1] + half))
    cell.add_pin("D", "Metal2", Box.of(d_pin[0] - half, d_pin[1] - half,
                                       d_pin[0] + half, d_pin[1] + half))
    if not s_to_ring:
        bx = inner.cx if s_side != "bottom" else pdk.snap(inner.x0 + 1.0)
        cell.add_pin("B", "Metal1", Box.of(bx - half, inner.y0 - ring_w,
                                           bx + half, inner.y0))
    router.check_shorts(cell)
    return cell


RING_WIDTH = 0.6
"""Width of the guard ring's Activ and Metal1, um."""


def guard_ring(cell: Cell, inner: Box, net: str, width: float = RING_WIDTH) -> Box:
    """A closed ptap ring around ``inner``: Activ, pSD, a row of Cont, Metal1. Returns its
    outer box."""
    outer = inner.grown(width)
    sides = [Box.of(outer.x0, outer.y0, outer.x1, inner.y0),      # bottom
             Box.of(outer.x0, inner.y1, outer.x1, outer.y1),      # top
             Box.of(outer.x0, inner.y0, inner.x0, inner.y1),      # left
             Box.of(inner.x1, inner.y0, outer.x1, inner.y1)]      # right
    psd_enc = _r("pSD_c1") + 0.07
    for s in sides:
        cell.add_shape("Activ", s, net)
        cell.add_shape("Metal1", s, net)
    psd_sides = [Box.of(outer.x0 - psd_enc, outer.y0 - psd_enc, outer.x1 + psd_enc, inner.y0 + psd_enc),
                 Box.of(outer.x0 - psd_enc, inner.y1 - psd_enc, outer.x1 + psd_enc, outer.y1 + psd_enc),
                 Box.of(outer.x0 - psd_enc, inner.y0 + psd_enc, inner.x0 + psd_enc, inner.y1 - psd_enc),
                 Box.of(inner.x1 - psd_enc, inner.y0 + psd_enc, outer.x1 + psd_enc, inner.y1 - psd_enc)]
    for s in psd_sides:
        cell.add_shape("pSD", s, net)
    cnt, sp = _r("Cnt_a"), _r("Cnt_b") + 0.02
    pitch = cnt + sp
    mid = width / 2

    def line(a0: float, a1: float, at: float, horizontal: bool) -> None:
        """Contacts centred on ``at``, spread evenly from a0 to a1 along the side."""
        n = int(math.floor((a1 - a0 - cnt) / pitch + 1e-9)) + 1
        start = pdk.snap((a0 + a1) / 2 - (n * cnt + (n - 1) * sp) / 2)
        for i in range(n):
            a = start + i * pitch
            cell.add_shape("Cont", Box.of(a, at - cnt / 2, a + cnt, at + cnt / 2) if horizontal
                           else Box.of(at - cnt / 2, a, at + cnt / 2, a + cnt), net)

    line(outer.x0 + 0.1, outer.x1 - 0.1, outer.y0 + mid, True)
    line(outer.x0 + 0.1, outer.x1 - 0.1, outer.y1 - mid, True)
    line(inner.y0 + sp, inner.y1 - sp, outer.x0 + mid, False)
    line(inner.y0 + sp, inner.y1 - sp, outer.x1 - mid, False)
    return outer
