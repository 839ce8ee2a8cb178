Benchmark: `python -m dalnac.benchmark lna_core_small --build build` at commit dee3bb0a53e69a0fa9366161812c0d1392a15bb7, 2026-12-17T19:02:59+00:00 (UTC), 6 cores, corner mos_tt/res_typ/cap_typ; one bench at a time.

| bench | CC netlist (s) | RC netlist (s) | RC / CC | note |
|---|---|---|---|---|
| extraction (kpex) | 12.08 | 98.70 | 8.17 | 4 threads |
| op | 0.22 | 1.02 | 4.72 |  |
| sp | 0.32 | 26.91 | 84.78 |  |
| noise | 0.27 | 4.03 | 15.18 |  |
| ac | 0.22 | 2.52 | 11.65 |  |
| op with node voltages (drift gate) | 0.22 | 1.22 | 5.61 |  |
| reduction for the transient (node voltages, finger merge, TICER) | 0.00 | 3.95 | - | RC only; 116 MOS instances -> 10, 2459 nodes -> 110 |
| two-tone, one run (20 ns + 2 windows at 1 ps, -25 dBm) | 36.47 | 78.47 | 2.15 | RC: reduced netlist (the flow's) |
| short transient, 2 ns at 1 ps: reduced RC | 0.72 | 1.37 | 1.91 |  |
| short transient, 2 ns at 1 ps: full RC (not run by the flow) | 0.72 | 63.31 | 88.20 |  |
