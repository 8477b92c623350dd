Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases
through it by arithmetic. A second review of the plan added four cases (R1 to R4). Each finding is
kept below with the fix taken, the run that covers it, and its status in the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 16 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Gain of 15.5 to 16 dB at ss_cold drives two -15 dBm tones to +/-0.49 V per side, so a
       class-A output stage enters triode and IIP3 falls to 0 to +2 dBm.
     - serious
     - Constant-gm bias on rppd (gm Rs fixed, gain set by Rf/Rs), class-AB second stage.
     - iip3 at ss_cold, with out_peak_v and out_vds_min_v
     - Met in the first cut: IIP3 +10.5 dBm at ss_cold with 0.84 V output peak and 0.131 V across the output devices (CI run of commit 9c5aeec, schematic).
   * - 2
     - PMOS loads at gm/ID near 8 add 300 to 660 ohm to Rn, and the budget left out the shunt, so
       NF reached 15.5 dB at ff_hot.
     - serious
     - gm_s near 14 mS, Rf near 0.7 kohm, Rn at most 450 ohm, F = 2 + (T/290) Rn/25 ohm.
     - nf at ff_hot
     - Open: NF estimate 19.7, 19.4 and 21.3 dB at tt, ss_cold and ff_hot (CI run of commit 9c5aeec, schematic). The Gm stage meets its share (Rn 291 ohm); the TIA op-amp's first stage gives about 80 % of the noise. Listed in signoff/pending.
   * - 3
     - The noise bench heated source and shunt to the corner temperature, missed the noise folded
       from 3, 5 and 7 fLO, and used the held-phase op-amp noise gain.
     - serious
     - Source and shunt at 290 K, RF-side noise at n fLO +/- 1 MHz weighted 1/n^2, summing nodes
       loaded by the running quad's impedance for the baseband noise; the equation is in the deck.
     - nf bench; tests/test_noise.py (known answers)
     - Built: the nf bench and its equation; the estimate is a lower-bound method for periodic noise and says so.
   * - 4
     - Summing nodes at 0.40 to 0.45 V starve the PMOS input pair's tail and leave the switches
       0.13 V of overdrive at ss_cold.
     - serious
     - Summing nodes at 0.30 to 0.35 V through a resistive sink at each node.
     - stab and iip3 at ss_cold
     - Met: summing nodes at 0.31 to 0.35 V in the core's own runs; differential and CM phase margins of at least 70 and 67 degrees at every corner (CI run of commit 9c5aeec, schematic).
   * - 5
     - DAC units from a fixed current give +/-57.9 mV at ff_hot, where Rf falls to 918 ohm.
     - serious
     - DAC unit from V/R in rppd, so the range tracks Rf; target +/-66 mV.
     - dac at every corner
     - Met: range 70.0, 76.0 and 65.1 mV at tt, ss_cold and ff_hot (dac bench, schematic). The unit is a copy of IBIAS through cascoded mirrors, so it moves 0.5 to 0.8 % between the RDY threshold and the corner's supply (doc/notes/flerm_dac.rst).
   * - 6
     - A plain search leaves up to one LSB, and an NMOS preamplifier pair gives 1.38 mV sigma, so
       the offset reaches 7.4 mV of 8 mV.
     - serious
     - Half-LSB cell steered while the search runs, PMOS preamplifier pair with sigma at most 0.8 mV.
     - offset with 8 samples a corner; logic bench rounds both ways
     - Met: worst of 8 samples 1.6, 1.9 and 1.3 mV at tt, ss_cold and ff_hot (CI run of commit 9c5aeec, schematic); the logic bench checks rounding both ways.
   * - 7
     - With EN tied high during a supply ramp the search decides before the chain has settled,
       and DONE holds the wrong code.
     - serious
     - flerm_bias drives RDY; the search is held in reset until EN and RDY are both high, through a
       two-flop synchroniser.
     - offset bench starts from a supply ramp; logic bench case with RDY late
     - Met for a 0.5 us ramp (offset bench). See R1 for slow ramps.
   * - 8
     - Once the core is drawn the stability bench cannot reach loops closed inside it.
     - serious
     - Loop-break ports OAP/OAN to OUTP/OUTN and CMS to CMG, joined by wires in the top level.
     - stab
     - Built: stab bench probes OAP-OUTP, OAN-OUTN and CMS-CMG through the ports of flerm_analog (CI run of commit 9c5aeec, schematic). The core is not drawn yet.
   * - 9
     - R0 is the switch-path resistance, so with Cb of 10 pF the aux path's corner sits near
       100 MHz and the model would flatter the low-band IIP3.
     - serious
     - Cb near 25 pF per side, model built on the shared XP/XN node, cb_pole from block runs.
     - cb_pole and xfer_err_db in the model bench
     - Cb of 25 pF per side in the schematic; pole 32 to 35 MHz in the core's own runs with an ideal Gm. The model bench and its cb_pole row are not built yet.
   * - 10
     - Calibrating at 860 MHz makes the power bench take 30 minutes and the faults push CI to 34
       minutes.
     - moderate
     - Power bench calibrates at 100 MHz and then switches the LO; faults aimed at short benches.
     - CI duration in the README
     - Built: the power bench calibrates at 100 MHz and then switches its LO to 860 MHz, and every fault is aimed at one short row (stab, LVS, logic). The whole run's time is in the README.
   * - R1
     - A 1 ms supply ramp with EN high lets RDY rise well below 1.14 V, so the code is found with
       the DAC current low and is kept.
     - serious
     - RDY held low until a supply detector shows headroom; an offset case with a slow ramp.
     - make slow-ramp (benches/slow_ramp.sp, 1 ms ramp, every corner)
     - Open: RDY now rises once, at 1.045, 1.033 and 1.056 V at tt, ss_cold and ff_hot (make slow-ramp, schematic), between 1.012 and 1.092 V at the crossings, and stays low at low supply, and the DAC current is 0.996, 0.994 and 0.992 of its final value at RDY, but the bias lines are 0.925 (NB) and 0.886 (PB) at tt, because the constant-gm core is not cascoded and has no headroom for it near 1.0 V (doc/notes/flerm_bias.rst). Listed in signoff/pending.
   * - R2
     - The model drives XP/XN directly, so it cannot see the Gm drain swing behind Cc at 48 MHz.
     - serious
     - Cin, Cc and the drain and X strays in the model, with the output terms at the drains;
       gain and IIP3 compared with transistors at 48 and 860 MHz.
     - model bench (not built yet)
     - not built yet; listed in signoff/pending
   * - R3
     - EN raised before the LO runs trims against a static quad, and DONE holds that code.
     - moderate
     - The LO must run from before EN rises until DONE; EN must be cycled if the LO starts later.
     - README pin table
     - Fixed in the documents: the README pin table states the rule. No bench runs the case.
   * - R4
     - No configuration checks the drawn core, so the gain row would pass on the schematic.
     - serious
     - A configuration of kind analog for flerm_core with DRC, LVS and extraction, whose
       extracted netlist the gain and model benches include.
     - core layout (not built yet)
     - not built yet; listed in signoff/pending
