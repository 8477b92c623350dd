* flerm_core, extracted by Magic
.subckt flerm_core VDD VSS XP XN LO LOB SUMP SUMN OAP OAN OUTP OUTN NB PB
X0 XP LO SUMP VSS sg13_lv_nmos ad=1p pd=6u as=2p ps=12u w=6u l=0.13u pre_layout=0
X1 SUMP LO XP VSS sg13_lv_nmos ad=1p pd=6u as=2p ps=12u w=6u l=0.13u pre_layout=0
X2 XP LO SUMP VSS sg13_lv_nmos ad=1p pd=6u as=2p ps=12u w=6u l=0.13u pre_layout=0
X3 XP LOB SUMP VSS sg13_lv_nmos ad=1p pd=6u as=2p ps=12u w=6u l=0.13u pre_layout=0
X4 XP LO SUMP VSS sg13_lv_nmos ad=1p pd=6u as=2p ps=12u w=6u l=0.26u pre_layout=0
X5 OUTP SUMP VSS rppd l=14.3u w=3u
X6 OUTP SUMP VSS rppd l=14.3u w=3u
C0 SUMP VSS 40.2f
.ends
