# Inductor cell ind_2n5

Run: `python -m dalnac.inductor.report ind_2n5 --build build` at commit 049e23ed74d3f39f2dae9001c79af1aac4e787d7, 2026-12-17T23:22:45+00:00 (UTC), 8 cores.

## Size

The kit's inductor2 with w = 8 um, s = 2.1 um, d = 138.69 um, nr_r = 3 (drawn: inner diameter 138.690 um, outer 195.130 um across flats). Sized by dalnac.inductor.sizing for L = 2.5 nH: the highest model Q at 4 GHz among spirals of outer diameter at most 200 um (searched: w 2-20 um in 19 steps, s 2.1 um, nr_r 1-6).

## Model (dalnac.inductor.model: closed forms from the drawn spiral and the kit's ITF; not a measurement)

| figure | value |
|---|---|
| L (DC, LA to LB at the PCell's pins) | 2.5 nH (turns 2.447, leads 0.0527) |
| R_dc | 2.954 ohm (TopMetal2 2.17, TopMetal1 0.3716, TopVia2 0.4125) |
| L at 4 GHz (Im Z11 / omega, LB grounded) | 2.552 nH |
| series R at 4 GHz (skin effect) | 3.174 ohm |
| Q at 4 GHz (Im Z11 / Re Z11, LB grounded) | 17.19 |
| self-resonance (Im Z11 falls through 0, LB grounded) | 28.65 GHz |
| Cs (LA-LB) | 1.39 fF |
| Cox (LA end, LB end) | 23.7, 23.7 fF |
| Rsi, Csi (each end) | 2495 ohm, 20.76 fF |

Not in the model: the cell's two TopMetal1 lead stubs from the PCell's pins to the middle of the cell's pins LA and LB (4 um each; together 1.8 pH by the model's bar expression, mutual not subtracted, and 18 mohm); the limits named in dalnac.inductor.model (no fringe or turn-to-turn capacitance, no proximity effect, no coupling to neighbours).

## Cross-checks

| check | model | reference | unit | error | limit | margin | method | verdict |
|---|---|---|---|---|---|---|---|---|
| L | 2.5 | 2.479 | nH | +0.85% | 10% | +9.15% | partial-inductance sum over the drawn centre line (dalnac.inductor.partial) | pass |
| R_dc | 2.954 | 2.954 | ohm | -0.02% | 5% | +4.98% | square count of the drawn polygons (dalnac.inductor.squares) | pass |
| L(4 GHz) | 2.552 | 2.552 | nH | -0.00% | 3% | +3.00% | ngspice .sp of the model's subcircuit (dalnac.inductor.twoport) | pass |
| Q(4 GHz) | 17.19 | 17.19 |  | -0.01% | 5% | +4.99% | ngspice .sp of the model's subcircuit (dalnac.inductor.twoport) | pass |
| f_SR | 28.65 | 28.65 | GHz | +0.00% | 5% | +5.00% | ngspice .sp of the model's subcircuit (dalnac.inductor.twoport) | pass |

error = model / reference - 1; margin = limit - |error| (negative: past the limit). L is compared with a partial-inductance sum over straight segments (it shares the straight-bar self-inductance the model uses for the leads, not the ring expression of the turns); R_dc with a square count of the drawn polygons (it shares the ITF's sheet and cut resistances, not the centre line). The ngspice rows compare the model's closed forms with its own subcircuit (the arithmetic and the SPICE form, not the physics). The run folder of the ngspice rows: build/ind_2n5/inductor_twoport.

Verdict: every cross-check within its limit.
