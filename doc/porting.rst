Porting note
============

The specification starts the design from Rf of 1 kohm, Cf of 4 pF and Cb of 10 pF. The values
below moved, each for the reason given. Sizes are those of the schematics in ``cells/``.

.. list-table::
   :header-rows: 1

   * - Value
     - Start
     - Now
     - Reason
   * - Rf
     - 1 kohm
     - 686 ohm (first cut 630 ohm)
     - The Gm stage runs at about 13 mS a side so that its noise resistance stays within the
       noise budget. The first cut with 700 ohm gave 15.4 dB of gain at tt and was scaled to
       630 ohm for a 14.5 dB target, which left the extracted core no margin and narrowed the
       auxiliary quad's IIP3 benefit (design review, findings 12 and 16). With the target at
       15.6 +/- 0.3 dB and the Gm loads' larger source resistors, 686 ohm gives 15.6 dB at tt
       (gain bench, schematic). The summing-node sinks (814 ohm, first cut 750 ohm) scale with it,
       so the summing nodes stay at 0.54 of the output common mode. The DAC's unit is a copy of
       IBIAS, so its range scales with Rf unless the DAC is regenerated with
       ``flerm/gen_dac.py --rf OHMS``, which narrows the reference mirror by 630 ohm over Rf.
   * - Cf
     - 4 pF
     - 5.75 pF (first cut 6.3 pF)
     - Keeps the feedback pole near 40 MHz with the smaller Rf.
   * - Cb
     - 10 pF
     - 37 pF per side, six 64.5 um MIM units (first 25 pF in four)
     - R0 is the switch-path resistance 2(Ron + Zin), because both quads share the XP/XN node.
       With 10 pF the pole of R0 and Cb lies near 100 MHz, above the 48 MHz that the
       specification asks for. With 25 pF the core's own bench, with an ideal Gm, gave R0 of 187,
       179 and 204 ohm and a pole of 34.0, 32.3 and 34.7 MHz at tt, ss_cold and ff_hot. The later
       Miller zero of the TIA (see below) raised the op-amp's gain near 50 MHz, so Zin fell and
       the model bench's block runs gave R0 of 113 ohm and a pole of 62.3 MHz at ff_hot with
       25 pF. Six units gave 42.0 MHz there, and 47.6 MHz (R0 of 99.1 ohm) once the zero moved
       down to near 5.6 MHz (model bench, extracted core). A single 129 um plate breaks the kit's
       largest MIM area (rule MIM.g), so each side is split into units.
   * - Cc
     - (none given)
     - 59 pF per side
     - 56 ohm at 48 MHz, below the quad's input, so the Gm drains swing little at the band's low
       edge (1.16 times the swing at 100 MHz in the front end's own bench).
   * - Cin
     - (none given)
     - 31 pF per side
     - 0.95 of the pin voltage reaches the gates; 10 pF gave 0.87.
   * - Miller capacitor of the TIA
     - (none given)
     - 17.5 pF per side, four 54 um MIM units, with 1.55 kohm and 3.1 pF in its zero network (first
       513 ohm and 5.8 pF, then 1.1 kohm and 3.5 pF)
     - The first stage carries 1.5 mA for the noise budget, so its transconductance and the
       compensation grew with it (doc/notes/flerm_core.rst). Split in four for the same MIM rule.
       The zero moved from near 19 MHz to near 8 MHz, below the feedback factor's pole, so that a
       trim step settles within a quarter LSB by the next decision, and to near 5.6 MHz when Cb
       grew to 37 pF and lowered that pole again (doc/notes/calibration.rst).
   * - TIA input pair
     - (none given)
     - 1260 um, l 0.5 um, 126 fingers per side
     - 1250 um in 125 fingers from the noise redesign, made an even count so each side splits in
       two for the common-centroid ABBA row of the layout.
