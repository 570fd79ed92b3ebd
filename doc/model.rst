Timed model
===========

model/auchold.sv is a timed real-number SystemVerilog model of the whole macro. The anode is a real voltage, the analog blocks are delays and switch resistances, and the hold-off logic is rtl/holdoff_logic.sv itself, instantiated by the model. You compile it with Icarus together with that RTL and the kit's Verilog cell models (primitives.v and sky130_fd_sc_hd.v, with ``-DFUNCTIONAL``), because the RTL places three kit cells by name. The logic bench also sets ``-DUNIT_DELAY=#0.02`` as ``make logic-test`` does, so that the kit flops and the RTL registers never sample each other in the same time step.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Function
   * - clk
     - input
     - logic
     - Clock pin of the macro
   * - code[5:0]
     - input
     - logic
     - Hold-off code, 0 counts as 64
   * - pd
     - input
     - logic
     - Power-down, high active
   * - det
     - output
     - logic
     - Detection output of the logic
   * - photon
     - input
     - logic
     - A rising edge starts an avalanche in the sensor inside the model
   * - anode
     - output
     - real
     - Anode voltage in V

Parameters
----------

The model holds no figure of the macro. It reads every parameter at time 0 as a plusarg (``+t_cmp=1.0``) and stops with ``$fatal``, naming each one that is missing. The model bench measures them at each corner and writes them to model.params in its run folder, as lines of a name and a value, with ``#`` starting a comment line. tests/cases/model_tt.params is a copy of that file at tt, which the logic bench reads.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Unit
     - Meaning
   * - vdda
     - V
     - Analog supply
   * - vth
     - V
     - Comparator threshold
   * - c_anode
     - pF
     - Total anode capacitance of sensor, wiring and macro
   * - t_cmp
     - ns
     - Anode crossing vth at the avalanche's slope to cmp high
   * - t_set
     - ns
     - cmp to the quench gate on (latch and driver)
   * - t_det
     - ns
     - cmp to det_in high at the logic's input (latch and ls_down)
   * - r_quench
     - ohm
     - Quench switch
   * - t_sample
     - ns
     - Decision instant of the synchroniser after the clk pin's rising edge, may be negative
   * - t_clk_rel
     - ns
     - clk pin rising edge to rel at the logic's output
   * - t_ls_up
     - ns
     - rel to rel_hv, and pd to pd_hv
   * - t_clear
     - ns
     - rel_hv to the quench gate off
   * - t_reset_on
     - ns
     - rel_hv to the reset gate on
   * - r_reset
     - ohm
     - Effective reset switch resistance from vdda down to vth
   * - t_det_fall
     - ns
     - rel_hv to det_in low
   * - r_keeper
     - ohm
     - Keeper
   * - t_rearm
     - ns
     - Anode crossing vth falling to the reset gate off
   * - t_ready
     - ns
     - pd falling to ready_in high

The sensor is the bench sensor of the specification and is fixed in the model: a photon closes a 250 ohm branch toward the 2.0 V excess bias, which opens again once its current falls below 100 uA.

Operation
---------

The anode node is solved exactly between switch changes. Its conductances (avalanche, quench, reset and keeper) give a Thevenin target and a time constant with c_anode, and each update is an exact exponential toward that target, so the 2 ps step never makes it unstable. A vth crossing or the end of the avalanche is placed at its own instant inside a step. Once the anode is within 0.1 mV of its target and no avalanche is left to end, the step loop sleeps until the next switch change or photon.

cmp rises t_cmp after the anode crosses vth on its rise and falls at the crossing on its fall. The quench latch sets q on a rising cmp only while armed, and on pd_hv. The arm flag sets when cmp is low with q clear, and clears when q sets. Each rel_hv pulse clears q once, so a photon later in the same release keeps q set until the next release. q setting drops the reset gate at once and turns the quench gate on t_set later. The keeper is on whenever the quench gate is off, as in switch_driver. The reset gate turns on t_reset_on after rel_hv and off t_rearm after the anode falls through vth.

pd_hv follows pd after t_ls_up, sets q, clears the arm flag and drops ready_in, which rises again t_ready after pd falls. Raise pd after time zero, because the RTL resets on an edge of pd (design note 'holdoff_logic: pd asserted from time zero in RTL').

When t_sample is positive, the logic's clock is delayed by it and rel still reaches the logic's output t_clk_rel after the pin edge. When it is negative, det_in and ready_in are delayed instead. A detection whose det_in rises before a clk edge plus t_sample is therefore taken at that edge.

The hold-off runs from the anode crossing vth on its rise to the anode crossing vth on its fall, and the model splits each one into the terms of

    hold-off = (N + 1 + phi) T + t_det + t_rel

