# ls_down: first sizing too slow at ss_cold

The first sizing used 2/0.5 PMOS in both inverters and gave 0.70 ns on the falling output at ss_cold, against 0.6 ns. The thick PMOS on vddd has only 1.62 V of gate drive against a threshold near 1.1 V at -40 C, so it carries about a fifth of the NMOS current per micron, and both rising nodes (mid on a falling input, out on a rising input) depend on it.

The first-stage PMOS was widened to 6/0.5 and the second to 4/0.5. That gives 0.44 ns rising and 0.55 ns falling at ss_cold into a dfrtp_1 D pin and 10 fF. The wide first-stage PMOS costs nothing on the input side, because its gate sits at vdda while q is set and it is off.
