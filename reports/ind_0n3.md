# Spiral ind_0n3

Run: `python -m dalnac.inductor.report --all --build build --lna-sizing build/lna_schematic/schematic.json` at commit debf309b80b8ff95b4e0db9b3a1efa1c8b7f7b04, 2026-12-18T13:11:10+00:00 (UTC), 2 cores.

The kit's inductor2 with w = 20 um, s = 2.1 um, d = 139.36 um, nr_r = 1 (drawn: inner diameter 139.360 um, outer 179.360 um across flats); sized by dalnac.designs.inductors (dalnac.inductor.sizing).

## Model beside its independent figures

Model: dalnac.inductor.model (closed forms from the drawn spiral and the kit's ITF; not a measurement). Q and L of the one-port at LA with LB and the substrate grounded; Q_series = omega L / R of the series branch alone.

| figure | model | independent | method |
|---|---|---|---|
| L at DC | 0.2997 nH (turns 0.2749, leads 0.01848, leads with turns 0.006287) | 0.2924 nH (leads 0.01648) | filament solve (550 filaments, 11 pieces) |
| R_dc | 0.3234 ohm | 0.3195 ohm | filament solve |
| R at 1 GHz | 0.3692 ohm (eddy 1.7e-05) | 0.3722 ohm (eddy 1.5e-05) | filament solve |
| R at 4 GHz | 0.5044 ohm (eddy 0.00026) | 0.5331 ohm (eddy 0.00024) | filament solve |
| R at 10 GHz | 0.7065 ohm (eddy 0.0017) | 0.7632 ohm (eddy 0.0015) | filament solve |
| Q_series at 1 GHz | 5.008 | 4.834 | filament solve |
| Q_series at 4 GHz | 14.24 | 13.04 | filament solve |
| Q_series at 10 GHz | 25.08 | 22.38 | filament solve |
| Q at 1 GHz (one-port) | 5.004 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| Q at 4 GHz (one-port) | 14.06 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| Q at 10 GHz (one-port) | 23.54 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| self-resonance (one-port) | 82.24 GHz | - | its capacitance: C rows below; its arithmetic: the two-port check; the published reference below |
| C between the turns | 3.798 fF | 0 fF | kpex CC, 1 pieces |
| C to the silicon | 72.74 fF (area 37.4, fringe 35.34) | 73.66 fF | kpex CC |

Network: 4 sections, 8 R-L sections of the series ladder; the turns' capacitance as an LA-LB capacitor of equal energy 3.29 fF; 0 fF falls within one node.

## Checks

| check | model | reference | unit | error | limit | margin | method | verdict |
|---|---|---|---|---|---|---|---|---|
| L | 0.2997 | 0.2924 | nH | +2.50% | 3% | +0.50% | filament solve of the drawn polygons (DC) | pass |
| L_lead | 0.01848 | 0.01648 | nH | +12.17% | 15% | +2.83% | filament solve: the two lead pieces' own L | pass |
| R_dc | 0.3234 | 0.3195 | ohm | +1.23% | 3% | +1.77% | filament solve (DC) | pass |
| R(1 GHz) | 0.3692 | 0.3722 | ohm | -0.81% | 10% | +9.19% | filament solve + its eddy loss | pass |
| R(4 GHz) | 0.5044 | 0.5331 | ohm | -5.38% | 10% | +4.62% | filament solve + its eddy loss | pass |
| R(10 GHz) | 0.7065 | 0.7632 | ohm | -7.42% | 10% | +2.58% | filament solve + its eddy loss | pass |
| C_sub | 72.74 | 73.66 | fF | -1.25% | 20% | +18.75% | kpex CC, copy cut once per turn | pass |
| L(4 GHz) | 0.2865 | 0.2865 | nH | +0.00% | 3% | +3.00% | ngspice .sp of the model's subcircuit | pass |
| Q(4 GHz) | 14.06 | 14.06 |  | -0.00% | 5% | +5.00% | ngspice .sp of the model's subcircuit | pass |
| f_SR | 82.24 | 82.22 | GHz | +0.02% | 5% | +4.98% | ngspice .sp of the model's subcircuit | pass |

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
