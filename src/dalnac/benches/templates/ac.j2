* dalnac bench: voltage gain (.ac) into 50 ohm from a 50 ohm source, at {{ corner.name }}
{% include '_common.j2' %}
VSRC src 0 dc 0 ac 1
RSRC src in {{ z0 | num }}
CDC out outl {{ c_block | num }}
RLOAD outl 0 {{ z0 | num }}

.control
{% include '_control.j2' %}
ac lin {{ npoints }} {{ fstart | num }} {{ fstop | num }}
let vo_re = real(v(outl))
let vo_im = imag(v(outl))
set wr_singlescale
set wr_vecnames
wrdata ac.dat vo_re vo_im
.endc
.end
