Behavioural model
=================

``model/flerm.va`` is a Verilog-A model of the whole mixer, module ``flerm_model``, compiled by
OpenVAF into ``build/model/flerm.osdi`` with ``make model``. It follows the circuit node for node,
and every node voltage is small-signal about zero, because the supply is not modelled. The ports
are, in order, ``rfp rfn lo lob xp xn sump sumn outp outn``, and ground is the reference. The
internal nodes are the gates ``gp``/``gn``, the Gm drains ``dp``/``dn``, the auxiliary quad outputs
``ap``/``an``, the op-amp's first-stage outputs ``firstp``/``firstn`` and the Miller midpoints
``millerp``/``millern``. Only ``ddt`` and algebra are used, because OpenVAF
compiles the event and delay functions but gets them wrong.

Equations
---------

Input coupling. Each pin drives its gate through ``cin``, and each gate goes to ground through
``rg`` and ``cg``, so the gates see the pins through the high-pass jw cin rg / (1 + jw (cin + cg) rg).
``cg`` stands for the pair's gate capacitance behind the degeneration, which takes about 3 % of the
pin voltage at tt.

Gm stage. With vg = V(gp, gn) and vd = V(dp, dn), one branch from ``dp`` to ``dn`` carries

    i = g1 vg + g3 vg^3 + go1 vd + go3 vd^3 + g21 vg^2 vd + g12 vg vd^2

The cross terms matter where the pair runs near triode (ff_hot), because there the drain voltage
moves the transconductance. Each drain has ``cd`` to ground and ``gcm`` times the drains' common
mode (V(dp) + V(dn)) / 2, so ``gcm`` adds nothing differential. ``cc`` couples ``dp`` to ``xp``
and ``dn`` to ``xn``, and ``xp`` and ``xn`` each have ``cx`` to ground.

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

TIA. The op-amp has two stages, as the circuit does. With vin = V(sump, sumn) - vos, the first
stage drives -gfirst vin / 2 into ``firstp`` and +gfirst vin / 2 into ``firstn``, each loaded by
``rfirst`` in parallel with ``cfirst``. Each first-stage output reaches its output through the
Miller network, ``rz`` in parallel with ``cz`` and then ``cmiller``. The output stage inverts: its
drive u = asecond V(firstp) on the ``outp`` side (and likewise on ``outn``) passes through the limit

    vod = u / (1 + |u / (headroom / 2)|^knee)^(1 / knee)

and ``outp`` is a Norton source of ``rsecond`` towards -vod. The limit keeps the small-signal gain,
bends at ``headroom`` (differential, at the drive) with a sharpness set by ``knee`` and never
exceeds it. Because it sits inside the Miller loop, the local feedback through ``cmiller`` takes
part of its distortion out whatever the load on the summing nodes. A conductance of 1 S from each
output to ground, driven by the outputs' mean, holds the output common mode at zero as the
common-mode loop does, and adds nothing differential. A rise of ``sump`` pulls ``outp`` down.
``rf`` in parallel with ``cf`` joins ``outp`` to ``sump`` and ``outn`` to ``sumn``, and ``rs``
sinks each summing node to ground. The sinks lower the loop's feedback factor most where the
switched load at the summing nodes is light, which is at the low end of the band.

Parameters
----------

All parameters are real and in SI units. The defaults are typical values from the circuit, except
``headroom``, ``rs``, ``g21`` and ``g12``, whose defaults leave the output limit, the sinks and the
cross terms out, as the hand checks below need.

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
g21        0           cross term in vg^2 vd (A/V^3)
g12        0           cross term in vg vd^2 (A/V^3)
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
rs         1e12        summing node sink per side, to ground (ohm)
gfirst     12.5e-3     first-stage transconductance, current per side per input voltage x 2 (S)
rfirst     2.4e3       first-stage output resistance per side (ohm)
cfirst     1.5e-12     first-stage output capacitance per side (F)
asecond    19          output stage's gain, unloaded
rsecond    1.3e3       output stage's output resistance per side (ohm)
rz         1.1e3       Miller zero resistor per side (ohm)
cz         3.5e-12     capacitor across rz per side (F)
cmiller    17.5e-12    Miller capacitor per side (F)
vos        0           op-amp input offset (V)
headroom   1e3         differential drive at which the output stage limits (V)
knee       4           sharpness of the output limit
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
resampled linearly and 20 points a period read the pin about 0.05 dB low. Decks set ``numdgt=15``
before ``wrdata``, because ``wrdata`` otherwise prints nine digits and time points closer than 1 fs
after an LO edge come out equal.

The model bench
---------------

The bench ``model`` (``flerm/model.py``, a command bench of ``signoff/flerm.toml``) sets the model's
parameters at each corner from block runs on the same header and netlist that signoff gives the
transistor benches, so the core in them is the extracted one. The block decks that hold the whole
analog chain are built from ``benches/fixture.inc`` and ``benches/dut_held.inc``, with the RF
silent and the LO held, and the others from ``benches/fixture.inc`` and a supply. Every deck runs
through ``kit.run_ngspice``, which fails on a non-zero exit, an error line or 'timestep too small'.
The fits are in ``flerm/fit.py``.

