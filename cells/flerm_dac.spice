* written by flerm/gen_dac.py, do not edit by hand
.subckt flerm_dac VDD VSS EN D0 D1 D2 D3 D4 D5 HALF SUMP SUMN NB PB IBIAS

* enable
xen_inv_n en_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_inv_p en_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* cascode gate biases, off with nb and pb
* casc_n is fed by six cascoded units, because a feed from pb rose 25 % from 1.0 to 1.26 V
* and took casc_n with it
xcasc_n_unit0 casc_n_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xcasc_n_unit1 casc_n_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xcasc_n_unit2 casc_n_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xcasc_n_unit3 casc_n_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xcasc_n_unit4 casc_n_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xcasc_n_unit5 casc_n_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xcasc_n_cascode casc_n casc_p casc_n_top VDD sg13_lv_pmos w=12u l=1u ng=2
* 0.1 uA from pb holds the loop out of its off state
xcasc_n_start casc_n PB VDD VDD sg13_lv_pmos w=0.3u l=3u ng=1
* 20 uA from pb into casc_n until two unit copies outrun 1 uA from nb
* without it the loop took 0.9 us from en to start at ss_cold
xkick_source kick_top PB VDD VDD sg13_lv_pmos w=16u l=1u ng=2
xkick_switch casc_n kick_on kick_top VDD sg13_lv_pmos w=2u l=0.13u ng=1
xkick_sense0 kick_on unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xkick_sense1 kick_on unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xkick_sink kick_on NB VSS VSS sg13_lv_nmos w=0.2u l=1u ng=1
* ibias-like diode plus 0.15 V, so the ibias mirror keeps about 0.25 V of vds
* a diode alone sat in weak inversion and left the mirror at 80 mV at ss_cold
xcasc_n_res casc_n casc_n_mid VSS rppd w=1u l=53u b=0
xcasc_n_diode casc_n_mid casc_n_mid VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xcasc_n_off casc_n en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* unit-density diode plus 0.3 V, so every unit keeps about 0.2 V of vsd at ss_cold
* 60 uA, because casc_p carries 2 pF of cascode gates and 15 uA left the units 20 % high
* for 60 ns after en
xcasc_p_feed casc_p NB VSS VSS sg13_lv_nmos w=12u l=1u ng=4
xcasc_p_res casc_p_mid casc_p VSS rppd w=1u l=19u b=0
xcasc_p_diode casc_p_mid casc_p_mid VDD VDD sg13_lv_pmos w=36u l=2u ng=4
xcasc_p_off casc_p EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reference from ibias
* copy of the 5 uA/um ibias diode, tuned to rf of 686 ohm
xref_mirror ref_drain IBIAS VSS VSS sg13_lv_nmos w=5.620u l=1u ng=2
* cascoded, because the drain at the pmos diode follows the supply
xref_cascode unit_gate casc_n ref_drain VSS sg13_lv_nmos w=32u l=1u ng=4
xgate_off unit_gate EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xwire_gate unit_gate VSS cparasitic c=60f

* reference diode, sixteen units over their cascode
* w 1 l 2, gm/id 7 at 1.7 uA, tt table
* twice the units of a bit 3 group, so the gate settles in about 10 ns
xref0 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref1 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref2 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref3 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref4 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref5 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref6 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref7 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref8 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref9 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref10 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref11 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref12 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref13 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref14 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref15 ref_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref_top_cascode unit_gate casc_p ref_top VDD sg13_lv_pmos w=32u l=1u ng=4

* sink bias, eight units
xfeed0 feed_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed1 feed_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed2 feed_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed3 feed_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed4 feed_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed5 feed_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed6 feed_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed7 feed_top unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed_cascode sink_gate casc_p feed_top VDD sg13_lv_pmos w=16u l=1u ng=2
* 1.5 uA/um, vdsat 0.12 V at ss_cold
xsink_diode sink_gate sink_gate VSS VSS sg13_lv_nmos w=8u l=1u ng=2
xsink_off sink_gate en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* common sinks, 32 units a side
xsink_sump0 SUMP sink_gate VSS VSS sg13_lv_nmos w=8u l=1u ng=2
xsink_sump1 SUMP sink_gate VSS VSS sg13_lv_nmos w=8u l=1u ng=2
xsink_sump2 SUMP sink_gate VSS VSS sg13_lv_nmos w=8u l=1u ng=2
xsink_sump3 SUMP sink_gate VSS VSS sg13_lv_nmos w=8u l=1u ng=2
xsink_sumn0 SUMN sink_gate VSS VSS sg13_lv_nmos w=8u l=1u ng=2
xsink_sumn1 SUMN sink_gate VSS VSS sg13_lv_nmos w=8u l=1u ng=2
xsink_sumn2 SUMN sink_gate VSS VSS sg13_lv_nmos w=8u l=1u ng=2
xsink_sumn3 SUMN sink_gate VSS VSS sg13_lv_nmos w=8u l=1u ng=2

