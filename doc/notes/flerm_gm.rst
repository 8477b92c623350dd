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
the gate-bias resistors drives both gates from vq, the drain of 32 pair fingers, each on its own string
of four Rs units as in the replica, fed by 160 pb units. The source's gate is PQ, a line of 32 pb units
that flerm_bias runs only while PRE is high. A load replica of an eighth of a side, biased from vq,
holds the drains, the sense midpoint and the load gates at its own drain cq over the same interval. By
their design currents the block and PQ take about 2.3 mA at tt while PRE is high (not measured), and
nothing once RDY rises.

The first precharge drove vg as well and had a switch in the source of its 0.8 mA PMOS source. The
switch's drop cut the source's gate drive, so vq sat 60 mV below vg. With the switch in the drain, the
drain's swing at release kicked PB by 10 mV and vg by 20 mV. vg is now left to its own replica, and
the source is turned off through its gate line.

With the source's gate on PB, PB carried about 6 pF more and slewed for 75 ns after EN at tt with four
output units, and with sixteen units still crept for 100 ns at ss_cold once the source was doubled.
The source now has its own gate line PQ.

With the gates held and the Gm common mode free, the drains settled over 150 ns after release and
pulled the gates by up to 20 mV through Cgs and Cgd. Holding the drains and the load gates at the
load replica's level removed most of it.

The first precharge runs used a floating RF source with 1 Mohm returns, whose common mode followed
the gates up through Cin and returned over about 30 us, holding the gates about 10 mV below vg for
that time. The fixture now splits the source about ground as a centre-tapped balun does, so Cin is
charged to the full gate voltage (2 x 31 pF) during the precharge and the gates settle at vg.
Sixteen replicas (0.8 mA) were too slow for that load, because the replica's own 230 ohm against
62 pF gives a 14 ns time constant after the slew.

Start-up figures from ``signoff sim signoff/flerm.toml startup --corner CORNER`` (schematic), as the
time after the event at which each trace is last outside its band (1 % of its value at the end of the
run, 2 mV for the differential output):

.. list-table::
   :header-rows: 1

   * - Corner
     - Event
     - RDY
     - vg
     - gp, gn
     - Output common mode
     - settle_ns
   * - tt
     - supply ramp
     - 49 ns
     - 6 ns
     - 11 ns
     - 53 ns
     - 149.7 (EN)
   * - tt
     - EN
     - 82 ns
     - 45 ns
     - 51 ns
     - 150 ns
     -
   * - ss_cold
     - supply ramp
     - 80 ns
     - 57 ns
     - 67 ns
     - 156 ns
     - 188.5 (EN)
   * - ss_cold
     - EN
     - 95 ns
     - 64 ns
     - 77 ns
     - 189 ns
     -
   * - ff_hot
     - supply ramp
     - 35 ns
     - 0 ns
     - 0 ns
     - 44 ns
     - 118.4 (EN)
   * - ff_hot
     - EN
     - 72 ns
     - 40 ns
     - 41 ns
     - 118 ns
     -

The differential output stays within 2 mV in every case. The output common mode is the TIA's; it
overshoots by about 55 mV at tt and 45 mV at ss_cold before its CMFB settles, and it alone sets
settle_ns at every corner.

With the first precharge the gates at ss_cold ended it 17 mV (3 %) below vg and then followed vg
through 20 kohm against 62 pF, a 1.2 us time constant, so they took 245 ns after the ramp and
243 ns after EN and set settle_ns at 244.6 ns. Two changes fixed that. The precharge's Rs units first sat eight in parallel, each carrying 134 mV
while the replica's four in series carry 34 mV. They are now 32 whole replica strings, four units in
series per finger, and vq came to within 4 mV above vg when RDY rose at ss_cold. The gates still
trailed vq by 26 mV at that point, because at ss_cold both halves of each transmission gate have only
about 0.1 V of overdrive at vq, and the gates were still charging through them. The transmission gates
are now four times wider (80 um NMOS and 160 um PMOS a side). With both changes the gates are inside
their 1 % band 67 ns after the supply ramp and 77 ns after EN at ss_cold, before RDY rises, and
settle_ns at ss_cold fell from 244.6 ns to 188.5 ns (ramp 155.6 ns, EN 188.5 ns, ``signoff sim
signoff/flerm.toml startup --corner ss_cold``, schematic). The tt and ff_hot rows were run before the
50 fF load on sok in flerm_bias, which delays RDY after the ramp at ss_cold from 65 to 80 ns. Both
figures are now set by the output common mode, so ss_cold still misses the specification's 150 ns
through the TIA's CMFB.

