"""dalnac's router: Manhattan wires, via stacks, and a net-aware short check.

Wires are rectangles on one metal; a route is a polyline of horizontal and vertical
segments, each on its own metal, with via stacks placed where the metal changes. Every
shape carries its net, so :func:`check_shorts` can prove that no two nets touch on any
metal or cut layer. Lengths in um.

Wires and via stacks that carry DC current are sized for it: given the current (A) their
branch carries in the schematic's operating point, a wire is made wide enough and each level
of a via stack gets enough cuts that its DC drop stays within DC_DROP_BUDGET_V, from the
kit's sheet and cut resistances (pdk.sheet_ohm, pdk.cut_ohm, read from the kit's ITF file).
"""
from __future__ import annotations

import math

import klayout.db as kdb

from dalnac import pdk
from dalnac.layout.cell import Box, Cell

METAL_INDEX = {m: i for i, m in enumerate(pdk.METALS)}

DC_DROP_BUDGET_V = 1.0e-3
"""The resistance budget of routing, as a voltage: the largest DC drop (V) that one routed
element may have at the current its branch carries in the schematic's operating point. An
element is one wire, one level of a via stack, or one strap of an array's bar (whose current
is collected along it: its worst point drops I R / 2 fed from an end, I R / 8 from the
middle)."""


class RouteError(ValueError):
    """A route that cannot be drawn, or two nets that touch."""


SIGNAL_R_BUDGET_OHM = 0.5
"""The series-resistance budget of a signal path (ohm): the largest resistance one level of a
via stack may have where an RF signal passes (a feedback branch, a gate feed, an output). At
the LNA's 50 ohm impedance level, a handful of such levels in series stay within a few ohm."""


def cuts_for_ohm(cut: str, r_max_ohm: float) -> int:
    """Least number of ``cut`` cuts in parallel whose resistance is at most ``r_max_ohm``."""
    if not r_max_ohm > 0 or math.isnan(r_max_ohm):
        raise RouteError(f"cuts_for_ohm({cut}): resistance budget {r_max_ohm} ohm")
    return max(1, math.ceil(pdk.cut_ohm(cut) / r_max_ohm - 1e-9))


def cuts_for(cut: str, current_a: float, budget_v: float = DC_DROP_BUDGET_V) -> int:
    """Least number of ``cut`` cuts in parallel whose DC drop at ``current_a`` (A) is within
    ``budget_v`` (V); at least one."""
    if not (math.isfinite(current_a) and current_a >= 0 and math.isfinite(budget_v) and budget_v > 0):
        raise RouteError(f"cuts_for({cut}): current {current_a} A, budget {budget_v} V")
    return max(1, math.ceil(pdk.cut_ohm(cut) * current_a / budget_v - 1e-9))


def width_for(metal: str, length_um: float, current_a: float, factor: float = 1.0,
              budget_v: float = DC_DROP_BUDGET_V) -> float:
    """Least width (um, on the grid, rounded up) of a ``metal`` wire ``length_um`` long whose DC
    drop at ``current_a`` (A) times ``factor`` (1 for a wire carrying all of it; 1/2 or 1/8
    for a bar collecting it along its length, fed from an end or the middle) is within
    ``budget_v`` (V); at least the kit's least width."""
    if not all(math.isfinite(v) and v >= 0 for v in (current_a, length_um)) \
            or not (math.isfinite(budget_v) and budget_v > 0) or not 0 < factor <= 1:
        raise RouteError(f"width_for({metal}): length {length_um} um, current {current_a} A, "
                         f"factor {factor}, budget {budget_v} V")
    need = pdk.sheet_ohm(metal) * length_um * current_a * factor / budget_v
    steps = math.ceil(need / pdk.GRID_UM - 1e-9)
    return max(pdk.metal_rules(metal)["width"], round(steps * pdk.GRID_UM, 6))


def cut_capacity(cut: str, w: float, h: float) -> int:
    """How many ``cut`` cuts fit a w x h um overlap of its two metals (as cut_array fills)."""
    nx, ny, _ = _grid(cut, w, h)
    return nx * ny


