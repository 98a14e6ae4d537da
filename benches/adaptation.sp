rodeye-pair adaptation high-pass corner at 1 nA

.include include/supply.inc
.include include/pins_idle.inc
.include include/dut.inc
.option method=gear reltol=1e-4 itl1=500

* Photodiodes, 1 nA and 0.5 pF, pixel A driven
ipa pd_a 0 1n ac 1p
cpa pd_a 0 0.5p
ipb pd_b 0 1n
cpb pd_b 0 0.5p

.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale
op
print v(out_a) v(out_b) v(xdut.xopen.xcore.xpa_fb)
ac dec 20 1m 100k
wrdata adaptation.txt v(out_a)
.endc
.end
