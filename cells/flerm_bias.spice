.subckt flerm_bias VDD VSS EN IBIAS RDY NB PB PRE PQ
* minimum inverter
xmenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ibias reference, five units of 10 uA
xmib IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=5
* wire load of the ibias line
xcpib IBIAS VSS cparasitic c=200f

* constant-gm core, 40 uA a branch
* four nb units, 5 uA/um at l 1, gm/id 10, tt table
xm1 nc nc VSS VSS sg13_lv_nmos w=8u l=1u ng=4
* sixteen nb units, k of 4
xm2 nd nc rs VSS sg13_lv_nmos w=32u l=1u ng=16
* 2.6 kohm sets 10 uA a unit at tt
xrcore rs VSS VSS rppd w=2u l=17.3u b=0
* four pb units, 1.25 uA/um at l 1, gm/id 10, tt table
xm3 nd pg VDD VDD sg13_lv_pmos w=32u l=1u ng=4
xm4 nc pg VDD VDD sg13_lv_pmos w=32u l=1u ng=4

* core amplifier, holds nd at nc
* a 40 uA tail slews the 2 pF on pg four times faster than 10 uA did
xmats ats EN VSS VSS sg13_lv_nmos w=4u l=0.13u
xmat at IBIAS ats VSS sg13_lv_nmos w=8u l=1u ng=4
xma1 ad nd at VSS sg13_lv_nmos w=10u l=1u
xma2 pg nc at VSS sg13_lv_nmos w=10u l=1u
* load at the density of xm3, so pg sits where the core needs it at zero input
xma3 ad ad VDD VDD sg13_lv_pmos w=16u l=1u ng=2
xma4 pg ad VDD VDD sg13_lv_pmos w=16u l=1u ng=2
xcpg pg VDD cap_cmim w=10u l=10u
* 25 kohm from nd to nc lowers the impedance at nd, which sets the loop's second pole
* it carries no current once nd equals nc
xrx nd nc VSS rppd w=0.5u l=48.75u b=0

* output diodes
* four units on nb, a copy of xm4 into a copy of xm1, so xmno sees the drain voltage of xm4
xmno NB pg VDD VDD sg13_lv_pmos w=32u l=1u ng=4
xmnd NB NB VSS VSS sg13_lv_nmos w=8u l=1u ng=4
* sixteen units on pb, because with the gm precharge source on it four units slewed for 75 ns
* cascoded, so the current does not follow the supply through the pb diode
xmpo pbc nc VSS VSS sg13_lv_nmos w=35.4u l=1u ng=16
xmpc PB vbn pbc VSS sg13_lv_nmos w=64u l=1u ng=16
xmpd PB PB VDD VDD sg13_lv_pmos w=128u l=1u ng=16
xcpnb NB VSS cparasitic c=200f
xcppb PB VSS cparasitic c=200f

* cascode gate, 40 uA, so vbn is up within a few ns of pg and pb does not trail nb
xmvb vbn pg VDD VDD sg13_lv_pmos w=32u l=1u ng=4
xmvbd vbn vbn VSS VSS sg13_lv_nmos w=7u l=4u

* power down
xmoffc nc enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmoffd pg EN VDD VDD sg13_lv_pmos w=2u l=0.13u
xmoffa ad EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmoffn NB enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmoffp PB EN VDD VDD sg13_lv_pmos w=2u l=0.13u
xmoffv vbn enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* start-up, into nc while ok is low
xmsa sa enb VDD VDD sg13_lv_pmos w=4u l=0.13u
xmsb nc ok sa VDD sg13_lv_pmos w=4u l=1u

