flerm_comp latch cross pair
===========================

The first cut of the StrongARM latch had its NMOS cross-coupled pair at w=2u l=0.5u. A 20 mV
shift placed in series with the gate of one of these devices moved the comparator threshold by
1.8 mV at the input (tt, 0.1 mV ramp steps), which is nearly the weight of the latch input pair
itself. The Pelgrom sigma of that pair, 5.5 mV, therefore added about 0.5 mV to the input-referred
offset and pushed the total to 0.71 mV at tt and about 0.9 mV at ff_hot, where the preamplifier
gain falls to 7. The pair was widened and lengthened to w=4u l=1u. The same test then gave a
0.95 mV shift, the pair's contribution fell to 0.13 mV, and the estimate is 0.52 mV at tt and
0.58 mV at ff_hot. The decision time grew from 1.6 ns to 2.2 ns at tt, well inside the 50 ns
before the next rising edge of CLK.

Power and enable
----------------

The comparator's EN input is wired to RDY in ``cells/flerm_analog.spice``. RDY is low whenever EN
is low, so the comparator is off with the IP, and it is biased from the moment the bias is good,
over 250 ns before the first decision. In the first cut EN came from HALF, and the preamplifier
was still settling from power-up at the first decision, 50 ns later (doc/notes/calibration.rst).
The latch is clocked on every CLK period after RDY, and its output is used only while HALF is high.
Its kickback after DONE is small: from 100 to 300 ns after DONE in ss_cold sample 5 of the offset
bench (extracted core, commit a10697f) the differential output holds 0.45 uV at 10 MHz and 1.6 uV
at 30 MHz, and the common mode 20 uV at 10 MHz.

Offset alone
------------

``benches/comp.sp`` (bench ``comp``) measures the comparator by itself. flerm_bias supplies NB, PB
and RDY, with EN rising at 10 ns. Each input is driven from VDD/2 plus or minus half the search
voltage through 100 ohm, with 2 pF from each input to VSS and 10 kohm across, as the IP's own output
sees them. The 100 ohm is the TIA's output impedance at 10 to 100 MHz, half of the 117 to 182 ohm
measured across OUTP and OUTN with the load in place (AC current across the outputs, ss_cold,
extracted core, LO held). CLK runs at 10 MHz.

The bench searches for the input at which the decision changes, by bisection over ten decisions
from the third falling edge of CLK. After decision k the source moves by 16 mV / 2^(k+1) against
the decision, in a 10 ns window that starts 10 ns after the edge, so the inputs are still by the
next decision. The search covers +/-16 mV at the source in steps of 0.016 mV, and one run takes
about 0.2 CPU minutes. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``threshold_mv``
     - INP minus INN at the pins at which the decision changes, read 1 ns before the eleventh
       decision; positive means INP must be higher than INN for Q to go high
   * - ``offset_mv``
     - size of ``threshold_mv``
   * - ``range_mv``
     - span of the search at the source; a threshold near it is out of range

With a 3 mV source placed in series with INP inside the bench, the bench read -3.014 mV, and
with -7 mV it read +6.994 mV, against -0.014 mV without (tt, no mismatch, scratch copies of the
deck), so it reads the offset at the pins with its sign.

``signoff sim signoff/flerm.toml comp --corner CORNER --samples 8 -j 2`` (schematic, commit
56213c8) gives these thresholds:

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples 1 to 8 (mV)
     - Mean
     - Sigma
     - Largest offset_mv
   * - tt
     - 0.596, -0.657, 0.504, 0.779, 0.106, -0.596, 0.014, 0.473
     - 0.15 mV
     - 0.54 mV
     - 0.78 mV
   * - ss_cold
     - 0.504, -0.657, 0.351, 0.963, 0.167, -0.504, 0.014, 0.534
     - 0.17 mV
     - 0.54 mV
     - 0.96 mV
   * - ff_hot
     - 0.688, -0.810, 0.688, 0.534, 0.075, -0.657, 0.106, 0.443
     - 0.13 mV
     - 0.58 mV
     - 0.81 mV

Every sample is inside the 2.0 mV budget and the 8 mV limit. The sample sigma agrees with the
estimate of 0.52 mV at tt and 0.58 mV at ff_hot above, within the spread of eight samples.
