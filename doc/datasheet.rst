FLERM datasheet
===============

FLERM is a current-mode passive downconversion mixer for a direct-conversion TV tuner, covering RF
inputs from 48 to 860 MHz with a 2.5 MHz IF, on IHP SG13G2 ``sg13_lv`` devices at 1.2 V. A
resistor-degenerated Gm stage (flerm_gm) converts the RF voltage to a current at the shared nodes
XP and XN. A main switching quad carries that current into the summing nodes of a two-stage Miller
transimpedance amplifier (TIA), whose outputs are OUTP and OUTN. An identical auxiliary quad, driven
with the opposite LO phase, shares XP and XN and reaches the summing nodes through the blocking
capacitor Cb. RF leakage and the RF+LO products of the two quads cancel at the summing nodes while
the IF passes, which keeps the TIA out of compression and holds IIP3 up near 100 MHz (*A Passive
Mixer for a Wideband TV Tuner*, Section II).

The output offset is trimmed after enable by a 6-bit current DAC at the summing nodes (flerm_dac),
a preamplified StrongARM comparator on the outputs (flerm_comp) and a successive-approximation
search in SystemVerilog (flerm_sar). A constant-gm reference (flerm_bias) sets every bias from
IBIAS and makes RDY, which holds the search until the supply and the currents have settled. Two
tapered inverter chains (flerm_lo) square and buffer the LO. The quads, Cb and the TIA form the drawn
block flerm_core.

::

   RFP/RFN --[flerm_gm]-- XP/XN --+-- main quad (LO, LOB) ---------+-- SUMP/SUMN --[TIA]-- OUTP/OUTN
                                  +-- aux quad (LOB, LO) -- Cb ----+        ^
                                                           [flerm_dac] <-- code[5:0], HALF
   LOP/LON --[flerm_lo]-- LO/LOB                           [flerm_comp] --> cmp
   IBIAS --[flerm_bias]-- bias, RDY                        flerm_sar <-- CLK, EN, RDY --> DONE

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Description
   * - VDD, VSS
     - supply
     - Supply and ground, 1.14 to 1.26 V
   * - RFP, RFN
     - analog in
     - Differential RF input, 48 to 860 MHz, AC-coupled on chip
   * - LOP, LON
     - digital in
     - Complementary LO at fRF - 2.5 MHz, a 0-to-VDD square
   * - IBIAS
     - analog in
     - Reference current, 50 uA pushed into the pin
   * - CLK
     - digital in
     - Calibration clock, 10 MHz
   * - EN
     - digital in
     - High enables the IP and starts the calibration. Low powers the IP down and resets the search
   * - OUTP, OUTN
     - analog out
     - Differential baseband output
   * - DONE
     - digital out
     - Asserted once the trim code is set, until EN falls

Operating conditions
--------------------

Every figure of this datasheet is taken under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Parameter
     - Condition
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 125 C
   * - IBIAS
     - 50 uA pushed into the pin
   * - RF source
     - 100 ohm differential, with a 100 ohm shunt across RFP and RFN, both at 290 K
   * - LO
     - 0-to-VDD square on LOP and LON in opposite phase at fRF - 2.5 MHz, 100 ps edges, through
       50 ohm on each pin
   * - CLK
     - 0-to-VDD square at 10 MHz, 1 ns edges, through 50 ohm
   * - Load
     - 2 pF from OUTP and from OUTN to VSS, and 10 kohm across the pair

Gain is the differential output at fIF over the differential voltage at the RF pins at fRF. Input
power is the available power per tone of the 100 ohm source, so a -15 dBm tone is 159 mV of source
amplitude and about 79.5 mV at the pins. IIP3 is Pin + (Pfund - PIM3)/2, taken with the larger of
the two IM3 tones. The noise figure counts the source, the shunt and the IP. It is printed a second
time without the shunt's noise.

Electrical characteristics
--------------------------

The characteristics are simulated at three corners. The offset is also taken over a fixed-seed
mismatch run of 8 samples at every corner, and the supply detector over 8 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 14 40

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.14 V
     - -40 C
     - worst case (wcs)
   * - ff_hot
     - fast
     - 1.26 V
     - 125 C
     - best case (bcs)

Each row below gives its limit and the least, typical and greatest value found. Min and max span
every corner and mismatch sample that the row runs at, and are left blank where it has one value.
Typ is the tt value, or the worst tt sample for a mismatch row. The source column says where each
figure comes from:

- model: the Verilog-A model, with its parameters from block simulations at the same corner
- extracted core: transistors, with flerm_core simulated from its extracted layout and the other
  blocks as schematics
- schematic: transistors, every block that the bench holds as a schematic
- logic simulation and routed flow: the search logic in Icarus, and its routed netlist timed at
  the slow and fast corners of the flow with a 5 % derate

