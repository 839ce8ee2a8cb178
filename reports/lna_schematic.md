# LNA schematic (pre-layout): sizing, cross-checks, corners

Made by `python -m dalnac.lna_schematic --build build --corners full` at commit 814b3ae3c311d752ab4b9a44eb32127c32f3fb4c on 2026-12-18T02:25:52+00:00 (8 cores), corner set `full` (17 combinations).

Pre-layout figures of the schematic netlist (lna.sim.spice: the spirals' lumped model, MOS in the kit's RF form rfmode=1). The specification's rows are judged on the extracted LNA, which does not exist yet: every row stays in the list of unmet figures.

## Sizing (dalnac.designs.lna_sizing)

| item | value |
|---|---|
| M1 | 8 cells x 30 um (ng 15), L 0.13 um: 240 um |
| M2 | 8 cells x 30 um (ng 15), L 0.13 um: 240 um |
| MA | 4 cells x 28 um (ng 14), L 0.13 um: 112 um |
| RF | 1193 ohm (drawn 2 x 8.96 um) |
| CF | 0.8596 pF (drawn 23.885 x 23.885 um) |
| CIN | 5.144 pF (drawn 58.505 x 58.505 um) |
| CA | 2.059 pF (drawn 37 x 37 um) |
| COUT | 0.7007 pF (drawn 21.56 x 21.56 um) |
| RB | 4970 ohm (drawn 2 x 38.19 um) |
| RBA | 4970 ohm (drawn 2 x 38.19 um) |
| CCAS | 2.006 pF (drawn 36.515 x 36.515 um) |
| LG | 2.6499 nH, Q 15.1 at 4 GHz (w 7, s 2.1, d 144.31 um, 3 turns) |
| LD | 2.5429 nH, Q 17.2 at 4 GHz (w 8, s 2.1, d 140.79 um, 3 turns) |
| LS1 | 0.3040 nH, Q 21.6 at 4 GHz (w 20, s 2.1, d 136.09 um, 1 turns) |
| LS2 | 0.0400 nH, Q 1.4 at 4 GHz (w 2, s 2.1, d 15.41 um, 1 turns) |

Hand figures of the sizing (typical corner):

- Cgs per um 0.9269 fF/um; eq. (5) width for Q_in 1.8: 247.3 um; Q_in of the drawn device 1.855; eq. (6) f0 with the solved Ls + Lg 6.167 GHz (Rf, Cin and the auxiliary branch move the match: the solve puts Z_in = 50 ohm at 3.90 GHz)
- solved Ls 0.3440 nH, Lg 2.6499 nH, Ld 2.5428 nH, Rf 1200 ohm (worst hand |S11| -14.09 dB)
- auxiliary width: full in-phase cancellation would ask 252 um (need 0.1961 A/V^3 at g3 peak 0.9736 mA/V^3/um); drawn 112 um (cap 0.5 x the main width)

Bias and hand figures per MOS corner (VB at J1 = 34 uA/um, VAUX at the g3 cancellation point):

| MOS | VB/V | VAUX/V | I(M1)/mA | I(MA)/mA | g3 main/(A/V3) | g3 aux/(A/V3) | hand IIP3 main/pair/pair+fb (dBm) | hand S11 3.1/4.0/4.8 (dB) |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 0.6675 | 0.4907 | 8.160 | 0.469 | +0.007611 | +0.109 | 17.58 / 6.19 / 3.66 | -14.2/-34.8/-14.8 |
| mos_ss | 0.7230 | 0.5342 | 8.160 | 0.359 | -0.03723 | +0.1134 | 10.78 / 8.07 / 4.04 | -14.7/-30.5/-14.2 |
| mos_ff | 0.6086 | 0.4357 | 8.160 | 0.493 | +0.02234 | +0.1111 | 12.90 / 5.61 / 3.43 | -14.0/-37.8/-15.1 |
| mos_sf | 0.6954 | 0.5128 | 8.160 | 0.413 | -0.01422 | +0.1111 | 14.91 / 7.00 / 3.82 | -14.4/-32.9/-14.6 |
| mos_fs | 0.6381 | 0.4634 | 8.160 | 0.482 | +0.01569 | +0.1101 | 14.43 / 5.86 / 3.53 | -14.1/-36.8/-15.0 |

Device physics per um from the DC sweeps (one cell, VDS = V_X 0.35 V; g_k the Taylor coefficients of Id in Vgs, eqs. (41)-(42)):

