Behavioural model
=================

``model/flerm.va`` is a Verilog-A model of the whole mixer, module ``flerm_model``, compiled by
OpenVAF into ``build/model/flerm.osdi`` with ``make model``. It follows the circuit node for node,
and every node voltage is small-signal about zero, because the supply is not modelled. The ports
are, in order, ``rfp rfn lo lob xp xn sump sumn outp outn``, and ground is the reference. The
internal nodes are the gates ``gp``/``gn``, the Gm drains ``dp``/``dn``, the auxiliary quad outputs
``ap``/``an`` and the op-amp pole node ``y``. Only ``ddt`` and algebra are used, because OpenVAF
compiles the event and delay functions but gets them wrong.

Equations
---------

Input coupling. Each pin drives its gate through ``cin``, and each gate goes to ground through
``rg`` and ``cg``, so the gates see the pins through the high-pass jw cin rg / (1 + jw (cin + cg) rg).
``cg`` stands for the pair's gate capacitance behind the degeneration, which takes about 3 % of the
pin voltage at tt.

Gm stage. With vg = V(gp, gn) and vd = V(dp, dn), one branch from ``dp`` to ``dn`` carries

    i = g1 vg + g3 vg^3 + go1 vd + go3 vd^3

Each drain has ``cd`` to ground and ``gcm`` times the drains' common mode (V(dp) + V(dn)) / 2, so
``gcm`` adds nothing differential. ``cc`` couples ``dp`` to ``xp`` and ``dn`` to ``xn``, and ``xp``
and ``xn`` each have ``cx`` to ground.

Commutation. s = tanh(V(lo, lob) / vlo), and the two switch conductances are
ga = (1 + s) / (2 ron) and gb = (1 - s) / (2 ron).

============  =======================  ==========================
Quad          ga                       gb
============  =======================  ==========================
main          xp-sump, xn-sumn         xp-sumn, xn-sump
auxiliary     xp-an, xn-ap (x aux)     xp-ap, xn-an (x aux)
============  =======================  ==========================

``cb`` joins ``ap`` to ``sump`` and ``an`` to ``sumn``. A leakage of 1 nS to ground on ``dp``,
``dn``, ``xp``, ``xn``, ``ap`` and ``an`` keeps those nodes defined at DC, where ``cc`` and ``cb``
are open.

TIA. With vin = V(sump, sumn) - vos, node ``y`` has a unit conductance and a capacitance
1 / (2 pi fp), so V(y) (1 + jf / fp) = vin. Each output is a Norton source of 1 ohm towards
-a0 V(y) / 2 on ``outp`` and +a0 V(y) / 2 on ``outn``, so the output common mode is zero and a rise
of ``sump`` pulls ``outp`` down. ``rf`` in parallel with ``cf`` joins ``outp`` to ``sump`` and
``outn`` to ``sumn``.

Parameters
----------

All parameters are real and in SI units. The defaults are the typical values from the circuit.

=========  ==========  ================================================================
Name       Default     Meaning
=========  ==========  ================================================================
cin        30e-12      input coupling capacitor per side, pin to gate (F)
rg         20e3        gate bias resistor per side, gate to ground (ohm)
cg         0           stray capacitance of each gate to ground (F)
g1         8e-3        linear Gm, differential branch current per gate voltage (S)
g3         -0.05       cubic Gm term (A/V^3)
go1        1e-3        linear output term at the drains (S)
go3        0           cubic output term at the drains (A/V^3)
gcm        1e-3        common-mode conductance of each drain to ground (S)
cd         2e-12       stray capacitance of each drain to ground (F)
cc         59e-12      Cc per side, drain to xp / xn (F)
cx         0.5e-12     stray capacitance of xp and xn to ground (F)
ron        20          on resistance of one switch (ohm)
vlo        0.15        commutation scale (V)
aux        1           1 with the auxiliary quad and Cb, 0 without
cb         25e-12      Cb per side, ap / an to sump / sumn (F)
rf         700         feedback resistor per side (ohm)
cf         5.7e-12     feedback capacitor per side (F)
a0         300         op-amp differential gain
fp         1e6         op-amp pole frequency (Hz)
vos        0           op-amp input offset (V)
=========  ==========  ================================================================

