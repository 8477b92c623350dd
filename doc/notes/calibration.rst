Calibration
===========

Search
------

The search logic (``rtl/flerm_sar.sv``) holds the trim code at 100000, its first trial, while EN
and RDY are not both high, so the DAC and the TIA settle on that code during start-up. On the third
rising edge of CLK that sees EN and RDY high the logic asserts HALF, which steers the DAC's
half-LSB cell to the other side and powers nothing else. The comparator is powered from RDY, so its
preamplifier is biased over 250 ns before its first decision. The comparator decides on each falling edge of CLK while HALF is high,
and the logic keeps or clears the trial bit on the next rising edge and sets the next one. Each
decision therefore sees an output that has had 50 ns to settle after the last step.

The steps after the first decision are 16, 8, 4, 2 and 1 LSB (38, 19, 9.5, 4.8 and 2.4 mV at
ss_cold), and the half-LSB step of HALF comes with the first one. For the search to round correctly
every step must settle within a quarter LSB (0.5 mV) by the decision.

The offset bench (``benches/offset.sp``) prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``offset_pre_mv``
     - output offset at the resting code 100000, averaged over the four LO periods before HALF rises
   * - ``offset_mv``
     - output offset after DONE, averaged from 100 to 200 ns after DONE rises
   * - ``trim_code``
     - final code at the DAC's inputs
   * - ``settle_mv``
     - largest change of the differential output between a decision and the next rising edge of
       CLK, over the six decisions, each level averaged over the LO period that ends at that edge
       (``flerm.post offset``)

Rows on the 24 runs of the locked offset row (8 samples at tt, ss_cold and ff_hot):
``offset_settle`` holds ``settle_mv`` to 0.5 mV and ``offset_budget`` holds ``offset_mv`` to the
4.6 mV budget of the plan.

First cut
---------

In the first cut the code rested at 000000 and stepped to 100000 together with HALF, and HALF also
powered the comparator. In the whole sign-off run of commit dd0ee80, 16 of the 24 offset runs ended
at code 31 and four ended further from zero than they started. ss_cold mismatch sample 5 was rerun
on commit cdd91d6 (extracted core) with the DAC's, the summing nodes', the core's and the
comparator's nodes saved (a copy of the deck run by ``signoff sim`` with more ``.save`` lines). It
reproduced the sign-off figures: 3.19 mV before trim, code 31, 5.45 mV after trim.

The output fell from 82.3 mV at 000000 in about 45 ns, reached -0.96 mV at 505 ns and then rose
again. The comparator decided at 500.5 ns on -0.76 mV, cleared bit 5, and the five decisions after
it all kept their bits. The table gives the output averaged over the LO period before each
decision and before the end of its clock period (``settle_mv`` reads 3.70 mV):

.. list-table::
   :header-rows: 1

   * - Decision
     - Code
     - Before the step
     - At the decision
     - End of the period
   * - 1
     - 100000
     - 82.31 mV
     - 0.42 mV
     - 4.12 mV
   * - 2
     - 010000
     - 4.12 mV
     - 46.25 mV
     - 44.19 mV
   * - 3
     - 011000
     - 44.19 mV
     - 22.97 mV
     - 23.98 mV
   * - 4
     - 011100
     - 23.98 mV
     - 13.60 mV
     - 14.06 mV
   * - 5
     - 011110
     - 14.06 mV
     - 8.99 mV
     - 9.21 mV
   * - 6
     - 011111
     - 9.21 mV
     - 6.56 mV
     - 6.67 mV

Each step overshot its final level by about 5 % and came back over some 50 ns, so even the
16-LSB step missed its final level by 2 mV at its decision. The comparator's preamplifier was
also not settled at the first decision. Its outputs had risen from 0 V when HALF rose and swung
to 353 mV within 20 ns, against about 240 mV once settled, so the first decision also rested on
a preamplifier that had not settled.

The DAC's own nodes were not the slow part. Every bias node of the DAC was within 0.05 mV of its
level before the search 40 ns after each step (doc/notes/flerm_dac.rst). The TIA's nodes were.
The feedback factor of the differential loop falls above a pole near 7 MHz, where Cb (seen across
both summing nodes through the auxiliary quad) and the Gm's Cc load the summing nodes. The Miller
network's zero, at about 1 / (2 pi (Cc (Rz - 1/gm2) + Rz Cz)), sat near 19 MHz with Rz of 510 ohm and Cz
of 5.8 pF. Between the two, the loop gain fell at 40 dB a decade and crossed unity at 12 MHz at
ss_cold, and the closed loop left a slowly decaying part of every step, with the same time
constant as the Miller node (zp, zn) that carried it.

