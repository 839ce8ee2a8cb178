# Spiral ind_ref

Run: `python -m dalnac.inductor.report --all --build build --lna-sizing build/lna_schematic/schematic.json` at commit debf309b80b8ff95b4e0db9b3a1efa1c8b7f7b04, 2026-12-18T13:12:06+00:00 (UTC), 2 cores.

The kit's inductor2 with w = 12 um, s = 3 um, d = 200 um, nr_r = 2 (drawn: inner diameter 200.000 um, outer 254.020 um across flats); sized by the published EM example's drawing (dalnac.inductor.reference).

## Model beside its independent figures

Model: dalnac.inductor.model (closed forms from the drawn spiral and the kit's ITF; not a measurement). Q and L of the one-port at LA with LB and the substrate grounded; Q_series = omega L / R of the series branch alone.

| figure | model | independent | method |
|---|---|---|---|
| L at DC | 1.69 nH (turns 1.652, leads 0.02795, leads with turns 0.009776) | 1.709 nH (leads 0.02679) | filament solve (1250 filaments, 25 pieces) |
| R_dc | 1.679 ohm | 1.673 ohm | filament solve |
| R at 1 GHz | 1.849 ohm (eddy 0.00021) | 1.85 ohm (eddy 0.00018) | filament solve |
| R at 4 GHz | 2.444 ohm (eddy 0.0033) | 2.511 ohm (eddy 0.0028) | filament solve |
| R at 10 GHz | 3.353 ohm (eddy 0.021) | 3.476 ohm (eddy 0.018) | filament solve |
| Q_series at 1 GHz | 5.683 | 5.749 | filament solve |
| Q_series at 4 GHz | 16.85 | 16.58 | filament solve |
| Q_series at 10 GHz | 30.39 | 29.59 | filament solve |
| Q at 1 GHz (one-port) | 5.633 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| Q at 4 GHz (one-port) | 14.61 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| Q at 10 GHz (one-port) | 15.84 | - | its losses: Q_series above; its arithmetic: the two-port check; the model on the kit's EM spiral: the published reference below |
| self-resonance (one-port) | 22.41 GHz | - | its capacitance: C rows below; its arithmetic: the two-port check; the published reference below |
| C between the turns | 63.22 fF | 29.66 fF | kpex CC, 2 pieces |
| C to the silicon | 128.4 fF (area 64.6, fringe 63.81) | 142.4 fF | kpex CC |

Network: 6 sections, 5 R-L sections of the series ladder; the turns' capacitance as an LA-LB capacitor of equal energy 14.8 fF; 0 fF falls within one node.

## Checks

| check | model | reference | unit | error | limit | margin | method | verdict |
|---|---|---|---|---|---|---|---|---|
| L | 1.69 | 1.709 | nH | -1.15% | 3% | +1.85% | filament solve of the drawn polygons (DC) | pass |
| L_lead | 0.02795 | 0.02679 | nH | +4.33% | 15% | +10.67% | filament solve: the two lead pieces' own L | pass |
| R_dc | 1.679 | 1.673 | ohm | +0.32% | 3% | +2.68% | filament solve (DC) | pass |
| R(1 GHz) | 1.849 | 1.85 | ohm | -0.03% | 10% | +9.97% | filament solve + its eddy loss | pass |
| R(4 GHz) | 2.444 | 2.511 | ohm | -2.66% | 10% | +7.34% | filament solve + its eddy loss | pass |
| R(10 GHz) | 3.353 | 3.476 | ohm | -3.55% | 10% | +6.45% | filament solve + its eddy loss | pass |
| C_turns | 63.22 | 29.66 | fF | +113.11% | 20% | -93.11% | kpex CC, copy cut once per turn | listed miss |
| C_sub | 128.4 | 142.4 | fF | -9.86% | 20% | +10.14% | kpex CC, copy cut once per turn | pass |
| L(4 GHz) | 1.688 | 1.688 | nH | -0.00% | 3% | +3.00% | ngspice .sp of the model's subcircuit | pass |
| Q(4 GHz) | 14.61 | 14.61 |  | +0.00% | 5% | +5.00% | ngspice .sp of the model's subcircuit | pass |
| f_SR | 22.41 | 22.4 | GHz | +0.01% | 5% | +4.99% | ngspice .sp of the model's subcircuit | pass |
| ref R_dc | 1.679 | 1.641 | ohm | +2.28% | 8% | +5.72% | published openEMS result of the kit's octagon (ind_ref) | pass |
| ref L(1 GHz) | 1.675 | 1.68 | nH | -0.31% | 5% | +4.69% | published openEMS result of the kit's octagon (ind_ref) | pass |
| ref Q(1 GHz) | 5.665 | 6.204 |  | -8.69% | 10% | +1.31% | published openEMS result of the kit's octagon (ind_ref) | pass |
| ref Q(4 GHz) | 16 | 17.31 |  | -7.60% | 15% | +7.40% | published openEMS result of the kit's octagon (ind_ref) | pass |
| ref Q(10 GHz) | 22.99 | 21.87 |  | +5.12% | 20% | +14.88% | published openEMS result of the kit's octagon (ind_ref) | pass |
| ref f_SR | 26.31 | 22.84 | GHz | +15.22% | 15% | -0.22% | published openEMS result of the kit's octagon (ind_ref) | listed miss |

error = model / reference - 1; margin = limit - |error|. Limits and their reasons: dalnac.inductor.checks and dalnac.inductor.reference. The ngspice rows compare the model's closed forms with its own subcircuit (the arithmetic and the SPICE form, not the physics).

Listed miss C_turns: kpex 0.6.12 halves the kit's TopMetal2 sidewall coefficient (its sidewall_and_fringe_extractor divides the pair coefficient by 2 twice): its turn-to-turn capacitance is below the sidewall's parallel plate alone.
Listed miss ref f_SR: the model's self-resonance of the kit's EM spiral is above the EM result by more than the limit stated in advance.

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
