* dalnac bench: two-tone transient, {{ f1 | num }} Hz and {{ f2 | num }} Hz at {{ pin_dbm | num }} dBm
* available per tone from 50 ohm, at {{ corner.name }}; reltol {{ reltol | num }}, step {{ tstep | num }} s
{% include '_common.j2' %}
.options reltol={{ reltol | num }} vntol={{ vntol | num }} abstol={{ abstol | num }}
* two tones of EMF amplitude {{ amp | num }} V each behind the 50 ohm source resistor, in Norton
* form: currents of amplitude EMF / 50 ohm into IN, with the 50 ohm resistor from IN to ground
IT1 0 in dc 0 sin(0 {{ (amp / z0) | num }} {{ f1 | num }})
IT2 0 in dc 0 sin(0 {{ (amp / z0) | num }} {{ f2 | num }})
RSRC in 0 {{ z0 | num }}
CDC out outl {{ c_block | num }}
RLOAD outl 0 {{ z0 | num }}

.control
{% include '_control.j2' %}
* time-point limit: ngspice stops the run after this many kept points (from tstart on)
stop after {{ tran_point_limit(tstop - tstart, tstep) }}
* max step = print step; data kept from the settled start on
tran {{ tstep | num }} {{ tstop | num }} {{ tstart | num }} {{ tstep | num }}
* every time point of the run, settling included (read back against the same limit)
rusage tranpoints accept rejected
* resample onto the uniform grid of the print step
linearize v(outl)
set wr_singlescale
set wr_vecnames
wrdata tran.dat v(outl)
.endc
.end
