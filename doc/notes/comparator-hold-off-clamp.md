# comparator: stage1 clamp through a hold-off

Without a clamp the tail rose to vdda during a hold-off, because M3 could deliver its current nowhere once M5 turned off, and the reset then pulled vth down by 196 mV at ss_cold. A diode clamp on stage1, switched in by cmp, held stage1 at 1.25 V, but at the stage-2 trip level it still carried several uA while cmp was high. The falling threshold moved up to the rising one (both 30 mV at tt), which leaves no hysteresis and lets a slow input chatter.

The clamp is now a PMOS (M6) from stage1 to vss with its gate on the mirror node and its body on the tail, inside the pair's well. Near either trip the mirror node sits close to stage1, so M6 is off and both thresholds rest on the pair alone. Through a hold-off M2 is off, the mirror node falls toward ground, and M6 holds stage1 about a PMOS threshold above it (1.8 V at ss_cold), below the tail, so the tail stays at vth plus a source-gate voltage. The thresholds are +40 mV rising and -2 mV falling at tt (comparator bench, signoff sim at de8741f).