The whole-circuit bench, with the tone's gain taken over 1.7 to 2.5 us after calibration, now reads
14.42, 14.27 and 14.35 dB at tt, ss_cold and ff_hot, against 14.42, 14.32 and 14.35 dB from the gain
bench (``signoff sim signoff/flerm.toml whole --corner CORNER`` and ``... gain --corner CORNER``,
schematic). The gain runs at tt and ss_cold were made on the previous precharge (sixteen replicas with
the source's gate on PB), which is off in the gain bench's settled operating point. The whole and gain
benches were not rerun after the transmission gates were widened, whose added junction capacitance sits
on the gates.


Output common mode at start-up
------------------------------

With the gates settled, settle_ns at ss_cold was 216.9 ns on the extracted core, set by the TIA's
output common mode (``signoff sim signoff/flerm.toml startup --corner ss_cold``, commit 858cf57). A
run of the same deck with the internal nodes saved showed two causes. XP and XN take their DC level
only from the summing nodes, and Cc (59 pF a side) ties them to the Gm drains. When the pair turned on
about 35 ns after EN, the drains fell by 0.36 V and pulled XP to -0.15 V. The TIA then recharged XP,
Cb and the summing nodes with its common-mode control source at its limit (twice nominal, set by
xcmlimit), so the output common mode ramped at about 2 mV/ns for 100 ns. The second cause was the load
replica, which was diode-connected and so held the drains at 0.43 V against their final 0.52 V. At
release their 90 mV step kicked XP again through Cc, and the output common mode overshot by 55 mV just
after RDY.

Two changes were made. The load replica's gate now sits at 0.72 of its drain through a copy of the
sense divider, opened while PRE is low, and its source resistor is one unit of the loads' eight, so
cq is the drains' final level and cqg the load gates'. The drains now step by about 16 mV at
release. xcmlimit in flerm_core is twice as wide, so the common-mode control current is capped at
four times nominal. xcmlimit sits in triode at the operating point, so the gain did not move, but
the CM loop's margin fell by about 5 degrees (see the table below).

Start-up after both changes (``signoff sim signoff/flerm.toml startup --corner CORNER``, extracted
core, commit b0c282f), as the time after the event at which each trace is last outside its band:

.. list-table::
   :header-rows: 1

   * - Corner
     - Event
     - RDY
     - vg
     - gp, gn
     - Output common mode
     - settle_ns
   * - tt
     - supply ramp
     - 85 ns
     - 6 ns
     - 12 ns
     - 32 ns
     - 103.4 (EN)
   * - tt
     - EN
     - 103 ns
     - 45 ns
     - 52 ns
     - 103 ns
     -
   * - ss_cold
     - supply ramp
     - 118 ns
     - 59 ns
     - 76 ns
     - 71 ns
     - 137.0 (EN)
   * - ss_cold
     - EN
     - 137 ns
     - 66 ns
     - 84 ns
     - 122 ns
     -
   * - ff_hot
     - supply ramp
     - 65 ns
     - 0 ns
     - 0 ns
     - 1 ns
     - 82.4 (EN)
   * - ff_hot
     - EN
     - 82 ns
     - 40 ns
     - 41 ns
     - 77 ns
     -

RDY now sets settle_ns at every corner. The loops after the change, from ``signoff sim
signoff/flerm.toml stab --corner CORNER`` (extracted core, commit 59e4706), and the gain benches:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Before (commit b2ed5b1)
   * - tia_pm_deg
     - 83.8
     - 72.8
     - 86.8
     - 81.2 / 74.3 / 84.2
   * - tia_cm_pm_deg
     - 52.9
     - 51.1
     - 56.1
     - 57.8 / 58.4 / 59.7
   * - gm_cm_pm_deg
     - 104.1
     - 100.9
     - 111.0
     - 104.4 / 101.5 / 111.1

The gain bench gave 15.67 dB at tt and the whole bench 15.63 dB at ss_cold after the change, as before
it (``signoff sim signoff/flerm.toml gain --corner tt`` and ``... whole --corner ss_cold``).

Load replica divider at eighth scale
------------------------------------

The load replica is an eighth of one side, but its sense divider was a copy of the whole one (10 and
26 kohm), so it drew 14.7 uA from a 400 uA replica, 3.7 %, where the real divider draws 7.4 uA of a
side's 3.2 mA, 0.23 %. It is now at the replica's own scale, eight 20 kohm units from cq to cqg and
sixteen 26 kohm units from cqg to the switch (160 and 416 kohm, the same 0.72 ratio).

The loops did not move (``signoff sim signoff/flerm.toml stab --corner CORNER``, extracted core,
commit b5594c5): 83.8, 72.8 and 86.8 degrees for the TIA, 52.9, 51.1 and 56.1 for its CM loop and
104.1, 100.9 and 111.0 for the Gm CM loop at tt, ss_cold and ff_hot, the same to the printed digit.
Start-up moved at tt only (``signoff sim signoff/flerm.toml startup --corner CORNER``, same commit):

==========  ==================  ==================
Corner      Whole divider       Eighth scale
==========  ==================  ==================
tt          103.4 ns (RDY)      111.8 ns (output CM)
ss_cold     137.0 ns (RDY)      137.0 ns (RDY)
ff_hot      82.4 ns (RDY)       82.4 ns (RDY)
==========  ==================  ==================

At tt the output common mode now comes within 1 % 8 ns after RDY. A run of the EN event with the
precharge nodes saved (the startup deck's own netlist, run by hand at tt) shows why. Just before RDY
the replica drain cq is 0.468 V, 28 mV below the drains' final 0.496 V, where the whole divider had
it at 0.502 V, 5 mV above. The precharge does not reach its own steady state in the 100 ns that RDY
leaves it, because the drains carry Cc, and the whole divider's 7 kohm source also pulled CMG, and
with it the real loads, towards 0.72 of cq. At 115 kohm the replica no longer holds CMG, so the
drains step by about 28 mV at release and kick XP through Cc. An intermediate divider of 80 and 208
kohm gave 110.6 ns at tt. The row is met with 38 ns to spare at tt, and the corners where RDY sets
start-up are unchanged.


Load noise and the CM-sense divider
-----------------------------------

For the noise budget's Rn of 200 ohm with at most 60 from the loads, the loads' source resistors
went from 42 to 94 ohm (xrtp, xrtn: 8 units of 2.5/7 um). With the loads diode-connected for the
common mode through CMS, the drains' common mode equals the load gate voltage, so the extra 0.17 V
across Rt at tt would have lowered the drains from 0.53 to about 0.4 V and put the ff_hot pair in
triode. A 26 kohm resistor from CMS to VSS (xrcg) sets the load gates at 0.72 of the drains' common
mode, which brings the drains back to 0.497, 0.524 and 0.404 V at tt, ss_cold and ff_hot (pair
0.203 V against a saturation voltage of 0.177 V, loads 0.402 V against 0.263 V, at ff_hot). The
loads now give 87 ohm of Rn (4.06 units of F at tt, against 7.12 in the first cut); the stage's Rn
is 239 ohm with Rs 125 and the pair 27 (noise.rst). Rs cannot follow: with the replica at the
pair's density, Rs is the replica's voltage over the pair's current, fixed by the 6.5 mA budget.
The Gm CM loop's margin rose from 83 to 106 degrees at tt, and its low-frequency loop gain fell from
20.2 to 12.6 dB at tt and from 17.9 to 8.7 dB at ff_hot (stab, schematic), so the drains' levels
above follow the corners more than before.

The divider draws about 33 uA from the drains while the IP is off (the loads pull the drains to
VDD), which raised the power bench's pd_ua from 1.05 to 35.3 uA. An NMOS on NB in series with it
(xrcgoff, 40/1 um, the core's divider switch) opens it while NB is low; the current with EN low is
1.16 uA in an operating point at tt, and the drains move by less than 2 mV.
