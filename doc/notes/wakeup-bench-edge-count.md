# wakeup: one spurious count that was no edge

With the routed logic the wake-up bench gave one spurious count at T = 20 ns, although rel rose once and det stayed low over the whole run. The bench counts edges as the mean of the rising steps times the number of steps, and with 8,580 points one edge came out as 0.9999999999999999. That is less than 1, so the bench took it for a missing release. The synthesised netlist had given another number of points, for which the product happened to be 1.

The counts are now rounded to the nearest integer, as the release bench already did.
