"""Placing the kit's inductor2 with its two leads brought out to TopMetal1 for dalnac's router,
and a substrate tie for its substrate terminal. Lengths in um.

The PCell's leads end at its bottom edge (y -1..1 um from its origin), just below the IND
marker, which starts at y = 0 (the kit's LVS deck drops TopMetal1 and TopMetal2 inside the
marker from connectivity, so every connection to a lead is made below y = 0). Each lead gets a
stub of its own metal and width straight down to STUB_UM below the origin, or further for a
lead wider than STUB_UM - 1 um, so that the stub's w x w end lies under the PCell's pins. A TopMetal1 lead
(nr_r >= 2) ends there as it is; a TopMetal2 lead (nr_r = 1) ends in a TopMetal1 pad under the
stub's end joined by TopVia2 cuts. Either way the stub's end is a TopMetal1 box that a router
wire or via stack can land on.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from dalnac import pdk
from dalnac.layout import pcells
from dalnac.layout.cell import Box, Cell, DescriptionError, Device, um_str

STUB_UM = 4.0
"""How far below the PCell origin each lead's stub ends at least, um; a lead of width w ends
w below its pin's bottom (1 um below the origin) when that is further."""


@dataclass(frozen=True)
class PlacedInductor:
    """Where a placed inductor's terminals and marker lie, um, in the cell's frame.

    la, lb: the TopMetal1 ends of the LA (left) and LB (right) stubs, each as wide as the
    spiral and as tall as wide, under the PCell's pins; marker: the bounding box of the IND octagon."""

    device: Device
    la: Box
    lb: Box
    marker: Box


def inductor_params(name: str, w_um: float, s_um: float, d_um: float, nr_r: int) -> dict:
    """The inductor2 PCell parameters for width ``w_um``, spacing ``s_um`` and inner diameter
    ``d_um`` (um) and ``nr_r`` turns: w, s, d as strings in um, nr_r an int. A length off the
    5 nm grid raises DescriptionError naming ``{name}.w`` etc. (um_str would round it)."""
    out: dict[str, str | int] = {}
    for key, value in (("w", w_um), ("s", s_um), ("d", d_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or abs(value - pdk.snap(value)) > 1e-9:
            raise DescriptionError(f"{name}.{key}", value, "a length in um on the 5 nm grid")
        out[key] = um_str(value)
    out["nr_r"] = nr_r
    return out


def place_inductor(cell: Cell, name: str, params: dict, la: str, lb: str, sub: str,
                   x: float = 0.0, y: float = 0.0) -> PlacedInductor:
    """Place inductor2 ``name`` with PCell ``params`` (see :func:`inductor_params`) at (x, y)
    (its origin: the middle of its bottom edge), terminals on nets ``la``, ``lb`` and ``sub``,
    and draw the two lead stubs. A size the PCell would draw otherwise raises
    DescriptionError naming the field (Cell.add_device)."""
    dev = cell.add_device(Device(name, pdk.INDUCTOR, dict(params), {"la": la, "lb": lb, "sub": sub},
                                 pdk.snap(x), pdk.snap(y)))
    pin_a, pin_b, metal, marker = pcells.inductor_leads(params)
    ends = []
    for pin, net in ((pin_a, la), (pin_b, lb)):
        p = pin.moved(dev.x, dev.y)
        bottom = pdk.snap(min(dev.y - STUB_UM, p.y0 - p.w))
        cell.add_shape(metal, Box.of(p.x0, bottom, p.x1, p.y1), net)
        end = Box.of(p.x0, bottom, p.x1, bottom + p.w)
        if metal == "TopMetal2":
            cell.add_shape("TopMetal1", end, net)
            if topvia2_array(cell, end, net) < 1:
                raise DescriptionError(f"{name}.w", params.get("w"), "no room for a TopVia2 cut")
        elif metal != "TopMetal1":
            raise pdk.KitError(f"{pdk.INDUCTOR_PCELL}: leads on {metal}, not a top metal")
        ends.append(end)
    return PlacedInductor(dev, ends[0], ends[1], marker.moved(dev.x, dev.y))


def topvia2_array(cell: Cell, box: Box, net: str) -> int:
    """Fill ``box`` (an overlap of TopMetal1 and TopMetal2) with as many TopVia2 cuts as fit
    at the kit's size, space and enclosures, centred; return the count."""
    r = pdk.topvia2_rules()
    size, space, enc = r["size"], r["space"], max(r["enc_lo"], r["enc_up"])

    def count(span: float) -> int:
        return max(0, int(math.floor((span - 2 * enc - size) / (size + space) + 1e-9)) + 1)

    nx, ny = count(box.w), count(box.h)
    if nx < 1 or ny < 1:
        return 0
    x0 = pdk.snap(box.cx - (nx * size + (nx - 1) * space) / 2)
    y0 = pdk.snap(box.cy - (ny * size + (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            xa, ya = pdk.snap(x0 + i * (size + space)), pdk.snap(y0 + j * (size + space))
            cell.add_shape("TopVia2", Box.of(xa, ya, xa + size, ya + size), net)
    return nx * ny


def substrate_tie(cell: Cell, x: float, y: float, net: str, n: int = 2) -> Box:
    """A p+ substrate tie centred on (x, y): Activ with pSD over it, an n x n array of Cont
    and Metal1 over it, on ``net``. Returns its Metal1 box."""
    cnt, sp, enc = pdk.rule("Cnt_a"), pdk.rule("Cnt_b"), pdk.rule("Cnt_c")
    half = pdk.snap((n * cnt + (n - 1) * sp) / 2 + enc + 0.05)
    act = Box.of(x - half, y - half, x + half, y + half)
    cell.add_shape("Activ", act, net)
    cell.add_shape("pSD", act.grown(max(pdk.rule("pSD_c"), pdk.rule("pSD_c1"))), net)
    cell.add_shape("Metal1", act, net)
    x0 = pdk.snap(x - (n * cnt + (n - 1) * sp) / 2)
    y0 = pdk.snap(y - (n * cnt + (n - 1) * sp) / 2)
    for i in range(n):
        for j in range(n):
            xa, ya = x0 + i * (cnt + sp), y0 + j * (cnt + sp)
            cell.add_shape("Cont", Box.of(xa, ya, xa + cnt, ya + cnt), net)
    return act
