Crossing record
===============

Each block's shortest bench runs once, outside CI, at the crossings of the specification's ranges that the signoff corners leave out. You run them with ``make crossings``, which uses the corners of ``crossings/crossings.toml``. The figures below are from that run at commit e598830 on 2026-12-24, with comparator and anode_switches simulated from their extraction and the other blocks from their schematics with estimated wire loads, and with the logic supply at 1.62 V except at sf_cold_low and ff_high_passives (1.98 V).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, vdda, temperature, passives
     - vth (V)
     - bias_gen current (uA)
     - ready / ready margin (ns)
     - Comparator delay / recovery (ns)
     - vth kick (mV)
     - Reset switch (ohm)
     - Anode under reset and avalanche (V)
     - ls_up in the release path (ns)
     - Release margin (ns)
     - Quench delay (ns)
     - Onset to cmp (ns)
     - Reset time (ns)
     - Break-before-make (ns)
     - Release (ns)
     - Missed quenches
     - Failed starts
   * - ss_hot_low
     - ss, 3.0 V, 85 C, high
     - 0.713
     - 74.1
     - 61.6 / 25.0
     - 1.12 / 1.45
     - 11.8
     - 73.5
     - 0.543
     - 0.52
     - 1.59
     - 2.10
     - 1.65
     - 4.19
     - 0.83
     - 1.48
     - 0
     - 0
   * - ff_hot_low
     - ff, 3.0 V, 85 C, low
     - 0.712
     - 100.3
     - 44.3 / 18.1
     - 0.98 / 1.00
     - 14.6
     - 66.6
     - 0.494
     - 0.41
     - 2.20
     - 1.79
     - 1.45
     - 3.57
     - 0.68
     - 1.19
     - 0
     - 0
   * - fs_cold_high
     - fs, 3.6 V, -40 C, typical
     - 0.859
     - 71.5
     - 66.4 / 38.2
     - 1.00 / 1.61
     - 16.7
     - 42.9
     - 0.325
     - 0.45
     - 2.12
     - 1.85
     - 1.77
     - 2.71
     - 0.47
     - 1.15
     - 0
     - 0
   * - sf_cold_low
     - sf, 3.0 V, -40 C, typical
     - 0.715
     - 57.9
     - 80.2 / 52.7
     - 1.09 / 2.09
     - 13.8
     - 44.5
     - 0.343
     - 0.32
     - 2.55
     - 2.12
     - 1.89
     - 2.93
     - 0.60
     - 0.93
     - 0
     - 0
   * - ss_low_passives
     - ss, 3.0 V, -40 C, low
     - 0.714
     - 83.8
     - 59.3 / 35.5
     - 0.99 / 1.31
     - 14.9
     - 48.3
     - 0.375
     - 0.47
     - 1.73
     - 1.84
     - 1.55
     - 3.27
     - 0.66
     - 1.30
     - 0
     - 0
   * - ff_high_passives
     - ff, 3.6 V, 85 C, high
     - 0.857
     - 69.6
     - 55.3 / 15.5
     - 1.07 / 1.34
     - 14.5
     - 58.8
     - 0.428
     - 0.32
     - 2.61
     - 1.91
     - 1.75
     - 3.07
     - 0.54
     - 0.94
     - 0
     - 0

Every block worked at every crossing, and every row of the specification and of the project that the crossings run was met there: ready_margin (at least 10 ns), vth_kick (at most 20 mV) and release_margin (at least 1 ns). ready is the time from the release of power-down, and its margin is the time from the bias current's settling to ready. The release margin is the time from det_in low to the next clock edge at the synchroniser's first flop, at code 1 and T = 4 ns.

Under 30 mismatch samples of the frontend bench at sf_cold_low, on the extracted core, the quench takes 1.88 to 2.39 ns with a sigma of 0.131 ns, and onset to cmp 1.65 to 2.16 ns (signoff sim crossings/crossings.toml frontend --corner sf_cold_low --samples 30 at e598830, 2026-12-24). This is the row quench_mismatch of the crossing configuration, and it is met against the specification's 3 ns.

Figures with the least margin, which are watched:

- The reset time at ss_hot_low is 4.19 ns against 5 ns, where the reset switch is weakest (73.5 ohm).
- The break-before-make gap at fs_cold_high is 0.47 ns against 0.4 ns.
- The comparator's recovery from a hold-off is 2.09 ns at sf_cold_low and 1.61 ns at fs_cold_high, over the plan's 1.5 ns budget. It is not a row: the arm flag waits for cmp to fall, and the design notes give the trade against the quench delay.
- ready_margin is 15.5 ns at ff_high_passives and 18.1 ns at ff_hot_low, the least over the crossings.
- Onset to cmp, a stretch row of at most 1.5 ns, is missed at every crossing, at 1.45 to 1.89 ns.

An earlier release bench at sf_cold_low counted three releases for four, because its first photon came before the wake-up had ended there; the bench now sends its first photon after the 200 ns that the specification allows for the wake-up. An earlier frontend run at ss_hot_low found a fault in the sensor model of the benches (a photon inside the reset window left its avalanche branch partly closed). Both are described in the design notes, and the figures above are from runs after the fixes.
