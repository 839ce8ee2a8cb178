# lna_core_small: the two-tone bench's shortcuts against the full RC netlist

Run: `python -m dalnac.shortcuts lna_core_small --build build --jobs 5` at commit ea3ff137e50945f3832eb05dfad96c2464a9c3c3, 2026-12-17T16:11:21+00:00 (UTC), 8 cores; corner mos_tt/res_typ/cap_typ.

| shortcut | against | delta (dB) | limit (dB) | verdict |
|---|---|---|---|---|
| reduced netlist (finger merge + TICER), S21 over the band | full RC netlist | 0.0018 | 0.05 | within |
| reduced netlist, S11 over the band | full RC netlist | 0.0063 | 0.05 | within |
| reduced netlist, NF over the band | full RC netlist | 0.0076 | 0.05 | within |
| reduced netlist, IIP3 at 80 ns settling, 1 ps, reltol 1e-5 (window A) | full RC netlist, same settings | 0.0019 | 0.1 | within |
| 20 ns start of settling (the bench's whole procedure, reduced netlist) | 80 ns, the same procedure | 0.0130 | 0.1 | within |
| both: the flow's IIP3 (reduced netlist, 20 ns, whole procedure) | full RC netlist at 80 ns (window A) | 0.0110 | 0.1 | within |

IIP3 (dBm): full_80ns_window_a 2.778, full_80ns_window_b 2.777, reduced_80ns_window_a 2.780, reduced_80ns_window_b 2.779, reduced_80ns_procedure 2.780, reduced_20ns_procedure 2.767.

Convergence of the bench's procedure on the reduced netlist (dB moved by window B, reltol/10, step/2): 80 ns 0.0007, 0.0101, 0.0033; 20 ns 0.0013, 0.0100, 0.0033.

Reduction: 116 MOS instances -> 10, 2459 nodes -> 110 (TICER), 4013 R -> 313, 8492 C -> 741.

Time (sum of the runs' wall times, s): full netlist base runs 25911, reduced base runs 322; the reduced netlist's whole procedure at 80 ns 1055, at 20 ns 595.

Not run: the full netlist's reltol/10 and step/2 runs (the reduced netlist's are the bench's own convergence check); other corners (the flow compares the reduced netlist's S21, S11 and NF with the full one's at every corner it runs).
