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
9 mV above. Mismatch was not simulated. The mirror and the sinks are 1 to 2 um^2 devices, whose offset
is expected to move the trip point by about 20 mV (one sigma), so the threshold over mismatch is not
yet shown to hold.
SLOWRAMP