where t_det runs from the rising crossing to the latest clk edge that still takes det_in, and t_rel from the clk edge that sets rel to the falling crossing. The hold-off lies between N T + L and (N + 1) T + L, with L = T + t_det + t_rel. With the parameters at tt the model gives t_det = 1.82 ns, t_rel = 3.64 ns and L = 9.46 ns at T = 4 ns (make linearity at 18a94a6).

Model bench
-----------

The model bench (scripts/model_run.tcl, bench model) makes the parameters and compares the model with the transistors at each corner. It runs three simulations of the transistor netlists that signoff gives it:

- The front end alone (benches/model_frontend.sp), with the sensor, one photon and a release of one period from a 1 kohm source. It gives vth, c_anode (from the anode's rise to vth through 250 ohm toward 2.0 V), the delays t_cmp to t_rearm, r_quench and r_reset (from the anode's swings, as effective resistances on c_anode), r_keeper (from a copy of the switches with the anode held at 0.1 V) and t_ready.
- The channel's calibration run of the channel bench, one photon at code 1, with the replay of det_in and the synchroniser's clock into kit flops. It gives the sampling instant, t_sample and t_clk_rel, with the logic in its place and its real loads.
- The channel at codes 30 and 63, one photon each, placed half a period (2 ns) from the sampling instant as the calibration first places it (det_in the flop's guessed setup time of 0.2 ns ahead of its clock edge), so that these runs start while the replay measures the instant. The bench prints the photon's distance from the measured instant and fails if it is under 1 ns; at ss_cold it was 1.97 ns (signoff sim of the model bench, working tree after 9aa9a2d).

The calibration and the two channel runs start, as in the channel bench, from the channel's state at the end of a wake-up run at their code (196 ns after time 0, pd released at 5 ns): its operating point with pd low, seeded with that run's node voltages and checked against them. The model wakes from pd itself, and its photon time is the transistor runs' plus 196 ns.

The model then runs at the same codes with the same photon time and clock phase, and the bench prints holdoff_error_ns, the larger difference between the model's and the transistors' hold-offs (row model_holdoff), and the model's latency latency_ns with its t_det_ns and t_rel_ns (row model_latency). All three simulations step at up to 0.1 ns, as the channel deck does.

Signals for benches
-------------------

A bench reads these through hierarchical names under the model instance.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - holdoff_ns
     - Last hold-off, rising to falling vth crossing, in ns
   * - holdoffs
     - Count of hold-offs ended, which increments at each falling crossing
   * - rise_time, fall_time
     - Last rising and falling vth crossings, in ns
   * - holdoff_periods, holdoff_phi, holdoff_t_det, holdoff_t_rel, holdoff_sum
     - N + 1, phi, t_det and t_rel of the last hold-off started by a photon, and their sum
   * - q, arm, cmp, rel_hv, det_in
     - Latch state and the signals around it
   * - quench_gate, reset_gate, keeper_gate, avalanche
     - Switch states and the sensor's avalanche
   * - logic_core
     - The holdoff_logic instance

Logic bench
-----------

tests/logic/auchold_model_tb.sv drives the model and checks each case against an expected value that it prints next to the result. You run it with ``make model-test``, or through signoff as the command bench logic_bench, which prints ``failures = N`` and lists each miss by name. It compiles and runs in $SIGNOFF_DIR when that is set, else in build/logic_bench/, and it exits non-zero on a compile error or a crash. A case that does not finish within its own time-out is a failure, and the bench then recovers the channel through power-down. ``make model-smoke`` runs a short smoke bench that prints a few hold-offs and their terms.

The bench covers these cases, with its expectations taken from the parameters:

- every code from 1 to 63 and code 0 at T = 4 ns, one photon each at phases stepping through the period, and phase sweeps of eight photons at codes 1, 30 and 0
- eleven codes from 1 to 63 and code 0 at T = 20 ns, and a phase sweep of eight photons at code 5
- for each hold-off, the window N T + L to (N + 1) T + L, the model's own terms, the quench delay t_cmp + t_set, the anode at vdda at the release and below 50 mV after re-arm, and det rising t_cmp + t_det after the crossing and falling within t_clk_rel of the release edge, once
- power-up with pd high, then the wake-up, with det masked and the release inside the window that the ready flag and the two synchronisers allow
- pd raised during a hold-off, during a reset and for one period while armed at T = 4 ns, and for one period at T = 20 ns, each followed by a wake-up and a normal hold-off
- a photon while the reset pulls the anode down, a photon inside the reset after the crossing, a photon right after re-arm, and a photon late in a 20 ns release, each quenched with its own full hold-off
- a code changed during a hold-off, upward and past the count, which ends at the next match, at most 64 periods later

The planted fault count_clear_without_hold (tests/faults/count_clear_without_hold.patch) clears the counter on rel alone and not on hold. The edge after a release then counts the synchroniser's stale detection, and the next hold-off starts from a count of 1, so logic_bench misses the hold-off window at every code of both clock periods.
