rodeye-pair adaptation high-pass corner at 100 pA and 30 pA

.include include/supply.inc
.include include/pins_idle.inc
.include include/dut.inc
.option method=gear reltol=1e-4 itl1=500

* Photodiodes, 0.5 pF, pixel A driven, both lit alike
ipa pd_a 0 100p ac 1p
cpa pd_a 0 0.5p
ipb pd_b 0 100p
cpb pd_b 0 0.5p

.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale

foreach light 100p 30p
  alter ipa dc=$light
  alter ipb dc=$light
  op
  print v(out_a) v(out_b) v(xdut.xopen.xcore.pix_a)
  ac dec 20 1m 100k
  wrdata adaptation_{$light}.txt v(out_a)
end
.endc
.end