* bit 0, 1 unit
* minimum inverters, switch gates are light
xinv0a d0_b D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv0b d0_b D0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv0c d0_buf d0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv0d d0_buf d0_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xunit0_0 top0 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xcascode0 group0 casc_p top0 VDD sg13_lv_pmos w=2u l=1u ng=1
* 1 um a unit, vsg near 0.5 V at ss_cold
xswitch0_p SUMP d0_b group0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xswitch0_n SUMN d0_buf group0 VDD sg13_lv_pmos w=1u l=0.13u ng=1

* bit 1, 2 units
xinv1a d1_b D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1b d1_b D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv1c d1_buf d1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1d d1_buf d1_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xunit1_0 top1 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit1_1 top1 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xcascode1 group1 casc_p top1 VDD sg13_lv_pmos w=4u l=1u ng=1
* 1 um a unit, vsg near 0.5 V at ss_cold
xswitch1_p SUMP d1_b group1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
xswitch1_n SUMN d1_buf group1 VDD sg13_lv_pmos w=2u l=0.13u ng=1

* bit 2, 4 units
xinv2a d2_b D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2b d2_b D2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv2c d2_buf d2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2d d2_buf d2_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xunit2_0 top2 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit2_1 top2 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit2_2 top2 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit2_3 top2 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xcascode2 group2 casc_p top2 VDD sg13_lv_pmos w=8u l=1u ng=1
* 1 um a unit, vsg near 0.5 V at ss_cold
xswitch2_p SUMP d2_b group2 VDD sg13_lv_pmos w=4u l=0.13u ng=1
xswitch2_n SUMN d2_buf group2 VDD sg13_lv_pmos w=4u l=0.13u ng=1

* bit 3, 8 units
xinv3a d3_b D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv3b d3_b D3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv3c d3_buf d3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv3d d3_buf d3_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xunit3_0 top3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_1 top3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_2 top3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_3 top3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_4 top3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_5 top3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_6 top3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_7 top3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xcascode3 group3 casc_p top3 VDD sg13_lv_pmos w=16u l=1u ng=2
* 1 um a unit, vsg near 0.5 V at ss_cold
xswitch3_p SUMP d3_b group3 VDD sg13_lv_pmos w=8u l=0.13u ng=2
xswitch3_n SUMN d3_buf group3 VDD sg13_lv_pmos w=8u l=0.13u ng=2

* bit 4, 16 units
xinv4a d4_b D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv4b d4_b D4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv4c d4_buf d4_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv4d d4_buf d4_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xunit4_0 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_1 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_2 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_3 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_4 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_5 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_6 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_7 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_8 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_9 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_10 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_11 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_12 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_13 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_14 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_15 top4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xcascode4 group4 casc_p top4 VDD sg13_lv_pmos w=32u l=1u ng=4
* 1 um a unit, vsg near 0.5 V at ss_cold
xswitch4_p SUMP d4_b group4 VDD sg13_lv_pmos w=16u l=0.13u ng=4
xswitch4_n SUMN d4_buf group4 VDD sg13_lv_pmos w=16u l=0.13u ng=4

* bit 5, 32 units
xinv5a d5_b D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv5b d5_b D5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv5c d5_buf d5_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv5d d5_buf d5_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xunit5_0 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_1 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_2 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_3 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_4 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_5 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_6 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_7 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_8 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_9 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_10 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_11 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_12 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_13 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_14 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_15 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_16 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_17 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_18 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_19 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_20 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_21 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_22 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_23 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_24 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_25 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_26 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_27 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_28 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_29 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_30 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_31 top5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xcascode5 group5 casc_p top5 VDD sg13_lv_pmos w=64u l=1u ng=8
* 1 um a unit, vsg near 0.5 V at ss_cold
xswitch5_p SUMP d5_b group5 VDD sg13_lv_pmos w=32u l=0.13u ng=8
xswitch5_n SUMN d5_buf group5 VDD sg13_lv_pmos w=32u l=0.13u ng=8

* half unit
xhalf_inv_a half_b HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xhalf_inv_b half_b HALF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xhalf_inv_c half_buf half_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xhalf_inv_d half_buf half_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* two units in series give half the current
xhalf_top half_mid unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xhalf_bot half_top unit_gate half_mid VDD sg13_lv_pmos w=1u l=2u ng=1
xhalf_cascode half_group casc_p half_top VDD sg13_lv_pmos w=1.0u l=1u ng=1
xswitch_half_p SUMP half_buf half_group VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xswitch_half_n SUMN half_b half_group VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

xwire_sump SUMP VSS cparasitic c=30f
xwire_sumn SUMN VSS cparasitic c=30f
.ends flerm_dac
