Crossings
=========

Each block's shortest benches were run once, outside CI, at the five crossings that the
specification's ranges allow, with flerm_core simulated from its extracted netlist and every other
block from its schematic. ``make crossings`` (``python -m flerm.crossings``) writes
``build/crossings/crossings.toml``, the whole mixer's configuration with four more corners, and runs
``signoff sim`` at each of them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold (also a sign-off corner)
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - ss_hot_low
     - ss
     - 1.14 V
     - 125 C
     - wcs
   * - ss_bcs
     - ss
     - 1.2 V
     - 27 C
     - bcs
   * - ff_wcs
     - ff
     - 1.2 V
     - 27 C
     - wcs

The benches cover the blocks as follows: slow_ramp for flerm_bias and flerm_dac's reference, startup
for the bias and the Gm stage's precharge, stab for the TIA and the Gm stage's loops, dac for the
trim range, gain for flerm_lo with the signal path, and whole for flerm_comp and the search.

Loops and gain
--------------

``python -m flerm.crossings --out build/crossings_a --jobs 2 --bench stab gain`` on commit cfc2df4.
The bias and DAC changes that followed do not touch these benches' operating point.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_db
     - tia_pm_deg
     - tia_cm_pm_deg
     - gm_cm_pm_deg
   * - ss_cold
     - 15.65
     - 74.3
     - 58.4
     - 101.5
   * - ff_hot_low
     - 14.65
     - 84.4
     - 60.7
     - 118.9
   * - ss_hot_low
     - 15.26
     - 81.4
     - 62.1
     - 111.9
   * - ss_bcs
     - 15.52
     - 79.3
     - 56.7
     - 103.1
   * - ff_wcs
     - 15.99
     - 83.3
     - 58.8
     - 105.0

Every loop holds its row at every crossing. The gain meets its 14 dB row everywhere. The fast hot
crossing at low supply is the lowest at 14.65 dB, 0.35 dB below the plan's 15 dB target for the
corners; the cause has not been looked into.

Bias, DAC, start-up and the whole circuit
-----------------------------------------

``python -m flerm.crossings --out build/crossings_c/CROSSING --jobs 1 --bench slow_ramp dac startup
whole --corner CROSSING`` on commit b2ed5b1, one run for each crossing; the ss_cold column is the
same benches in that commit's whole sign-off run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vdd_at_rdy (V)
     - nb, pb ratio at RDY
     - dac range_mv
     - settle_ns
     - whole gain_db
   * - ss_cold
     - 1.034
     - 0.930, 0.890
     - 77.9
     - 216.9
     - 15.63
   * - ff_hot_low
     - 1.056
     - 0.966, 0.951
     - 67.6
     - 121.6
     - 14.73
   * - ss_hot_low
     - 1.124
     - 0.992, 0.988
     - 82.1
     - 274.1
     - 15.24
   * - ss_bcs
     - stopped
     - stopped
     - 64.8
     - 147.1
     - 15.49
   * - ff_wcs
     - stopped
     - stopped
     - 81.3
     - 150.1
     - 15.97

The DAC range and the whole circuit hold their rows at every crossing, and RDY rises exactly once
wherever the slow ramp ran through. Misses, listed in signoff/pending under crossings:

* At ss 125 C and 1.14 V the supply detector trips at 1.124 V, above the 1.00 to 1.10 V window,
  and two of eight mismatch samples found no RDY edge before the end of the ramp.
* At ss with bcs passives and ff with wcs passives, the slow ramp stops with 'timestep too small'
  at node ibias where the detector snaps, as one sample at tt does.
* The start-up missed 150 ns at ss 125 C (274 ns) and by 0.13 ns at ff with wcs passives, set by
  the TIA's output common mode as at ss_cold. After the Gm drain precharge and the TIA's
  common-mode current limit were changed, ss 125 C still misses, now through RDY (next section).

Start-up and loops after the common-mode change
-----------------------------------------------

``python -m flerm.crossings --out build/cross_st --jobs 4 --bench startup stab --corner ff_hot_low
ss_hot_low ss_bcs ff_wcs`` on commit 451d41f, after the Gm drain precharge was set to the loads'
final level and the TIA's common-mode control current limit was doubled (doc/notes/flerm_gm.rst).
The ss_cold column is ``signoff sim signoff/flerm.toml startup --corner ss_cold`` and ``... stab
--corner ss_cold`` on commit 59e4706 with the same circuit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle_ns
     - RDY after EN
     - tia_pm_deg
     - tia_cm_pm_deg
     - gm_cm_pm_deg
   * - ss_cold
     - 137.0
     - 137 ns
     - 72.8
     - 51.1
     - 100.9
   * - ff_hot_low
     - 89.0
     - 89 ns
     - 86.9
     - 56.6
     - 116.0
   * - ss_hot_low
     - 231.1
     - 230 ns
     - 83.4
     - 57.7
     - 111.5
   * - ss_bcs
     - 100.5
     - 92 ns
     - 82.2
     - 51.3
     - 102.7
   * - ff_wcs
     - 121.1
     - 121 ns
     - 86.0
     - 54.4
     - 104.7

The loops hold their rows at every crossing; the output common-mode loop lost 2 to 5 degrees against
the first crossing run. Start-up is met at every crossing but ss 125 C 1.14 V, where the outputs
and the Gm gates settle within 125 ns but RDY rises 230 ns after EN and 231 ns after the supply
ramp, because the supply detector trips at 1.124 V there and has only 16 mV of overdrive at the
1.14 V supply. The detector's trip point is the mend.

