Benches
=======

Stability bench and the RF source
---------------------------------

The first stability run gave a differential TIA loop gain that fell from 30 dB at 10 kHz to unity
near 2 MHz, where the core's own bench had shown unity near 20 MHz. The fixture's RF source carried
an AC magnitude of 1 for the noise bench, and it drove the input during every AC run, so the loop
probes measured the response to two sources at once. With the RF pins shorted the loop gain matched
the core's bench. The fixture now takes the RF source's AC magnitude from each deck (acrf), and only
the noise bench sets it.

Double clock edges at the logic's inputs
----------------------------------------

In the first offset run five of eight mismatch samples at tt ended between 8 and 18 mV. The
search was done 300 ns after it started instead of 600 ns, and the first trial code 100000 lasted
0.2 ns. The analog-to-digital bridges in front of the search logic had separate low and high
thresholds, so each clock edge passed through the unknown state, and Verilog counts both 0 to x and
x to 1 as rising edges. Every CLK edge stepped the search twice, and each second step decided on a
stale comparator output. The bridges now have one threshold at VDD/2.

Run time of the transient benches
---------------------------------

Every bench of the whole mixer simulates the extracted core, and the transient decks take most of
the check's CPU time. Most of their time steps fall on the LO edges, where every 100 ps edge is a
breakpoint after which ngspice cuts the step, so a fixed 50 ps step (or the 0.1 ns that
``tran 0.1n`` implies) mostly adds points between the edges. The decks now leave the step free up
to a largest step that each figure was checked against:

========  ============  ======================================================================
Bench     Largest step  Other changes
========  ============  ======================================================================
offset    0.5 ns        supply ramp of 100 ns in place of 200 ns, run stopped 305 ns after DONE
whole     0.1 ns        gain window from 1.35 us, run ends at 1.75 us
startup   1 ns          reltol of 1e-3 in place of the global 1e-4
power     0.5 ns        LO switched to 860 MHz at 1.2 us, power averaged over 1.3 to 1.4 us
dac       1 ns          none
========  ============  ======================================================================

RDY still rises after the shorter ramp (at 197 and 203 ns in the two typical samples, 226 ns at
ss_cold), and the calibration starts one clock period earlier. The whole deck's gain is settled
100 ns after the tone starts: in the reference waves it reads 15.6705 dB from 1.3 us and 15.6700 dB
from 1.5 us. The whole deck keeps 0.1 ns because the gain falls with a larger step, by 0.033 dB
at 0.2 ns. The parallel capacitors of the extracted core are already one between each pair of
nets (422 capacitors on 422 pairs), so the finger merge has nothing more to join.

Each check below compares the new deck with the deck before the change at the same corner and
sample, both on the extracted core, run with
``signoff sim signoff/flerm.toml BENCH --corner CORNER -j 1`` (``--samples 2`` or ``--samples 0``
for offset). CPU time is the user time of the command (``/usr/bin/time -f "%U %S"``), divided by
the number of runs. The machine was shared, with three to six single-threaded runs at once.

========================  ====================  ====================  ==========  ==========
Figure                    Before                After                 CPU before  CPU after
========================  ====================  ====================  ==========  ==========
offset tt sample 1        3.841, 0.707 mV, 31   3.870, 0.707 mV, 31   4.3 min     2.4 min
offset tt sample 2        5.699, 1.557 mV, 30   5.753, 1.556 mV, 30
offset ss_cold nominal    2.436, 0.578 mV, 31   2.524, 0.578 mV, 31   4.2 min     2.9 min
whole tt                  15.670 dB, 31, 1      15.664 dB, 31, 1      5.6 min     3.8 min
startup tt                117.9, 136.6 ns       118.0, 136.6 ns       4.3 min     1.3 min
startup ss_cold           154.5, 216.9 ns       154.5, 216.9 ns       4.2 min     1.3 min
power tt                  15.768 mW, 1.025 uA   15.774 mW, 1.030 uA   7.5 min     5.4 min
dac tt                    72.896 mV             72.895 mV             2.1 min     1.2 min
========================  ====================  ====================  ==========  ==========

