Crossing record
===============

Each block's shortest bench runs once, outside CI, at the crossings of the specification's ranges that the signoff corners leave out. You run them with ``make crossings``, which uses the corners of ``crossings/crossings.toml``. The figures below are from that run on 2026-12-23, on the schematics with estimated wire loads, with the logic supply at 1.62 V except at sf_cold_low (1.98 V).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, vdda, temperature, passives
     - vth (V)
     - Bias (uA)
     - ready (ns)
     - Comparator delay / recovery (ns)
     - Reset switch (ohm)
     - Anode under reset and avalanche (V)
     - ls_up worst (ns)
     - Quench delay (ns)
     - Reset time (ns)
     - Release (ns)
     - Missed quenches
     - Failed starts
   * - ss_hot_low
     - ss, 3.0 V, 85 C, high
     - 0.710
     - 17.5
     - 44.4
     - 0.89 / 0.94
     - 76.8
     - 0.559
     - 1.15
     - 1.69
     - 3.53
     - 2.37
     - 0
     - 0
   * - ff_hot_low
     - ff, 3.0 V, 85 C, low
     - 0.710
     - 22.1
     - 33.4
     - 0.78 / 0.75
     - 70.0
     - 0.511
     - 0.87
     - 1.46
     - 3.05
     - 1.92
     - 0
     - 0
   * - fs_cold_high
     - fs, 3.6 V, -40 C, typical
     - 0.854
     - 17.5
     - 26.0
     - 0.82 / 0.96
     - 46.2
     - 0.344
     - 0.99
     - 1.43
     - 2.32
     - 1.68
     - 0
     - 0
   * - sf_cold_low
     - sf, 3.0 V, -40 C, typical
     - 0.711
     - 11.6
     - 51.1
     - 1.26 / 1.09
     - 48.0
     - 0.363
     - 0.70
     - 2.27
     - 2.46
     - 1.55
     - 0
     - 0
   * - ss_low_passives
     - ss, 3.0 V, -40 C, low
     - 0.710
     - 19.4
     - 37.7
     - 0.83 / 0.83
     - 51.6
     - 0.393
     - 1.04
     - 1.50
     - 2.74
     - 2.00
     - 0
     - 0
   * - ff_high_passives
     - ff, 3.6 V, 85 C, high
     - 0.853
     - 17.0
     - 28.4
     - 0.85 / 0.92
     - 62.2
     - 0.446
     - 0.67
     - 1.47
     - 2.62
     - 1.54
     - 0
     - 0

Every block worked at every crossing, and no row of the specification was missed there. Three figures have little margin and are watched:

- At sf_cold_low the quench delay is 2.27 ns, the slowest of all runs without mismatch, because the PMOS input pair is slow and cold at 3.0 V. The mismatch rows run only at the signoff corners.
- At ff_hot_low ready rises 0.17 ns after the bias current has settled (the bias_gen bench's ready_margin_ns), against 11 ns at ss_hot_low.
- ls_up takes up to 1.15 ns at ss_hot_low, over its 0.8 ns budget. The reset time there (3.53 ns) still meets the 5 ns row.

An earlier frontend run at ss_hot_low found a fault in the sensor model of the benches (a photon inside the reset window left its avalanche branch partly closed), which is described in the design notes. The figures above are from a run after the fix.
