Crossed corners
===============

The locked corners pair slow transistors with high resistors and capacitors and fast transistors with
low ones, at fixed supplies. The specification's ranges also allow the crossings below, where process,
supply, temperature and passives move apart. ``bin/crossed-corners`` (``make crossed-corners``) runs the
shortest bench of each block once at each crossing, outside CI: chain for the driver chain, pa_supply and
the macro, core for pa_core alone, lo_loop for the LO buffer's loop, powerdown for its held level and the
idle current, startup for bias_gen and xfmr for the transformer model. pa_core is its extraction
throughout.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_high_supply
     - ss
     - 1.98
     - -40
     - high
   * - ss_cold_low_passives
     - ss
     - 1.62
     - -40
     - low
   * - ss_hot_low_passives
     - ss
     - 1.62
     - 85
     - low
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 85
     - low
   * - ff_hot_high_passives
     - ff
     - 1.98
     - 85
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - sf_hot_low_supply
     - sf
     - 1.62
     - 85
     - high
   * - fs_cold_low_supply
     - fs
     - 1.62
     - -40
     - high
   * - fs_hot_high_supply
     - fs
     - 1.98
     - 85
     - typical

The first run, with the LO buffer on VDDD and without the powerdown bench, failed at
ss_cold_low_passives: the switch gates stopped for 6 to 8 cycles at a time and the chain measurement gave
no figure, because the switch gate rose through VDDD/2 only 12 times in 20 cycles. Every other bench and
crossing met its rows. The cause and the fix, the buffer's own header on VDD, are in doc/failures.rst.

The figures below come from ``bin/crossed-corners`` on the revision that holds this file. Every crossing
meets every row of these benches except the held LO input, which misses 50 mV at ff_cold (-61.3 mV),
fs_cold_low_supply (-54.1 mV) and fs_hot_high_supply (+55.8 mV). The replica that holds the input draws
under 1 uA and cannot follow the drop of the buffer's header, which grows with the buffer's own current
(doc/failures.rst).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Output power (dBm)
     - Drain efficiency (%)
     - Gate duty (%)
     - Drift (dB)
     - Core drain efficiency (%)
     - LO loop phase margin (deg)
     - Bias settling, 20 ns ramp (ns)
     - Power-down current (uA)
     - Held LO input (mV)
   * - ss_cold_high_supply
     - 15.38
     - 49.2
     - 49.4
     - 0.0004
     - 49.4
     - 93.7
     - 35.8
     - 2.24
     - -37.0
   * - ss_cold_low_passives
     - 10.67
     - 43.8
     - 43.6
     - 0.020
     - 47.9
     - 98.5
     - 69.8
     - 1.82
     - -0.7
   * - ss_hot_low_passives
     - 11.07
     - 41.8
     - 47.9
     - 0.006
     - 42.4
     - 91.2
     - 65.8
     - 1.77
     - +10.0
   * - ff_hot_low_supply
     - 11.65
     - 44.5
     - 44.3
     - 0.0010
     - 44.9
     - 95.4
     - 45.2
     - 1.72
     - -35.3
   * - ff_hot_high_passives
     - 14.97
     - 45.9
     - 47.2
     - 0.0005
     - 46.4
     - 96.9
     - 23.2
     - 2.26
     - +24.6
   * - ff_cold
     - 15.59
     - 50.5
     - 49.7
     - 0.0001
     - 51.1
     - 97.2
     - 24.2
     - 1.94
     - -61.3
   * - sf_hot_low_supply
     - 11.76
     - 44.1
     - 44.3
     - 0.003
     - 45.0
     - 94.0
     - 64.2
     - 2.00
     - -37.8
   * - fs_cold_low_supply
     - 12.42
     - 47.4
     - 50.1
     - 0.002
     - 47.1
     - 94.7
     - 55.2
     - 2.05
     - -54.1
   * - fs_hot_high_supply
     - 14.72
     - 45.5
     - 49.6
     - 0.0000
     - 46.2
     - 95.5
     - 25.2
     - 2.08
     - +55.8

The transformer model gives 75.2 % of maximum available efficiency at every crossing, and the slow supply
ramp leaves the bias settled at every crossing. The lowest output power, 10.67 dBm, is at
ss_cold_low_passives, where the gate duty is furthest from 50 %. The wake and stress benches were not run
at the crossings.

signoff/crossed.toml keeps the failed cases as rows that CI runs: output power, drain efficiency and the
drift between windows at ss_cold_low_passives, and the held level at ff_cold (there named
ff_cold_low_passives), fs_cold_low_supply and fs_hot_high_supply. The held-level row stands in
signoff/pending.
