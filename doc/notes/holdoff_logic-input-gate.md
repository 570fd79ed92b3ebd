# holdoff_logic: pd released in the high phase of clk

The first wake-up check expected rel on a fixed clock edge after pd fell, and failed by one edge when pd fell while clk was high. The input and2 then passes a rising edge on clk_on at the instant pd falls, which is also the instant the asynchronous resets are released. The first stage of each synchroniser may or may not take that edge, so the wake-up can end one period early.

This is harmless because every register is either in reset or behind the clock gate at that instant, and the two-flop synchronisers absorb a metastable first stage. The testbench accepts either edge when pd falls in the high phase and a fixed edge when it falls in the low phase. A hold-off is never shortened by it, because a hold-off never starts during power-down.
