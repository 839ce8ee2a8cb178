* dalnac test input, written by hand in the form kpex 0.6.12 writes in --mode RC: the
* substrate merged into VSS (no sub!; nmos bulk and rppd third terminal on the plain node VSS),
* two capacitors joining nodes of VSS (Cext_1, Cext_2). Hand values are in tests/test_pex.py.
.SUBCKT hand_rc IN VB OUT VSS
X$1 OUT.P0.nSD IN.P0.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=1e-06 l=1.3e-07
+ as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
X$2 OUT.P1.GatPoly VB.P0.GatPoly VSS rppd w=5e-07 l=2e-06 ps=0 b=0 m=1
Cext_1 VSS.$0.Metal1 VSS 2f
Cext_2 VSS.$1.Metal1 VSS.P0.nSD 0.5f
Cext_3 IN VSS 1f
Cext_4 IN.$0.Metal1 OUT.$0.Metal1 0.25f
Cext_5 OUT VSS.$0.Metal1 3f
Cext_6 VB.P0.GatPoly VSS 0.125f
Rext_1 OUT OUT.$0.Metal1 10
Rext_2 OUT.$0.Metal1 OUT.P0.nSD 20
Rext_3 OUT.$0.Metal1 OUT.P1.GatPoly 5
Rext_4 OUT.$0.Metal1 OUT.P1.GatPoly 5
Rext_5 IN IN.P0.GatPoly 60
Rext_6 IN IN.$0.Metal1 1
Rext_7 VSS VSS.$0.Metal1 4
Rext_8 VSS.$0.Metal1 VSS.$1.Metal1 1
Rext_9 VSS.$1.Metal1 VSS.P0.nSD 17
Rext_10 VB VB.P0.GatPoly 7
.ENDS hand_rc
