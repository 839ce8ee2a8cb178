# LNA schematic (pre-layout): sizing, cross-checks, corners

Made by `python -m dalnac.lna_schematic --build build --corners full --before reports/lna_schematic.json` at commit 892d1253490d63ed80ab0e30748e4d4145c6e505 on 2026-12-18T12:30:30+00:00 (5 cores), corner set `full` (17 combinations).

Pre-layout figures of the schematic netlist (lna.sim.spice: the spirals' lumped model, MOS in the kit's RF form rfmode=1). The specification's rows are judged on the extracted LNA, which does not exist yet: every row stays in the list of unmet figures.

## Sizing (dalnac.designs.lna_sizing)

| item | value |
|---|---|
| M1 | 8 cells x 30 um (ng 15), L 0.13 um: 240 um |
| M2 | 8 cells x 30 um (ng 15), L 0.13 um: 240 um |
| MA | 4 cells x 28 um (ng 14), L 0.13 um: 112 um |
| RF | 1093 ohm (drawn 2 x 8.19 um) |
| CF | 0.9374 pF (drawn 24.945 x 24.945 um) |
| CIN | 5.144 pF (drawn 58.505 x 58.505 um) |
| CA | 2.059 pF (drawn 37 x 37 um) |
| COUT | 0.7007 pF (drawn 21.56 x 21.56 um) |
| RB | 4970 ohm (drawn 2 x 38.19 um) |
| RBA | 4970 ohm (drawn 2 x 38.19 um) |
| CCAS | 2.006 pF (drawn 36.515 x 36.515 um) |
| LG | 2.5222 nH, Q 11.9 at 4 GHz (w 8, s 2.1, d 142.51 um, 3 turns) |
| LD | 2.5235 nH, Q 11.9 at 4 GHz (w 8, s 2.1, d 142.57 um, 3 turns) |
| LS1 | 0.2803 nH, Q 13.7 at 4 GHz (w 20, s 2.1, d 131.31 um, 1 turns) |
| LS2 | 0.0400 nH, Q 1.5 at 4 GHz (w 2, s 2.1, d 15.91 um, 1 turns) |

Hand figures of the sizing (typical corner):

- Cgs per um 0.9269 fF/um; eq. (5) width for Q_in 1.8: 247.3 um; Q_in of the drawn device 1.855; eq. (6) f0 with the solved Ls + Lg 6.327 GHz (Rf, Cin and the auxiliary branch move the match: the solve puts Z_in = 50 ohm at 3.90 GHz)
- solved Ls 0.3206 nH, Lg 2.5239 nH, Ld 2.5251 nH, Rf 1100 ohm (worst hand |S11| -14.20 dB)
- auxiliary width: full in-phase cancellation would ask 252 um (need 0.1961 A/V^3 at g3 peak 0.9736 mA/V^3/um); drawn 112 um (cap 0.5 x the main width)

Bias and hand figures per MOS corner (VB at J1 = 34 uA/um, VAUX at the g3 cancellation point):

| MOS | VB/V | VAUX/V | I(M1)/mA | I(MA)/mA | g3 main/(A/V3) | g3 aux/(A/V3) | hand IIP3 main/pair/pair+fb (dBm) | hand S11 3.1/4.0/4.8 (dB) |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 0.6675 | 0.4909 | 8.160 | 0.470 | +0.007611 | +0.109 | 17.81 / 6.42 / 4.03 | -13.9/-36.8/-14.8 |
| mos_ss | 0.7230 | 0.5344 | 8.160 | 0.360 | -0.03723 | +0.1134 | 11.00 / 8.28 / 4.40 | -14.2/-32.7/-14.3 |
| mos_ff | 0.6086 | 0.4359 | 8.160 | 0.494 | +0.02234 | +0.1111 | 13.15 / 5.86 / 3.82 | -13.7/-39.2/-15.2 |
| mos_sf | 0.6954 | 0.5129 | 8.160 | 0.414 | -0.01422 | +0.1111 | 15.13 / 7.23 / 4.20 | -14.0/-35.2/-14.6 |
| mos_fs | 0.6381 | 0.4636 | 8.160 | 0.483 | +0.01569 | +0.1101 | 14.67 / 6.10 / 3.91 | -13.8/-38.7/-15.1 |

