# bias_gen: start-up kick overshoot and early ready

The first start-up circuit charged the start node from zero through its weak pull-up after power-down, so the kick began only 12 ns after release. The kick (W/L 0.42/1) then drove the bias generator to several times its final current, and the ready timer, charged by a pbias copy, ran at that current. Ready rose 25 ns after release with the supply current at 80 uA against 18 uA settled. Presetting start high made the kick immediate, but with the same kick device ready then rose 6.6 ns after release with the comparator tail at 420 uA against 72 uA.

The start node is now preset high in power-down (M12), the kick device is W/L 0.42/5, M9 (W/L 4/0.5) ends the kick as nbias passes about 0.9 V, and the timer is held at zero while start is high. The kick length was chosen between fs_cold, where a strong kick overshoots, and ss_hot, where a weak one leaves the core low (ready margin 2.0 ns and 2.7 ns there).

A second kick device on pbias was also tried, to skip the pbias slew. It let the timer copy run at several times its final current, and ready rose 10 ns after release at tt while the load current settled only after 32 ns, so it was removed.

The core was later enlarged (bias_gen note on core area against settling), and the kick device is now L 3 with M9 at W/L 2/1.
