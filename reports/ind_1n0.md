# Inductor cell ind_1n0

Run: `python -m dalnac.inductor.report ind_1n0 --build build` at commit 049e23ed74d3f39f2dae9001c79af1aac4e787d7, 2026-12-17T23:22:40+00:00 (UTC), 8 cores.

## Size

The kit's inductor2 with w = 14 um, s = 2.1 um, d = 126.39 um, nr_r = 2 (drawn: inner diameter 126.390 um, outer 186.610 um across flats). Sized by dalnac.inductor.sizing for L = 1 nH: the highest model Q at 4 GHz among spirals of outer diameter at most 200 um (searched: w 2-20 um in 19 steps, s 2.1 um, nr_r 1-6).

## Model (dalnac.inductor.model: closed forms from the drawn spiral and the kit's ITF; not a measurement)

| figure | value |
|---|---|
| L (DC, LA to LB at the PCell's pins) | 1 nH (turns 0.9713, leads 0.02877) |
| R_dc | 1.064 ohm (TopMetal2 0.7779, TopMetal1 0.1961, TopVia2 0.0898) |
| L at 4 GHz (Im Z11 / omega, LB grounded) | 1.009 nH |
| series R at 4 GHz (skin effect) | 1.144 ohm |
| Q at 4 GHz (Im Z11 / Re Z11, LB grounded) | 20.43 |
| self-resonance (Im Z11 falls through 0, LB grounded) | 43.91 GHz |
| Cs (LA-LB) | 1.782 fF |
| Cox (LA end, LB end) | 27.42, 28.38 fF |
| Rsi, Csi (each end) | 2609 ohm, 19.85 fF |

Not in the model: the cell's two TopMetal1 lead stubs from the PCell's pins to the middle of the cell's pins LA and LB (7 um each; together 3.2 pH by the model's bar expression, mutual not subtracted, and 18 mohm); the limits named in dalnac.inductor.model (no fringe or turn-to-turn capacitance, no proximity effect, no coupling to neighbours).

## Cross-checks

| check | model | reference | unit | error | limit | margin | method | verdict |
|---|---|---|---|---|---|---|---|---|
| L | 1 | 1.016 | nH | -1.59% | 10% | +8.41% | partial-inductance sum over the drawn centre line (dalnac.inductor.partial) | pass |
| R_dc | 1.064 | 1.064 | ohm | -0.02% | 5% | +4.98% | square count of the drawn polygons (dalnac.inductor.squares) | pass |
| L(4 GHz) | 1.009 | 1.009 | nH | -0.00% | 3% | +3.00% | ngspice .sp of the model's subcircuit (dalnac.inductor.twoport) | pass |
| Q(4 GHz) | 20.43 | 20.43 |  | -0.01% | 5% | +4.99% | ngspice .sp of the model's subcircuit (dalnac.inductor.twoport) | pass |
| f_SR | 43.91 | 43.91 | GHz | +0.00% | 5% | +5.00% | ngspice .sp of the model's subcircuit (dalnac.inductor.twoport) | pass |

error = model / reference - 1; margin = limit - |error| (negative: past the limit). L is compared with a partial-inductance sum over straight segments (it shares the straight-bar self-inductance the model uses for the leads, not the ring expression of the turns); R_dc with a square count of the drawn polygons (it shares the ITF's sheet and cut resistances, not the centre line). The ngspice rows compare the model's closed forms with its own subcircuit (the arithmetic and the SPICE form, not the physics). The run folder of the ngspice rows: build/ind_1n0/inductor_twoport.

Verdict: every cross-check within its limit.
