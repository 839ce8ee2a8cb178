* drift_dut_rc: tests/cases/bench_dut.spice written in the form kpex gives an RC extraction,
* for the drift gate's tests only (written by hand, not a kpex output):
* - nets split into nodes '<net>.$k.<layer>' / '<net>.P<k>.<layer>' joined by Rext_k resistors,
*   plus a few Cext_k capacitors (no DC effect);
* - kit devices as X$k instances with SI-unit parameters;
* - the cascode X$2 (M2) written with drain and source swapped;
* - the internal net d1 made a port of the subcircuit, as kpex does with a labelled internal net.
* Rext_1 is the only resistance between M1's source and VSS (1 mohm here; tests change it on a
* copy). Rext_2 and Rext_3 (0.5 ohm each) carry the drain current of M1 and M2 through d1.
.SUBCKT bench_dut IN OUT VDD d1 VSS VB VCAS
X$1 d1.P1.nSD g.P0.GatPoly VSS.$1.Metal1 VSS sg13_lv_nmos w=1.2e-04 l=1.3e-07 ng=60
X$2 d1.P2.nSD VCAS.P0.GatPoly OUT.P0.nSD VSS sg13_lv_nmos w=1.2e-04 l=1.3e-07 ng=60
X$3 VDD OUT VSS rppd w=1e-05 l=3.6e-06
X$4 OUT fb VSS rppd w=1e-06 l=3.6e-06
X$5 fb g cap_cmim w=2e-05 l=2e-05
X$6 IN g cap_cmim w=3e-05 l=3e-05
X$7 VB g VSS rppd w=5e-07 l=1e-05
Rext_1 VSS.$1.Metal1 VSS 0.001
Rext_2 d1.P1.nSD d1 0.5
Rext_3 d1 d1.P2.nSD 0.5
Rext_4 g g.P0.GatPoly 69
Rext_5 VCAS VCAS.P0.GatPoly 69
Rext_6 OUT.P0.nSD OUT 0.25
Cext_1 d1 VSS 1.5f
Cext_2 g VSS 2f
Cext_3 OUT d1 0.3f
.ENDS bench_dut
