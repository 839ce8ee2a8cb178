{#- Two-port of the lumped inductor model (dalnac.inductor.model.Model.subckt, written to
    dut.spice); its substrate port goes to ground. Ports are the bench's ideal 50 ohm sources. #}
* dalnac bench: two-port S-parameters (.sp) of the inductor model {{ cell }}
.include dut.spice
VP1 p1 0 dc 0 ac 1 portnum 1 z0 {{ z0 | num }}
VP2 p2 0 dc 0 ac 0 portnum 2 z0 {{ z0 | num }}
XDUT p1 p2 0 {{ cell }}

.control
set num_threads=1
sp dec {{ points_per_decade }} {{ fstart | num }} {{ fstop | num }}
let Rbase = {{ z0 | num }}
wrs2p {{ touchstone }}
.endc
.end
