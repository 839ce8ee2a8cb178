* dalnac bench: DC operating point with every node voltage, at mos_tt/res_typ/cap_typ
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
* VSS through a 0 V source so the ground current can be read (DC bench only: in the
* transient this branch stalls the step control)
VGND vss 0 dc 0
XDUT in out vdd vss vb vcas bench_dut
* input and output terminated as in the RF benches (50 ohm; ideal output DC-block), as op.j2
RSRC in 0 50
CDC out outl 1e-08
RLOAD outl 0 50

.control
set num_threads=1
optran 1 10 100 0 0 0
op
set numdgt=12
set width=4096
print i(vdd) i(vb) i(vcas) i(vgnd) > currents.txt
* every vector of the operating point, one 'name = value' line each: node voltages (the
* DUT's internal nodes as xdut.<name>), branch currents and device-internal nodes
print all > nodes.txt
.endc
.end
