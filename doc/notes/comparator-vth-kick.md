# comparator: input pair kick on vth

The tail moves by about 0.8 V when the anode passes vth, and it couples into vth through the gate of M3. At tt vth rises by 84 mV when the anode fires and dips by 71 mV when it is reset to 0 V, and it recovers with the divider's time constant. The dip is 59 mV at ss_cold and 89 mV at ff_hot.

The dip matters when an avalanche holds the anode up during the reset. With a reset stand-in of W/L 40/0.5 and a photon 3.5 ns after the reset began, the anode sat at 0.39 to 0.56 V and vth at 0.65 to 0.72 V (tt, ss_cold, ss_hot, ff 3.0 V 85 C), and cmp stayed below 0.1 mV. The smallest margin between vth and the held anode is 89 mV at ss_hot, about four offset sigmas. No capacitor was added to vth, because it would slow the ready time.
