# Logic bench: photon at the start of the reset

With the model bench's own parameters at tt in place of the provisional ones, the logic bench missed two checks of the case "photon as the reset pulls the anode down": the second photon gave no hold-off.

Cause: the case fires 0.15 ns after the reset switch turns on. The provisional parameters had an 80 ohm reset switch, under which the anode was already below the 2.0 V excess bias by then. The measured effective resistance from vdda to vth is 153 ohm, so the anode is still at 2.3 V when the photon comes, the diode is below breakdown, and the model starts no avalanche. That is the right behaviour of the sensor, and the expectation of the case was wrong.

Fix: the case keeps its stimulus and now expects what a diode below breakdown does (no avalanche, one hold-off, one det pulse, one release, and the channel re-armed), and it checks that the anode is above 2.0 V at the photon. A new case fires the photon as the anode falls through 1.5 V in the reset, where the diode is above breakdown, and expects the second photon to be quenched with a full hold-off of its own.
