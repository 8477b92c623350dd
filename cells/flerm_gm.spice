.subckt flerm_gm VDD VSS RFP RFN XP XN CMS CMG NB PB PRE PQ
* replica bias
* five pb units, 50 uA
xmrb vg PB VDD VDD sg13_lv_pmos w=40u l=1u ng=5
* one pair finger, so the pair carries 64 times the replica current
xmrep vg vg srep VSS sg13_lv_nmos w=20u l=0.13u ng=1
* four rs units in series, 64 rs
xrrep1 srep rr1 VSS rppd w=2.5u l=6.2u b=0
xrrep2 rr1 rr2 VSS rppd w=2.5u l=6.2u b=0
xrrep3 rr2 rr3 VSS rppd w=2.5u l=6.2u b=0
xrrep4 rr3 VSS VSS rppd w=2.5u l=6.2u b=0
* replica decoupling
xcvg vg VSS cap_cmim w=36u l=36u

* gate precharge
* 32 replicas, 1.6 mA from their own gate line, so 2 x 31 pF charge in about 25 ns
xmqb vq PQ VDD VDD sg13_lv_pmos w=1280u l=1u ng=160
xmqrep vq vq qrep VSS sg13_lv_nmos w=640u l=0.13u ng=32
* a replica string per finger, so each rs unit carries the replica's own 34 mV
* eight units in parallel carried 134 mV each and left vq 17 mV below vg at ss_cold
xrq1a qrep q1a VSS rppd w=2.5u l=6.2u b=0
xrq1b q1a q1b VSS rppd w=2.5u l=6.2u b=0
xrq1c q1b q1c VSS rppd w=2.5u l=6.2u b=0
xrq1d q1c VSS VSS rppd w=2.5u l=6.2u b=0
xrq2a qrep q2a VSS rppd w=2.5u l=6.2u b=0
xrq2b q2a q2b VSS rppd w=2.5u l=6.2u b=0
xrq2c q2b q2c VSS rppd w=2.5u l=6.2u b=0
xrq2d q2c VSS VSS rppd w=2.5u l=6.2u b=0
xrq3a qrep q3a VSS rppd w=2.5u l=6.2u b=0
xrq3b q3a q3b VSS rppd w=2.5u l=6.2u b=0
xrq3c q3b q3c VSS rppd w=2.5u l=6.2u b=0
xrq3d q3c VSS VSS rppd w=2.5u l=6.2u b=0
xrq4a qrep q4a VSS rppd w=2.5u l=6.2u b=0
xrq4b q4a q4b VSS rppd w=2.5u l=6.2u b=0
xrq4c q4b q4c VSS rppd w=2.5u l=6.2u b=0
xrq4d q4c VSS VSS rppd w=2.5u l=6.2u b=0
xrq5a qrep q5a VSS rppd w=2.5u l=6.2u b=0
xrq5b q5a q5b VSS rppd w=2.5u l=6.2u b=0
xrq5c q5b q5c VSS rppd w=2.5u l=6.2u b=0
xrq5d q5c VSS VSS rppd w=2.5u l=6.2u b=0
xrq6a qrep q6a VSS rppd w=2.5u l=6.2u b=0
xrq6b q6a q6b VSS rppd w=2.5u l=6.2u b=0
xrq6c q6b q6c VSS rppd w=2.5u l=6.2u b=0
xrq6d q6c VSS VSS rppd w=2.5u l=6.2u b=0
xrq7a qrep q7a VSS rppd w=2.5u l=6.2u b=0
xrq7b q7a q7b VSS rppd w=2.5u l=6.2u b=0
xrq7c q7b q7c VSS rppd w=2.5u l=6.2u b=0
xrq7d q7c VSS VSS rppd w=2.5u l=6.2u b=0
xrq8a qrep q8a VSS rppd w=2.5u l=6.2u b=0
xrq8b q8a q8b VSS rppd w=2.5u l=6.2u b=0
xrq8c q8b q8c VSS rppd w=2.5u l=6.2u b=0
xrq8d q8c VSS VSS rppd w=2.5u l=6.2u b=0
xrq9a qrep q9a VSS rppd w=2.5u l=6.2u b=0
xrq9b q9a q9b VSS rppd w=2.5u l=6.2u b=0
xrq9c q9b q9c VSS rppd w=2.5u l=6.2u b=0
xrq9d q9c VSS VSS rppd w=2.5u l=6.2u b=0
xrq10a qrep q10a VSS rppd w=2.5u l=6.2u b=0
xrq10b q10a q10b VSS rppd w=2.5u l=6.2u b=0
xrq10c q10b q10c VSS rppd w=2.5u l=6.2u b=0
xrq10d q10c VSS VSS rppd w=2.5u l=6.2u b=0
xrq11a qrep q11a VSS rppd w=2.5u l=6.2u b=0
xrq11b q11a q11b VSS rppd w=2.5u l=6.2u b=0
xrq11c q11b q11c VSS rppd w=2.5u l=6.2u b=0
xrq11d q11c VSS VSS rppd w=2.5u l=6.2u b=0
xrq12a qrep q12a VSS rppd w=2.5u l=6.2u b=0
xrq12b q12a q12b VSS rppd w=2.5u l=6.2u b=0
xrq12c q12b q12c VSS rppd w=2.5u l=6.2u b=0
xrq12d q12c VSS VSS rppd w=2.5u l=6.2u b=0
xrq13a qrep q13a VSS rppd w=2.5u l=6.2u b=0
xrq13b q13a q13b VSS rppd w=2.5u l=6.2u b=0
xrq13c q13b q13c VSS rppd w=2.5u l=6.2u b=0
xrq13d q13c VSS VSS rppd w=2.5u l=6.2u b=0
xrq14a qrep q14a VSS rppd w=2.5u l=6.2u b=0
xrq14b q14a q14b VSS rppd w=2.5u l=6.2u b=0
xrq14c q14b q14c VSS rppd w=2.5u l=6.2u b=0
xrq14d q14c VSS VSS rppd w=2.5u l=6.2u b=0
xrq15a qrep q15a VSS rppd w=2.5u l=6.2u b=0
xrq15b q15a q15b VSS rppd w=2.5u l=6.2u b=0
xrq15c q15b q15c VSS rppd w=2.5u l=6.2u b=0
xrq15d q15c VSS VSS rppd w=2.5u l=6.2u b=0
xrq16a qrep q16a VSS rppd w=2.5u l=6.2u b=0
xrq16b q16a q16b VSS rppd w=2.5u l=6.2u b=0
xrq16c q16b q16c VSS rppd w=2.5u l=6.2u b=0
xrq16d q16c VSS VSS rppd w=2.5u l=6.2u b=0
xrq17a qrep q17a VSS rppd w=2.5u l=6.2u b=0
xrq17b q17a q17b VSS rppd w=2.5u l=6.2u b=0
xrq17c q17b q17c VSS rppd w=2.5u l=6.2u b=0
xrq17d q17c VSS VSS rppd w=2.5u l=6.2u b=0
xrq18a qrep q18a VSS rppd w=2.5u l=6.2u b=0
xrq18b q18a q18b VSS rppd w=2.5u l=6.2u b=0
xrq18c q18b q18c VSS rppd w=2.5u l=6.2u b=0
xrq18d q18c VSS VSS rppd w=2.5u l=6.2u b=0
xrq19a qrep q19a VSS rppd w=2.5u l=6.2u b=0
xrq19b q19a q19b VSS rppd w=2.5u l=6.2u b=0
xrq19c q19b q19c VSS rppd w=2.5u l=6.2u b=0
xrq19d q19c VSS VSS rppd w=2.5u l=6.2u b=0
xrq20a qrep q20a VSS rppd w=2.5u l=6.2u b=0
xrq20b q20a q20b VSS rppd w=2.5u l=6.2u b=0
xrq20c q20b q20c VSS rppd w=2.5u l=6.2u b=0
xrq20d q20c VSS VSS rppd w=2.5u l=6.2u b=0
xrq21a qrep q21a VSS rppd w=2.5u l=6.2u b=0
xrq21b q21a q21b VSS rppd w=2.5u l=6.2u b=0
xrq21c q21b q21c VSS rppd w=2.5u l=6.2u b=0
xrq21d q21c VSS VSS rppd w=2.5u l=6.2u b=0
xrq22a qrep q22a VSS rppd w=2.5u l=6.2u b=0
xrq22b q22a q22b VSS rppd w=2.5u l=6.2u b=0
xrq22c q22b q22c VSS rppd w=2.5u l=6.2u b=0
xrq22d q22c VSS VSS rppd w=2.5u l=6.2u b=0
xrq23a qrep q23a VSS rppd w=2.5u l=6.2u b=0
xrq23b q23a q23b VSS rppd w=2.5u l=6.2u b=0
xrq23c q23b q23c VSS rppd w=2.5u l=6.2u b=0
xrq23d q23c VSS VSS rppd w=2.5u l=6.2u b=0
xrq24a qrep q24a VSS rppd w=2.5u l=6.2u b=0
xrq24b q24a q24b VSS rppd w=2.5u l=6.2u b=0
xrq24c q24b q24c VSS rppd w=2.5u l=6.2u b=0
xrq24d q24c VSS VSS rppd w=2.5u l=6.2u b=0
xrq25a qrep q25a VSS rppd w=2.5u l=6.2u b=0
xrq25b q25a q25b VSS rppd w=2.5u l=6.2u b=0
xrq25c q25b q25c VSS rppd w=2.5u l=6.2u b=0
xrq25d q25c VSS VSS rppd w=2.5u l=6.2u b=0
xrq26a qrep q26a VSS rppd w=2.5u l=6.2u b=0
xrq26b q26a q26b VSS rppd w=2.5u l=6.2u b=0
xrq26c q26b q26c VSS rppd w=2.5u l=6.2u b=0
xrq26d q26c VSS VSS rppd w=2.5u l=6.2u b=0
xrq27a qrep q27a VSS rppd w=2.5u l=6.2u b=0
xrq27b q27a q27b VSS rppd w=2.5u l=6.2u b=0
xrq27c q27b q27c VSS rppd w=2.5u l=6.2u b=0
xrq27d q27c VSS VSS rppd w=2.5u l=6.2u b=0
xrq28a qrep q28a VSS rppd w=2.5u l=6.2u b=0
xrq28b q28a q28b VSS rppd w=2.5u l=6.2u b=0
xrq28c q28b q28c VSS rppd w=2.5u l=6.2u b=0
xrq28d q28c VSS VSS rppd w=2.5u l=6.2u b=0
xrq29a qrep q29a VSS rppd w=2.5u l=6.2u b=0
xrq29b q29a q29b VSS rppd w=2.5u l=6.2u b=0
xrq29c q29b q29c VSS rppd w=2.5u l=6.2u b=0
xrq29d q29c VSS VSS rppd w=2.5u l=6.2u b=0
xrq30a qrep q30a VSS rppd w=2.5u l=6.2u b=0
xrq30b q30a q30b VSS rppd w=2.5u l=6.2u b=0
xrq30c q30b q30c VSS rppd w=2.5u l=6.2u b=0
xrq30d q30c VSS VSS rppd w=2.5u l=6.2u b=0
xrq31a qrep q31a VSS rppd w=2.5u l=6.2u b=0
xrq31b q31a q31b VSS rppd w=2.5u l=6.2u b=0
xrq31c q31b q31c VSS rppd w=2.5u l=6.2u b=0
xrq31d q31c VSS VSS rppd w=2.5u l=6.2u b=0
xrq32a qrep q32a VSS rppd w=2.5u l=6.2u b=0
xrq32b q32a q32b VSS rppd w=2.5u l=6.2u b=0
xrq32c q32b q32c VSS rppd w=2.5u l=6.2u b=0
xrq32d q32c VSS VSS rppd w=2.5u l=6.2u b=0
* minimum inverter
xmqip preb PRE VDD VDD sg13_lv_pmos w=1u l=0.13u
xmqin preb PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* load replica, an eighth of a side at vq, so cq sits where the drains settle and cqg where the
* load gates and the sense midpoint settle
* the drains and the load gates are held there, because the gm common mode otherwise settles over
* 150 ns after release and drags the gates through cgs and cgd
xmqlp cq cqg tq tq sg13_lv_pmos w=150u l=0.5u ng=15
* one unit of the load's eight source resistors
xrql1 VDD tq VSS rppd w=2.5u l=7u b=0
* the gate at 0.72 of the drain, as the loads' own sense divider puts it
* a diode-connected replica held the drains 90 mV low at ss_cold, and their step at release
* kicked xp through cc
* eighth scale of one side's share, 160 and 416 kohm, so the divider loads the replica as the
* sense divider loads a side
xrqg1 cq qg1 VSS rppd w=1u l=76u b=0
xrqg2 qg1 qg2 VSS rppd w=1u l=76u b=0
xrqg3 qg2 qg3 VSS rppd w=1u l=76u b=0
xrqg4 qg3 qg4 VSS rppd w=1u l=76u b=0
xrqg5 qg4 qg5 VSS rppd w=1u l=76u b=0
xrqg6 qg5 qg6 VSS rppd w=1u l=76u b=0
xrqg7 qg6 qg7 VSS rppd w=1u l=76u b=0
xrqg8 qg7 cqg VSS rppd w=1u l=76u b=0
xrqg9 cqg qg9 VSS rppd w=1u l=99u b=0
xrqg10 qg9 qg10 VSS rppd w=1u l=99u b=0
xrqg11 qg10 qg11 VSS rppd w=1u l=99u b=0
xrqg12 qg11 qg12 VSS rppd w=1u l=99u b=0
xrqg13 qg12 qg13 VSS rppd w=1u l=99u b=0
xrqg14 qg13 qg14 VSS rppd w=1u l=99u b=0
xrqg15 qg14 qg15 VSS rppd w=1u l=99u b=0
xrqg16 qg15 qg16 VSS rppd w=1u l=99u b=0
xrqg17 qg16 qg17 VSS rppd w=1u l=99u b=0
xrqg18 qg17 qg18 VSS rppd w=1u l=99u b=0
xrqg19 qg18 qg19 VSS rppd w=1u l=99u b=0
xrqg20 qg19 qg20 VSS rppd w=1u l=99u b=0
xrqg21 qg20 qg21 VSS rppd w=1u l=99u b=0
xrqg22 qg21 qg22 VSS rppd w=1u l=99u b=0
xrqg23 qg22 qg23 VSS rppd w=1u l=99u b=0
xrqg24 qg23 rqg VSS rppd w=1u l=99u b=0
xmqdiv rqg PRE VSS VSS sg13_lv_nmos w=10u l=1u
xmqln cq vq qls VSS sg13_lv_nmos w=160u l=0.13u ng=8
xrqs1 qls VSS VSS rppd w=2.5u l=6.2u b=0
xrqs2 qls VSS VSS rppd w=2.5u l=6.2u b=0
xmqcn cqg PRE CMG VSS sg13_lv_nmos w=10u l=0.13u
xmqcp cqg preb CMG VDD sg13_lv_pmos w=20u l=0.13u ng=2
xmqdpn cq PRE dp VSS sg13_lv_nmos w=10u l=0.13u
xmqdpp cq preb dp VDD sg13_lv_pmos w=20u l=0.13u ng=2
xmqdnn cq PRE dn VSS sg13_lv_nmos w=10u l=0.13u
xmqdnp cq preb dn VDD sg13_lv_pmos w=20u l=0.13u ng=2

