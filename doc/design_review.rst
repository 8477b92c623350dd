Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases
through it by arithmetic. A second review of the plan added four cases (R1 to R4), and a review of
the first cut, its netlists and its whole run added findings 11 to 20, and a review of the drawn
core, the model and their whole run added findings 21 to 28, a reading of the datasheet against
the crossings run added finding 29, and the check of commit fe8bd12 on a fresh clone added finding
30. Each finding is kept below with the fix taken, the run that
covers it, and its status in the current design.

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
     - Met: IIP3 +6.86 dBm at ss_cold with 0.95 V output peak and 0.079 V across the output devices (whole run of commit b2ed5b1, extracted core); the first cut had +10.5 dBm at 1.2 dB less gain.
   * - 2
     - PMOS loads at gm/ID near 8 add 300 to 660 ohm to Rn, and the budget left out the shunt, so
       NF reached 15.5 dB at ff_hot.
     - serious
     - gm_s near 14 mS, Rf near 0.7 kohm, Rn at most 450 ohm, F = 2 + (T/290) Rn/25 ohm.
     - nf at ff_hot
     - Met: NF estimate 13.02, 12.64 and 14.17 dB at tt, ss_cold and ff_hot (whole run of commit b2ed5b1, extracted core); see 11 and 17.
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
     - Met: summing nodes at 0.308 to 0.344 V (schematic); differential and CM phase margins of at least 74.3 and 57.8 degrees at every corner (whole run of commit b2ed5b1, extracted core); Ron 20.6 ohm at ss_cold.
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
     - Met: worst of 8 samples 3.94, 5.45 and 1.56 mV at tt, ss_cold and ff_hot (whole runs of commits 451d41f and d6deae8, extracted core; tt sample 6 and ss_cold sample 5 end further from zero than they started; 3.00, 3.30 and 2.77 mV with other draws in the run of commit b2ed5b1); the logic bench checks rounding both ways.
   * - 7
     - With EN tied high during a supply ramp the search decides before the chain has settled,
       and DONE holds the wrong code.
     - serious
     - flerm_bias drives RDY; the search is held in reset until EN and RDY are both high, through a
       two-flop synchroniser.
     - offset bench starts from a supply ramp; logic bench case with RDY late
     - Met for a 0.1 us ramp (offset bench, every sample at every corner, whole run of commit 451d41f); RDY rises after the ramp, and the deck prints its time as trdy. See R1 for slow ramps.
   * - 8
     - Once the core is drawn the stability bench cannot reach loops closed inside it.
     - serious
     - Loop-break ports OAP/OAN to OUTP/OUTN and CMS to CMG, joined by wires in the top level.
     - stab
     - Met: the stab bench probes OAP-OUTP, OAN-OUTN and CMS-CMG on the extracted core (whole run of commit b2ed5b1, extracted core), and the core's own configuration runs the differential loop on its extraction (tia_pm_core 81.2, 85.7 and 75.0 degrees).
   * - 9
     - R0 is the switch-path resistance, so with Cb of 10 pF the aux path's corner sits near
       100 MHz and the model would flatter the low-band IIP3.
     - serious
     - Cb near 25 pF per side, model built on the shared XP/XN node, cb_pole from block runs; Cb
       then grew to 37 pF per side when the TIA's Miller zero moved down and lowered Zin.
     - cb_pole and xfer_err_db in the model bench
     - Met: cb_pole 32.6, 22.4 and 43.3 MHz at tt, ss_cold and ff_hot from block runs on the extracted core, Cb of 25 pF per side; the held-phase transfer at 197.5 MHz agrees within 0.23 dB at tt and ff_hot and 0.9 dB at ss_cold with the auxiliary quad, 1.2 dB without (signoff sim of the model bench on the sources of commit 16e5b83, doc/notes/model.rst). With the zero near 5.6 MHz and Cb of 37 pF the pole is 36.9, 24.4 and 47.6 MHz (whole run of commit 4f66142, extracted core), 0.4 MHz under the row at ff_hot.
   * - 10
     - Calibrating at 860 MHz makes the power bench take 30 minutes and the faults push CI to 34
       minutes.
     - moderate
     - Power bench calibrates at 100 MHz and then switches the LO; faults aimed at short benches.
     - CI duration in the README
     - Built: the power bench calibrates at 100 MHz and then switches its LO to 860 MHz, and every fault is aimed at one short row (stab, LVS, logic, and the model's iip3_48 at tt). The whole run's time is in the README.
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
     - model bench; make model-compare
     - Built: the model carries Cin, a gate stray, Cc, the drain and X strays and go1, go3 at the drains. Its gain is 0.06 and 0.15 dB from the transistors' at 48 and 860 MHz (tt), but its IIP3 is 5.2 dB high at both edges, because its TIA output stage is linear and the transistors' IIP3 (+9.45 and +9.67 dBm) is set there (doc/notes/model.rst).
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
     - signoff/flerm_core.toml; the layout key and extracted netlist in signoff/flerm.toml
     - Met: the core is drawn, DRC finds nothing, LVS matches, and every bench of the whole mixer simulates its extracted netlist, which make extract writes before the run (whole run of commit b2ed5b1).
   * - 11
     - NF estimate 19.7, 19.4 and 21.3 dB: 82 % of F at tt came from the baseband, 55 % of it from
       the TIA op-amp's 0.13 um NMOS loads and 28 % from its 0.2 mA input pair.
     - serious
     - Noise budget by part; op-amp first stage with 1.5 mA in the pair, long loads (2 um, gm/ID
       5.6) and short CM devices.
     - nf at every corner; table of device groups' shares of F (doc/notes/noise.rst)
     - Met: NF estimate 13.02, 12.64 and 14.17 dB at tt, ss_cold and ff_hot (whole run of commit b2ed5b1, extracted core); baseband share of F at tt down from 82 % to 31 %, op-amp pair 2.26 and its loads 1.12 of F = 19.9 (doc/notes/noise.rst, schematic).
   * - 12
     - The 14.5 dB gain target leaves the extracted core no margin and narrows the auxiliary quad's
       IIP3 benefit to 2.26 dB.
     - serious
     - Gain 15.6 +/- 0.3 dB at tt and at least 15.0 dB at every corner on the schematic (Rf 686 ohm).
     - gain on the extracted core; iip3aux with both netlists' headroom
     - Met: gain 15.67, 15.63 and 15.35 dB (whole run of commit b2ed5b1, extracted core), 15.72, 15.68 and 15.37 dB on the schematic; iip3_aux 8.38 dB, with 0.107 V of output headroom against 0.058 V without the auxiliary quad (whole run of commit b2ed5b1, extracted core).
   * - 13
     - The whole circuit read 13.12 dB at ss_cold against 14.33 dB from the gain bench, because the
       Gm gate bias was still charging 1.6 us after EN.
     - serious
     - Precharge of the Gm gates from a low-impedance copy of the replica while EN is high and RDY
       low.
     - main at every corner against gain; startup
     - Met: main 15.66, 15.62 and 15.34 dB against gain 15.67, 15.62 and 15.35 dB (whole run of commit 451d41f, extracted core). The Gm gates settle within 1 % 40 to 84 ns after EN, and startup is met (see 18).
   * - 14
     - whole and power printed a figure without a finished search, stab hid a sign slip, nf reused a
       tt switch resistance and fixed sidebands.
     - serious
     - No gain unless DONE stands before the tone, no power unless the search finished, absolute
       loop phase, sidebands from the bench's LO and Ron from the same run.
     - tests/test_loop_probe.py (a known loop within 1 degree, the flipped loop below 0);
       tests/test_measure.py (whole without waves gives no gain); tests/test_noise.py (sidebands)
     - Built and passing in the pytest run of CI.
   * - 15
     - CI took 284 to 333 CPU minutes, 190 of them in the offset bench's 24 runs.
     - serious
     - Offset deck with a 0.2 us ramp, no fixed 50 ps step and reltol of 1e-3 (the offsets moved by
       under 0.01 mV); whole deck shortened; transistor fingers of the extracted core merged for
       simulation; then steps left free up to what each figure was checked against, a 0.1 us ramp
       and an offset run that stops 305 ns after DONE (doc/notes/benches.rst).
     - the README's per-bench times from the CI run
     - Partly met: the whole check took 26.2 minutes on 8 cores and 163.7 CPU minutes with the model, the flow and four faults (whole run of commit d6deae8). The offset runs took 2.4 to 3.2 minutes each, over the 2.5-minute aim at tt and ss_cold, and the whole runs 3.7 to 4.2 against 4 (README). Listed in signoff/pending as bench_cpu.
   * - 16
     - At 15.2 dB of gain the two tones leave 0.113 V across the output devices at ss_cold.
     - serious
     - Output stage for about 0.09 V of headroom; IIP3 targets +9.5 / +7 dBm.
     - iip3 and iip3aux with out_vds_min_v printed
     - Met at the limit: IIP3 +9.84, +6.86 and +7.85 dBm, with 0.107, 0.079 and 0.166 V across the output devices (whole run of commit b2ed5b1, extracted core). ss_cold is 0.14 dB short of the +7 dBm target, because the output stage idles at 0.3 mA there.
   * - 17
     - The Gm row allowed Rn of 350 ohm while the noise budget allows 200, so F reaches 36 at
       ff_hot.
     - serious
     - Gm loads degenerated by 94 ohm with a CM-sense divider; op-amp pair at 1.5 mA; budget checked
       at ff_hot.
     - nf at ff_hot; doc/notes/noise.rst
     - Open as a budget, met as a row: Rn is 239 ohm with 87 from the loads (doc/notes/noise.rst, schematic), because Rs alone is 125 ohm at the pair's replica density; NF at ff_hot is 14.17 dB (whole run of commit b2ed5b1, extracted core). Listed in signoff/pending as gm_noise_resistance.
   * - 18
     - The 50 uA replica needs 0.62 us to charge 62 pF, so a start-up bench watching the gates reads
       several hundred ns.
     - serious
     - Precharge from 32 whole replica strings for the time RDY is low, with the Gm drains and
       load gates held at a load replica's final levels (its gate at 0.72 of its drain, as the
       sense divider sets the loads); the TIA's common-mode control current capped at four times
       nominal; the startup bench watches vg, gp and gn to 1 %.
     - startup at every corner; crossings
     - Met: settle_ns 103.4, 137.0 and 82.4 ns at tt, ss_cold and ff_hot, set by RDY (whole run of commit 451d41f, extracted core), against 136.6, 216.9 and 111.7 ns before. At the crossings 89 to 121 ns, except 231 ns at ss 125 C 1.14 V, where RDY is late because the supply detector trips at 1.124 V (doc/notes/crossings.rst, listed in signoff/pending under crossings).
   * - 19
     - RDY near 1.08 V with the DAC current within 1 % cannot both hold while the DAC reference is
       VDD/4, and a code found at 1.08 V is 17 % large at 1.26 V.
     - serious
     - DAC unit from IBIAS through cascoded mirrors; supply detector that fails safe with
       hysteresis; slow-ramp bench with rows for the supply at RDY, its mismatch, RDY's edges and
       the currents at RDY.
     - slow_ramp at every corner and in 8 mismatch samples; crossings
     - Partly met: RDY rises once at 1.046, 1.034 and 1.055 V at tt, ss_cold and ff_hot and the DAC current is 0.996, 0.996 and 0.992 of final there (whole run of commit b2ed5b1, schematic); the DAC unit moves 0.5 to 0.8 % from the threshold to full supply. Open: NB and PB at 0.885 to 0.930 of final (whole run of commit 451d41f), and one of 8 mismatch samples stops at the detector's snap (the other seven 1.016 to 1.075 V). A low-voltage cascode core reached 0.99 at tt and ss_cold but 0.93 at ff_hot and delayed start-up, and eight hysteresis variants moved the simulator's stop without curing it; both are recorded in doc/notes/flerm_bias.rst and were set aside. Listed in signoff/pending.
   * - 20
     - The revised CPU table summed to about 280 minutes with every part counted.
     - serious
     - A 210 CPU-minute budget by part.
     - the README's per-bench times
     - Met: the whole check, with the extracted core, the core's configuration, the model, the flow and four faults, took 26.2 minutes on 8 cores and 163.7 CPU minutes by the shell's user time against 210 (whole run of commit d6deae8, README). The offset deck's aim of 2.5 minutes a run is still missed at tt and ss_cold (listed in signoff/pending as bench_cpu).
   * - 21
     - The search decided its top bit on an output that had not settled: the code rested at
       000000 and stepped to 100000 with HALF, which also powered the comparator, and every step
       undershot by about 5 % with a slow tail. ss_cold sample 5 ended at code 31 with 5.45 mV after
       trim against 3.19 mV before.
     - serious
     - The code rests at 100000 while the search is held, the comparator is powered from RDY, and
       the TIA's Miller zero moved from near 19 MHz down onto the feedback factor's pole, first to
       near 8 MHz (1.1 kohm, 3.5 pF) and, once Cb grew to 37 pF for row 9's pole, to near 5.6 MHz
       (Rz 1.55 kohm, Cz 3.1 pF), so each step settles by its decision. The offset deck reads the
       pre-trim offset on the settled resting code and prints settle_mv.
     - offset at every corner with trim_code; project rows offset_settle (at most 0.5 mV) and
       offset_budget (at most 4.6 mV); the logic bench checks the resting code; comp alone over 8
       samples; the saved-node step response in doc/notes/calibration.rst
     - Met: settle_mv 0.054 to 0.087 mV at tt, 0.040 to 0.213 at ss_cold and 0.110 to 0.194 at ff_hot, trimmed offsets 0.04 to 2.69 mV over the 24 runs (offset_settle, offset_budget and offset met; signoff sim of the offset bench with 8 samples at each corner, extracted core, commit 4953464; doc/notes/calibration.rst). Sample 4 ends further from zero than it started at tt and ss_cold, because its comparator's offset decides its last bit, not the settling. The comparator alone gives 0.78 to 0.96 mV worst of 8 samples (schematic).
   * - 22
     - The model's IIP3 was the Gm stage's alone, +14.7 to +14.9 dBm across the band against +9.45
       to +9.80 dBm on the transistors, because its TIA output stage was linear.
     - serious
     - The model's op-amp has two stages like the circuit, with the Miller network read from the
       netlist and the output limit inside the Miller loop; its stages are fitted to the held
       core's .ac gain and first-stage ratio, and the limit's headroom and knee to the closed TIA's
       DC transfer and IF IM3 at two tone levels, all block runs on the extracted core; the model
       bench prints iip3_100_dbm; cb_pole raises if its iteration has not settled; both gains over
       the same window; vlo and gcm from block runs.
     - model bench at every corner; make model-compare (doc/notes/model.rst); the datasheet's band
       plot
     - Met: on the retuned core +9.13, +9.88 and +10.68 dBm at 48, 100 and 860 MHz at tt against +9.44, +9.81 and +11.51 dBm on the transistors, and +7.96 and +8.01 dBm at 100 MHz at ss_cold and ff_hot against +7.52 and +7.80, every point within 1 dB (steps of make model-compare on commit 4f66142, doc/notes/model.rst). The one-pole op-amp of the first fix missed 860 MHz by 2.24 dB, traced to its gain at the IF (118 against 36).
   * - 23
     - RDY could fail to rise at a legal operating point: at ss, 125 C and 1.14 V the detector
       tripped at 1.124 V and two of eight samples never raised RDY, and the switched hysteresis
       stopped the simulator in three cases.
     - serious
     - A trip point on a bandgap against an rppd divider, with a continuous hysteresis, was
       designed and simulated, and was not taken (doc/notes/flerm_bias.rst).
     - slow_ramp at every corner with 8 samples; rows at ss_cold's process and supply at 125 C
     - Open: two redesigns met every slow-ramp row at every corner and at ss_cold's process and supply at 125 C, the second in every run, but its bandgap and detectors kept the nf and model benches from an operating point within their time-outs and RDY fell again in one offset sample (whole run of commit e23aa3a), so the cell in the product is still the old one (doc/notes/flerm_bias.rst). Listed in signoff/pending (rdy_supply_mismatch, rdy_falls_mismatch, crossings, slow_ramp_hot_low_rows). The slow ramp now also counts RDY's falling edges (rows rdy_falls and rdy_falls_mismatch).
   * - 24
     - The constant-gm core's current rises about 5 % per 100 mV, so NB and PB carry 0.925 and
       0.885 of final when RDY rises.
     - serious
     - An OTA that holds the core's mirror drains equal (tried with the detector of 23).
     - rdy_nb, rdy_pb at every corner
     - Open: the OTA-held core gave 0.997 to 0.999 (NB) and 0.991 to 0.994 (PB) of final at RDY at every corner (slow_ramp, schematic) in both redesigns of row 23 and was not taken with them. Six attempts are recorded in doc/notes/flerm_bias.rst. Listed in signoff/pending.
   * - 25
     - CI used 164 to 219 CPU minutes on the same sources, at the edge of 120 minutes on two
       cores, and the iip3aux bench repeated the iip3 bench's tt run.
     - serious
     - One iip3 command bench runs the two-tone deck at every corner and, at tt, again without
       the auxiliary quad and Cb; the two-tone deck's step is free up to 200 ps (IIP3 within 0.09
       dB of the fixed 50 ps step at every corner); the offset deck's post-trim window is 100 ns.
     - the README's per-bench times from the whole run
     - Open: 33.1 minutes on 8 cores and 176.4 CPU minutes by the shell's user time against 200 (whole run of commit 4f66142, with a model comparison sharing the machine), with the per-bench shares in the README, but the fresh-clone checks of commits 5498020 and fe8bd12 took 365.4 and 448.5 CPU minutes on a slower host, where a gain run alone took 7.1 minutes against 4.6 to 4.9, and that of commit cb32ba8 281.3; the offset deck's aim of 2.5 minutes a run is still missed (bench_cpu in signoff/pending). The bias cell that was tried and not taken (row 23) took that run to 309 CPU minutes, mostly in time-outs.
   * - 26
     - The supply-flat bias and a new detector add delay to a RDY path that had 13 ns to spare
       at ss_cold.
     - serious
     - A time budget under 130 ns at ss_cold for core, reference, detector and delay, with a
       detector that trips near the final current.
     - startup at every corner; rdy_nb, rdy_pb
     - Open: the second redesign raised RDY 120.4 ns after EN at ss_cold and gave startup of 139.5, 116.4 and 122.2 ns at ss_cold, tt and ff_hot, but was not taken (see 23). The cell in the product keeps its 137 ns at ss_cold. Listed in signoff/pending as bias_startup_budget. The drawn bias block's own configuration (startup_bias) belongs to the block configurations that come with the drawn blocks and is not built yet.
   * - 27
     - The locked gain_lo row cannot see slow or skewed LO edges at 860 MHz.
     - serious
     - A project row on a short deck of the drawn LO drivers into the extracted core at 860 MHz:
       edges at most 60 ps at the switch gates, crossing above VDD/2.
     - the LO drivers' configuration
     - Not built: it comes with the drawn LO drivers and their configuration, which are not drawn
       yet. The model bench's block run of the LO drivers (vlo) is the only check on the edges now.
   * - 28
     - The comparator's offset row would have run at tt alone and passes four times the 2.0 mV
       budget.
     - serious
     - The locked offset_comp row lists its three corners; a project row at 2.0 mV on the same runs.
     - offset_comp and that row, in the comparator's configuration
     - Covered in part: benches/comp.sp measures the comparator alone, 0.78, 0.96 and 0.81 mV
       worst of 8 samples at tt, ss_cold and ff_hot (schematic, doc/notes/flerm_comp.rst). The
       rows themselves belong to the drawn comparator's configuration, which is not built yet.
   * - 29
     - The datasheet promised calibration on enable at every operating point; at ss 125 C 1.14 V
       two of eight samples never raise RDY.
     - serious
     - Power-up and enable states it.
     - slow_ramp, ss_hot_low crossing
     - Stated; detector open in signoff/pending (crossings).
   * - 30
     - On a slower host the nf run at ss_cold passed its 10 minute time-out: 16 of its 21
       analyses failed gmin and source stepping before the transient op, the comparator's latch
       regenerating at DC.
     - serious
     - The nf deck holds the comparator's clock high, takes both sidebands of a harmonic in one
       two-point sweep (13 analyses), and sends phase b to the transient op at once.
     - nf at every corner; tests/test_noise.py (two-point listings)
     - Mended: 158 CPU seconds at ss_cold against 352 for the old deck beside it, and 138 and 122 against 110 and 104 at tt and ff_hot, figures unchanged (doc/notes/benches.rst).
