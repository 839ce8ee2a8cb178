"""ind_nmos: an inductively loaded common-source stage, the small cell that carries a spiral
through the whole flow (kit DRC and LVS, guard-ring rule, RC extraction with the spiral cut out
and its lumped model stitched back, a two-port .sp bench).

An sg13_lv_nmos array (NF fingers of FINGER_W_UM x L_UM, source tied to its guard ring) with
its drain (OUT) running up on Metal2 and through a via stack into the LA lead of an inductor2
spiral of about TARGET_NH; the LB lead is the supply pin VDD, the spiral's substrate terminal
VSS (the array's ring). Pins: IN (the gate, Metal2, left), OUT (the drain port above the
array, Metal2), VDD (the LB stub's end, TopMetal1), VSS (the source port below the array,
Metal2). The bench biases the gate through IN (bias()['IN']). Lengths in um.

The spiral comes from dalnac.inductor.sizing: the highest model Q at 4 GHz among spirals of
TARGET_NH within an outer diameter of MAX_OUTER_UM. The drain's routes, bars and cuts are sized
for ROUTE_CURRENT_A (a stated bound on the stage's DC current; the sim step reports the
supply current of both netlists).

    python -m dalnac.designs.ind_nmos [build_dir]   # writes the GDS and both netlists
"""
from __future__ import annotations

import functools
import sys
from pathlib import Path

from dalnac import pdk
from dalnac.inductor import sizing
from dalnac.layout import pcells, router
from dalnac.layout.cell import Cell
from dalnac.layout.inductor import STUB_UM, inductor_params, place_inductor
from dalnac.layout.tiler import nmos_array
from dalnac.netlist import emit

NAME = "ind_nmos"
PINS = ("IN", "OUT", "VDD", "VSS")
NF = 16
"""Active fingers of the array (plus one dummy at each end)."""
FINGER_W_UM = 2.0
L_UM = 0.13
TARGET_NH = 1.0
"""DC inductance the spiral is sized for, nH."""
MAX_OUTER_UM = 200.0
"""Largest outer diameter (across flats) of the spiral, um."""
VG_V = 0.72
"""Gate bias the bench applies at IN, V."""
ROUTE_CURRENT_A = 4e-3
"""DC current the drain and source routes, bars and cuts are sized for, A: a bound above the
stage's supply current at every corner combination of the specification (3.2 mA at mos_ff,
2.2 mA at the typical corner, by the bench's .op of the schematic simulation netlist;
tests/test_ind_nmos.py runs it at all 17)."""
DRAIN_RISE_UM = 12.0
"""From the array's drain port up to the bottom of the spiral's LA stub, um: keeps the array
(and its ring) out of the spiral's IND marker (an nmos straddling its edge fires PWB.e)."""

SIM = "two_port"
"""The flow's sim step for this cell: the two-port bench (dalnac.benches.stage_sp) on the
stitched and on the schematic simulation netlist, not the LNA core's benches."""
S21_TOL_DB = 0.3
"""Largest |S21| difference, stitched against schematic, at S21_CHECK_HZ that the sim step lets
pass, dB. Measured at the typical corner: -0.157 dB (stitched below schematic; -0.20 dB at 1 and
2 GHz). In copies of the stitched netlist: its wiring resistances alone (capacitors dropped)
give -0.238 dB, its capacitances alone (resistors shorted) +0.066 dB, neither (and no drawn
junction areas) 0.002 dB; the model's inductances doubled +3.83 dB (tests/test_ind_nmos.py)."""
S21_CHECK_HZ = 4e9
NOT_APPLICABLE = {
    "drift": "the drift gate's bench (dalnac.benches.drift, templates/op_nodes.j2) drives the "
             "LNA core's six pins: VB and VCAS sources, and IN terminated in 50 ohm to ground, "
             "which would hold this cell's gate (IN) at 0 V; the sim step compares the two "
             "netlists' operating points instead (supply current, V(OUT))",
    "judge": "the specification's rows are figures of the LNA (gain, NF, IIP3 over the band); "
             "this cell is a test stage for the stitched extraction, not the LNA",
}
"""Steps of the flow that do not apply to this cell, with the reason the flow records."""


@functools.cache
def spiral() -> sizing.Candidate:
    """The spiral's sizing (TARGET_NH, MAX_OUTER_UM); SizingError when none fits."""
    return sizing.size(TARGET_NH * 1e-9, max_outer_um=MAX_OUTER_UM)


def build() -> Cell:
    """Lay out the stage; see the module docstring."""
    sp = spiral()
    cell = Cell(NAME)
    m = nmos_array("M", NF, FINGER_W_UM, L_UM, s_side="bottom", s_to_ring=True, d_side="top",
                   current_a=ROUTE_CURRENT_A)
    ports = {p.name: p.box for p in m.pins}
    cell.merge(m, rename={"D": "OUT", "G": "IN", "S": "VSS", "B": "VSS"})
    params = inductor_params(NAME, sp.w, sp.s, sp.d, sp.nr_r)
    la_rel, _lb, _metal, _marker = pcells.inductor_leads(params)
    d = ports["D"]
    placed = place_inductor(cell, "L1", params, "OUT", "VDD", "VSS",
                            pdk.snap(d.cx - la_rel.cx), pdk.snap(d.cy + DRAIN_RISE_UM + STUB_UM))
    la = placed.la
    router.wire(cell, "Metal2", d.cx, d.cy, la.cx, la.cy, 1.0, "OUT", ROUTE_CURRENT_A,
                r_max_ohm=router.SIGNAL_R_BUDGET_OHM)
    router.via_stack(cell, la.cx, la.cy, "Metal2", "TopMetal1", "OUT", la.w, la.h,
                     ROUTE_CURRENT_A, r_max_ohm=router.SIGNAL_R_BUDGET_OHM)
    cell.add_pin("IN", "Metal2", ports["G"])
    cell.add_pin("OUT", "Metal2", d)
    cell.add_pin("VDD", "TopMetal1", placed.lb)
    cell.add_pin("VSS", "Metal2", ports["S"])
    router.check_shorts(cell, tuple(pdk.METALS) + ("TopMetal2",) + tuple(pdk.CUTS.values())
                        + ("TopVia2", "Cont"))
    return cell


def bias() -> dict[str, float]:
    """Bench bias, V: VDD (the kit's supply) and IN (the gate, through the bench's feed)."""
    return {"VDD": pdk.VDD_V, "IN": VG_V}


def main(argv: list[str]) -> int:
    out = Path(argv[1]) if len(argv) > 1 else Path("build") / NAME
    gds, spice = emit(build(), out)
    print(f"wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
