"""Spiral inductor cells: the kit's inductor2 at three sizes (about 0.3, 1 and 2.5 nH), each
with its leads brought out on TopMetal1 and a substrate tie. Pins LA, LB (TopMetal1, the
stub ends below the spiral, LA left) and SUB (Metal1, the tie: the spiral's substrate
terminal). Sizes in um, inductances in nH.

The sizes were picked with the current-sheet estimate of an octagonal spiral
(:func:`current_sheet_nh`; the straight leads below the spiral are not counted).

    python -m dalnac.designs.inductors [build_dir]   # writes each cell's GDS and netlist
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from dalnac import pdk
from dalnac.layout import router
from dalnac.layout.cell import Cell
from dalnac.layout.inductor import inductor_params, place_inductor, substrate_tie
from dalnac.netlist import emit

PINS = ("LA", "LB", "SUB")

INDUCTOR_SIZES: dict[str, tuple[float, float, float, int]] = {
    "ind_0n3": (3.0, 2.1, 36.0, 2),     # w, s, d (um), nr_r
    "ind_1n0": (3.0, 2.1, 100.5, 2),
    "ind_2n5": (3.0, 2.1, 75.7, 4),
}
TARGET_NH = {"ind_0n3": 0.3, "ind_1n0": 1.0, "ind_2n5": 2.5}
"""The inductance each size was picked for, nH (current-sheet estimate)."""

TIE_GAP_UM = 3.5
"""From the LB stub's right edge to the substrate tie's centre, um."""

MU0_H_PER_M = 4e-7 * math.pi


def outer_diameter_um(w: float, s: float, d: float, nr_r: int) -> float:
    """Outer diameter (flat to flat) of an inductor2 spiral of inner diameter ``d``, um."""
    return d + 2 * nr_r * w + 2 * (nr_r - 1) * s


def current_sheet_nh(w: float, s: float, d: float, nr_r: int) -> float:
    """Current-sheet estimate of an octagonal spiral's inductance, nH (Mohan et al., IEEE
    JSSC 34(10), 1999: L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2), octagon
    c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19; d_avg and rho from the inner and outer
    diameters). ``w``, ``s``, ``d`` in um. Leads not counted."""
    d_out = outer_diameter_um(w, s, d, nr_r)
    d_avg = (d + d_out) / 2
    rho = (d_out - d) / (d_out + d)
    c1, c2, c3, c4 = 1.07, 2.29, 0.0, 0.19
    return MU0_H_PER_M * nr_r ** 2 * d_avg * 1e-6 * c1 / 2 * (
        math.log(c2 / rho) + c3 * rho + c4 * rho ** 2) * 1e9


def inductor_cell(name: str, w: float, s: float, d: float, nr_r: int) -> Cell:
    """One inductor cell: the spiral at the origin, its leads' stub ends as pins LA and LB,
    a substrate tie right of LB as pin SUB."""
    cell = Cell(name)
    placed = place_inductor(cell, "L1", inductor_params(name, w, s, d, nr_r), "LA", "LB", "SUB")
    tx = pdk.snap(placed.lb.x1 + TIE_GAP_UM)
    tie = substrate_tie(cell, tx, placed.lb.cy, "SUB")
    cell.add_pin("LA", "TopMetal1", placed.la)
    cell.add_pin("LB", "TopMetal1", placed.lb)
    cell.add_pin("SUB", "Metal1", tie)
    router.check_shorts(cell, tuple(pdk.METALS) + ("TopMetal2",) + tuple(pdk.CUTS.values())
                        + ("TopVia2", "Cont"))
    return cell


def inductor_cells() -> list[Cell]:
    """The three inductor cells of INDUCTOR_SIZES, pins in PINS order."""
    return [inductor_cell(name, *size) for name, size in INDUCTOR_SIZES.items()]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    build = Path(argv[0]) if argv else Path("build")
    for cell in inductor_cells():
        gds, spice = emit(cell, build)
        print(f"wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
