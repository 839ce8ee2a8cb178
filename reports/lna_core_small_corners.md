# lna_core_small: flow report

Run: `python -m dalnac.flow lna_core_small --build build/corners --corners full` at commit 94a164ff4b10e90bdde55b1d0955128dc8802479, finished 2026-12-18T02:09:02+00:00 (UTC) on 5 cores. Figures below come from that run.

| step | what ran | verdict | time (s) | result |
|---|---|---|---|---|
| gen | generate GDS and netlist from one Cell object | PASS | 2.1 | 121 devices, 177.8 x 97.6 um (0.0173 mm2), pins IN OUT VDD VSS VB VCAS |
| drc | kit KLayout DRC, all tables + extra + antenna rules, no density | PASS | 14.0 | 0 violation(s) |
| lvs | kit KLayout LVS (deep), cell wrapped in a positional parent; verdict from .lvsdb | PASS | 3.6 | match (wrapped in a positional parent, device sizes compared) |
| guard | dalnac guard-ring rule (KLayout Python) | PASS | 0.0 | 2 array(s) checked, all in closed rings |
| pex | klayout-pex 2.5D extraction, RC mode, --blackbox True | PASS | 83.8 | RC: 4013 R, 9857 C; C(IN) = 13.22 fF, C(OUT) = 35.34 fF |
| drift | post-layout DC drift: extracted .op against the schematic's, each corner | PASS | 7.7 | 17 corners, all hold: supply -1.87 % (mos_ff/res_bcs/cap_bcs), Vgs -2.92 mV (mos_ff/res_wcs/cap_bcs), Vds -4.11 mV (mos_ff/res_bcs/cap_bcs) |
| sim | ngspice benches on the RC netlist (.sp, .noise, .ac, .op; two-tone .tran on the reduced RC netlist) | PASS | 2186.3 | 17 corners simulated on the extracted (RC) netlist |
| judge | judge against the specification; met-record regression check | PASS | 0.3 | judged; no regression of a met row |

## Sign-off

- DRC count: 0 (report lna_core_small_lna_core_small_full.lyrdb)
- LVS: PASS; match (wrapped in a positional parent, device sizes compared)
- Guard-ring rule:

```
guard-ring rule: 2 array(s) checked
  nmos array at (0.000,0.000)-(29.880,2.000) um, 58 gate(s): PASS - closed ptap ring with Metal1 and 417 contacts
  nmos array at (0.000,10.830)-(29.880,12.830) um, 58 gate(s): PASS - closed ptap ring with Metal1 and 417 contacts
guard-ring rule: PASS
```
- Extraction (kpex 2.5D, RC mode): 4013 R, 9857 C, 121 devices; substrate net(s) VSS; same-net capacitors off the substrate: none.

Per net: capacitance to the substrate, coupling to other nets, and the effective resistance from the net's pin to its farthest device terminal (internal nets: between their two farthest terminals).

| net | C to substrate (fF) | coupling C (fF) | largest couplings (fF) | same-net C | R pin to farthest terminal (ohm) | farthest terminal |
|---|---|---|---|---|---|---|
| F | 21.68 | 4.66 | OUT 3.95, G1 0.71 | 0 (0.00 fF) | 3.11 | X$120:minus |
| G1 | 64.42 | 11.26 | X 4.90, IN 4.82, F 0.71 | 0 (0.00 fF) | 155.56 | X$57:g |
| IN | 8.40 | 4.82 | G1 4.82, VB 0.00 | 0 (0.00 fF) | 0.03 | X$121:plus |
| OUT | 14.96 | 20.38 | X 10.75, VCAS 4.86, F 3.95 | 0 (0.00 fF) | 6.24 | X$59:s |
| VB | 0.51 | 0.08 | G1 0.08, IN 0.00 | 0 (0.00 fF) | 19.29 | X$119:1 |
| VCAS | 6.18 | 7.88 | OUT 4.86, X 2.88, G1 0.14 | 0 (0.00 fF) | 86.54 | X$115:g |
| VDD | 1.20 | 0.36 | OUT 0.27, G1 0.08 | 0 (0.00 fF) | 0.62 | X$117:2 |
| VSS (substrate) | 15.28 | 137.48 | G1 64.42, F 21.68, X 20.13 | 221 (15.28 fF) | 78.95 | X$58:g |
| X | 20.13 | 18.52 | OUT 10.75, G1 4.90, VCAS 2.88 | 0 (0.00 fF) | 82.22 | X$59:g |

- Post-layout DC drift (limits: supply current 3 %, Vgs 10 mV, Vds 20 mV):

