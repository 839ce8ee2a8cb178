* dalnac bench: operating point and 2x2 Y matrix at {{ f_hz | num }} Hz of one {{ instance }}
* at VGS {{ vgs | num }} V, VDS {{ vds | num }} V, {{ mos_corner }}, {{ temp_c | num }} C; source
* and bulk at 0 V DC. Three copies at the same bias, each terminal (gate, drain, bulk) behind
* its own source: X1 with the gate driven (1 V AC, the other sources AC shorts) gives Y11, Y21,
* Y31; X2 with the drain driven Y12, Y22, Y32; X3 with the bulk driven Y13, Y23, Y33 (port 3:
* bulk; the source is the common terminal). The bench's sources are ideal.
.lib cornerMOSlv.lib {{ mos_corner }}
.options temp={{ temp_c | num }}
.options reltol={{ reltol | num }} abstol={{ abstol | num }} vntol={{ vntol | num }}
* count limits of every analysis (dalnac.benches.runner)
.options itl1={{ ITL1 }} itl2={{ ITL2 }} itl4={{ ITL4 }} gminsteps={{ GMIN_STEPS }} srcsteps={{ SRC_STEPS }}
VG1 g1 0 dc {{ vgs | num }} ac 1
VD1 d1 0 dc {{ vds | num }} ac 0
VB1 b1 0 dc 0 ac 0
X1 d1 g1 0 b1 {{ instance }}
VG2 g2 0 dc {{ vgs | num }} ac 0
VD2 d2 0 dc {{ vds | num }} ac 1
VB2 b2 0 dc 0 ac 0
X2 d2 g2 0 b2 {{ instance }}
VG3 g3 0 dc {{ vgs | num }} ac 0
VD3 d3 0 dc {{ vds | num }} ac 0
VB3 b3 0 dc 0 ac 1
X3 d3 g3 0 b3 {{ instance }}

.control
{% include '_control.j2' %}
op
* drain current of one copy as delivered by its drain source, A; drain and gate voltages, V
let idrain = -i(vd1)
let vdrain = v(d1)
let vgate = v(g1)
set numdgt={{ digits }}
print idrain vdrain vgate > op.txt
ac lin 1 {{ f_hz | num }} {{ f_hz | num }}
* current into each device terminal per volt of the driven source, S (one 'name = re,im' each)
let y11 = -i(vg1)
let y21 = -i(vd1)
let y12 = -i(vg2)
let y22 = -i(vd2)
let y31 = -i(vb1)
let y32 = -i(vb2)
let y13 = -i(vg3)
let y23 = -i(vd3)
let y33 = -i(vb3)
print y11 y21 y12 y22 y31 y32 y13 y23 y33 > ac.txt
.endc
.end
