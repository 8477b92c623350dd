FLERM output offset before and after trim, supply ramp with EN tied high, LO at 100 MHz
.param prf1=-300 prf2=-300 frf1=100e6 frf2=101e6 flo=100e6 flo2=100e6 loswitch=1 lodc=0 lostart=0 rfstart=0 acrf=0
.include benches/fixture.inc
vsup vdd 0 pwl(0 0 0.2u {vdd})
ven en vdd 0
xdut vdd 0 en ibias rfp rfn lop lon clk outp outn done flerm
.include cells/flerm.spice
.include cells/flerm_analog.spice
* reltol of 1e-3 moved the offsets by under 0.01 mV against 1e-4 and runs 2.7 times faster
.option reltol=1e-3
.save v(outp) v(outn) v(done) v(xdut.half)
.control
tran 0.1n 1.6u
meas tran tdone when v(done)=0.5 rise=1
meas tran tstart when v(xdut.half)=0.5 rise=1
* pre-trim level: code 100000 settled, just before the first decision
let tpre1 = tstart + 30n
let tpre2 = tstart + 48n
meas tran prep avg v(outp) from=$&tpre1 to=$&tpre2
meas tran pren avg v(outn) from=$&tpre1 to=$&tpre2
let tpost1 = tdone + 100n
let tpost2 = tdone + 300n
meas tran postp avg v(outp) from=$&tpost1 to=$&tpost2
meas tran postn avg v(outn) from=$&tpost1 to=$&tpost2
let offset_pre_mv = abs(prep - pren) * 1000
let offset_mv = abs(postp - postn) * 1000
print offset_pre_mv offset_mv
.endc
.end
