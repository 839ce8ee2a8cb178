# Spiral ind_1n0

Run: `python -m dalnac.inductor.report --all --build build --lna-sizing build/lna_schematic/schematic.json` at commit debf309b80b8ff95b4e0db9b3a1efa1c8b7f7b04, 2026-12-18T13:11:21+00:00 (UTC), 2 cores.

The kit's inductor2 with w = 14 um, s = 2.1 um, d = 128.1 um, nr_r = 2 (drawn: inner diameter 128.100 um, outer 188.320 um across flats); sized by dalnac.designs.inductors (dalnac.inductor.sizing).

## Model beside its independent figures

Model: dalnac.inductor.model (closed forms from the drawn spiral and the kit's ITF; not a measurement). Q and L of the one-port at LA with LB and the substrate grounded; Q_series = omega L / R of the series branch alone.

| figure | model | independent | method |
|---|---|---|---|
| L at DC | 0.9999 nH (turns 0.9603, leads 0.02752, leads with turns 0.01214) | 1.009 nH (leads 0.02629) | filament solve (1250 filaments, 25 pieces) |
| R_dc | 1.073 ohm | 1.067 ohm | filament solve |
| R at 1 GHz | 1.23 ohm (eddy 6.5e-05) | 1.243 ohm (eddy 5.8e-05) | filament solve |
| R at 4 GHz | 1.675 ohm (eddy 0.001) | 1.797 ohm (eddy 0.00089) | filament solve |
| R at 10 GHz | 2.315 ohm (eddy 0.0065) | 2.548 ohm (eddy 0.0055) | filament solve |
| Q_series at 1 GHz | 5.01 | 5.004 | filament solve |
| Q_series at 4 GHz | 14.29 | 13.38 | filament solve |
| Q_series at 10 GHz | 25.5 | 23.19 | filament solve |
| Q at 1 GHz (one-port) | 4.99 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| Q at 4 GHz (one-port) | 13.46 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| Q at 10 GHz (one-port) | 19.12 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| self-resonance (one-port) | 31.62 GHz | - | its capacitance: C rows below; its arithmetic: the two-port check; the published reference below |
| C between the turns | 61.48 fF | 30.51 fF | kpex CC, 2 pieces |
| C to the silicon | 102.9 fF (area 55.35, fringe 47.6) | 109.9 fF | kpex CC |

Network: 6 sections, 7 R-L sections of the series ladder; the turns' capacitance as an LA-LB capacitor of equal energy 14.1 fF; 0 fF falls within one node.

## Checks

| check | model | reference | unit | error | limit | margin | method | verdict |
|---|---|---|---|---|---|---|---|---|
| L | 0.9999 | 1.009 | nH | -0.94% | 3% | +2.06% | filament solve of the drawn polygons (DC) | pass |
| L_lead | 0.02752 | 0.02629 | nH | +4.70% | 15% | +10.30% | filament solve: the two lead pieces' own L | pass |
| R_dc | 1.073 | 1.067 | ohm | +0.56% | 3% | +2.44% | filament solve (DC) | pass |
| R(1 GHz) | 1.23 | 1.243 | ohm | -1.05% | 10% | +8.95% | filament solve + its eddy loss | pass |
| R(4 GHz) | 1.675 | 1.797 | ohm | -6.74% | 10% | +3.26% | filament solve + its eddy loss | pass |
| R(10 GHz) | 2.315 | 2.548 | ohm | -9.14% | 10% | +0.86% | filament solve + its eddy loss | pass |
| C_turns | 61.48 | 30.51 | fF | +101.53% | 20% | -81.53% | kpex CC, copy cut once per turn | listed miss |
| C_sub | 102.9 | 109.9 | fF | -6.31% | 20% | +13.69% | kpex CC, copy cut once per turn | pass |
| L(4 GHz) | 0.9663 | 0.9663 | nH | +0.00% | 3% | +3.00% | ngspice .sp of the model's subcircuit | pass |
| Q(4 GHz) | 13.46 | 13.46 |  | +0.00% | 5% | +5.00% | ngspice .sp of the model's subcircuit | pass |
| f_SR | 31.62 | 31.61 | GHz | +0.01% | 5% | +4.99% | ngspice .sp of the model's subcircuit | pass |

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
