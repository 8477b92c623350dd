Core layout
===========

The drawn core is written by ``layout/flerm_core.py``. It reads every instance of
``cells/flerm_core.spice``, takes each device from the kit's KLayout PCells (library SG13_dev:
nmos, pmos, rppd, cmim) and places it by instance name in one of seven rows. The wiring between
rows runs in horizontal channels, and ``make layout`` writes ``build/gds/flerm_core.gds`` in about
4 s (``make all`` includes it). ``make layout-picture`` renders ``doc/flerm_core_layout.png``
through ``layout/picture.py``.

.. image:: ../flerm_core_layout.png
   :width: 320

Floorplan
---------

The core is 704 x 489 um. The rows are listed from the bottom up, with the P side of every
differential pair left of the vertical axis and the N side mirrored to its right.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - cb0, cb1
     - Cb, four 64.5 um units a side in a 2 x 2 array, P left and N right
   * - quads
     - the eight switches in one row: xmain1 xaux3 xmain3 xaux1 | xaux2 xmain4 xaux4 xmain2
   * - feedback
     - Rf halves in the centre (P N N P), then the summing-node sinks and Cf on each side
   * - pmos
     - input pair ABBA with a dummy at each end, tail halves, diodes, output sources, CM output
       devices, then the CMFB pair (xcmsense left, xcmref right), xtailcm and xcmdiodeout
   * - nmos
     - first-stage loads in the centre, output sinks, cross devices, divider switches, CMFB mirror
       (xcmdiode left, xcmload right), xcmgain and xcmlimit
   * - passives
     - the 154 um sense, reference and first-stage load resistors, the nulling resistors and the
       Miller, sense and CMFB capacitors

Each device terminal ends in a Metal2 bar (source, drain, gate strap, body tap) or, for a
capacitor, a Metal5 tab from the bottom plate and a TopMetal1 tab from the top plate. A Metal3 stub
leaves each bar for the channel below or above the row, where every net has its own Metal4 track.
A crossing (``^NET`` in the row lists) is a Metal3 column between devices that joins a net's tracks
on both sides of a row. The script checks that every net's tracks are joined by crossings and that no
stub, tab or crossing meets another net's. Each channel orders its tracks so that nets reached from
the row below lie low and nets from the row above lie high, so stubs from both rows can share a
column. Every NMOS has a p+ tap strip on VSS and every PMOS an n+ tap strip on VDD. One NWell covers
the PMOS row.

Matching
--------

The switches sit in mirror pairs about the axis (xmain1 and xmain2 outermost, xaux1 and xaux2
innermost), so each pair and each LO phase has its centroid on the axis, and the XP and XN wiring
is mirrored. The op-amp input pair is split into halves placed xinp xinn xinn xinp, with a dummy of
one finger at each end whose every terminal is on VDD. The tail is split in two halves beside the
pair. Rf is split into two parallel halves of w = 3 um interdigitated P N N P. The Cb and Cf arrays
and every other P/N pair are mirrored. LVS merges the parallel halves and drops the shorted dummies.

Sizes and names
---------------

Every w, l and ng of a MOS and every w and l of a resistor or capacitor comes from the schematic, so
a resized core is drawn without editing the script. A schematic in which the input pair and tail
were six times wider, the loads 48u/2u and Rf 16.2 um long was drawn and passed DRC and LVS. The
script stops and names the instances when the schematic holds an instance that the rows do not
place, when the rows name one that the schematic no longer holds, when a split device has an ng that
does not divide, and when a finger under 0.3 um is no multiple of 10 nm. The resistors are drawn
straight (b = 0), so the kit's bent-resistor faults do not arise. ``tests/test_layout.py`` covers the
added and renamed cases.

