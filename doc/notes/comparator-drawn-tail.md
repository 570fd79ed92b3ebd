# comparator: quench delay of the drawn core at ss_cold

The first drawing of the core (layout/core.tcl at 71fa0db) passed DRC, LVS and the quench row, but its extracted quench delay at ss_cold was 2.53 ns against 1.46 ns on the schematic, and onset to cmp 2.24 ns (signoff run signoff/frontend_core.toml at 71fa0db, 2026-12-24). The slowest photon was the one right after a reset.

Cause. The input pair works with its tail following the anode: while the anode is below vth, M2 carries the whole tail current and the tail sits one source-gate voltage above the anode. When the anode rises, the tail must be lifted to vth plus that voltage before M3 takes the current, and it is lifted by M1's current and by C1 from the anode. The drawn tail carries about 42 fF that the schematic does not have: 12 fF to vss, mostly the pair's own n-well (0.12 fF/um2 over about 70 um2), 11 fF to pbias, 7 fF to vdda and the rest to the neighbouring nets. Removing the tail's extracted wiring from a copy of the ss_cold run gave 1.84 ns, and removing the second stage's 32 fF as well gave 1.52 ns, so the tail was the main cause.

Fix. First, each row of the pbias array was given to one device (M1 in rows 0 and 3, M7 in rows 1 and 2, so both keep a common centroid) with its drain bus along the middle of the diffusion, clear of the gate bus. The tail's coupling to pbias fell from 11.4 to 8.9 fF, but the delay did not move (2.56 ns): most of what is left lies inside the devices and in the well. Second, C1, which lets the rising anode lift the tail, went from 26 fF to 58 fF and then to 104 fF, so that it keeps its share of the drawn tail. The extracted quench delays at tt, ss_cold and ff_hot were:

| C1 | tt | ss_cold | ff_hot | comparator recovery at ss_cold |
|---|---|---|---|---|
| 26 fF | 1.99 ns | 2.56 ns | 1.75 ns | not run |
| 58 fF | 1.86 ns | 2.10 ns | 1.72 ns | 2.13 ns |
| 104 fF | 1.76 ns | 1.85 ns | 1.68 ns | 2.74 ns |

(signoff run signoff/frontend_core.toml and signoff sim of the comparator bench on the extracted core, working trees between 71fa0db and the commit that brings this note, 2026-12-24.) A larger C1 also drags the tail further down when the reset pulls the anode to ground; both input devices then turn off until M1 recharges the tail, and the comparator's recovery grows. C1 is 58 fF: the quench delay keeps 0.9 ns of room to the specification's 3 ns at ss_cold before mismatch, and recovery stays nearer its plan budget of 1.5 ns. The recovery is not a row: the arm flag waits for cmp to fall however long it takes, and the reset time at ss_cold stayed at 3.27 ns.

The stretch row onset to comparator output (at most 1.5 ns) was tried three times and is still missed on the extracted core at ss_cold: 2.24 ns with the first drawing, 2.28 ns with the array's buses moved, and 1.82 ns with C1 at 58 fF (1.56 ns at 104 fF, given up for the recovery). It gates nothing and is printed as missed.

vth_kick on the extracted comparator at ff_hot was 19.5 mV against the row's 20 mV, with the inm bus 0.84 um above the inp bus (it was 0.6 um): removing the 3 fF of extracted wiring on inm from a copy of that run gave 12.8 mV. Of those 3 fF, 0.64 fF went to the anode, mostly where the inp bus in metal 2 ran over M3's gate contacts, and 1.6 fF to the tail, mostly inside the pair. M2's gates now join in metal 3 over M3's fingers, which took the anode's share to 0.37 fF and the kick at ff_hot to 18.0 mV. Taking the inm bus out of the tail well by the shortest way moved the tail's share only from 1.60 to 1.52 fF, so that route was not kept. (signoff sim of the comparator bench and signoff run --only lvs,pex,drc, working trees before the commit that brings this paragraph, 2026-12-24.)
