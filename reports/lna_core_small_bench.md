Benchmark: `python -m dalnac.benchmark lna_core_small --build build` at commit ea3ff137e50945f3832eb05dfad96c2464a9c3c3+changes, 2026-12-17T16:18:27+00:00 (UTC), 8 cores, corner mos_tt/res_typ/cap_typ; one bench at a time.

| bench | CC netlist (s) | RC netlist (s) | RC / CC | note |
|---|---|---|---|---|
| extraction (kpex) | 17.69 | 135.42 | 7.66 | 4 threads |
| op | 0.17 | 1.27 | 7.69 |  |
| sp | 0.22 | 45.56 | 211.48 |  |
| noise | 0.22 | 4.13 | 19.22 |  |
| ac | 0.22 | 3.33 | 15.46 |  |
| op with node voltages (drift gate) | 0.22 | 1.17 | 5.45 |  |
| reduction for the transient (node voltages, finger merge, TICER) | 0.00 | 2.94 | - | RC only; 116 MOS instances -> 10, 2459 nodes -> 110 |
| two-tone, one run (20 ns + 2 windows at 1 ps, -25 dBm) | 30.10 | 81.30 | 2.70 | RC: reduced netlist (the flow's) |
| short transient, 2 ns at 1 ps: reduced RC | 0.67 | 1.17 | 1.75 |  |
| short transient, 2 ns at 1 ps: full RC (not run by the flow) | 0.67 | 94.21 | 141.02 |  |
