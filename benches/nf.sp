FLERM DSB noise figure at a 1 MHz IF, estimated from .noise with the LO held in each phase
* ngspice has no periodic noise analysis, so the running mixer is estimated from held phases:
*   F = [ sum_n (1/n^2) (Srf(n fLO - 1M) + Srf(n fLO + 1M)) + Sbb(1M) / G^2 ] / (2 Ssrc), n = 1 3 5 7
* Srf is the noise of the RF-side sources (source, shunt, Gm, bias, LO chain) referred to
* the source EMF with the quad held, the square-wave weight (2/(n pi))^2 taken relative to the
* fundamental's. Sbb is the output noise of the other sources (switches, op-amp, Rf, sinks, DAC, comparator, load)
* at 1 MHz with the summing nodes loaded by the running quad's impedance (rquad, noiseless), taken as
* 2 Ron plus the Gm stage's differential output impedance at fLO, which a second flerm_gm (xgmz)
* gives, with Ron from the drop across the conducting switches at 10 kHz in the same run. G = (2/pi) |H(fLO+1M)| |Zt(1M)| /
* |Zt(fLO+1M)| is the conversion gain from the source EMF, Ssrc = 4 k 290 K 100 ohm. Source and
* shunt are held at 290 K by the fixture; the average of both held phases is taken.
.param prf1=-300 prf2=-300 frf1=100e6 frf2=101e6 flo=97.5e6 flo2=97.5e6 loswitch=1 lostart=0 rfstart=0
.param lodc={vdd} rq=1e12 ainj=0 aron=0
.csparam flo_bench={flo}
.csparam vdd_bench={vdd}
.param acrf=1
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
xbias vdd 0 en ibias rdy nb pb pre pq flerm_bias
xgm vdd 0 rfp rfn xp xn cms cms nb pb pre pq flerm_gm
xlo vdd 0 en lop lon lo lob flerm_lo
xcore vdd 0 xp xn lo lob sump sumn outp outn outp outn nb pb flerm_core
xdac vdd 0 en d0 d1 d2 d3 d4 d5 half sump sumn nb pb ibias flerm_dac
* comparator powered from rdy, as in the ip
xcomp vdd 0 rdy clk outp outn cmp nb pb flerm_comp
* running quad seen from the summing nodes at the IF, noiseless
rquad sump sumn {rq} noisy=0
iinj sump sumn dc 0 ac {ainj}
* switch resistance probe, current through the conducting switches into the summing nodes
iron xn xp dc 0 ac {aron}

* gm output impedance: a copy on the same bias, inputs on the source network, outputs held at 0.33 V
xgmz vdd 0 rfzp rfzn xzp xzn cmsz cmsz nb pb pre pq flerm_gm
rrfzp rfzp 0 25
rrfzn rfzn 0 25
vxz xzmid 0 0.33
rxzp xzp xzmid 1meg noisy=0
rxzn xzn xzmid 1meg noisy=0
izinj xzp xzn dc 0 ac {ainj}
.control
set filetype=ascii
* every analysis finds its own operating point, so the sidebands are taken two to an analysis. the
* comparator's clock is held high, its latch in reset, because with it low the regenerating latch
* kept gmin stepping from the operating point and ngspice fell back to its transient op, about 15 s
* an analysis at ss_cold; reset undoes alter, so it follows every reset
alter @vclk[dc] = vdd_bench
* per-device listings at both folded sidebands of each harmonic, one analysis a pair, LO held in phase a
foreach n 1 3 5 7
  let fbelow = $n * flo_bench - 1e6
  let fabove = $n * flo_bench + 1e6
  noise v(outp,outn) vtone1 lin 2 $&fbelow $&fabove 1
  * a sweep of two points also makes an integrated-noise plot; the listing is the one before it
  setplot previous
  write rf_a_{$n}.raw
end
ac dec 100 500k 800meg
wrdata h_a.txt mag(v(outp,outn))

* transimpedance and the gm stage's output impedance
alterparam acrf=0
alterparam ainj=1
reset
alter @vclk[dc] = vdd_bench
ac dec 100 500k 800meg
wrdata zt_a.txt mag(v(outp,outn))
let zgmv = mag(v(xzp,xzn))
meas ac zgm find zgmv at=$&flo_bench
set zgmval = "$&zgm"

* switch resistance, the smaller drop on each side is the conducting switch
alterparam ainj=0
alterparam aron=1
reset
alter @vclk[dc] = vdd_bench
ac lin 1 10k 10k
let ron_p = min(mag(v(xp) - v(sump)), mag(v(xp) - v(sumn)))
let ron_n = min(mag(v(xn) - v(sumn)), mag(v(xn) - v(sump)))
let rqrun = $zgmval + ron_p + ron_n
print ron_p ron_n rqrun
set rqval = "$&rqrun"

* baseband noise with the running quad's impedance on the summing nodes
alterparam acrf=1
alterparam aron=0
alterparam rq=$rqval
reset
alter @vclk[dc] = vdd_bench
noise v(outp,outn) vtone1 lin 1 1meg 1meg 1
write bb_a.raw

* phase b. with the LO held this way gmin stepping still failed at ss_cold, about 10 s before the
* transient op, so these analyses go to the transient op at once (ngspice's default ramp, 100 ns
* steps for 10 us); at tt and ff_hot, where gmin stepping found most of them in about 2 s, that
* costs more
alterparam rq=1e12
alterparam lodc=0
reset
alter @vclk[dc] = vdd_bench
optran 0 0 0 100n 10u 0
foreach n 1 3 5 7
  let fbelow = $n * flo_bench - 1e6
  let fabove = $n * flo_bench + 1e6
  noise v(outp,outn) vtone1 lin 2 $&fbelow $&fabove 1
  * a sweep of two points also makes an integrated-noise plot; the listing is the one before it
  setplot previous
  write rf_b_{$n}.raw
end
alterparam rq=$rqval
reset
alter @vclk[dc] = vdd_bench
optran 0 0 0 100n 10u 0
noise v(outp,outn) vtone1 lin 1 1meg 1meg 1
write bb_b.raw
.endc
.end