Compensation
------------

A scratch deck that forces the codes 000000, 100000, 010000 and 011000 at the DAC 200 ns apart,
with the LO running, separates the TIA's response from the search. It was run at ss_cold without
mismatch on scratch copies of the core schematic (``signoff sim`` with the library's schematic
folder as a variable). On the unchanged schematic the errors below came within 0.05 mV of the extracted core's. The columns give
the error at 50 ns and the change from 50 to 100 ns, each a level over the LO period that ends
there, for the 32-LSB step (79.5 mV) and the 16-LSB step (39.7 mV):

.. list-table::
   :header-rows: 1

   * - Rz
     - Cz
     - 32 LSB, at 50 ns
     - 32 LSB, 50 to 100 ns
     - 16 LSB, at 50 ns
     - 16 LSB, 50 to 100 ns
   * - 510 ohm (first cut)
     - 5.8 pF
     - 5.07 mV
     - 4.61 mV
     - 2.56 mV
     - 2.34 mV
   * - the same, without Cb
     - 5.8 pF
     - 3.77 mV
     - 3.49 mV
     - 1.87 mV
     - 1.73 mV
   * - 765 ohm
     - 5.8 pF
     - 2.73 mV
     - 2.29 mV
     - 1.38 mV
     - 1.16 mV
   * - 1.02 kohm
     - 5.8 pF
     - 1.34 mV
     - 1.21 mV
     - 0.67 mV
     - 0.60 mV
   * - 1.02 kohm
     - 4.4 pF
     - 0.70 mV
     - 0.44 mV
     - 0.36 mV
     - 0.23 mV
   * - 1.02 kohm
     - 2.9 pF
     - 0.18 mV
     - 0.23 mV
     - 0.10 mV
     - 0.10 mV
   * - 1.28 kohm
     - 2.3 pF
     - 1.04 mV
     - 1.13 mV
     - 0.51 mV
     - 0.55 mV
   * - 1.15 kohm
     - 2.6 pF
     - 0.48 mV
     - 0.73 mV
     - 0.23 mV
     - 0.35 mV
   * - 1.15 kohm (chosen)
     - 3.5 pF
     - 0.17 mV
     - 0.34 mV
     - 0.08 mV
     - 0.16 mV

Without Cb the step still had its slow part, which points at the op-amp's own network rather than
the auxiliary path. A larger Rz moves the zero down onto the feedback factor's pole, and a smaller
Cz keeps the phase boost up to the loop's new crossover. Too small a Cz left a second undershoot
after the decision: with 1.02 kohm and 2.9 pF the 16-LSB step was 0.10 mV off at 50 ns but up to
0.60 mV off between 50 and 100 ns, against 0.23 mV at most with the chosen values. Both the zero
and the pole are products of rppd and cap_cmim, so they move together over the corners. Rz became
8.325 um of rppd (about 1.1 kohm) and Cz 48.3 um square (3.5 pF), which put the zero near 8 MHz
with 25 pF of Cb (see Compensation for 37 pF of Cb below for the present values).

The same Rz raises the op-amp's gain above the zero to about gm1 Rz, and without the auxiliary
quad, where the feedback factor stays high, the loop crosses near 250 MHz. On the scratch copy
without the auxiliary quad and Cb the margin at tt fell from 72.9 to 54.0 degrees (48.7 degrees at
tt and 43.5 at ss_cold with Cz of 2.6 pF, stab on the schematic). That netlist only serves the
iip3aux comparison, and no row reads its margin. The higher loop gain there also suppresses more of
the RF+LO residue at the summing nodes, so the comparison narrows: ``signoff sim signoff/flerm.toml
iip3aux --corner tt`` (extracted core, commit a10697f) gives +10.06 dBm with the auxiliary quad and
+4.15 dBm without it, 5.92 dB apart, against +9.80 dBm and 8.37 dB in the README. The gain in the
same run is 15.50 dB with the auxiliary quad.

On the extracted core (``signoff sim signoff/flerm.toml stab --corner CORNER``, commit a10697f) the
margins are:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - tia_pm_deg (first cut)
     - 90.3 (83.8)
     - 96.5 (72.8)
     - 92.1 (86.8)
   * - tia_cm_pm_deg (first cut)
     - 51.8 (52.9)
     - 48.6 (51.1)
     - 57.4 (56.1)
   * - unity-gain frequency of the differential loop
     - 29.8 MHz
     - 19.6 MHz
     - 37.7 MHz

