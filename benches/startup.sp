FLERM start-up of the outputs and the Gm gate bias: supply ramp with EN high, then EN rising on a steady supply
.param prf1=-300 prf2=-300 frf1=100e6 frf2=101e6 flo=97.5e6 flo2=97.5e6 loswitch=1 lodc=0 lostart=0 rfstart=0 acrf=0
.param enstep=0
.include benches/fixture.inc
* enstep 0: supply ramps to 200 ns with EN tied to it; enstep 1: EN rises at 100 ns
vsup vdd 0 pwl(0 {vdd*enstep} 200n {vdd})
ven en vdd pwl(0 {-vdd*enstep} 100n {-vdd*enstep} 101n 0)
vd5 d5 0 {vdd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vhalf half 0 0
xdut vdd 0 en ibias rfp rfn lop lon clk outp outn outp outn cms cms
+ d0 d1 d2 d3 d4 d5 half cmp rdy flerm_analog
.include cells/flerm_analog.spice
* reltol of 1e-3 and steps of up to 1 ns moved the settling times by 0.1 ns against 1e-4 and a fixed 50 ps step
.option reltol=1e-3
.save v(outp) v(outn) v(rdy) v(xdut.xgm.vg) v(xdut.xgm.gp) v(xdut.xgm.gn)
.control
tran 1n 700n
wrdata ramp.txt v(outp) v(outn) v(rdy) v(xdut.xgm.vg) v(xdut.xgm.gp) v(xdut.xgm.gn)
alterparam enstep=1
reset
tran 1n 700n
wrdata enable.txt v(outp) v(outn) v(rdy) v(xdut.xgm.vg) v(xdut.xgm.gp) v(xdut.xgm.gn)
.endc
.end
