# Sensor model: a latch with no regeneration

The first sensor model held its avalanche state with a target of max(photon, state x sig), where sig is 1 while the branch current is above 100 uA. Once the photon pulse had ended, any state between 0 and 1 was stable, so a triggered photon whose pulse peaked below 1 V left the branch partly closed. At ss, 3.0 V, 85 C the photon inside the reset window then drove only part of the avalanche current, and the anode settled at 0.757 V with the reset switch on, above vth. The channel stayed unarmed and the frontend bench counted three missed quenches.

The state now regenerates: its target uses a steep step of the state around 0.5, so it goes to 1 or to 0 within about 10 ps. With a full avalanche the reset switch holds the anode at 0.56 V at that crossing, and every photon is quenched.

The failure shows a real hazard as well: if the anode under reset and avalanche ever sits above vth, the arm flag never sets and the reset holds the avalanche indefinitely. The margin is kept by the reset switch's size and by vth at 5/21 of vdda, and the row quench_in_reset_hot checks it at the weakest corner.