The first cut's figures are those of the README. The common-mode loop, which runs through the same
Miller network, lost 2.5 degrees at ss_cold and keeps 3.6 degrees above its 45 degree row. The
core's own configuration (``signoff run signoff/flerm_core.toml --out build/signoff/core_check``)
passes DRC, LVS and tia_pm_core with 88.5 to 92.6 degrees (77.4 to 83.1 before).

After the changes
-----------------

The offset bench at ss_cold (``signoff sim`` of a copy of the new deck with the same nodes saved
and both post-trim windows, ``--samples 8 -j 2``, extracted core, commit a10697f):

.. list-table::
   :header-rows: 1

   * - Sample
     - offset_pre_mv
     - trim_code
     - offset_mv
     - settle_mv
   * - 1
     - 0.865
     - 32
     - 0.867
     - 0.312
   * - 2
     - 2.844
     - 31
     - 0.480
     - 0.157
   * - 3
     - 2.313
     - 31
     - 0.137
     - 0.216
   * - 4
     - 4.815
     - 30
     - 0.283
     - 0.224
   * - 5
     - 0.099
     - 32
     - 0.099
     - 0.221
   * - 6
     - 3.205
     - 31
     - 0.599
     - 0.213
   * - 7
     - 4.218
     - 31
     - 1.636
     - 0.223
   * - 8
     - 1.919
     - 31
     - 0.663
     - 0.263

Every run that left code 100000 ended nearer zero than it started, and those that kept it read
the same offset within 0.003 mV before and after. The largest trimmed offset, 1.64 mV in sample 7,
is half an LSB (1.19 mV) plus the comparator's offset in that sample. The copy read the post-trim
offset over 100 to 300 ns after DONE. The deck as committed reads it over 100 to 200 ns, which the copy
also printed, within 0.0005 mV of the values above (doc/notes/benches.rst).

Over the three corners, with tt and ff_hot from the deck as committed (``signoff sim
signoff/flerm.toml offset --corner CORNER --samples 8 -j 2``, extracted core, commit b325991) and
ss_cold from the copy above:

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_pre_mv
     - trim_code
     - offset_mv
     - settle_mv
   * - tt
     - 0.02 to 5.77
     - 30 to 32
     - 0.017 to 0.999
     - 0.080 to 0.120
   * - ss_cold
     - 0.10 to 4.82
     - 30 to 32
     - 0.098 to 1.636
     - 0.157 to 0.312
   * - ff_hot
     - 0.37 to 7.18
     - 29 to 33
     - 0.087 to 1.308
     - 0.206 to 0.270

The rows offset_settle (at most 0.5 mV) and offset_budget (at most 4.6 mV) are met at every corner,
as is the locked offset row (at most 8 mV).

The new layout numbers the core's devices in another order, so the mismatch draws of the core's
devices in sample 5 are not those of the first cut's sample 5, and its offsets before trim differ.
The schematic core keeps its order, so the same sample was also run by hand on the schematic core
before and after the changes (the run folders' decks with the core's subcircuit swapped). Before,
the offset read 1.46 mV during the first step, the search ended at code 31 with 0.827 mV and
``settle_mv`` was 3.69 mV. After, the settled offset before trim was 1.21 mV, the search ended at
code 31 with 0.826 mV and ``settle_mv`` was 0.28 mV. On this draw the first decision falls the
same way with and without the undershoot, so both runs reach the same code.

