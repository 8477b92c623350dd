flerm_bias design notes
=======================

The cell in ``cells/flerm_bias.spice`` is the supply-flat redesign of the last section, with an
OTA-held core and a bandgap supply detector. The sections before it record the first cell, whose
core followed the supply, and the attempts made on it.

Start-up
--------

The first start-up pulled 20 uA from PB while the core still drove the bias lines directly. With 2 pF
of mirror gates on NB and PB, the bias took 240 ns from EN to come within 10 % of its final value. The
core now runs on its own light nodes, a start-up source of about 100 uA charges the core's NMOS diode,
and NB and PB come from separate output diodes of four units. The bias comes within 10 % in 38 ns at tt
and 55 ns at ss_cold.

The Gm precharge first took its source's gate from PB. With four output units (40 uA) PB then slewed
for 75 ns after EN at tt, and with sixteen units and a doubled source it still crept for about 100 ns
at ss_cold. PB keeps sixteen output units (160 uA), and the precharge source now has its own gate line
PQ, a diode of 32 pb units fed by 32 copies of the PB output NMOS while PRE is high. That NMOS's gate
is switched onto nc, because a switch in its drain had too little drive at ss_cold and left PQ 10 %
short of current there.

PRE is high while EN is high and RDY is low, so the precharge also covers a supply ramp with EN tied
high and ends when RDY rises.

The ready delay first charged 0.6 pF from a core unit. RDY then rose 47 ns after EN at tt and 77 ns at
ss_cold, before the gate precharge had reached its level. The delay now charges 1.2 pF from the 10 uA
copy of IBIAS, so it no longer follows the core current, and RDY rises 81, 93 and 72 ns after EN at
tt, ss_cold and ff_hot (startup bench, schematic).

Ready during a supply ramp
--------------------------

RDY first followed only the level detector, and the core current passes half its final value at 0.55 V
of supply, so RDY rose 0.55 us into a 1 us ramp. A supply detector now holds RDY low below about 1 V.
Its first reference was a copy of the core current, which made the trip point rise with the core current
to above 1.26 V at ff_hot, so RDY never rose there. The reference became 0.4 of a core unit plus 6 uA
from IBIAS, and the supply at which RDY rose on a 1 us ramp was 0.99 V at tt, 1.03 V at ss_cold and
1.05 V at ff_hot.

On a 1 ms ramp that detector tripped at 0.93 V at tt and had two faults. Below 0.5 V of supply its
output read the supply as good, because the rsup branch conducted before the pull-up copies of the
core and IBIAS did, and RDY followed VDD between 0.23 and 0.47 V. At the trip point the comparator had
no hysteresis, and RDY rose five times. The detector now compares a PMOS mirror of the rsup current
against a sink of 6 uA from IBIAS and 1 uA from NB. The IBIAS sink conducts at any supply, so the
detector reads the supply as low until rsup carries enough current. A further 0.5 uA of sink is removed
once the supply is good, which gives the trip point hysteresis.

The trip point is set by rsup (52 kohm), the PMOS diode's Vsg and the sink, whose core part rises with
temperature against the fall of Vsg. A DC sweep of the supply with EN high gave these trip points
(schematic, flerm_bias alone):

.. list-table::
   :header-rows: 1

   * - Devices, passives, temperature
     - Trip point
   * - tt, typical, 27 C
     - 1.044 V
   * - ss, wcs, -40 C
     - 1.032 V
   * - ff, bcs, 125 C
     - 1.053 V
   * - ff, typical, 125 C
     - 1.086 V
   * - ss, typical, 125 C
     - 1.091 V
   * - ss, wcs, 27 C
     - 1.074 V
   * - ff, bcs, 27 C
     - 1.015 V
   * - ss, bcs, 27 C
     - 1.012 V
   * - ff, wcs, 27 C
     - 1.087 V
   * - tt, typical, -40 C
     - 1.005 V
   * - tt, typical, 125 C
     - 1.088 V

The spread over these cases is 86 mV of the 100 mV window, so mismatch has 5 mV of room below and
9 mV above. On the slow ramp the trip points are a few mV lower, between 1.012 and 1.092 V. Mismatch was not simulated. The mirror and the sinks are 1 to 2 um^2 devices, whose offset
is expected to move the trip point by about 20 mV (one sigma), so the threshold over mismatch is not
yet shown to hold.

On the 1 ms ramp of ``benches/slow_ramp.sp`` (flerm_bias and flerm_dac, EN tied high, code 000000 with
both summing nodes at 0.32 V, 0.6 V across a load on each bias line) the detector gave the figures
below (``make slow-ramp`` for the three corners, and a scratch copy of the configuration with the
crossings added as corners for the rest, schematic). The ratios are the currents at RDY over those at
the end of the ramp.

