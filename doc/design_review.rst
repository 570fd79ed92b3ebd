Design review
=============

The plan of auchold was read against the specification before any circuit was drawn. Each finding below was a concrete case worked through the plan, and the plan was changed as given. A second reading of the plan, also without simulation, added the cases S1 to S3. The cases R11 to R20 come from reading the netlists and waveforms of the first channel on transistors at d790b43 and from further runs of that commit, R21 to R24 from the first drawing of the core and its extraction (71fa0db to 2d01e77), and R25 to R28 from the routed logic, the model bench and their CI run (01e6595 to 928c267). Figures said to be extracted come from the CI run at ee8690e on 2026-12-24, in which comparator and anode_switches are simulated from their extraction and the other blocks from their schematics. No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A one-period reset raced the comparator's recovery at ss_cold and T = 4 ns. The comparator came back after rel_hv had fallen, so the reset-dominant latch set again with no photon and the channel looped.
     - serious
     - The quench latch has an arm flag, set while cmp is low and q is clear, and q is set by cmp only while armed. The comparator's first stage is clamped.
     - channel bench at every corner (failed_cycles counts a re-trigger), including one photon right after each code's last reset
   * - R2
     - A photon inside the reset window at T = 20 ns met a reset switch held on for the whole period, and a latch that ignored cmp until rel_hv fell. The quench came up to 19 ns late and about 70 pC flowed.
     - serious
     - The reset switch turns off on the arm flag delayed by about 1.5 ns. An armed cmp sets q at once, and the break-before-make drops the reset gate first.
     - frontend bench photons right after the reset and as the falling anode passes 1 V, at T = 4 and 20 ns (rows quench and quench_in_reset)
   * - R3
     - The reset budget assumed too little capacitance and a switch in its linear region. At ss, 3.0 V, 85 C the reset path came to 6.3 ns against 5 ns.
     - serious
     - The reset NMOS is at most 100 ohm at ss, 3.0 V, 85 C (77 ohm drawn), and the budget was rewritten.
     - frontend reset_time_ns at every corner, and the frontend bench at the ss, 3.0 V, 85 C crossing (row quench_in_reset_hot runs the bench there)
   * - R4
     - The power-down bench had stopped the clock, but clk runs freely. The synchroniser flops and the clock gate then draw about 25 uA at ff_hot.
     - serious
     - pd gates clk at the macro input with a kit and2. The power-down bench runs the clock at 4 ns.
     - powerdown bench at ff_hot with the clock running (row pd_current)
   * - R5
     - In power-down the comparator's first-stage output and tail floated, so its output inverter could conduct or fight the clamp.
     - serious
     - pd pulls the first-stage output to vss and the second-stage output to vdda, and every internal node has a power-down level.
     - powerdown bench, which lists every node between 20% and 80% of its supply (row powerdown_levels, at every corner)
   * - R6
     - A fixed wake-up count cannot serve both clock periods. Sixteen periods take 425 ns at T = 20 ns.
     - serious (stretch row)
     - bias_gen gives a ready flag, shifted down and synchronised. The wake-up hold-off ends on the first gated edge with at least 2 periods counted and ready high.
     - wakeup bench at T = 4 and 20 ns (rows wakeup_time and wakeup_spurious)
   * - R7
     - ls_up at fs, -40 C, 3.6 V and 1.62 V needs about 2.4 times the pull-down ratio of ss_cold, and no corner ran it. A shifter stuck there leaves the channel quenched.
     - serious
     - ls_up is sized at that point, and the crossing list carries fs and sf.
     - make crossings (block benches and the frontend bench at the six crossings), recorded in the crossing record
   * - R8
     - A photon 20 to 100 ps before the synchroniser's sampling edge is counted one period later on transistors than in a model that samples exactly at the edge.
     - serious
     - The model bench places its photons at least 1 ns from the sampling instant measured on the transistors.
     - model bench at every corner (row model_holdoff), which calibrates the sampling instant on the channel's own synchroniser and places its photon half a period from it (from the calibration's first placement of the instant since the CI time work of R28, with the distance from the measured instant checked to be at least 1 ns)
   * - R9
     - The channel run had been budgeted at 3.6 us but placed 10 photons a code, and the model bench repeated codes 30 and 63 on transistors, so CI would pass 30 minutes.
     - minor
     - 8 photons a code (6 spread, 2 at the edge) plus one right after a reset, and one photon a code on transistors in the model bench. One transient of all three codes (4.2 us) took 11.5 min at ss_cold with signoff sim alone and 13.2 min inside the whole signoff run of make test at commit 78f0562, so the channel bench now runs the three codes as three ngspice processes of one thread each.
     - channel bench run times and the CI wall time, recorded in the README
   * - R10
     - The quench budget assumed typical bias current. At ss_cold the constant-gm current is about 0.6 times typical.
     - minor
     - The comparator is budgeted at the ss_cold current (150 uA at typical).
     - frontend quench_delay_ns under mismatch at every corner (row quench_mismatch)
   * - R11
     - det_in fell 0.38 ns before the synchroniser's next edge at ss, 3.0 V, 85 C and T = 4 ns (0.56 ns at ss_cold), so a slightly slower clock or mismatch would start the next hold-off one period short. ls_up took 1.05 to 1.15 ns.
     - serious
     - q falls from the latch's clear through an inverter and a NOR, in parallel with the latch, and rel comes from a dfrtp_4. The margin is 2.33 ns at tt, 1.73 ns at ss_cold, 2.61 ns at ff_hot and 1.59 ns at ss, 3.0 V, 85 C, where ls_up now takes 0.52 ns.
     - release bench (rows release_margin, release_margin_mismatch over 10 samples, release_margin_hot at ss, 3.0 V, 85 C), and make crossings
   * - R12
     - Under 30 mismatch samples the quench spread from 1.49 to 2.60 ns at ss_cold and from 1.52 to 3.66 ns at sf, 3.0 V, -40 C, because the comparator's first stage tripped on a ratio of currents from small devices.
     - serious
     - The first stage has a 1:1 mirror and trips where the pair balances, the tail and second-stage sources come from one array of 44 units of W/L 1/1, a PMOS clamp in the pair's well acts only through a hold-off, and a MIM capacitor couples the anode into the tail (26 fF then, 58 fF once drawn, R21). Over 30 samples on the schematic the quench took 1.34 to 1.44 ns at tt, 1.40 to 1.62 ns at ss_cold, 1.30 to 1.38 ns at ff_hot and 1.34 to 1.65 ns at sf, 3.0 V, -40 C, with a sigma of at most 0.081 ns (signoff sim at dfb742c). Extracted, it takes 1.75 to 1.96 ns at tt, 1.90 to 2.26 ns at ss_cold and 1.67 to 1.78 ns at ff_hot, and 1.88 to 2.39 ns at sf, 3.0 V, -40 C with a sigma of 0.131 ns (signoff sim of the crossing configuration at e598830).
     - frontend bench under 30 samples (row quench_mismatch at tt, ss_cold and ff_hot, and the same row of the crossing record at sf, 3.0 V, -40 C)
   * - R13
     - vth rose by 112 mV as the anode fired and fell by 93 mV as the reset pulled it down, so the threshold was lowest just as the channel re-armed.
     - serious
     - vth has a 660 fF MIM capacitor, and the divider is 100 kohm. The kick was 11.0 mV at tt, 9.3 mV at ss_cold and 13.1 mV at ff_hot on the schematic (signoff sim at de8741f), and is 15.6, 12.9 and 18.0 mV extracted (R22).
     - comparator block bench (row vth_kick at every corner, and make crossings)
   * - R14
     - The reset gate rose 0.19 to 0.24 ns after the quench gate had turned off, on schematics with estimated loads.
     - serious
     - quench_n reaches the reset enable through two inverters, the first of which switches only near vdda. The gap, with the switches drawn and extracted, is 0.59 ns at tt, 0.66 ns at ss_cold and 0.54 ns at ff_hot.
     - frontend bench (row break_before_make at every corner), and the planted fault reset_enable_on_quench_n, which the row catches
   * - R15
     - At ff, 3.0 V, 85 C ready rose 0.17 ns after the bias current had settled, so the wake-up hold-off could end on an unsettled comparator.
     - serious
     - The bias core has larger devices and a longer kick device, and the threshold divider settles with a 12 ns time constant. ready comes 24.6 ns after the settling at tt, 45.7 ns at ss_cold and 14.9 ns at ff_hot (signoff sim at de8741f).
     - bias_gen block bench (row ready_margin at every corner, and make crossings)
   * - R16
     - The channel bench's two photons at the synchroniser's edge both landed after the flop's decision point, so the bench never straddled it.
     - minor
     - The bench measures the sampling instant on the transistors after the same idle time and places the pair either side of it, each in its own share (20 ps at first, 60 ps since R23).
     - channel bench (row edge_photons_split at every corner)
   * - R17
     - The latency depends on the clock (T + 4.9 ns at tt, T + 6.2 ns at ss, 3.0 V, 85 C), but the README gave one L for each corner.
     - minor
     - L is written as T + t_det + t_rel, and the channel bench prints both delays at each corner.
     - channel bench figures t_det_ns and t_rel_ns, quoted in the README
   * - R18
     - As the reset gate fell, its charge took the armed anode to -22 to -37 mV, and the reset figure stopped at the first crossing of 50 mV, so a deeper undershoot would still pass.
     - minor
     - The reset time is now the time until the anode enters and stays within 50 mV of ground on both sides until the next photon, and the bench prints the undershoot.
     - frontend bench (row reset, figure undershoot_mv), and the measurement tests of scripts/frontend.tcl
   * - R19
     - Every leaf schematic joined its devices by a label on each pin, with no wire, so the circuit could not be read on the sheet.
     - minor
     - comparator, bias_gen, quench_latch, switch_driver and anode_switches are drawn with wires, vdda at the top and vss at the bottom. Each netlist was compared device by device before and after the redrawing.
     - the comparisons recorded in the commits of each redrawing
   * - R20
     - The channel bench's longest process (code 63 at ss_cold, 10 min alone) went past its 30-minute limit on a machine loaded about 2.5 times.
     - serious
     - The photons of each code are split over 11 one-thread processes, each with its own wake-up and calibration. The longest took 3 min 17 s at ss_cold.
     - channel bench run times, and the CI wall time in the README
   * - R21
     - The first drawing of the core passed DRC and LVS, but its extracted quench took 2.53 ns at ss_cold against 1.46 ns on the schematic. The drawn tail carried about 42 fF more than the schematic, mostly the pair's own n-well and the coupling inside the pbias array, and the rising anode must lift the tail to the trip.
     - serious
     - Each row of the pbias array belongs to one device, with its drain bus clear of the gate bus, and C1 is 58 fF in place of 26 fF, so that it keeps its share of the drawn tail. The extracted quench takes 1.86 ns at tt, 2.10 ns at ss_cold and 1.72 ns at ff_hot. The comparator's recovery from a hold-off grew with C1 (2.13 ns at ss_cold extracted, over the plan's 1.5 ns); the arm flag waits for it.
     - frontend_core (row quench at tt, ss_cold and ff_hot on the drawn core), and the rows quench and quench_mismatch of auchold
   * - R22
     - The extracted vth kick reached 19.5 mV at ff_hot against the row's 20 mV. The anode's gate bus in metal 2 ran over the gate contacts of M3, which sit on vth.
     - minor
     - M2's gates join in metal 3 over M3's fingers. The kick is 18.0 mV at ff_hot; what is left comes mostly from the coupling between the pair's gates and the tail inside the devices.
     - comparator block bench (row vth_kick at every corner), and make crossings
   * - R23
     - With the core extracted, both edge photons at ss_cold were counted in the same period at every code. The replay of the flop finds the sampling instant to 1.5 ps, but the channel deck, with its 0.1 ns step, decided up to 40 ps earlier.
     - minor
     - The edge photons land 60 ps either side of the instant, more than the deck's own error; with a 20 ps step the deck agrees with the replay.
     - channel bench (row edge_photons_split at every corner)
   * - R24
     - CI took 35 min 15 s once the core was extracted: the extracted comparator has 126 transistor instances in place of 15, and the mismatch rows run the frontend-level decks 180 times.
     - serious
     - ngspice's KLU solver (the same figures, 29% less time on a channel share) and a 0.5 ns largest step in the supply-noise deck between the ripple's edges. CI took 25 min 13 s.
     - the CI wall time in the README
   * - R25
     - The stock flow's clock tree balanced the synchroniser flops against the clock gate with delay buffers on the ungated clock. Nine of its twelve clock buffers switched on every edge, and the armed current at tt rose from 229 to 261 uA.
     - minor
     - The tree is built without insertion delay or dummy loads, with six clkbuf_2 of which three run on the ungated clock. The armed current is 240 uA at tt.
     - armed bench on the routed netlist (row armed_current); design note on closing the flow
   * - R26
     - The flow placed a buf_1 port buffer between the dfrtp_4 release flop and rel, which undid the drive that the release margin needs into ls_up's thick-oxide input.
     - serious
     - rel is kept free of a port buffer, and its output delay is budgeted from the clock pin of the first detection synchroniser, where the release margin is measured.
     - release bench at every corner, under mismatch and at ss, 3.0 V, 85 C (rows release_margin, release_margin_mismatch, release_margin_hot), and logic_flow's setup slack
   * - R27
     - On the routed netlist the channel and release benches still timed det_in against clk_on, which became the root of the clock tree, ahead of two clock buffers and the port buffer of det_in. The channel bench then put all three edge photon pairs on one side of the real sampling instant.
     - serious
     - The flow names the first detection synchroniser's clock and data nets (det_sync_clock, det_sync_data), and both benches time det_in there.
     - channel bench (row edge_photons_split) and release bench
   * - R28
     - The model bench, the flow, the last two planted faults and the routed netlist in the channel-level benches took CI from 28 to about 42 minutes at 928c267.
     - minor
     - The front end deck steps at up to 0.1 ns with a wider photon inside the reset window (the first try at that step left the photon one sample long at ff_hot), and the model latency row is judged at ss_cold alone. An earlier start of the channel's shares split no edge pair at ss_cold and was undone. Then: the power-down deck's saving transient had stepped at 10 ps for want of a given largest step; device bypass is on in every deck but the power-down deck; and the channel's calibration and shares, and the model bench's channel runs, start from a seeded operating point of the woken channel in place of a wake-up each; the model bench starts its channel runs before the replay of the sampling instant, and the channel runs its shares in three lanes. CI took 25 min 43 s at 1967ed2. Design note on CI time.
     - the CI wall time in the README
   * - S1
     - At T = 20 ns a photon 10 ns into rel_hv sets q and clears the arm flag, and rel_hv, still high, clears q again at once. The reset switch then turns on into the avalanche.
     - serious
     - rel_hv clears q only until the arm flag first sets within that pulse, and is then ignored until it falls (the release lockout in quench_latch).
     - frontend photon 10 ns into a 20 ns release (row release_lockout, at every corner)
   * - S2
     - An avalanche during the reset, with the reset switch at 100 ohm and vth at 0.5 V, holds the anode at 0.57 V. cmp never falls, the arm flag never sets, and the channel stays unarmed and blind for about 0.5 us.
     - serious
     - vth is 5/21 of vdda (0.71 V at 3.0 V, 0.85 V at 3.6 V), above the 0.56 V that the reset switch holds under a 250 ohm avalanche at ss, 3.0 V, 85 C. The reset switch stays on until the arm flag has set, whatever rel_hv does.
     - frontend photons as the falling anode passes 1 V (rows quench_in_reset at every corner and quench_in_reset_hot at ss, 3.0 V, 85 C), and the avalanche figure of the anode switches' block bench
   * - S3
     - The current rows simulate the synthesised logic, while the routed logic that ships can carry clock-tree, port and hold buffers. A few more cells would use up the power-down and armed margins unseen.
     - serious
     - Once the flow runs, its routed netlist is written out and its transistor view replaces the synthesised one in the channel, armed, powerdown and wakeup benches.
     - channel, armed, powerdown and wakeup benches on the routed netlist of flow/ (build/flow/holdoff_logic.spice), with 6 clock buffers, 10 port buffers and 2 hold buffers; the flow keeps rel free of a port buffer, and builds its clock tree without delay buffers after they had raised the armed current from 229 to 261 uA (design note on closing the flow)

The fix of R2 also changed the logic. Its hold bit ignores the synchroniser for one edge after a release instead of waiting to see det_in low, so det_in must be low before the synchroniser's next clock edge, or the next hold-off starts one count short. The release bench measures the time from det_in low to that edge, and the rows release_margin, release_margin_mismatch and release_margin_hot hold it to at least 1 ns at every corner, under mismatch and at ss, 3.0 V, 85 C.
