"""Spiral inductor cells: the kit's inductor2 at three sizes (about 0.3, 1 and 2.5 nH), each
with its leads brought out on TopMetal1 and a substrate tie. Pins LA, LB (TopMetal1, the
stub ends below the spiral, LA left) and SUB (Metal1, the tie: the spiral's substrate
terminal). Sizes in um, inductances in nH.

Each size comes from dalnac.inductor.sizing: the spiral of highest Q at sizing.F_Q_HZ (4 GHz)
by the model (dalnac.inductor.model) whose DC inductance is the target (within
sizing.L_REL_TOL) and whose outer diameter across flats is at most MAX_OUTER_UM. The model's
L runs between the PCell's pins; the cell's lead stubs below them are not in it.

    python -m dalnac.designs.inductors [build_dir]   # writes each cell's GDS and netlist
"""
from __future__ import annotations

import functools
import sys
from pathlib import Path

from dalnac import pdk
from dalnac.inductor import sizing
from dalnac.layout import router
from dalnac.layout.cell import Cell
from dalnac.layout.inductor import inductor_params, place_inductor, substrate_tie
from dalnac.netlist import emit

PINS = ("LA", "LB", "SUB")

TARGET_NH = {"ind_0n3": 0.3, "ind_1n0": 1.0, "ind_2n5": 2.5}
"""The DC inductance each cell is sized for, nH."""
MAX_OUTER_UM = 200.0
"""The stated area: each spiral's drawn outer diameter across flats at most this, um (the
octagon within a 200 um square, 0.04 mm2; the PCell's IND marker reaches 30 um beyond)."""

TIE_GAP_UM = 3.5
"""From the LB stub's right edge to the substrate tie's centre, um."""


@functools.cache
def sized(name: str) -> sizing.Candidate:
    """The sizing of cell ``name`` (its target and MAX_OUTER_UM); SizingError when none fits."""
    return sizing.size(TARGET_NH[name] * 1e-9, max_outer_um=MAX_OUTER_UM)


def inductor_sizes() -> dict[str, tuple[float, float, float, int]]:
    """Cell name -> (w, s, d in um, nr_r) of each cell, from :func:`sized`."""
    return {name: (c.w, c.s, c.d, c.nr_r) for name in TARGET_NH for c in (sized(name),)}


def __getattr__(name: str):
    if name == "INDUCTOR_SIZES":              # sized on first use, not on import
        return inductor_sizes()
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def outer_diameter_um(w: float, s: float, d: float, nr_r: int) -> float:
    """Outer diameter (flat to flat) of an inductor2 spiral of inner diameter ``d`` with turns
    w + s apart, um (the PCell draws them INDUCTOR_S_DRAWN_EXTRA_UM further apart)."""
    return d + 2 * nr_r * w + 2 * (nr_r - 1) * s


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
    """The three inductor cells, sized by :func:`sized`, pins in PINS order."""
    return [inductor_cell(name, *size) for name, size in inductor_sizes().items()]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    build = Path(argv[0]) if argv else Path("build")
    for cell in inductor_cells():
        gds, spice = emit(cell, build)
        print(f"wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
