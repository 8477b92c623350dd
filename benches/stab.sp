FLERM loop stability: Tian probes in the TIA outputs and the Gm common-mode loop, LO held
.param prf1=-300 prf2=-300 frf1=100e6 frf2=101e6 flo=97.5e6 flo2=97.5e6 loswitch=1 lostart=0 rfstart=0 acrf=0
.param lodc={vdd}
.param av=1 ai=0 side=-1 avg=0 aig=0
.include benches/fixture.inc
vsup vdd 0 {vdd}
ven en 0 {vdd}
vd5 d5 0 {vdd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vhalf half 0 0
xdut vdd 0 en ibias rfp rfn lop lon clk oap oan outp outn cms cmg
+ d0 d1 d2 d3 d4 d5 half cmp rdy flerm_analog
.include cells/flerm_analog.spice

* probes: series voltage into the load side, shunt current into it
vtp outp oap dc 0 ac {av}
vtn outn oan dc 0 ac {av*side}
itp 0 outp dc 0 ac {ai}
itn 0 outn dc 0 ac {ai*side}
vtg cmg cms dc 0 ac {avg}
itg 0 cmg dc 0 ac {aig}

.control
* differential loop
ac dec 20 1k 20g
alterparam av=0
alterparam ai=1
reset
ac dec 20 1k 20g
* common-mode loop
alterparam av=1
alterparam ai=0
alterparam side=1
reset
ac dec 20 1k 20g
alterparam av=0
alterparam ai=1
reset
ac dec 20 1k 20g
* gm common-mode loop
alterparam ai=0
alterparam avg=1
reset
ac dec 20 1k 20g
alterparam avg=0
alterparam aig=1
reset
ac dec 20 1k 20g

* loop gain from the two injections: zl = v1/i1, zo = v2/v1, t = a zl/(zl+zo)
let zl = ac1.v(outp) / (-ac1.i(vtp))
let zo = ac2.v(outp) / ac1.v(outp)
let tdm = (1 / ac1.v(outp) - 1 - zo / zl) * zl / (zl + zo)
let zl = ac3.v(outp) / (-ac3.i(vtp))
let zo = ac4.v(outp) / ac3.v(outp)
let tcm = (1 / ac3.v(outp) - 1 - zo / zl) * zl / (zl + zo)
let zl = ac5.v(cmg) / (-ac5.i(vtg))
let zo = ac6.v(cmg) / ac5.v(cmg)
let tgm = (1 / ac5.v(cmg) - 1 - zo / zl) * zl / (zl + zo)

let tdm_mag = mag(tdm)
let tdm_ph = ph(tdm) * 180 / pi
let tcm_mag = mag(tcm)
let tcm_ph = ph(tcm) * 180 / pi
let tgm_mag = mag(tgm)
let tgm_ph = ph(tgm) * 180 / pi
meas ac tia_ugf when tdm_mag=1 fall=1
meas ac tia_ph find tdm_ph at=tia_ugf
meas ac tia_cm_ugf when tcm_mag=1 fall=1
meas ac tia_cm_ph find tcm_ph at=tia_cm_ugf
meas ac gm_cm_ugf when tgm_mag=1 fall=1
meas ac gm_cm_ph find tgm_ph at=gm_cm_ugf
let tia_dc_db = db(tdm_mag[0])
let tia_cm_dc_db = db(tcm_mag[0])
let gm_cm_dc_db = db(tgm_mag[0])
* absolute phase at unity, taken as a lag in (-360, 0], so a loop of the wrong sign reads far below zero
let tia_pm_deg = 180 + tia_ph - 360 * (tia_ph gt 0)
let tia_cm_pm_deg = 180 + tia_cm_ph - 360 * (tia_cm_ph gt 0)
let gm_cm_pm_deg = 180 + gm_cm_ph - 360 * (gm_cm_ph gt 0)
print tia_dc_db tia_cm_dc_db gm_cm_dc_db tia_ugf tia_cm_ugf gm_cm_ugf
print tia_pm_deg tia_cm_pm_deg gm_cm_pm_deg
.endc
.end