def pad_for_cuts(cut: str, n: int, w: float, h: float) -> tuple[float, float]:
    """A pad at least w x h um that holds ``n`` cuts of ``cut``: the shorter side grows first,
    one cut pitch at a time, then both alternately (um, on the grid)."""
    r = pdk.cut_rules(cut)
    pitch = r["size"] + r["space"]
    w, h = pdk.snap(w), pdk.snap(h)
    w0, h0 = w, h
    while cut_capacity(cut, w, h) < n:
        if w <= h:
            w = pdk.snap(w + pitch)
        else:
            h = pdk.snap(h + pitch)
    # past array_nr rows a step can add no row (the big-array pitch): take back such steps
    while h - pitch >= h0 - 1e-9 and cut_capacity(cut, w, pdk.snap(h - pitch)) >= n:
        h = pdk.snap(h - pitch)
    while w - pitch >= w0 - 1e-9 and cut_capacity(cut, pdk.snap(w - pitch), h) >= n:
        w = pdk.snap(w - pitch)
    return w, h


def width_for_ohm(metal: str, length_um: float, r_max_ohm: float) -> float:
    """Least width (um, on the grid, rounded up) of a ``metal`` wire ``length_um`` long whose
    resistance is at most ``r_max_ohm``; at least the kit's least width."""
    if not r_max_ohm > 0 or not (math.isfinite(length_um) and length_um >= 0):
        raise RouteError(f"width_for_ohm({metal}): length {length_um} um, budget {r_max_ohm}")
    steps = math.ceil(pdk.sheet_ohm(metal) * length_um / r_max_ohm / pdk.GRID_UM - 1e-9)
    return max(pdk.metal_rules(metal)["width"], round(steps * pdk.GRID_UM, 6))


def wire(cell: Cell, layer: str, x0: float, y0: float, x1: float, y1: float,
         width: float, net: str, current_a: float = 0.0, r_max_ohm: float | None = None) -> Box:
    """A straight wire from (x0, y0) to (x1, y1) on ``layer``, ``width`` wide (wider where
    ``current_a``, the DC current in A it carries, asks for it within DC_DROP_BUDGET_V, or
    ``r_max_ohm``, its largest resistance in a signal path, asks for it), ends extended by half
    the width so that wires meeting at a corner overlap. Returns its box."""
    if x0 != x1 and y0 != y1:
        raise RouteError(f"wire on {layer} from ({x0},{y0}) to ({x1},{y1}) is not straight")
    length = abs(x1 - x0) + abs(y1 - y0)
    width = max(width, pdk.metal_rules(layer)["width"],
                width_for(layer, length, current_a) if current_a else 0.0,
                width_for_ohm(layer, length, r_max_ohm) if r_max_ohm else 0.0)
    h = width / 2
    box = Box.of(min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)
    cell.add_shape(layer, box, net)
    return box


def _grid(cut: str, w: float, h: float) -> tuple[int, int, float]:
    """Columns, rows and row pitch (um) of the cuts a w x h overlap holds. An array of more
    rows and columns than the kit's array_nr takes the larger array space between rows."""
    r = pdk.cut_rules(cut)
    size, space = r["size"], r["space"]
    enc = max(r["enc_lo"], r["enc_up"])
    iw, ih = w - 2 * enc, h - 2 * enc
    if iw < size - 1e-9 or ih < size - 1e-9:
        return 0, 0, size + space

    def count(span: float, sp: float) -> int:
        return int(math.floor((span - size) / (size + sp) + 1e-9)) + 1

    nx, ny = count(iw, space), count(ih, space)
    if r["space_array"] and nx > r["array_nr"] and ny > r["array_nr"]:
        ny_wide = count(ih, r["space_array"])
        if ny_wide > r["array_nr"]:
            return nx, ny_wide, size + r["space_array"]
        ny = int(r["array_nr"])          # at most array_nr rows at the plain space
    return nx, ny, size + space


