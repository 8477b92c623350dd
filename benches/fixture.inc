* rf: two tones in one emf behind 100 ohm differential, split about ground as by a centre-tapped balun
.param asrc1={sqrt(800*pow(10,(prf1-30)/10))} asrc2={sqrt(800*pow(10,(prf2-30)/10))}
vtone1 rfemf rfmid dc 0 sin(0 {asrc1} {frf1} {rfstart}) ac {acrf}
vtone2 rfmid 0 dc 0 sin(0 {asrc2} {frf2} {rfstart})
esrcp rfsp 0 rfemf 0 0.5
esrcn 0 rfsn rfemf 0 0.5
* source and shunt at 290 k, whatever the corner
rsrcp rfsp rfp 50 temp=16.85
rsrcn rfsn rfn 50 temp=16.85
rshunt rfp rfn 100 temp=16.85

* lo: 50 ohm each side, 100 ps edges, flo then flo2 from loswitch on
.param locycles={floor((loswitch-lostart)*flo+0.5)}
vlop lopa 0 dc {lodc} pulse(0 {vdd} {lostart} 100p 100p {0.5/flo-100p} {1/flo} {locycles})
vlop2 lops lopa dc 0 pulse(0 {vdd} {loswitch} 100p 100p {0.5/flo2-100p} {1/flo2})
vlon lona 0 dc {vdd-lodc} pulse({vdd} 0 {lostart} 100p 100p {0.5/flo-100p} {1/flo} {locycles})
vlon2 lons lona dc 0 pulse(0 {-vdd} {loswitch} 100p 100p {0.5/flo2-100p} {1/flo2})
rlop lops lop 50
rlon lons lon 50

* bias current and calibration clock
ibias 0 ibias 50u
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 50

* baseband load
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 10k
