flerm_dac design notes
======================

Reference
---------

The unit current is a copy of IBIAS. An NMOS mirror of the IBIAS diode (5 uA/um at l 1 um) feeds 28 uA
at tt into a diode of sixteen PMOS units, whose gate sets the 63 unit cells, the half cell and the
common sinks. The range is the unit current times Rf, so it follows Rf over corners and IBIAS, and it
no longer depends on the supply through its reference. ``flerm/gen_dac.py --rf OHMS`` narrows the
mirror in proportion to 630 ohm over Rf, so a new Rf keeps the range.

The first cut took its unit from VDD/4 across 21.2 kohm of rppd through an OTA and a follower. The
range then followed the supply (64.6, 60.8 and 68.5 mV at tt, ss_cold and ff_hot, dac bench), a code
found on a ramp was up to 17 % large at 1.26 V, and the DAC current at RDY was 76 % of its final value
on a 1 ms ramp. The divider, the OTA and the follower are gone.

With a mirror of 6.2 um the range was 77.0, 80.7 and 72.5 mV at tt, ss_cold and ff_hot. The
mirror is now 5.56 um:

.. list-table::
   :header-rows: 1

   * - Corner
     - Range at Rf of 630 ohm
     - Range at 750 ohm, mirror unchanged
   * - tt
     - 68.3 mV
     - 81.3 mV
   * - ss_cold
     - 71.1 mV
     - 84.6 mV
   * - ff_hot
     - 64.7 mV
     - 77.1 mV

The figures at 630 ohm are from ``signoff sim signoff/flerm.toml dac --corner CORNER`` (schematic).
Those at 750 ohm are scaled by 750/630 from them, not simulated. With the mirror regenerated for
750 ohm the range stays at the 630 ohm figures. The LSB is the range over 32, 2.13 mV at tt and 2.02 to 2.22 mV over the corners.

Supply dependence
-----------------

The unit current still rises with the supply, because the mirror's drain and the unit cells' drains
follow VDD. A DC sweep of flerm_bias and flerm_dac at tt with code 000000 and both summing nodes at
0.32 V gave 108.2, 114.4, 116.9 and 119.2 uA of differential DAC current at 1.00, 1.14, 1.20 and
1.26 V, 4 % per 100 mV (6.2 um mirror). A code found at 1.14 V is therefore about 4 % large at
1.26 V. Cascoding the mirror and the units is the next step.
