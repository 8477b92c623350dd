FLERM trim range at the output, codes forced at the DAC, LO running
.param prf1=-300 prf2=-300 frf1=100e6 frf2=101e6 flo=97.5e6 flo2=97.5e6 loswitch=1 lodc=0 lostart=0 rfstart=0 acrf=0
.include benches/fixture.inc
vsup vdd 0 {vdd}
ven en 0 {vdd}
* code 000000 to 300 ns, 111111 to 500 ns, 011111 to 700 ns, 100000 to 900 ns
vd5 d5 0 pwl(0 0 300n 0 301n {vdd} 500n {vdd} 501n 0 700n 0 701n {vdd})
vd4 d4 0 pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
vd3 d3 0 pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
vd2 d2 0 pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
vd1 d1 0 pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
vd0 d0 0 pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
vhalf half 0 0
xdut vdd 0 en ibias rfp rfn lop lon clk outp outn outp outn cms cms
+ d0 d1 d2 d3 d4 d5 half cmp rdy flerm_analog
.include cells/flerm_analog.spice
* steps of up to 1 ns moved the range by under 0.01 mV against a fixed 50 ps step
.option reltol=1e-3
.save v(outp) v(outn)
.control
tran 1n 900n
meas tran lowp avg v(outp) from=200n to=300n
meas tran lown avg v(outn) from=200n to=300n
meas tran highp avg v(outp) from=400n to=500n
meas tran highn avg v(outn) from=400n to=500n
meas tran belowp avg v(outp) from=600n to=700n
meas tran belown avg v(outn) from=600n to=700n
meas tran abovep avg v(outp) from=800n to=900n
meas tran aboven avg v(outn) from=800n to=900n
let middle = ((belowp - belown) + (abovep - aboven)) / 2
let range_pos_mv = ((lowp - lown) - middle) * 1000
let range_neg_mv = (middle - (highp - highn)) * 1000
let range_mv = min(range_pos_mv, range_neg_mv)
let msb_step_mv = ((belowp - belown) - (abovep - aboven)) * 1000
print range_pos_mv range_neg_mv range_mv msb_step_mv
.endc
.end
