# Benches: the front end deck's largest step

The model bench, the logic flow and the last two planted faults brought about 30 CPU-minutes to a CI run that already took 28 minutes on 8 cores, so CI would have passed its 30 minute aim.

Cause: the front end deck runs about 94 times in CI (three corners, 90 mismatch samples and the hot slow case) and held its step to 50 ps over 600 ns, although most of that time the circuit sits still. A run at ss_cold took 51 s.

Fix: the deck's largest step is 0.1 ns, as in the channel deck. The same run took 33 s, and its figures moved by at most 21 ps (quench delay 2.099 to 2.104 ns, reset time 3.269 to 3.290 ns, break-before-make 0.663 to 0.665 ns, release 1.298 to 1.305 ns). The model bench's front end deck uses the same 0.1 ns step, so that the model's parameters and the channel it is compared with are simulated alike.
