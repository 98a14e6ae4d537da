* Whole-circuit trim under trim_ctrl at 1 nA uniform light, with its measures

* ngspice cuts trtol to 1 for every device once XSPICE parts are present, which triples the
* time points of the clocked runs. xtrtol keeps the default of 7.
* Keep gear integration. Trapezoidal integration takes about a fifth fewer time points, but one
* ss_cold mismatch sample stopped on it with "timestep too small" at a comparator clock edge.
.option method=gear reltol=1e-4 itl1=500 xtrtol=7

.include trim_stimulus.inc

* The trim ends near 7.45 ms. The offset is read at the end of the wait, with the DAC at code 16,
* and again after done with the trimmed code in place.
.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0
save v(out_a) v(out_b) v(done) v(fault) v(code4) v(code3) v(code2) v(code1) v(code0) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* The clock edges set the step. A step limit of 10 us only added points between them.
tran 10u 8m 0 50u

* Waveforms for the datasheet's trim plot
set wr_vecnames
set wr_singlescale
wrdata trim.txt v(out_a) v(out_b) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done)
let difference = v(out_a) - v(out_b)
meas tran offset16 avg difference from=1.1m to=1.2m
meas tran residual avg difference from=7.6m to=8m
meas tran done_at when v(done)=0.6 rise=1
meas tran faulted find v(fault) at=7.9m
.include trim_code.inc
let residual_mv = 1000 * abs(residual)
let offset16_mv = 1000 * offset16
let fault_flag = faulted gt 0.6
echo "fault = $&fault_flag"
echo "offset16_mv = $&offset16_mv"
let done_ms = 1000 * done_at
echo "done_ms = $&done_ms"
echo "residual_mv = $&residual_mv"
.endc
