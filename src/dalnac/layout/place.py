"""Placing tiled arrays against each other. Lengths in um."""
from __future__ import annotations

from dalnac import pdk
from dalnac.layout.cell import Box, Cell


def stack_sharing_ring(cell: Cell, lower: Cell, upper: Cell, rename_lower: dict[str, str],
                       rename_upper: dict[str, str]) -> tuple[dict[str, Box], dict[str, Box]]:
    """Merge array ``lower`` at the origin and ``upper`` right above it into ``cell``, so that
    the top side of the lower ring is the bottom side of the upper one (arrays from
    dalnac.layout.tiler, with their 'ring_outer' and 'ring_inner' marks). Nets are renamed as
    Cell.merge does. Returns the pin boxes of each array, by pin name, where they now lie."""
    dy = pdk.snap(lower.marks["ring_outer"].y1 - upper.marks["ring_outer"].y0 - (
        lower.marks["ring_outer"].y1 - lower.marks["ring_inner"].y1))
    cell.merge(lower, rename=rename_lower)
    cell.merge(upper, 0.0, dy, rename=rename_upper)
    return ({p.name: p.box for p in lower.pins},
            {p.name: p.box.moved(0.0, dy) for p in upper.pins})
