# Inductor cell ind_0n3

Run: `python -m dalnac.inductor.report ind_0n3 --build build` at commit 049e23ed74d3f39f2dae9001c79af1aac4e787d7, 2026-12-17T23:22:34+00:00 (UTC), 8 cores.

## Size

The kit's inductor2 with w = 20 um, s = 2.1 um, d = 134.47 um, nr_r = 1 (drawn: inner diameter 134.470 um, outer 174.470 um across flats). Sized by dalnac.inductor.sizing for L = 0.3 nH: the highest model Q at 4 GHz among spirals of outer diameter at most 200 um (searched: w 2-20 um in 19 steps, s 2.1 um, nr_r 1-6). w is the search's widest: a wider strip was not tried.

## Model (dalnac.inductor.model: closed forms from the drawn spiral and the kit's ITF; not a measurement)

| figure | value |
|---|---|
| L (DC, LA to LB at the PCell's pins) | 0.3 nH (turns 0.2807, leads 0.01933) |
| R_dc | 0.3145 ohm (TopMetal2 0.3145, TopMetal1 0, TopVia2 0) |
| L at 4 GHz (Im Z11 / omega, LB grounded) | 0.3003 nH |
| series R at 4 GHz (skin effect) | 0.3455 ohm |
| Q at 4 GHz (Im Z11 / Re Z11, LB grounded) | 21.49 |
| self-resonance (Im Z11 falls through 0, LB grounded) | 96.89 GHz |
| Cs (LA-LB) | 0 fF |
| Cox (LA end, LB end) | 18.18, 18.18 fF |
| Rsi, Csi (each end) | 2790 ohm, 18.56 fF |

Not in the model: the cell's two TopMetal2 lead stubs from the PCell's pins to the middle of the cell's pins LA and LB (10 um each; together 4.5 pH by the model's bar expression, mutual not subtracted, and 11 mohm); the limits named in dalnac.inductor.model (no fringe or turn-to-turn capacitance, no proximity effect, no coupling to neighbours).

## Cross-checks

| check | model | reference | unit | error | limit | margin | method | verdict |
|---|---|---|---|---|---|---|---|---|
| L | 0.3 | 0.2982 | nH | +0.61% | 10% | +9.39% | partial-inductance sum over the drawn centre line (dalnac.inductor.partial) | pass |
| R_dc | 0.3145 | 0.3145 | ohm | -0.02% | 5% | +4.98% | square count of the drawn polygons (dalnac.inductor.squares) | pass |
| L(4 GHz) | 0.3003 | 0.3003 | nH | -0.00% | 3% | +3.00% | ngspice .sp of the model's subcircuit (dalnac.inductor.twoport) | pass |
| Q(4 GHz) | 21.49 | 21.49 |  | -0.01% | 5% | +4.99% | ngspice .sp of the model's subcircuit (dalnac.inductor.twoport) | pass |
| f_SR | 96.89 | 96.89 | GHz | +0.00% | 5% | +5.00% | ngspice .sp of the model's subcircuit (dalnac.inductor.twoport) | pass |

error = model / reference - 1; margin = limit - |error| (negative: past the limit). L is compared with a partial-inductance sum over straight segments (it shares the straight-bar self-inductance the model uses for the leads, not the ring expression of the turns); R_dc with a square count of the drawn polygons (it shares the ITF's sheet and cut resistances, not the centre line). The ngspice rows compare the model's closed forms with its own subcircuit (the arithmetic and the SPICE form, not the physics). The run folder of the ngspice rows: build/ind_0n3/inductor_twoport.

Verdict: every cross-check within its limit.
