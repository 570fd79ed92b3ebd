# Bench photon triggers: transmission-line delays

The front-end bench first timed its triggered photons (0.2 ns after the reset gate falls, and as the falling anode passes 1 V) with lossless transmission lines as delays. ngspice stopped with "timestep too small" (once with a timestep of 0) at a release edge, 550 to 570 ns into the run, at tt and in 12 of 30 mismatch samples. The lines put breakpoints of their own into the transient, and they clashed with the PWL edges.

The delays are now RC lags of bench resistors and capacitors behind an ideal copy of the node (1 kohm with 0.1 to 0.4 pF). The trigger pulse is slightly wider, and the run completes at tt with the default integration method.
