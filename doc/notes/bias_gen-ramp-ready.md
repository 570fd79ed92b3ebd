# bias_gen: ready during a supply ramp

On the 10 us supply ramp with pd_hv held low, ready rises at about 1.3 V of vdda at tt (3.8 us into the ramp), while the load current reaches 90% of its final value only near 3.0 V. The timer is released once the core runs at all, and a slow ramp gives it time to finish on a small current.

A PMOS in series with the timer charge, gated by a divider tap at 0.52 vdda, was tried. It moved the ready edge only to about 1.8 V, because the PMOS conducts enough below threshold over microseconds, and it added 5 ns to the ready time after release at tt. It was removed. Ready is therefore only meaningful after a power-down release, and this case is open.