Use in ngspice
--------------

The model is loaded with an ``osdi build/model/flerm.osdi`` line in ``.spiceinit`` and placed as an
``N`` element, for example ``nmix rfp rfn lop lon xp xn sump sumn outp outn mix`` with
``.model mix flerm_model g1=8e-3 ...``. Through ``benches/fixture.inc`` the deck must define
``vdd`` and give the fixture's bias current a load (1 kohm from ``ibias`` to ground).

Two-tone runs use ``.option reltol=1e-4 trtol=1`` and a largest step of 1/20 of the LO period.
With the default tolerances every IF bin of the output carries a numerical floor of -60 to
-80 dBc, which moves a -30 dBc IM3 product by up to 0.3 dB and IIP3 by 0.15 dB when the step is
halved. With the tighter tolerances the floor is below -82 dBc for the typical set. Gain runs hold
the step to 1/100 of the RF period or 50 ps, whichever is smaller, because the pin voltage is
resampled linearly and 20 points a period read the pin about 0.05 dB low. Decks set ``numdgt=15`` before
``wrdata``, as explained below.

Checks
------

Every figure below was printed by ``.venv/bin/python3 -m pytest -s -q tests/test_model_va.py``
(ngspice-45, OpenVAF-reloaded), which runs in about 50 s of CPU time. The decks are written by the
test into its temporary folder, and every tone run goes through ``benches/fixture.inc``.

Linear gain. With g3 = go3 = go1 = 0, cd = cx = 0, aux = 0 and a0 = 1e6, the Gm is an ideal
current source whose whole branch current reaches the summing nodes. A square commutation puts
2/pi of it at the IF into each summing node, and it leaves through Rf on both sides, so

    G = (4/pi) g1 |Zf(fIF)| |jw cin rg / (1 + jw cin rg)|,  Zf = rf / (1 + jw rf cf)

With the typical g1, rf, cf, cin and rg at 100 MHz this is 17.0449 dB, and the model gives
17.0449 dB at -30 dBm (LO at 97.5 MHz, five IF periods after 0.5 us). The test allows 0.02 dB,
because the tanh edge lasts about 12 ps of the LO period, the op-amp gain leaves 1e-5 of error and
the pin resampling about 3e-3 dB.

IIP3 of the Gm cubic. On the same linear set, two -15 dBm tones at 100 and 101 MHz give the
figures below (2 us window after 0.5 us). The textbook value sqrt(4/3 |g1/g3|) at the gates is
referred to available source power through the source, the shunt and the cin-rg divider. At
-15 dBm the fundamental is compressed (g3 < 0) or expanded (g3 > 0) by (9/4) g3 A^2, so the figure
that ``two_tone`` reads from a pure cubic is given as well, and the test holds the model to it
within 0.1 dB and to the textbook within 1 dB.

=========  ===========  ========  ================  ============================
g3         Model        Textbook  With compression  Drop when g3 doubles
=========  ===========  ========  ================  ============================
-0.05      -0.127 dBm   +0.291    -0.112            3.456 dB (3.455 expected)
+0.05      +0.641 dBm   +0.291    +0.660            2.672 dB (2.670 expected)
=========  ===========  ========  ================  ============================

The drop differs from 3 dB by the change of compression, and the test allows 0.5 dB from 3 dB.

Held-phase transfer. With the LO held high through 50 ohm, XP/XN driven differentially by 1 V,
the RF pins grounded and the fixture's output load, an ``.ac`` run gives V(sump, sumn) / V(xp, xn)
on the typical set:

=============  ================  ===================
Frequency      aux = 1           aux = 0
=============  ================  ===================
197.5 MHz      -5.59 dB          -1.92 dB
2.5 MHz        -11.45 dB         -11.46 dB
=============  ================  ===================

With the LO high the auxiliary quad ties XN to SUMP through Cb, so the drive cancels at SUMP where
Cb conducts and is left alone at the IF. At 197.5 MHz Cb is 32 ohm against the 20 ohm switch, so
the cancellation is partial. The test requires at least 3 dB at 197.5 MHz and less than 1 dB of
difference at 2.5 MHz.

