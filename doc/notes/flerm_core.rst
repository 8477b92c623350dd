flerm_core
==========

Common-mode feedback
--------------------

The first CMFB mirrored the sense pair's current through two diode-connected stages into the output
sources. Its loop gain was only about 3, so the output common mode sat 45 mV above VDD/2 at tt and
76 mV above it at ff_hot, which put the ff_hot summing nodes at 0.38 V. The sense pair now drives a
high-impedance node with a mirror load and a 2 pF capacitor to VSS. That node sets the current of the
diode that feeds the output sources. The loop gain is 23 to 30 dB, and the output common mode stays
within 8 mV of VDD/2 at every corner. An NMOS on NB in series with the control device limits the
current to four times nominal and turns it off when NB is pulled low. At twice nominal the output
common mode slewed for 100 ns after EN at ss_cold (doc/notes/flerm_gm.rst).

Differential loop compensation
------------------------------

With a 180 ohm nulling resistor the differential loop had 49 degrees of phase margin at tt. Above a
few MHz, Cb and the Gm's Cc lower the source impedance at the summing nodes, so the feedback factor
falls by about 19 dB between 1 and 100 MHz. The loop then crosses unity near 19 MHz with 50 degrees of
lag from the feedback network alone. A 4 kohm nulling resistor recovers this lag with a
left-half-plane zero.

The resistor alone left the netlist without the auxiliary quad and Cb with 11 degrees at 720 MHz,
because there the feedback factor stays near 0.4 at high frequency and the op-amp gain flattens at
gm Rz above the zero. A 0.7 pF capacitor across the resistor ends the phase boost above 50 MHz. The margin
was 65 to 72 degrees with the auxiliary quad and 53 to 65 degrees without it over the corners in the
first cut; the section below gives the values after the first stage changed.

TIA first stage for noise
-------------------------

In the first cut the op-amp's first stage gave about 80 % of the noise factor (see noise.rst): a
0.2 mA pair and 24/0.13 um loads that were also the mirror reference of the output sinks. The
pair now carries 1.46 mA at tt (xtail) in 1250/0.5 um devices at gm/ID 17, and the loads are long
(xloadp, xloadn, 65/2 um, gm/ID 5.7 at tt), biased as a mirror of xlbias (one 5 um finger) fed by
xlfeed, so they take about 90 % of the pair's current. Tail and feed share a local bias (see
Start-up below). A long load cannot also be the sinks'
mirror reference: at gm/ID 6 and L of 1 um or more it needs 0.56 V of gate voltage at tt and 0.65 V
at ss_cold, which would put the 0.13 um sinks far above their current. Two short devices on the
40 kohm CM sense (xcmlp, xcmln, 6/0.13 um) therefore take the remainder and hold the first-stage
output at the gate voltage of a 0.13 um device at their density: 0.543, 0.567 and 0.524 V at tt,
ss_cold and ff_hot. The sinks (54/0.13 um) mirror them, 0.80, 0.30 and 1.89 mA of quiescent
current at the three corners, and the crosses (12/0.13 um) with the 4:1 PMOS mirror make the push
side. The remainder is the difference of a PMOS and an NMOS mirror, so it moves with the corners:
71, 26 and 175 uA a side. The long loads keep 0.524 V against a saturation voltage of 0.476 V at
ff_hot. The TIA with its sinks draws 4.50 mA at tt, at its budget of 4.5 mA (operating point,
commit 642bc0d); the power bench gives 13.17 mW at tt with the 860 MHz LO and 1.23 uA with EN low
(commit 642bc0d, schematic; first cut 10.02 mW and 1.05 uA).

Compensation after the first-stage change
-----------------------------------------

The pair's transconductance rose from 1.4 to 12.3 mS, so the Miller network was rescaled: Cc of
17.5 pF (xccp, xccn), Rz of 510 ohm (xrzp, xrzn) and Cz of 5.8 pF across it (xczp, xczn). The
margin without the auxiliary quad, where the feedback factor stays high above 50 MHz, set most of
the choices. The figures below are stab runs at ss_cold on the schematic, with and without the
auxiliary quad (the latter on a scratch copy with the xaux and xcb lines taken out, as the iip3
bench does):

- The wide pair adds drain capacitance at the first-stage output, so a nulling resistor in the kohm
  range puts a pole near 90 MHz. With an 800 um pair, Rz 1.2 kohm, Cz 2.3 pF and Cc 7 pF the margin
  was 70 degrees with the auxiliary quad and 34 without it; a 400 um pair gave 68 and 43.
- A larger Cc with Rz lowered in proportion keeps the zero and moves that pole up: Cc 14 pF and Rz
  600 ohm gave 60 and 60 degrees (800 um pair).
