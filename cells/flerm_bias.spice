.subckt flerm_bias VDD VSS EN IBIAS RDY NB PB PRE PQ
* minimum inverter
xmenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* constant-gm core, 40 uA a branch
* four nb units, 5 uA/um at l 1, gm/id 10, tt table
xm1 nc nc VSS VSS sg13_lv_nmos w=8u l=1u ng=4
* sixteen nb units, k of 4
xm2 pc nc rs VSS sg13_lv_nmos w=32u l=1u ng=16
* 2.6 kohm sets 10 uA a unit at tt
xrcore rs VSS VSS rppd w=2u l=19.4u b=0
* four pb units, 1.25 uA/um at l 1, gm/id 10, tt table
xm3 pc pc VDD VDD sg13_lv_pmos w=32u l=1u ng=4
xm4 nc pc VDD VDD sg13_lv_pmos w=32u l=1u ng=4

* output diodes
* four units on nb, so its loaded line settles in about 5 ns outside the core loop
xmno NB pc VDD VDD sg13_lv_pmos w=32u l=1u ng=4
xmnd NB NB VSS VSS sg13_lv_nmos w=8u l=1u ng=4
* sixteen units on pb, because with the gm precharge source on it four units slewed for 75 ns
* narrowed 8 % for its larger vds
xmpo PB nc VSS VSS sg13_lv_nmos w=29.6u l=1u ng=16
xmpd PB PB VDD VDD sg13_lv_pmos w=128u l=1u ng=16
xcpnb NB VSS cparasitic c=200f
xcppb PB VSS cparasitic c=200f

* power down
xmoffc nc enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmoffd pc EN VDD VDD sg13_lv_pmos w=2u l=0.13u
xmoffn NB enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmoffp PB EN VDD VDD sg13_lv_pmos w=2u l=0.13u

* start-up, about 100 uA into nc while ok is low
xmsa sa enb VDD VDD sg13_lv_pmos w=4u l=0.13u
xmsb nc ok sa VDD sg13_lv_pmos w=4u l=1u

* ibias reference, five units of 10 uA
xmib IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=5
* wire load of the ibias line
xcpib IBIAS VSS cparasitic c=200f

* level detector, one core unit against 4 uA
xmdp ok pc VDD VDD sg13_lv_pmos w=8u l=1u
xmdn ok IBIAS VSS VSS sg13_lv_nmos w=0.8u l=1u
xmdoff ok enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xmokp okb ok VDD VDD sg13_lv_pmos w=1u l=0.13u
xmokn okb ok VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ibias copy into a pmos diode, 10 uA
xmrn rn IBIAS VSS VSS sg13_lv_nmos w=2u l=1u
xmrsw pr EN rn VSS sg13_lv_nmos w=1u l=0.13u
xmrp pr pr VDD VDD sg13_lv_pmos w=8u l=1u
xmroff pr EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* supply detector
* sok rises once the mirrored current of rsup exceeds 6 uA from ibias plus 1 uA from nb.
* the ibias sink holds sok low at any supply, so the detector fails safe during a slow ramp.
xmsu su su VDD VDD sg13_lv_pmos w=2u l=1u
* 52 kohm, sets the trip at 1.04 V at tt
xrsup su sr VSS rppd w=0.5u l=100u b=0
xmssw sr EN VSS VSS sg13_lv_nmos w=2u l=0.13u
xmsup sok su VDD VDD sg13_lv_pmos w=2u l=1u
xmsni sok IBIAS VSS VSS sg13_lv_nmos w=1.2u l=1u
* the nb part rises with temperature against the fall of vsg
xmsnc sok NB VSS VSS sg13_lv_nmos w=0.2u l=1u
* hysteresis, 0.5 uA more sink until the supply is good
xmshy sh IBIAS VSS VSS sg13_lv_nmos w=0.2u l=2u
xmshs sok sokb sh VSS sg13_lv_nmos w=0.5u l=0.13u
xmsoff sok enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* loads on both sides of the snap, so the hysteresis loop has a time constant the simulator can follow
xcsok sok VSS cparasitic c=150f
* minimum inverter
xms1p sokb sok VDD VDD sg13_lv_pmos w=1u l=0.13u
xms1n sokb sok VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcsokb sokb VSS cparasitic c=100f

* ready delay, 10 uA from ibias into 1.2 pF, about 70 ns
* from ibias, because a core unit gave 47 ns at tt and 77 ns at ss_cold
xmdly dly pr VDD VDD sg13_lv_pmos w=8u l=1u
xmdlyn dly okb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmdlys dly sokb VSS VSS sg13_lv_nmos w=2u l=0.13u
xcdly dly VSS cap_cmim w=28u l=28u
* minimum inverter
xmd1p dlyb dly VDD VDD sg13_lv_pmos w=1u l=0.13u
xmd1n dlyb dly VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* rdy from dly and en
* nor2, pmos doubled for the series stack
xmr1 rup dlyb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmr2 RDY enb rup VDD sg13_lv_pmos w=2u l=0.13u
xmr3 RDY dlyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmr4 RDY enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* 0.5 uA from ibias holds rdy low below 0.2 V of supply, where the nor's leakage lifted it at ss
xmrhold RDY IBIAS VSS VSS sg13_lv_nmos w=0.2u l=2u

* gm gate precharge while en is high and rdy low
* nor2, pmos doubled for the series stack
xmq1 qup RDY VDD VDD sg13_lv_pmos w=2u l=0.13u
xmq2 PRE enb qup VDD sg13_lv_pmos w=2u l=0.13u
xmq3 PRE RDY VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq4 PRE enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* gate line of the precharge source, 32 units at 320 uA while pre is high
* pb itself slowed to 100 ns at ss_cold with the precharge source's 11 pF on it
* the source's gate is switched, because a switch in its drain had too little drive at ss_cold
xmqo PQ qn VSS VSS sg13_lv_nmos w=59.2u l=1u ng=32
xmqd PQ PQ VDD VDD sg13_lv_pmos w=256u l=1u ng=32
xmqoff PQ PRE VDD VDD sg13_lv_pmos w=2u l=0.13u
* minimum inverter
xmqip preb PRE VDD VDD sg13_lv_pmos w=1u l=0.13u
xmqin preb PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmqtn qn PRE nc VSS sg13_lv_nmos w=2u l=0.13u
xmqtp qn preb nc VDD sg13_lv_pmos w=2u l=0.13u
xmqgoff qn preb VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends flerm_bias
