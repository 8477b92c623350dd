flerm_gm design notes
=====================

Noise and transconductance
--------------------------

The first cut had undegenerated PMOS loads at gm/ID 5, a 1500 um pair and 10 pF of Cin. Its
transconductance at the quad input was 9.2 mS and Rn was 640 ohm, 420 ohm of it from the loads. The
capacitive divider between Cin and the gate (0.87) and the pair's low output resistance (0.9) cost most
of the transconductance. Cin is now 30 pF, each load has 42 ohm in its source, and the pair is 1280 um at
gm/ID 19.5. The transconductance is 13.0 mS and Rn is 291 ohm, 145 ohm of it from the loads.

Drain headroom
--------------

With 900 um loads the drains sat at 0.49 V, and at ff_hot the pair carries 5.5 mA, so its Vds fell to
0.29 V against a saturation voltage of 0.18 V and IIP3 dropped to 11.9 dBm. Loads of 1200 um raise the
drains to 0.53 V and IIP3 at ff_hot to 14.1 dBm.

Open issue
----------

IIP3 at ss_cold is 11.5 dBm against the +13 dBm target. The constant-gm bias gives the pair 0.6 of its
typical current at -40 C, and the intercept follows the current. Biasing the constant-gm core at the
pair's own current density and length is expected to raise the cold current, because the core's gm Rs
would then track the pair's (2.25 at ss_cold and 3.1 at ff_hot against 2.6 at tt now).

Gate bias settling after EN
---------------------------

The whole-circuit bench enables the IP at 100 ns, calibrates, and turns on the RF tone at 1.4 us. At
ss_cold it measured 13.12 dB of gain over 1.7 to 2.5 us, against 14.33 dB from the gain bench, which
starts from the settled operating point (CI run of commit 9c5aeec, schematic). The gain was still
rising: 11.1, 13.0 and 13.6 dB over successive 0.4 us windows from 1.4 us. The gate bias reaches the
pair through 20 kohm against 31 pF of Cin, a time constant of 0.62 us, so the pair's current is still
low well after the calibration ends. The gain bench with the tone starting at 1.0 us on the settled
circuit gave 73.35 mV of IF within 0.4 us, which places the cause in the bias path. A gate-bias
resistor of about 2 kohm (62 ns, with the input corner at 2.6 MHz) or a precharge switch during
start-up is the fix to try next; the startup bench must then also watch the gate bias.

Gate precharge
--------------

While EN is high and RDY is low, flerm_bias asserts PRE and a precharge block between the replica and
the gate-bias resistors drives both gates from vq, the drain of sixteen replica branches (same pair
finger and four Rs units in parallel for sixteen fingers) fed by 76 pb units. A load replica of an
eighth of a side, biased from vq, holds the drains, the sense midpoint and the load gates at cq over
the same interval. The block takes about 1.2 mA at tt while PRE is high and nothing once RDY rises.

The first precharge drove vg as well and had the switch in the source of its 0.8 mA PMOS source. The
switch's drop cut the source's gate drive, so vq sat 60 mV below vg. With the switch in the drain, the
drain's swing at release kicked PB by 10 mV and vg by 20 mV. The source's gate is now switched between
PB and VDD, and vg is left to its own replica.

PB had four output units, and with about 6 pF of the precharge source on it the line slewed at 40 uA and
took 75 ns to settle at tt. flerm_bias now has sixteen units on PB.

With the gates held and the Gm common mode free, the drains settled over 150 ns after release and
pulled the gates 20 mV through Cgs and Cgd, because a floating source leaves the gates' common mode
light. Holding the drains and the load gates at the load replica's level removed it.

The bench's source floats, with 1 Mohm returns. Its common mode follows the gates up through Cin at
EN and returns over about 30 us, so for that time the gates sit about 10 mV below vg (the current of
Cin in the 20 kohm resistors). The precharge source is therefore five percent short of sixteen
replicas' current, which puts vq about 7 mV below vg. Holding the RF pins at VSS during the precharge
instead, so that Cin is charged once and no drift follows, needs 62 pF charged within the window; with
32 replicas (1.6 mA) the gates still took about 180 ns at tt and more at ss_cold, because the larger
source loads PB, so that form was not kept. With a source whose common mode is grounded (a balun
with a centre tap), the gates would start 1.3 % low and recover over 0.6 us.

Start-up figures from ``signoff sim signoff/flerm.toml startup --corner CORNER`` (schematic), as the
time after the event at which each trace is last outside 1 % of its value at the end of the run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Event
     - RDY
     - vg
     - gp, gn
     - output common mode
   * - tt
     - supply ramp
     - 49 ns
     - 2 ns
     - 72 ns
     - 38 ns
   * - tt
     - EN
     - 80 ns
     - 39 ns
     - 26 ns
     - 141 ns
   * - ss_cold
     - supply ramp
     - 66 ns
     - 51 ns
     - 53 ns
     - 145 ns
   * - ss_cold
     - EN
     - 91 ns
     - 73 ns
     - 160 ns
     - 183 ns
   * - ff_hot
     - supply ramp
     - 35 ns
     - 0 ns
     - 0 ns
     - 50 ns
   * - ff_hot
     - EN
     - 71 ns
     - 37 ns
     - 31 ns
     - 114 ns

The differential output is within 2 mV throughout. The output common mode is the TIA's and overshoots
by about 45 mV before its CMFB settles, which now sets settle_ns at every corner. At ss_cold the gates
leave the 1 % band after release while the TIA settles, because the drains, held at cq, drift with the
summing nodes through Cc.
