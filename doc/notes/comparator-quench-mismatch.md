# comparator: quench spread under mismatch

Under 30 mismatch samples the quench took 1.49 to 2.60 ns at ss_cold (sigma 0.34 ns) and 1.52 to 3.66 ns at sf, 3.0 V, -40 C, where 7 samples missed the specification's 3 ns. The first stage tripped only once M3 carried the clamp current of about 21 uA on top of 0.75 of the mirror current, so the trip rested on the ratios of small, unrelated devices (M5 to M4, the clamp to M8, M7 to M1). The delay followed the comparator's idle current, which spread by 19% (sigma) at ss_cold, mostly from the two-unit pbias diode of W/L 1/0.5 and the small core devices. Every trip also waited for the tail to climb about 0.7 V, from the grounded anode plus a source-gate voltage to vth plus a source-gate voltage, on the tail current alone.

The first stage now has a 1:1 mirror and no clamp near the trip, so it trips where the pair balances and stage1 rises with the whole tail current. M8 has twice the W/L of M4 and carries twice its current at balance, so it turns on where stage1 equals the mirror node. The tail and the second-stage load are 44 units of W/L 1/1 each, the pbias diode is 8 such units carrying 24 uA, and the core devices grew to W/L 2/2 (NMOS) and 6/2 (PMOS) at 12 uA. The idle current sigma at ss_cold fell to about 10%.

A 26 fF MIM capacitor from the anode to the tail lifts the tail as the anode rises, so the trip depends little on the tail current. It costs recovery time, because the falling anode drags the tail down as well and M2 turns on only once the anode is well below vth. With 40 fF the comparator took 0.78 ns to trip and 1.28 ns to recover at ss_cold, with 26 fF 0.82 ns and 1.12 ns, and without the capacitor 1.00 ns and 1.03 ns, while the trip sigma over 16 samples at sf, 3.0 V, -40 C tripled.

Over 30 mismatch samples of the frontend bench (signoff sim at dfb742c, 2026-12-24) the quench takes 1.34 to 1.44 ns at tt (sigma 0.026 ns), 1.40 to 1.62 ns at ss_cold (sigma 0.057 ns), 1.30 to 1.38 ns at ff_hot (sigma 0.018 ns) and 1.34 to 1.65 ns at sf, 3.0 V, -40 C (sigma 0.081 ns), the widest of the corners and crossings. onset to cmp is at most 1.34 ns at ss_cold and 1.43 ns at sf, 3.0 V, -40 C.
