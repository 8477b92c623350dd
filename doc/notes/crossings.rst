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

Every figure but those of the last section comes from the first flerm_bias cell. The last section
is the slow ramp with the OTA-held core and bandgap supply detector now in ``cells/flerm_bias.spice``
(doc/notes/flerm_bias.rst).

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

Slow ramp with the supply-flat bias
-----------------------------------

``python -m flerm.crossings --out build/crossings_v9 --jobs 2 --bench slow_ramp --corner ff_hot_low
ss_hot_low ss_bcs ff_wcs`` with the OTA-held core and bandgap supply detector now in
``cells/flerm_bias.spice`` (schematic of flerm_bias and flerm_dac). At each crossing it ran the
nominal run and 8 mismatch samples, and the same 8 samples at 125 C, which at ss_hot_low and
ff_hot_low are the crossing itself. The ss_cold row is ``signoff sim signoff/flerm.toml slow_ramp
--corner ss_cold --samples 8`` on the same cell. The startup bench was not rerun at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vdd_at_rdy
     - over 8 samples
     - rdy_edges
     - dac, nb, pb ratio at RDY
   * - ss_cold
     - 1.043 V
     - 1.014 to 1.059 V
     - 1 in every run
     - 0.997, 0.999, 0.994
   * - ff_hot_low
     - 1.038 V
     - 1.017 to 1.051 V
     - 1 in every run
     - 0.996, 0.998, 0.995
   * - ss_hot_low
     - 1.038 V
     - 1.017 to 1.051 V
     - 1 in every run
     - 0.992, 0.999, 0.994
   * - ss_bcs
     - 0.815 V
     - 0.781 to 0.863 V
     - 2 in every run
     - 0.857, 0.982, 0.938
   * - ff_wcs
     - 1.041 V
     - 1.019 to 1.051 V in 6 samples, 2 stopped
     - 1 where the run went through
     - 0.997, 0.999, 0.995

The same 8 samples at 125 C met the window at every crossing (1.013 to 1.054 V, one edge each).
Two misses remain, listed in signoff/pending under crossings:

* At ss with bcs passives and 27 C, RDY rises twice, first between 0.78 and 0.86 V, in the nominal
  run and in every sample. A hand-run copy of the nominal deck with the first version of the cell,
  before the precharge timer, gives the same 0.815 V, so the fault is in the supply detector and
  its safeguards (traced below).
* At ff with wcs passives and 27 C, samples 6 and 7 stop with 'timestep too small' at node ibias,
  at 0.913 ms (1.095 V, after RDY) and at 0.831 ms (1.00 V). These stops were not traced.

The first rise at ss with bcs passives was traced on a hand-run copy of the crossing's nominal
slow-ramp deck (cells of commit e23aa3a, bandgap, comparator and safeguard nodes written every
0.25 us). The bandgap has no headroom there below about 1.0 V. Its reference is 0.389 V at a
supply of 0.66 V, 0.513 V at 0.80 V and 0.672 V at 0.97 V, and reaches its final 0.697 V only near
1.04 V. The tap (0.668 of the supply) is above that starved reference from the start, so the
supply comparator reads a good supply. The two safeguards let it through:

.. list-table::
   :header-rows: 1

   * - Supply
     - vref
     - tap
     - vok (coarse)
     - ba, tv (headroom)
     - vcmp
     - RDY
   * - 0.66 V
     - 0.389 V
     - 0.445 V
     - 0.07 V
     - 0.585, 0.563 V
     - 0.21 V
     - low, held by vok
   * - 0.80 V
     - 0.513 V
     - 0.542 V
     - 0.35 V
     - 0.695, 0.686 V
     - 0.34 V
     - rises at 0.815 V
   * - 0.90 V
     - 0.606 V
     - 0.604 V
     - 0.77 V
     - 0.717, 0.766 V
     - 0.40 V
     - falls, tap below vref
   * - 1.04 V
     - 0.696 V
     - 0.703 V
     - 0.96 V
     - 0.728, 0.890 V
     - 0.41 V
     - rises again at 1.035 V

