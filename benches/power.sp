FLERM supply power with an 860 MHz LO after calibration at 100 MHz
.param prf1=-300 prf2=-300 frf1=100e6 frf2=101e6 flo=100e6 flo2=860e6 loswitch=1.2u lodc=0 lostart=0 rfstart=0 acrf=0
.include benches/fixture.inc
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 101n {vdd})
xdut vdd 0 en ibias rfp rfn lop lon clk outp outn done flerm
.include cells/flerm.spice
.include cells/flerm_analog.spice
.option reltol=1e-3
* steps of up to 0.5 ns moved the power by 0.006 mW and the power-down current by 0.5 % against a fixed 50 ps step
.save i(vsup) v(done) v(ibias) v(vdd)
.control
tran 0.5n 1.4u
meas tran idown avg i(vsup) from=20n to=90n
meas tran irun avg i(vsup) from=1.3u to=1.4u
meas tran vsupply avg v(vdd) from=1.3u to=1.4u
meas tran vbias avg v(ibias) from=1.3u to=1.4u
meas tran donelevel find v(done) at=1.2u
let calibrated = donelevel gt 0.5 * vsupply
let pd_ua = -idown * 1e6
print calibrated pd_ua
* the bias pin's 50 uA is drawn from the bench, so it counts
if calibrated
  let power_mw = (-irun * vsupply + 50u * vbias) * 1000
  print power_mw
else
  echo the search had not finished before the lo switched, no power is taken
end
.endc
.end