- The second stage's current at ss_cold set the rest. The first-stage output level, and so the
  sinks' quiescent current, follows the density of the short CM devices: more current in them
  (feed 30 instead of 34 um) gave 68 and 70 degrees with the 800 um pair. With the final 1250 um
  pair, 17.5 pF and 510 ohm, CM devices of 10 um gave 64 and 58 degrees and of 6 um 68.6 and 64.4.

A capacitor across the summing nodes would also have lowered the feedback factor without the
auxiliary quad, but it shunts the RF+LO residue there and so would raise the IIP3 of the netlist
without the auxiliary quad, shrinking the iip3_aux benefit; it was not used.

With the final values (commit 642bc0d, ``signoff sim signoff/flerm.toml stab`` at the three corners,
and the same bench on the copy without the auxiliary quad):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - tia_pm_deg, with / without the auxiliary quad
     - 73.2 / 72.9
     - 67.7 / 66.2
     - 78.2 / 80.7
   * - tia_cm_pm_deg, with / without
     - 67.0 / 67.0
     - 67.1 / 67.1
     - 68.7 / 68.7
   * - gm_cm_pm_deg, with / without
     - 104.5 / 104.5
     - 101.6 / 101.6
     - 112.5 / 112.5
   * - unity-gain frequency of the differential loop, with / without
     - 16.4 / 137 MHz
     - 12.0 / 98 MHz
     - 20.9 / 170 MHz

Every loop's phase at 1 kHz is within 0.25 degrees of 0 (the bench's margins and 180 degrees plus
the phase at unity differ by 0.07 to 0.23 degrees), so the margins read the same when the stab
bench changes to the absolute phase of the loop gain.

The Miller zero moved later, for the calibration's settling (doc/notes/calibration.rst). With Rz of
510 ohm and Cz of 5.8 pF the zero sat near 19 MHz, above the feedback factor's pole near 7 MHz that
Cb and Cc set, so a DAC step undershot by about 5 % and recovered with a slow tail. Rz is now
1.1 kohm (l 8.325 um, xrzp and xrzn) and Cz 3.5 pF (48.3 um plates, xczp and xczn), which puts the
zero near 8 MHz. The loops with the new values (``signoff sim signoff/flerm.toml stab --corner
CORNER``, extracted core, commit a10697f) are 90.3, 96.5 and 92.1 degrees for the differential loop
and 51.8, 48.6 and 57.4 degrees for its CM loop at tt, ss_cold and ff_hot. The CM loop lost 2.5
degrees at ss_cold. The core's own configuration gives tia_pm_core of 88.5 to 92.6 degrees (77.4 to
83.1 before).

Cb then grew to 37 pF a side, which lowered the feedback factor's pole below that zero again, and
the zero moved down to near 5.6 MHz with Rz of 1.55 kohm (l 11.72 um) and Cz of 3.1 pF (45.45 um
plates). With those values (extracted core, commit 4953464) the differential loop has 91.7, 94.4
and 91.8 degrees and its CM loop 50.3, 46.7 and 56.8 degrees at tt, ss_cold and ff_hot, so the CM
loop keeps 1.7 degrees above its row at ss_cold, and tia_pm_core reads 91.9, 97.2 and 88.4
degrees. The variants and the step responses are in doc/notes/calibration.rst.

Start-up after the first-stage change
-------------------------------------

With the 1.5 mA tail on PB (150 units of 8/1 um, about 7 pF of gate) the startup bench gave 248 ns
at tt and 316 ns at ss_cold (commit 0ba4c27, schematic; limit 150 ns, first cut 91 and 108 ns).
PB, charged by flerm_bias's 40 uA diode, took about 150 ns to settle, and the long loads' bias
(lb) followed it. Two changes inside flerm_core fixed it:

- A local tail bias: xptc copies one PB unit (10 uA), xptn and xptm mirror it ten times into xptd,
  a 44.8/0.5 um PMOS diode at 110 uA, whose gate pt drives the tail (xtail, now 600/0.5 um, 1.46 mA
  at tt) and the loads' feed (xlfeed, 19.9/0.5 um). PB now carries one unit, and PB and lb settle
  about 45 ns after EN instead of 150 ns (a hand run of the startup deck with those nodes saved). The
  TIA draws 0.11 mA more (4.45 mA at tt with its sinks, budget 4.5).
- The CM loop's dominant capacitor xccm went from 2 to 0.6 pF, which raised that loop's unity-gain
  frequency from 5.8 to 13.7 MHz at tt with 67 degrees of margin, so the output common mode
  follows the first stage sooner (with 1.0 pF the startup bench gave 125.5 ns at tt and 149.4 ns
  at ss_cold).

The startup bench then gives 92.2, 115.7 and 82.2 ns at tt, ss_cold and ff_hot (commit 642bc0d,
schematic; first cut 91.4, 107.7 and 61.1 ns); its ramp case settles in 23.0, 37.3 and 0 ns. As before the bench does not watch the Gm gate bias,
which still settles for about 0.6 us (flerm_gm.rst).