The plot compares the two extracted runs of sample 5. Its lower panel is centred on the final level of the second
run. The plot is written by ``flerm/search_plot.py`` from the ``search.txt`` of each run folder
(the first cut's run wrote only a raw file, which ngspice converted to the same format):

.. image:: ../calibration_search.png

``.venv/bin/python3 -m flerm.search_plot "first cut=RUN1" "resting code 100000, new
compensation=RUN2" --out doc/calibration_search.png``

Compensation for 37 pF of Cb
----------------------------

Cb grew from 25 to 37 pF a side so that the cb_pole row holds at ff_hot (doc/notes/model.rst).
With the compensation above unchanged, the whole sign-off run of commit 6b42919 gave ``settle_mv``
of 0.77 to 0.85 mV at tt, 0.04 to 0.31 mV at ss_cold and 0.36 to 0.47 mV at ff_hot (extracted
core), so offset_settle failed at tt only. The step deck of the section above, run at each corner
on the schematic core without mismatch, reproduces these figures. Its 16-LSB step moves by 0.84,
0.10 and 0.47 mV between 50 and 100 ns at tt, ss_cold and ff_hot.

The larger Cb lowered the feedback factor's pole below the Miller zero again, so every step
overshoots and returns with the zero's time constant (about 21 ns at tt and 27 ns at ss_cold). The
table gives the 16-LSB step of that run, as the level over the LO period that ends at each time
minus the final level:

==============  ========  ========  ========
After the step  tt        ss_cold   ff_hot
==============  ========  ========  ========
40 ns           +0.38 mV  -1.57 mV  +0.45 mV
50 ns           +1.00 mV  +0.75 mV  +0.50 mV
60 ns           +0.91 mV  +1.47 mV  +0.35 mV
70 ns           +0.66 mV  +1.47 mV  +0.21 mV
80 ns           +0.43 mV  +1.20 mV  +0.12 mV
100 ns          +0.16 mV  +0.62 mV  +0.04 mV
==============  ========  ========  ========

At tt the overshoot peaks at the decision, 50 ns after the step, and has almost decayed by the end
of the clock period, so nearly all of it falls in the interval that ``settle_mv`` reads. At
ss_cold the loop crosses unity lower (12.9 MHz on the schematic) and the overshoot peaks 10 to
20 ns after the decision, so the output at the decision and at the end of the period differ by
only 0.10 mV. The decision there is still 0.73 mV off, which ``settle_mv`` does not show. At
ff_hot the overshoot is half as large and already falling at the decision.

The zero was therefore moved down again, and each candidate was run at the three corners with the
same deck (``signoff sim`` of a scratch configuration with the library's schematic folder as a
variable, Cb at six 64.5 um units a side). The errors below are signed. A positive error at 50 ns
lies beyond the final level, and a positive change from 50 to 100 ns is in the step's direction.
Rz is given at tt (rppd, 2 um wide) and Cc is the Miller capacitor a side (four MIM units).

===============  ====  =====  ========  =========  ==========  =========  ==========
Rz               Cz    Cc     Corner    32 LSB     32 LSB      16 LSB     16 LSB
kohm (um)        pF    pF               at 50 ns   50-100 ns   at 50 ns   50-100 ns
===============  ====  =====  ========  =========  ==========  =========  ==========
1.11 (8.325)     3.5   17.5   tt        +2.00      -1.68       +1.00      -0.84
1.11 (8.325)     3.5   17.5   ss_cold   +1.40      -0.14       +0.73      -0.10
1.11 (8.325)     3.5   17.5   ff_hot    +1.01      -0.94       +0.51      -0.47
1.25 (9.43)      3.5   17.5   tt        +1.32      -1.07       +0.66      -0.54
1.39 (10.52)     3.5   17.5   tt        +0.76      -0.62       +0.38      -0.31
1.39 (10.52)     2.9   17.5   tt        +0.69      -0.50       +0.34      -0.25
1.53 (11.6)      3.5   17.5   tt        +0.32      -0.28       +0.16      -0.14
1.53 (11.6)      3.5   17.5   ss_cold   +0.52      -0.21       +0.26      -0.11
1.53 (11.6)      3.5   17.5   ff_hot    -0.25      +0.21       -0.12      +0.10
1.53 (11.6)      3.2   17.5   tt        +0.28      -0.22       +0.14      -0.11
1.53 (11.6)      3.2   17.5   ss_cold   +0.24      +0.11       +0.13      +0.05
1.53 (11.6)      3.2   17.5   ff_hot    -0.22      +0.19       -0.11      +0.09
1.53 (11.6)      3.1   17.5   tt        +0.27      -0.20       +0.13      -0.10
1.53 (11.6)      3.1   17.5   ss_cold   +0.15      +0.22       +0.08      +0.10
1.53 (11.6)      3.1   17.5   ff_hot    -0.21      +0.18       -0.11      +0.09
1.53 (11.6)      2.9   17.5   tt        +0.24      -0.16       +0.12      -0.08
1.53 (11.6)      2.9   17.5   ss_cold   -0.02      +0.42       -0.00      +0.20
1.53 (11.6)      2.9   17.5   ff_hot    -0.20      +0.17       -0.10      +0.09
1.55 (11.72)     3.1   17.5   tt        +0.22      -0.17       +0.11      -0.08
1.55 (11.72)     3.1   17.5   ss_cold   +0.12      +0.22       +0.07      +0.10
1.55 (11.72)     3.1   17.5   ff_hot    -0.25      +0.21       -0.12      +0.11
1.56 (11.83)     3.1   17.5   tt        +0.18      -0.14       +0.09      -0.07
1.56 (11.83)     3.1   17.5   ss_cold   +0.10      +0.21       +0.06      +0.10
1.56 (11.83)     3.1   17.5   ff_hot    -0.28      +0.23       -0.14      +0.12
1.63 (12.33)     4.2   17.5   tt        +0.16      -0.22       +0.08      -0.11
1.63 (12.33)     4.2   17.5   ss_cold   +1.13      -1.08       +0.57      -0.54
1.63 (12.33)     4.2   17.5   ff_hot    -0.50      +0.40       -0.25      +0.20
1.63 (12.33)     2.9   17.5   tt        -0.01      +0.02       -0.00      +0.01
1.63 (12.33)     2.9   17.5   ss_cold   -0.16      +0.39       -0.07      +0.19
1.63 (12.33)     2.9   17.5   ff_hot    -0.39      +0.33       -0.19      +0.16
1.63 (12.33)     2.5   17.5   tt        -0.06      +0.09       -0.03      +0.05
1.63 (12.33)     2.5   17.5   ss_cold   -0.51      +0.80       -0.25      +0.39
1.63 (12.33)     2.5   17.5   ff_hot    -0.36      +0.31       -0.18      +0.16
1.68 (12.7)      3.5   17.5   tt        -0.05      -0.01       -0.03      -0.00
1.68 (12.7)      3.5   17.5   ss_cold   +0.34      -0.27       +0.17      -0.14
1.68 (12.7)      3.5   17.5   ff_hot    -0.52      +0.42       -0.26      +0.21
1.82 (13.78)     3.5   17.5   tt        -0.35      +0.20       -0.18      +0.10
1.33 (10.0)      2.9   21.6   ss_cold   -1.78      +2.22       -0.87      +1.09
1.33 (10.0)      2.9   21.6   ff_hot    -0.54      +0.48       -0.27      +0.24
1.44 (10.88)     2.9   21.6   ff_hot    -0.82      +0.69       -0.41      +0.34
1.82 (13.78)     2.9   15.3   ss_cold   +0.52      -0.34       +0.26      -0.17
1.82 (13.78)     2.9   15.3   ff_hot    -0.30      +0.25       -0.15      +0.12
1.82 (13.78)     2.5   15.3   tt        +0.12      -0.08       +0.06      -0.04
1.82 (13.78)     2.5   15.3   ss_cold   +0.19      +0.05       +0.10      +0.02
1.82 (13.78)     2.5   15.3   ff_hot    -0.26      +0.22       -0.13      +0.11
2.00 (15.24)     3.5   13.1   tt        +0.21      -0.21       +0.10      -0.10
2.00 (15.24)     3.5   13.1   ss_cold   +1.57      -1.47       +0.77      -0.72
2.00 (15.24)     3.5   13.1   ff_hot    -0.27      +0.22       -0.13      +0.11
2.00 (15.24)     2.9   13.1   ss_cold   +1.08      -0.91       +0.54      -0.45
2.00 (15.24)     2.9   13.1   ff_hot    -0.18      +0.15       -0.09      +0.08
2.00 (15.24)     2.5   13.1   ss_cold   +0.80      -0.57       +0.40      -0.28
2.00 (15.24)     2.5   13.1   ff_hot    -0.13      +0.11       -0.06      +0.06
===============  ====  =====  ========  =========  ==========  =========  ==========

Raising Rz alone brings tt into line, and 1.68 kohm with 3.5 pF settles within 0.05 mV there. The
corners then part. With 3.5 pF ss_cold still overshoots by 0.34 mV at 50 ns while ff_hot already
falls 0.52 mV short and creeps to its final level. ss_cold therefore needs a lower zero than
ff_hot, and no Rz with 3.5 pF holds the 32-LSB step within 0.3 mV at both. Cz sets the damping at ss_cold, where the
loop crosses lowest. 4.2 pF rang (1.13 mV beyond the final level at 50 ns), and 2.5 to 2.9 pF
slowed the step so that it reached its final level near the decision and overshot after it, moving
0.4 to 0.8 mV until the end of the period. Between the two, 3.1 pF keeps both small. Cc was tried
both ways with Rz scaled to keep the zero. 21.6 pF slowed ss_cold further (1.78 mV short at 50 ns),
and with 1.44 kohm that corner failed its operating point. 13.1 pF narrowed the ff_hot tail but
overshot by 0.8 to 1.6 mV at ss_cold. The best of the smaller Cc values, 15.3 pF with 1.82 kohm
and 2.5 pF, reached 0.26 mV at worst, no better than keeping Cc.

Rz is now 11.72 um of rppd (1.55 kohm at tt) and Cz 45.45 um square (3.1 pF), with Cc at 17.5 pF
and Cb at 37 pF as before. The zero sits near 5.6 MHz, and Cz ends the phase boost near 33 MHz.
On the schematic deck both steps are within 0.25 mV of their final level at 50 ns and move by at
most 0.22 mV from 50 to 100 ns at every corner. The worst figure is the 32-LSB step at ff_hot,
0.25 mV short at the decision. The same deck on the extracted core (commit 4953464) reads within
0.03 mV of the schematic at every corner, with 0.26 mV at ff_hot as its worst figure.

The same Rz raises the op-amp's gain above the zero again. On the scratch copy without the
auxiliary quad and Cb, stab on the schematic gives 48.8 degrees at tt (54.0 with the old values)
and 41.7 degrees at ss_cold. No row reads that margin.

The checks below ran on commit 4953464 with the extracted core (``make layout extract`` first) and
the other blocks from their schematics. The core's own configuration (``signoff run
signoff/flerm_core.toml --out build/signoff/core_check``) ends SIGNOFF PASS with DRC, LVS and
tia_pm_core of 91.9, 97.2 and 88.4 degrees at tt, ss_cold and ff_hot. The loops (``signoff sim
signoff/flerm.toml stab --corner CORNER -j 1``) are:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - tia_pm_deg
     - 91.7
     - 94.4
     - 91.8
   * - tia_cm_pm_deg
     - 50.3
     - 46.7
     - 56.8
   * - gm_cm_pm_deg
     - 104.1
     - 100.8
     - 111.0
   * - unity-gain frequency of the differential loop
     - 26.5 MHz
     - 15.1 MHz
     - 33.5 MHz