Step and CPU time. Two-tone runs on the typical set, with 2.5 us simulated:

========  ==========================  ==========================
RF        1/20 of the LO period       1/40 of the LO period
========  ==========================  ==========================
100 MHz   -0.1637 dBm, 0.39 s CPU     -0.1640 dBm, 0.42 s CPU
860 MHz   -0.1386 dBm, 2.69 s CPU     -0.1360 dBm, 2.49 s CPU
========  ==========================  ==========================

At 860 MHz most time steps fall after the 100 ps LO edges, which are breakpoints, so the largest
step hardly sets the cost. The test requires less than 0.1 dB between the two steps and less than
10 s of CPU time.

Band. The typical set with the LO 2.5 MHz below the RF. Gain is from a single -30 dBm tone and
IIP3 from two -15 dBm tones.

========  ==========  ==========  ============  ============
RF        Gain aux 1  Gain aux 0  IIP3 aux 1    IIP3 aux 0
========  ==========  ==========  ============  ============
48 MHz    16.330 dB   16.515 dB   -0.162 dBm    -0.141 dBm
100 MHz   16.310 dB   16.651 dB   -0.164 dBm    -0.136 dBm
200 MHz   16.202 dB   16.638 dB   -0.165 dBm    -0.147 dBm
500 MHz   15.861 dB   16.304 dB   -0.154 dBm    -0.154 dBm
860 MHz   15.432 dB   15.858 dB   -0.139 dBm    -0.164 dBm
========  ==========  ==========  ============  ============

With go3 = 0 the gate cubic is the only nonlinearity and nothing feeds back to the gates, so IIP3
is the cubic's own figure (-0.112 dBm) at every frequency, with the auxiliary quad or not, and the
test holds it there within 0.3 dB. The typical g3 gives an IIP3 near 0 dBm, where the iip3 bench
reads +9.8 dBm on the transistors at tt.

Drain cubic. With g3 = 0 and go3 = 0.05 on the typical set, the auxiliary quad raises IIP3 where Cb
conducts and not below its corner: +1.42 against +2.18 dBm at 48 MHz, +13.41 against +7.87 dBm at
200 MHz and +17.77 against +14.44 dBm at 860 MHz (with against without). The test requires at
least 2 dB of benefit at 200 and 860 MHz.

Offset and sign. An ``.op`` run with vos = 5 mV gives 4.9836 mV at the output, the follower's
a0 / (1 + a0), because Cc and Cb leave the summing nodes nothing but Rf at DC. 1 uA into SUMP gives
-0.6977 mV across the outputs, with OUTP at -0.3483 mV.

The model bench
---------------

The bench ``model`` (``flerm/model.py``, a command bench of ``signoff/flerm.toml``) sets the model's
parameters at each corner from block runs on the same header and netlist that signoff gives the
transistor benches, so the core in them is the extracted one. The fits are in ``flerm/fit.py``.

=========================  ==================================================================
Parameter                  Block run
=========================  ==================================================================
g1, g3                     flerm_gm biased by flerm_bias, precharge off, gates and drains forced
                           about their operating point; ``.dc`` of the gate difference over
                           +/-0.3 V with the drains held, branch current (I(dn) - I(dp)) / 2,
                           Taylor terms of a fifth-order fit over +/-0.2 V
go1, go3                   the same with the gates held and the drain difference swept
cd                         ``.ac`` at 100 MHz of the forced drains with XP/XN left open
cg                         the pin-to-gate ratio at 100 MHz with XP/XN held, cg = cin (1/ratio - 1)
ron                        whole analog chain with the LO held high, a DC current pushed into XP
                           and out of XN, half the slope of V(XP,XN) - V(SUMP,SUMN)
vos                        the same run's ``.op``, V(OUTP,OUTN)
a0, fp                     the same run's ``.ac`` of -V(OUTP,OUTN) / V(SUMP,SUMN) with a
                           differential current into the summing nodes, fitted as a one-pole
                           low-pass between 100 kHz and 300 MHz with relative weights
