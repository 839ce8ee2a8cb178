* dalnac bench: S-parameters (.sp, with its noise option) at mos_tt/res_typ/cap_typ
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
* port 1 at IN (the DUT blocks DC itself); port 2 behind an ideal DC-block
VP1 in 0 dc 0 ac 1 portnum 1 z0 50
CDC out outl 1e-08
VP2 outl 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
optran 1 10 100 0 0 0
sp lin 1991 100000000 20000000000 1
let Rbase = 50
wrs2p sp.s2p
let nf_sp = real(NF)
set wr_singlescale
set wr_vecnames
wrdata sp_nf.dat nf_sp
.endc
.end
