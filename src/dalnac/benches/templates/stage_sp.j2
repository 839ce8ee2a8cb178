{#- A stage with pins IN (gate), OUT (drain), VDD, VSS. The bench's sources and blocks are
    ideal; they stand in for the supply, a bias tee at the gate and the two 50 ohm ports. #}
* dalnac bench: two-port S-parameters (.sp) of the stage {{ cell }} at {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.mos }}
.lib cornerRES.lib {{ corner.res }}
.lib cornerCAP.lib {{ corner.cap }}
.include dut.spice
.options temp={{ temp_c | num }}
* 1 Tohm from every node to ground, as in every dalnac bench (an open gives a result, not a
* singular matrix)
.options rshunt=1e12
.options itl1={{ ITL1 }} itl2={{ ITL2 }} itl4={{ ITL4 }} gminsteps={{ GMIN_STEPS }} srcsteps={{ SRC_STEPS }}

VDD vdd 0 dc {{ vdd | num }}
* gate bias through a {{ r_feed | num }} ohm feed (no noise), the bench's bias tee
VGB gb 0 dc {{ vg | num }}
RGB gb in {{ r_feed | num }} noisy=0
* port 1 at IN and port 2 at OUT, each through an ideal DC block
VP1 p1 0 dc 0 ac 1 portnum 1 z0 {{ z0 | num }}
CB1 p1 in {{ c_block | num }}
CB2 out p2 {{ c_block | num }}
VP2 p2 0 dc 0 ac 0 portnum 2 z0 {{ z0 | num }}
XDUT {{ dut_nodes | join(' ') }} {{ cell }}

.control
{% include '_control.j2' %}
op
set numdgt=12
print i(vdd) v(in) v(out) > {{ op_file }}
sp lin {{ npoints }} {{ fstart | num }} {{ fstop | num }} 0
let Rbase = {{ z0 | num }}
wrs2p {{ touchstone }}
.endc
.end
