* dalnac bench: every node voltage at the operating point and at 4000000000 Hz (.ac, 1 V EMF
* through 50 ohm into IN, 50 ohm load behind the ideal DC-block), at mos_tt/res_typ/cap_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
.options temp=27
* 1 Tohm from every node to ground: a node left floating (an open in a damaged layout) then
* gives a result instead of a singular matrix; it is far above every impedance in the DUT
.options rshunt=1e12
* count limits of every analysis (dalnac.benches.runner): Newton iterations per operating-point
* attempt, per gmin or source step and per transient time point; fixed gmin and source ladders
.options itl1=100 itl2=100 itl4=100 gminsteps=10 srcsteps=100

VDD vdd 0 dc 1.2
VB vb 0 dc 0.7
VCAS vcas 0 dc 1.2
XDUT in out vdd 0 vb vcas bench_dut
VSRC src 0 dc 0 ac 1
RSRC src in 50
CDC out outl 1e-08
RLOAD outl 0 50

.control
set num_threads=1
optran 1 10 100 0 0 0
set numdgt=12
set width=4096
op
print all > nodes_dc.txt
ac lin 1 4000000000 4000000000
* complex node voltages, one 'name = re,im' line each
print all > nodes_ac.txt
.endc
.end