* level detector
* a half-scale replica of the core with its degeneration 20 % longer
* okn rises once the core current passes the replica's crossing, about 80 % of final
xmlp1 nr pg VDD VDD sg13_lv_pmos w=16u l=1u ng=2
xmln1 nr nr VSS VSS sg13_lv_nmos w=4u l=1u ng=2
xmlp2 okn pg VDD VDD sg13_lv_pmos w=16u l=1u ng=2
xmln2 okn nr rl VSS sg13_lv_nmos w=16u l=1u ng=8
xrl rl VSS VSS rppd w=1u l=20.8u b=0
xmloff nr enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmlokoff okn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* 0.1 uA from ibias holds okn low while the core is off
xmlsink okn IBIAS VSS VSS sg13_lv_nmos w=0.2u l=10u
* minimum inverters
xmokp okb okn VDD VDD sg13_lv_pmos w=1u l=0.13u
xmokn okb okn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmok2p ok okb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmok2n ok okb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ibias copy into a pmos diode, 10 uA
xmrn rn IBIAS VSS VSS sg13_lv_nmos w=2u l=1u
xmrsw pr EN rn VSS sg13_lv_nmos w=1u l=0.13u
xmrp pr pr VDD VDD sg13_lv_pmos w=8u l=1u
xmroff pr EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* supply reference
* current-mode bandgap, ptat from 1:8 pnps across r0 and ctat from vbe across r1
* branches of about 18 uA on 25 um^2 pnps, four times the current on a quarter of the emitter capacitance
* a single 32 um finger gave a tenth of the expected current, so the branches are fingered
* vref = r3 (vt ln 8 / r0 + vbe / r1), all rppd, so the sheet resistance cancels against the divider
xmb1 ba pgb VDD VDD sg13_lv_pmos w=32u l=1u ng=4
xmb2 bb pgb VDD VDD sg13_lv_pmos w=32u l=1u ng=4
xmb3 vref pgb VDD VDD sg13_lv_pmos w=32u l=1u ng=4
xq1 VSS VSS ba pnpMPA a=25p p=20u
xr1a ba VSS VSS rppd w=2u l=520u b=0
xr0 bb be VSS rppd w=2u l=52u b=0
xq2a VSS VSS be pnpMPA a=25p p=20u
xq2b VSS VSS be pnpMPA a=25p p=20u
xq2c VSS VSS be pnpMPA a=25p p=20u
xq2d VSS VSS be pnpMPA a=25p p=20u
xq2e VSS VSS be pnpMPA a=25p p=20u
xq2f VSS VSS be pnpMPA a=25p p=20u
xq2g VSS VSS be pnpMPA a=25p p=20u
xq2h VSS VSS be pnpMPA a=25p p=20u
xr1b bb VSS VSS rppd w=2u l=520u b=0
* r3 shortened 5 %, because vref rose 36 mV at the higher emitter density
xr3 vref VSS VSS rppd w=2u l=284.5u b=0
* 1 pF filters the branch current's overshoot while ba and bb charge, so vref comes from below and the comparator does not flip
xcvref vref VSS cap_cmim w=26u l=26u

* reference amplifier, holds bb at ba
xmbts bts EN VSS VSS sg13_lv_nmos w=4u l=0.13u
xmbt bt IBIAS bts VSS sg13_lv_nmos w=3.2u l=1u
* large pair, because its offset reaches the trip point about 8.5 times
xmba1 bd bb bt VSS sg13_lv_nmos w=32u l=4u ng=4
xmba2 pgb ba bt VSS sg13_lv_nmos w=32u l=4u ng=4
* short loads, because at l 4 their source-gate voltage left the pair in triode below 1.1 V at ss_cold
xmba3 bd bd VDD VDD sg13_lv_pmos w=16u l=1u ng=2
xmba4 pgb bd VDD VDD sg13_lv_pmos w=16u l=1u ng=2
xcpgb pgb VDD cap_cmim w=18u l=18u
* ba slower than bb, so the negative path of the loop leads below 0.5 V of supply, where it oscillated at ss with bcs passives
* 0.5 pF, because with 1 pF ba trailed bb by 200 ns and with 0.1 pF the loop overshot into a state with the pnps off
xcba ba VSS cap_cmim w=18u l=18u
* 0.2 pF, so bb does not lead ba while both charge and the amplifier does not throttle the start
* 0.15 pF delayed rdy by 20 ns at ss_cold and 0.25 pF by 37 ns
xcbb bb VSS cap_cmim w=12u l=12u
xmboffg pgb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmboffd bd EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* start-up, 40 nA from ibias always pulling pgb down
* a constant pull is used because a start-up switched by ba relaxed with the bandgap below 0.6 V at ss_cold
xmsud pgb IBIAS sds VSS sg13_lv_nmos w=0.16u l=20u
* kick, 20 uA from ibias on pgb while a half-branch copy is below 7 uA
* the copy must pass about 70 % of the final current, because at ba equal to bb with the pnps off the loop has no gain
xmbsp bsn pgb VDD VDD sg13_lv_pmos w=16u l=1u ng=2
xmbsn bsn IBIAS sds VSS sg13_lv_nmos w=1.4u l=1u
* holds bsn high while en is low, because floating at 0.63 V it drew 10 uA through the inverter below
xmbsoff bsn EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* minimum inverter
xmbip bso bsn VDD VDD sg13_lv_pmos w=1u l=0.13u
xmbin bso bsn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmbk pgb IBIAS bk VSS sg13_lv_nmos w=4u l=1u
xmbks bk bso sds VSS sg13_lv_nmos w=2u l=0.13u
* bandgap off while ba is below an nmos threshold, so a dead bandgap cannot pass for a good supply
xmsup1 sdn ba VDD VDD sg13_lv_pmos w=0.2u l=2u
xmsun1 sdn ba VSS VSS sg13_lv_nmos w=1u l=0.5u
xmsus sds EN VSS VSS sg13_lv_nmos w=4u l=0.13u