Device physics per um from the DC sweeps (one cell, VDS = V_X 0.35 V; g_k the Taylor coefficients of Id in Vgs, eqs. (41)-(42)):

| MOS | device | VGS/V | J/(uA/um) | g1/(mS/um) | g2/(mA/V2/um) | g3/(mA/V3/um) |
|---|---|---|---|---|---|---|
| mos_tt | main | 0.6675 | 34.000 | 0.2877 | 0.7334 | +0.0317 |
| mos_tt | aux | 0.4909 | 4.200 | 0.0689 | 0.4167 | +0.9731 |
| mos_ss | main | 0.7230 | 34.000 | 0.2867 | 0.6917 | -0.1551 |
| mos_ss | aux | 0.5344 | 3.212 | 0.0588 | 0.3965 | +1.0127 |
| mos_ff | main | 0.6086 | 34.000 | 0.2910 | 0.7616 | +0.0931 |
| mos_ff | aux | 0.4359 | 4.413 | 0.0714 | 0.4279 | +0.9920 |
| mos_sf | main | 0.6954 | 34.000 | 0.2875 | 0.7146 | -0.0593 |
| mos_sf | aux | 0.5129 | 3.696 | 0.0639 | 0.4070 | +0.9918 |
| mos_fs | main | 0.6381 | 34.000 | 0.2895 | 0.7486 | +0.0654 |
| mos_fs | aux | 0.4636 | 4.314 | 0.0702 | 0.4226 | +0.9828 |

## Cross-checks

Devices (two-tone at 100/110 MHz, 5 mV per tone, against sqrt(4/3 |g1/g3|) of the DC sweep; typical corner):

| device | VGS/V | VDS/V | A_IIP3 hand/dBV | two-tone/dBV | diff/dB | g1 ratio | g3 ratio | sign | verdict |
|---|---|---|---|---|---|---|---|---|---|
| main | 0.6675 | 0.350 | 10.827 | 10.827 | -0.0005 | 1.00000 | 1.0001 | same | pass |
| aux | 0.4909 | 0.350 | -10.250 | -10.248 | -0.0026 | 1.00000 | 1.0006 | same | pass |

Circuit, hand model against simulation:

S11 at mos_tt/res_typ/cap_typ (input impedance, hand lna_hand.z_in against .sp; limit 0.25 relative):

| f/GHz | Z hand/ohm | Z sim/ohm | relative distance |
|---|---|---|---|
| 3.1 | 43.92-18.46j | 41.16-15.68j | 0.0889 |
| 4 | 49.04+1.06j | 44.58+5.65j | 0.1424 |
| 4.8 | 43.87+16.11j | 40.89+22.96j | 0.1592 |

worst 0.1592: pass

Derivative superposition at mos_tt/res_typ/cap_typ: the auxiliary device adds +0.97 dB to IIP3 by hand and +0.72 dB in the two-tone bench (VAUX at the cancellation point against VAUX = 0): same sign: pass.

