"""Unit-finger tiler: sg13_lv_nmos arrays with shared diffusion, dummies and a guard ring.

An array of ``nf`` active ng=1 fingers sits between one dummy finger at each end. Units
are placed at the pitch where one unit's drain strip lands on the next unit's source
strip, read from the kit's own PCell, so source and drain diffusion are shared. Straps:

* S strips run down on Metal1 to a Metal1 source bar below the array;
* D strips carry a column of Via1 cuts to Metal2 strips that run up to a Metal2 drain bar;
* active gates join a GatPoly bar above the array, contacted to a Metal1 gate bar;
* dummy gates are contacted below the array into the source bar (gate tied to source).

A closed ptap ring (Activ, pSD, Cont, Metal1) surrounds it. Ports leave on Metal2 across
the ring: G on the left, S on the left below G, D on the right; B is the ring's Metal1.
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
               ring: bool = True, s_side: str = "left", s_to_ring: bool = False) -> Cell:
    """An sg13_lv_nmos array of ``nf`` fingers, each ``w_um`` x ``l_um``, with ports
    D, G, S, B (B is the guard ring). Device names are ``{name}_{k}``, dummies ``{name}_DL``
    and ``{name}_DR``. The S port leaves on ``s_side`` ('left' or 'right');
    ``s_to_ring`` ties the source to the ring where its strap crosses it (S and B one net)."""
    if s_side not in ("left", "right"):
        raise DescriptionError(f"{name}.s_side", s_side, "'left' or 'right'")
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
    # The Metal1 gate bar runs left past the array to the gate port's via.
    x_left = pdk.snap(-1.0)
    cell.add_shape("Metal1", Box.of(x_left - 0.3, gm1_y0, gx1 + m1_end, gm1_y1), "G")

    # -- source bar below, dummy gates contacted into it ------------------------------
    sy1 = pdk.snap(bot - gate_ext)            # top of the dummy poly pads
    sy0 = pdk.snap(sy1 - pad)
    for k in (0, nu - 1):
        gb = gate_box(k)
        cell.add_shape("GatPoly", Box.of(gb.cx - pad / 2, sy0, gb.cx + pad / 2, sy1), "S")
        cell.add_shape("Cont", Box.of(gb.cx - cnt / 2, sy0 + enc_poly, gb.cx + cnt / 2,
                                      sy0 + enc_poly + cnt), "S")
    sbar_y1 = pdk.snap(min(sy0 + enc_poly + cnt + m1_end, bot - m1_sp))
    sbar_y0 = pdk.snap(sy0 + enc_poly - m1_end - 0.1)
    sx1 = strip_box(nu).x1
    x_right = pdk.snap(sx1 + 1.0)
    s_via_x = x_left if s_side == "left" else x_right
    cell.add_shape("Metal1", Box.of(min(x_left - 0.3, s_via_x - 0.3), sbar_y0,
                                    max(sx1, s_via_x + 0.3), sbar_y1), "S")
    for j in range(nu + 1):
        if strip_net(j) == "S":
            sb = strip_box(j)
            cell.add_shape("Metal1", Box.of(sb.x0, sbar_y0, sb.x1, sb.y0 + 0.01), "S")

    # -- drain strips: Via1 columns to Metal2, up to a Metal2 drain bar ---------------
    v1 = pdk.cut_rules("Via1")
    vpad = v1["size"] + 2 * v1["enc_lo"]
    dbar_y0 = pdk.snap(gm1_y1 + 0.3)
    dbar_y1 = pdk.snap(dbar_y0 + max(0.5, vpad))
    d_strips = [j for j in range(nu + 1) if strip_net(j) == "D"]
    for j in d_strips:
        sb = strip_box(j)
        col = Box.of(sb.cx - vpad / 2, sb.y0, sb.cx + vpad / 2, sb.y1)
        cell.add_shape("Metal1", col, "D")
        cell.add_shape("Metal2", Box.of(col.x0, col.y0, col.x1, dbar_y1), "D")
        router.cut_array(cell, "Via1", col, "D")
    cell.add_shape("Metal2", Box.of(strip_box(d_strips[0]).cx - vpad / 2, dbar_y0,
                                    x_right + 0.3, dbar_y1), "D")

    # -- guard ring -------------------------------------------------------------------
    inner = Box.of(x_left - 1.0, sbar_y0 - 0.8, x_right + 1.0, dbar_y1 + 0.8)
    cell.marks["array"] = Box.of(g.activ.x0, g.activ.y0, strip_box(nu).x1 + (g.activ.x1 - g.strip_right.x1), g.activ.y1)
    cell.marks["ring_inner"] = inner
    cell.marks["ring_outer"] = inner.grown(RING_WIDTH)
    if ring:
        guard_ring(cell, inner, "S" if s_to_ring else "B")

    # -- ports: Metal2 stubs across the ring, pins just outside it ----------------------
    ring_w = RING_WIDTH
    out_l = pdk.snap(inner.x0 - ring_w - 0.8)
    out_r = pdk.snap(inner.x1 + ring_w + 0.8)
    gy = pdk.snap((gm1_y0 + gm1_y1) / 2)
    sy = pdk.snap((sbar_y0 + sbar_y1) / 2)
    dy = pdk.snap((dbar_y0 + dbar_y1) / 2)
    router.via_stack(cell, x_left, gy, "Metal1", "Metal2", "G")
    router.wire(cell, "Metal2", out_l, gy, x_left, gy, vpad, "G")
    s_out = out_l if s_side == "left" else out_r
    router.via_stack(cell, s_via_x, sy, "Metal1", "Metal2", "S")
    router.wire(cell, "Metal2", s_out, sy, s_via_x, sy, vpad, "S")
    router.wire(cell, "Metal2", x_right, dy, out_r, dy, vpad, "D")
    if s_to_ring and ring:
        ring_x = inner.x0 - ring_w / 2 if s_side == "left" else inner.x1 + ring_w / 2
        router.cut_array(cell, "Via1", Box.of(ring_x - ring_w / 2, sy - vpad / 2,
                                              ring_x + ring_w / 2, sy + vpad / 2), "S")
    half = 0.2
    cell.add_pin("G", "Metal2", Box.of(out_l - half, gy - half, out_l + half, gy + half))
    cell.add_pin("S", "Metal2", Box.of(s_out - half, sy - half, s_out + half, sy + half))
    cell.add_pin("D", "Metal2", Box.of(out_r - half, dy - half, out_r + half, dy + half))
    if ring and not s_to_ring:
        cell.add_pin("B", "Metal1", Box.of(inner.cx - half, inner.y0 - ring_w,
                                           inner.cx + half, inner.y0))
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
