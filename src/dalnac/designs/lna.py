"""lna: the UWB LNA's circuit as a dalnac description (a schematic cell: netlist, no layout yet).

Topology ("An Ultra-wideband Low-power Low-noise Amplifier Linearized by Adjusted Derivative
Superposition and Feedback Techniques", section II, Fig. 1): an inductively degenerated
common-source main device M1 with the gate spiral LG and the source spiral split in two, LS1
(M1's source S1 to the tap T) and LS2 (T to VSS); the cascode M2; the auxiliary device MA for
derivative superposition, its drain on M1's drain X, its source at the tap T, its gate GA
AC-coupled to M1's gate G1 through CA and biased from VAUX through RBA; the feedback resistor RF
from the drain D to G1 with its DC block CF; the drain spiral LD from VDD; the output DC block
COUT from D to OUT; the input DC block CIN from IN to the gate spiral; the bias resistor RB from
VB to G1; CCAS decouples the cascode's gate. No damping resistor: the stability row holds
without one (K, reports/lna_schematic.md).

Every MOS is drawn as cells: each cell one sg13_lv_nmos instance of ng fingers (the kit
model's RF form, rfmode=1, adds its fixed gate resistance per instance, so several cells
beat one wide instance). Spirals are the kit's inductor2 with the project's lumped model;
resistors rppd, capacitors cap_cmim. Sizes from dalnac.designs.lna_sizing. Ports: IN, OUT, VDD,
VSS, VB, VCAS, VAUX (bias from pins until the bias cell exists; the benches' sources are the
benches', not the block's).

    python -m dalnac.designs.lna [build_dir]   # writes lna.spice and lna.sim.spice
"""
from __future__ import annotations

import sys
from pathlib import Path

from dalnac import pdk
from dalnac.designs.lna_sizing import Cells, LnaSizes, sized
from dalnac.layout.cell import Cell, Device, um_str
from dalnac.layout.inductor import inductor_params
from dalnac.netlist import emit_schematic

NAME = "lna"
PINS = ("IN", "OUT", "VDD", "VSS", "VB", "VCAS", "VAUX")
MOS_SIM_PARAMS = {"rfmode": "1"}
"""Parameters every MOS line of the simulation netlist carries: the kit model's RF form."""
SPIRALS = {"LG": ("N1", "G1"), "LS1": ("S1", "T"), "LS2": ("T", "VSS"), "LD": ("VDD", "D")}
"""Each spiral's (LA, LB) nets; the substrate terminal is VSS."""


def _mos(cell: Cell, name: str, cells: Cells, d: str, g: str, s: str) -> None:
    for k in range(1, cells.count + 1):
        cell.add_device(Device(f"{name}_{k}", pdk.NMOS,
                               {"w": um_str(cells.w_um), "l": um_str(cells.l_um),
                                "ng": str(cells.ng)},
                               {"d": d, "g": g, "s": s, "b": "VSS"}))


def _rppd(cell: Cell, name: str, geom: tuple[float, float], a: str, b: str) -> None:
    cell.add_device(Device(name, pdk.RPPD, {"w": um_str(geom[0]), "l": um_str(geom[1])},
                           {"a": a, "b": b, "sub": "VSS"}))


def _cmim(cell: Cell, name: str, geom: tuple[float, float], plus: str, minus: str) -> None:
    cell.add_device(Device(name, pdk.CMIM, {"w": um_str(geom[0]), "l": um_str(geom[1])},
                           {"plus": plus, "minus": minus}))


def build(s: LnaSizes | None = None) -> Cell:
    """The LNA's schematic cell sized by ``s`` (default: lna_sizing.sized())."""
    s = s or sized()
    cell = Cell(NAME)
    g = s.geometry
    _cmim(cell, "CIN", g["CIN"], "IN", "N1")
    _rppd(cell, "RB", g["RB"], "VB", "G1")
    _mos(cell, "M1", s.m1, "X", "G1", "S1")
    _mos(cell, "M2", s.m2, "D", "VCAS", "X")
    _mos(cell, "MA", s.ma, "X", "GA", "T")
    _cmim(cell, "CA", g["CA"], "G1", "GA")
    _rppd(cell, "RBA", g["RBA"], "VAUX", "GA")
    _cmim(cell, "CF", g["CF"], "D", "F")
    _rppd(cell, "RF", g["RF"], "F", "G1")
    _cmim(cell, "COUT", g["COUT"], "D", "OUT")
    _cmim(cell, "CCAS", g["CCAS"], "VCAS", "VSS")
    for name, (la, lb) in SPIRALS.items():
        sp = s.spirals[name]
        cell.add_device(Device(name, pdk.INDUCTOR,
                               inductor_params(name, sp.w, sp.s, sp.d, sp.nr_r),
                               {"la": la, "lb": lb, "sub": "VSS"}))
    for pin in PINS:
        cell.add_port(pin)
    return cell


def bias(mos: str = "mos_tt", s: LnaSizes | None = None) -> dict[str, float]:
    """Bench bias at MOS corner ``mos``, V (VDD, VB, VCAS, VAUX): VB and VAUX as the sizing
    set them at that corner (see lna_sizing)."""
    return (s or sized()).bias(mos)


def write(build_dir: Path, s: LnaSizes | None = None) -> tuple[Path, Path]:
    """Write lna.spice (LVS form) and lna.sim.spice (spiral models, rfmode=1) into
    ``build_dir``."""
    return emit_schematic(build(s), build_dir, MOS_SIM_PARAMS)


def main(argv: list[str]) -> int:
    out = Path(argv[1]) if len(argv) > 1 else Path("build") / NAME
    spice, sim = write(out)
    print(f"wrote {spice} and {sim}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