.. list-table::
   :header-rows: 1

   * - Case
     - vdd_at_rdy
     - rdy_edges
     - dac_ratio_at_rdy
     - nb_ratio_at_rdy
     - pb_ratio_at_rdy
   * - tt, 27 C, 1.2 V
     - 1.045 V
     - 1
     - 0.996
     - 0.925
     - 0.886
   * - ss, wcs, -40 C, 1.14 V (ss_cold)
     - 1.033 V
     - 1
     - 0.994
     - 0.930
     - 0.891
   * - ff, bcs, 125 C, 1.26 V (ff_hot)
     - 1.056 V
     - 1
     - 0.992
     - 0.926
     - 0.893
   * - ff, 125 C, 1.14 V
     - 1.090 V
     - 1
     - 0.985
     - 0.980
     - 0.971
   * - ss, 125 C, 1.14 V
     - 1.092 V
     - 1
     - 0.984
     - 0.977
     - 0.967
   * - ff, bcs, 27 C, 1.2 V
     - 1.016 V
     - 1
     - 0.937
     - 0.918
     - 0.876
   * - ff, wcs, 27 C, 1.2 V
     - 1.089 V
     - 1
     - 0.963
     - 0.952
     - 0.925
   * - ss, bcs, 27 C, 1.2 V
     - 1.012 V
     - 1
     - 0.925
     - 0.897
     - 0.848
   * - ss, wcs, 27 C, 1.2 V
     - 1.075 V
     - 1
     - 0.952
     - 0.933
     - 0.898

At ss devices RDY first passed half the supply once at 0.10 V, where the NOR's leakage lifted it,
so the edge count read 2 at ss_cold and at ss with bcs passives. A sink of 0.5 uA from IBIAS on RDY now
holds it low there. With it the run with ss devices and wcs passives, which had stopped near the trip
point with a time step too small, also completes. The cases with ff devices at 125 C and 1.14 V and at
27 C were run before the sink was added, which only acts below about 0.2 V of supply.

The first three rows are from the cascoded DAC, the others from the DAC before its cascodes, whose
dac_ratio_at_rdy was 0.944, 0.950 and 0.945 at tt, ss_cold and ff_hot. With the cascodes the DAC
current at RDY is within 0.8 % of its final value at the three corners (flerm_dac notes). The
supply detector and the RDY logic are unchanged apart from the wire loads below, so the trip
points at the crossings are expected to stay where they were.

The first slow ramp with the cascoded DAC stopped at ss_cold with a time step too small on IBIAS,
at 1.032 V of supply, where the supply detector snaps. A 200 fF wire load on IBIAS let that run
pass, but with the DAC's start-up kick the same stop came back at the same point, and a 1 pF load on
IBIAS did not move it. A 50 fF wire load on sok, the snapping node, lets the run complete.

The NB and PB ratios are still below 0.99 at every case. The core is a plain constant-gm cell with
1 um devices and no cascodes, and its current rises about 5 % per 100 mV of supply at tt, so NB and PB
at RDY are 7 to 11 % short at the three corners. A stacked cascode on the diodes does not fit at the
bottom of the window, because the PB and NB diodes in series already take 0.97 V at ss_cold (vsg
0.53 V and vgs 0.44 V on the slow ramp at 1.03 V). A low-voltage cascode core was tried and set aside
(next section).

The slow-ramp deck is a bench of ``signoff/flerm.toml``, with the rows below (rdy_supply,
rdy_supply_mismatch over 8 samples at tt, rdy_edges, rdy_dac, rdy_nb and rdy_pb):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
   * - slow_ramp.vdd_at_rdy
     - at least 1.00 V and at most 1.10 V
   * - slow_ramp.rdy_edges
     - exactly 1
   * - slow_ramp.dac_ratio_at_rdy
     - 0.99 to 1.01
   * - slow_ramp.nb_ratio_at_rdy, slow_ramp.pb_ratio_at_rdy
     - 0.99 to 1.01

Simulator stop at the detector's snap
-------------------------------------

In the whole sign-off run of commit 712f0f7 the slow ramp at ss_cold, and sample 7 of the mismatch
run at tt, stopped with 'timestep too small' at node ibias near 0.9 ms, where the detector's
hysteresis loop snaps. The 50 fF load on sok alone had been tried on the corners only. A 150 fF load
on sok and 100 fF on sokb give the loop a time constant of a few ns, and the deck now runs with a
reltol of 1e-3. With both, the nominal runs pass at every corner, but sample 4 of the tt mismatch run
still stops the same way, and in a trial run at ss_cold with 8 samples four of them did. The snap
itself needs to be made softer, and rdy_supply_mismatch stays open until it is.

Power-down and calibration
--------------------------

