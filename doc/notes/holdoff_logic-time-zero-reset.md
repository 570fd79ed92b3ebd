# holdoff_logic: pd asserted from time zero in RTL

With pd high from time zero, Icarus showed rel as x until the first wake-up. The RTL registers reset on an edge of pd_n, and a level that is already there when the processes start gives no edge. The kit cell models in the synthesised netlist reset on the level and do not show it.

The testbench now starts with pd low and raises it after 0.1 ns. A reset test of the RTL must do the same, or run on the synthesised netlist.
