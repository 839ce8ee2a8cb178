* reduce_dut_rc: a DUT in the form kpex gives an RC extraction, written by hand for the
* reduction tests (tests/test_reduce.py); not a kpex output.
* - M1 as two nmos fingers X$1 and X$2 (w=2u l=0.13u, source area 0.38 pm2, drain area
*   0.68 pm2 each), each on nodes of its own, joined to the nets X (drain), G (gate) and VSS
*   (source) by resistors; the cascode X$3 (one finger, gate VCAS, source on X), the load
*   X$4 (rppd VDD-OUT), the input DC block X$5 (cap_cmim IN-G), the bias resistor X$6
*   (rppd VB-G);
* - VSS.$1.Metal1 is renamed for ngspice (the '$'), as kpex's node names are.
* When the two fingers merge, their drain, gate and source nodes join: Rext_8, Cext_1 and
* Cext_2 then lie inside one joined set, and Rext_1/Rext_2, Rext_4/Rext_5, Rext_6/Rext_7,
* Cext_3/Cext_4 and Cext_5/Cext_6 become parallel pairs.
.SUBCKT reduce_dut IN OUT VDD VSS VB VCAS
X$1 X.P1.nSD G.P1.GatPoly VSS.$1.Metal1 VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06
X$2 X.P2.nSD G.P2.GatPoly VSS.P2.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06
X$3 OUT.P1.nSD VCAS.P1.GatPoly X.P3.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06
X$4 VDD OUT VSS rppd w=1e-06 l=5.5e-06
X$5 IN G cap_cmim w=1.4e-05 l=1.4e-05
X$6 VB G VSS rppd w=2e-06 l=7.4e-06
Rext_1 X.P1.nSD X 2
Rext_2 X.P2.nSD X 3
Rext_3 X X.P3.nSD 1
Rext_4 G G.P1.GatPoly 69
Rext_5 G G.P2.GatPoly 69
Rext_6 VSS.$1.Metal1 VSS 4
Rext_7 VSS.P2.nSD VSS 6
Rext_8 X.P1.nSD X.P2.nSD 10
Rext_9 VCAS VCAS.P1.GatPoly 69
Rext_10 OUT.P1.nSD OUT 1
Cext_1 X.P1.nSD X.P2.nSD 0.2f
Cext_2 G.P1.GatPoly G.P2.GatPoly 0.1f
Cext_3 X.P1.nSD VSS 1f
Cext_4 X.P2.nSD VSS 2f
Cext_5 G.P1.GatPoly X.P1.nSD 0.3f
Cext_6 G.P2.GatPoly X.P2.nSD 0.4f
Cext_7 OUT X 0.5f
.ENDS reduce_dut
