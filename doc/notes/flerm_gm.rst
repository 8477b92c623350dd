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