cx                         the core, bias, LO drivers and DAC with both quads off and XP/XN driven,
                           ``.ac`` at 100 MHz, plus the Gm stage's own wire load on XP
cin, rg, cc, cb, rf, cf    each group of devices between its two nets in the netlist, copied
                           into a deck of its own and measured by ``.ac`` at 1 MHz at the corner
=========================  ==================================================================

vlo is 0.15 V and gcm 1 mS at every corner. The op-amp of the TIA is not a one-pole amplifier: its
gain magnitude times frequency rises from 81 MHz at 1 MHz to 310 MHz at 100 MHz (tt), because of the
compensation zero. The fit over that range gave the gain within 0.1 dB of the transistors at every
corner. A fit to the DC gain and the -3 dB point alone (185 and 0.57 MHz at tt) would put |A| at 1.05
at 100 MHz against the simulated 3.1, and the summing node's impedance at RF about twice too high.

cb_pole_mhz is the frequency where |R0| = 1 / (2 pi f Cb), with R0 = 2 (ron + Zin) and
Zin = Zf / (1 + A) from the simulated op-amp gain A, found by iteration. The model then runs two
-15 dBm tones at 48, 100, 200, 500 and 860 MHz and single -30 dBm tones at 70, 100, 150, 300 and
700 MHz through ``benches/fixture.inc``, each with the LO 2.5 MHz below and a 2 us window after
0.5 us, and writes ``band.csv`` (frequency, gain, IIP3) and ``parameters.csv`` in its run folder.
flat_db spans the gains of all nine frequencies. gain_transistor_db is the gain deck's own run on
the transistors at the same corner. xfer_err_db and xfer_noaux_err_db compare the held-phase
transfer V(SUMP,SUMN) / V(XP,XN) at 197.5 MHz with the LO high, with a differential current into
XP/XN, on the whole analog chain and on the model, with and without the auxiliary quad (the
transistor netlist without it drops every element on AP and AN from flerm_core, as iip3aux does).

Figures of ``signoff sim signoff/flerm.toml model`` at each corner on the sources of commit
16e5b83 (extracted core, other blocks schematic):

==================  ==========  ==========  ==========
Figure              tt          ss_cold     ff_hot
==================  ==========  ==========  ==========
g1 (mS)             7.67        6.94        8.33
g3 (mA/V^3)         -1.78       -3.63       -1.48
go1 (mS)            0.68        0.45        1.10
go3 (mA/V^3)        0.087       0.048       1.23
ron (ohm)           14.8        20.8        13.6
a0, fp (MHz)        177, 1.55   147, 1.66   136, 2.47
Zin at the pole     83.4        110.2       68.4
cb_pole_mhz         32.6        22.4        43.3
iip3_48_dbm         +14.68      +11.22      +13.57
iip3_200_dbm        +14.76      +11.25      +15.94
iip3_500_dbm        +14.77      +11.25      +15.93
iip3_860_dbm        +14.89      +11.34      +16.01
flat_db             0.70        0.96        0.68
gain_model_db       15.71       15.63       15.44
gain_transistor_db  15.67       15.63       15.35
gain_err_db         0.04        0.00        0.08
xfer_err_db         0.23        0.92        0.17
xfer_noaux_err_db   0.20        1.20        0.23
==================  ==========  ==========  ==========

Every model row is met. The model's IIP3 is the Gm stage's, because nothing after the Gm is
nonlinear in the model, so it lies 5 dB above the transistors' +9.80 dBm at 100 MHz (tt), which the
TIA output stage sets. At ff_hot the drains carry a larger cubic term (go3), and the auxiliary
quad, which does not conduct below its corner, leaves the 48 MHz figure 2 dB under the others, as
finding 9 of the design review expects. The held-phase transfer at ss_cold is 0.9 to 1.2 dB off,
where the one-pole op-amp fits worst. One bench run takes about 3.4 CPU minutes, 3 of them in the
transistor gain run.

Against the transistors at the band edges
-----------------------------------------

