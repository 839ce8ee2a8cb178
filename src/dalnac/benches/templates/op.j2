* dalnac bench: DC operating point at {{ corner.name }}
{% include '_common.j2' %}
* input and output terminated as in the RF benches (50 ohm; ideal output DC-block)
RSRC in 0 {{ z0 | num }}
CDC out outl {{ c_block | num }}
RLOAD outl 0 {{ z0 | num }}

.control
{% include '_control.j2' %}
op
{% for name, expr in probes %}
let {{ name }} = {{ expr }}
{% endfor %}
set numdgt=12
print i(vdd){% for pin, node, v in bias_sources %} i({{ pin | lower }}){% endfor %} i(vgnd) v(out) v(in){% for name, expr in probes %} {{ name }}{% endfor %} > op.txt
.endc
.end
