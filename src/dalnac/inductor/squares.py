"""DC resistance of a drawn inductor2 by a square count of its polygons (a cross-check).

A second method for the model's DC resistance that does not use the centre line of
:mod:`dalnac.inductor.path`: each metal's drawn area over w^2 is its number of w x w squares,
times the ITF sheet resistance; each TopVia2 array adds the ITF cut resistance over its cuts.
In a via landing (a TopMetal1-TopMetal2 overlap that holds cuts) the current passes from one
metal to the other through cuts spread over the landing, so each metal carries it over half
the landing on average: each metal counts half the landings' area. w is read from the drawing
(the width of the innermost turn on the scan through the centre). Ohm.
"""
from __future__ import annotations

import klayout.db as kdb

from dalnac import pdk
from dalnac.inductor.geometry import Drawn, GeometryError, via_arrays


def square_count(drawn: Drawn) -> dict[str, float]:
    """Squares of w x w per metal ('TopMetal2', 'TopMetal1') and cuts per array ('TopVia2',
    a list)."""
    x0, x1 = drawn.turns[0]
    w = x1 - x0
    if w <= 0:
        raise GeometryError(f"drawn width {w} um")
    landings = kdb.Region([p for p in (drawn.tm1 & drawn.tm2).merged().each()
                           if not (drawn.tv2 & kdb.Region(p)).is_empty()])
    half = landings.area() / 2
    out: dict = {}
    for name, reg in (("TopMetal2", drawn.tm2), ("TopMetal1", drawn.tm1)):
        out[name] = (reg.area() - half) * pdk.DBU_UM ** 2 / (w * w) if not reg.is_empty() else 0.0
    out["TopVia2"] = [cuts for _centre, cuts in via_arrays(drawn)]
    return out


def r_dc_squares(drawn: Drawn) -> float:
    """DC resistance from the square count, ohm."""
    count = square_count(drawn)
    r = sum(pdk.sheet_ohm(m) * count[m] for m in ("TopMetal2", "TopMetal1"))
    return r + sum(pdk.cut_ohm("TopVia2") / n for n in count["TopVia2"])