``make model-compare`` runs the model bench at tt and then ``flerm/compare.py``, which runs two
-15 dBm tones at 48 and 860 MHz on the transistors (the iip3 deck with the tones moved, extracted
core) and on the model with the fitted parameters. It is outside CI, because the 860 MHz run alone
takes longer than the whole model bench.

=========  ================  ======================  =================  ========================
RF (MHz)   gain, model (dB)  gain, transistors (dB)  IIP3, model (dBm)  IIP3, transistors (dBm)
=========  ================  ======================  =================  ========================
48         15.71             15.65                   +14.68             +9.45
860        15.03             14.88                   +14.89             +9.67
=========  ================  ======================  =================  ========================

The transistor points came from ``transistor_two_tone`` of ``flerm/compare.py``, run by hand on the
tt header and netlist of the whole sign-off run of commit 05e1f97, whose extracted core is the one
drawn now (6.4 CPU minutes at 48 MHz and 46 at 860 MHz). The model points are the two-tone rows of
the model bench's ``band.csv`` at tt above, which run the same deck that ``compare.py`` runs on the
model. ``make model-compare`` does both in one command but was not run as such.

The gain agrees within 0.15 dB at both edges. The IIP3 does not: the model reads 5.2 dB high at
both edges, as at 100 MHz, because its TIA output stage is linear. The model's band IIP3 is
therefore the Gm stage's figure, not the mixer's. The transistors themselves give +9.45 and
+9.67 dBm at 48 and 860 MHz at tt, above the rows' +2 dBm, so the rows hold on transistors at
the two edges as well. An output stage with the measured headroom (out_vds_min_v of the iip3
bench) would have to enter the model as a limiting nonlinearity to close the gap.

Planted fault in the Gm stage
-----------------------------

``tests/faults/gm_load_resistor.patch`` takes the m=8 off the loads' source resistors, so each PMOS
load has one 750 ohm unit. The drains fall to 45 mV at tt and the pair runs in triode. In a patched
copy, ``signoff sim signoff/flerm.toml model --corner tt`` gave g1 of 0.52 mS, iip3_48_dbm of
-0.21 dBm against the row's +2, and a transistor gain of -9.1 dB, so the fault fails iip3_48.

Two slips of the kind a designer makes more often were tried first on the model with the block
runs of the patched Gm stage (hand runs at tt with the other parameters of the tt run above). Half
the degeneration (32 source units) gave iip3_48 of +4.7 dBm and a quarter (64 units) +3.2 dBm,
and Cc a tenth of its size +5.3 dBm at 48 MHz, so none fails a model row. The model's band IIP3
has about 12 dB of margin over its row, because the Gm stage alone is linear to about +14.8 dBm.
Pair sources tied to VSS drop the gain to 2 dB and leave IIP3 at +9.2 dBm. The planted fault is
the load resistor slip, which the model rows catch at tt.

Not modelled
------------

The TIA output stage is linear in the model, while the transistor benches find that it sets the
IIP3 with the auxiliary quad (see the IIP3 notes). The op-amp has one pole and no slew or swing
limit, and the switches have no charge injection or nonlinear on resistance. Noise is not modelled.

Failures met
------------

- The first two-tone runs at 860 MHz stopped in ``read_waves`` with a time axis that did not
  increase. ``wrdata`` prints nine significant digits, so time points closer than 1 fs after an LO
  edge were written as equal. The decks now ``set numdgt=15``.
- IIP3 moved by 0.15 dB when the step was halved at 100 MHz, and the two IM3 products of a flat
  transfer differed by 0.5 dB. A run with g3 = 0 showed a floor of -60 to -80 dBc in every IF bin.
  ``method=gear`` did not lower it and read the gain up to 0.2 dB low at 20 points a period.
  ``reltol=1e-4`` with ``trtol=1`` brought the floor below -82 dBc on the typical set and the
  step change to 0.003 dB. The linear set (a0 = 1e6) keeps a floor near -68 dBc at 860 MHz, so
  its IIP3 checks run at 100 MHz. These runs were hand-run decks like the test's.
- A gain window of 0.8 us holds 38.4 periods of 48 MHz, so the gain runs use the 2 us window of the
  two-tone runs.