The common-mode loop lost another 1.9 degrees at ss_cold and keeps 1.7 degrees above its row.

The higher gain above the zero also lowers the TIA's input impedance, which is part of R0. ``signoff
sim signoff/flerm.toml model --corner ff_hot -j 1`` gives R0 of 99.1 ohm (Zin 36.3 ohm) and a Cb
pole of 47.56 MHz, against 42.0 MHz with the old values and the 48 MHz row. ff_hot is the corner
with the lowest R0, and tt and ss_cold were not rerun.

The offset bench (``signoff sim signoff/flerm.toml offset --corner CORNER --samples 8 -j 2``, one
corner after the other) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_pre_mv
     - trim_code
     - offset_mv
     - settle_mv
   * - tt
     - 0.36 to 3.78
     - 31 to 33
     - 0.043 to 1.812
     - 0.054 to 0.087
   * - ss_cold
     - 0.19 to 3.30
     - 31 to 33
     - 0.063 to 2.695
     - 0.040 to 0.213
   * - ff_hot
     - 0.12 to 4.53
     - 30 to 33
     - 0.077 to 1.184
     - 0.110 to 0.194

offset_settle (0.5 mV), offset_budget (4.6 mV) and the locked offset row (8 mV) are met in all 24
runs. The runs took 3.0 to 3.5 CPU minutes each. Sample 4 ended further from zero than it started
at tt (0.52 to 1.81 mV) and at ss_cold (0.19 to 2.69 mV), both at code 33. In both its last
decision kept bit 0 on an output of -0.65 mV (tt) and -1.43 mV (ss_cold) with HALF high, where a
settled output below zero clears the bit. The output at each decision and at the end of its clock
period agree within 0.2 mV, so the comparator's offset in that sample, not the settling, placed the
code.

At tt, ``signoff sim signoff/flerm.toml iip3 --corner tt -j 1`` gives +9.81 dBm with the auxiliary
quad and +5.49 dBm without it, so iip3_aux reads 4.32 dB against 5.46 dB in the whole run of commit
504ce7f (+9.53 dBm with the auxiliary quad). The netlist without the auxiliary quad gains most, because its
loop gain rose with Rz and suppresses more of the RF+LO residue at the summing nodes. ``signoff sim
signoff/flerm.toml gain --corner tt -j 1`` gives 15.56 dB (15.64 dB in that run). Neither bench
was run at ss_cold or ff_hot.