* coarse supply detector, holds rdy low below about 0.85 V while the bandgap has no headroom
xmcu cu cu VDD VDD sg13_lv_pmos w=4u l=1u
xrcu cu csw VSS rppd w=0.5u l=170u b=0
xmcsw csw EN VSS VSS sg13_lv_nmos w=1u l=0.13u
xmcup vok cu VDD VDD sg13_lv_pmos w=4u l=1u
xmcun vok IBIAS VSS VSS sg13_lv_nmos w=0.8u l=1u
xmcoffv vok enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xmvip vldb vok VDD VDD sg13_lv_pmos w=1u l=0.13u
xmvin vldb vok VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* reference guard, holds rdy low below about 0.90 to 1.03 V, where the bandgap amplifier has no headroom at ss
* a coarse trip like vok, but from a 1/2 pmos whose vsg carries most of the trip, so the bcs resistor moves it less
* with the resistor carrying most of it, as in vok, the trip spread 150 mV over the corners
xmgd gd gd VDD VDD sg13_lv_pmos w=1u l=2u
xrgd gd gsw VSS rppd w=0.5u l=92u b=0
xmgsw gsw EN VSS VSS sg13_lv_nmos w=1u l=0.13u
xmgm gok gd VDD VDD sg13_lv_pmos w=1u l=2u
xmgs gok IBIAS VSS VSS sg13_lv_nmos w=0.8u l=1u
xmgoff gok enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xmgip gokb gok VDD VDD sg13_lv_pmos w=1u l=0.13u
xmgin gokb gok VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* supply divider, tv at 0.85 and tap at 0.668 of the supply
xrtop VDD tv VSS rppd w=0.5u l=87.6u b=0
xrmid tv tap VSS rppd w=0.5u l=106.1u b=0
xrbot tap tsw VSS rppd w=0.5u l=389.9u b=0
xmtsw tsw EN VSS VSS sg13_lv_nmos w=4u l=0.13u

* headroom comparator, vcmp falls once the bandgap's pmos keep 0.15 of the supply
* the reference is read only then, because a starved bandgap gives a low vref that passes for a good supply
xmvt vt IBIAS bts VSS sg13_lv_nmos w=0.4u l=1u
xmv1 vd ba vt VSS sg13_lv_nmos w=4u l=1u
xmv2 vcmp tv vt VSS sg13_lv_nmos w=4u l=1u
xmv3 vd vd VDD VDD sg13_lv_pmos w=2u l=1u
xmv4 vcmp vd VDD VDD sg13_lv_pmos w=2u l=1u
xmvcoff vcmp EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* second stage against 1 uA from ibias, because vcmp falls only to the pair's source at ss_cold
xmv5 hok vcmp VDD VDD sg13_lv_pmos w=2u l=0.5u
xmv6 hok IBIAS VSS VSS sg13_lv_nmos w=0.2u l=1u
* minimum inverter
xmh4p hdb hok VDD VDD sg13_lv_pmos w=1u l=0.13u
xmh4n hdb hok VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* supply comparator, cmpo falls once tap passes vref
xmct ct IBIAS bts VSS sg13_lv_nmos w=1.6u l=1u
xmc1 cd vref ct VSS sg13_lv_nmos w=16u l=2u ng=2
xmc2 cmpo tap ct VSS sg13_lv_nmos w=16u l=2u ng=2
* loads at the old density, because with 4 um they starved the pair and read 0.74 V as a good supply at ff_hot
xmc3 cd cd VDD VDD sg13_lv_pmos w=16u l=2u ng=2
xmc4 cmpo cd VDD VDD sg13_lv_pmos w=16u l=2u ng=2
xmcoff cmpo EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* slows the hysteresis loop's regeneration to some tens of ns, so the simulator follows it
* 0.4 pF, because with 0.3 pF the slow ramp at ff_hot stopped at the snap with the time step too small
xccmpo cmpo VDD cap_cmim w=16u l=16u
* hysteresis, a bandgap copy of 0.3 uA into the tap, turned on gradually by cmpo itself
xmh1 hs pgb VDD VDD sg13_lv_pmos w=0.5u l=4u
xmh2 tap cmpo hs VDD sg13_lv_pmos w=0.5u l=1u
* second stage against 1 uA from ibias, because cmpo falls only to about 0.57 V at 125 C
xmc5 sok cmpo VDD VDD sg13_lv_pmos w=2u l=0.5u
xmc6 sok IBIAS VSS VSS sg13_lv_nmos w=0.2u l=1u
* 150 fF here and 100 fF on sokb, because without them half the mismatch samples at tt stopped at the snap with the time step too small
xcsok sok VSS cparasitic c=150f
* minimum inverter
xms2p sokb sok VDD VDD sg13_lv_pmos w=1u l=0.13u
xms2n sokb sok VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcsokb sokb VSS cparasitic c=100f

