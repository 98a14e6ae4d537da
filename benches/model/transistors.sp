rodeye-pair runs that the model's parameters are fitted to, at one corner

* rodeye/model_bench.py puts the corner's header, the cells, the pair's top level, the supply
* and the idle pins ahead of this body.
xdut vdd vss iref pd_a pd_b out_a out_b cmp_clk swap half trim4 trim3 trim2 trim1 trim0 cmp_out rodeye_pair
.nodeset v(xdut.xopen.xcmp.q)=0 v(xdut.xopen.xcmp.q_b)={vdd}
.nodeset v(xdut.xopen.xcore.pix_a)=0.5 v(xdut.xopen.xcore.pix_b)=0.5
.option method=gear reltol=1e-4 itl1=500

* The step is that of the step bench. Operating points and AC take the DC value.
ipa pd_a 0 dc 1n ac 1p pwl(0 1n 5m 1n 5.01m 1.1n)
cpa pd_a 0 0.5p
ipb pd_b 0 dc 1n pwl(0 1n 5m 1n 5.01m 1.1n)
cpb pd_b 0 0.5p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0

* Levels at 1 nA, code 15
op
let vsup = v(vdd)
set supply = "$&vsup"
let level = v(xdut.xopen.xcore.pix_a)
let offset_a = v(out_a) - v(xdut.xopen.xcore.pix_a)
let offset_b = v(out_b) - v(xdut.xopen.xcore.pix_b)
let common = v(out_b)
let mid = v(out_a) - v(out_b)
echo "fit_level_v = $&level"
echo "fit_offset_a_v = $&offset_a"
echo "fit_offset_b_v = $&offset_b"
echo "fit_common_v = $&common"
set mid = "$&mid"

* Pixel level at 0.5, 1 and 2 nA, for the DC slope
foreach light 0.5n 1n 2n
  alter ipa dc=$light
  alter ipb dc=$light
  op
  let pixel = v(xdut.xopen.xcore.pix_a)
  echo "fit_point = $light $&pixel"
end
alter ipa dc=1n
alter ipb dc=1n

* DAC at codes 31 and 0, against code 15
alter @vtrim4[dc]=$supply
op
let shift = v(out_a) - v(out_b) - $mid
echo "fit_dac_high_v = $&shift"
alter @vtrim4[dc]=0
alter @vtrim3[dc]=0
alter @vtrim2[dc]=0
alter @vtrim1[dc]=0
alter @vtrim0[dc]=0
op
let shift = v(out_a) - v(out_b) - $mid
echo "fit_dac_low_v = $&shift"
alter @vtrim3[dc]=$supply
alter @vtrim2[dc]=$supply
alter @vtrim1[dc]=$supply
alter @vtrim0[dc]=$supply

* Small-signal response at 1 nA and 100 pA
op
ac dec 20 1m 1meg
wrdata ac_1n.txt v(out_a) v(xdut.xopen.xcore.pix_a)
alter ipa dc=100p
alter ipb dc=100p
op
ac dec 20 1m 1meg
wrdata ac_100p.txt v(out_a) v(xdut.xopen.xcore.pix_a)
alter ipa dc=1n
alter ipb dc=1n

* The +10% step
save v(out_a)
tran 20u 60m 0 20u
wrdata step.txt v(out_a)
.endc
.end
