# Spiral ind_lna_LS2

Run: `python -m dalnac.inductor.report --all --build build --lna-sizing build/lna_schematic/schematic.json` at commit debf309b80b8ff95b4e0db9b3a1efa1c8b7f7b04, 2026-12-18T13:12:02+00:00 (UTC), 2 cores.

The kit's inductor2 with w = 2 um, s = 2.1 um, d = 15.91 um, nr_r = 1 (drawn: inner diameter 15.910 um, outer 19.910 um across flats); sized by the LNA sizing of the run 'python -m dalnac.lna_schematic --build build --corners full --before reports/lna_schematic.json' at commit 892d1253490d63ed80ab0e30748e4d4145c6e505 (build/lna_schematic/schematic.json).

## Model beside its independent figures

Model: dalnac.inductor.model (closed forms from the drawn spiral and the kit's ITF; not a measurement). Q and L of the one-port at LA with LB and the substrate grounded; Q_series = omega L / R of the series branch alone.

| figure | model | independent | method |
|---|---|---|---|
| L at DC | 0.04002 nH (turns 0.02294, leads 0.01551, leads with turns 0.001571) | 0.03928 nH (leads 0.01527) | filament solve (550 filaments, 11 pieces) |
| R_dc | 0.6559 ohm | 0.6425 ohm | filament solve |
| R at 1 GHz | 0.6569 ohm (eddy 6.3e-09) | 0.6436 ohm (eddy 1.2e-08) | filament solve |
| R at 4 GHz | 0.6719 ohm (eddy 1e-07) | 0.6594 ohm (eddy 1.9e-07) | filament solve |
| R at 10 GHz | 0.7434 ohm (eddy 6.3e-07) | 0.7358 ohm (eddy 1.1e-06) | filament solve |
| Q_series at 1 GHz | 0.3827 | 0.3834 | filament solve |
| Q_series at 4 GHz | 1.493 | 1.493 | filament solve |
| Q_series at 10 GHz | 3.338 | 3.306 | filament solve |
| Q at 1 GHz (one-port) | 0.3826 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| Q at 4 GHz (one-port) | 1.493 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| Q at 10 GHz (one-port) | 3.337 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| self-resonance (one-port) | 614.6 GHz | - | its capacitance: C rows below; its arithmetic: the two-port check; the published reference below |
| C between the turns | 2.529 fF | 0 fF | kpex CC, 1 pieces |
| C to the silicon | 6.057 fF (area 0.7589, fringe 5.298) | 6.857 fF | kpex CC |

Network: 4 sections, 4 R-L sections of the series ladder; the turns' capacitance as an LA-LB capacitor of equal energy 1.35 fF; 0 fF falls within one node.

## Checks

| check | model | reference | unit | error | limit | margin | method | verdict |
|---|---|---|---|---|---|---|---|---|
| L | 0.04002 | 0.03928 | nH | +1.88% | 3% | +1.12% | filament solve of the drawn polygons (DC) | pass |
| L_lead | 0.01551 | 0.01527 | nH | +1.59% | 15% | +13.41% | filament solve: the two lead pieces' own L | pass |
| R_dc | 0.6559 | 0.6425 | ohm | +2.09% | 3% | +0.91% | filament solve (DC) | pass |
| R(1 GHz) | 0.6569 | 0.6436 | ohm | +2.08% | 10% | +7.92% | filament solve + its eddy loss | pass |
| R(4 GHz) | 0.6719 | 0.6594 | ohm | +1.90% | 10% | +8.10% | filament solve + its eddy loss | pass |
| R(10 GHz) | 0.7434 | 0.7358 | ohm | +1.03% | 10% | +8.97% | filament solve + its eddy loss | pass |
| C_sub | 6.057 | 6.857 | fF | -11.66% | 20% | +8.34% | kpex CC, copy cut once per turn | pass |
| L(4 GHz) | 0.03991 | 0.03991 | nH | -0.00% | 3% | +3.00% | ngspice .sp of the model's subcircuit | pass |
| Q(4 GHz) | 1.493 | 1.493 |  | -0.00% | 5% | +5.00% | ngspice .sp of the model's subcircuit | pass |
| f_SR | 614.6 | 614.2 | GHz | +0.07% | 5% | +4.93% | ngspice .sp of the model's subcircuit | pass |

error = model / reference - 1; margin = limit - |error|. Limits and their reasons: dalnac.inductor.checks and dalnac.inductor.reference. The ngspice rows compare the model's closed forms with its own subcircuit (the arithmetic and the SPICE form, not the physics).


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
