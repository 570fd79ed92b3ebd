# Benches: CI time with the model bench and the routed logic

The model bench, the flow, the last two planted faults and the routed netlist in the channel-level benches took the CI run at 928c267 to about 42 minutes on 8 cores (auchold's spec group 1939 s, its faults group 443 s), against the 30 minute aim.

First attempt: the front end deck, which runs about 94 times in CI, held its step to 50 ps over 600 ns although the circuit sits still most of that time. With a 0.1 ns step, as in the channel deck, a run at ss_cold took 33 s in place of 51 s and its figures moved by at most 21 ps. In the CI run at 928c267 the rows quench_in_reset and release_lockout then failed at ff_hot. The photon that the deck makes as the falling anode passes 1 V lasted about 0.1 ns, the lag of anode_late, and at ff_hot the anode falls so fast that the larger step held it for one sample only, so the sensor's branch never closed. The deck's stimulus, not the circuit, had changed.

Fix: anode_late now lags by 0.3 ns, which widens that photon without moving its start, and the deck keeps the 0.1 ns step. At tt, ss_cold and ff_hot, at ss_cold heated to 85 C and over the 30 mismatch samples at ff_hot, every photon inside the reset window was quenched and the release lockout held. The model bench's front end deck uses the same 0.1 ns step, so that the model's parameters and the channel it is compared with are simulated alike.

A second attempt started the channel's shares and the model bench 150 ns after pd falls instead of 200 ns, since the slowest wake-up at T = 4 ns in that CI run was 103 ns (ss_cold). The channel bench at ss_cold then missed the row edge_photons_split: both photons of every pair, at 152.709 and 152.829 ns, were counted on the same side, although the calibration had placed the sampling instant between them. The cause was not found in the time given, so the start stays at 200 ns, where the pairs split at every corner.

The row model_latency is judged at ss_cold alone, where its limit's budgets apply, so its planted fault reruns the model bench at one corner and the faults group ends sooner.

## Third attempt: the power-down deck's step, device bypass and woken runs

The CI run at e21e3a7 took 43 min 26 s; its spec group kept the eight cores busy for about 36 min. The run folders of that CI run, rerun one at a time with one ngspice thread, showed where the time went.

The power-down deck took 472 s at tt, three times the armed deck's 500 ns. Its second transient, which saves every node for the floating-node count, was `tran 0.1n 400n 399.5n`. Given no largest step, ngspice takes a fiftieth of the span from the start of saving to the end, 10 ps, and stepped the whole 400 ns at 10 ps. The step is now given as 0.1 ns, that of its first transient, and the deck took 121 s at ff_hot with the same figures (0.02637 uA, no floating node).

Device bypass (`.option bypass=1`, set for every bench in the configuration) lets a device whose terminal voltages have not moved beyond the solver's tolerances keep its last evaluation. Two thirds of ngspice's time in these decks was spent loading the devices. The release deck at tt took 66 s in place of 93 s with its figures unchanged to 0.1 ps. Over one corner each, the delays of the channel, front end and release benches moved by at most 2 ps, the wake-up time by 12 ps in 143 ns, the anode's undershoot by 0.6 mV and the armed current by 0.1%; in the next CI run the vth kick moved by 0.1 mV and the bias generator's ready margin, a settling time read against a band, by 0.8 ns at tt and 0.2 ns at ff_hot. The power-down current moved from 0.0264 to 0.0274 uA at ff_hot: a nA average of a supply that the clock kicks every 2 ns is a small difference of large charges. The power-down deck therefore turns bypass off again.

The channel bench ran the 200 ns wake-up from pd in its calibration and again in each of its 11 shares, 2.4 us of its 6.6 us at each corner. Now a wake-up run at each of codes 1, 30 and 63 stops at 196 ns, a whole number of clock periods, with the channel armed, and writes every node voltage. The calibration and each share start from that state: the operating point with pd low, seeded with those voltages by `.nodeset`, at the wake-up run's 196 ns, so the clock keeps its phase and the first slot starts 4 ns in. Before the calibration a seeded operating point is solved and compared with the wake-up run's end; the bench fails if a node of the channel sits on the other side of half of either supply, that is, if a flop, a latch or a flag changed state. The nodes that do move are inside the kit's cells (stack nodes between two off transistors, which the operating point settles by leakage) and three nodes of the switch driver and the quench latch, by at most 0.26 V at tt, which stay on their side. The model bench's channel runs start the same way.

With bypass and woken runs, the channel bench took 1192 s of processor time at tt (1711 s with bypass alone), 1264 s at ss_cold and 1128 s at ff_hot. Its figures moved by at most 7 ps in the hold-offs and 3 ps in the latency; the edge pairs split at all three corners, the case that the second attempt broke. The model bench at ss_cold gave a latency of 10.295 ns (10.298 ns before) and a hold-off error of 0.062 ns (0.057 ns).

At ss_cold one share then failed a cycle: the photon right after the reset was judged to find the anode still at 135 mV. That photon is a smooth behavioural pulse with no breakpoint, and the deck stepped over its rise in 0.07 ns; its own avalanche had started inside that step, and the judge, which looked at the anode 10 ps before the photon crossed 0.5, read the start of that avalanche by interpolation. The anode had been at -24 mV at the last point before the photon began to rise. The judge now reads the re-arm at the table's last point before the next photon begins to rise when that comes earlier, and a case in the measurement tests covers it. Runs: signoff sim of the channel, model, front end, release, wake-up, armed and power-down benches, one corner each, working tree after 45dce88, 2026-12-24.

The CI run at 9aa9a2d took 31 min 35 s: the spec group 25 min 18 s, the faults group 4 min 6 s. The faults group waited on the model bench at ss_cold, whose two replays of the sampling instant (26 s and 45 s) stood between the calibration and the channel runs. The model bench now places its photon from the calibration's first placement of the instant (det_in the flop's guessed 0.2 ns setup ahead of its clock edge), starts the channel runs at once and measures the instant meanwhile; it fails if the photon lands under 1 ns from the measured instant (design review R8), and at ss_cold it landed 1.97 ns from it, with the same latency, 10.295 ns, and a hold-off error of 0.063 ns. The bench took 123 s alone at ss_cold. In that CI run the three channel corners also ran all 33 of their shares at once beside five other benches, some 38 ngspice processes of about 0.7 GB each on 8 cores and 23 GB; each corner now runs its shares in three lanes, longest first. Alone at tt the channel bench then takes longer (706 s in two lanes, against 369 s) for the same processor time (1252 s against 1192 s); whether the lanes also shorten the whole CI run is measured by the next CI run only.

The CI run at 1967ed2 took 25 min 43 s (spec group 22 min 1 s, faults group 1 min 58 s), SIGNOFF PASS for both configurations. Its figures differ from those at e21e3a7 by the amounts above: the model's hold-off error at ss_cold 0.063 ns (0.057 ns), its latency there 10.295 ns (10.298 ns), the quench delay under mismatch 2.254 ns (2.26 ns). How much of the 5 min 52 s gained over the run at 9aa9a2d came from the lanes and how much from the model bench's order was not measured apart; the faults group alone went from 4 min 6 s to 1 min 58 s.

A later CI run at e7245e4, whose only change to code let the wake-up runs go through the lanes' pool, gave the same values in every row in 27 min 40 s (spec group 23 min 59 s, faults group 1 min 55 s), SIGNOFF PASS for both configurations: the whole run varies by about two minutes from one run to the next.
