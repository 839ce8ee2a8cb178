"""The kit's inductor2 spiral: its drawn geometry, a lumped model, sizing and cross-checks.

The model and what it is made of:
geometry: the PCell's TopMetal2, TopMetal1 and TopVia2 shapes read back with klayout.db.
path: the centre line of the drawn conductor from LA to LB, as straight segments.
inductance: the low-frequency L in closed forms (rings, the open turn, leads).
crowding: current crowding in the turns' cross-section (skin and proximity effect).
eddy: the eddy-current loss in the silicon.
series: the series branch at frequency as an R-L ladder.
capacitance: turn-to-turn, crossing and substrate capacitance from the ITF stack (fits to
    field2d, the two-dimensional field solve of the stack's cross-section).
model: the lumped network and its SPICE subcircuit.
sizing: w, s, d and nr_r for a target inductance, best Q at 4 GHz within an area.

Independent of the model (they import nothing of the above but pdk facts):
filament: a partial-element filament solve of the drawn polygons (L, R at frequency).
kpexcap: kpex on a copy of the drawn spiral cut once per turn (capacitance).
reference: the open kit's published EM result of an octagonal spiral.
twoport: the model's own subcircuit in ngspice, read with scikit-rf.

checks: the comparisons and their limits; report: one spiral's figures and checks.
"""
