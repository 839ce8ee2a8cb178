# Spiral ind_lna_LS1

Run: `python -m dalnac.inductor.report --all --build build --lna-sizing build/lna_schematic/schematic.json` at commit d4b1e357598357f5500252684d70e4976babf724, 2026-12-18T12:01:09+00:00 (UTC), 2 cores.

The kit's inductor2 with w = 20 um, s = 2.1 um, d = 131.39 um, nr_r = 1 (drawn: inner diameter 131.390 um, outer 171.390 um across flats); sized by the LNA sizing of the run 'python -m dalnac.lna_schematic --build build --corners full --before reports/lna_schematic.json' at commit b6d8d36be64e4ff012412d8ea6acfadc2147d1ef (build/lna_schematic/schematic.json).

## Model beside its independent figures

Model: dalnac.inductor.model (closed forms from the drawn spiral and the kit's ITF; not a measurement). Q and L of the one-port at LA with LB and the substrate grounded; Q_series = omega L / R of the series branch alone.

| figure | model | independent | method |
|---|---|---|---|
| L at DC | 0.2805 nH (turns 0.2557, leads 0.01848, leads with turns 0.00636) | 0.2731 nH (leads 0.01648) | filament solve (550 filaments, 11 pieces) |
| R_dc | 0.3089 ohm | 0.3048 ohm | filament solve |
| R at 1 GHz | 0.3532 ohm (eddy 1.4e-05) | 0.3563 ohm (eddy 1.3e-05) | filament solve |
| R at 4 GHz | 0.4833 ohm (eddy 0.00022) | 0.5122 ohm (eddy 0.0002) | filament solve |
| R at 10 GHz | 0.6765 ohm (eddy 0.0014) | 0.7342 ohm (eddy 0.0012) | filament solve |
| Q_series at 1 GHz | 4.897 | 4.712 | filament solve |
| Q_series at 4 GHz | 13.89 | 12.64 | filament solve |
| Q_series at 10 GHz | 24.47 | 21.66 | filament solve |
| Q at 1 GHz (one-port) | 4.894 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| Q at 4 GHz (one-port) | 13.74 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| Q at 10 GHz (one-port) | 23.2 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| self-resonance (one-port) | 86.75 GHz | - | its capacitance: C rows below; its arithmetic: the two-port check; the published reference below |
| C between the turns | 3.798 fF | 0 fF | kpex CC, 1 pieces |
| C to the silicon | 69.37 fF (area 35.72, fringe 33.65) | 70.3 fF | kpex CC |

Network: 4 sections, 19 R-L sections of the series ladder; the turns' capacitance as an LA-LB capacitor of equal energy 3.26 fF; 0 fF falls within one node.

## Checks

| check | model | reference | unit | error | limit | margin | method | verdict |
|---|---|---|---|---|---|---|---|---|
| L | 0.2805 | 0.2731 | nH | +2.73% | 3% | +0.27% | filament solve of the drawn polygons (DC) | pass |
| L_lead | 0.01848 | 0.01648 | nH | +12.17% | 15% | +2.83% | filament solve: the two lead pieces' own L | pass |
| R_dc | 0.3089 | 0.3048 | ohm | +1.32% | 3% | +1.68% | filament solve (DC) | pass |
| R(1 GHz) | 0.3532 | 0.3563 | ohm | -0.88% | 10% | +9.12% | filament solve + its eddy loss | pass |
| R(4 GHz) | 0.4833 | 0.5122 | ohm | -5.64% | 10% | +4.36% | filament solve + its eddy loss | pass |
| R(10 GHz) | 0.6765 | 0.7342 | ohm | -7.86% | 10% | +2.14% | filament solve + its eddy loss | pass |
| C_sub | 69.37 | 70.3 | fF | -1.33% | 20% | +18.67% | kpex CC, copy cut once per turn | pass |
| L(4 GHz) | 0.2677 | 0.2677 | nH | -0.00% | 3% | +3.00% | ngspice .sp of the model's subcircuit | pass |
| Q(4 GHz) | 13.74 | 13.74 |  | -0.00% | 5% | +5.00% | ngspice .sp of the model's subcircuit | pass |
| f_SR | 86.75 | 86.73 | GHz | +0.02% | 5% | +4.98% | ngspice .sp of the model's subcircuit | pass |

error = model / reference - 1; margin = limit - |error|. Limits and their reasons: dalnac.inductor.checks and dalnac.inductor.reference. The ngspice rows compare the model's closed forms with its own subcircuit (the arithmetic and the SPICE form, not the physics).


## The published reference

The model of the kit's published EM spiral (SG13_Octagon_L2n0, w 12 um, s 3 um, d 200 um, 2 turns; tests/fixtures/ihp_openems_octagon_l2n0) against the finest EM run, the one-port between the leads with the substrate open; limits stated before the comparison (dalnac.inductor.reference):

| figure | model | EM | unit | error | limit | EM runs' spread | verdict |
|---|---|---|---|---|---|---|---|
| R_dc | 1.679 | 1.641 | ohm | +2.28% | 8% | -4.9% .. -1.7% | pass |
| L(1 GHz) | 1.675 | 1.68 | nH | -0.30% | 5% | -0.1% .. +0.0% | pass |
| Q(1 GHz) | 5.669 | 6.204 |  | -8.62% | 10% | +0.5% .. +2.3% | pass |
| Q(4 GHz) | 16.01 | 17.31 |  | -7.53% | 15% | -7.2% .. -5.3% | pass |
| Q(10 GHz) | 23.12 | 21.87 |  | +5.69% | 20% | -6.3% .. -2.3% | pass |
| f_SR | 26.27 | 22.84 | GHz | +15.03% | 15% | -4.0% .. -0.3% | listed miss |

Verdict: every check within its limit or a listed miss.
