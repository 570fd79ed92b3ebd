# bias_gen: slow settling of the core

With the comparator's tail and load mirrored straight off the core PMOS diode, about 45 fF of gate load sat inside the positive loop of the beta multiplier, and the current settled with a time constant near 10 ns. A separate output branch (M5, M6) now carries the comparator's gates outside the loop.

A core of W/L 1/3 NMOS, chosen for matching, then settled with a time constant of 20 ns in response to a 0.2 uA step into nbias, which implies a loop gain near 0.7. At ff_hot the kick left it 17% low, and ready came 14 ns before the load current was within 10%. The core is now W/L 1/2 at 3.2 uA, which gives 11 ns, and at every corner and crossing run ready comes after the settling time.

The core was later enlarged to NMOS units of W/L 2/2 at 12 uA for matching (bias_gen note on core area against settling), and settles 15 to 40 ns after release.
