* dalnac bench: two-tone transient, 4000000000 Hz and 4010000000 Hz at -30 dBm
* available per tone from 50 ohm, at mos_tt/res_typ/cap_typ; reltol 1e-05, step 1e-12 s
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

* Norton form of the supply and bias (current source with 0.001 ohm across): no
* branch-current unknowns, which stall the transient's step control ("timestep too small")
* when parasitic capacitance hangs on an ideal voltage source
IVDD 0 vdd dc 1200
RVDD vdd 0 0.001 noisy=0
IVB 0 vb dc 700
RVB vb 0 0.001 noisy=0
IVCAS 0 vcas dc 1200
RVCAS vcas 0 0.001 noisy=0
XDUT in out vdd 0 vb vcas bench_dut
.options reltol=1e-05 vntol=1e-09 abstol=1e-12
* two tones of EMF amplitude 0.02 V each behind the 50 ohm source resistor, in Norton
* form: currents of amplitude EMF / 50 ohm into IN, with the 50 ohm resistor from IN to ground
IT1 0 in dc 0 sin(0 0.0004 4000000000)
IT2 0 in dc 0 sin(0 0.0004 4010000000)
RSRC in 0 50
CDC out outl 1e-08
RLOAD outl 0 50

.control
set num_threads=1
optran 1 10 100 0 0 0
* time-point limit: ngspice stops the run after this many kept points (from tstart on)
stop after 200000
* max step = print step; data kept from the settled start on
tran 1e-12 1.2e-07 2e-08 1e-12
* every time point of the run, settling included (read back against the same limit)
rusage tranpoints accept rejected
* resample onto the uniform grid of the print step
linearize v(outl)
set wr_singlescale
set wr_vecnames
wrdata tran.dat v(outl)
.endc
.end
