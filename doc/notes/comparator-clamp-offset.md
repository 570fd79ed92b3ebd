# comparator: offset from the stage1 clamp

The diode clamp M6 on stage1 must carry the trip current of the second stage (the load current divided by the M8 to M6 ratio) before cmp switches. With a 1:1 load mirror this appeared as a systematic offset of +87 mV at tt and +123 mV at ff_hot. M5 is now 0.75 of M4, which leaves +41 mV at tt, +25 mV at ss_cold and +62 mV at ff_hot on the rising threshold.

A mirror of L 1 in place of L 0.5 lowered the offset sigma from 24 mV to 17 mV, but it added 60 to 80 ps to delay and recovery, and the worst of 30 samples at ss_cold went over 1.5 ns. The mirror stays at L 0.5, with an offset sigma of 22 mV.

This clamp and the 0.75 ratio were later removed, because the trip then rested on current ratios and spread widely under mismatch (comparator notes on the quench spread under mismatch and on the stage1 clamp through a hold-off).
