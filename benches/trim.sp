rodeye-pair whole-circuit trim under trim_ctrl at 1 nA uniform light

.include include/supply.inc
.include include/dut.inc
.include include/trim_logic.inc
* ngspice cuts trtol to 1 for every device once XSPICE parts are present, which triples the
* time points of the clocked runs. xtrtol keeps the default of 7.
.option method=gear reltol=1e-4 itl1=500 xtrtol=7

.include include/trim_stimulus.inc

* The trim ends near 9.35 ms. The offset is read at the end of the wait, with the DAC at code 16,
* and again after done with the trimmed code in place.
.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0
save v(out_a) v(out_b) v(done) v(fault) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10u 10m 0 10u
let difference = v(out_a) - v(out_b)
meas tran offset16 avg difference from=1.1m to=1.2m
meas tran residual avg difference from=9.6m to=10m
meas tran done_at when v(done)=0.6 rise=1
meas tran b4 find v(code4) at=9.9m
meas tran b3 find v(code3) at=9.9m
meas tran b2 find v(code2) at=9.9m
meas tran b1 find v(code1) at=9.9m
meas tran b0 find v(code0) at=9.9m
meas tran faulted find v(fault) at=9.9m
let code = 16 * (b4 gt 0.6) + 8 * (b3 gt 0.6) + 4 * (b2 gt 0.6) + 2 * (b1 gt 0.6) + (b0 gt 0.6)
let residual_mv = 1000 * abs(residual)
let offset16_mv = 1000 * offset16
let fault_flag = faulted gt 0.6
echo "code = $&code"
echo "fault = $&fault_flag"
echo "offset16_mv = $&offset16_mv"
let done_ms = 1000 * done_at
echo "done_ms = $&done_ms"
echo "residual_mv = $&residual_mv"
.endc
.end
