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
* 37 pf, because the tia's input impedance falls with the lower miller zero
* r0 is 99 ohm at ff_hot, which puts the aux path corner at 47.6 mhz, where 25 pf gave 62 mhz
* with a zero near 8 mhz
* six units a side, under the kit's largest mim
xcbp_0 AP SUMP cap_cmim w=64.5u l=64.5u
xcbp_1 AP SUMP cap_cmim w=64.5u l=64.5u
xcbp_2 AP SUMP cap_cmim w=64.5u l=64.5u
xcbp_3 AP SUMP cap_cmim w=64.5u l=64.5u
xcbp_4 AP SUMP cap_cmim w=64.5u l=64.5u
xcbp_5 AP SUMP cap_cmim w=64.5u l=64.5u
xcbn_0 AN SUMN cap_cmim w=64.5u l=64.5u
xcbn_1 AN SUMN cap_cmim w=64.5u l=64.5u
xcbn_2 AN SUMN cap_cmim w=64.5u l=64.5u
xcbn_3 AN SUMN cap_cmim w=64.5u l=64.5u
xcbn_4 AN SUMN cap_cmim w=64.5u l=64.5u
xcbn_5 AN SUMN cap_cmim w=64.5u l=64.5u

* feedback
* 686 ohm for 15.6 db of gain at tt, 5.75 pf keeps the 40 mhz pole
xrfp OUTP SUMP VSS rppd w=6u l=15.6u
xrfn OUTN SUMN VSS rppd w=6u l=15.6u
xcfp OUTP SUMP cap_cmim w=61.9u l=61.9u
xcfn OUTN SUMN cap_cmim w=61.9u l=61.9u

* summing node sinks
* 814 ohm, so the summing nodes sit at 0.54 of the output cm
xsinkp SUMP VSS VSS rppd w=6u l=18.55u
xsinkn SUMN VSS VSS rppd w=6u l=18.55u

* input stage
* local tail bias: one pb unit, mirrored ten times into a 0.5 um pmos diode at 110 ua,
* so pb carries one unit instead of the tail's 146 and the tail gate charges from 110 ua
xptc ptn PB VDD VDD sg13_lv_pmos w=8u l=1u
xptn ptn ptn VSS VSS sg13_lv_nmos w=2u l=1u
xptm pt ptn VSS VSS sg13_lv_nmos w=20u l=1u ng=10
xptd pt pt VDD VDD sg13_lv_pmos w=44.8u l=0.5u ng=8
* 1.46 ma, 13.4 times the local diode
xtail tail pt VDD VDD sg13_lv_pmos w=600u l=0.5u ng=120
* gm/id 16.8 at l 0.5, 0.6 ua/um, tt; an even finger count so each side splits for abba
xinp gn SUMP tail VDD sg13_lv_pmos w=1260u l=0.5u ng=126
xinn gp SUMN tail VDD sg13_lv_pmos w=1260u l=0.5u ng=126
* long loads, thirteen times the bias diode, 0.67 ma a side, gm/id 5.6 at tt
xloadp gp lb VSS VSS sg13_lv_nmos w=65u l=2u ng=13
xloadn gn lb VSS VSS sg13_lv_nmos w=65u l=2u ng=13
* one load finger on 49 ua from the local tail bias
xlfeed lb pt VDD VDD sg13_lv_pmos w=19.9u l=0.5u ng=5
xlbias lb lb VSS VSS sg13_lv_nmos w=5u l=2u ng=1
* the rest, 67 ua a side at tt, in short devices diode-connected for cm, 11 ua/um,
* so the output sink quiescent follows them
xcmlp gp mid VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xcmln gn mid VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
* 40 kohm sets the first-stage gain and leaves the short devices diode-connected for cm
xmidp gp mid VSS rppd w=1u l=154u
xmidn gn mid VSS rppd w=1u l=154u

* class-ab output stage
* 0.76 ma quiescent at tt, 0.32 ma at ss_cold, nine times a cm device
xsinkoutp OAP gp VSS VSS sg13_lv_nmos w=54u l=0.13u ng=9
xsinkoutn OAN gn VSS VSS sg13_lv_nmos w=54u l=0.13u ng=9
* the opposite first-stage output drives each pmos side, so the stage pushes and pulls
xcrossp dp gn VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
xcrossn dn gp VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
xdiodep dp dp VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
xdioden dn dn VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
* four times the diode
xsourcep OAP dp VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
xsourcen OAN dn VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
* carries the 0.4 ma that flows through rf into the sink, set by the cmfb
xcmoutp OAP fb VDD VDD sg13_lv_pmos w=75u l=0.25u ng=15
xcmoutn OAN fb VDD VDD sg13_lv_pmos w=75u l=0.25u ng=15

* miller compensation
* 1.55 kohm with 17.5 pf puts the zero near 5.6 mhz, on the feedback factor's pole with 37 pf of cb,
* so a dac step settles without the slow overshoot that 1.1 kohm left
* 3.1 pf across it ends the phase boost near 33 mhz
* 3.5 pf overshot at ss_cold, and 2.9 pf settled late there
xrzp gp zp VSS rppd w=2u l=11.72u
xrzn gn zn VSS rppd w=2u l=11.72u
xczp gp zp cap_cmim w=45.45u l=45.45u
xczn gn zn cap_cmim w=45.45u l=45.45u
* four units a side, under the kit's largest mim
xccp_0 zp OAP cap_cmim w=54u l=54u
xccp_1 zp OAP cap_cmim w=54u l=54u
xccp_2 zp OAP cap_cmim w=54u l=54u
xccp_3 zp OAP cap_cmim w=54u l=54u
xccn_0 zn OAN cap_cmim w=54u l=54u
xccn_1 zn OAN cap_cmim w=54u l=54u
xccn_2 zn OAN cap_cmim w=54u l=54u
xccn_3 zn OAN cap_cmim w=54u l=54u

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
* 0.6 pf, dominant pole of the cm loop, unity near 14 mhz
xccm dc VSS cap_cmim w=20u l=20u

* cm source control
* 80 ua nominal into the diode, a fifth of each output source
xcmgain fb dc cl VSS sg13_lv_nmos w=16u l=0.5u ng=4
xcmdiodeout fb fb VDD VDD sg13_lv_pmos w=15u l=0.25u ng=3
* caps the control current at four times nominal, and at zero while nb is low
* at twice nominal the output cm slewed for 100 ns after enable at ss_cold, charging cc and cb through rf
xcmlimit cl NB VSS VSS sg13_lv_nmos w=64u l=1u ng=8

.ends flerm_core