def cut_array(cell: Cell, cut: str, box: Box, net: str) -> int:
    """Fill ``box`` (the overlap of the two metals) with as many cuts as fit; return count."""
    r = pdk.cut_rules(cut)
    size, space = r["size"], r["space"]
    nx, ny, row_pitch = _grid(cut, box.w, box.h)
    if nx == 0:
        raise RouteError(f"{cut} in {box} for net {net}: no room for one cut")
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * (row_pitch - size)
    x0 = pdk.snap(box.cx - span_x / 2)
    y0 = pdk.snap(box.cy - span_y / 2)
    for i in range(nx):
        for j in range(ny):
            xa = pdk.snap(x0 + i * (size + space))
            ya = pdk.snap(y0 + j * row_pitch)
            cell.add_shape(cut, Box.of(xa, ya, xa + size, ya + size), net)
    return nx * ny


def stack_pad(lower: str, upper: str, w: float | None = None, h: float | None = None,
              current_a: float = 0.0, r_max_ohm: float | None = None) -> tuple[float, float]:
    """The pad (w, h, um) that :func:`via_stack` draws for these arguments."""
    lo, up = METAL_INDEX[lower], METAL_INDEX[upper]
    if lo >= up:
        raise RouteError(f"via stack from {lower} to {upper}: lower must be below upper")
    cuts = [pdk.CUTS[(pdk.METALS[i], pdk.METALS[i + 1])] for i in range(lo, up)]
    least = max(pdk.cut_rules(c)["size"] + 2 * max(pdk.cut_rules(c)["enc_lo"],
                                                   pdk.cut_rules(c)["enc_up"]) for c in cuts)
    w = max(w or 0.0, least)
    h = max(h or 0.0, least)
    for c in cuts:
        need = max(cuts_for(c, current_a) if current_a else 1,
                   cuts_for_ohm(c, r_max_ohm) if r_max_ohm else 1)
        if need > 1:
            w, h = pad_for_cuts(c, need, w, h)
    return pdk.snap(w), pdk.snap(h)


def via_stack(cell: Cell, x: float, y: float, lower: str, upper: str, net: str,
              w: float | None = None, h: float | None = None, current_a: float = 0.0,
              r_max_ohm: float | None = None) -> Box:
    """Cuts and pads from ``lower`` to ``upper`` metal centred on (x, y).

    The pad on each metal is ``w`` x ``h`` um (default: the least square pad of the cuts
    it carries), grown until every level holds the cuts that ``current_a`` (A, the DC current
    through the stack) asks for within DC_DROP_BUDGET_V, and that ``r_max_ohm`` (the largest
    resistance of one level, for a signal path; see SIGNAL_R_BUDGET_OHM) asks for. Returns the
    pad box.
    """
    w, h = stack_pad(lower, upper, w, h, current_a, r_max_ohm)
    lo, up = METAL_INDEX[lower], METAL_INDEX[upper]
    cuts = [pdk.CUTS[(pdk.METALS[i], pdk.METALS[i + 1])] for i in range(lo, up)]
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
          width: float, current_a: float = 0.0, r_max_ohm: float | None = None) -> None:
    """A Manhattan route through ``points``; segment i lies on ``layers[i]``.

    Where two segments meet on different metals a via stack joins them. ``current_a``: the DC
    current (A) the route carries; wires and stacks are sized for it (DC_DROP_BUDGET_V).
    ``r_max_ohm``: the largest resistance of each wire and each stack level (a signal path).
    """
    if len(points) < 2 or len(layers) != len(points) - 1:
        raise RouteError(f"route {net}: {len(points)} points need {len(points) - 1} layers")
    for (p0, p1, layer) in zip(points, points[1:], layers):
        wire(cell, layer, p0[0], p0[1], p1[0], p1[1], width, net, current_a, r_max_ohm)
    for i in range(1, len(points) - 1):
        a, b = layers[i - 1], layers[i]
        if a != b:
            lo, up = sorted((a, b), key=METAL_INDEX.get)
            via_stack(cell, points[i][0], points[i][1], lo, up, net, width, width, current_a,
                      r_max_ohm)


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
