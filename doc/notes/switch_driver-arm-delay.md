# switch_driver: arm delay too long

The first arm delay drove a 40 kohm res_high_po from the arm node itself, into a 45 fF PMOS gate capacitor. Arm rising to reset_g falling measured 3.15 ns at tt, against about 1.5 ns wanted. The resistor loaded arm, so arm rose slowly and hung 0.3 V below vdda behind the latch's three-high PMOS stack, and the RC node reached the inverter threshold only 2.3 ns after arm.

An inverter now isolates arm from the resistor, and the RC node falls into an NMOS gate capacitor (W/L 5/3, 41 fF), which stays in inversion over the part of the swing that matters. With 20 kohm the delay was still 2.0 ns. The NAND3 in front of the reset driver had 2 um PMOS devices and took 0.5 ns from late_n to reset_g, so they went to 4 um (and the NMOS stack to 4 um), which gave 1.9 ns. The resistor then went down to 12.9 kohm (W/L 0.35/12).

The delay is now 1.61 ns at tt. It stays between 1.29 ns (fs, 3.6 V, -40 C) and 2.08 ns (ss, 3.0 V, 85 C).