``cells/flerm_core.spice`` is the drawn schematic itself. It holds no estimated wire loads,
because LVS stops on the kit's ``cparasitic`` as an ideal element that can't be drawn ("the
schematic holds ideal elements, which can't be drawn: xwirelo, ..."), and every MIM over the kit's
5625 um\ :sup:`2` (rule MIM.g) is written there as equal square units: four of 64.5 um for each Cb
and four of 54 um for each Miller capacitor. The script still writes ``build/layout/flerm_core.spice``,
the schematic as drawn, which is now the same file.

Checks
------

.. code-block:: text

   make layout
   signoff run signoff/flerm_core.toml
   signoff extract signoff/flerm_core.toml flerm_core
   python3 layout/wiring.py build/extracted/flerm_core.spice

The run ends SIGNOFF PASS: the kit's KLayout DRC decks (main and maximal rule sets, density and
antennas not run) find no violation, Magic's extraction matches the schematic in netgen, the
extracted netlist meets tia_pm_core at all three corners, and the planted layout fault (a quad
switch's gate on the LOB track) fails LVS. The run takes about 20 s. Figures are from the whole run
of commit b2ed5b1 on a fresh clone (``make check``), extracted layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - stab.tia_pm_deg, extracted (limit at least 60 deg)
     - 81.2
     - 85.7
     - 75.0

The extracted area is 344,500 um\ :sup:`2` and the extracted wiring capacitance 3579 fF in all.
The extraction is capacitance only. Wiring capacitance of the main nets, coupling included, from
``python3 layout/wiring.py build/extracted/flerm_core.spice``:

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To VSS (fF)
   * - SUMP, SUMN
     - 469, 459
     - 231, 233
   * - XP, XN
     - 51, 50
     - 5, 3
   * - OUTP, OUTN
     - 103, 93
     - 67, 51
   * - OAP, OAN
     - 212, 203
     - 124, 129
   * - LO, LOB
     - 30, 29
     - 13, 12

The first drawing, of the first cut's core, gave 300 and 304 fF on the summing nodes, about 147 fF
of it the Metal5 bottom plates of Cb and Cf, which the schematic puts on SUMP and SUMN. The wider
input pair of the current core adds the rest.
Stability bench
---------------

``benches/stab_core.sp`` probes the TIA's differential loop at the OAP/OAN to OUTP/OUTN break with
the Tian probes and loop-gain arithmetic of ``benches/stab.sp``. PM is 180 degrees plus the phase of
the loop gain at unity, folded into (-360, 0], so a loop of the wrong sign gives no margin. With
OUTP and OUTN exchanged at the core's feedback ports the bench printed -107 degrees.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Source
   * - LO, LOB
     - VDD through 20 ohm, 0 V through 14 ohm
     - on-resistance of flerm_lo's output devices, .op at tt with 10 mV across
   * - Cc
     - cap_cmim 70 x 70 um, m = 8 (59 pF) a side
     - flerm_gm
   * - Gm drain
     - 611 ohm and 1.63 pF to ground a side
     - .ac of flerm_bias and flerm_gm at tt, differential current into the drains with XP and XN
       open and XP's wire load removed, read between 25 and 100 MHz
   * - NB, PB
     - sg13_lv_nmos 8u/1u ng=4 fed 40 uA, sg13_lv_pmos 32u/1u ng=4 drawing 40 uA
     - flerm_bias's output diodes
   * - load
     - 2 pF from each output to VSS, 10 kohm across
     - the mixer's load

The drain resistance is 854 ohm at ss_cold and 429 ohm at ff_hot. With each corner's own drain
network the margins were 76.0 and 71.7 degrees. The DAC's output capacitance on the summing nodes is
not in the bench.

In the mixer
------------

``signoff/flerm.toml`` names the core's layout, so every bench of the whole mixer simulates the
extracted core. Magic writes one transistor for every gate finger, five times the schematic's count
(326 against 34 for the first cut's core), and the gain bench at tt took 4.2 minutes against
2.3 on the schematic core. ``make extract`` therefore runs ``signoff extract`` and then
``flerm/merge_fingers.py``, which writes parallel fingers of one transistor (same gate, bulk,
length and model, drain and source on the same two nets) as one device with their widths, junction
areas and perimeters added and ng set to their count. The whole mixer's configuration simulates
that netlist through ``extracted``, which signoff checks against the schematic. On the first cut's
core the gain bench at tt gave 14.424 dB from Magic's netlist and 14.425 dB from the merged one, in
2.0 minutes (``signoff sim signoff/flerm.toml gain --corner tt``).
