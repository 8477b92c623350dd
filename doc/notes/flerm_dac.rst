flerm_dac design notes
======================

Reference
---------

The unit current is a copy of IBIAS. An NMOS mirror of the IBIAS diode (5 uA/um at l 1 um) feeds about
27 uA at tt into a diode of sixteen PMOS units, whose gate sets the 63 unit cells, the half cell and
the common sinks. The range is the unit current times Rf, so it follows Rf over corners and IBIAS.
``flerm/gen_dac.py --rf OHMS`` narrows the mirror in proportion to 630 ohm over Rf, so a new Rf keeps
the range.

Every PMOS unit, the reference diode's units, the sink feed and the half cell sit under a PMOS
cascode (2 um at l 1 um a unit). Its gate casc_p sits 0.3 V of rppd below the gate of a
unit-density diode fed from NB. The reference diode is closed over its cascode, so the units and the reference see the same
source-drain voltage whatever the supply. The IBIAS mirror sits under an NMOS cascode (l 1 um) whose
gate casc_n is a diode like the IBIAS one plus about 0.15 V across rppd, which holds the mirror's
drain near 0.27 V. casc_n is fed by six of the DAC's own cascoded units, with 0.1 uA from PB to keep
that loop out of its off state. The switches at the summing nodes and the common sinks are unchanged, so the DAC
adds no more capacitance there than before.

The first cut took its unit from VDD/4 across 21.2 kohm of rppd through an OTA and a follower. The
range then followed the supply (64.6, 60.8 and 68.5 mV at tt, ss_cold and ff_hot, dac bench), a code
found on a ramp was up to 17 % large at 1.26 V, and the DAC current at RDY was 76 % of its final value
on a 1 ms ramp. The divider, the OTA and the follower are gone.

The plain IBIAS mirror without cascodes gave 68.3, 71.1 and 64.7 mV at tt, ss_cold and ff_hot
with a 5.56 um mirror. With the cascodes the mirror is 6.12 um:

.. list-table::
   :header-rows: 1

   * - Corner
     - Range at Rf of 630 ohm
     - LSB
   * - tt
     - 70.0 mV
     - 2.19 mV
   * - ss_cold
     - 76.0 mV
     - 2.38 mV
   * - ff_hot
     - 65.1 mV
     - 2.04 mV

The figures are from ``signoff sim signoff/flerm.toml dac --corner CORNER`` (schematic). The spread
between ss_cold and ff_hot grew from 10 % to 17 %, because the uncascoded units had carried less
than the reference at ss_cold and more at ff_hot, which had partly cancelled the spread of IBIAS
times Rf.

Start-up
--------

The self-fed casc_n loop first started only from its 0.1 uA, which charged casc_n so slowly that
the DAC current began 0.9 us after EN at ss_cold, long after RDY (scratch deck of flerm_bias and
flerm_dac with an EN step, schematic). A kick of 20 uA from PB now drives casc_n until two unit
copies outrun 1 uA from NB, and then turns off. casc_p carries about 2 pF of cascode gates, and
with 15 uA of feed the units ran 20 % high for 60 ns while it slewed, so its feed is now 60 uA
across 5 kohm. With both changes the differential DAC current is within 1 % of its final value
62, 72 and 56 ns after EN at tt, ss_cold and ff_hot, while RDY rises 82, 93 and 73 ns after EN
(same deck, schematic).

Supply dependence
-----------------

Without cascodes the unit current rose with the supply, because the mirror's drain and the unit
cells' drains followed VDD. A DC sweep of flerm_bias and flerm_dac at tt with code 000000 and both
summing nodes at 0.32 V gave 108.2, 114.4, 116.9 and 119.2 uA of differential DAC current at 1.00,
1.14, 1.20 and 1.26 V, 4 % per 100 mV, so a code found at 1.05 V was about 4 % large at 1.26 V.

The first cascode gates came from a diode fed by PB and from a diode alone. A diode alone sat in
weak inversion and left the IBIAS mirror at 80 mV of drain at ss_cold. Fed from PB, the casc_n bias
current rose 25 % from 1.0 to 1.26 V with the core, and casc_n with it, so the DAC still rose 2.9 %
per 100 mV at ss_cold. With casc_n fed by the DAC's own units, the same sweep (scratch deck,
schematic, at the sweep point nearest the RDY threshold) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Near the RDY threshold
     - At the corner's supply
     - Change
   * - tt
     - 119.20 uA at 1.04 V
     - 119.75 uA at 1.20 V
     - 0.46 %
   * - ss_cold
     - 118.26 uA at 1.04 V
     - 118.89 uA at 1.14 V
     - 0.53 %
   * - ff_hot
     - 121.41 uA at 1.06 V
     - 122.36 uA at 1.26 V
     - 0.78 %

On the 1 ms ramp of ``benches/slow_ramp.sp`` the DAC current at RDY is 0.996, 0.994 and 0.992 of its
final value at tt, ss_cold and ff_hot (``signoff sim build/slow_ramp.toml slow_ramp --corner
CORNER`` after ``make slow-ramp`` has written the configuration, schematic), against 0.944, 0.950
and 0.945 without cascodes.

Most of what is left is the IBIAS mirror itself, whose drain still moves about 10 mV over the range
through the cascode's drain-induced barrier lowering. A cascode of l 2 um gave 0.66 % at ff_hot but
put 1.3 pF on casc_n, and at ss_cold near 1.0 V the NMOS cascode keeps only 0.1 V of drain-source
voltage, so there is little headroom for more.

Step response
-------------

A trim step kicks the DAC's bias lines through the switches and cascodes, and they recover well
before the comparator decides. In ss_cold mismatch sample 5 of the offset bench (commit cdd91d6,
extracted core, a copy of the deck with the DAC's nodes saved), the step from 100000 to 010000,
where two groups switch at once, moved casc_p by 28 mV, the reference diode's top by 22 mV, casc_n
by 2.8 mV and unit_gate by 1.9 mV, each for under a nanosecond. 40 to 50 ns after each of the six
steps every one of these nodes was within 0.05 mV of its level before the search, and the sink gate
within 0.011 mV. The DAC is therefore not the slow part of the output's response to a step
(doc/notes/calibration.rst).