The coarse detector passes mid-supply near 0.80 V, because the bcs resistor carries its 4 uA at a
lower supply. The headroom comparator sees ba only 9 to 22 mV above tv below 0.8 V, and its
output, starved by the same low supply, stays near 0.34 V, too low to turn its second stage off.
The reference rises at about 0.9 V per volt of supply, faster than the tap, and crosses it at
0.90 V, where RDY falls again. A guard that holds RDY until the reference has settled is needed,
for example a coarse trip between 0.90 and 1.00 V at every crossing or a check of the bandgap's
current sources against a replica whose drain is kept low. Neither has been built.


Slow ramp with the reference guard
----------------------------------

A reference guard now holds RDY low until the supply is near 0.95 V (flerm_bias notes, "Reference
guard"). ``python -m flerm.crossings --jobs 2 --bench slow_ramp --corner ss_bcs --out
build/crossings_guard1`` and ``--corner ff_hot_low ss_hot_low ff_wcs --out build/crossings_guard2``
ran the nominal run, 8 mismatch samples and the same samples at 125 C at each crossing. The ss_cold
row is ``signoff sim signoff/flerm.toml slow_ramp --corner ss_cold --samples 8 -j 2``. All are
schematic of flerm_bias and flerm_dac.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vdd_at_rdy
     - over 8 samples
     - rdy_edges
     - dac, nb, pb ratio at RDY
   * - ss_cold
     - 1.043 V
     - 1.017 to 1.055 V
     - 1 in every run
     - 0.997, 0.999, 0.994
   * - ff_hot_low
     - 1.038 V
     - 1.020 to 1.052 V
     - 1 in every run
     - 0.996, 0.999, 0.995
   * - ss_hot_low
     - 1.038 V
     - 1.029 to 1.059 V
     - 1 in every run
     - 0.992, 0.999, 0.994
   * - ss_bcs
     - 1.035 V
     - 1.010 to 1.048 V
     - 1 in every run
     - 0.994, 0.998, 0.992
   * - ff_wcs
     - 1.041 V
     - 1.020 to 1.046 V in 5 samples, 3 stopped
     - 1 where the run went through
     - 0.997, 0.999, 0.995

The same 8 samples at 125 C met the window at every crossing (1.016 to 1.059 V, one edge each). At
ss_bcs RDY now rises once, at the supply comparator's trip, in the nominal run and every sample. At
ss_hot_low the samples' RDY moved up by about 10 mV, because the guard trips near 1.025 V there and
sets RDY in some samples.

At ff with wcs passives and 27 C, samples 3, 6 and 7 stop with 'timestep too small' at the
bandgap's pnps (xq1, xq2a), at 0.993, 0.914 and 0.833 ms (1.19, 1.10 and 1.00 V). Samples 6 and 7
stopped at the same points before the guard. Sample 3 is new and was traced on a hand-run copy of
its deck. Its level detector does not reach the rail: okn sits at 0.61 to 0.63 V from 1.0 V of
supply on, so as the supply rises the inverter's threshold passes it, okb rises past 0.5 V near
1.18 V, the ready delay is discharged and RDY falls at 1.19 V, which restarts the gate precharge.
The stop comes during that fall. The same deck with the guard removed runs through with the same
okn, but RDY falls there too, at the same supply. The bench counts rising edges only, so the fall
was not reported before. The fault is in the level detector, not in the guard, and it is not mended.
A second stage on okn that let every ff_wcs run through put sample 4 at ss_bcs at 0.996 V and was
set aside (flerm_bias notes).

At ss_bcs the lowest sample rises 9.5 mV above the window's floor of 1.00 V, and vdd_at_rdy spreads
by 11 mV (one sigma) over the samples there. The guard trips near 0.955 V at that crossing, so the
supply comparator is expected to set those samples.
