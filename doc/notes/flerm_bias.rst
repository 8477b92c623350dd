flerm_bias design notes
=======================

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

Supply-flat core and bandgap supply detector (tried, not taken)
----------------------------------------------------------------

A redesign of the whole block was simulated and set aside, so the cell above is still the one in
the product. It had four parts:

- a constant-gm core whose mirror drains an OTA held equal (10 to 40 uA tail from IBIAS, 100 kohm
  from its output to nc for the second pole, 57 to 70 degrees of loop margin at the three corners
  from a hand-run .ac with the loop broken), and a cascoded PB output;
- a level detector made of a half-scale copy of the core with 20 % more degeneration, so that it
  trips at a fixed fraction of the core's own current and ends the Gm precharge;
- a supply detector that compares a 300 kohm rppd divider with a bandgap on the kit's pnp
  (pnpMPA), with its hysteresis from a 0.3 uA copy of the bandgap current steered in gradually by
  the comparator's own output, and safeguards that hold RDY low until the bandgap has started;
- a start-up kick of 20 uA from IBIAS into the bandgap that ends once a copy of the bandgap
  current passes about 70 % of final (at 43 % it ended with the pnps off and the bandgap crept
  for 400 ns).

On the slow ramp (``signoff sim signoff/flerm.toml slow_ramp --corner CORNER --samples 8``,
schematic bias and DAC) the first version without the kick raised RDY once, between 1.026 and
1.073 V, at every corner, in every sample and at ss_cold's process and supply at 125 C, and NB, PB
and the DAC carried 0.994 to 1.000 of their final currents there (0.925 and 0.885 with the cell
above). Its bandgap started from 40 nA, so after EN on a steady supply RDY first rose 3.1 us
later at tt, three times, and the startup bench gave no figure.

With the kick, four times the bandgap's branch current on smaller pnps and a faster core
amplifier, start-up was met: 120.8, 144.4 and 143.7 ns at tt, ss_cold and ff_hot, with one RDY
edge each, and the whole bench finished its calibration at tt (15.66 dB). But on the slow ramp
some runs stopped with 'timestep too small' in the bandgap's pnp at the supply detector's trip
(about 0.91 ms, 1.04 V): the nominal run at tt and one or two mismatch samples at each corner with
the deck's reltol of 1e-3. A reltol of 1e-4 let every run at tt and ff_hot through, with all
slow-ramp rows met (1.017 to 1.050 V, one edge, NB 0.997 to 0.999, PB 0.991 to 0.994, DAC 0.992 to
0.996 of final), but at ss_cold the nominal run and two of eight samples still stopped in the pnp
at -40 C, and a largest step of 0.1 us moved the stops rather than curing them (four of eight
samples with reltol 1e-3). The rows rdy_supply and rdy_edges, met with the cell above, would then
go unmeasured at ss_cold, so the redesign was not taken. What is left to do is a supply
comparator whose second stage has a softer transfer, so that the trip is not a regenerative snap
through the cold pnp, and a start-up time with more margin than 144 ns at ss_cold.

Precharge timer and reference guard (tried, not taken)
------------------------------------------------------

The cell of the section above was carried further, and again set aside. The slow-ramp stop at
ss_cold was traced to the end of the Gm gate precharge, which fell at RDY inside one long solver
step (with PRE held high, 17 of 17 runs went through, and every change at the supply comparator's
trip only moved the stops). Four changes followed:

- the precharge ended on its own timer (10 uA into 2.1 pF), started once the level and coarse
  supply detectors read good, so that on a slow ramp it ended near 0.87 V, far below the trip;
- the precharge gate line became its own diode, fed from a copy of the core current through a
  transmission gate;
- the ready delay went from 1.4 to 1.05 pF;
- a reference guard, a second coarse trip of a PMOS diode over a 92 um rppd against 4 uA from
  IBIAS, held RDY low until the bandgap's amplifier had headroom (trip 0.900 to 1.025 V over the
  crossings in dc sweeps of the cell alone), because at ss with bcs passives the starved reference
  sat below the tap from 0.66 V up and RDY first rose at 0.815 V.

On the slow ramp (``signoff sim signoff/flerm.toml slow_ramp --corner CORNER --samples 8``,
schematic bias and DAC) every run went through at tt, ss_cold and ff_hot, and every slow-ramp row
was met, including the rows at ss_cold's process and supply at 125 C: RDY once, between 1.017 and
1.059 V, and NB, PB and the DAC at 0.997 to 0.999, 0.991 to 0.994 and 0.992 to 0.997 of final.
Start-up was 139.5, 116.4 and 122.2 ns at ss_cold, tt and ff_hot, the whole bench finished its
calibration at tt (15.63 dB) and power was 15.98 mW at tt with 1.04 uA powered down (extracted
core). At the crossings RDY rose once between 1.010 and 1.059 V at ss with bcs passives and at both
hot low-supply crossings, but three of eight samples at ff with wcs passives stopped in the
bandgap's pnps, and in one of them the level detector's output sat at about 0.62 V, between the
rails, so that RDY fell again at 1.19 V.

The whole sign-off run of commit e23aa3a (the cell before the guard, with the precharge timer)
showed why it cannot be taken yet:

- the nf bench gave no figure at tt and ss_cold, where each run was still looking for its
  operating point after its 10 minute time-out (about 45 failed gmin and source stepping attempts
  each), against 1.9 to 5.0 minutes with the cell above;
- the model bench's held-core sweep at ss_cold did not finish in 20 minutes, and after the sweep
  became a ramp in time its switch sweep stopped at the bandgap's pnp until every block deck was
  given 200 iterations a dc point;
- offset sample 7 at tt never calibrated. RDY rose at 146 ns and fell again, and a hand rerun of
  its deck with the detector's nodes written out showed the level detector's output okn swinging
  between 0.6 and 1.0 V every 60 to 100 ns, across its inverter's threshold, as the precharge it
  ends loaded the core and let go of it again;
- the run took 309 CPU minutes against the budget of 200, most of them in those time-outs.

The cell above therefore stays in the product. What is left is a level detector with hysteresis
or more margin, so that the precharge it ends cannot pull the core current back across its trip,
and a bandgap and detector whose dc operating point ngspice finds directly, without the transient
fallback, in the nf and model decks.
