# Spiral ind_lna_LG

Run: `python -m dalnac.inductor.report --all --build build --lna-sizing build/lna_schematic/schematic.json` at commit debf309b80b8ff95b4e0db9b3a1efa1c8b7f7b04, 2026-12-18T13:11:40+00:00 (UTC), 2 cores.

The kit's inductor2 with w = 8 um, s = 2.1 um, d = 142.51 um, nr_r = 3 (drawn: inner diameter 142.510 um, outer 198.950 um across flats); sized by the LNA sizing of the run 'python -m dalnac.lna_schematic --build build --corners full --before reports/lna_schematic.json' at commit 892d1253490d63ed80ab0e30748e4d4145c6e505 (build/lna_schematic/schematic.json).

## Model beside its independent figures

Model: dalnac.inductor.model (closed forms from the drawn spiral and the kit's ITF; not a measurement). Q and L of the one-port at LA with LB and the substrate grounded; Q_series = omega L / R of the series branch alone.

| figure | model | independent | method |
|---|---|---|---|
| L at DC | 2.522 nH (turns 2.42, leads 0.05267, leads with turns 0.04911) | 2.543 nH (leads 0.05123) | filament solve (1950 filaments, 39 pieces) |
| R_dc | 3.006 ohm | 2.997 ohm | filament solve |
| R at 1 GHz | 3.217 ohm (eddy 0.00019) | 3.216 ohm (eddy 0.00017) | filament solve |
| R at 4 GHz | 4.287 ohm (eddy 0.003) | 4.422 ohm (eddy 0.0027) | filament solve |
| R at 10 GHz | 5.9 ohm (eddy 0.019) | 6.202 ohm (eddy 0.017) | filament solve |
| Q_series at 1 GHz | 4.895 | 4.943 | filament solve |
| Q_series at 4 GHz | 14.41 | 14.07 | filament solve |
| Q_series at 10 GHz | 25.83 | 24.71 | filament solve |
| Q at 1 GHz (one-port) | 4.837 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| Q at 4 GHz (one-port) | 11.92 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| Q at 10 GHz (one-port) | 8.877 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| self-resonance (one-port) | 14.5 GHz | - | its capacitance: C rows below; its arithmetic: the two-port check; the published reference below |
| C between the turns | 109.6 fF | 43.66 fF | kpex CC, 3 pieces |
| C to the silicon | 103.3 fF (area 47.59, fringe 55.71) | 117.9 fF | kpex CC |

Network: 8 sections, 6 R-L sections of the series ladder; the turns' capacitance as an LA-LB capacitor of equal energy 29 fF; 0 fF falls within one node.

## Checks

| check | model | reference | unit | error | limit | margin | method | verdict |
|---|---|---|---|---|---|---|---|---|
| L | 2.522 | 2.543 | nH | -0.80% | 3% | +2.20% | filament solve of the drawn polygons (DC) | pass |
| L_lead | 0.05267 | 0.05123 | nH | +2.81% | 15% | +12.19% | filament solve: the two lead pieces' own L | pass |
| R_dc | 3.006 | 2.997 | ohm | +0.28% | 3% | +2.72% | filament solve (DC) | pass |
| R(1 GHz) | 3.217 | 3.216 | ohm | +0.03% | 10% | +9.97% | filament solve + its eddy loss | pass |
| R(4 GHz) | 4.287 | 4.422 | ohm | -3.05% | 10% | +6.95% | filament solve + its eddy loss | pass |
| R(10 GHz) | 5.9 | 6.202 | ohm | -4.87% | 10% | +5.13% | filament solve + its eddy loss | pass |
| C_turns | 109.6 | 43.66 | fF | +151.12% | 20% | -131.12% | kpex CC, copy cut once per turn | listed miss |
| C_sub | 103.3 | 117.9 | fF | -12.39% | 20% | +7.61% | kpex CC, copy cut once per turn | pass |
| L(4 GHz) | 2.631 | 2.631 | nH | -0.00% | 3% | +3.00% | ngspice .sp of the model's subcircuit | pass |
| Q(4 GHz) | 11.92 | 11.92 |  | +0.00% | 5% | +5.00% | ngspice .sp of the model's subcircuit | pass |
| f_SR | 14.5 | 14.49 | GHz | +0.04% | 5% | +4.96% | ngspice .sp of the model's subcircuit | pass |

error = model / reference - 1; margin = limit - |error|. Limits and their reasons: dalnac.inductor.checks and dalnac.inductor.reference. The ngspice rows compare the model's closed forms with its own subcircuit (the arithmetic and the SPICE form, not the physics).

Listed miss C_turns: kpex 0.6.12 halves the kit's TopMetal2 sidewall coefficient (its sidewall_and_fringe_extractor divides the pair coefficient by 2 twice): its turn-to-turn capacitance is below the sidewall's parallel plate alone.

## The published reference

The model of the kit's published EM spiral (SG13_Octagon_L2n0, w 12 um, s 3 um, d 200 um, 2 turns; tests/fixtures/ihp_openems_octagon_l2n0) against the finest EM run, the one-port between the leads with the substrate open; limits stated before the comparison (dalnac.inductor.reference):

| figure | model | EM | unit | error | limit | EM runs' spread | verdict |
|---|---|---|---|---|---|---|---|
| R_dc | 1.679 | 1.641 | ohm | +2.28% | 8% | -4.9% .. -1.7% | pass |
| L(1 GHz) | 1.675 | 1.68 | nH | -0.31% | 5% | -0.1% .. +0.0% | pass |
| Q(1 GHz) | 5.665 | 6.204 |  | -8.69% | 10% | +0.5% .. +2.3% | pass |
| Q(4 GHz) | 16 | 17.31 |  | -7.60% | 15% | -7.2% .. -5.3% | pass |
| Q(10 GHz) | 22.99 | 21.87 |  | +5.12% | 20% | -6.3% .. -2.3% | pass |
| f_SR | 26.31 | 22.84 | GHz | +15.22% | 15% | -4.0% .. -0.3% | listed miss |

Verdict: every check within its limit or a listed miss.
