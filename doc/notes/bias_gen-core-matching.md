# bias_gen: core area against settling

To cut the spread of the comparator current, core devices of four times the area (NMOS W/L 2/4, PMOS 6/6) were tried. They halved the current sigma at ss_cold, but the core settled 50 to 90 ns after release, because it creeps toward its operating point with a loop gain near 1 and the larger gates load nbias. With a kick-end device (M9) of W/L 1/1 the kick lasted longer, but in one sample at fs, 3.6 V, -40 C the start node hovered at 1.1 V against the weak pull-up, and ready came 112 ns after release.

The core now has NMOS units of W/L 2/2 at 12 uA and PMOS devices of W/L 6/2, M9 is W/L 2/1 and the kick device is L 3. The load current settles 15 to 40 ns after release at every corner and crossing (bias_gen bench, signoff sim runs of the rebuild, 2026-12-24), and over 16 samples at fs, 3.6 V, -40 C and ff, 3.6 V, 85 C with high resistors every ready margin was at least 14 ns. At de8741f the margin is 24.6 ns at tt, 45.7 ns at ss_cold and 14.9 ns at ff_hot.