* transmission gates onto both gates
* four times the first size, because at ss_cold both halves have about 0.1 V of overdrive at vq
* and the first gates trailed vq by 26 mV when rdy rose
xmqpn vq PRE gp VSS sg13_lv_nmos w=80u l=0.13u ng=8
xmqpp vq preb gp VDD sg13_lv_pmos w=160u l=0.13u ng=16
xmqnn vq PRE gn VSS sg13_lv_nmos w=80u l=0.13u ng=8
xmqnp vq preb gn VDD sg13_lv_pmos w=160u l=0.13u ng=16

* gate bias and input coupling
* 20 kohm, input corner 0.3 MHz with cin
xrbp vg gp VSS rppd w=1u l=76u b=0
xrbn vg gn VSS rppd w=1u l=76u b=0
* cin 30 pF, 0.95 of the pin voltage on the gate
xcinp gp RFP cap_cmim w=58u l=58u m=6
xcinn gn RFN cap_cmim w=58u l=58u m=6

* pair, 3.2 mA a side
* gm/id 19.5 at l 0.13, tt table
xmp dp gp sp VSS sg13_lv_nmos w=1280u l=0.13u ng=64
xmn dn gn sn VSS sg13_lv_nmos w=1280u l=0.13u ng=64
* rs 42 ohm from 16 units in parallel, gm rs 2.6
xrsp sp VSS VSS rppd w=2.5u l=6.2u b=0 m=16
xrsn sn VSS VSS rppd w=2.5u l=6.2u b=0 m=16

