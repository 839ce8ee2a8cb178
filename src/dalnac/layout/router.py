"""dalnac's router: Manhattan wires, via stacks, and a net-aware short check.

Wires are rectangles on one metal; a route is a polyline of horizontal and vertical
segments, each on its own metal, with via stacks placed where the metal changes. Every
shape carries its net, so :func:`check_shorts` can prove that no two nets touch on any
metal or cut layer. Lengths in um.
"""
from __future__ import annotations

import math

import klayout.db as kdb

from dalnac import pdk
from dalnac.layout.cell import Box, Cell

METAL_INDEX = {m: i for i, m in enumerate(pdk.METALS)}


class RouteError(ValueError):
    """A route that cannot be drawn, or two nets that touch."""


def wire(cell: Cell, layer: str, x0: float, y0: float, x1: float, y1: float,
         width: float, net: str) -> Box:
    """A straight wire from (x0, y0) to (x1, y1) on ``layer``, ``width`` wide, ends extended
    by half the width so that wires meeting at a corner overlap. Returns its box."""
    if x0 != x1 and y0 != y1:
        raise RouteError(f"wire on {layer} from ({x0},{y0}) to ({x1},{y1}) is not straight")
    width = max(width, pdk.metal_rules(layer)["width"])
    h = width / 2
    box = Box.of(min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)
    cell.add_shape(layer, box, net)
    return box


def cut_array(cell: Cell, cut: str, box: Box, net: str) -> int:
    """Fill ``box`` (the overlap of the two metals) with as many cuts as fit; return count."""
    r = pdk.cut_rules(cut)
    size, space = r["size"], r["space"]
    enc = max(r["enc_lo"], r["enc_up"])
    inner = Box.of(box.x0 + enc, box.y0 + enc, box.x1 - enc, box.y1 - enc)
    if inner.x1 - inner.x0 < size - 1e-9 or inner.y1 - inner.y0 < size - 1e-9:
        raise RouteError(f"{cut} in {box} for net {net}: no room for one cut")
    nx = int(math.floor((inner.w - size) / (size + space) + 1e-9)) + 1
    ny = int(math.floor((inner.h - size) / (size + space) + 1e-9)) + 1
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    x0 = pdk.snap(inner.cx - span_x / 2)
    y0 = pdk.snap(inner.cy - span_y / 2)
    for i in range(nx):
        for j in range(ny):
            xa = x0 + i * (size + space)
            ya = y0 + j * (size + space)
            cell.add_shape(cut, Box.of(xa, ya, xa + size, ya + size), net)
    return nx * ny


def via_stack(cell: Cell, x: float, y: float, lower: str, upper: str, net: str,
              w: float | None = None, h: float | None = None) -> Box:
    """Cuts and pads from ``lower`` to ``upper`` metal centred on (x, y).

    The pad on each metal is ``w`` x ``h`` um (default: the least square pad of the cuts
    it carries). Returns the pad box.
    """
    lo, up = METAL_INDEX[lower], METAL_INDEX[upper]
    if lo >= up:
        raise RouteError(f"via stack from {lower} to {upper}: lower must be below upper")
    cuts = [pdk.CUTS[(pdk.METALS[i], pdk.METALS[i + 1])] for i in range(lo, up)]
    least = max(pdk.cut_rules(c)["size"] + 2 * max(pdk.cut_rules(c)["enc_lo"],
                                                   pdk.cut_rules(c)["enc_up"]) for c in cuts)
    w = max(w or 0.0, least)
    h = max(h or 0.0, least)
    pad = Box.of(x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for i in range(lo, up + 1):
        metal = pdk.METALS[i]
        mr = pdk.metal_rules(metal)
        side = max(mr["width"], math.sqrt(mr["area"]) + pdk.GRID_UM)
        mw, mh = max(w, mr["width"]), max(h, mr["width"])
        if mw * mh < mr["area"]:
            mw, mh = max(mw, side), max(mh, side)
        cell.add_shape(metal, Box.of(x - mw / 2, y - mh / 2, x + mw / 2, y + mh / 2), net)
    for c in cuts:
        cut_array(cell, c, pad, net)
    return pad


def route(cell: Cell, net: str, points: list[tuple[float, float]], layers: list[str],
          width: float) -> None:
    """A Manhattan route through ``points``; segment i lies on ``layers[i]``.

    Where two segments meet on different metals a via stack joins them.
    """
    if len(points) < 2 or len(layers) != len(points) - 1:
        raise RouteError(f"route {net}: {len(points)} points need {len(points) - 1} layers")
    for (p0, p1, layer) in zip(points, points[1:], layers):
        wire(cell, layer, p0[0], p0[1], p1[0], p1[1], width, net)
    for i in range(1, len(points) - 1):
        a, b = layers[i - 1], layers[i]
        if a != b:
            lo, up = sorted((a, b), key=METAL_INDEX.get)
            via_stack(cell, points[i][0], points[i][1], lo, up, net, width, width)


def check_shorts(cell: Cell, layers: tuple[str, ...] | None = None) -> None:
    """Raise RouteError if shapes of two different nets touch on any metal or cut layer.

    Shapes without a net (device bodies drawn by the PCells) are not checked here: the
    kit's LVS sees those.
    """
    names = layers or tuple(pdk.METALS) + tuple(pdk.CUTS.values())
    for layer in names:
        by_net: dict[str, kdb.Region] = {}
        for s in cell.shapes:
            if s.layer != layer or s.net is None:
                continue
            reg = by_net.setdefault(s.net, kdb.Region())
            reg.insert(kdb.Box(pdk.to_dbu(s.box.x0), pdk.to_dbu(s.box.y0),
                               pdk.to_dbu(s.box.x1), pdk.to_dbu(s.box.y1)))
        nets = sorted(by_net)
        for i, a in enumerate(nets):
            ra = by_net[a].merged()
            for b in nets[i + 1:]:
                touching = ra.interacting(by_net[b].merged())
                if not touching.is_empty():
                    where = touching.bbox()
                    raise RouteError(f"nets {a} and {b} touch on {layer} near "
                                     f"({where.left * pdk.DBU_UM:.3f}, {where.bottom * pdk.DBU_UM:.3f}) um")
