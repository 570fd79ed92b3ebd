# Channel bench: run time over its budget

The first channel deck ran codes 1, 30 and 63 in one transient of 4.2 us. With a time step of 20 ps passed to tran, ngspice took it as its largest step, and the run at tt had not finished after 21 min. With 0.1 ns it took 9.7 min at tt and 11.5 min at ss_cold with signoff sim alone, and 13.2 min at ss_cold inside the whole signoff run of make test at commit 78f0562, where eight simulations shared the cores. That is over the 12 min that one corner may take.

The channel bench is now a command bench (scripts/channel_run.tcl). It writes one deck for each code around the same bench body (benches/channel.sp), runs the three as ngspice processes of one thread each in their own folders, and judges their tables together, so the hold-off tolerance and the latency are still taken over every photon of every code. Each process runs its own wake-up and calibration pass, which costs about 0.2 us of simulated time each.
