* dalnac bench: drain current of one {{ instance }} over VGS 0..{{ vgs_max | num }} V
* (step {{ vgs_step | num }} V) at VDS {{ vds | num }} V, {{ mos_corner }}, {{ temp_c | num }} C;
* source and bulk at 0. The bench's sources are ideal.
.lib cornerMOSlv.lib {{ mos_corner }}
.options temp={{ temp_c | num }}
* tight Newton tolerances: the sweep's current is differentiated three times
.options reltol={{ reltol | num }} abstol={{ abstol | num }} vntol={{ vntol | num }}
* count limits of every analysis (dalnac.benches.runner)
.options itl1={{ ITL1 }} itl2={{ ITL2 }} itl4={{ ITL4 }} gminsteps={{ GMIN_STEPS }} srcsteps={{ SRC_STEPS }}
VD d 0 dc {{ vds | num }}
VG g 0 dc 0
X1 d g 0 0 {{ instance }}

.control
{% include '_control.j2' %}
dc vg 0 {{ vgs_max | num }} {{ vgs_step | num }}
* drain current as delivered by VD, A
let idrain = -i(vd)
set numdgt={{ digits }}
set wr_singlescale
set wr_vecnames
wrdata dc.dat idrain v(d)
.endc
.end
