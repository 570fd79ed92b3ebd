# comparator: input pair kick on vth

The tail moves by about 0.8 V when the anode passes vth, and it couples into vth through the gate of M3. At tt vth rises by 84 mV when the anode fires and dips by 71 mV when it is reset to 0 V, and it recovers with the divider's time constant. The dip is 59 mV at ss_cold and 89 mV at ff_hot.

The dip matters when an avalanche holds the anode up during the reset. With a reset stand-in of W/L 40/0.5 and a photon 3.5 ns after the reset began, the anode sat at 0.39 to 0.56 V and vth at 0.65 to 0.72 V (tt, ss_cold, ss_hot, ff 3.0 V 85 C), and cmp stayed below 0.1 mV. The smallest margin between vth and the held anode is 89 mV at ss_hot, about four offset sigmas. No capacitor was added to vth at first, because it would slow the ready time.

Later the threshold lowest at re-arming was taken as the greater risk. vth now has a MIM capacitor of 660 fF, and the divider is 100 kohm in place of 715 kohm, so vth settles with a 12 ns time constant and the ready timer still comes after it. The comparator bench prints the largest deviation from the armed vth over the anode's rise and over the reset's fall as vth_kick_mv, 11.0 mV at tt, 9.3 mV at ss_cold and 13.1 mV at ff_hot (comparator bench, signoff sim at de8741f, 2026-12-24). The crossings are in the crossings table. The divider draws 33 uA at 3.3 V.