The first table holds the rows of the specification. The second holds the rows that the project's
own configuration adds for the supply detector, with the project's limits, and their bench
(slow_ramp) holds flerm_bias and flerm_dac alone, as schematics. A row shown as not run has no
figure in that run, and one shown as not complete gave figures in only some of its runs. Every
binding row that is missed, not complete or not run is listed in ``signoff/pending`` with its
reason. Stretch rows are printed and gate nothing. The last table holds figures that the benches
print beside the rows and that gate nothing: the NF without the shunt's noise, the offset before
trim, the supply current with EN low, and the model bench's comparison with the transistors.

The NF is an estimate. ngspice has no periodic noise analysis, so the noise bench runs ``.noise``
with the LO held in each phase, folds the RF-side noise from the odd LO harmonics and averages the
two phases.

.. include:: datasheet_rows.rst

Typical curves
--------------

Each plot names the run that made it and the netlist its data come from.

.. figure:: datasheet_band.png
   :width: 640

   Conversion gain and IIP3 over the band at tt from the model, with the transistor figures at
   100 MHz.

.. figure:: datasheet_nf.png
   :width: 640

   DSB noise figure at a 1 MHz IF at each corner, with and without the noise of the input shunt.

.. figure:: datasheet_offset.png
   :width: 640

   Magnitude of the differential output offset of each mismatch sample, at code 100000 before the
   search and after DONE, at each corner.

Calibration
-----------

The search is held in reset while EN and RDY are not both high. Reset is asserted at once and
released through a two-flop synchroniser, so a supply ramp with EN tied high never starts a trim
before the bias has settled. Counting the rising edges of CLK from the first one that sees EN and
RDY high as edge 0, the search runs as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - CLK edge
     - Action
   * - rising 0 and 1
     - The reset synchroniser releases. The analog chain settles at the resting code 100000.
   * - rising 2
     - HALF is asserted on code 100000, the first trial.
   * - falling 2 to 7
     - The comparator decides on OUTP against OUTN, 50 ns after the DAC moved.
   * - rising 3 to 8
     - Bits 5 to 0 in turn are kept while OUTP is above OUTN and cleared otherwise, and the next
       lower bit is set on trial.
   * - rising 8
     - The code is final. HALF falls and DONE is asserted.

HALF, the search's busy signal inside the IP, is high while the search runs and steers the DAC's
half-LSB cell, so the search rounds the offset instead of truncating it. The comparator is powered
while RDY is high, so its preamplifier has settled before the first decision. DONE stays asserted
and the code is held until EN or RDY falls.

The RF input must be quiet from edge 0 until DONE, 800 ns at 10 MHz. A system that times the quiet
interval from EN rising must add the time that RDY takes to rise after EN and up to one clock period
before edge 0. The output is not trimmed before DONE, and while the search is held in reset the
code rests at 100000, mid-scale.

Power-up and enable
-------------------

EN high turns the biases on, and flerm_bias asserts RDY, an internal signal, once the supply is
above the detector's threshold and the bias currents, the DAC's included, are close to their final
values. The rows rdy_supply, rdy_edges, rdy_dac, rdy_nb and rdy_pb give the window for each and the
figures found on a 1 ms supply ramp. At slow process, 125 C and 1.14 V the detector trips at 1.124 V
with nominal devices, and two of eight mismatch samples never raise RDY, so those parts never start
the search or assert DONE. Both figures come from slow_ramp at that crossing in the crossings run of
commit b2ed5b1 (schematic, doc/notes/crossings.rst), whose 1 ms ramp ends as the supply reaches
1.14 V; flerm_bias and flerm_dac have not changed since. The search starts on the first CLK edge that
sees EN and RDY high. EN may be tied high during a supply ramp, since RDY gates the search. The DAC's
reference comes from the bias and not from VDD, so a code found early on the ramp still holds at
full supply.

The LO must be running before EN rises and must keep running until DONE. The search trims the
offset of the running mixer, and a trim taken with the LO stopped is wrong because both phases high
join the summing nodes through the switches. If the LO starts after EN has risen, EN must be cycled
low and high again once the LO runs, to repeat the calibration.

EN low powers the IP down, turns the comparator off and resets the search, which returns the code
to 100000 and clears DONE. If RDY falls while EN is high, for example on a supply dip, the search is reset in the
same way and runs again once RDY is back.

Layout
------

flerm_core is drawn by ``layout/flerm_core.py`` from the kit's PCells. The eight switches of both
quads are interleaved in common centroid about the differential axis, the Cb and Cf arrays are
mirrored, the op-amp input pair is placed ABBA with dummies and Rf is interdigitated. The picture
below was rendered by ``make layout-picture`` from the layout of commit d6deae8.

.. figure:: flerm_core_layout.png
   :width: 640

   Layout of flerm_core (drawn layout, commit d6deae8).