| MOS | device | VGS/V | J/(uA/um) | g1/(mS/um) | g2/(mA/V2/um) | g3/(mA/V3/um) |
|---|---|---|---|---|---|---|
| mos_tt | main | 0.6675 | 34.000 | 0.2877 | 0.7334 | +0.0317 |
| mos_tt | aux | 0.4907 | 4.188 | 0.0688 | 0.4162 | +0.9730 |
| mos_ss | main | 0.7230 | 34.000 | 0.2867 | 0.6917 | -0.1551 |
| mos_ss | aux | 0.5342 | 3.203 | 0.0587 | 0.3960 | +1.0126 |
| mos_ff | main | 0.6086 | 34.000 | 0.2910 | 0.7616 | +0.0931 |
| mos_ff | aux | 0.4357 | 4.399 | 0.0712 | 0.4273 | +0.9919 |
| mos_sf | main | 0.6954 | 34.000 | 0.2875 | 0.7146 | -0.0593 |
| mos_sf | aux | 0.5128 | 3.686 | 0.0638 | 0.4065 | +0.9918 |
| mos_fs | main | 0.6381 | 34.000 | 0.2895 | 0.7486 | +0.0654 |
| mos_fs | aux | 0.4634 | 4.302 | 0.0701 | 0.4221 | +0.9827 |

## Cross-checks

Devices (two-tone at 100/110 MHz, 5 mV per tone, against sqrt(4/3 |g1/g3|) of the DC sweep; typical corner):

| device | VGS/V | VDS/V | A_IIP3 hand/dBV | two-tone/dBV | diff/dB | g1 ratio | g3 ratio | sign | verdict |
|---|---|---|---|---|---|---|---|---|---|
| main | 0.6675 | 0.350 | 10.827 | 10.827 | -0.0005 | 1.00000 | 1.0001 | same | pass |
| aux | 0.4907 | 0.350 | -10.259 | -10.257 | -0.0026 | 1.00000 | 1.0006 | same | pass |

Circuit, hand model against simulation:

S11 at mos_tt/res_typ/cap_typ (input impedance, hand lna_hand.z_in against .sp; limit 0.25 relative):

| f/GHz | Z hand/ohm | Z sim/ohm | relative distance |
|---|---|---|---|
| 3.1 | 44.79-18.12j | 41.88-14.89j | 0.0978 |
| 4 | 49.67+1.77j | 45.11+6.91j | 0.1505 |
| 4.8 | 43.94+16.30j | 41.02+23.59j | 0.1659 |

worst 0.1659: pass

Derivative superposition at mos_tt/res_typ/cap_typ: the auxiliary device adds +0.96 dB to IIP3 by hand and +0.75 dB in the two-tone bench (VAUX at the cancellation point against VAUX = 0): same sign: pass.

