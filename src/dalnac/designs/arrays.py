"""The device arrays the specification asks for as cells of their own (ARRAY_NMOS): an
sg13_lv_nmos unit-finger array at three sizes, each with dummies and a guard ring.
Sizes in um.
"""
from __future__ import annotations

from dalnac.layout.cell import Cell
from dalnac.layout.tiler import nmos_array

PINS = ("D", "G", "S", "B")

NMOS_SIZES = {
    "nmos_array_s": (2, 0.5, 0.13),     # fingers, finger width, length
    "nmos_array_m": (8, 1.0, 0.13),
    "nmos_array_l": (24, 4.0, 0.26),
}


def nmos_cells() -> list[Cell]:
    """The three nmos array cells, pins in PINS order."""
    cells = []
    for name, (nf, w, l_) in NMOS_SIZES.items():
        c = nmos_array(name, nf, w, l_)
        c.pins.sort(key=lambda p: PINS.index(p.name))
        cells.append(c)
    return cells
