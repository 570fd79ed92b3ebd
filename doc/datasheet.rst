auchold datasheet
=================

auchold is an active quench, counter-timed hold-off and automatic reset channel for one Geiger-mode avalanche photodiode, delivered as a hard macro for a SKY130 time-of-flight sensor. You place it beside the photodiode, tie the diode's anode to the anode port, bias the cathode 2.0 V above breakdown off the macro, set a 6-bit hold-off code and run a clock of 4 to 20 ns. An avalanche is quenched within 3 ns by a comparator, a latch and a PMOS switch, with no logic and no clock in that path. The hold-off that follows is counted on the clock, so it is exact to one period, and the anode is then reset to ground by an NMOS switch and the channel re-arms by itself.

Features
--------

- Quench from the anode crossing the threshold to the quench switch on within 3 ns, under mismatch, at every corner.
- Hold-off of N periods plus one latency L, N set by a 6-bit code (0 counts as 64), on a free-running 4 to 20 ns clock.
- Self-timed reset that returns the anode to within 50 mV of ground in under 5 ns and quenches a photon that arrives during the reset as soon as the reset switch turns off.
- Glitch-free clock gating, so the counter only runs during a hold-off.
- Power-down below 1 uA with the clock running, and a wake-up that ends by itself once the bias is ready.
- Analog blocks in thick-oxide devices on 3.0 to 3.6 V, logic in sky130_fd_sc_hd cells on 1.62 to 1.98 V, -40 to 85 C.

Block diagram
-------------

::

   anode o---+--------------------------------------------------+
             |                                                  | anode_switches
             v                                                  | quench PMOS, reset NMOS, keeper
        +------------+  cmp  +----------------+  q_n, arm  +----+-----------+
        | comparator |------>|  quench_latch  |----------->|  switch_driver |
        +------------+       | arm flag and   |            |  break before  |
             ^ vth, pbias    | release lockout|            |  make, reset   |
        +------------+       +----------------+            |  timed by arm  |
        |  bias_gen  |            ^ rel_hv, pd_hv  | q       +----------------+
        +------------+            |                |
          ^ pd_hv    | ready  +-----------+   +-----------+
   3.3 V  |          v        | ls_up x 2 |   | ls_down x2|
   ------------------------------------------------------------------
   1.8 V                      ^ rel, pd       | det_in, ready_in
                            +-----------------v--------------+
       clk, code[5:0], pd ->|         holdoff_logic          |-> det
                            +--------------------------------+

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - anode
     - inout
     - 0 to vdda
     - Photodiode anode
   * - clk
     - input
     - vddd
     - Hold-off step clock, 4 to 20 ns period, free-running
   * - code[5:0]
     - input
     - vddd
     - Hold-off code, static while a hold-off runs, 0 counts as 64
   * - pd
     - input
     - vddd
     - Power-down, high active, asynchronous
   * - det
     - output
     - vddd
     - High from the quench until the release, low during wake-up and power-down
   * - vdda
     - supply
     - 3.0 to 3.6 V
     - Analog supply
   * - vddd
     - supply
     - 1.62 to 1.98 V
     - Logic supply
   * - vss
     - ground
     - 0 V
     - Common ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Analog supply vdda
     - 3.0 to 3.6 V
   * - Logic supply vddd
     - 1.62 to 1.98 V
   * - Junction temperature
     - -40 to 85 C
   * - Clock period T
     - 4 to 20 ns
   * - Photodiode
     - 27 V breakdown, 2.0 V excess bias, 250 ohm series resistance, 2 pF, with 0.3 pF of wiring to the anode port

The characteristics below were simulated with that photodiode as a bench model on the anode. The clock, code and pd inputs were driven through 50 ohm or 1 kohm with 0.1 to 1 ns edges, and det drove a kit buffer.

Operation
---------

While the channel is armed, a long keeper NMOS holds the anode at ground and both switches are off. A photon starts an avalanche, which raises the anode toward the excess bias. When the anode crosses the threshold vth (5/21 of vdda, 0.79 V at 3.3 V), the comparator sets the quench latch, and the driver turns on the quench PMOS, which takes the anode to vdda and so the diode 1 V or more below breakdown. The latched detection is shifted down to the logic, synchronised on clk, and enables the kit clock gate of a 6-bit counter. On the edge at which the count reaches the code, the logic raises rel for one period. rel clears the latch, the quench switch turns off, and once its gate is back at vdda the reset NMOS pulls the anode to ground. The reset turns itself off about 1.5 ns after the latch's arm flag is set again, and the channel is armed.

A photon that arrives during the reset, once the anode has fallen below the excess bias, starts an avalanche that the reset switch holds below vth until the reset turns off, about 1.5 ns after the arm flag sets. It is then quenched as on an armed channel and gets its own full hold-off. A photon that arrives late in a long release keeps the latch set until the next release, so it also gets a full hold-off.

Hold-off
--------

The hold-off runs from the anode crossing vth on its rise to the anode crossing vth on its fall:

   hold-off = (N + 1 + phi) T + t_det + t_rel

