# Benches: CI time with the model bench and the routed logic

The model bench, the flow, the last two planted faults and the routed netlist in the channel-level benches took the CI run at 928c267 to about 42 minutes on 8 cores (auchold's spec group 1939 s, its faults group 443 s), against the 30 minute aim.

First attempt: the front end deck, which runs about 94 times in CI, held its step to 50 ps over 600 ns although the circuit sits still most of that time. With a 0.1 ns step, as in the channel deck, a run at ss_cold took 33 s in place of 51 s and its figures moved by at most 21 ps. In the CI run at 928c267 the rows quench_in_reset and release_lockout then failed at ff_hot. The photon that the deck makes as the falling anode passes 1 V lasted about 0.1 ns, the lag of anode_late, and at ff_hot the anode falls so fast that the larger step held it for one sample only, so the sensor's branch never closed. The deck's stimulus, not the circuit, had changed.

Fix: anode_late now lags by 0.3 ns, which widens that photon without moving its start, and the deck keeps the 0.1 ns step. At tt, ss_cold and ff_hot, at ss_cold heated to 85 C and over the 30 mismatch samples at ff_hot, every photon inside the reset window was quenched and the release lockout held. The model bench's front end deck uses the same 0.1 ns step, so that the model's parameters and the channel it is compared with are simulated alike.

A second attempt started the channel's shares and the model bench 150 ns after pd falls instead of 200 ns, since the slowest wake-up at T = 4 ns in that CI run was 103 ns (ss_cold). The channel bench at ss_cold then missed the row edge_photons_split: both photons of every pair, at 152.709 and 152.829 ns, were counted on the same side, although the calibration had placed the sampling instant between them. The cause was not found in the time given, so the start stays at 200 ns, where the pairs split at every corner.

The row model_latency is judged at ss_cold alone, where its limit's budgets apply, so its planted fault reruns the model bench at one corner and the faults group ends sooner.
