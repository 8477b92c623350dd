FLERM conversion gain, 100 MHz to 2.5 MHz, code held at mid-scale
.param prf1=-30 prf2=-300 frf1=100e6 frf2=101e6 flo=97.5e6 flo2=97.5e6 loswitch=1 lodc=0 lostart=0 rfstart=0 acrf=0
.include benches/fixture.inc
.include benches/dut_held.inc
.option reltol=1e-3
.save v(outp) v(outn) v(rfp) v(rfn)
.control
tran 50p 1.3u 0.45u 50p
wrdata waves.txt v(outp)-v(outn) v(rfp)-v(rfn)
.endc
.end