==========================  =================================================================
Parameter                   Block run
==========================  =================================================================
g1, g3, go1, go3, g21, g12  flerm_gm biased by flerm_bias, precharge off, gates and drains forced
                            about their operating point; ``.dc`` of the gate difference over
                            +/-0.3 V at nine drain differences over +/-0.2 V, branch current
                            (I(dn) - I(dp)) / 2, third-order terms of a fifth-order fit in both
                            voltages over +/-0.2 V
gcm                         the same, both drains moved together over +/-20 mV, with the Gm
                            stage's own common-mode loop closed
cd                          ``.ac`` at 100 MHz of the forced drains with XP/XN left open
cg                          the pin-to-gate ratio at 100 MHz with XP/XN held, cg = cin (1/ratio - 1)
ron                         whole analog chain with the LO held high, a DC current pushed into XP
                            and out of XN, half the slope of V(XP,XN) - V(SUMP,SUMN)
vos                         the same run's ``.op``, V(OUTP,OUTN)
gfirst, rfirst, cfirst,     the same run's ``.ac`` with a differential current into the summing
asecond, rsecond            nodes: the gain -V(OUTP,OUTN) / V(SUMP,SUMN) and the first-stage
                            ratio V(GP,GN) / V(SUMP,SUMN) of flerm_core, both fitted between
                            100 kHz and 300 MHz with relative weights by the nodal equations of
                            one side, with the netlist's rz, cz, cmiller, rf and cf and the
                            fixture's load (2 pF a side, 10 kohm across)
headroom, knee              start from the same run's slow ramp of a differential current
                            from 0 to -1.4 mA in 5 us and on to +1.4 mA in 10 us, with the
                            calibration clock stopped, into the summing nodes, which drives the outputs into
                            their rails: the output limit's law fitted to V(OUTP,OUTN) against
                            the drive V(SUMP,SUMN) scaled by the small-signal gain, down to 1/1.6
                            of it, and the headroom divided by the part of the drive that
                            reaches the outputs at DC; then both are set so that the model's
                            closed TIA gives the transistors' IM3 with two IF tones at 2.5 and
                            3.5 MHz into the summing nodes at 0.35 mA and at 0.30 mA, LO held
                            (transient, 2 us window after 0.5 us): the headroom by secant steps at
                            0.35 mA for each knee, the knee by secant steps at 0.30 mA, both to
                            within 0.05 dB
vlo                         a ``.dc`` of the core with one switch gate swept gives the switch
                            conductance g(Vg); a transient of flerm_lo into the core from the
                            bench's LO gives the gate voltages, and so the split
                            (g(LO) - g(LOB)) / (g(LO) + g(LOB)) over each edge; vlo gives the
                            model's tanh the same time from -0.8 to +0.8 with the bench's own
                            edge at the pins
cx                          the core, bias, LO drivers and DAC with both quads off and XP/XN driven,
                            ``.ac`` at 100 MHz, plus the Gm stage's own wire load on XP
cin, rg, cc, cb, rf, cf,    each group of devices between its two nets in the netlist, copied
rs, rz, cz, cmiller         into a deck of its own and measured by ``.ac`` at 1 MHz at the corner
==========================  =================================================================

The op-amp's gain falls from 185 at DC through a pole near 0.5 MHz, levels off between 10 and
30 MHz at about 10 to 15 because of the Miller zero near 8 MHz, and falls again past the pole
that cz sets near 40 MHz (tt). Above about 500 MHz the outputs follow the summing nodes in phase
through Cf and the output stage's own resistance. The two-stage fit follows all of it: at tt it
gives the gain and the first-stage ratio within 1.5 % rms from 100 kHz to 300 MHz, with gfirst at
12.5 mS, close to the input pair's 12.3 mS, and the model's summing-node impedance with the LO
held within 5 % of the transistors' up to 100 MHz and within 15 % at 1.7 GHz.

The output limit's law comes from the DC transfer, and its headroom and knee are then set at the
IF, where the mixer uses the stage. One tone level fixes the headroom alone, and two fix the
steepness as well, which matters where the stage has least room. At ss_cold the transistors' IM3
falls from -36.7 to -46.9 dBc between 0.35 and 0.30 mA, and a single match at 0.35 mA with the DC
fit's knee of 4.95 left the model 15 dB lower at the smaller level and the mixer's IIP3 1.67 dB
high at 100 MHz (hand runs on the netlist of commit 029b1ac).

cb_pole_mhz is the frequency where |R0| = 1 / (2 pi f Cb), with R0 = 2 (ron + Zin) and
Zin = Zf / (1 + A) from the simulated op-amp gain A. It is found by damped steps (the geometric mean
of the present frequency and the next) until two steps agree within 1e-6, and the bench fails if
that takes more than 50 steps. The model then runs two -15 dBm tones at 48, 100, 200, 500 and
860 MHz and single -30 dBm tones at 70, 150, 300 and 700 MHz through ``benches/fixture.inc``, each
with the LO 2.5 MHz below and a 2 us window after 0.5 us, and writes ``band.csv`` (frequency, gain,
IIP3) and ``parameters.csv`` in its run folder. flat_db spans the gains of all nine frequencies.
gain_model_db is a single -30 dBm tone at 100 MHz on the model and gain_transistor_db the gain
deck's own run on the transistors at the same corner, both read over the gain deck's window of
0.8 us after 0.5 us. xfer_err_db and xfer_noaux_err_db compare the held-phase transfer
V(SUMP,SUMN) / V(XP,XN) at 197.5 MHz with the LO high, with a differential current into XP/XN, on
the whole analog chain and on the model, with and without the auxiliary quad (the transistor
netlist without it drops every element on AP and AN from flerm_core, as iip3aux does).
tia_im3_transistor_dbc and tia_im3_model_dbc are the closed TIA's IF IM3 on both.

