IIP3 with and without the auxiliary quad
========================================

The iip3 bench (``python -m flerm.iip3``, a command bench) runs the two-tone deck
``benches/iip3.sp`` on the netlist of each corner, and at tt runs it again on the same netlist with
the auxiliary quad's switches and Cb taken out of flerm_core, printing ``iip3_conv_dbm`` and
``iip3_gain_db`` there. The tt run with the auxiliary quad therefore happens once. The runs below
that name iip3aux were made by the bench it replaced, which ran both netlists at tt beside a
separate iip3 deck. All figures in the table are from the schematic.

.. list-table::
   :header-rows: 1

   * - Rf
     - With the auxiliary quad
     - Without
     - Difference
     - Run
   * - 700 ohm (first cut)
     - +10.00 dBm, 0.118 V across the output devices
     - +6.42 dBm, 0.051 V
     - 3.58 dB
     - signoff sim iip3aux at tt, before the Rf change
   * - 630 ohm
     - +11.82 dBm, 0.167 V
     - +9.56 dBm, 0.095 V
     - 2.26 dB
     - CI run of commit 9c5aeec
   * - 686 ohm, 1.46 mA TIA first stage (gain 15.7 dB)
     - +9.68 dBm, 0.104 V
     - +1.55 dBm, 0.057 V
     - 8.13 dB
     - ``signoff sim signoff/flerm.toml iip3aux --corner tt``, commit 642bc0d

The Gm stage alone gives +15.3 dBm at tt into an 80 ohm load (front-end bench), so it is not what
sets either figure. With the auxiliary quad the TIA output stage sets the IIP3: lowering the output
swing by 0.9 dB (Rf from 700 to 630 ohm) raised the IIP3 by 1.8 dB, the signature of a
compressive output. Without the auxiliary quad the RF+LO product at 197.5 MHz is not cancelled at
the summing nodes (the core's bench showed 12.4 mV against 0.96 mV of residue at -30 dBm), and
what Cf does not shunt adds to the output swing, so the same output stage limits sooner. The
switches and the TIA input swing are not the limit in either netlist at these levels.

Because both cases end at the output stage, the lower Rf that puts the gain on its 14.5 dB target
narrowed the difference below the specification's 3 dB. The row stays open in signoff/pending.

After the noise redesign
------------------------

The TIA first stage now runs 1.46 mA with long loads (flerm_core.rst, noise.rst), Rf is 686 ohm
and the gain 15.72 dB at tt (gain bench). The iip3aux bench gives +9.68 dBm with the auxiliary quad
and Cb, with 0.104 V left across the output devices (aux_out_vds_min_v), and +1.55 dBm without
them, with 0.057 V (conv_out_vds_min_v): iip3_gain_db of 8.13 dB against the 3 dB limit (commit
642bc0d, schematic). The iip3 bench gives +9.68 and +6.73 dBm at tt and ss_cold, with 0.104 and
0.077 V across the output devices and output peaks of 0.970 and 0.958 V (commit 642bc0d), and at
ff_hot +7.20 dBm with 0.167 V and a 0.922 V peak.

To find what sets each figure, both iip3aux netlists of commit 0ba4c27 (with the fixture of
commit a59f727) were rerun by hand at tt with the internal nodes saved (the bench's deck with more
``.save`` nodes, not kept; its output figures were the bench's to 0.05 dB). Each line gives the
tone at the node, its worst IM3 product relative to the tones, and the node's peak: at the RF
for the Gm gates, the Gm drains and XP (100, 101 MHz and 99, 102 MHz), at the IF for the summing
nodes, the first-stage output and the output (2.5, 3.5 MHz and 1.5, 4.5 MHz), all differential.

.. list-table::
   :header-rows: 1

   * - Node
     - With the auxiliary quad
     - Without
   * - Gm gates (RF)
     - 76.7 mV, -84.7 dBc
     - 75.8 mV, -77.1 dBc
   * - Gm drains (RF)
     - 30.7 mV, -45.8 dBc, peak 109 mV
     - 72.7 mV, -43.7 dBc, peak 253 mV
   * - XP/XN (RF)
     - 18.4 mV, -41.8 dBc, peak 74 mV
     - 66.7 mV, -42.1 dBc, peak 265 mV
   * - summing nodes (IF)
     - 16.1 mV, -34.9 dBc, peak 50 mV; RF+LO at 197.5 MHz 5.3 mV
     - 21.4 mV, -19.1 dBc, peak 234 mV; RF+LO at 197.5 MHz 58.5 mV
   * - first-stage output gp/gn (IF)
     - 91.6 mV, -27.7 dBc, peak 222 mV
     - 94.2 mV, -24.7 dBc, peak 316 mV
   * - output (IF)
     - 483 mV, -49.4 dBc, peak 0.971 V; RF+LO 9.6 mV
     - 487 mV, -33.0 dBc, peak 1.076 V; RF+LO 93.5 mV

With the auxiliary quad the TIA output stage sets the IIP3. The summing nodes stay within 50 mV,
well inside the input pair's linear range, and their own IM3 (-34.9 dBc) is smaller than that of the
first-stage output (-27.7 dBc), which is the op-amp pre-distorting the drive of an output stage
that has 0.098 V left at the peaks in this run; the loop, with about 11 dB of gain at 4.5 MHz
(unity near 16.5 MHz in the stab run), brings the output to -49.4 dBc. The Gm stage is not the
limit: its gates are at -85 dBc, and the IM3 that the drain and XP voltages carry (-42 to -46 dBc)
cannot be the Gm current's, because the output at -49.4 dBc is cleaner than XP; it appears to be
the summing nodes' IF distortion carried back through the switches. The switches, at 14.7 ohm at
tt with 74 mV at XP, add little.

Without the auxiliary quad the TIA input swing sets it. The RF+LO product reaches the summing nodes
unshunted (58.5 mV per product against 5.3 mV), so they swing 234 mV peak, far beyond the linear
range of the PMOS pair at gm/ID 17 (a few tens of mV), and at 197.5 MHz the loop has no gain to
hold them. The summing nodes' own IF
distortion is then -19.1 dBc, worse than the first-stage output's, so the distortion is made
at the input pair before any output-stage correction, and the 93.5 mV of RF+LO at the output
leaves the output stage only 0.052 V at the peaks, which adds to it. The switches see the same
234 mV on their source side, so their Ron modulation is larger here too; its share was not
separated.

The benefit grew from 2.26 to 8.13 dB. With the auxiliary quad the IIP3 fell 2.2 dB for 1.3 dB
more gain, as expected of an output-stage limit; without it the IIP3 fell 8 dB. The first cut's
internal nodes were not recorded, so that larger fall is not isolated; the figures above place it
at the input pair: at the 234 mV peak a linear 12.3 mS pair would need gm Vid/2, about 1.4 mA a
side, against its 0.73 mA, so it runs out of current.

Against the targets (+9.5 dBm at tt, +7 dBm at the worst corner) the tt figure is met and ss_cold
misses by 0.3 dB: the gain there is 15.68 dB and the output stage has 0.077 V left, below the
plan's 0.09 V, because its quiescent current at ss_cold is 0.30 mA against 0.80 mA at tt (the
short CM devices that set it carry 26 against 71 uA). Raising it costs noise at tt, where the
NF has no margin left (noise.rst). At ff_hot (+7.20 dBm, 0.167 V left) the output stage is not the
limit; the Gm pair has 0.203 V against a saturation voltage of 0.177 V there, after the larger
load source resistors lowered its drains.
