* dalnac bench: S-parameters (.sp, with its noise option) at {{ corner.name }}
{% include '_common.j2' %}
* port 1 at IN (the DUT blocks DC itself); port 2 behind an ideal DC-block
VP1 in 0 dc 0 ac 1 portnum 1 z0 {{ z0 | num }}
CDC out outl {{ c_block | num }}
VP2 outl 0 dc 0 ac 0 portnum 2 z0 {{ z0 | num }}

.control
{% include '_control.j2' %}
sp lin {{ npoints }} {{ fstart | num }} {{ fstop | num }} 1
let Rbase = {{ z0 | num }}
wrs2p sp.s2p
let nf_sp = real(NF)
set wr_singlescale
set wr_vecnames
wrdata sp_nf.dat nf_sp
.endc
.end
