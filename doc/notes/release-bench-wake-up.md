# release bench: first photon before the wake-up at sf_cold_low

The release bench sent its first photon at 85 ns, on the assumption that the channel had woken by then. At the sf, 3.0 V, -40 C crossing bias_gen raises ready 74.5 ns after power-down is released (bias_gen bench in make crossings at c4899e7, 2026-12-24), so the wake-up release came at 89.8 ns, after the first photon. That photon was lost in the wake-up, the bench counted three releases for four expected, and it reported a margin of -1000 ns for a channel that worked.

The first photon now comes at 210 ns, after the 200 ns that the specification allows for the wake-up, so the bench holds at any corner that meets the wake-up row. The bench runs 125 ns longer.