Hand figures beside the simulated ones at every corner run (hand: the corner's MOS point, resistors and capacitors at their typical values):

| corner | f/GHz | S11 hand/dB | S11 .sp/dB | S21 hand/dB | S21 .sp/dB |
|---|---|---|---|---|---|
| mos_tt/res_typ/cap_typ | 3.1 | -13.85 | -14.22 | 12.62 | 11.69 |
| mos_tt/res_typ/cap_typ | 4 | -36.80 | -21.66 | 13.73 | 12.55 |
| mos_tt/res_typ/cap_typ | 4.8 | -14.85 | -11.59 | 12.79 | 11.21 |
| mos_ss/res_bcs/cap_bcs | 3.1 | -14.22 | -14.44 | 12.16 | 10.76 |
| mos_ss/res_bcs/cap_bcs | 4 | -32.67 | -23.14 | 13.22 | 12.16 |
| mos_ss/res_bcs/cap_bcs | 4.8 | -14.28 | -12.64 | 12.18 | 11.09 |
| mos_ss/res_bcs/cap_wcs | 3.1 | -14.22 | -15.27 | 12.16 | 11.38 |
| mos_ss/res_bcs/cap_wcs | 4 | -32.67 | -23.18 | 13.22 | 11.98 |
| mos_ss/res_bcs/cap_wcs | 4.8 | -14.28 | -11.82 | 12.18 | 10.71 |
| mos_ss/res_wcs/cap_bcs | 3.1 | -14.22 | -12.42 | 12.16 | 11.31 |
| mos_ss/res_wcs/cap_bcs | 4 | -32.67 | -23.58 | 13.22 | 12.71 |
| mos_ss/res_wcs/cap_bcs | 4.8 | -14.28 | -12.43 | 12.18 | 11.43 |
| mos_ss/res_wcs/cap_wcs | 3.1 | -14.22 | -13.02 | 12.16 | 11.92 |
| mos_ss/res_wcs/cap_wcs | 4 | -32.67 | -21.90 | 13.22 | 12.47 |
| mos_ss/res_wcs/cap_wcs | 4.8 | -14.28 | -11.57 | 12.18 | 11.02 |
| mos_ff/res_bcs/cap_bcs | 3.1 | -13.75 | -15.23 | 12.93 | 11.25 |
| mos_ff/res_bcs/cap_bcs | 4 | -39.20 | -19.61 | 14.07 | 12.54 |
| mos_ff/res_bcs/cap_bcs | 4.8 | -15.16 | -11.70 | 13.19 | 11.40 |
| mos_ff/res_bcs/cap_wcs | 3.1 | -13.75 | -16.42 | 12.93 | 11.87 |
| mos_ff/res_bcs/cap_wcs | 4 | -39.20 | -19.86 | 14.07 | 12.37 |
| mos_ff/res_bcs/cap_wcs | 4.8 | -15.16 | -10.98 | 13.19 | 11.03 |
| mos_ff/res_wcs/cap_bcs | 3.1 | -13.75 | -13.15 | 12.93 | 11.81 |
| mos_ff/res_wcs/cap_bcs | 4 | -39.20 | -20.49 | 14.07 | 13.08 |
| mos_ff/res_wcs/cap_bcs | 4.8 | -15.16 | -11.52 | 13.19 | 11.73 |
| mos_ff/res_wcs/cap_wcs | 3.1 | -13.75 | -13.97 | 12.93 | 12.41 |
| mos_ff/res_wcs/cap_wcs | 4 | -39.20 | -19.70 | 14.07 | 12.85 |
| mos_ff/res_wcs/cap_wcs | 4.8 | -15.16 | -10.76 | 13.19 | 11.33 |
| mos_sf/res_bcs/cap_bcs | 3.1 | -14.01 | -14.66 | 12.42 | 10.90 |
| mos_sf/res_bcs/cap_bcs | 4 | -35.22 | -22.03 | 13.51 | 12.27 |
| mos_sf/res_bcs/cap_bcs | 4.8 | -14.64 | -12.37 | 12.52 | 11.17 |
| mos_sf/res_bcs/cap_wcs | 3.1 | -14.01 | -15.58 | 12.42 | 11.52 |
| mos_sf/res_bcs/cap_wcs | 4 | -35.22 | -22.15 | 13.51 | 12.09 |
| mos_sf/res_bcs/cap_wcs | 4.8 | -14.64 | -11.58 | 12.52 | 10.79 |
| mos_sf/res_wcs/cap_bcs | 3.1 | -14.01 | -12.61 | 12.42 | 11.45 |
| mos_sf/res_wcs/cap_bcs | 4 | -35.22 | -22.69 | 13.51 | 12.81 |
| mos_sf/res_wcs/cap_bcs | 4.8 | -14.64 | -12.16 | 12.52 | 11.51 |
| mos_sf/res_wcs/cap_wcs | 3.1 | -14.01 | -13.26 | 12.42 | 12.06 |
| mos_sf/res_wcs/cap_wcs | 4 | -35.22 | -21.31 | 13.51 | 12.57 |
| mos_sf/res_wcs/cap_wcs | 4.8 | -14.64 | -11.33 | 12.52 | 11.11 |
| mos_fs/res_bcs/cap_bcs | 3.1 | -13.78 | -15.04 | 12.79 | 11.14 |
| mos_fs/res_bcs/cap_bcs | 4 | -38.73 | -20.29 | 13.93 | 12.46 |
| mos_fs/res_bcs/cap_bcs | 4.8 | -15.07 | -11.90 | 13.02 | 11.33 |
| mos_fs/res_bcs/cap_wcs | 3.1 | -13.78 | -16.15 | 12.79 | 11.76 |
| mos_fs/res_bcs/cap_wcs | 4 | -38.73 | -20.51 | 13.93 | 12.28 |
| mos_fs/res_bcs/cap_wcs | 4.8 | -15.07 | -11.15 | 13.02 | 10.95 |
| mos_fs/res_wcs/cap_bcs | 3.1 | -13.78 | -12.97 | 12.79 | 11.70 |
| mos_fs/res_wcs/cap_bcs | 4 | -38.73 | -21.13 | 13.93 | 13.00 |
| mos_fs/res_wcs/cap_bcs | 4.8 | -15.07 | -11.71 | 13.02 | 11.66 |
| mos_fs/res_wcs/cap_wcs | 3.1 | -13.78 | -13.73 | 12.79 | 12.30 |
| mos_fs/res_wcs/cap_wcs | 4 | -38.73 | -20.19 | 13.93 | 12.76 |
| mos_fs/res_wcs/cap_wcs | 4.8 | -15.07 | -10.93 | 13.02 | 11.26 |

IIP3 at 4 GHz, hand (pair under feedback, eq. (40)) against the two-tone bench, every corner (the typical corner's difference is checked against 1.8 dB):

| corner | hand/dBm | two-tone/dBm | hand - sim/dB |
|---|---|---|---|
| mos_tt/res_typ/cap_typ | 4.03 | 3.78 | +0.25 |
| mos_ss/res_bcs/cap_bcs | 4.40 | 2.66 | +1.75 |
| mos_ss/res_bcs/cap_wcs | 4.40 | 2.65 | +1.76 |
| mos_ss/res_wcs/cap_bcs | 4.40 | 2.09 | +2.31 |
| mos_ss/res_wcs/cap_wcs | 4.40 | 2.15 | +2.25 |
| mos_ff/res_bcs/cap_bcs | 3.82 | 4.93 | -1.11 |
| mos_ff/res_bcs/cap_wcs | 3.82 | 5.22 | -1.40 |
| mos_ff/res_wcs/cap_bcs | 3.82 | 4.34 | -0.52 |
| mos_ff/res_wcs/cap_wcs | 3.82 | 4.65 | -0.84 |
| mos_sf/res_bcs/cap_bcs | 4.20 | 3.39 | +0.81 |
| mos_sf/res_bcs/cap_wcs | 4.20 | 3.43 | +0.76 |
| mos_sf/res_wcs/cap_bcs | 4.20 | 2.80 | +1.40 |
| mos_sf/res_wcs/cap_wcs | 4.20 | 2.92 | +1.28 |
| mos_fs/res_bcs/cap_bcs | 3.91 | 4.57 | -0.66 |
| mos_fs/res_bcs/cap_wcs | 3.91 | 4.72 | -0.81 |
| mos_fs/res_wcs/cap_bcs | 3.91 | 3.95 | -0.04 |
| mos_fs/res_wcs/cap_wcs | 3.91 | 4.18 | -0.27 |

## Figures per corner (pre-layout)

| corner | VB/V | VAUX/V | S21 min/dB | S11 max/dB | NF max/dB | IIP3/dBm | PDC/mW | K min | abs(Delta) max |
|---|---|---|---|---|---|---|---|---|---|
| mos_tt/res_typ/cap_typ | 0.6675 | 0.4909 | 11.21 | -11.59 | 3.03 | 3.78 | 9.42 | 1.567 | 0.963 |
| mos_ss/res_bcs/cap_bcs | 0.7230 | 0.5344 | 10.76 | -12.64 | 3.11 | 2.66 | 9.03 | 1.551 | 0.966 |
| mos_ss/res_bcs/cap_wcs | 0.7230 | 0.5344 | 10.71 | -11.82 | 3.14 | 2.65 | 9.03 | 1.548 | 0.958 |
| mos_ss/res_wcs/cap_bcs | 0.7230 | 0.5344 | 11.31 | -12.42 | 2.96 | 2.09 | 9.03 | 1.606 | 0.967 |
| mos_ss/res_wcs/cap_wcs | 0.7230 | 0.5344 | 11.02 | -11.57 | 2.98 | 2.15 | 9.03 | 1.604 | 0.960 |
| mos_ff/res_bcs/cap_bcs | 0.6086 | 0.4359 | 11.25 | -11.70 | 3.08 | 4.93 | 9.75 | 1.531 | 0.967 |
| mos_ff/res_bcs/cap_wcs | 0.6086 | 0.4359 | 11.03 | -10.98 | 3.11 | 5.22 | 9.75 | 1.528 | 0.959 |
| mos_ff/res_wcs/cap_bcs | 0.6086 | 0.4359 | 11.73 | -11.52 | 2.93 | 4.34 | 9.75 | 1.585 | 0.968 |
| mos_ff/res_wcs/cap_wcs | 0.6086 | 0.4359 | 11.33 | -10.76 | 2.95 | 4.65 | 9.75 | 1.583 | 0.960 |
| mos_sf/res_bcs/cap_bcs | 0.6954 | 0.5129 | 10.90 | -12.37 | 3.10 | 3.39 | 9.22 | 1.545 | 0.966 |
| mos_sf/res_bcs/cap_wcs | 0.6954 | 0.5129 | 10.79 | -11.58 | 3.13 | 3.43 | 9.22 | 1.542 | 0.958 |
| mos_sf/res_wcs/cap_bcs | 0.6954 | 0.5129 | 11.45 | -12.16 | 2.95 | 2.80 | 9.22 | 1.600 | 0.967 |
| mos_sf/res_wcs/cap_wcs | 0.6954 | 0.5129 | 11.11 | -11.33 | 2.97 | 2.92 | 9.22 | 1.598 | 0.960 |
| mos_fs/res_bcs/cap_bcs | 0.6381 | 0.4636 | 11.14 | -11.90 | 3.08 | 4.57 | 9.59 | 1.536 | 0.966 |
| mos_fs/res_bcs/cap_wcs | 0.6381 | 0.4636 | 10.95 | -11.15 | 3.11 | 4.72 | 9.59 | 1.533 | 0.959 |
| mos_fs/res_wcs/cap_bcs | 0.6381 | 0.4636 | 11.66 | -11.71 | 2.93 | 3.95 | 9.59 | 1.590 | 0.968 |
| mos_fs/res_wcs/cap_wcs | 0.6381 | 0.4636 | 11.26 | -10.93 | 2.96 | 4.18 | 9.59 | 1.588 | 0.960 |

Worst over the corners run, against the specification's rows (pre-layout):

| kind | row | worst | corner | f/GHz | limit | margin | pre-layout |
|---|---|---|---|---|---|---|---|
| binding | S21 | S21 10.71 | mos_ss/res_bcs/cap_wcs | 4.8 | >= 10 | +0.706 | holds pre-layout |
| binding | S11 | S11 -10.76 | mos_ff/res_wcs/cap_wcs | 4.8 | <= -10 | +0.759 | holds pre-layout |
| binding | NF | NF 3.137 | mos_ss/res_bcs/cap_wcs | 4.8 | <= 4 | +0.863 | holds pre-layout |
| binding | IIP3 | IIP3 2.09 | mos_ss/res_wcs/cap_bcs | 4 | >= -8 | +10.1 | holds pre-layout |
| binding | PDC | PDC 9.747 | mos_ff/res_bcs/cap_bcs | - | <= 12 | +2.25 | holds pre-layout |
| binding | K | K 1.528 | mos_ff/res_bcs/cap_wcs | 2.56 | > 1 | +0.528 | holds pre-layout |
|  |  | |Delta| 0.9678 | mos_ff/res_wcs/cap_bcs | 0.1 | < 1 | +0.0322 | holds pre-layout |
| stretch | S21_UWB | S21_UWB -6.776 | mos_ss/res_bcs/cap_bcs | 10.6 | >= 10 | -16.8 | MISSES pre-layout |
| stretch | S11_UWB | S11_UWB -0.7685 | mos_ff/res_wcs/cap_wcs | 10.6 | <= -10 | -9.23 | MISSES pre-layout |
| stretch | NF_LOW | NF_LOW 3.137 | mos_ss/res_bcs/cap_wcs | 4.8 | <= 2.5 | -0.637 | MISSES pre-layout |
| stretch | IIP3_HIGH | IIP3_HIGH 3.784 | mos_tt/res_typ/cap_typ | 4 | >= 5 | -1.22 | MISSES pre-layout |
| stretch | AREA | - | - | - | - | - | not measured (no layout area given (--area-mm2 not passed)) |

Each row before and after, against the run `python -m dalnac.lna_schematic --build build --corners full` at commit 814b3ae3c311d752ab4b9a44eb32127c32f3fb4c (corner set `full`; this run: `full`):

| row | before: worst | before: margin | after: worst | after: margin | margin change |
|---|---|---|---|---|---|
| S21 | S21 11.01 | +1.01 | S21 10.71 | +0.706 | -0.304 |
| S11 | S11 -10.64 | +0.635 | S11 -10.76 | +0.759 | +0.124 |
| NF | NF 2.941 | +1.06 | NF 3.137 | +0.863 | -0.197 |
| IIP3 | IIP3 2.035 | +10 | IIP3 2.09 | +10.1 | +0.1 |
| PDC | PDC 9.747 | +2.25 | PDC 9.747 | +2.25 | +0 |
| K | K 1.45 | +0.45 | K 1.528 | +0.528 | +0.078 |
| S21_UWB | S21_UWB -3.652 | -13.7 | S21_UWB -6.776 | -16.8 | -3.1 |
| S11_UWB | S11_UWB -1.039 | -8.96 | S11_UWB -0.7685 | -9.23 | -0.27 |
| NF_LOW | NF_LOW 2.941 | -0.441 | NF_LOW 3.137 | -0.637 | -0.196 |
| IIP3_HIGH | IIP3_HIGH 3.704 | -1.3 | IIP3_HIGH 3.784 | -1.22 | +0.08 |
| AREA | - | - | - | - | - |

## Auxiliary bias into strong inversion (typical corner, two-tone bench)

| VAUX/V | I(MA)/mA (sweep) | g3 aux/(A/V3) | IIP3/dBm |
|---|---|---|---|
| 0.4909 | 0.470 | +0.109 | 3.78 |
| 0.0000 | 0.000 | +0 | 3.06 |
| 0.6000 | 2.002 | +0.05641 | 2.76 |
| 0.7000 | 4.942 | -0.02251 | 1.24 |
| 0.8000 | 9.468 | -0.08018 | 0.26 |
| 0.9000 | 15.270 | -0.08752 | 0.80 |

Least IIP3 of the study: 0.26 dBm at VAUX 0.80 V, against the IIP3 row's -8 dBm.

## Cross-check failures

none

## Listed misses (in the list of unmet figures)

none
