# ls_up: delay above 0.8 ns at ss_cold

The first sizing (an input inverter of 3/0.5 PMOS and 1/0.5 NMOS, 4/0.5 pull-downs, 1/0.5 cross-coupled PMOS and two-stage output buffers) gave 1.0 to 1.5 ns at ss_cold against 0.8 ns. Every stage takes about 0.2 ns there. The thick devices see only 1.62 V of gate drive from in, while the NMOS threshold is near 0.9 V and the PMOS threshold near 1.1 V at -40 C. The input inverter therefore has a dead band between about 0.5 V and 0.9 V, and M3 starts to pull n1 only after in has passed its 50% point. The falling output on a falling input also waits for the weak cross-coupled PMOS to raise n1 after n2 has fallen.

These variants were tried and did not help:
- Series PMOS in each branch, gated by in and by inb, to cut the contention at fs. The PMOS gated by inb is still fully on when in falls, so the slow edge did not move.
- A pull-down on n2 with its gate at vddd and its source at in. While in is low, M4 holds n2 low, and the pass device ties in to n2, so the kit buffer could not raise in above 0.2 V.
- Two-stage outputs taken from the opposite latch node. They came out within 20 ps of single-stage outputs.

The cell now uses single output inverters on n1 and n2, sized by a coordinate search over ss_cold and fs_cold with the block bench loads (a kit buf_1 driving in, 30 fF and 60 fF thick-gate stand-ins). An early bench drove both instances from one buf_1, which slowed the input edge by a further 0.1 ns, and each instance now has its own driver.

The result is 0.85 ns on rel_hv rising (the edge in the release path) and 1.05 ns worst over both outputs and both instances at ss_cold. The 0.8 ns target is not met at ss_cold, and the pd instance is at 0.83 ns at tt.
