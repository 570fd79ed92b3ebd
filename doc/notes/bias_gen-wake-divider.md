# bias_gen: switched wake-up divider for vth

To charge the vth capacitor quickly without a standing current, a second divider of 60 kohm was switched on from the power-down release until ready. With the switches at the far ends of its resistors, the upper resistor was left at 2.6 V when ready rose and discharged into vth, which jumped by 40 mV at ss_cold. With the switches next to vth, the slow edge of ready_b opened the upper switch first and left vth on the lower half alone for several ns, and vth fell by 90 mV. Both outlasted the ready margin.

The wake-up divider was dropped. The one divider is now 100 kohm with the 660 fF capacitor, which settles with a 12 ns time constant and costs 33 uA at 3.3 V.