The offset rows give the offset before trim, the offset after trim and the final code, the whole
row the gain, the code and DONE, the startup row the settling after the ramp and after EN, and the
power row the supply power and the power-down current. The offset before trim moves most, by up
to 0.09 mV at ss_cold, because its 18 ns window holds less than two LO periods. The offset after
trim moves by under 0.001 mV. The CPU time of the offset rows at tt is that of both samples. The
reference runs at tt were timed beside two other runs, and the new ones later on an idle machine,
which flatters the new deck by about 10 % (a copy of the new deck beside the reference took 2.6
minutes a run). The power, DAC and ss_cold startup pairs ran side by side. The whole deck's reference ran beside
copies with a free step of 0.1 and 0.2 ns over the old span (4.6 and 4.0 minutes), and the new deck
in a later batch of similar load. For the comparison the reference offset and whole decks also
saved the code nodes, which the new decks print as trim_code.

The power and DAC decks stay above their aims of 5 and 1 minutes. In the power deck the 200 ns at
860 MHz, which the 100 ns settle and 100 ns average need, take about half of the points, because
every LO edge there cuts the step. The DAC deck's four codes each need their 100 ns of settling and
100 ns of average with the LO running, and it already takes a third of its points from the LO
edges. The offset deck meets 2.5 minutes a run at tt and not at ss_cold, where the devices are
slower to solve, so the 24 runs take about 65 minutes in place of 60.

In the whole sign-off run of commit 451d41f the offset runs took 2.4 to 3.1 minutes each and the
whole runs 3.7 to 4.1 (README). That run's worst trimmed offset, 5.4465 mV at ss_cold sample 5, came
out at 5.4462 mV with the largest step at 0.1 ns (the same five ss_cold samples, ``signoff sim
signoff/flerm.toml offset --corner ss_cold --samples 5`` with the deck's step changed in a scratch
copy), so that figure does not come from the step.

Step of the two-tone deck
-------------------------

The two-tone deck first ran with a fixed step of 50 ps. It was run again with the step left free up
to 200 ps, at each corner on commit e97f8b1 (extracted core, the other blocks schematic), with
``signoff sim signoff/flerm.toml iip3 --corner CORNER -j 1`` in the project and in a scratch copy
whose deck had the larger bound. Both sets ran side by side with six to seven other single-threaded
runs on the machine, so the times are wall times of a loaded core.

========  ======================  ======================  ===========  ===========
Corner    IIP3, 50 ps / 200 ps    Gain, 50 ps / 200 ps    Time 50 ps   Time 200 ps
========  ======================  ======================  ===========  ===========
tt        +9.803 / +9.869 dBm     15.619 / 15.587 dB      9.5 min      6.6 min
ss_cold   +6.891 / +6.976 dBm     15.547 / 15.515 dB      11.0 min     7.8 min
ff_hot    +7.854 / +7.928 dBm     15.259 / 15.228 dB      9.3 min      6.7 min
========  ======================  ======================  ===========  ===========

IIP3 moves by +0.07 to +0.09 dB, within 0.1 dB at every corner, and the gain of the two-tone run
by -0.03 dB. Without the auxiliary quad at tt the IIP3 moves from +1.436 to +1.395 dBm, so
iip3_gain_db reads 8.474 dB against 8.367 dB. The deck now keeps the 200 ps bound, which saves
about 3 minutes a run, or about 11 minutes over the four runs of a whole check.

Offset deck after the resting code
----------------------------------

With the code resting at 100000, the deck reads ``offset_pre_mv`` over the four LO periods that end
2 ns before HALF rises, on an output that has settled on that code since RDY. It used to read
30 to 48 ns after HALF rose, 2 ns before the first decision, on the output's response to the first
step. The deck also writes the differential output, CLK, HALF and the supply to ``search.txt``,
from which ``flerm.post offset`` takes ``settle_mv`` (doc/notes/calibration.rst).

The post-trim window was 200 ns, from 100 to 300 ns after DONE. A copy of the deck printed the
offset over 100 to 200 ns beside it in the same runs (ss_cold, 8 samples, extracted core, commit
a10697f). The two differed by at most 0.0005 mV in every sample, against the 0.05 mV allowed, so
the window is now 100 to 200 ns and the run stops 205 ns after DONE instead of 305 ns.

