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
xrq1 qrep VSS VSS rppd w=2.5u l=6.2u b=0
xrq2 qrep VSS VSS rppd w=2.5u l=6.2u b=0
xrq3 qrep VSS VSS rppd w=2.5u l=6.2u b=0
xrq4 qrep VSS VSS rppd w=2.5u l=6.2u b=0
xrq5 qrep VSS VSS rppd w=2.5u l=6.2u b=0
xrq6 qrep VSS VSS rppd w=2.5u l=6.2u b=0
xrq7 qrep VSS VSS rppd w=2.5u l=6.2u b=0
xrq8 qrep VSS VSS rppd w=2.5u l=6.2u b=0
* minimum inverter
xmqip preb PRE VDD VDD sg13_lv_pmos w=1u l=0.13u
xmqin preb PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* load replica, an eighth of a side at vq, so cq sits where the drains and the load gates settle
* the drains, the sense midpoint and the load gates are all held there, because the gm common mode
* otherwise settles over 150 ns after release and drags the gates through cgs and cgd
xmqlp cq cq tq tq sg13_lv_pmos w=150u l=0.5u ng=15
xrql1 VDD tq VSS rppd w=2.5u l=6.2u b=0
xrql2 VDD tq VSS rppd w=2.5u l=6.2u b=0
xmqln cq vq qls VSS sg13_lv_nmos w=160u l=0.13u ng=8
xrqs1 qls VSS VSS rppd w=2.5u l=6.2u b=0
xrqs2 qls VSS VSS rppd w=2.5u l=6.2u b=0
xmqcn cq PRE CMG VSS sg13_lv_nmos w=10u l=0.13u
xmqcp cq preb CMG VDD sg13_lv_pmos w=20u l=0.13u ng=2
xmqdpn cq PRE dp VSS sg13_lv_nmos w=10u l=0.13u
xmqdpp cq preb dp VDD sg13_lv_pmos w=20u l=0.13u ng=2
xmqdnn cq PRE dn VSS sg13_lv_nmos w=10u l=0.13u
xmqdnp cq preb dn VDD sg13_lv_pmos w=20u l=0.13u ng=2

* transmission gates onto both gates
xmqpn vq PRE gp VSS sg13_lv_nmos w=20u l=0.13u ng=2
xmqpp vq preb gp VDD sg13_lv_pmos w=40u l=0.13u ng=4
xmqnn vq PRE gn VSS sg13_lv_nmos w=20u l=0.13u ng=2
xmqnp vq preb gn VDD sg13_lv_pmos w=40u l=0.13u ng=4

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

* output cm sense, 20 kohm a side, with 36 kohm to vss so the load gates sit at 0.78 of the drains' cm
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