* ready delay, 10 uA from ibias into 1.05 pF
* the delay also covers the gm gate precharge on a supply ramp, where the detector trips 15 ns before the ramp ends
xmdly dly pr VDD VDD sg13_lv_pmos w=8u l=1u
xmdlyn dly okb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmdlys dly sokb VSS VSS sg13_lv_nmos w=2u l=0.13u
xmdlyv dly vldb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmdlyh dly hdb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmdlyb dly sdn VSS VSS sg13_lv_nmos w=1u l=0.13u
xmdlyk dly bso VSS VSS sg13_lv_nmos w=1u l=0.13u
xmdlyg dly gokb VSS VSS sg13_lv_nmos w=1u l=0.13u
xcdly dly VSS cap_cmim w=26u l=26u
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

* precharge timer, 10 uA from ibias into 2.1 pF once the level and coarse supply detectors read ok
* twice the ready delay, so that after en or a fast ramp the precharge still ends at rdy
* on a slow ramp it ends near 0.9 V instead, because its end at the supply detector's trip stopped the simulator
xmpt pt pr VDD VDD sg13_lv_pmos w=8u l=1u
xmptn pt okb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmptv pt vldb VSS VSS sg13_lv_nmos w=1u l=0.13u
xcpt pt VSS cap_cmim w=37u l=37u
* minimum inverters
xmpt1p ptb pt VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpt1n ptb pt VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmpt2p ptd ptb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpt2n ptd ptb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* gm gate precharge while en is high, rdy is low and the timer runs
* nor3, pmos tripled for the series stack
xmq1 qup RDY VDD VDD sg13_lv_pmos w=3u l=0.13u
xmq2 qup2 enb qup VDD sg13_lv_pmos w=3u l=0.13u
xmq5 PRE ptd qup2 VDD sg13_lv_pmos w=3u l=0.13u
xmq3 PRE RDY VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq4 PRE enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq6 PRE ptd VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* gate line of the precharge source, 32 units at 320 uA while pre is high
* pb itself slowed to 100 ns at ss_cold with the precharge source's 11 pF on it
* the source's gate is switched, because a switch in its drain had too little drive at ss_cold
xmqo PQ qn VSS VSS sg13_lv_nmos w=59.2u l=1u ng=32
xmqd PQ PQ VDD VDD sg13_lv_pmos w=256u l=1u ng=32
xmqoff PQ PRE VDD VDD sg13_lv_pmos w=2u l=0.13u
* minimum inverter
xmqip preb PRE VDD VDD sg13_lv_pmos w=1u l=0.13u
xmqin preb PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* qn is a diode fed by a copy of the core current, so the end of the precharge does not load nc
* the precharge's end then ran through at every slow-ramp sample, against 3 of 8 stops with qn switched onto nc
xmqcp qs pg VDD VDD sg13_lv_pmos w=32u l=1u ng=4
xmqcn qs PRE qn VSS sg13_lv_nmos w=4u l=0.13u
xmqcs qs preb qn VDD sg13_lv_pmos w=4u l=0.13u
xmqcd qn qn VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xmqgoff qn preb VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends flerm_bias
