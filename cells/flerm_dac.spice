* written by flerm/gen_dac.py, do not edit by hand
.subckt flerm_dac VDD VSS EN D0 D1 D2 D3 D4 D5 HALF SUMP SUMN NB PB IBIAS

* enable
xen_inv_n en_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_inv_p en_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reference from ibias
* copy of the 5 uA/um ibias diode, tuned to rf of 686 ohm
xref_mirror ref_drain IBIAS VSS VSS sg13_lv_nmos w=5.106u l=1u ng=2
xref_switch unit_gate EN ref_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1
xgate_off unit_gate EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xwire_gate unit_gate VSS cparasitic c=60f

* reference diode, sixteen units
* w 1 l 2, gm/id 7 at 1.7 uA, tt table
* twice the units of a bit 3 group, so the gate settles in about 10 ns
xref0 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref1 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref2 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref3 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref4 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref5 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref6 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref7 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref8 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref9 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref10 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref11 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref12 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref13 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref14 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xref15 unit_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1

* sink bias, eight units
xfeed0 sink_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed1 sink_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed2 sink_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed3 sink_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed4 sink_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed5 sink_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed6 sink_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xfeed7 sink_gate unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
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
xunit0_0 group0 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
* 1 um a unit, vsg near 0.5 V at ss_cold
xswitch0_p SUMP d0_b group0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xswitch0_n SUMN d0_buf group0 VDD sg13_lv_pmos w=1u l=0.13u ng=1

* bit 1, 2 units
xinv1a d1_b D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1b d1_b D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv1c d1_buf d1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1d d1_buf d1_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xunit1_0 group1 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit1_1 group1 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
* 1 um a unit, vsg near 0.5 V at ss_cold
xswitch1_p SUMP d1_b group1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
xswitch1_n SUMN d1_buf group1 VDD sg13_lv_pmos w=2u l=0.13u ng=1

* bit 2, 4 units
xinv2a d2_b D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2b d2_b D2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv2c d2_buf d2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2d d2_buf d2_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xunit2_0 group2 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit2_1 group2 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit2_2 group2 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit2_3 group2 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
* 1 um a unit, vsg near 0.5 V at ss_cold
xswitch2_p SUMP d2_b group2 VDD sg13_lv_pmos w=4u l=0.13u ng=1
xswitch2_n SUMN d2_buf group2 VDD sg13_lv_pmos w=4u l=0.13u ng=1

* bit 3, 8 units
xinv3a d3_b D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv3b d3_b D3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv3c d3_buf d3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv3d d3_buf d3_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xunit3_0 group3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_1 group3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_2 group3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_3 group3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_4 group3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_5 group3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_6 group3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit3_7 group3 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
* 1 um a unit, vsg near 0.5 V at ss_cold
xswitch3_p SUMP d3_b group3 VDD sg13_lv_pmos w=8u l=0.13u ng=2
xswitch3_n SUMN d3_buf group3 VDD sg13_lv_pmos w=8u l=0.13u ng=2

* bit 4, 16 units
xinv4a d4_b D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv4b d4_b D4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv4c d4_buf d4_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv4d d4_buf d4_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xunit4_0 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_1 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_2 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_3 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_4 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_5 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_6 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_7 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_8 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_9 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_10 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_11 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_12 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_13 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_14 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit4_15 group4 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
* 1 um a unit, vsg near 0.5 V at ss_cold
xswitch4_p SUMP d4_b group4 VDD sg13_lv_pmos w=16u l=0.13u ng=4
xswitch4_n SUMN d4_buf group4 VDD sg13_lv_pmos w=16u l=0.13u ng=4

* bit 5, 32 units
xinv5a d5_b D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv5b d5_b D5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv5c d5_buf d5_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv5d d5_buf d5_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xunit5_0 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_1 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_2 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_3 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_4 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_5 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_6 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_7 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_8 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_9 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_10 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_11 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_12 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_13 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_14 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_15 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_16 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_17 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_18 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_19 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_20 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_21 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_22 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_23 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_24 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_25 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_26 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_27 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_28 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_29 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_30 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xunit5_31 group5 unit_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1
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
xhalf_bot half_group unit_gate half_mid VDD sg13_lv_pmos w=1u l=2u ng=1
xswitch_half_p SUMP half_buf half_group VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xswitch_half_n SUMN half_b half_group VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

xwire_sump SUMP VSS cparasitic c=30f
xwire_sumn SUMN VSS cparasitic c=30f
.ends flerm_dac
