rodeye-pair drift of the trimmed offset from 0 to 70 C, trimmed at 27 C and held through the fuse path

.include include/supply.inc
.include include/dut.inc
.include build/logic/trim_logic_verilator.inc
* ngspice cuts trtol to 1 for every device once XSPICE parts are present, which triples the
* time points of the clocked runs. xtrtol keeps the default of 7.
* Gear integration as in the trim bench, see include/trim_run.inc.
.option method=gear reltol=1e-4 itl1=500 xtrtol=7

.include include/trim_stimulus.inc

.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0

* Trim at 27 C
option temp=27
save v(out_a) v(out_b) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd)
tran 10u 8m 0 50u
.include include/trim_code.inc
meas tran vsup find v(vdd) at=7.9m

* Hold the code through the fuse path. Each temperature is a new analysis, which restarts
* the logic (the Verilator build, since an Icarus design cannot restart). The co-simulation
* sees only input changes, so use_fuse and the fuse inputs rise 0.1 ms into each analysis.
let f4 = vsup * (b4 gt 0.6)
let f3 = vsup * (b3 gt 0.6)
let f2 = vsup * (b2 gt 0.6)
let f1 = vsup * (b1 gt 0.6)
let f0 = vsup * (b0 gt 0.6)
set supply = "$&vsup"
alter @vuse[pwl] = [ 0 0 0.1m 0 0.1001m $supply ]
alter @vfuse4[pwl] = [ 0 0 0.1m 0 0.1001m $&f4 ]
alter @vfuse3[pwl] = [ 0 0 0.1m 0 0.1001m $&f3 ]
alter @vfuse2[pwl] = [ 0 0 0.1m 0 0.1001m $&f2 ]
alter @vfuse1[pwl] = [ 0 0 0.1m 0 0.1001m $&f1 ]
alter @vfuse0[pwl] = [ 0 0 0.1m 0 0.1001m $&f0 ]

set worst_value = 0
foreach celsius 0 27 70
  option temp=$celsius
  tran 10u 2m 0 50u
  let difference = v(out_a) - v(out_b)
  meas tran held avg difference from=1.5m to=2m
  let held_mv = 1000 * held
  echo "held_mv = $&held_mv"
  let size = abs(held_mv)
  if size gt $worst_value
    set worst_value = "$&size"
  end
end
echo "worst_mv = $worst_value"
.endc
.end
