* flerm_core, extracted by Magic
.subckt flerm_core VDD VSS XP XN LO LOB SUMP SUMN OAP OAN OUTP OUTN NB PB
X0 XP LO SUMP VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u
X1 XP LOB ap VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u
X2 an LO XP VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u
X3 ap SUMP cap_cmim l=64.5u w=64.5u
X4 an SUMN cap_cmim l=64.5u w=64.5u
X5 OUTP SUMP VSS rppd l=14.3u w=3u
C0 ap VSS 21.5f
C1 SUMN an 3.1f
C2 SUMP VSS 40.2f
.ends
.subckt flerm_gm VDD VSS RFP RFN XP XN CMS CMG NB PB
X0 an VSS VSS rppd l=10u w=1u
.ends