Figures of ``signoff sim signoff/flerm.toml model --corner tt,ss_cold,ff_hot -j 1``, the first step
of ``make model-compare``, on the sources of commit da5f013 (extracted core, other blocks
schematic). Figures named as printed are the
bench's own; the others are its parameters.

======================  ==========  ==========  ==========
Figure                  tt          ss_cold     ff_hot
======================  ==========  ==========  ==========
g1 (mS)                 7.67        6.94        8.32
g3 (mA/V^3)             -1.78       -3.63       -1.40
go1 (mS)                0.68        0.45        1.10
go3 (mA/V^3)            0.081       0.047       1.064
g21 (mA/V^3)            -0.466      -0.687      1.583
g12 (mA/V^3)            -0.037      -0.059      -2.142
gcm (mS)                6.98        5.99        8.35
ron (ohm)               14.8        20.8        13.6
vlo (V)                 0.091       0.056       0.098
a0                      177         147         136
fp (MHz)                1.55        1.66        2.47
rs (ohm)                814         886         747
headroom, DC fit (V)    1.067       1.003       1.054
headroom (V)            1.141       0.966       1.182
knee                    3.54        4.95        2.63
TIA IF IM3 (dBc)        -51.1       -37.3       -52.0
Zin at the pole (ohm)   83.4        110.2       68.4
cb_pole_mhz             32.6        22.4        43.3
iip3_48_dbm             +10.01      +7.15       +8.95
iip3_100_dbm            +9.85       +7.23       +8.78
iip3_200_dbm            +9.57       +7.37       +8.50
iip3_500_dbm            +9.19       +7.63       +8.07
iip3_860_dbm            +9.00       +8.06       +7.81
flat_db                 0.67        0.92        0.68
gain_model_db           15.67       15.57       15.38
gain_transistor_db      15.67       15.62       15.35
gain_err_db             0.000       0.050       0.027
xfer_err_db             0.34        1.03        0.06
xfer_noaux_err_db       0.33        1.36        0.09
======================  ==========  ==========  ==========

The TIA's IF IM3 is the transistors' (tia_im3_transistor_dbc), which the model meets within
0.02 dB at every corner. At ss_cold the two 0.35 mA tones take the output to about 1.04 V at the
peaks, beyond its 0.97 V headroom, so the IM3 is far larger there, as in the iip3 bench, where the
output stage has 0.077 V left at ss_cold (see the IIP3 notes). The model's IIP3 falls by 1.01 dB
from 48 to 860 MHz at tt and by 1.14 dB at ff_hot, where the transistors' stays within 0.35 dB at
tt (next section). The held-phase transfer at ss_cold is 1.0 to 1.4 dB off, where the one-pole op-amp fits
worst.

Every model row is met at every corner. One bench run took 4.1 to 5.0 CPU minutes in that run,
judged from its files' times with its two threads busy on a shared machine, against 3.4 before the
output limit. The transistor gain run takes 3.0 to 3.5 of them, and the closed TIA's IF tones (19
to 37 s), the LO edges (9 s) and the switch sweep (1 to 12 s) most of the rest.

Against the transistors
-----------------------

``make model-compare`` runs the model bench at the three corners into ``build/model_compare`` and
then ``flerm/compare.py``, which runs the iip3 deck (``benches/iip3.sp``, extracted core, tones
moved where needed) at 48, 100 and 860 MHz at tt and at 100 MHz at ss_cold and ff_hot, and the
model with the fitted parameters on the same two tones. It writes ``compare.csv`` beside the run
folders, prints the table and exits with 1 if any IIP3 differs by more than 1 dB. It is outside CI,
because the 860 MHz transistor run alone takes longer than the model bench at all three corners.
``flerm/datasheet.py`` puts the tt points of that file beside the model's band curves when it is
given with ``--compare``.

The rows below come from the run folders of ``make model-compare`` on the sources of commit
da5f013, whose first step made the figures table above. Its transistor runs at 100 MHz at tt and
ss_cold finished, and the run then stopped (see the failures met). The transistor runs at 48 and
860 MHz at tt and at 100 MHz at ff_hot were repeated by hand on the same folders after commit
b32f2d4, with ``transistor_two_tone`` of ``flerm/compare.py``, and the table was written by its
``report`` from those runs, with the model's two tones run by ``model_tran`` as ``compare.py``
runs them. ``make model-compare`` as a whole was not run again. Each transistor run took about
10 CPU minutes at 100 MHz, 7 at 48 MHz and 50 at 860 MHz.