With EN low the supply current is 0.86 uA, and the IP takes 13.25 mW once calibrated (``signoff sim
signoff/flerm.toml power --corner tt``, schematic), against 0.99 uA and 13.15 mW before the cascoded
DAC and the new precharge. The offset bench, whose
supply ramps with EN tied high, ends at 0.55 mV from 4.10 mV before the trim in its nominal run at tt
with the cascoded DAC and its start-up kick (``signoff sim signoff/flerm.toml offset --corner tt
--samples 0``, schematic), against 0.54 mV from 4.0 mV before. Both runs were made before the 50 fF
load on sok was added. The mismatch samples of the offset bench were not run.

Cascoded core, tried and set aside
----------------------------------

The cell in ``cells/flerm_bias.spice`` keeps the uncascoded core. The attempt below made NB and PB
flat at tt and ss_cold but delayed start-up, left ff_hot short and did not cure the detector's stop,
so it was not adopted. Its figures are recorded here as the attempts behind the rdy_nb, rdy_pb and
rdy_supply_mismatch rows.

Both mirrors of the core were made low-voltage cascode mirrors (xc1 to xc4). The gate of
xm1 and xm2 is taken from the drain of the NMOS cascode and the gate of xm3 and xm4 from the drain of
the PMOS cascode, so xm1 and xm2 sit about 0.2 V above VSS and xm3 and xm4 about 0.25 V below VDD at
any supply. A stacked cascode on the diodes does not fit at 1.0 V, but this arrangement does: at
ss_cold and 1.0 V the NMOS cascode of the degenerated branch keeps 0.23 V and the PMOS cascode of the
diode branch 0.33 V. The NB output PMOS and the PB output NMOS had cascodes on the same gates, so each
saw the drain voltage of the core device it copies, and the PB output NMOS no longer needed its 8 %
narrowing. The cascode gates came from IBIAS (vbn a diode plus 25 kohm fed by a PMOS copy of pr, vbp
a diode plus 25 kohm below VDD sunk by an IBIAS copy), so that they were present before the core started.

With the cascodes the core current at tt fell 15 %, so rcore was shortened from 19.4 to 17.4 um. The
final line currents at tt on the slow ramp were then 42.44 uA (NB load, four units) and 40.37 uA (PB
load, four units), against 42.76 and 40.43 uA before, which is within 1 %.

