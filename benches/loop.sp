rodeye-pair loop stability by Tian's double injection, photoreceptor from 30 pA to 10 nA and buffer

.include include/supply.inc
.include include/pins_idle.inc
.include ../circuits/rodeye_pair.spice
.option method=gear reltol=1e-4 itl1=500

* The top level with pixel A's loop and buffer A's loop opened at the probes
xdut vdd vss iref pd_a pd_b src_a pd_b out_a out_b fbk_a out_b cmp_clk swap half trim4 trim3 trim2
+ trim1 trim0 cmp_out rodeye_pair_open

* Probes, from the driving side to the driven side
vrx src_a pd_a dc 0 ac 0
irx 0 src_a dc 0 ac 0
vbx out_a fbk_a dc 0 ac 0
ibx 0 out_a dc 0 ac 0

ipa pd_a 0 100p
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

* Photoreceptor over the light range
foreach light 30p 100p 300p 1.1n 3n 10n
  alter ipa dc=$light
  alter ipb dc=$light
  op
  alter @vrx[acmag]=1
  alter @irx[acmag]=0
  ac dec 20 1 10meg
  wrdata receptor_v_$light v(src_a) i(vrx)
  alter @vrx[acmag]=0
  alter @irx[acmag]=1
  ac dec 20 1 10meg
  wrdata receptor_i_$light v(src_a) i(vrx)
  alter @irx[acmag]=0
end

* Buffer with the comparator, DAC and load capacitor on its output, at 1 nA
alter ipa dc=1n
alter ipb dc=1n
op
alter @vbx[acmag]=1
ac dec 20 1 100meg
wrdata buffer_v.txt v(out_a) i(vbx)
alter @vbx[acmag]=0
alter @ibx[acmag]=1
ac dec 20 1 100meg
wrdata buffer_i.txt v(out_a) i(vbx)
.endc
.end