========  =========  ============  ============  ============  ============  =========
Corner    RF (MHz)   Gain, model   Gain, trans.  IIP3, model   IIP3, trans.  Miss
========  =========  ============  ============  ============  ============  =========
tt        48         15.66 dB      15.65 dB      +10.01 dBm    +9.45 dBm     +0.57 dB
tt        100        15.63 dB      15.62 dB      +9.85 dBm     +9.80 dBm     +0.04 dB
tt        860        15.01 dB      14.88 dB      +9.00 dBm     +9.67 dBm     -0.67 dB
ss_cold   100        15.50 dB      15.55 dB      +7.23 dBm     +6.89 dBm     +0.34 dB
ff_hot    100        15.32 dB      15.26 dB      +8.78 dBm     +7.85 dBm     +0.93 dB
========  =========  ============  ============  ============  ============  =========

Every point is within 1 dB of the transistors, and the gain within 0.14 dB. The worst is ff_hot at
100 MHz, +0.93 dB, close to the limit, where the pair runs near triode. The cross terms brought it
down from +1.11 dB, and the rest was not traced. At tt the model's IIP3 falls by 1.01 dB from 48 to 860 MHz where the transistors' stays
within 0.35 dB, so it reads +0.57 dB high at 48 MHz and -0.67 dB at 860 MHz. The fall belongs to
the output limit, because the Gm stage alone gives a flat +14.7 to +14.9 dBm over the band. The
sinks narrowed it from 1.48 to 1.09 dB (see the failures met), and what is left was not traced.
The four band rows hold on the model with about 7 dB of margin at tt, and on the transistors at 48
and 860 MHz as well.

Planted fault in the Gm stage
-----------------------------

``tests/faults/gm_load_resistor.patch`` takes the m=8 off the loads' source resistors, so each PMOS
load has one 750 ohm unit. The drains fall to 45 mV at tt and the pair runs in triode.

In a patched copy of the sources of commit 2fcd5fc, ``signoff sim signoff/flerm.toml model
--corner tt`` gave g1 of 0.50 mS and iip3_48_dbm of -2.05 dBm against the row's +2, so the fault
fails iip3_48. iip3_200, iip3_500 and iip3_860 read -1.46, -1.38 and -1.24 dBm, model_gain 2.49 dB
and flatness 2.31 dB, and all of them fail as well. With the linear TIA of the first cut the same
fault read -0.21 dBm at 48 MHz.

Two slips of the kind a designer makes more often were tried first on the model with the block
runs of the patched Gm stage (hand runs at tt on the sources of commit 16e5b83, before the output
limit). Half the degeneration (32 source units) gave iip3_48 of +4.7 dBm and a quarter (64 units)
+3.2 dBm, and Cc a tenth of its size +5.3 dBm at 48 MHz, so none fails a model row. Pair sources
tied to VSS drop the gain to 2 dB and leave IIP3 at +9.2 dBm. The planted fault is the load
resistor slip, which the model rows catch at tt.

Checks
------

``.venv/bin/python3 -m pytest -s -q tests/test_model_va.py`` (ngspice-45, OpenVAF-reloaded) runs
the checks below in about 65 s of CPU time. The decks are written by the test into its temporary
folder, and every tone run goes through ``benches/fixture.inc``. The figures were printed by that
command on the sources of commit e604edf. The output limit, the sinks and the cross terms default
to off, so every check but the last leaves them out.

A near-ideal op-amp is used where a check needs the TIA out of the way: gfirst = 1 S and
rfirst = 1 Mohm, so the first stage integrates on cmiller with a gain of about 3600 at the IF, and
rsecond = 1 ohm, which keeps the output stage's own pole far above that loop.

Linear gain. With g3 = go3 = go1 = 0, cd = cx = 0, aux = 0 and the near-ideal op-amp, the Gm is an
ideal current source whose whole branch current reaches the summing nodes. A square commutation puts
2/pi of it at the IF into each summing node, and it leaves through Rf on both sides, so

    G = (4/pi) g1 |Zf(fIF)| |jw cin rg / (1 + jw cin rg)|,  Zf = rf / (1 + jw rf cf)

With the typical g1, rf, cf, cin and rg at 100 MHz this is 17.0449 dB, and the model gives
17.0441 dB at -30 dBm (LO at 97.5 MHz, five IF periods after 0.5 us). The test allows 0.02 dB,
because the tanh edge lasts about 12 ps of the LO period, the op-amp gain leaves about 5e-4 of
error and the pin resampling about 3e-3 dB.

IIP3 of the Gm cubic. On the same linear set, two -15 dBm tones at 100 and 101 MHz give the
figures below (2 us window after 0.5 us). The textbook value sqrt(4/3 |g1/g3|) at the gates is
referred to available source power through the source, the shunt and the cin-rg divider. At
-15 dBm the fundamental is compressed (g3 < 0) or expanded (g3 > 0) by (9/4) g3 A^2, so the figure
that ``two_tone`` reads from a pure cubic is given as well, and the test holds the model to it
within 0.1 dB and to the textbook within 1 dB.

=========  ===========  ========  ================  ============================
g3         Model        Textbook  With compression  Drop when g3 doubles
=========  ===========  ========  ================  ============================
-0.05      -0.120 dBm   +0.291    -0.112            3.453 dB (3.455 expected)
+0.05      +0.642 dBm   +0.291    +0.660            2.673 dB (2.670 expected)
=========  ===========  ========  ================  ============================

The drop differs from 3 dB by the change of compression, and the test allows 0.5 dB from 3 dB.

Held-phase transfer. With the LO held high through 50 ohm, XP/XN driven differentially by 1 V,
the RF pins grounded and the fixture's output load, an ``.ac`` run gives V(sump, sumn) / V(xp, xn)
on the typical set:

=============  ================  ===================
Frequency      aux = 1           aux = 0
=============  ================  ===================
197.5 MHz      -5.03 dB          -1.72 dB
2.5 MHz        -5.01 dB          -5.03 dB
=============  ================  ===================

With the LO high the auxiliary quad ties XN to SUMP through Cb, so the drive cancels at SUMP where
Cb conducts and is left alone at the IF. At 197.5 MHz Cb is 32 ohm against the 20 ohm switch, so
the cancellation is partial. The test requires at least 3 dB at 197.5 MHz and less than 1 dB of
difference at 2.5 MHz.

Step and CPU time. Two-tone runs on the typical set, with 2.5 us simulated:

========  ==========================  ==========================
RF        1/20 of the LO period       1/40 of the LO period
========  ==========================  ==========================
100 MHz   -0.1446 dBm, 0.58 s CPU     -0.1295 dBm, 0.56 s CPU
860 MHz   -0.3547 dBm, 3.59 s CPU     -0.3471 dBm, 3.48 s CPU
========  ==========================  ==========================

At 860 MHz most time steps fall after the 100 ps LO edges, which are breakpoints, so the largest
step hardly sets the cost. The test requires less than 0.1 dB between the two steps and less than
10 s of CPU time.

The typical op-amp has a gain of only 20 to 40 at the IF products, so its transimpedance differs
between 1.5 and 4.5 MHz and the two-tone figures above sit up to 0.25 dB below the cubic's own
figure at 860 MHz.

Band. The typical set with the near-ideal op-amp and the LO 2.5 MHz below the RF. Gain is from a
single -30 dBm tone and IIP3 from two -15 dBm tones.

========  ==========  ==========  ============  ============
RF        Gain aux 1  Gain aux 0  IIP3 aux 1    IIP3 aux 0
========  ==========  ==========  ============  ============
48 MHz    16.360 dB   16.378 dB   -0.128 dBm    -0.129 dBm
100 MHz   16.353 dB   16.414 dB   -0.136 dBm    -0.123 dBm
200 MHz   16.264 dB   16.416 dB   -0.137 dBm    -0.130 dBm
500 MHz   15.984 dB   16.347 dB   -0.148 dBm    -0.129 dBm
860 MHz   15.632 dB   16.173 dB   -0.151 dBm    -0.169 dBm
========  ==========  ==========  ============  ============

With go3 = 0 the gate cubic is the only nonlinearity and nothing feeds back to the gates, so IIP3
is the cubic's own figure (-0.112 dBm) at every frequency, with the auxiliary quad or not, and the
test holds it there within 0.3 dB.

Drain cubic. With g3 = 0 and go3 = 0.05 on the typical set, the auxiliary quad raises IIP3 where Cb
conducts and not below its corner: +1.20 against +3.60 dBm at 48 MHz, +10.51 against +1.41 dBm at
200 MHz and +13.95 against +8.03 dBm at 860 MHz (with against without). The test requires at
least 2 dB of benefit at 200 and 860 MHz.

Offset and sign. An ``.op`` run with vos = 5 mV gives 4.9914 mV at the output, the follower's
a0 / (1 + a0) with the unloaded a0 = gfirst rfirst asecond = 570, because Cc and Cb leave the
summing nodes nothing but Rf at DC. 1 uA into SUMP gives -0.6965 mV across the outputs, with OUTP
at -0.3477 mV.

Output limit. A ``.dc`` of the model's TIA alone, with headroom = 3.2 V and knee = 3.5, the
summing node sinks of the core (814 ohm) and a differential current of +/-1.4 mA into the summing
nodes, read by the same fit as the transistors' transfer, gives back 3.1893 V once divided by the
output divider rf / (rf + rsecond), a knee of 3.520 and a gain of 198.85 against the 198.85 of
a0 times that divider. Without the sinks the summing nodes run away once the stage limits and pull
the outputs back through Rf, so the fit cannot read the law. The test allows 1 % on the headroom and
the gain and 2 % on the knee. With the Gm linear (g3 = go3 = 0), two -15 dBm tones at 100 MHz give
+24.96 dBm without the limit, +5.96 dBm with a headroom of 3.4 V and -14.51 dBm with half of it.
The test requires the limit to lower IIP3 by more than 1 dB and half the headroom to lower it by
3 dB more.

Not modelled
------------

The op-amp has no slew limit, its input pair is linear and its output stage is a static limit
inside the Miller loop, so the pair's own compression is folded into the limit by the IF match.
The switches have no charge injection or nonlinear on resistance, the summing nodes have no input
capacitance of the op-amp, and noise is not modelled.

Failures met
------------

- The first cut had a linear TIA, so its IIP3 was the Gm stage's alone: +14.68 to +14.89 dBm across
  the band at tt (commit 16e5b83) against the transistors' +9.45 to +9.80 dBm, which the TIA
  output stage sets. The op-amp output now limits.
- With the headroom and knee of the DC fit alone, the bench at tt gave +9.12, +8.88 and +8.03 dBm at
  48, 100 and 860 MHz (working sources before commit 2fcd5fc), 0.92 dB low at 100 MHz and 1.64 dB
  low at 860 MHz. The closed TIA with two IF tones showed why: the model read -48.4 dBc of IM3
  against the transistors' -50.8 dBc, because in the transistors the Miller loop around the output
  stage takes part of its distortion out at the IF, which a static limit after a one-pole op-amp
  cannot do. The headroom is now matched at the IF.