Attempts, each on the slow ramp (a copy of ``benches/slow_ramp.sp`` without the DAC, run by hand,
schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Why
   * - cascoded core, vbn from a 1 um PMOS copy of pr
     - nb, pb ratio 0.993, 0.989 at tt, 0.996, 0.993 at ss_cold, 0.931, 0.918 at ff_hot
     - vbn rose 30 mV over the supply at ff_hot, where xm2 has only 80 mV across it
   * - vbn fed by a cascoded copy of the core current
     - 0.954, 0.941 at ff_hot; at ff_hot the core current rose to 78 uA
     - the copy's cascode left saturation at ff_hot and vbn followed the supply
   * - vbn from a 4 um PMOS copy of pr (the variant of the tables below)
     - 0.994, 0.991 at tt, 0.997, 0.995 at ss_cold, 0.931, 0.917 at ff_hot
     - the ff_hot miss is not mended; there the core current still rises 7 % from 1.03 to 1.26 V

The remaining slope at ff_hot comes from xm2, which at 125 C with bcs passives has about 80 mV
across it, in moderate inversion, while vbn still moves with the supply. A vbn that is both flat and
high enough for ff_hot has not been found: at ss_cold and 1.0 V the degenerated branch leaves room for
only about 0.35 V at n2.

Simulator stop, further attempts
--------------------------------

Each variant below, with the cascoded core, was run at the seven cases of the table that follows (hand-run deck, schematic).
The stop always comes as the ready delay's inverter switches while sok is still within its linear
range, and it moves between cases with any small change, so none of these counts as a cure.

.. list-table::
   :header-rows: 1

   * - Variant
     - Runs that stopped
   * - hysteresis switched by dlyb instead of sokb
     - ff_hot_low of seven
   * - as above, xmshy and xmrhold 0.5/5 in place of 0.2/2
     - tt and ss_bcs
   * - hysteresis from dlyb through 52 kohm and 200 fF
     - ss_cold, then 4 of 8 mismatch samples at tt (``signoff sim signoff/flerm.toml slow_ramp --corner tt``)
   * - as above, 1 pF on IBIAS
     - ss_bcs and ff_wcs
   * - hysteresis from dlyb through 208 kohm and a 2 pF MOS capacitor
     - ss_cold and ss_bcs
   * - weak pull-down on qn
     - ss_bcs and ff_wcs
   * - hysteresis switched by sokb, xmshy and xmrhold 0.5/5 (the variant of the tables below)
     - 2 of 8 mismatch samples at tt; ss_bcs and ff_wcs at the crossings
   * - hysteresis switched by sokb, xmshy and xmrhold 0.2/2, as in the cell
     - the nominal tt run and 4 of 8 samples

The detector's snap is still to be made soft enough for the simulator, for example by a detector
whose hysteresis comes from a continuous current rather than from a switch.

Results with the cascoded core
------------------------------

``signoff sim signoff/flerm.toml slow_ramp --corner CORNER`` (8 samples at tt, ``--samples 0`` at
ss_cold and ff_hot) and ``python -m flerm.crossings --jobs 1 --bench slow_ramp``, schematic of
flerm_bias and flerm_dac.

.. list-table::
   :header-rows: 1

   * - Case
     - vdd_at_rdy
     - rdy_edges
     - dac_ratio_at_rdy
     - nb_ratio_at_rdy
     - pb_ratio_at_rdy
   * - tt
     - 1.055 V
     - 1
     - 0.996
     - 0.993
     - 0.990
   * - ss_cold
     - 1.059 V
     - 1
     - 0.997
     - 0.997
     - 0.995
   * - ff_hot
     - 1.033 V
     - 1
     - 0.992
     - 0.929
     - 0.916
   * - ff_hot_low
     - 1.033 V
     - 1
     - 0.996
     - 0.962
     - 0.955
   * - ss_hot_low
     - 1.137 V
     - 1
     - 1.001
     - 0.998
     - 0.998
   * - ss_bcs
     - stopped
     - stopped
     - stopped
     - stopped
     - stopped
   * - ff_wcs
     - stopped
     - stopped
     - stopped
     - stopped
     - stopped

The mismatch run at tt gave, for samples 2, 3, 5, 6, 7 and 8, vdd_at_rdy of 1.050, 1.089, 1.059,
1.061, 1.057 and 1.030 V, one RDY edge each, DAC ratios of 0.996 to 0.998, NB ratios of 0.992 to
0.995 and PB ratios of 0.988 to 0.993. Samples 1 and 4 stopped at the snap. The PB ratio of samples 2
and 8 (0.990 and 0.988) is at or below the 0.99 limit. At the crossings, the mismatch runs stopped in 4
of 8 samples at ss_cold and ss_bcs and in 5 of 8 at ff_wcs. At ff_hot_low all 8 samples ran (1.013 to
1.060 V, NB 0.955 to 0.972). At ss_hot_low 5 of 8 samples found no RDY edge, and the other three rose
at 1.117 to 1.138 V.

The trip point rose by about 10 mV at tt because NB, whose copy sets part of the detector's sink, was
then at its final value at the trip. At ss 125 C 1.14 V it is 1.137 V, above the window, as it was
before (1.124 V). The spread of the trip point over the cases, about 100 mV, is as wide as the window,
so it must be narrowed (a smaller share of the resistor's corner in the reference) before it can be
centred.

Start-up with the cascoded core
-------------------------------

``signoff sim signoff/flerm.toml startup --corner tt`` and ``--corner ss_cold`` (extracted core,
schematic of every other block):

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns
     - RDY after the supply ramp
     - RDY after EN
   * - tt
     - 296.5 (ramp 119.8, enable 296.5)
     - 287.8 ns
     - 121.2 ns
   * - ss_cold
     - 215.8 (ramp 165.0, enable 215.8)
     - 331.9 ns
     - 138.2 ns

The enable run at tt settled in 296 ns, against 136.6 ns with the uncascoded core on the same
netlists (whole run of commit b2ed5b1). The cause was not traced. The cascode gates charge through
25 kohm from the 10 uA copies of IBIAS after EN, and the core, the PB line and the precharge line
cannot start before they do. The precharge and the ready delay were not retimed, and the Gm gate
settling was not looked at separately.

The power bench was not run with the cascoded core. With EN high the bias alone draws about 336 uA at
the end of the slow ramp at tt (hand-run deck without the DAC, with the trip resistor 5 % shorter),
against 314 uA for the cell. With EN low, every new branch was cut by EN, but pd_ua was not simulated.

Supply-flat core and bandgap supply detector
--------------------------------------------

The cell in ``cells/flerm_bias.spice`` is now the redesign of the whole block, and the sections above
are the history of the first cell. It has five parts:

- a constant-gm core whose mirror drains an OTA holds equal (10 to 40 uA tail from IBIAS, 100 kohm
  from its output to nc for the second pole, 57 to 70 degrees of loop margin at the three corners
  from a hand-run .ac with the loop broken), and a cascoded PB output;
- a level detector made of a half-scale copy of the core with 20 % more degeneration, so that it
  trips at a fixed fraction of the core's own current;
- a supply detector that compares a 300 kohm rppd divider with a bandgap on the kit's pnp
  (pnpMPA), with its hysteresis from a 0.3 uA copy of the bandgap current steered in gradually by
  the comparator's own output, and safeguards that hold RDY low until the bandgap has started;
- a start-up kick of 20 uA from IBIAS into the bandgap that ends once a copy of the bandgap
  current passes about 70 % of final (at 43 % it ended with the pnps off and the bandgap crept
  for 400 ns);
- a Gm gate precharge that ends at RDY or on its own timer, whichever comes first.

The ready delay (10 uA into 1.05 pF) starts once the level detector, the coarse and headroom
detectors, the reference guard, the bandgap and the supply detector all read good and the kick has
ended. The precharge timer (10 uA into 2.1 pF) starts once the level and coarse supply detectors
read good. After EN, or on the 200 ns ramp of the startup bench, the timer is still running when
RDY rises, so the precharge ends at RDY. On a slow ramp the coarse detector releases the timer near 0.87 V at ss_cold, and the
precharge ends there, about 170 mV below the supply detector's trip. The precharge source's gate
line qn is a diode fed by a copy of the core current through a transmission gate, and is no longer
switched onto nc, so the precharge's end does not load the core.

Start-up after EN at ss_cold (enable case of the startup bench, hand-run deck, before xmbsoff below
was added): the level detector reads good 17.5 ns after EN, the kick ends at 25 ns, the bandgap's
safeguard releases at 40 ns, the supply detector trips at 51.5 ns, and RDY follows 69 ns later at
120.4 ns, within the plan's 130 ns for core, reference, detector and delay. The core's nodes are
within 1 mV of final from about 40 ns on. The settling time of the startup bench is then set by the
TIA's output common mode, which overshoots by 16 % at about 100 ns and rings back within 1 % only at
142 ns. RDY's edge, which powers the comparator, moves that by about 2 ns: with the ready delay at
1.4 pF and an earlier version of the precharge, RDY rose at 142 ns and the settling time was 144.8 ns
against 147.1 ns with 1.05 pF.

Simulator stop at the supply detector's trip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the precharge ending at RDY, the slow ramp at ss_cold stopped with 'timestep too small' in 2
of the 17 runs of ``signoff sim signoff/flerm.toml slow_ramp --corner ss_cold --samples 8`` (the
nominal run, 8 samples at -40 C and 8 at 125 C). The stop was traced on hand-run copies of the decks
that run wrote, with every node saved and ``set num_threads=1``. In both runs that stopped (sample 4
at -40 C at 0.926 ms, node ibias, and sample 8 at 125 C at 0.911 ms, pnp xq1), the bandgap's nodes
(ba, bb, be, pgb), the shared tail bts, sds and the kick moved by under 1 mV over the last 20 us.
The comparator's output cmpo fell by a few mV per 250 ns step, sok crossed the inverter's threshold,
and the stop came on the step after sokb began to fall, which releases the ready delay. The failing
step was a long one (about 110 ns) that would have held the whole sequence of dly, RDY and the end
of the gate precharge. Holding PRE high let all 17 runs through, and every local change at the trip
only moved the stops between runs:

.. list-table::
   :header-rows: 1

   * - Change (hand-run decks unless noted)
     - Runs that stopped
   * - none
     - 2 of 17
   * - hysteresis removed (xmh2's gate on VDD)
     - both failing runs still stop, so the comparator's regeneration is not the cause
   * - dly never released, dlyb held high, or PRE held high
     - none of the two failing runs and their versions without hysteresis; with PRE held high, none of 17
   * - a breakpoint 50 ns before the stop, which forces short steps there
     - none of two
   * - bandgap tails, kick and comparator sinks on a separate ibias diode fed by an ideal source (diagnostic only)
     - 6 of 17
   * - 1 pF on sokb, or the sokb inverter at l = 1 um
     - 1 of the 2 failing runs, 4 of 17
   * - cmpo 0.06 pF, sok and sokb 5 fF (faster trip)
     - 7 of 17
   * - cmpo 1 pF, sok 500 fF, sokb 300 fF (slower trip)
     - 7 of 17
   * - qn discharged through a 0.2/2 um device
     - 3 of 17
   * - 11 pF on PQ, the load of the Gm stage's precharge source
     - 1 of 4
   * - qn a diode fed by a copy of the core current, its drain switched by a PMOS
     - none of 17, but the switch kicked pg and NB was 2 % low at RDY in 10 samples
   * - as above with the copy always on, onto qn through a transmission gate, or steered to VSS
     - 1 of 17, 2 of 17
   * - ``maxord=1`` in the deck
     - 3 of 17
   * - precharge ended by a timer from the level detector, qn switched onto nc
     - none at the trip, 1 of 17 at the precharge's new end (0.57 V)
   * - timer from the level detector, qn from the PMOS-switched copy (``signoff sim``, three corners, 8 samples)
     - none of 51, but the weak switch left qn 1.3 mV below nc at ff_hot, and start-up there took 178 ns, set by the Gm gates
   * - timer from the level and coarse supply detectors, qn switched onto nc (``signoff sim``)
     - 3 of 17, each at the precharge's end near 0.86 V
   * - timer from the level and coarse supply detectors, qn from the copy through an NMOS switch
     - not run on the slow ramp; start-up 166.5 ns at ss_cold and 195.4 ns at ff_hot on the startup bench's ramp, set by the Gm gates
   * - timer as above, qn from the copy through a transmission gate (the cell)
     - none of 17

No solver option was needed: the deck keeps its reltol of 1e-3 and its largest step of 0.25 us, on
top of the configuration's ``method=gear reltol=1e-4``.

Results
~~~~~~~

Slow ramp, ``signoff sim signoff/flerm.toml slow_ramp --corner CORNER --samples 8 -j 1`` (or ``-j
2``), schematic of flerm_bias and flerm_dac. Every run went through at each corner: the nominal
run, 8 samples at the corner and 8 samples at the corner's process and supply at 125 C, which the
rows rdy_supply_hot_low and rdy_edges_hot_low read at ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd_at_rdy
     - over 8 samples
     - at 125 C, 8 samples
     - rdy_edges
     - dac, nb, pb ratio at RDY
   * - tt
     - 1.040 V
     - 1.017 to 1.050 V
     - 1.017 to 1.051 V
     - 1 in every run
     - 0.996, 0.999, 0.994
   * - ss_cold
     - 1.043 V
     - 1.014 to 1.059 V
     - 1.017 to 1.050 V
     - 1 in every run
     - 0.997, 0.999, 0.994
   * - ff_hot
     - 1.038 V
     - 1.017 to 1.051 V
     - the same runs
     - 1 in every run
     - 0.992, 0.997, 0.991

The rows read the ratios of the nominal runs only, and three samples fall outside 0.99 to 1.01.
Sample 7 at ss_cold carries 0.9897 and 0.976 of NB's and PB's final currents at RDY. In a hand-run
copy of that sample the level detector's output ok stays at 0.73 V, between the rails, until the
supply passes about 1.1 V, and NB steps by 1 % there, which has not been traced further. At
ss_cold's process and supply at 125 C, sample 2 carries 0.988 of the DAC's final current at RDY,
and at ff_hot sample 2 carries 0.989 of PB's.

Start-up, ``signoff sim signoff/flerm.toml startup --corner CORNER -j 1`` (extracted core, schematic
of every other block), with RDY's rise read from the bench's enable.txt:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns (ramp, enable)
     - RDY after EN
     - set by
   * - tt
     - 116.3 (25.4, 116.3)
     - 101.8 ns
     - Gm input bias
   * - ss_cold
     - 142.5 (58.2, 142.5)
     - 120.4 ns
     - output common mode
   * - ff_hot
     - 142.6 (142.6, 122.5)
     - 86.2 ns
     - Gm gate bias on the ramp, where RDY rises 25 ns before the supply is up

RDY rose once in each run. Before these changes the same bench gave 120.8, 144.4 and 143.7 ns.

``signoff sim signoff/flerm.toml whole --corner tt -j 1`` finished its calibration (done = 1, code
31, 0.54 mV after the trim) and gave 15.63 dB. ``signoff sim signoff/flerm.toml power --corner tt
-j 1`` gave 15.96 mW and a power-down current (pd_ua) of 1.04 uA. Both use the extracted core and
the schematic of every other block.

Before xmbsoff was added, the power bench gave 15.96 mW and a power-down current (pd_ua) of
11.29 uA, against 0.86 uA for the first cell. An operating point of flerm_bias alone with EN low at
tt showed 10.25 uA through the kick's inverter (xmbip, xmbin), because its input bsn floated at
0.63 V once sds was cut. Holding bsn low instead left 4.9 uA, through xmbsn from sds into the
pull-down, so bsn is held high, which leaves 26 nA in the cell. The startup figures above are with
xmbsoff; without it they were 116.4, 142.5 and 142.5 ns. The configuration has no row on pd_ua.

At the crossings (doc/notes/crossings.rst) the slow ramp of this cell, before the reference guard
below, met every figure at ff_hot_low and ss_hot_low. At ss with bcs passives and 27 C, RDY rose
twice, first at 0.815 V (0.78 to 0.86 V over 8 samples), because the bandgap has no headroom below
about 1.0 V there and its starved reference passed for a good supply while both safeguards let RDY
through (doc/notes/crossings.rst). At ff with wcs passives and 27 C, two of eight samples stopped
with 'timestep too small' at node ibias.

Reference guard
~~~~~~~~~~~~~~~

At ss devices with bcs passives and 27 C the bandgap's amplifier runs out of headroom below about
1.0 V. Its input pair sits at ba (0.69 to 0.73 V) under PMOS loads of about 0.5 V, so below that
supply the pair leaves saturation and the loop no longer holds bb at ba (25 mV apart at 0.80 V,
6 mV at 0.96 V, 1 mV at 1.02 V). The current sources are not the cause: their Vsg stays within
22 mV of its final 0.51 V from 0.80 V up, and xmb3 keeps 0.29 V across it at 0.80 V, so vref is low
because the whole branch current is low (0.509 V at 0.80 V against 0.697 V). The reference guard therefore
reads the supply itself.

The guard is a second coarse trip (xmgd to xmgs), built like the coarse detector vok: a PMOS diode
with an rppd to VSS, mirrored against 4 uA from IBIAS. It trips near 0.95 V, and its inverted
output gokb holds the ready delay at zero below that. The trip is the diode's Vsg plus the
resistor's drop. In vok the resistor carries most of the trip, so the bcs resistor lowers it to
0.80 V at ss. The guard's diode is a 1/2 um PMOS in strong inversion whose Vsg carries most of the
trip, and at ss that Vsg is high, as is the bandgap's own need. With EN low the resistor is cut by
xmgsw and gok is held low, so the guard adds no power-down current.

DC sweeps of the supply with EN high (schematic, flerm_bias alone, 5 mV steps) gave these points.
The last column is the supply range over which the tap sits above a vref not yet within 1 % of its
final value, which the guard must cover.

.. list-table::
   :header-rows: 1

   * - Devices, passives, temperature
     - Guard trip
     - vref within 1 %
     - Supply comparator trip
     - Tap above an unsettled vref
   * - tt, typical, 27 C
     - 0.945 V
     - 0.980 V
     - 1.040 V
     - none
   * - ss, wcs, -40 C (ss_cold)
     - 0.950 V
     - 1.015 V
     - 1.045 V
     - 0.555 to 0.715 V
   * - ff, bcs, 125 C (ff_hot, ff_hot_low)
     - 0.920 V
     - 0.975 V
     - 1.040 V
     - none
   * - ss, bcs, 27 C (ss_bcs)
     - 0.955 V
     - 1.015 V
     - 1.040 V
     - 0.555 to 0.895 V
   * - ff, wcs, 27 C (ff_wcs)
     - 0.940 V
     - 0.925 V
     - 1.040 V
     - none
   * - ss, wcs, 125 C (ss_hot_low)
     - 1.025 V
     - 0.965 V
     - 1.040 V
     - none
   * - tt, typical, 125 C
     - 0.975 V
     - 0.970 V
     - 1.040 V
     - none
   * - ss, wcs, 27 C
     - 0.990 V
     - 0.975 V
     - 1.040 V
     - 0.555 to 0.565 V
   * - ff, bcs, 27 C
     - 0.900 V
     - 0.975 V
     - 1.040 V
     - none
   * - tt, typical, -40 C
     - 0.910 V
     - 1.025 V
     - 1.040 V
     - 0.555 to 0.935 V
   * - ff, bcs, -40 C
     - 0.870 V
     - 1.025 V
     - 1.045 V
     - 0.555 to 0.970 V
   * - ss, bcs, -40 C
     - 0.915 V
     - 1.060 V
     - none below 1.2 V
     - 0.555 to 1.055 V

The guard trips below the supply comparator at every case and, at ss_bcs, 60 mV above the last
supply at which the tap passes an unsettled vref. Its highest trip, 1.025 V at ss with wcs
passives and 125 C, is 115 mV below the lowest supply of 1.14 V, so it cannot hold RDY low on a good
supply. The three cases at -40 C with bcs or typical passives are not among the crossings. In the
sweep RDY still rises at the supply comparator (1.040 V) at tt, but at ff and ss with bcs passives
it rises at 0.965 and 0.945 V, and at ss the bandgap needs about 1.06 V to settle. A trip
that rises at cold would cover them but would also rise at ss_cold, where it must stay below about
1.0 V, so those cases need a bandgap with more headroom rather than a guard.

Guard sizes tried, from the same sweeps over the cases of the table:

.. list-table::
   :header-rows: 1

   * - Diode and mirror, resistor
     - Trip over the cases
     - At ss, bcs, 27 C
   * - 4/1 um, 230 um (the coarse detector's devices)
     - 0.855 to 1.005 V
     - 0.915 V, 20 mV above the unsettled range
   * - 4/1 um, 280 um
     - 0.955 to 1.115 V
     - 1.005 V, but above 1.10 V at ff and ss with wcs passives
   * - 2/2 um, 140 um
     - 0.870 to 0.985 V
     - 0.920 V
   * - 2/2 um, 180 um
     - 0.950 to 1.080 V
     - 0.985 V
   * - 2/4 um against a 1.6/2 um sink, 90 um
     - 0.990 to 1.160 V
     - 1.110 V
   * - 1/2 um, 100 um
     - 0.915 to 1.045 V
     - 0.970 V
   * - 1/2 um, 92 um (the cell)
     - 0.900 to 1.025 V
     - 0.955 V

Two other guards were considered and not built. A check of the bandgap's current sources against a
replica with its drain held low reads nothing here, because the sources stay saturated and carry the
same low current as the replica would. A headroom comparator with its gain kept at 0.8 V needs an
input stage below ba, which is the same problem as the bandgap's own amplifier.

Results with the reference guard
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Slow ramp, ``signoff sim signoff/flerm.toml slow_ramp --corner CORNER --samples 8 -j 2``
(schematic of flerm_bias and flerm_dac, nominal run, 8 samples and the same samples at 125 C). The
crossings are in doc/notes/crossings.rst.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd_at_rdy
     - over 8 samples
     - at 125 C, 8 samples
     - rdy_edges
     - dac, nb, pb ratio at RDY
   * - tt
     - 1.040 V
     - 1.019 to 1.051 V
     - 1.020 to 1.052 V
     - 1 in every run
     - 0.996, 0.999, 0.994
   * - ss_cold
     - 1.043 V
     - 1.017 to 1.055 V
     - 1.029 to 1.059 V
     - 1 in every run
     - 0.997, 0.999, 0.994
   * - ff_hot
     - 1.038 V
     - 1.020 to 1.052 V
     - the same runs
     - 1 in every run
     - 0.992, 0.997, 0.991

The nominal runs are unchanged. At ss_cold's process and supply at 125 C the samples rise 12 mV
later at the low end, because the guard trips near 1.025 V there. Sample 7 at ss_cold still carries
0.989 and 0.977 of NB's and PB's final currents at RDY, and at ff_hot sample 2 carries 0.989 of PB's.

Start-up, ``signoff sim signoff/flerm.toml startup --corner CORNER -j 1`` (extracted core, schematic
of every other block), with RDY read from the bench's enable.txt and ramp.txt:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns (ramp, enable)
     - RDY after EN
     - RDY on the 200 ns ramp
   * - tt
     - 116.4 (38.6, 116.4)
     - 101.9 ns
     - 224.3 ns
   * - ss_cold
     - 139.5 (62.7, 139.5)
     - 120.5 ns
     - 243.4 ns
   * - ff_hot
     - 122.2 (36.0, 122.2)
     - 86.3 ns
     - 207.7 ns

RDY rose once in each run. RDY after EN is within 0.1 ns of the cell before the guard, because the
guard has settled before the supply detector trips. On the ramp RDY now waits for the supply to pass
the guard's trip, so at ff_hot it rises after the ramp has ended instead of 25 ns before, and the
ramp case no longer sets the settling time there (142.6 ns before). The ramp case settles later at
tt and ss_cold (38.6 and 62.7 ns against 25.4 and 58.2 ns) but stays below the enable case.

``signoff sim signoff/flerm.toml power --corner tt -j 1`` (extracted core, schematic of every other
block) gave 15.98 mW and a power-down current (pd_ua) of 1.04 uA, against 15.96 mW and 1.04 uA
before the guard. The whole bench was not rerun.

Level detector output, tried and set aside
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In sample 3 of the slow ramp at ff with wcs passives and 27 C the level detector's output okn stays
at 0.61 to 0.63 V from 1.0 V of supply on. The minimum inverter that reads it has a threshold near
half the supply, so near 1.18 V okb rises past 0.5 V, the ready delay is discharged and RDY falls
at 1.19 V, with or without the reference guard (doc/notes/crossings.rst). The slow-ramp bench counts
rising edges only, so it does not report that fall.

In a trial the inverter's PMOS was replaced by a 1 uA copy from pr (0.8/1 um), with okb pulled high
while EN is low, so that okb reads okn against an NMOS threshold instead of half the supply. With it
``python -m flerm.crossings --jobs 2 --bench slow_ramp --corner ff_wcs --out build/crossings_okfix``
ran all 17 runs through (1.014 to 1.065 V over 8 samples, one edge each, schematic), and the hand-run
copy of sample 3 kept RDY high to the end. At ss with bcs passives, however, sample 4 then rose at
0.996 V, below the window (``--corner ss_bcs --out build/crossings_okfix2``). The added devices change
every sample's mismatch draw, and that sample was not traced. The change was not adopted, and the
other benches were not run with it.
