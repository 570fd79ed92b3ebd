# release: det_in low too close to the next clock edge

The counter clears after a release only if det_in has fallen before the synchroniser's next clock edge. The release bench (benches/release.sp) measured 0.56 ns of margin at ss_cold and 0.38 ns at ss, 3.0 V, 85 C with T = 4 ns, against the 1 ns budget of the release path. The path split as follows at ss, 3.0 V, 85 C.

| Step | Delay (ns) |
|---|---|
| clk_on to rel (dlclkp_1 and a dfrtp_1) | 0.99 |
| rel to rel_hv (ls_up) | 0.73 |
| rel_hv to q low (quench_latch) | 1.16 |
| q to det_in low (ls_down) | 0.74 |

Two steps were slow. In the latch, q came from the inverter on q_n, so it fell only after the stack of three release PMOS had raised q_n (0.62 ns after clear_n). The inverter then had to discharge the ls_down input together with the hold and arm gates (0.41 ns). The rel flop was a _1 cell loaded by the logic fan-out and by the 7.4/0.5 thick PMOS gate of ls_up, and its slow edge also slowed ls_up by about 0.2 ns.

## Fix

The q port now has its own gate, q = !(q_n | clear) with clear = !clear_n, which is q_latch & clear_n. It falls two gate delays after clear_n, in parallel with the latch clearing, and no longer waits for q_n. The latch's own hold and arm gates keep the inverter output, now the internal net q_latch. Outside a release clear is low, so q follows the latch as before. Once the lock has set in a long release, clear is low again, so a photon late in the release still sets q and keeps it set until the next release.

rel is driven by a dfrtp_4 that the RTL places by name. It leaks 4.6 nW more than the dfrtp_1 at ff, 100 C, 1.95 V in the kit's Liberty, and the power-down current at ff_hot stays at 0.024 uA.

Neither change alone was enough. With the first version of the q gate (below) and the _1 flop, the margin was 1.28 ns at ss_cold and 1.29 ns at ss, 3.0 V, 85 C, and 10 mismatch samples at ss_cold went down to 1.19 ns, because the slow rel edge into the thick-oxide input of ls_up spreads with mismatch.

## Coupling from rel_hv

The first version of the q gate was an AOI21 on rel_hv and lock_n, q = !(q_n | (rel_hv & lock_n)), one gate delay after rel_hv. In the quench_latch block bench, the falling edge of rel_hv at the end of a locked 20 ns release coupled through the rel_hv devices of the AOI21 into q, which dipped by 0.1 V at ss, 3.0 V, 85 C and failed the bench's 50 mV hold check. lock_n was still low at the time, so the dip came from coupling and not from both pull-down devices conducting. Moving rel_hv to the bottom of the pull-down stack cut the dip to 0.07 V but did not remove it. Taking q from clear removes it, because clear_n only dips by about 0.1 V at that edge and the inverter that makes clear does not pass it. The extra inverter costs about 0.03 ns of margin.

The q gate adds 5 um of gate width to q_n and the clear inverter adds 5 um to clear_n. In the quench_latch bench at ss, 3.0 V, 85 C the quench delay rose from 0.66 ns to 0.68 ns and the reset time from 2.99 ns to 3.11 ns.

## Result

| Corner | Margin (ns) | 10 mismatch samples, least (ns) | Sigma (ns) |
|---|---|---|---|
| tt | 2.33 | 2.32 | 0.015 |
| ss_cold | 1.73 | 1.71 | 0.017 |
| ff_hot | 2.61 | 2.60 | 0.012 |
| ss, 3.0 V, 85 C | 1.59 | | |

At ss, 3.0 V, 85 C the path is now 0.88 ns to rel, 0.52 ns in ls_up, 0.50 ns in the latch and 0.52 ns in ls_down. Every crossing of the specification's ranges gives at least 1.59 ns.
