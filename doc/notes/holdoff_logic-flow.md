# holdoff_logic: closing the stock flow

The logic goes through the stock OpenROAD flow (flow/config.mk) from the project's own synthesised netlist, at the ss_n40C_1v60 and ff_n40C_1v95 corners of the kit's Liberty. These are the slowest and the fastest of the kit's views inside the logic supply and temperature range. The benches simulate the routed netlist. Five problems came up on the way.

## Final report hung

The first run stopped in its final report and never ended. The clock-tree builder had placed a dummy load (a clkbuf with a floating output) to balance the tree, and the report's image step failed on its output pin (GUI-0111) and left OpenROAD waiting. A floating cell also leaks in power-down for nothing. The tree is now built with -dont_use_dummy_load, and flow/flow.tcl runs the flow under a time-out so that a hang fails.

## A port buffer on rel

buffer_ports put a buf_1 between the dfrtp_4 release flop and the rel port. That undoes the _4 flop, which is there to drive the thick-oxide input of ls_up. The rel net is now marked dont_touch before the port buffers are placed and released right after global placement. Left marked, it crashed the repair in global routing (ODB-0372), because the repair swaps the pins of a gate on rel.

## rel budget against the clock port

rel was first budgeted from the clk port (2.6 ns at the slow corner). After the tree the port to rel took 2.85 ns, because the release flop sits behind the input gate, the clock gate and four clock buffers. What the release margin needs is the time from the edge at the first detection synchroniser to rel, since det_in must fall 1 ns before that flop's next edge, and that flop is behind half of the same tree. The output delay of rel now counts from that flop's clock pin (-reference_pin). Its 1.4 ns leave the synthesised netlist 0.73 ns of slack at the slow corner, the margin that the release bench had to spare at ss_cold.

## Armed current with delay buffers

With the first tree the armed current at tt rose from 229 uA to 261 uA, and the logic's share from 23 uA to 54 uA. The tree builder had balanced the synchroniser flops against the clock gate with three delay buffers and one more buffer, all clkbuf_2 on the ungated clock, so twelve clock buffers served 16 sinks and nine of them switched on every edge. The tree is now built with -no_insertion_delay. It has six clkbuf_2, three on the ungated clock, and the armed current is 240 uA.

## Benches timed det_in against the tree's root

The release and channel benches timed det_in against clk_on, which was the synchronisers' clock in the synthesised netlist. In the routed netlist clk_on is the root of the tree, two clock buffers ahead of the flops, and det_in reaches the first flop through a port buffer. At tt the channel bench then put all three edge photon pairs on one side of the true sampling instant (edge_pairs_unsplit = 3), because its replay of det_in and clk_on into kit flops no longer matched the flop in the channel. The flow now names the clock and data nets of the first detection synchroniser flop det_sync_clock and det_sync_data (flow/netlist.tcl), and both benches measure there.

## Icarus and unknown outputs

The first reset test counted every sample as unknown while rel and det were plainly 0 or 1. Icarus gave $isunknown of the concatenation of the two output nets as true. The test now compares each output with 0 and 1 in turn, and it still counts an x on rel when the release flop's reset is cut.