Hand figures beside the simulated ones at every corner run (hand: the corner's MOS point, resistors and capacitors at their typical values):

| corner | f/GHz | S11 hand/dB | S11 .sp/dB | S21 hand/dB | S21 .sp/dB |
|---|---|---|---|---|---|
| mos_tt/res_typ/cap_typ | 3.1 | -14.19 | -14.79 | 13.08 | 12.15 |
| mos_tt/res_typ/cap_typ | 4 | -34.85 | -21.03 | 14.13 | 12.94 |
| mos_tt/res_typ/cap_typ | 4.8 | -14.78 | -11.42 | 13.10 | 11.52 |
| mos_ss/res_bcs/cap_bcs | 3.1 | -14.66 | -14.99 | 12.61 | 11.23 |
| mos_ss/res_bcs/cap_bcs | 4 | -30.50 | -21.95 | 13.61 | 12.59 |
| mos_ss/res_bcs/cap_bcs | 4.8 | -14.21 | -12.44 | 12.48 | 11.44 |
| mos_ss/res_bcs/cap_wcs | 3.1 | -14.66 | -15.90 | 12.61 | 11.85 |
| mos_ss/res_bcs/cap_wcs | 4 | -30.50 | -22.46 | 13.61 | 12.36 |
| mos_ss/res_bcs/cap_wcs | 4.8 | -14.21 | -11.67 | 12.48 | 11.01 |
| mos_ss/res_wcs/cap_bcs | 3.1 | -14.66 | -12.83 | 12.61 | 11.77 |
| mos_ss/res_wcs/cap_bcs | 4 | -30.50 | -23.20 | 13.61 | 13.12 |
| mos_ss/res_wcs/cap_bcs | 4.8 | -14.21 | -12.25 | 12.48 | 11.77 |
| mos_ss/res_wcs/cap_wcs | 3.1 | -14.66 | -13.48 | 12.61 | 12.37 |
| mos_ss/res_wcs/cap_wcs | 4 | -30.50 | -22.03 | 13.61 | 12.83 |
| mos_ss/res_wcs/cap_wcs | 4.8 | -14.21 | -11.45 | 12.48 | 11.32 |
| mos_ff/res_bcs/cap_bcs | 3.1 | -14.03 | -15.88 | 13.40 | 11.71 |
| mos_ff/res_bcs/cap_bcs | 4 | -37.83 | -18.75 | 14.48 | 12.95 |
| mos_ff/res_bcs/cap_bcs | 4.8 | -15.10 | -11.50 | 13.51 | 11.74 |
| mos_ff/res_bcs/cap_wcs | 3.1 | -14.03 | -17.24 | 13.40 | 12.32 |
| mos_ff/res_bcs/cap_wcs | 4 | -37.83 | -19.22 | 14.48 | 12.73 |
| mos_ff/res_bcs/cap_wcs | 4.8 | -15.10 | -10.83 | 13.51 | 11.32 |
| mos_ff/res_wcs/cap_bcs | 3.1 | -14.03 | -13.65 | 13.40 | 12.26 |
| mos_ff/res_wcs/cap_bcs | 4 | -37.83 | -19.86 | 14.48 | 13.48 |
| mos_ff/res_wcs/cap_bcs | 4.8 | -15.10 | -11.34 | 13.51 | 12.05 |
| mos_ff/res_wcs/cap_wcs | 3.1 | -14.03 | -14.56 | 13.40 | 12.86 |
| mos_ff/res_wcs/cap_wcs | 4 | -37.83 | -19.43 | 14.48 | 13.19 |
| mos_ff/res_wcs/cap_wcs | 4.8 | -15.10 | -10.64 | 13.51 | 11.61 |
| mos_sf/res_bcs/cap_bcs | 3.1 | -14.39 | -15.24 | 12.87 | 11.37 |
| mos_sf/res_bcs/cap_bcs | 4 | -32.90 | -20.94 | 13.90 | 12.69 |
| mos_sf/res_bcs/cap_bcs | 4.8 | -14.57 | -12.16 | 12.83 | 11.52 |
| mos_sf/res_bcs/cap_wcs | 3.1 | -14.39 | -16.25 | 12.87 | 11.99 |
| mos_sf/res_bcs/cap_wcs | 4 | -32.90 | -21.45 | 13.90 | 12.46 |
| mos_sf/res_bcs/cap_wcs | 4.8 | -14.57 | -11.43 | 12.83 | 11.10 |
| mos_sf/res_wcs/cap_bcs | 3.1 | -14.39 | -13.04 | 12.87 | 11.91 |
| mos_sf/res_wcs/cap_bcs | 4 | -32.90 | -22.17 | 13.90 | 13.22 |
| mos_sf/res_wcs/cap_bcs | 4.8 | -14.57 | -11.99 | 12.83 | 11.85 |
| mos_sf/res_wcs/cap_wcs | 3.1 | -14.39 | -13.76 | 12.87 | 12.51 |
| mos_sf/res_wcs/cap_wcs | 4 | -32.90 | -21.27 | 13.90 | 12.93 |
| mos_sf/res_wcs/cap_wcs | 4.8 | -14.57 | -11.21 | 12.83 | 11.40 |
| mos_fs/res_bcs/cap_bcs | 3.1 | -14.09 | -15.67 | 13.26 | 11.60 |
| mos_fs/res_bcs/cap_bcs | 4 | -36.82 | -19.37 | 14.32 | 12.87 |
| mos_fs/res_bcs/cap_bcs | 4.8 | -15.01 | -11.69 | 13.33 | 11.67 |
| mos_fs/res_bcs/cap_wcs | 3.1 | -14.09 | -16.92 | 13.26 | 12.22 |
| mos_fs/res_bcs/cap_wcs | 4 | -36.82 | -19.85 | 14.32 | 12.65 |
| mos_fs/res_bcs/cap_wcs | 4.8 | -15.01 | -11.00 | 13.33 | 11.25 |
| mos_fs/res_wcs/cap_bcs | 3.1 | -14.09 | -13.45 | 13.26 | 12.15 |
| mos_fs/res_wcs/cap_bcs | 4 | -36.82 | -20.52 | 14.32 | 13.40 |
| mos_fs/res_wcs/cap_bcs | 4.8 | -15.01 | -11.53 | 13.33 | 11.99 |
| mos_fs/res_wcs/cap_wcs | 3.1 | -14.09 | -14.29 | 13.26 | 12.75 |
| mos_fs/res_wcs/cap_wcs | 4 | -36.82 | -19.97 | 14.32 | 13.11 |
| mos_fs/res_wcs/cap_wcs | 4.8 | -15.01 | -10.80 | 13.33 | 11.54 |

IIP3 at 4 GHz, hand (pair under feedback, eq. (40)) against the two-tone bench, every corner (the typical corner's difference is checked against 1.8 dB):

| corner | hand/dBm | two-tone/dBm | hand - sim/dB |
|---|---|---|---|
| mos_tt/res_typ/cap_typ | 3.66 | 3.70 | -0.05 |
| mos_ss/res_bcs/cap_bcs | 4.04 | 2.59 | +1.45 |
| mos_ss/res_bcs/cap_wcs | 4.04 | 2.62 | +1.42 |
| mos_ss/res_wcs/cap_bcs | 4.04 | 2.03 | +2.00 |
| mos_ss/res_wcs/cap_wcs | 4.04 | 2.13 | +1.91 |
| mos_ff/res_bcs/cap_bcs | 3.43 | 4.80 | -1.37 |
| mos_ff/res_bcs/cap_wcs | 3.43 | 5.12 | -1.68 |
| mos_ff/res_wcs/cap_bcs | 3.43 | 4.17 | -0.74 |
| mos_ff/res_wcs/cap_wcs | 3.43 | 4.57 | -1.13 |
| mos_sf/res_bcs/cap_bcs | 3.82 | 3.30 | +0.53 |
| mos_sf/res_bcs/cap_wcs | 3.82 | 3.39 | +0.43 |
| mos_sf/res_wcs/cap_bcs | 3.82 | 2.72 | +1.10 |
| mos_sf/res_wcs/cap_wcs | 3.82 | 2.89 | +0.93 |
| mos_fs/res_bcs/cap_bcs | 3.53 | 4.42 | -0.89 |
| mos_fs/res_bcs/cap_wcs | 3.53 | 4.64 | -1.11 |
| mos_fs/res_wcs/cap_bcs | 3.53 | 3.81 | -0.28 |
| mos_fs/res_wcs/cap_wcs | 3.53 | 4.16 | -0.63 |

## Figures per corner (pre-layout)

| corner | VB/V | VAUX/V | S21 min/dB | S11 max/dB | NF max/dB | IIP3/dBm | PDC/mW | K min | abs(Delta) max |
|---|---|---|---|---|---|---|---|---|---|
| mos_tt/res_typ/cap_typ | 0.6675 | 0.4907 | 11.52 | -11.42 | 2.84 | 3.70 | 9.42 | 1.484 | 0.963 |
| mos_ss/res_bcs/cap_bcs | 0.7230 | 0.5342 | 11.23 | -12.44 | 2.91 | 2.59 | 9.03 | 1.467 | 0.966 |
| mos_ss/res_bcs/cap_wcs | 0.7230 | 0.5342 | 11.01 | -11.67 | 2.94 | 2.62 | 9.03 | 1.463 | 0.958 |
| mos_ss/res_wcs/cap_bcs | 0.7230 | 0.5342 | 11.77 | -12.25 | 2.77 | 2.03 | 9.03 | 1.516 | 0.967 |
| mos_ss/res_wcs/cap_wcs | 0.7230 | 0.5342 | 11.32 | -11.45 | 2.79 | 2.13 | 9.03 | 1.514 | 0.960 |
| mos_ff/res_bcs/cap_bcs | 0.6086 | 0.4357 | 11.71 | -11.50 | 2.89 | 4.80 | 9.75 | 1.453 | 0.966 |
| mos_ff/res_bcs/cap_wcs | 0.6086 | 0.4357 | 11.32 | -10.83 | 2.92 | 5.12 | 9.75 | 1.450 | 0.959 |
| mos_ff/res_wcs/cap_bcs | 0.6086 | 0.4357 | 12.05 | -11.34 | 2.74 | 4.17 | 9.75 | 1.502 | 0.968 |
| mos_ff/res_wcs/cap_wcs | 0.6086 | 0.4357 | 11.61 | -10.64 | 2.77 | 4.57 | 9.75 | 1.500 | 0.960 |
| mos_sf/res_bcs/cap_bcs | 0.6954 | 0.5128 | 11.37 | -12.16 | 2.90 | 3.30 | 9.22 | 1.463 | 0.966 |
| mos_sf/res_bcs/cap_wcs | 0.6954 | 0.5128 | 11.10 | -11.43 | 2.93 | 3.39 | 9.22 | 1.460 | 0.959 |
| mos_sf/res_wcs/cap_bcs | 0.6954 | 0.5128 | 11.85 | -11.99 | 2.76 | 2.72 | 9.22 | 1.512 | 0.967 |
| mos_sf/res_wcs/cap_wcs | 0.6954 | 0.5128 | 11.40 | -11.21 | 2.78 | 2.89 | 9.22 | 1.510 | 0.960 |
| mos_fs/res_bcs/cap_bcs | 0.6381 | 0.4634 | 11.60 | -11.69 | 2.89 | 4.42 | 9.59 | 1.456 | 0.966 |
| mos_fs/res_bcs/cap_wcs | 0.6381 | 0.4634 | 11.25 | -11.00 | 2.92 | 4.64 | 9.59 | 1.453 | 0.959 |
| mos_fs/res_wcs/cap_bcs | 0.6381 | 0.4634 | 11.99 | -11.53 | 2.75 | 3.81 | 9.59 | 1.505 | 0.968 |
| mos_fs/res_wcs/cap_wcs | 0.6381 | 0.4634 | 11.54 | -10.80 | 2.77 | 4.16 | 9.59 | 1.503 | 0.960 |

Worst over the corners run, against the specification's rows (pre-layout):

| kind | row | worst | corner | f/GHz | limit | margin | pre-layout |
|---|---|---|---|---|---|---|---|
| binding | S21 | S21 11.01 | mos_ss/res_bcs/cap_wcs | 4.8 | >= 10 | +1.01 | holds pre-layout |
| binding | S11 | S11 -10.64 | mos_ff/res_wcs/cap_wcs | 4.8 | <= -10 | +0.635 | holds pre-layout |
| binding | NF | NF 2.941 | mos_ss/res_bcs/cap_wcs | 4.8 | <= 4 | +1.06 | holds pre-layout |
| binding | IIP3 | IIP3 2.035 | mos_ss/res_wcs/cap_bcs | 4 | >= -8 | +10 | holds pre-layout |
| binding | PDC | PDC 9.747 | mos_ff/res_bcs/cap_bcs | - | <= 12 | +2.25 | holds pre-layout |
| binding | K | K 1.45 | mos_ff/res_bcs/cap_wcs | 2.61 | > 1 | +0.45 | holds pre-layout |
|  |  | |Delta| 0.9678 | mos_ff/res_wcs/cap_bcs | 0.1 | < 1 | +0.0322 | holds pre-layout |
| stretch | S21_UWB | S21_UWB -3.652 | mos_ss/res_bcs/cap_bcs | 10.6 | >= 10 | -13.7 | MISSES pre-layout |
| stretch | S11_UWB | S11_UWB -1.039 | mos_ff/res_wcs/cap_wcs | 10.6 | <= -10 | -8.96 | MISSES pre-layout |
| stretch | NF_LOW | NF_LOW 2.941 | mos_ss/res_bcs/cap_wcs | 4.8 | <= 2.5 | -0.441 | MISSES pre-layout |
| stretch | IIP3_HIGH | IIP3_HIGH 3.704 | mos_tt/res_typ/cap_typ | 4 | >= 5 | -1.3 | MISSES pre-layout |
| stretch | AREA | - | - | - | - | - | not measured (no layout area given (--area-mm2 not passed)) |

## Auxiliary bias into strong inversion (typical corner, two-tone bench)

| VAUX/V | I(MA)/mA (sweep) | g3 aux/(A/V3) | IIP3/dBm |
|---|---|---|---|
| 0.4907 | 0.469 | +0.109 | 3.70 |
| 0.0000 | 0.000 | +0 | 2.95 |
| 0.6000 | 2.002 | +0.05641 | 2.63 |
| 0.7000 | 4.942 | -0.02251 | 1.05 |
| 0.8000 | 9.468 | -0.08018 | 0.04 |
| 0.9000 | 15.270 | -0.08752 | 0.59 |

Least IIP3 of the study: 0.04 dBm at VAUX 0.80 V, against the IIP3 row's -8 dBm.

## Cross-check failures

none

## Listed misses (in the list of unmet figures)

none
