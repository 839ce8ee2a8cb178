* dalnac bench: two-tone transient of one {{ instance }} at VGS {{ vgs | num }} V, VDS
* {{ vds | num }} V, {{ mos_corner }}, {{ temp_c | num }} C; source and bulk at 0. Two cosine
* tones of {{ amp | num }} V each at {{ f1 | num }} Hz and {{ f2 | num }} Hz on the gate
* (sin with 90 degrees phase, ideal sources in series with the DC bias); the drain held at
* VDS by an ideal source. Largest step {{ tstep | num }} s, reltol {{ reltol | num }}.
.lib cornerMOSlv.lib {{ mos_corner }}
.options temp={{ temp_c | num }}
.options reltol={{ reltol | num }} abstol={{ abstol | num }} vntol={{ vntol | num }}
* count limits of every analysis (dalnac.benches.runner)
.options itl1={{ ITL1 }} itl2={{ ITL2 }} itl4={{ ITL4 }} gminsteps={{ GMIN_STEPS }} srcsteps={{ SRC_STEPS }}
VD d 0 dc {{ vds | num }}
VT1 g t dc 0 sin(0 {{ amp | num }} {{ f1 | num }} 0 0 90)
VT2 t 0 dc {{ vgs | num }} sin({{ vgs | num }} {{ amp | num }} {{ f2 | num }} 0 0 90)
X1 d g 0 0 {{ instance }}

.control
{% include '_control.j2' %}
* time-point limit: ngspice stops the run after this many kept points (from tstart on)
stop after {{ tran_point_limit(tstop - tstart, tstep) }}
* max step = step; the points ngspice computed are kept from tstart on (two steps before the
* first measured window) and resampled onto the step's grid by the reader
tran {{ tstep | num }} {{ tstop | num }} {{ tstart | num }} {{ tstep | num }}
* every time point of the run, settling included (read back against the same limit)
rusage tranpoints accept rejected
* drain and gate currents as delivered by the sources, A
let idrain = -i(vd)
let igate = -i(vt1)
set numdgt={{ digits }}
set wr_singlescale
set wr_vecnames
wrdata tt.dat idrain igate
.endc
.end
