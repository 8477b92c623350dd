FLERM output offset before and after trim, supply ramp with EN tied high, LO at 100 MHz
.param prf1=-300 prf2=-300 frf1=100e6 frf2=101e6 flo=100e6 flo2=100e6 loswitch=1 lodc=0 lostart=0 rfstart=0 acrf=0
.include benches/fixture.inc
vsup vdd 0 pwl(0 0 0.1u {vdd})
ven en vdd 0
xdut vdd 0 en ibias rfp rfn lop lon clk outp outn done flerm
.include cells/flerm.spice
.include cells/flerm_analog.spice
* reltol of 1e-3 moved the offsets by under 0.01 mV against 1e-4 and runs 2.7 times faster
.option reltol=1e-3
.save v(outp) v(outn) v(done) v(xdut.half) v(xdut.rdy) v(clk) v(vdd)
.save v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
.control
* steps of up to 0.5 ns moved the pre-trim offset by at most 0.09 mV and the trimmed offset by
* under 0.01 mV against 0.1 ns, with the same codes
* the run stops once the post-trim window is over, 200 ns after done, or at 2 us
stop when v(done) > 0.6
tran 0.5n 2u
delete all
let tdone_seen = time[length(time) - 1]
let tend = tdone_seen + 205n
stop when time > $&tend
resume

* rdy's rise, printed to show that the search starts after the ramp
meas tran trdy when v(xdut.rdy)=0.5 rise=1
meas tran tdone when v(done)=0.5 rise=1
meas tran tstart when v(xdut.half)=0.5 rise=1
* pre-trim level: the resting code 100000, settled since rdy, over the four lo periods before half rises
let tpre1 = tstart - 42n
let tpre2 = tstart - 2n
meas tran prep avg v(outp) from=$&tpre1 to=$&tpre2
meas tran pren avg v(outn) from=$&tpre1 to=$&tpre2
* 100 ns moved the trimmed offset by under 0.001 mV against 200 ns
let tpost1 = tdone + 100n
let tpost2 = tdone + 200n
meas tran postp avg v(outp) from=$&tpost1 to=$&tpost2
meas tran postn avg v(outn) from=$&tpost1 to=$&tpost2
let offset_pre_mv = abs(prep - pren) * 1000
let offset_mv = abs(postp - postn) * 1000
print offset_pre_mv offset_mv

print trdy

* output, clock and half for settle_mv, which the post takes from the six decisions, and the
* dac inputs for the trim code
let out_diff = v(outp) - v(outn)
wrdata search.txt out_diff v(clk) v(xdut.half) v(vdd)
wrdata code.txt v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) v(vdd)
.endc
.end
