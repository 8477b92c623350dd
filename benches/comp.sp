FLERM comparator input offset by a ten-step binary search, inputs from the TIA's output impedance
.param rsrc=100
.param span=16m steps=10 tfirst=300.5n
.csparam vdd_bench={vdd}
.csparam span_bench={span}
.csparam steps_bench={steps}
.csparam range_bench={span * (1 - pow(0.5, steps))}
.csparam tfirst_bench={tfirst}
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 10n 0 10.1n {vdd})
ibias 0 ibias 50u
xbias vdd 0 en ibias rdy nb pb pre pq flerm_bias
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 50
xcomp vdd 0 rdy clk inp inn q nb pb flerm_comp

* search: after decision k the input moves by span/2^(k+1) against the decision, in a 10 ns window
* starting 10 ns after the clock falls, so the inputs have settled by the next decision
vwin win 0 pulse(0 1 {tfirst + 10n} 1n 1n 9n 100n {steps})
cstate state 0 1p
bstate 0 state i = 1p * v(win) / 10n * {span} * exp(-0.6931472 * (floor((time - {tfirst}) / 100n) + 1))
+ * (v(q) > 0.5 * {vdd} ? -1 : 1)
rstate state 0 1g

* source: output common mode at vdd/2 behind the TIA's output impedance, the output's own load
esrcp srcp 0 vol = {0.5 * vdd} + 0.5 * v(state)
esrcn srcn 0 vol = {0.5 * vdd} - 0.5 * v(state)
rsrcp srcp inp {rsrc}
rsrcn srcn inn {rsrc}
cloadp inp 0 2p
cloadn inn 0 2p
rload inp inn 10k

.save v(state) v(q) v(clk) v(inp) v(inn) v(rdy)
.control
let tend = tfirst_bench + steps_bench * 100n
tran 0.2n $&tend
meas tran trdy when v(rdy)=0.5 rise=1
* input at the pins once the last step has settled, 1 ns before the decision that would follow
let tread = tend - 1n
meas tran inp_end find v(inp) at=$&tread
meas tran inn_end find v(inn) at=$&tread
* the search covers +/- range_mv at the source, so a threshold near its edge is out of range
let threshold_mv = (inp_end - inn_end) * 1000
let offset_mv = abs(threshold_mv)
let range_mv = range_bench * 1000
print trdy threshold_mv offset_mv range_mv
.endc
.end
