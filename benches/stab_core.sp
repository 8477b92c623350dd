FLERM core TIA differential loop: Tian probes at the op-amp outputs, LO held, Gm output stood in by its drain network
.param av=1 ai=0

vsup vdd 0 {vdd}
xdut vdd 0 xp xn lo lob sump sumn oap oan outp outn nb pb flerm_core

* lo held high, lob low, through the on-resistance of flerm_lo's output stage (tt .op)
vlo lohigh 0 {vdd}
rlo lohigh lo 20
vlob loblow 0 0
rlob loblow lob 14

* gm output: cc into the drain node, whose resistance and capacitance come from an .ac of flerm_gm
xccp dp xp cap_cmim w=70u l=70u m=8
xccn dn xn cap_cmim w=70u l=70u m=8
.include benches/gm_standin.inc

* bias diodes as in flerm_bias
inb vdd nb 40u
xnb nb nb 0 0 sg13_lv_nmos w=8u l=1u ng=4
ipb pb 0 40u
xpb pb pb vdd vdd sg13_lv_pmos w=32u l=1u ng=4

* baseband load
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 10k

* probes: series voltage into the load side, shunt current into it
vtp outp oap dc 0 ac {av}
vtn outn oan dc 0 ac {-av}
itp 0 outp dc 0 ac {ai}
itn 0 outn dc 0 ac {-ai}

.control
ac dec 40 1k 20g
alterparam av=0
alterparam ai=1
reset
ac dec 40 1k 20g

* loop gain from the two injections: zl = v1/i1, zo = v2/v1, t = a zl/(zl+zo)
let zl = ac1.v(outp) / (-ac1.i(vtp))
let zo = ac2.v(outp) / ac1.v(outp)
let tdm = (1 / ac1.v(outp) - 1 - zo / zl) * zl / (zl + zo)
let tdm_mag = mag(tdm)
let tdm_ph = ph(tdm) * 180 / pi
meas ac tia_ugf when tdm_mag=1 fall=1
meas ac tia_ph find tdm_ph at=tia_ugf
let tia_dc_db = db(tdm_mag[0])

* absolute phase at unity, taken as a lag in (-360, 0], so a loop of the wrong sign reads far below zero
let tia_pm_deg = 180 + tia_ph - 360 * (tia_ph gt 0)
print tia_dc_db tia_ugf tia_ph
print tia_pm_deg
.endc
.end