```
post-layout DC drift mos_tt/res_typ/cap_typ: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             5.6448 mA    5.5627 mA     -1.45 %      3 %  holds
worst Vgs        X$56            722.00 mV    720.33 mV    -1.67 mV     10 mV  holds
worst Vds        X$61            327.20 mV    323.76 mV    -3.44 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X
post-layout DC drift mos_ss/res_bcs/cap_bcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             3.7096 mA    3.6684 mA     -1.11 %      3 %  holds
worst Vgs        X$56            722.00 mV    720.90 mV    -1.10 mV     10 mV  holds
worst Vds        X$61            536.90 mV    533.05 mV    -3.85 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X
post-layout DC drift mos_ss/res_bcs/cap_wcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             3.7096 mA    3.6684 mA     -1.11 %      3 %  holds
worst Vgs        X$56            722.00 mV    720.90 mV    -1.10 mV     10 mV  holds
worst Vds        X$61            536.90 mV    533.05 mV    -3.85 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X
post-layout DC drift mos_ss/res_wcs/cap_bcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             3.7019 mA    3.6608 mA     -1.11 %      3 %  holds
worst Vgs        X$56            722.00 mV    720.90 mV    -1.10 mV     10 mV  holds
worst Vds        X$61            479.65 mV    476.45 mV    -3.20 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X
post-layout DC drift mos_ss/res_wcs/cap_wcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             3.7019 mA    3.6608 mA     -1.11 %      3 %  holds
worst Vgs        X$56            722.00 mV    720.90 mV    -1.10 mV     10 mV  holds
worst Vds        X$61            479.65 mV    476.45 mV    -3.20 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X
post-layout DC drift mos_ff/res_bcs/cap_bcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             8.0886 mA    7.9376 mA     -1.87 %      3 %  holds
worst Vgs        X$62            788.53 mV    786.11 mV    -2.42 mV     10 mV  holds
worst Vds        X$3             278.47 mV    274.36 mV    -4.11 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X
post-layout DC drift mos_ff/res_bcs/cap_wcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             8.0886 mA    7.9376 mA     -1.87 %      3 %  holds
worst Vgs        X$62            788.53 mV    786.11 mV    -2.42 mV     10 mV  holds
worst Vds        X$3             278.47 mV    274.36 mV    -4.11 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X
post-layout DC drift mos_ff/res_wcs/cap_bcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             7.7421 mA    7.6028 mA     -1.80 %      3 %  holds
worst Vgs        X$62            826.11 mV    823.19 mV    -2.92 mV     10 mV  holds
worst Vds        X$3             240.89 mV    237.56 mV    -3.33 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X
post-layout DC drift mos_ff/res_wcs/cap_wcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             7.7421 mA    7.6028 mA     -1.80 %      3 %  holds
worst Vgs        X$62            826.11 mV    823.19 mV    -2.92 mV     10 mV  holds
worst Vds        X$3             240.89 mV    237.56 mV    -3.33 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X
post-layout DC drift mos_sf/res_bcs/cap_bcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             4.6224 mA    4.5633 mA     -1.28 %      3 %  holds
worst Vgs        X$56            722.00 mV    720.63 mV    -1.37 mV     10 mV  holds
worst Vds        X$61            457.87 mV    453.77 mV    -4.10 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X
post-layout DC drift mos_sf/res_bcs/cap_wcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             4.6224 mA    4.5633 mA     -1.28 %      3 %  holds
worst Vgs        X$56            722.00 mV    720.63 mV    -1.37 mV     10 mV  holds
worst Vds        X$61            457.87 mV    453.77 mV    -4.10 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X
post-layout DC drift mos_sf/res_wcs/cap_bcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             4.6082 mA    4.5495 mA     -1.27 %      3 %  holds
worst Vgs        X$56            722.00 mV    720.63 mV    -1.37 mV     10 mV  holds
worst Vds        X$61            387.61 mV    384.44 mV    -3.17 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X
post-layout DC drift mos_sf/res_wcs/cap_wcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             4.6082 mA    4.5495 mA     -1.27 %      3 %  holds
worst Vgs        X$56            722.00 mV    720.63 mV    -1.37 mV     10 mV  holds
worst Vds        X$61            387.61 mV    384.44 mV    -3.17 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X
post-layout DC drift mos_fs/res_bcs/cap_bcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             6.8703 mA    6.7564 mA     -1.66 %      3 %  holds
worst Vgs        X$56            722.00 mV    719.97 mV    -2.03 mV     10 mV  holds
worst Vds        X$61            268.44 mV    264.75 mV    -3.68 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X
post-layout DC drift mos_fs/res_bcs/cap_wcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             6.8703 mA    6.7564 mA     -1.66 %      3 %  holds
worst Vgs        X$56            722.00 mV    719.97 mV    -2.03 mV     10 mV  holds
worst Vds        X$61            268.44 mV    264.75 mV    -3.68 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X
post-layout DC drift mos_fs/res_wcs/cap_bcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             6.7664 mA    6.6553 mA     -1.64 %      3 %  holds
worst Vgs        X$62            782.41 mV    780.26 mV    -2.14 mV     10 mV  holds
worst Vds        X$3             284.59 mV    281.26 mV    -3.33 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X
post-layout DC drift mos_fs/res_wcs/cap_wcs: PASS
quantity         device          schematic    extracted       delta     limit  verdict
supply current   VDD             6.7664 mA    6.6553 mA     -1.64 %      3 %  holds
worst Vgs        X$62            782.41 mV    780.26 mV    -2.14 mV     10 mV  holds
worst Vds        X$3             284.59 mV    281.26 mV    -3.33 mV     20 mV  holds
devices over the Vgs limit: 0 of 116; over the Vds limit: 0 of 116
worst Vgs class: sg13_lv_nmos w=2u l=0.13u g=VCAS d/s=OUT,X; worst Vds class: sg13_lv_nmos w=2u l=0.13u g=G1 d/s=VSS,X
```

