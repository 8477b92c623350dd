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

The NB and PB ratios are still below 0.99 at every case, which misses the 0.99 proposed below. The
core is a plain constant-gm cell with 1 um devices and no cascodes, and its current rises about 5 %
per 100 mV of supply at tt, so NB and PB at RDY are 7 to 11 % short at the three corners. A cascoded
core does not fit at the bottom of the window. The PB and NB diodes in series already take 0.97 V at
ss_cold (vsg 0.53 V and vgs 0.44 V on the slow ramp at 1.03 V), so a cascode of at least 0.1 V in
either branch leaves no headroom near 1.0 V. Making NB and PB flat from the RDY threshold needs either a reference that does not rely on
stacked diodes or a threshold held near the top of its window, and was not done.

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
