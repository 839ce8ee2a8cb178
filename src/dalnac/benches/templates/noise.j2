* dalnac bench: small-signal noise (.noise), 50 ohm source and load, at {{ corner.name }}
{% include '_common.j2' %}
VSRC src 0 dc 0 ac 1
RSRC src in {{ z0 | num }}
CDC out outl {{ c_block | num }}
RLOAD outl 0 {{ z0 | num }}

.control
{% include '_control.j2' %}
* points-per-summary 1: every generator's contribution at every frequency
noise v(outl) VSRC lin {{ npoints }} {{ fstart | num }} {{ fstop | num }} 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum onoise_rsrc onoise_rload inoise_spectrum
.endc
.end
