Noise by device group
=====================

The nf bench estimates the DSB noise factor F of the running mixer from held-phase ``.noise``
listings (see the deck's equation). ``python -m flerm.noise RUN_FOLDER`` splits F into each device's
part, combined exactly as ``flerm.noise.noise_factor`` combines the listings: RF-side devices from
the eight folded sidebands of both phases, weighted 1/n^2 and referred to the source EMF, and the
summing node's devices (switches, TIA, Rf, sinks, DAC, comparator, load) from the baseband listing at
1 MHz, referred by the conversion gain. The parts add up to F (``tests/test_noise.py`` checks it),
and ``flerm.noise.GROUPS`` sorts them into the groups below.

Shares of F
-----------

Run: ``signoff sim signoff/flerm.toml nf --corner tt,ff_hot --out build/r/F_nf`` on commit 642bc0d,
schematic (run folders ``build/r/F_nf/spec/nf/tt`` and ``.../ff_hot``). The first cut's column is
the same bench on commit c315572 at tt.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - First cut, tt
     - tt
     - ff_hot
   * - source and shunt
     - rsrcp, rsrcn, rshunt (held at 290 K)
     - 2.56
     - 2.56
     - 2.56
   * - Gm pair
     - xgm.xmp, xmn
     - 1.25
     - 1.26
     - 1.42
   * - Rs
     - xgm.xrsp, xrsn
     - 5.81
     - 5.85
     - 7.94
   * - Gm loads
     - xgm.xmlp, xmln, xrtp, xrtn
     - 7.12
     - 4.06
     - 5.13
   * - bias
     - flerm_bias, and the rest of flerm_gm (gate bias, replica, CM sense, Cc)
     - 0.04
     - 0.04
     - 0.06
   * - switches
     - xcore.xmain*, xaux*
     - 0.01
     - 0.01
     - 0.00
   * - op-amp pair
     - xcore.xinp, xinn, xtail and its local bias xptc, xptn, xptm, xptd
     - 25.05
     - 2.26
     - 3.39
   * - op-amp loads
     - xcore.xloadp, xloadn (long loads), xcmlp, xcmln (short CM devices), xmidp, xmidn, xlbias,
       xlfeed
     - 47.98
     - 1.12
     - 2.58
   * - second stage
     - xcore.xsinkout*, xcross*, xdiode*, xsource*, xcmout*, Miller network
     - 0.94
     - 0.09
     - 0.35
   * - Rf
     - xcore.xrfp, xrfn
     - 1.03
     - 0.91
     - 1.10
   * - sinks
     - xcore.xsinkp, xsinkn
     - 0.78
     - 0.75
     - 0.91
   * - DAC
     - flerm_dac
     - 0.95
     - 1.00
     - 1.00
   * - other
     - CMFB, comparator, LO chain, baseband load, the bench's second flerm_gm
     - 0.00
     - 0.00
     - 0.00
   * - F
     - all
     - 93.5 (19.71 dB)
     - 19.90 (12.99 dB)
     - 26.45 (14.22 dB)

The budget (architecture, "Values and budgets") is F of 20 at tt and under 28 at ff_hot, with the
source and shunt 2.5, the Gm stage at most 10 and the baseband side at most 7.5. At tt the Gm stage
(pair, Rs, loads, bias) takes 11.2 and the baseband side 6.1; at ff_hot 14.5 and 9.3. The baseband
side came in under its share, which pays for the Gm stage's overrun (below).

TIA op-amp
----------

The first stage now carries 1.46 mA at tt in a 1250/0.5 um PMOS pair at gm/ID 17. Its loads are
65/2 um NMOS devices at gm/ID 5.7, biased as a current mirror (xlbias on xlfeed) that takes about
90 % of the pair's current (0.657 of 0.728 mA a side at tt); short 6/0.13 um devices on the 40 kohm
CM sense (xcmlp, xcmln) take the rest, 71 uA a side at tt, and set the first-stage output level
that the class-AB sinks mirror. Split by noise kind at tt (bb_a listing, scaled to each device's part of F):

.. list-table::
   :header-rows: 1

   * - Device (one side)
     - Thermal
     - Flicker at 1 MHz
     - Total
   * - pair, xinp
     - 0.571
     - 0.386
     - 1.131 (the rest is gate-current noise)
   * - long load, xloadp
     - 0.114 (0.20 of the pair's)
     - 0.088 (0.23 of the pair's)
     - 0.225
   * - short CM device, xcmlp
     - 0.025
     - 0.302
     - 0.335

The long loads stay below a quarter of the pair's thermal and flicker noise. The short CM devices
are what the long loads cost: a mirror with long loads cannot also hold the first-stage output at
the sink's gate voltage, because an NMOS at L of 1 um or more and gm/ID of 6 needs 0.56 V at tt and
0.65 V at ss_cold, where the 54/0.13 um sink needs 0.46 to 0.56 V. Their flicker grows at ff_hot
(0.97 a side), where the long loads are near the edge of saturation (0.516 V across them against a
saturation voltage of 0.484 V) and the short devices take 0.16 mA a side.

Gm stage
--------

Referred to the RF pins (F = 4 x 1.17 Rn / 100 ohm, so one unit of F is 21.4 ohm), the Gm stage's
Rn is 239 ohm differential at tt: Rs 125, loads 87, pair 27. The first cut's 7.12 units from the
loads read 152 ohm on this scale (the front-end bench gave 145). The budget of 200 ohm with loads at
most 60 is not met, for two reasons:

- Rs is held by the replica. The replica runs one pair finger on four Rs units in series, so the
  pair is at the replica's current density only while Rs is the replica's resistance over the
  finger count; then Rs is the replica's voltage over the pair current, and with the Gm stage at its
  6.5 mA budget Rs stays 42 ohm, whose noise alone reads 125 ohm.
- The loads' noise falls towards 4kT/Rt as their source resistors grow, and the headroom sets Rt.
  Rt is now 94 ohm (8 units of 2.5/7 um), which drops 0.30 V at tt and 0.45 V at ff_hot (5.3 mA).
  To keep the drains' level with the larger drop, the CM sense now has 26 kohm from CMS to VSS (xrcg), so the
  load gates sit at 0.72 of the drains' common mode: the drains are at 0.497, 0.524 and 0.404 V at
  tt, ss_cold and ff_hot, leaving the pair 0.203 V against a saturation voltage of 0.177 V at ff_hot
  and the loads 0.402 V against 0.263 V (operating points of commit 642bc0d). A larger Rt would
  put the ff_hot pair in triode. (An NMOS on NB, xrcgoff, opens the divider while the IP is off.)

Loads at 60 ohm would need 1.25 units of F less (27 ohm), which the headroom does not give at
6.4 mA; Rs and the pair alone already take 152 of the 200 ohm.
