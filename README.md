# auchold

auchold is an active quench, counter-timed hold-off and automatic reset channel for one Geiger-mode avalanche photodiode, built as a hard macro for a SKY130 time-of-flight sensor. You place it beside the photodiode, tie the anode to its anode port, set a 6-bit hold-off code and run a clock of 4 to 20 ns. A comparator senses the avalanche on the anode and sets a 3.3 V latch that turns on a PMOS quench switch, with no logic in that path, so the quench never waits for the clock. The latched detection enables a glitch-free gated clock into a 6-bit counter, and when the count matches the code the latch is released, the NMOS reset switch pulls the anode back to ground and the channel re-arms.

The analog blocks are thick-oxide (g5v0d10v5) devices on 3.0 to 3.6 V, and the logic is sky130_fd_sc_hd on 1.62 to 1.98 V, over -40 to 85 C.

## Block diagram

```
 anode o---+--------------------------------------------------+
           |                                                  | anode_switches
           v inp                                              | quench PMOS, reset NMOS, keeper
      +------------+  cmp  +----------------+  q_n, arm  +----+-----------+
      | comparator |------>|  quench_latch  |----------->|  switch_driver |  quench_n, reset_g, keep_g
      +------------+       | arm flag and   |            |  break before  |
           ^ vth, pbias    | release lockout|            |  make, reset   |
      +------------+       +----------------+            |  timed by arm  |
      |  bias_gen  |            ^ rel_hv, pd_hv  | q       +----------------+
      +------------+            |                |
        ^ pd_hv    | ready  +-----------+   +-----------+
 3.3 V  |          v        | ls_up x 2 |   | ls_down x2|
 -----------------------------------------------------------------------
 1.8 V                      ^ rel, pd       | det_in, ready_in
                          +-----------------v--------------+
     clk, code[5:0], pd ->|         holdoff_logic          |-> det
                          +--------------------------------+
```

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| anode | inout | 0 to vdda | Photodiode anode. The cathode is biased 2.0 V above breakdown off the macro |
| clk | input | vddd | Hold-off step clock, 4 to 20 ns period, free-running |
| code[5:0] | input | vddd | Hold-off code, static while a hold-off runs. Code 0 counts as 64 |
| pd | input | vddd | Power-down, high active, asynchronous |
| det | output | vddd | High from the quench until the release, masked during wake-up |
| vdda | supply | 3.0 to 3.6 V | Analog supply |
| vddd | supply | 1.62 to 1.98 V | Logic supply |
| vss | ground | 0 V | Common ground |

## Operation

While the channel is armed, the keeper holds the anode at ground and both switches are off. An avalanche raises the anode toward the excess bias of 2.0 V. When it crosses vth (5/21 of vdda, 0.79 V at 3.3 V), the comparator sets q and the driver turns the quench PMOS on, which takes the anode to vdda. q is shifted down to det_in, synchronised on clk, and enables the kit clock gate. The counter counts gated edges, and on the edge at which it reaches the code it sets rel for one period. rel clears q, the quench gate returns to vdda, and the reset NMOS pulls the anode to ground. The reset switch turns off about 1.5 ns after the arm flag sets again, and not on rel, so an avalanche during the reset cannot leave the channel unarmed.

The hold-off, from the anode crossing vth on its rise to the anode crossing vth on its fall, lies between N T + L and (N + 1) T + L, where N is the code and L is one latency for each corner. A photon that arrives later in a long release keeps q set until the next release, so it gets a full hold-off too.

Hold pd high while the supplies come up. pd stops the clock at the macro input, resets the logic, turns the bias generator off and keeps the anode at vdda through the quench switch. After pd falls the channel runs one wake-up hold-off, which ends once at least 2 periods have been counted and the bias generator's ready flag is high, and det stays low until then.

## Results

