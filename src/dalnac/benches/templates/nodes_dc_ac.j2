* dalnac bench: every node voltage at the operating point and at {{ f_hz | num }} Hz (.ac, 1 V EMF
* through 50 ohm into IN, 50 ohm load behind the ideal DC-block), at {{ corner.name }}
{% include '_common.j2' %}
VSRC src 0 dc 0 ac 1
RSRC src in {{ z0 | num }}
CDC out outl {{ c_block | num }}
RLOAD outl 0 {{ z0 | num }}

.control
{% include '_control.j2' %}
set numdgt=12
set width={{ width }}
op
print all > {{ dc_file }}
ac lin 1 {{ f_hz | num }} {{ f_hz | num }}
* complex node voltages, one 'name = re,im' line each
print all > {{ ac_file }}
.endc
.end
