FLERM ready under a 1 ms supply ramp with EN tied high: supply at RDY, bias and DAC currents at RDY, RDY edges
vsup vdd 0 pwl(0 0 1m {vdd})
ibias 0 ibias 50u
xbias vdd 0 vdd ibias rdy nb pb pre pq flerm_bias

* code 000000 with both summing nodes held at 0.32 V
vsp sp 0 0.32
vsn sn 0 0.32
xdac vdd 0 vdd 0 0 0 0 0 0 0 sp sn nb pb ibias flerm_dac

* bias line loads, 0.6 V across each
vsnb nbsense 0 0.6
xsnb nbsense nb 0 0 sg13_lv_nmos w=8u l=1u ng=4
vspb vdd pbsense 0.6
xspb pbsense pb vdd vdd sg13_lv_pmos w=32u l=1u ng=4

* reltol of 1e-3, as in the other transient decks, lets the simulator through the detector's snap
.option reltol=1e-3
.control
tran 1u 1m 0 1u
* rdy counts as high above half the supply, once the supply is above 0.1 V
let high = (v(rdy) gt 0.5 * v(vdd)) * (v(vdd) gt 0.1)
let count = length(high)
let rises = high[1,count-1] gt high[0,count-2]
let rdy_edges = mean(rises) * (count - 1)
let falls = high[0,count-2] gt high[1,count-1]
let rdy_falls = mean(falls) * (count - 1)
meas tran trdy when high=0.5 rise=1
meas tran vdd_at_rdy find v(vdd) at=trdy
let idac = i(vsn) - i(vsp)
meas tran idac_at_rdy find idac at=trdy
meas tran idac_final find idac at=1m
meas tran inb_at_rdy find i(vsnb) at=trdy
meas tran inb_final find i(vsnb) at=1m
meas tran ipb_at_rdy find i(vspb) at=trdy
meas tran ipb_final find i(vspb) at=1m
let dac_ratio_at_rdy = idac_at_rdy / idac_final
let nb_ratio_at_rdy = inb_at_rdy / inb_final
let pb_ratio_at_rdy = ipb_at_rdy / ipb_final
print vdd_at_rdy dac_ratio_at_rdy nb_ratio_at_rdy pb_ratio_at_rdy rdy_edges rdy_falls
.endc
.end
