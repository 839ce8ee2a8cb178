* dalnac bench: DC operating point with every node voltage, at {{ corner.name }}
{% include '_common.j2' %}
* input and output terminated as in the RF benches (50 ohm; ideal output DC-block), as op.j2
RSRC in 0 {{ z0 | num }}
CDC out outl {{ c_block | num }}
RLOAD outl 0 {{ z0 | num }}

.control
{% include '_control.j2' %}
op
set numdgt=12
set width={{ width }}
print i(vdd){% for pin, node, v in bias_sources %} i({{ pin | lower }}){% endfor %} i(vgnd) > {{ currents_file }}
* every vector of the operating point, one 'name = value' line each: node voltages (the
* DUT's internal nodes as xdut.<name>), branch currents and device-internal nodes
print all > {{ nodes_file }}
.endc
.end
