FLERM IIP3, two -15 dBm tones at 100 and 101 MHz, code held at mid-scale
.param prf1=-15 prf2=-15 frf1=100e6 frf2=101e6 flo=97.5e6 flo2=97.5e6 loswitch=1 lodc=0 lostart=0 rfstart=0 acrf=0
.include benches/fixture.inc
.include benches/dut_held.inc
.save v(outp) v(outn) v(rfp) v(rfn) v(vdd)
.control
* a largest step of 200 ps moved IIP3 by +0.07 to +0.09 dB and the gain by -0.03 dB against a fixed 50 ps
* step at every corner, and cut each run by about 30 %
tran 50p 2.5u 0.45u 200p
wrdata waves.txt v(outp)-v(outn) v(rfp)-v(rfn) v(outp) v(outn) v(vdd)
.endc
.end