- Matching the headroom at the IF without the summing node sinks gave +10.39, +10.09 and +8.91 dBm
  (hand runs of the model with the tt parameters), 0.94 dB high at 48 MHz. The sinks lower the
  loop's feedback factor most where the switched load on the summing nodes is light, and with them
  in the model the same match gave +10.02, +9.80 and +8.93 dBm.
- At ff_hot the model gave +8.96 dBm at 100 MHz against +7.85 dBm, 1.11 dB high (working sources
  before commit 2fcd5fc). There the pair runs close to triode and the drain voltage moves its
  transconductance: a fit in both voltages gave cross terms of +1.58 and -2.14 mA/V^3, as large as
  g3 and go3, where at tt they are -0.47 and -0.04. With them the model gives +8.79 dBm, 0.94 dB
  high, and tt and ss_cold move by less than 0.05 dB.
- The Cb corner's iteration, f = 1 / (2 pi |R0(f)| Cb) taken as it stands, swung between 7.8 and
  17.9 MHz with a weak op-amp (a0 = 30, fp = 1 MHz, in the test) and still moved by 1.4 % a step
  after 20 steps, where the first cut stopped and took its last value. Each step now takes the
  geometric mean with the last, which settles at 12.33 MHz in 8 steps there, and the bench fails if
  50 are not enough.
- The first two-tone runs at 860 MHz stopped in ``read_waves`` with a time axis that did not
  increase, because of the nine digits of ``wrdata``. The model's decks now ``set numdgt=15``,
  and the runner's start-up file sets ten digits, as signoff's does for the benches, after the
  transistors' two-tone deck at 100 MHz and ff_hot stopped in the same way in the first
  ``make model-compare``.
- That first ``make model-compare`` also stopped at the 860 MHz transistor run, which the runner's
  usual 20 minute time-out ended. The comparison's transistor runs now have none.
- IIP3 moved by 0.15 dB when the step was halved at 100 MHz, and the two IM3 products of a flat
  transfer differed by 0.5 dB. A run with g3 = 0 showed a floor of -60 to -80 dBc in every IF bin.
  ``method=gear`` did not lower it and read the gain up to 0.2 dB low at 20 points a period.
  ``reltol=1e-4`` with ``trtol=1`` brought the floor below -82 dBc on the typical set and the
  step change to 0.003 dB. The linear set of that time, with a one-pole op-amp of a0 = 1e6, kept a
  floor near -68 dBc at 860 MHz, so its IIP3 checks run at 100 MHz.
- A gain window of 0.8 us holds 38.4 periods of 48 MHz, so the band's gain runs use the 2 us window
  of the two-tone runs. The comparison with the transistors' gain at 100 MHz uses the gain deck's
  own 0.8 us on both sides, because the first cut read the model over 2 us and the transistors over
  0.8 us.
- After the later Miller zero the one-pole op-amp read 2.24 dB low at 860 MHz at tt. Its gain at
  the IF was three times the transistors', and its output limit sat outside the Miller loop, so its
  IF distortion grew with the load that the switches put on the summing nodes at a high LO, where
  the transistors' does not. The op-amp now has two stages with the limit inside the Miller loop
  (see the last section).
- Matching the two-stage model's headroom at one IF tone level with the DC fit's knee gave +8.53
  against +6.86 dBm at 100 MHz at ss_cold (hand runs), because the knee of 4.95 made the model's IM3
  fall 15 dB where the transistors' falls 10 dB between the two levels. The knee is now matched at
  a second level.

After the later Miller zero and the larger Cb
---------------------------------------------

The TIA's Miller zero moved to near 8 MHz for the calibration's settling and Cb grew to 37 pF a
side for the Cb pole (doc/notes/flerm_core.rst, doc/porting.rst). ``make model-compare`` was run
once on the sources of commit 029b1ac (extracted core, other blocks schematic) and ran to its end:

========  ========  ===========  ============  ===========  ============  =======
Corner    RF (MHz)  Gain, model  Gain, trans.  IIP3, model  IIP3, trans.  Miss
========  ========  ===========  ============  ===========  ============  =======
tt        48        15.64 dB     15.63 dB      +9.30 dBm    +9.19 dBm     +0.11
tt        100       15.62 dB     15.56 dB      +9.21 dBm    +9.53 dBm     -0.32
tt        860       15.01 dB     14.75 dB      +8.86 dBm    +11.09 dBm    -2.24
ss_cold   100       15.50 dB     15.47 dB      +7.12 dBm    +6.86 dBm     +0.26
ff_hot    100       15.29 dB     15.20 dB      +8.05 dBm    +7.69 dBm     +0.36
========  ========  ===========  ============  ===========  ============  =======

Four of the five points are within 1 dB, and the comparison exits non-zero on the fifth. At 860 MHz
at tt the model is 2.24 dB below the transistors, which is a miss. The transistors' IIP3 there rose
from +9.67 to +11.09 dBm with the new Miller zero and Cb, while the model's fell from +9.00 to
+8.86 dBm, and the gains still agree within 0.26 dB. The model was pessimistic at the top of the
band, so its band rows (+8.86 dBm at 860 MHz against +2 dBm) did not flatter the circuit there.
The cause was traced to the model's op-amp, and the next section has the trace and the mend.