* pmos loads, each in its own well
* gm/id 10 at l 0.5, tt table, drains at 0.53 V
xmlp dp CMG tp tp sg13_lv_pmos w=1200u l=0.5u ng=120
xmln dn CMG tn tn sg13_lv_pmos w=1200u l=0.5u ng=120
* 94 ohm source resistors, 0.3 v at tt and 0.45 v at ff_hot
xrtp VDD tp VSS rppd w=2.5u l=7u b=0 m=8
xrtn VDD tn VSS rppd w=2.5u l=7u b=0 m=8

* output cm sense, 20 kohm a side, with 26 kohm to vss so the load gates sit at 0.72 of the drains' cm
xrcp dp CMS VSS rppd w=1u l=76u b=0
xrcn dn CMS VSS rppd w=1u l=76u b=0
xrcg CMS rcg VSS rppd w=1u l=99u b=0
* opens the divider while nb is low, so it draws nothing with en low
xrcgoff rcg NB VSS VSS sg13_lv_nmos w=40u l=1u ng=4

* cc 59 pF, 56 ohm at 48 MHz, below the 80 ohm quad input
xccp dp XP cap_cmim w=70u l=70u m=8
xccn dn XN cap_cmim w=70u l=70u m=8
* wire loads
xcpdp dp VSS cparasitic c=50f
xcpdn dn VSS cparasitic c=50f
xcpxp XP VSS cparasitic c=100f
xcpxn XN VSS cparasitic c=100f
.ends flerm_gm
