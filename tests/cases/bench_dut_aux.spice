* bench_dut_aux: the bench test DUT of bench_dut.spice with an auxiliary device and a seventh
* port, VAUX (the auxiliary device's gate bias), written for the bench tests only (not the
* product LNA). Ports in another order than the LNA core's: IN VAUX OUT VDD VSS VB VCAS.
* M3 (the auxiliary device) sits beside M1 on node d1; its gate ga is AC-coupled to IN by CA
* and biased from VAUX through RA. Bias used by the tests: VB = 0.7 V, VCAS = 1.2 V,
* VAUX = 0.45 V.
.subckt bench_dut_aux IN VAUX OUT VDD VSS VB VCAS
M1 d1 g VSS VSS sg13_lv_nmos w=120u l=0.13u ng=60 m=1
M2 OUT VCAS d1 VSS sg13_lv_nmos w=120u l=0.13u ng=60 m=1
M3 d1 ga VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
RL VDD OUT VSS rppd w=10u l=3.6u
RF OUT fb VSS rppd w=1u l=3.6u
CF fb g cap_cmim w=20u l=20u
CIN IN g cap_cmim w=30u l=30u
RB VB g VSS rppd w=0.5u l=10u
CA IN ga cap_cmim w=10u l=10u
RA VAUX ga VSS rppd w=0.5u l=10u
.ends bench_dut_aux
