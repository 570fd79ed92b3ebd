# bias_gen: divider tap loads slowed vth

The first divider was a chain of 21 unit resistors (16 above vth, 5 below) for an exact ratio. With the estimated 2 fF on each of its 19 taps, vth reached 90% of its final value 25 ns after release, which set the ready time. The divider is now two whole resistors of the same width (W/L 0.35/559 and 0.35/174). vth settles in 12 ns at tt and sits at 0.236 to 0.237 of vdda, within 0.7% of 5/21, at every corner.

A 24 fF accumulation capacitor on vth, meant to reduce the kick from the comparator's input pair, was removed for the same reason. The kick itself is described in the comparator note on the input pair kick.