The figures below come from the CI run of `.ci/run` in a fresh clone at commit a4b7030 on 2026-12-24 (signoff 1.6c, `signoff run signoff/auchold.toml` inside `make test`). The whole CI run took 15 min 23 s of wall time on 8 cores, of which the signoff run's specification check took 15 min 19 s. Every figure is from the schematics with estimated wire loads, because no block is drawn yet. The typical column is tt, 3.3 V, 1.80 V, 27 C. The worst column is the worst over tt, ss_cold and ff_hot, and under mismatch over 30 or 20 seeded samples at each of them.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| Channel quenches, holds off and resets at codes 1, 30 and 63 (typical) | 0 cycles | 0 | | met |
| Channel quenches, holds off and resets at codes 1, 30 and 63 | 0 cycles | 0 | 0 | met |
| Hold-off within N T + L and (N + 1) T + L, T = 4 ns | 1 ns | 0 | 0 | met |
| Anode crossing to quench switch on | 3 ns | 1.52 | 1.96 (ss_cold) | met |
| Anode crossing to quench switch on, under mismatch | 3 ns | 1.71 | 2.60 (ss_cold) | met |
| Reset returns the anode to within 50 mV of ground | 5 ns | 2.67 | 2.74 (ss_cold) | met |
| False triggers with 200 mV, 25 MHz ripple on vdda | 0 | 0 | 0 | met |
| False triggers with supply ripple, under mismatch | 0 | 0 | 0 | met |
| Power-down current, both supplies, ff at 85 C | 1 uA | | 0.023 (ff_hot) | met |
| Armed current, both supplies, counter idle | 300 uA | 136 | | met |
| Bias generator start-up from pd release and a supply ramp | 0 failed | 0 | 0 | met |
| Model hold-off against transistors | 1 ns | | | not built |
| Logic bench, reset test, setup and hold slack, routing | | | | not built |
| Avalanche onset to comparator output (stretch) | 1.5 ns | 1.32 | 1.71 (ss_cold) | missed at ss_cold |
| Wake-up from power-down to armed (stretch) | 200 ns | 80.5 | 102 (ss_cold) | met |
| Spurious counts during wake-up (stretch) | 0 | 0 | 0 | met |
| Release lockout at T = 20 ns (own row) | 0 | 0 | 0 | met |
| Photons inside the reset window quenched (own row) | 0 | 0 | 0 | met |
| Photons inside the reset window at ss, 3.0 V, 85 C (own row) | 0 | | 0 | met |
| Nodes between 20% and 80% of their supply in power-down (own row) | 0 | 0 | 0 | met |

In the same run the latency L was 8.9 ns at tt, 10.3 ns at ss_cold and 8.5 ns at ff_hot, and at tt the hold-offs were 13.0 to 16.8 ns at code 1, 129.0 to 132.8 ns at code 30 and 261.0 to 264.8 ns at code 63. The armed current splits into 113 uA from vdda and 23 uA from vddd. The channel bench runs its three codes as three ngspice processes of one thread each, and the longest of them (code 63 at ss_cold) took 10 min 12 s in that run. The block benches also ran once at the crossings of the specification's ranges, recorded in doc/crossings.rst.

The sign-off verdict is SIGNOFF OPEN. Every item that is not met or not built yet stands in signoff/pending with its reason, and CI prints that list.

## Commands

You need xschem, ngspice, Yosys with read_slang, Icarus Verilog, tclsh with tcllib, the sky130A PDK under $PDK_ROOT, and signoff, the project's sign-off command. signoff is a tool that the project needs and does not contain. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | Builds every netlist from source, runs the measurement tests and the logic testbench, then `signoff run signoff/auchold.toml` whole. This is the test command that CI runs. |
| `make sim` | Runs the channel bench at tt and prints the hold-off of every photon, by code. |
| `make crossings` | Runs the block benches once at each crossing corner, outside CI. |

The leaf cells are in xschem/, the frontend and auchold levels in spice/, the logic in rtl/, the benches and the sensor model in benches/, the scripts in scripts/ and the design notes in doc/notes/. The design review is doc/design_review.rst.