The two-stage op-amp
--------------------

To trace the 860 MHz miss, the iip3 deck that ``compare.py`` wrote for the comparison above (tt,
sources of commit 029b1ac, extracted core) was run again by hand at 100 and 860 MHz with the
summing nodes, XP/XN, AP/AN, the first-stage outputs GP/GN and the Gm drains saved, on one thread
(8 and 50 CPU minutes). Both runs gave the comparison's IIP3 again, +9.53 and +11.09 dBm. The
model deck ran on the parameters of the same comparison. Each entry is the differential tone (IF
at the summing nodes and the outputs, RF at XP/XN) with the worse IM3 product relative to the
tones, or the RF+LO product (197.5 or 1717.5 MHz).

==========================  ==================  ==================  ==================  ==================
Node                        100 MHz, trans.     100 MHz, model      860 MHz, trans.     860 MHz, model
==========================  ==================  ==================  ==================  ==================
summing nodes, IF           13.5 mV, -35.3 dBc  4.6 mV, -22.3 dBc   12.0 mV, -42.0 dBc  4.1 mV, -26.6 dBc
summing nodes, RF+LO        3.5 mV              3.4 mV              0.49 mV             0.37 mV
XP/XN, RF                   17.8 mV, -42.4 dBc  14.3 mV, -36.1 dBc  17.8 mV, -49.9 dBc  13.5 mV, -41.4 dBc
outputs, IF                 475 mV, -49.1 dBc   479 mV, -48.4 dBc   427 mV, -52.2 dBc   443 mV, -47.7 dBc
outputs, RF+LO              8.5 mV              6.0 mV              0.31 mV             0.10 mV
==========================  ==================  ==================  ==================  ==================

The RF+LO residue does not set the 860 MHz figure. There it is 0.5 mV at the summing nodes on both
sides, seven times less than at 100 MHz, where the model matched. What differs at both
frequencies is the summing nodes' IF swing, a third of the transistors'. The one-pole fit put the
op-amp's gain at 118 at 2.5 MHz against the transistors' 36 (``.ac`` of the held core), because
the Miller zero near 8 MHz gives the gain a shelf between 10 and 30 MHz that a single pole fitted
from 100 kHz to 300 MHz averages out.

That error moves the 860 MHz figure because the load on the summing nodes at the IF grows with the
LO frequency. Through the switches the summing nodes see the XP/XN network near the LO frequency,
where cd, cx and Cb are smaller impedances at 857.5 MHz than at 97.5 MHz, and the heavier load
lowers the TIA loop's feedback factor. The bench's IF tone deck with the LO held (0.35 mA at 2.5
and 3.5 MHz) shows how each side answers a heavier load, here 200 ohm across the summing nodes
(hand runs at tt, output tone and IM3):

=================  ==================  ==================
TIA                As built            200 ohm across
=================  ==================  ==================
transistors        488 mV, -49.4 dBc   434 mV, -51.4 dBc
one-pole model     477 mV, -49.4 dBc   455 mV, -45.5 dBc
two-stage model    487 mV, -49.4 dBc   434 mV, -50.9 dBc
=================  ==================  ==================

In the transistors the IM3 falls with the output swing, because the local Miller loop takes the
output stage's distortion out, and the summing nodes' load does not touch that loop. The one-pole
model had its limit after the op-amp, so only the outer loop corrected it, and the heavier load
took that loop's gain away. Its IM3 rose by 3.8 dB where the transistors' fell by 2.0 dB, and in
the mixer at 860 MHz this read as 2.24 dB of IIP3.

The op-amp is now two stages, with the Miller network read from the netlist, the stages fitted to
the held core's gain and first-stage ratio and the output limit inside the Miller loop (see the
equations and the bench). The limit's headroom and knee are matched at the IF at two tone levels.
With the same parameters as the bench at tt the nodes above agree at 860 MHz: the summing nodes
carry 11.9 mV at -41.7 dBc, XP/XN 17.1 mV at -50.3 dBc, and the outputs 428 mV at -50.8 dBc with
0.34 mV of RF+LO. ``tests/cases/core_gain_tt.txt`` is the ``core_gain.txt`` that ``core_block``
of ``flerm/model.py`` wrote at tt on the netlist of that comparison, and ``tests/test_fit.py``
fits it.

Figures of ``signoff sim signoff/flerm.toml model --corner CORNER -j 1 --out build/sim/model_CORNER``
on the sources of commit e604edf (extracted core, other blocks schematic):

======================  ==========  ==========  ==========
Figure                  tt          ss_cold     ff_hot
======================  ==========  ==========  ==========
gfirst (mS)             12.51       10.31       14.97
rfirst (kohm)           2.41        3.43        1.29
cfirst (pF)             1.48        1.32        1.77
asecond                 19.20       22.11       17.07
rsecond (kohm)          1.27        2.63        0.72
op-amp fit, rms         1.5 %       2.1 %       1.1 %
headroom, DC fit (V)    3.32        5.09        2.42
headroom (V)            3.59        6.07        2.51
knee, DC fit            3.54        4.95        2.63
knee                    3.45        3.46        2.70
TIA IF IM3 (dBc)        -49.4       -36.7       -50.2
  at 0.30 mA            -56.5       -46.9       -55.7
