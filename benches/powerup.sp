rodeye-pair settling of the output offset after power-up at 1 nA uniform light

* Supply and reference current, ramped from 0 in 1 ms. The reference ramps with the supply,
* since it cannot deliver its 20 nA with no supply.
vdd vdd 0 pwl(0 0 1m {vdd})
vss vss 0 0
iref vdd iref pwl(0 0 1m 20n)
rref vdd iref 5g

.include include/pins_idle.inc
.include include/dut.inc
.option method=gear reltol=1e-4 itl1=500

ipa pd_a 0 1n
cpa pd_a 0 0.5p
ipb pd_b 0 1n
cpb pd_b 0 0.5p

* A quantity is taken as settled once it stays within 0.2 mV of its value at the end of the
* run. The tail_drift figures, changes over the run's last quarter, show whether the run was
* long enough for that. Without mismatch the two pixels move together, so the bench also
* prints when each output settles.
.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and a failed operating
* point at zero supply must stop the run like any other.
optran 1 1 1 0 0 0
save v(out_a) v(out_b) v(xdut.xopen.xcore.xpa_fb) v(xdut.xopen.xcore.xpb_fb)

* Steps of at most 5 ms once the ramp is over, fine beside settling of tens of seconds
tran 10u 600 0 5m
let offset = v(out_a) - v(out_b)
meas tran final_offset find offset at=600
meas tran quarter_offset find offset at=450
meas tran final_a find v(out_a) at=600
meas tran final_b find v(out_b) at=600
meas tran quarter_a find v(out_a) at=450
meas tran quarter_b find v(out_b) at=450

* Last time each error leaves the 0.2 mV band, zero if it never leaves it
let error = abs(offset - final_offset)
let error_a = abs(v(out_a) - final_a)
let error_b = abs(v(out_b) - final_b)
let settle_s = 0
let settle_a_s = 0
let settle_b_s = 0
if vecmax(error) gt 0.2m
  meas tran last_out when error=0.2m cross=last
  let settle_s = last_out
end
if vecmax(error_a) gt 0.2m
  meas tran last_out_a when error_a=0.2m cross=last
  let settle_a_s = last_out_a
end
if vecmax(error_b) gt 0.2m
  meas tran last_out_b when error_b=0.2m cross=last
  let settle_b_s = last_out_b
end

let final_offset_mv = 1000 * final_offset
let peak_offset_mv = 1000 * vecmax(abs(offset))
let tail_drift_mv = 1000 * (final_offset - quarter_offset)
let tail_drift_a_mv = 1000 * (final_a - quarter_a)
let tail_drift_b_mv = 1000 * (final_b - quarter_b)
echo "settle_s = $&settle_s"
echo "settle_a_s = $&settle_a_s"
echo "settle_b_s = $&settle_b_s"
echo "final_offset_mv = $&final_offset_mv"
echo "peak_offset_mv = $&peak_offset_mv"
echo "tail_drift_mv = $&tail_drift_mv"
echo "tail_drift_a_mv = $&tail_drift_a_mv"
echo "tail_drift_b_mv = $&tail_drift_b_mv"
set wr_vecnames
set wr_singlescale
wrdata powerup.txt v(out_a) v(out_b) v(xdut.xopen.xcore.xpa_fb) v(xdut.xopen.xcore.xpb_fb)
.endc
.end
