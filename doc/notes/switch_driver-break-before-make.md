# switch_driver: break-before-make gap too short

The reset enable NAND took quench_n straight on one input. Its NMOS starts to conduct once quench_n passes about 1 V, long before the quench PMOS is off, so the reset gate rose 0.19 to 0.24 ns after the quench gate had come within 1 V of vdda (frontend bench, schematic). Any extra wiring on reset_g or a slow quench_n edge would have let both switches conduct together.

quench_n now reaches the NAND through two inverters. The first has a 2/0.5 PMOS against a 0.42/0.5 NMOS, so it switches only as quench_n nears vdda, and the second restores the polarity. The gap from quench gate off to reset gate on (both at 1 V of drive) is 0.59 ns at tt, 0.65 ns at ss_cold and 0.53 ns at ff_hot, and 0.83 ns at ss, 3.0 V, 85 C. The reset time grows by about 0.35 ns (3.02 ns at tt, 4.01 ns at ss, 3.0 V, 85 C). A photon during the reset is not delayed, because q_n drops the reset gate directly.