Two-tone transient: run on the reduced RC netlist (parallel fingers merged where their terminals sit at the same voltages, then kpex's TICER); its small-signal figures against the full RC netlist's, and the convergence of IIP3:

| corner | MOS for the transient | nodes for the transient | reduced vs full: S21 / S11 / NF (dB) | two-tone settle, reltol, step | IIP3 moved by settle B, reltol/10, step/2 (dB) |
|---|---|---|---|---|---|
| mos_tt/res_typ/cap_typ | 116 -> 10 | 2459 -> 110 | 0.0018 / 0.0063 / 0.0076 | 20 ns, 1e-05, 1 ps | 0.001, 0.010, 0.003 |
| mos_ss/res_bcs/cap_bcs | 116 -> 10 | 2459 -> 107 | 0.0005 / 0.0039 / 0.0055 | 20 ns, 1e-05, 1 ps | 0.001, 0.016, 0.005 |
| mos_ss/res_bcs/cap_wcs | 116 -> 9 | 2458 -> 106 | 0.0006 / 0.0040 / 0.0056 | 20 ns, 1e-05, 1 ps | 0.004, 0.016, 0.004 |
| mos_ss/res_wcs/cap_bcs | 116 -> 9 | 2458 -> 106 | 0.0007 / 0.0031 / 0.0058 | 20 ns, 1e-05, 1 ps | 0.003, 0.014, 0.008 |
| mos_ss/res_wcs/cap_wcs | 116 -> 10 | 2459 -> 107 | 0.0009 / 0.0033 / 0.0058 | 20 ns, 1e-05, 1 ps | 0.007, 0.014, 0.007 |
| mos_ff/res_bcs/cap_bcs | 116 -> 11 | 2460 -> 119 | 0.0026 / 0.0053 / 0.0064 | 20 ns, 1e-05, 1 ps | 0.000, 0.004, 0.000 |
| mos_ff/res_bcs/cap_wcs | 116 -> 11 | 2460 -> 119 | 0.0026 / 0.0056 / 0.0065 | 20 ns, 1e-05, 1 ps | 0.000, 0.004, 0.000 |
| mos_ff/res_wcs/cap_bcs | 116 -> 10 | 2459 -> 108 | 0.0034 / 0.0045 / 0.0061 | 20 ns, 1e-05, 1 ps | 0.002, 0.007, 0.006 |
| mos_ff/res_wcs/cap_wcs | 116 -> 10 | 2459 -> 108 | 0.0034 / 0.0046 / 0.0062 | 20 ns, 1e-05, 1 ps | 0.002, 0.007, 0.006 |
| mos_sf/res_bcs/cap_bcs | 116 -> 9 | 2457 -> 100 | 0.0010 / 0.0058 / 0.0070 | 20 ns, 1e-05, 1 ps | 0.001, 0.013, 0.006 |
| mos_sf/res_bcs/cap_wcs | 116 -> 9 | 2457 -> 100 | 0.0011 / 0.0061 / 0.0071 | 20 ns, 1e-05, 1 ps | 0.003, 0.013, 0.005 |
| mos_sf/res_wcs/cap_bcs | 116 -> 9 | 2456 -> 99 | 0.0013 / 0.0047 / 0.0072 | 20 ns, 1e-05, 1 ps | 0.002, 0.014, 0.004 |
| mos_sf/res_wcs/cap_wcs | 116 -> 9 | 2456 -> 99 | 0.0013 / 0.0048 / 0.0073 | 20 ns, 1e-05, 1 ps | 0.005, 0.014, 0.003 |
| mos_fs/res_bcs/cap_bcs | 116 -> 10 | 2460 -> 108 | 0.0018 / 0.0049 / 0.0061 | 20 ns, 1e-05, 1 ps | 0.000, 0.004, 0.002 |
| mos_fs/res_bcs/cap_wcs | 116 -> 10 | 2460 -> 108 | 0.0018 / 0.0052 / 0.0061 | 20 ns, 1e-05, 1 ps | 0.000, 0.004, 0.001 |
| mos_fs/res_wcs/cap_bcs | 116 -> 11 | 2461 -> 119 | 0.0024 / 0.0042 / 0.0060 | 20 ns, 1e-05, 1 ps | 0.000, 0.000, 0.001 |
| mos_fs/res_wcs/cap_wcs | 116 -> 11 | 2461 -> 119 | 0.0024 / 0.0043 / 0.0060 | 20 ns, 1e-05, 1 ps | 0.000, 0.000, 0.000 |

## Not run here

- DRC density and fill rules: judged only on a finished tile (the issue's rule); a lone cell always fails them.
- Monte Carlo (the specification's 30 CI / 300 full samples): not built yet.
- Corners: all 17 combinations ran.
- The two-tone transient on the full (unreduced) RC netlist: not run here (hours per corner); reports/lna_core_small_shortcuts.md (`make shortcuts`) compares it with the reduced netlist at the typical corner.

## Cost of the benches (`make bench`)

Benchmark: `python -m dalnac.benchmark lna_core_small --build build` at commit dee3bb0a53e69a0fa9366161812c0d1392a15bb7, 2026-12-17T19:02:59+00:00 (UTC), 6 cores, corner mos_tt/res_typ/cap_typ; one bench at a time.

| bench | CC netlist (s) | RC netlist (s) | RC / CC | note |
|---|---|---|---|---|
| extraction (kpex) | 12.08 | 98.70 | 8.17 | 4 threads |
| op | 0.22 | 1.02 | 4.72 |  |
| sp | 0.32 | 26.91 | 84.78 |  |
| noise | 0.27 | 4.03 | 15.18 |  |
| ac | 0.22 | 2.52 | 11.65 |  |
| op with node voltages (drift gate) | 0.22 | 1.22 | 5.61 |  |
| reduction for the transient (node voltages, finger merge, TICER) | 0.00 | 3.95 | - | RC only; 116 MOS instances -> 10, 2459 nodes -> 110 |
| two-tone, one run (20 ns + 2 windows at 1 ps, -25 dBm) | 36.47 | 78.47 | 2.15 | RC: reduced netlist (the flow's) |
| short transient, 2 ns at 1 ps: reduced RC | 0.72 | 1.37 | 1.91 |  |
| short transient, 2 ns at 1 ps: full RC (not run by the flow) | 0.72 | 63.31 | 88.20 |  |

## Figures

# dalnac judge

STAND-IN lna_core_small, 17 corners: mos_tt/res_typ/cap_typ, mos_ss/res_bcs/cap_bcs, mos_ss/res_bcs/cap_wcs, mos_ss/res_wcs/cap_bcs, mos_ss/res_wcs/cap_wcs, mos_ff/res_bcs/cap_bcs, mos_ff/res_bcs/cap_wcs, mos_ff/res_wcs/cap_bcs, mos_ff/res_wcs/cap_wcs, mos_sf/res_bcs/cap_bcs, mos_sf/res_bcs/cap_wcs, mos_sf/res_wcs/cap_bcs, mos_sf/res_wcs/cap_wcs, mos_fs/res_bcs/cap_bcs, mos_fs/res_bcs/cap_wcs, mos_fs/res_wcs/cap_bcs, mos_fs/res_wcs/cap_wcs. The specification is about the LNA (lna), which does not exist yet: this table is the stand-in's, judged against the specification's limits, and none of its rows counts as met.

| row | worst | unit | corner | f/GHz | limit | margin | status |
|---|---|---|---|---|---|---|---|
| S21 | -5.439 | dB | mos_ss/res_bcs/cap_wcs | 4.8 | >= 10 | -15.44 | missed |
| S11 | -10.51 | dB | mos_ss/res_wcs/cap_bcs | 4.8 | <= -10 | +0.5124 | met |
| NF | 9.995 | dB | mos_ss/res_bcs/cap_wcs | 4.8 | <= 4 | -5.995 | missed |
| IIP3 | 0.6701 | dBm | mos_ff/res_wcs/cap_wcs | 4 | >= -8 | +8.67 | met |
| PDC | 9.525 | mW | mos_ff/res_bcs/cap_bcs | - | <= 12 | +2.475 | met |
| K | 1.441 |  | mos_fs/res_wcs/cap_wcs | 0.13 | > 1 | +0.4408 | met |
|  | \|Delta\| 0.3226 |  | mos_ss/res_wcs/cap_bcs | 20 | < 1 | +0.6774 |  |
| S21_UWB | -6.178 | dB | mos_ss/res_bcs/cap_wcs | 10.6 | >= 10 | -16.18 | missed |
| S11_UWB | -7.247 | dB | mos_ff/res_wcs/cap_bcs | 10.6 | <= -10 | -2.753 | missed |
| NF_LOW | 9.995 | dB | mos_ss/res_bcs/cap_wcs | 4.8 | <= 2.5 | -7.495 | missed |
| IIP3_HIGH | 2.767 | dBm | mos_tt/res_typ/cap_typ | 4 | >= 5 | -2.233 | missed |
| AREA | 0.01735 | mm2 | layout | - | <= 0.4 | +0.3827 | met |

## Unmet figures (28)

- binding **S21**: stand-in lna_core_small: worst S21 -5.439 dB at mos_ss/res_bcs/cap_wcs, 4.8 GHz; the LNA does not exist yet; the stand-in's row is missed (S21 margin -15.4 dB), which never counts
- binding **S11**: stand-in lna_core_small: worst S11 -10.51 dB at mos_ss/res_wcs/cap_bcs, 4.8 GHz; the LNA does not exist yet; the stand-in's row is met, which never counts
- binding **NF**: stand-in lna_core_small: worst NF 9.995 dB at mos_ss/res_bcs/cap_wcs, 4.8 GHz; the LNA does not exist yet; the stand-in's row is missed (NF margin -6 dB), which never counts
- binding **IIP3**: stand-in lna_core_small: worst IIP3 0.6701 dBm at mos_ff/res_wcs/cap_wcs, 4 GHz; the LNA does not exist yet; the stand-in's row is met, which never counts
- binding **PDC**: stand-in lna_core_small: worst PDC 9.525 mW at mos_ff/res_bcs/cap_bcs; the LNA does not exist yet; the stand-in's row is met, which never counts
- binding **K**: stand-in lna_core_small: worst K 1.441 at mos_fs/res_wcs/cap_wcs, 0.13 GHz; worst \|Delta\| 0.3226 at mos_ss/res_wcs/cap_bcs, 20 GHz; the LNA does not exist yet; the stand-in's row is met, which never counts
- stretch **S21_UWB**: stand-in lna_core_small: worst S21_UWB -6.178 dB at mos_ss/res_bcs/cap_wcs, 10.6 GHz; the LNA does not exist yet; the stand-in's row is missed (S21_UWB margin -16.2 dB), which never counts
- stretch **S11_UWB**: stand-in lna_core_small: worst S11_UWB -7.247 dB at mos_ff/res_wcs/cap_bcs, 10.6 GHz; the LNA does not exist yet; the stand-in's row is missed (S11_UWB margin -2.75 dB), which never counts
- stretch **NF_LOW**: stand-in lna_core_small: worst NF_LOW 9.995 dB at mos_ss/res_bcs/cap_wcs, 4.8 GHz; the LNA does not exist yet; the stand-in's row is missed (NF_LOW margin -7.5 dB), which never counts
- stretch **IIP3_HIGH**: stand-in lna_core_small: worst IIP3_HIGH 2.767 dBm at mos_tt/res_typ/cap_typ, 4 GHz; the LNA does not exist yet; the stand-in's row is missed (IIP3_HIGH margin -2.23 dBm), which never counts
- stretch **AREA**: stand-in lna_core_small: worst AREA 0.01735 mm2 at layout; the LNA does not exist yet; the stand-in's row is met, which never counts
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
- fault **CMIM_SPACING**: not planted (to be caught by DRC)
- monte_carlo **MONTE_CARLO**: not built (30 CI / 300 full samples of S21, IIP3 against the binding limits)
