.subckt flerm_core VDD VSS XP XN LO LOB SUMP SUMN OAP OAN OUTP OUTN NB PB

* main quad
* ron 21 ohm at ss_cold with the source at 0.31 v
xmain1 XP LO SUMP VSS sg13_lv_nmos w=84u l=0.13u ng=14
xmain2 XN LO SUMN VSS sg13_lv_nmos w=84u l=0.13u ng=14
xmain3 XP LOB SUMN VSS sg13_lv_nmos w=84u l=0.13u ng=14
xmain4 XN LOB SUMP VSS sg13_lv_nmos w=84u l=0.13u ng=14

* auxiliary quad
* same switch as the main quad
xaux1 XP LOB AP VSS sg13_lv_nmos w=84u l=0.13u ng=14
xaux2 XN LOB AN VSS sg13_lv_nmos w=84u l=0.13u ng=14
xaux3 XP LO AN VSS sg13_lv_nmos w=84u l=0.13u ng=14
xaux4 XN LO AP VSS sg13_lv_nmos w=84u l=0.13u ng=14
* 25 pf with r0 near 185 ohm puts the aux path corner at 35 mhz
* four units a side, under the kit's largest mim
xcbp_0 AP SUMP cap_cmim w=64.5u l=64.5u
xcbp_1 AP SUMP cap_cmim w=64.5u l=64.5u
xcbp_2 AP SUMP cap_cmim w=64.5u l=64.5u
xcbp_3 AP SUMP cap_cmim w=64.5u l=64.5u
xcbn_0 AN SUMN cap_cmim w=64.5u l=64.5u
xcbn_1 AN SUMN cap_cmim w=64.5u l=64.5u
xcbn_2 AN SUMN cap_cmim w=64.5u l=64.5u
xcbn_3 AN SUMN cap_cmim w=64.5u l=64.5u

* feedback
* 630 ohm from the first cut's gain of 15.4 db, 6.3 pf keeps the 40 mhz pole
xrfp OUTP SUMP VSS rppd w=6u l=14.3u
xrfn OUTN SUMN VSS rppd w=6u l=14.3u
xcfp OUTP SUMP cap_cmim w=64.9u l=64.9u
xcfn OUTN SUMN cap_cmim w=64.9u l=64.9u

* summing node sinks
* 0.75 kohm, so the summing nodes sit at 0.54 of the output cm
xsinkp SUMP VSS VSS rppd w=6u l=17u
xsinkn SUMN VSS VSS rppd w=6u l=17u

* input stage
* 200 ua from twenty pb units
xtail tail PB VDD VDD sg13_lv_pmos w=160u l=1u ng=20
* gm/id 17 at l 0.5, ss_cold table
xinp gn SUMP tail VDD sg13_lv_pmos w=100u l=0.5u ng=10
xinn gp SUMN tail VDD sg13_lv_pmos w=100u l=0.5u ng=10
* a third of the output sink device
xloadp gp mid VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4
xloadn gn mid VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4
* 40 kohm sets the first-stage gain and leaves the load diode-connected for cm
xmidp gp mid VSS rppd w=1u l=154u
xmidn gn mid VSS rppd w=1u l=154u

* class-ab output stage
* 0.3 ma quiescent, 0.8 ma with 0.12 v across at ss_cold
xsinkoutp OAP gp VSS VSS sg13_lv_nmos w=72u l=0.13u ng=12
xsinkoutn OAN gn VSS VSS sg13_lv_nmos w=72u l=0.13u ng=12
* the opposite first-stage output drives each pmos side, so the stage pushes and pulls
xcrossp dp gn VSS VSS sg13_lv_nmos w=18u l=0.13u ng=3
xcrossn dn gp VSS VSS sg13_lv_nmos w=18u l=0.13u ng=3
xdiodep dp dp VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
xdioden dn dn VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
* four times the diode
xsourcep OAP dp VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
xsourcen OAN dn VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
* carries the 0.4 ma that flows through rf into the sink, set by the cmfb
xcmoutp OAP fb VDD VDD sg13_lv_pmos w=75u l=0.25u ng=15
xcmoutn OAN fb VDD VDD sg13_lv_pmos w=75u l=0.25u ng=15

* miller compensation
* 4 kohm adds phase near 20 mhz, where cb and cc lower the feedback factor
* 0.7 pf across it ends that phase boost above 50 mhz, so the loop also holds without the aux quad
xrzp gp zp VSS rppd w=1u l=16u
xrzn gn zn VSS rppd w=1u l=16u
xczp gp zp cap_cmim w=21.6u l=21.6u
xczn gn zn cap_cmim w=21.6u l=21.6u
xccp zp OAP cap_cmim w=25.8u l=25.8u
xccn zn OAN cap_cmim w=25.8u l=25.8u

* cm sense at half the output
* 40 kohm units, 7.5 ua from the outputs
xsensep1 OUTP sp VSS rppd w=1u l=154u
xsensep2 sp cms VSS rppd w=1u l=154u
xsensen1 OUTN sn VSS rppd w=1u l=154u
xsensen2 sn cms VSS rppd w=1u l=154u
xsenseg cms sb VSS rppd w=1u l=154u
* keep the divider flat past the cm loop bandwidth
xcsensep OUTP cms cap_cmim w=8.2u l=8.2u
xcsensen OUTN cms cap_cmim w=8.2u l=8.2u
xcsenseg cms VSS cap_cmim w=11.5u l=11.5u

* reference at vdd/4
xref1 VDD r1 VSS rppd w=1u l=154u
xref2 r1 r2 VSS rppd w=1u l=154u
xref3 r2 ref VSS rppd w=1u l=154u
xref4 ref rb VSS rppd w=1u l=154u

* divider switches
* both dividers open while nb is low, with equal drops while it is high
xsenseoff sb NB VSS VSS sg13_lv_nmos w=40u l=1u ng=4
xrefoff rb NB VSS VSS sg13_lv_nmos w=40u l=1u ng=4

* cmfb amplifier
* 20 ua from two pb units
xtailcm tc PB VDD VDD sg13_lv_pmos w=16u l=1u ng=2
* gm/id 18 at l 0.25, tt table
xcmsense dc cms tc VDD sg13_lv_pmos w=10u l=0.25u ng=2
xcmref cmd ref tc VDD sg13_lv_pmos w=10u l=0.25u ng=2
* nb-sized mirror load
xcmdiode cmd cmd VSS VSS sg13_lv_nmos w=2u l=1u
xcmload dc cmd VSS VSS sg13_lv_nmos w=2u l=1u
* 2 pf, dominant pole of the cm loop
xccm dc VSS cap_cmim w=36.5u l=36.5u

* cm source control
* 80 ua nominal into the diode, a fifth of each output source
xcmgain fb dc cl VSS sg13_lv_nmos w=16u l=0.5u ng=4
xcmdiodeout fb fb VDD VDD sg13_lv_pmos w=15u l=0.25u ng=3
* caps the control current at twice nominal, and at zero while nb is low
xcmlimit cl NB VSS VSS sg13_lv_nmos w=32u l=1u ng=4

.ends flerm_core
