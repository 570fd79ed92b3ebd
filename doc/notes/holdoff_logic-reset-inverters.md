# holdoff_logic: one inverter per reset pin

The first synthesis gave 55 cells, 7 of them clkinv_1. The synchronisers were written with an active-high reset on pd, so dfflibmap put an inverter in front of the RESET_B pin of every flop on clk_on, and the input clock gate had one more. Each extra cell adds leakage to the power-down budget.

The RTL now resets those flops on negedge of pd_n, the same inverted pd that feeds the input and2, and scripts/synth.tcl runs opt_merge after dfflibmap so that the remaining identical inverters merge. The netlist has 49 cells with one inverter on pd.