With the shorter window, the comparator clocked from RDY onwards and the resting code, the offset
runs of commit b325991 took 2.83 CPU minutes each at tt and 2.73 at ff_hot (user time of
``signoff sim ... --samples 8 -j 2`` over eight runs, beside four to six other simulations on the
machine). The copy at ss_cold, with 100 ns more to run and about 70 more nodes saved, took 3.2.
Run one after the other at tt without mismatch, the deck with the 200 ns window took 3.10 CPU
minutes and the deck as committed 3.00, with the same figures, so the shorter window saves about
3 % and the calibration's clock periods with the LO running still set the cost.

Operating points of the noise deck
----------------------------------

In the check of commit fe8bd12 on a fresh clone, the nf run at ss_cold ran past its 10 minute
time-out and the whole mixer ended SIGNOFF FAIL. The same run alone on the machine took 11.6
minutes that day and 4.7 minutes on a later, faster day, so the host's speed alone decided it. Its
log showed why it was slow. Each of the deck's 21 analyses finds its own operating point, and at
ss_cold 16 of them went through direct Newton, dynamic and true gmin stepping and source stepping,
all failing, to ngspice's transient op, about 15 s an analysis. The fixture's calibration clock is
low at DC, so the comparator's StrongARM latch is regenerating there. With the comparator left
out, or with its clock held high so that the latch is in reset, gmin stepping found the operating
point in phase a (op-only copies of the ss_cold deck, six at a time: 6.9 s with the clock high and
20.1 s as it was).

The deck now holds the comparator's clock high in every analysis (``alter @vclk[dc]``, which every
``reset`` undoes, so it follows each one). It takes both sidebands of a harmonic in one two-point
``.noise`` sweep, 13 analyses in place of 21. The post reads the two-point listings, and
``tests/test_noise.py`` covers the reader. The transient decks are unchanged, because a transient
starts from the pulse's first level, and so are the other small-signal decks.

With the LO held the other way (phase b), gmin stepping still failed at ss_cold, even with the
clock high. Leaving out the comparator or the DAC let it finish, and so did ``.option
gminfactor=3``, but ``gminfactor=2`` did not, so that setting is not used. In phase a with the
clock low, leaving out source stepping made the transient op after the failed gmin stepping fail
too. A run alone at ss_cold, timed line by line, spent 3.3 to 5.9 s on each of phase a's eight
operating points and about 18 s on each of phase b's five: 9 to 11 s failing the search and 6 to 9 s
in the transient op. Phase b's analyses therefore go to the transient op at once (``optran 0 0 0
100n 10u 0``, ngspice's default ramp, again after each reset). At tt and ff_hot, where gmin stepping
found most of these points, that costs a few seconds an analysis: beside the deck without it, six runs at a
time, it took 133 and 101 CPU seconds against 124 and 85, and 150 against 191 at ss_cold.

The deck was run with ``signoff sim signoff/flerm.toml nf --corner CORNER`` on the extracted core,
six runs at a time on the 8-core machine, beside the deck of commit fe8bd12 from a worktree of that
commit. Times are each command's user time.

========  ======================  ===================  ==================
Corner    nf_db, before / after   CPU before           CPU after
========  ======================  ===================  ==================
tt        13.3253 / 13.3253       110 s                138 s
ss_cold   13.2824 / 13.2824       352 s                158 s
ff_hot    14.4213 / 14.4213       104 s                122 s
========  ======================  ===================  ==================

The figures agree to the post's four decimals. The worst run takes 45 % of the time it did, and the
three runs 74 %. Scaled by the same ratio, the 11.6 minute run would have taken about 5 minutes; that
is an estimate, not a run on that day's machine. In the fresh-clone check of commit cb32ba8, the
deck before phase b went to the transient op at once, the nf runs took 3.1, 4.7 and 2.2 minutes
at tt, ss_cold and ff_hot, eight runs at a time. In the check of commit c518982 they took 3.3, 3.4
and 2.4 minutes. Its logs show gmin stepping finding all eight of phase a's operating points at
ss_cold and ff_hot, and seven at tt, where the baseband analysis still failed the search and fell
back to the transient op.
