{#- Shared part of every bench: kit corner libraries, the DUT, supply and bias sources.
    The bench's own sources are ideal; they stand in for the 1.2 V supply and the bias cell.
    One bias source per bias pin of the DUT (bias_sources: name, node, V; VB, VCAS, VAUX). #}
.lib cornerMOSlv.lib {{ corner.mos }}
.lib cornerRES.lib {{ corner.res }}
.lib cornerCAP.lib {{ corner.cap }}
.include dut.spice
.options temp={{ temp_c | num }}
* 1 Tohm from every node to ground: a node left floating (an open in a damaged layout) then
* gives a result instead of a singular matrix; it is far above every impedance in the DUT
.options rshunt=1e12
* count limits of every analysis (dalnac.benches.runner): Newton iterations per operating-point
* attempt, per gmin or source step and per transient time point; fixed gmin and source ladders
.options itl1={{ ITL1 }} itl2={{ ITL2 }} itl4={{ ITL4 }} gminsteps={{ GMIN_STEPS }} srcsteps={{ SRC_STEPS }}

{% if norton %}
* Norton form of the supply and bias (current source with {{ r_norton | num }} ohm across): no
* branch-current unknowns, which stall the transient's step control ("timestep too small")
* when parasitic capacitance hangs on an ideal voltage source
IVDD 0 vdd dc {{ (vdd / r_norton) | num }}
RVDD vdd 0 {{ r_norton | num }} noisy=0
{% for pin, node, v in bias_sources %}
I{{ pin }} 0 {{ node }} dc {{ (v / r_norton) | num }}
R{{ pin }} {{ node }} 0 {{ r_norton | num }} noisy=0
{% endfor %}
{% else %}
VDD vdd 0 dc {{ vdd | num }}
{% for pin, node, v in bias_sources %}
{{ pin }} {{ node }} 0 dc {{ v | num }}
{% endfor %}
{% endif %}
{% if ground_probe %}
* VSS through a 0 V source so the ground current can be read (DC bench only: in the
* transient this branch stalls the step control)
VGND vss 0 dc 0
{% endif %}
XDUT {{ dut_nodes | join(' ') }} {{ cell }}