N is the code (64 for code 0) and phi, between 0 and 1, is the wait from the detection reaching the synchroniser to the next clock edge that takes it, in periods. t_det is the least time from the anode crossing vth to a rising edge of clk that still counts the detection (comparator, latch, ls_down and the synchroniser's setup). t_rel runs from the clk edge that sets rel to the anode crossing vth on its fall (clock to rel, ls_up, latch, break-before-make, reset switch). Neither depends on the code, so every hold-off lies between N T + L and (N + 1) T + L with one latency L = T + t_det + t_rel for each corner and clock period.

::

   clk       _|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_
   anode     __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾\___
   det       ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾\_____
   rel       _____________________ ... ______/‾‾‾\_____
               |<t_det>|<-- (N + 1 + phi) T -->|<t_rel>|
               anode crosses vth        anode crosses vth

The timed model, with its parameters measured by the model bench at each corner, gives the hold-off against code below, for a photon whose detection reaches the synchroniser half a period before a clock edge (phi = 1/2). The table and the plot come from `make linearity` at 18a94a6, which runs the model at every code at T = 4 and 20 ns. The model counts periods exactly and none of its delays depends on the code, so its hold-off is a straight line of slope T with no step error. At codes 30 and 63 the model bench compared it with the transistor channel at the same photon time, and the two agreed within the error in the last column.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (ns)
     - Slope (ns a code)
     - Intercept (ns)
     - Largest step error (ns)
     - Largest distance from the line (ns)
     - Model against transistors, codes 30 and 63 (ns)
   * - tt
     - 4
     - 4.000
     - 11.46
     - 0.000
     - 0.000
     - 0.033
   * - tt
     - 20
     - 20.000
     - 35.46
     - 0.000
     - 0.000
     - 0.033
   * - ss_cold
     - 4
     - 4.000
     - 12.30
     - 0.000
     - 0.000
     - 0.057
   * - ss_cold
     - 20
     - 20.000
     - 36.30
     - 0.000
     - 0.000
     - 0.057
   * - ff_hot
     - 4
     - 4.000
     - 11.00
     - 0.000
     - 0.000
     - 0.011
   * - ff_hot
     - 20
     - 20.000
     - 35.00
     - 0.000
     - 0.000
     - 0.011

The intercept is L + T/2. In the same run the model's latency L at T = 4 ns was 9.46 ns at tt, 10.30 ns at ss_cold and 9.00 ns at ff_hot, with t_det 1.82, 2.03 and 1.70 ns and t_rel 3.64, 4.27 and 3.30 ns. The comparison of model and transistors was made at T = 4 ns only.

.. image:: holdoff_vs_code.png
   :alt: Model hold-off against code at T = 4 and 20 ns, at the tt, ss_cold and ff_hot parameters

.. image:: cycle.png
   :alt: Anode, quench gate and reset gate through one cycle at tt

The cycle above is the frontend bench at tt, run by `make plots` at 5827775. In that bench rel comes from a source 50 ns after the photon rather than from the counter, so the plot shows the quench on the left and the release, reset and re-arm on the right.

Power-up and power-down
-----------------------

Hold pd high while the supplies come up. With pd high the clock is stopped at the macro input, the logic is reset, the bias generator is off, and the quench switch holds the anode at vdda, so the diode stays below breakdown and draws no avalanche current. Every internal node sits at a rail and det is low.

When pd falls, the logic leaves reset through a two-flop synchroniser on clk and runs one wake-up hold-off. It ends on the first gated edge at which at least 2 periods have been counted and the bias generator's ready flag, shifted down and synchronised, is high. det stays low until then, and the reset that follows arms the channel. You can raise pd at any time, also during a hold-off or a reset, and the channel wakes up the same way.

Restrictions
------------

- Keep code static while a hold-off runs. A code changed during a hold-off can let the counter pass it, and the hold-off then ends at the next match, up to 64 periods later.
- clk must run while pd is low, or a hold-off never ends.
- Hold pd high while either supply is outside its range.

Electrical characteristics
--------------------------

The table is generated by scripts/datasheet_table.tcl from the values that `signoff run signoff/auchold.toml` wrote in the CI run named in its first line. Typical is tt (3.3 V, 1.80 V, 27 C). Worst is the worst over tt, ss_cold (ss, 3.0 V, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 3.6 V, 1.98 V, 85 C, low resistors and capacitors), with the corner it came from, and under mismatch over 30, 20 or 10 seeded samples at each corner where the row says so. The reset time runs from rel rising at the analog front end until the anode enters and stays within 50 mV of ground. Counted from the clk edge that raises rel it is longer by the logic's clock-to-rel delay, and exceeds 5 ns at the slow corners. In the From column, "schematic, core extracted" means that comparator and anode_switches were simulated from their extraction (capacitance only), the other analog blocks from their schematics with estimated wire loads, and the logic as the routed netlist of the OpenROAD flow in the kit's cell netlists, which carry no layout or routing parasitics. With the cells' own parasitics the logic is slower and draws more from vddd: the release margin (det_in low to the next clock edge after a release) at ss, 3.0 V, 85 C then falls below the 1 ns of its row, and the vddd share of the armed current is higher. "model and schematic" rows compare the timed model with that netlist.

.. include:: characteristics.rst

Not yet signed off
------------------

Two items stand in signoff/pending, and CI prints that list:

- The stretch row onset to comparator output (at most 1.5 ns) is missed on the extracted core. Its best figure is 1.82 ns at ss_cold (CI run at 1967ed2), after three recorded attempts. It gates nothing.
- The gated-mode input for triggered observation windows is later work and is not designed.

The analog blocks other than comparator and anode_switches are not drawn yet, so no row is signed off on a fully extracted macro.

Layout
------

.. image:: layout.png
   :alt: The drawn core, comparator on the left and anode_switches on the right

The comparator and anode_switches are drawn by layout/core.tcl and every bench simulates them from their extraction (capacitance only). The other blocks are schematics with estimated wire loads, and the logic is the routed netlist of the stock OpenROAD flow.
