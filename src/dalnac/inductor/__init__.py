"""The kit's inductor2 spiral: its drawn geometry, a lumped model, sizing and cross-checks.

geometry: the PCell's TopMetal2, TopMetal1 and TopVia2 shapes read back with klayout.db.
path: the centre line of the drawn conductor from LA to LB, as straight segments.
model: closed-form inductance, resistance and capacitances, and the SPICE subcircuit.
sizing: w, s, d and nr_r for a target inductance, best Q at 4 GHz within an area.
partial: inductance by a partial-inductance sum over the path (cross-check of model).
squares: DC resistance by a square count of the drawn polygons (cross-check of model).
twoport: the model's two-port in ngspice, read with scikit-rf (cross-check of model).
checks: the three cross-checks, each with its limit.
"""
