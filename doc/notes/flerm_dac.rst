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
cascode (2 um at l 1 um a unit) whose gate casc_p is a unit-density diode 0.3 V below VDD, fed from
NB. The reference diode is closed over its cascode, so the units and the reference see the same
source-drain voltage whatever the supply. The IBIAS mirror sits under an NMOS cascode (l 2 um) whose
gate casc_n is a diode like the IBIAS one plus about 0.15 V across rppd, which holds the mirror's
drain near 0.25 V. The switches in the summing nodes are unchanged, so the DAC adds no capacitance
there.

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
     - 70.7 mV
     - 2.21 mV
   * - ss_cold
     - 77.1 mV
     - 2.41 mV
   * - ff_hot
     - 65.4 mV
     - 2.04 mV

The figures are from ``signoff sim signoff/flerm.toml dac --corner CORNER`` (schematic). The spread
between ss_cold and ff_hot grew from 10 % to 18 %, because the uncascoded units had carried less
than the reference at ss_cold and more at ff_hot, which had partly cancelled the spread of IBIAS
times Rf.

Supply dependence
-----------------

Without cascodes the unit current rose with the supply, because the mirror's drain and the unit
cells' drains followed VDD. A DC sweep of flerm_bias and flerm_dac at tt with code 000000 and both
summing nodes at 0.32 V gave 108.2, 114.4, 116.9 and 119.2 uA of differential DAC current at 1.00,
1.14, 1.20 and 1.26 V, 4 % per 100 mV, so a code found at 1.05 V was about 4 % large at 1.26 V.

The first cascode gates came from a diode fed by PB and from a diode alone. A diode alone sat in
weak inversion and left the IBIAS mirror at 80 mV of drain at ss_cold. Fed from PB, the casc_n bias
current rose 25 % from 1.0 to 1.26 V with the core, and casc_n with it, so the DAC still rose 2.9 %
per 100 mV at ss_cold. casc_n is now fed by six of the DAC's own cascoded units, and 0.1 uA from PB
only starts that loop. The same sweep (scratch deck, schematic) now gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - At the RDY threshold
     - At the corner's supply
     - Change
   * - tt
     - 105.7 uA at 1.04 V
     - 106.2 uA at 1.20 V
     - 0.43 %
   * - ss_cold
     - 105.5 uA at 1.04 V
     - 105.9 uA at 1.14 V
     - 0.38 %
   * - ff_hot
     - 109.2 uA at 1.06 V
     - 109.9 uA at 1.26 V
     - 0.66 %

About two thirds of what is left is the IBIAS mirror itself, whose drain still moves about 10 mV
over the range through the cascode's drain-induced barrier lowering. At ss_cold near 1.0 V the
NMOS cascode keeps only 0.1 V of drain-source voltage, so there is no headroom for a longer one.