cb_pole_mhz             32.3        22.2        42.0
iip3_48_dbm             +8.87       +6.72       +7.24
iip3_100_dbm            +9.51       +7.15       +7.89
iip3_200_dbm            +9.67       +7.44       +8.08
iip3_500_dbm            +9.98       +8.15       +8.16
iip3_860_dbm            +10.40      +8.82       +8.40
flat_db                 1.00        1.49        0.88
gain_err_db             0.04        0.06        0.04
xfer_err_db             0.20        0.20        0.21
xfer_noaux_err_db       0.05        0.01        0.07
======================  ==========  ==========  ==========

Each corner took 5.8 to 7.2 CPU minutes (3.8 to 4.0 minutes on two threads). The rows iip3_48,
iip3_200, iip3_500, iip3_860, model_gain and cb_pole are met at all three corners, and flatness,
which is read at tt, is met at 1.00 dB. The held-phase transfer at ss_cold, 1.0 to 1.4 dB off with
the one-pole op-amp, is now within 0.2 dB. The model's gain now falls by 0.97 dB from 48 to 860 MHz at
tt, where the transistors' falls by 0.87 dB, so the flatness is larger than the one-pole model's
0.67 dB (the gain at 860 MHz was 0.26 dB high with it).

Against the transistors' runs of the comparison above (commit 029b1ac, the same netlists, reused
from its run folders and not run again), with the model's figures of the bench runs above, which
are ``model_tran`` runs on the same two tones:

========  ========  ===========  ============  ===========  ============  =======
Corner    RF (MHz)  Gain, model  Gain, trans.  IIP3, model  IIP3, trans.  Miss
========  ========  ===========  ============  ===========  ============  =======
tt        48        15.68 dB     15.63 dB      +8.87 dBm    +9.19 dBm     -0.31
tt        100       15.64 dB     15.56 dB      +9.51 dBm    +9.53 dBm     -0.02
tt        860       14.71 dB     14.75 dB      +10.40 dBm   +11.09 dBm    -0.69
ss_cold   100       15.57 dB     15.47 dB      +7.15 dBm    +6.86 dBm     +0.29
ff_hot    100       15.29 dB     15.20 dB      +7.89 dBm    +7.69 dBm     +0.20
========  ========  ===========  ============  ===========  ============  =======

Every point is within 1 dB and every gain within 0.10 dB. The model's IIP3 now rises by 1.53 dB
from 48 to 860 MHz at tt, where the transistors' rises by 1.91 dB, and the worst point is 860 MHz
at 0.69 dB low. ``make model-compare`` as a whole was not run on these sources, and the core's
compensation may still change, so the comparison must be run again once it is settled.

Block decks with the bias's own operating point
-----------------------------------------------

After the Miller zero was retuned for 37 pF of Cb (Rz 1.55 kohm, Cz 3.1 pF), ``make model-compare``
stopped in the held core's deck at tt and ss_cold. The ``.dc`` of the closed TIA from -1.4 to +1.4
mA found no operating point at its second step, and ngspice fell back to its transient operating
point at every step after it. The transfer is now a slow ramp in time (``tran``, steps of at most 20
ns), which starts from the operating point and follows the circuit continuously. With the same
netlists its fit gave a headroom of 1.075 against 1.067 and a knee of 3.51 against 3.54 from the
``.dc`` at tt. A ramp three times faster moved the headroom by 3 %, so the 10 us ramp was kept. The
calibration clock is stopped during the ramp, because its edges cut the time steps to 0.7 ns on
average (22000 points against 4087 without it, and about 2.1 CPU minutes for the deck at tt). Every
block deck also allows 200 Newton iterations a dc point, because at ss_cold the held core's
switch-drop sweep and, with the bias cell that was tried and not taken (doc/notes/flerm_bias.rst),
the switch sweep lost their operating point with the default 50 (hand runs of the decks that the
model bench wrote). The iterations were kept with the cell in the product.

Comparison on the retuned core
------------------------------

The steps of ``make model-compare`` were run on the sources of commit 4f66142 (extracted core with
Rz 1.55 kohm and Cz 3.1 pF, other blocks schematic), with the model bench at ``-j 3`` instead of
``-j 1``, and then ``python -m flerm.compare`` on its three folders:

========  ========  ===========  ============  ===========  ============  =======
Corner    RF (MHz)  Gain, model  Gain, trans.  IIP3, model  IIP3, trans.  Miss
========  ========  ===========  ============  ===========  ============  =======
tt        48        15.61 dB     15.55 dB      +9.13 dBm    +9.44 dBm     -0.31
tt        100       15.56 dB     15.48 dB      +9.88 dBm    +9.81 dBm     +0.07
tt        860       14.60 dB     14.64 dB      +10.68 dBm   +11.51 dBm    -0.83
ss_cold   100       15.40 dB     15.35 dB      +7.96 dBm    +7.52 dBm     +0.45
ff_hot    100       15.24 dB     15.15 dB      +8.01 dBm    +7.80 dBm     +0.21
========  ========  ===========  ============  ===========  ============  =======

Every point is within 1 dB. The model's flatness at ss_cold is 1.62 dB in the same run, above the
1.5 dB stretch row, which is set at tt only (1.04 dB there).

