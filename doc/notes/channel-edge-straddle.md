# channel bench: edge photons on one side of the sampling instant at ss_cold

In the CI run at 2d01e77 (2026-12-24), the first with the core drawn and extracted, the row edge_photons_split failed at ss_cold: at each of codes 1, 30 and 63 both edge photons, 20 ps either side of the sampling instant, were counted in the same period. tt and ff_hot were split.

The calibration finds the instant by replaying det_in and the flop clock of one calibration photon into a row of kit flops with shifted data, to 1.5 ps. It put the instant at 2.715 ns in the period, det_in 112 ps ahead of the flop's clock edge. The channel deck itself, which runs with a largest step of 0.1 ns, missed a photon at 2.695 ns whose det_in led the edge by 142 ps, and caught one at 2.675 ns; the same deck with a 20 ps step caught the photon at 2.695 ns, as the replay said (share of code 1 at ss_cold rerun by hand from that CI run's folder). So the channel deck decides up to 40 ps from the true instant at ss_cold, and a straddle of 20 ps is finer than the deck can resolve. The deck's hold-offs moved by up to 60 ps between the two steps, which is small against the row's 1 ns.

The edge photons now land 60 ps either side of the instant. At ss_cold all three pairs were split (signoff sim of the channel bench at ss_cold, working tree after 2d01e77, 2026-12-24). A 20 ps step in every share would have kept the narrower pair, at about three times the run time.
