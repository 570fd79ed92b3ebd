# quench_latch: slow release pull-up

The first q latch folded the release and the lockout straight into its complex gate, so the pull-up of q_n was a stack of four PMOS devices (arm, pd_hv, rel_n and lock, each W 4 um). At tt, q_n took 1.8 ns to reach 3 V after rel_hv, and rel_hv to anode below 50 mV came to 2.9 ns, with little left for the slow corner.

The release and the lockout now meet first in a NAND2 (clear_n = !(rel_hv & lock_n)), which leaves a stack of three (clear_n, arm, pd_hv) at W 8 um. q_n now reaches vdda/2 about 0.5 ns after rel_hv, and the reset time is 2.3 ns at tt and 3.0 ns at ss, 3.0 V, 85 C.

With clear_n at the output end of the stack, q_n jumped to 0.44 V above vdda as the lock set and clear_n rose, because the charge of the turning-off PMOS went straight into q_n and only the weak hold path holds q_n high. The clear_n device now sits at the vdda end, and the kick at that edge is below 0.1 V. The largest kick left is 0.17 V, coupled from the driver's NAND3 as the reset turns off.
