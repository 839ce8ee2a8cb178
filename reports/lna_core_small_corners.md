# lna_core_small: flow report

Run: `python -m dalnac.flow lna_core_small --corners full` finished 2026-12-17T11:46:42+00:00 (UTC). Figures below come from that run.

| step | what ran | verdict | time (s) | result |
|---|---|---|---|---|
| gen | generate GDS and netlist from one Cell object | PASS | 2.1 | 121 devices, 179.0 x 83.9 um (0.0150 mm2), pins IN OUT VDD VSS VB VCAS |
| drc | kit KLayout DRC, all tables + extra + antenna rules, no density | PASS | 49.1 | 0 violation(s) |
| lvs | kit KLayout LVS (deep), cell wrapped in a positional parent; verdict from .lvsdb | PASS | 11.0 | match (wrapped in a positional parent, device sizes compared) |
| guard | dalnac guard-ring rule (KLayout Python) | PASS | 0.1 | 2 array(s) checked, all in closed rings |
| pex | klayout-pex 2.5D extraction, --blackbox True | PASS | 39.1 | C(IN) = 13.22 fF, C(OUT) = 30.09 fF |
| sim | ngspice benches on the extracted netlist (.sp, .noise, two-tone .tran, .op) | PASS | 1844.5 | 17 corners simulated on the extracted netlist |
| judge | judge against the specification; met-record regression check | PASS | 0.6 | judged; no regression of a met row |

## Sign-off

- DRC count: 0 (report lna_core_small_lna_core_small_full.lyrdb)
- LVS: PASS; match (wrapped in a positional parent, device sizes compared)
- Guard-ring rule:

```
guard-ring rule: 2 array(s) checked
  nmos array at (0.000,0.000)-(29.880,2.000) um, 58 gate(s): PASS - closed ptap ring with Metal1 and 347 contacts
  nmos array at (0.000,6.020)-(29.880,8.020) um, 58 gate(s): PASS - closed ptap ring with Metal1 and 347 contacts
guard-ring rule: PASS
```
- Extracted capacitance (kpex 2.5D, to ground plus coupling): IN 13.22 fF, OUT 30.09 fF

## Not run here

- DRC density and fill rules: judged only on a finished tile (the issue's rule); a lone cell always fails them.
- Monte Carlo (the specification's 30 CI / 300 full samples): not built yet.
- Corners: all 17 combinations ran.
- Post-layout resistance: kpex ran in capacitance-only (CC) mode; wire resistance is not in the simulated netlist.

## Figures

# dalnac judge

Cell lna_core_small, 17 corners: mos_tt/res_typ/cap_typ, mos_ss/res_bcs/cap_bcs, mos_ss/res_bcs/cap_wcs, mos_ss/res_wcs/cap_bcs, mos_ss/res_wcs/cap_wcs, mos_ff/res_bcs/cap_bcs, mos_ff/res_bcs/cap_wcs, mos_ff/res_wcs/cap_bcs, mos_ff/res_wcs/cap_wcs, mos_sf/res_bcs/cap_bcs, mos_sf/res_bcs/cap_wcs, mos_sf/res_wcs/cap_bcs, mos_sf/res_wcs/cap_wcs, mos_fs/res_bcs/cap_bcs, mos_fs/res_bcs/cap_wcs, mos_fs/res_wcs/cap_bcs, mos_fs/res_wcs/cap_wcs

| row | worst | unit | corner | f/GHz | limit | margin | status |
|---|---|---|---|---|---|---|---|
| S21 | -5.781 | dB | mos_ss/res_bcs/cap_wcs | 4.8 | >= 10 | -15.78 | missed |
| S11 | -10.56 | dB | mos_ff/res_wcs/cap_bcs | 4.8 | <= -10 | +0.5594 | met |
| NF | 9.866 | dB | mos_ss/res_bcs/cap_wcs | 4.8 | <= 4 | -5.866 | missed |
| IIP3 | 0.7263 | dBm | mos_ff/res_wcs/cap_wcs | 4 | >= -8 | +8.726 | met |
| PDC | 9.706 | mW | mos_ff/res_bcs/cap_bcs | - | <= 12 | +2.294 | met |
| K | 1.443 |  | mos_fs/res_wcs/cap_wcs | 0.14 | > 1 | +0.4428 | met |
|  | \|Delta\| 0.3434 |  | mos_ff/res_wcs/cap_bcs | 20 | < 1 | +0.6566 |  |
| S21_UWB | -6.353 | dB | mos_ss/res_bcs/cap_wcs | 10.6 | >= 10 | -16.35 | missed |
| S11_UWB | -6.76 | dB | mos_ff/res_wcs/cap_bcs | 10.6 | <= -10 | -3.24 | missed |
| NF_LOW | 9.866 | dB | mos_ss/res_bcs/cap_wcs | 4.8 | <= 2.5 | -7.366 | missed |
| IIP3_HIGH | 3.036 | dBm | mos_tt/res_typ/cap_typ | 4 | >= 5 | -1.964 | missed |
| AREA | 0.01502 | mm2 | layout | - | <= 0.4 | +0.385 | met |

## Unmet figures (22)

- binding **S21**: worst S21 -5.781 dB at mos_ss/res_bcs/cap_wcs, 4.8 GHz; S21 margin -15.8 dB
- binding **NF**: worst NF 9.866 dB at mos_ss/res_bcs/cap_wcs, 4.8 GHz; NF margin -5.87 dB
- stretch **S21_UWB**: worst S21_UWB -6.353 dB at mos_ss/res_bcs/cap_wcs, 10.6 GHz; S21_UWB margin -16.4 dB
- stretch **S11_UWB**: worst S11_UWB -6.76 dB at mos_ff/res_wcs/cap_bcs, 10.6 GHz; S11_UWB margin -3.24 dB
- stretch **NF_LOW**: worst NF_LOW 9.866 dB at mos_ss/res_bcs/cap_wcs, 4.8 GHz; NF_LOW margin -7.37 dB
- stretch **IIP3_HIGH**: worst IIP3_HIGH 3.036 dBm at mos_tt/res_typ/cap_typ, 4 GHz; IIP3_HIGH margin -1.96 dBm
- cell **ARRAY_PMOS**: not built
- cell **ARRAY_CMIM**: not built
- cell **ARRAY_RPPD**: not built
- cell **LNA**: not built
- cell **BIAS**: not built
- cell **VIEW_SYMBOL**: not built
- cell **VIEW_LEF**: not built
- cell **VIEW_VERILOGA**: not built
- cell **VIEW_DATASHEET**: not built
- cell **SWITCH**: not built (phase 2)
- cell **MIXER**: not built (phase 2)
- cell **TOP**: not built (phase 2)
- cell **LNA_6G**: not built (phase 2)
- fault **AUX_STRONG_INVERSION**: not planted (to be caught by IIP3)
- fault **LS_TAP_SHORT**: not planted (to be caught by LVS)
- monte_carlo **MONTE_CARLO**: not built (30 CI / 300 full samples of S21, IIP3 against the binding limits)
