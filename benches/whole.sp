FLERM whole circuit: enable, calibration by the search logic, then conversion gain at 100 MHz
.param prf1=-30 prf2=-300 frf1=100e6 frf2=101e6 flo=97.5e6 flo2=97.5e6 loswitch=1 lodc=0 lostart=0 acrf=0
* rf quiet until the search is done
.param rfstart=1.2u
.csparam vdd_bench={vdd}
.include benches/fixture.inc
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 101n {vdd})
xdut vdd 0 en ibias rfp rfn lop lon clk outp outn done flerm
.include cells/flerm.spice
.include cells/flerm_analog.spice
* reltol of 1e-3 gave the gain bench's figure to 0.001 dB against 1e-4
.option reltol=1e-3
.save v(outp) v(outn) v(rfp) v(rfn) v(done) v(vdd)
.save v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
.control
* the gain moves with the largest step, by 0.033 dB at 0.2 ns against a fixed 50 ps step and by
* 0.007 dB at 0.1 ns, so the step is held to 0.1 ns
* 10 ns past the gain window, which ends at 1.75 us
tran 0.1n 1.76u
meas tran tdone when v(done)=0.5 rise=1
meas tran offset_trim avg v(outp) from=1.1u to=1.2u
meas tran offset_trimn avg v(outn) from=1.1u to=1.2u
let offset_mv = abs(offset_trim - offset_trimn) * 1000
print offset_mv
* done must stand before the tone starts
meas tran donelevel find v(done) at=1.2u
let done = donelevel gt 0.5 * vdd_bench
print done

* dac inputs for the trim code, which the post reads
wrdata code.txt v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) v(vdd)

* no waves, and so no gain, unless the search finished
if done
  wrdata waves.txt v(outp)-v(outn) v(rfp)-v(rfn)
else
  echo calibration did not finish, no gain is taken
end
.endc
.end
