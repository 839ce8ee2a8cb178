* bench_dut: a small cascode common-source stage in the kit's LVS form, written for the
* bench tests only (not the product LNA). Ports as the LNA core: IN OUT VDD VSS VB VCAS.
* M1 main device, M2 cascode, RL rppd load to VDD, RF rppd feedback with CF cap_cmim DC block,
* CIN cap_cmim input DC block, RB rppd gate bias from VB. Bias used by the tests:
* VB = 0.7 V, VCAS = 1.2 V (about 5.5 mA from VDD at mos_tt).
.subckt bench_dut IN OUT VDD VSS VB VCAS
M1 d1 g VSS VSS sg13_lv_nmos w=120u l=0.13u ng=60 m=1
M2 OUT VCAS d1 VSS sg13_lv_nmos w=120u l=0.13u ng=60 m=1
RL VDD OUT VSS rppd w=10u l=3.6u
RF OUT fb VSS rppd w=1u l=3.6u
CF fb g cap_cmim w=20u l=20u
CIN IN g cap_cmim w=30u l=30u
RB VB g VSS rppd w=0.5u l=10u
.ends bench_dut
