{#- First lines of every bench's control section: one thread, and the operating point's
    count limits. optran's first three entries are the plain Newton iteration first (1; with 0
    ngspice 45 skips it and starts with the gmin ladder), gminsteps and srcsteps (they override
    the .options of _common.j2); a final time of 0 turns ngspice's operating point by transient
    off, so an operating point that the Newton iteration and both ladders miss fails. #}
set num_threads=1
optran 1 {{ GMIN_STEPS }} {{ SRC_STEPS }} 0 0 0
