# release: det_in low too close to the next clock edge

The counter clears after a release only if det_in has fallen before the synchroniser's next clock edge. The release bench (benches/release.sp) measured 0.56 ns of margin at ss_cold and 0.38 ns at ss, 3.0 V, 85 C with T = 4 ns, against the 1 ns that the plan asks for. The path split as follows at ss, 3.0 V, 85 C.

| Step | Delay (ns) |
|---|---|
| clk_on to rel (dlclkp_1 and a dfrtp_1) | 0.99 |
| rel to rel_hv (ls_up) | 0.73 |
| rel_hv to q low (quench_latch) | 1.16 |
| q to det_in low (ls_down) | 0.74 |

Two steps were slow. In the latch, q came from the inverter on q_n, so it fell only after the stack of three release PMOS had raised q_n (0.62 ns after clear_n). The inverter then had to discharge the ls_down input together with the hold and arm gates (0.41 ns). The rel flop was a _1 cell loaded by the logic fan-out and by the 7.4/0.5 thick PMOS gate of ls_up, and its slow edge also slowed ls_up by about 0.2 ns.

## Fix

The q port is now driven by its own AOI21 gate, q = !(q_n | (rel_hv & lock_n)), which is q_latch & clear_n. It falls one gate delay after rel_hv, in parallel with the latch clearing, and no longer waits for q_n. The latch's own hold and arm gates keep the inverter output (q_latch). Outside a release clear_n is high, so q follows the latch as before. Once the lock has set in a long release, clear_n is high again, so a photon late in the release still sets q and keeps it set until the next release. The gate adds no static current.

rel is driven by a dfrtp_4 that the RTL places by name. It leaks 4.6 nW more than the dfrtp_1 at ff, 100 C, 1.95 V in the kit's Liberty, and the power-down current at ff_hot stays at 0.024 uA.

Neither change alone was enough. With the AOI21 alone, the margin was 1.28 ns at ss_cold and 1.29 ns at ss, 3.0 V, 85 C, and 10 mismatch samples at ss_cold went down to 1.19 ns, because the slow rel edge into the thick-oxide input of ls_up spreads with mismatch.

## Result

| Corner | Margin (ns) | 10 mismatch samples, least (ns) | Sigma (ns) |
|---|---|---|---|
| tt | 2.36 | 2.35 | 0.014 |
| ss_cold | 1.75 | 1.73 | 0.015 |
| ff_hot | 2.65 | 2.63 | 0.011 |
| ss, 3.0 V, 85 C | 1.61 | | |

At ss, 3.0 V, 85 C the path is now 0.88 ns to rel, 0.59 ns in ls_up, 0.28 ns in the latch and 0.65 ns in ls_down.
