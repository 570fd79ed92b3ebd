# bias_gen: core stuck at a third of its current under mismatch

In a 30-sample run at ss_cold, one sample of a core with W/L 1/1 NMOS and 1/0.5 PMOS settled at 0.9 uA instead of about 2.6 uA, with only 27 mV across the degeneration resistor. That is close to the weak-inversion value n kT/q ln 4. The comparator tail in that sample carried 1 uA, which gave an 18 ns delay. The cause was an I*R of about 0.1 V against a threshold mismatch sigma of about 9 mV between the NMOS pair and 24 mV between the PMOS pair.

The core now uses W/L 1/2 NMOS and 2/2 PMOS with 0.14 V across R1. In 30 samples at each of tt, ss_cold and ff_hot no start failed, and the lowest comparator idle current was 32 uA (ss_cold).
