# CI time with the core extracted

The CI run at 2d01e77 (2026-12-24), the first with comparator and anode_switches simulated from their extraction, took 35 min 15 s of wall time on 8 cores and 271 min of CPU time, over the 30 min that CI may take. The extracted comparator has 126 transistor instances, one for each finger, where its schematic has 15, so a frontend deck took 22.7 s in place of 13.2 s (ss_cold, one thread each). The mismatch rows multiply that: 90 frontend runs, 60 supply-noise runs of 2.2 us and 30 release runs.

Two changes took the time down without touching a row or a sample count:

- ngspice's KLU solver in place of its default sparse solver ([spice] options in each configuration). On one channel share at ss_cold it gave the same hold-off to the picosecond and took 38.6 s in place of 54.3 s. No bench runs a .noise analysis, which KLU breaks.
- The supply-noise deck lets its step grow to 0.5 ns between the ripple's 1 ns edges. At ff_hot the cmp and anode peaks agreed within 0.04 mV and the run took 11.8 s in place of 39.5 s. The same change in the power-down deck moved its current from 0.024 to 0.035 uA, because the average over the input pins' charging spikes needs the fine step, so that deck keeps it.
