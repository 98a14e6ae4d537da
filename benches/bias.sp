rodeye-pair bias currents against their design value of 27.5 nA, both pixels at 1 nA

.include include/supply.inc
.include include/pins_idle.inc
.include include/dut.inc
.option method=gear reltol=1e-4 itl1=500

ipa pd_a 0 1n
cpa pd_a 0 0.5p
ipb pd_b 0 1n
cpb pd_b 0 0.5p

* The bias cell stays a schematic in every bench, so its device currents can be read. xpbp is the
* diode that every vbp copy mirrors, fed by the cascoded nMOS copy of the reference. xpfda and
* xpbf are vbp copies whose drains sit at other voltages, as the loads and tails in the core do.
.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0
op
let diode = 1e9 * @n.xdut.xopen.xbias.xpbp.nsg13_lv_pmos[ids]
let drain_supply = 1e9 * @n.xdut.xopen.xbias.xpfda.nsg13_lv_pmos[ids]
let follower_bias = 1e9 * @n.xdut.xopen.xbias.xpbf.nsg13_lv_pmos[ids]
echo "vbp_diode_na = $&diode"
echo "vfd_source_na = $&drain_supply"
echo "vbf_source_na = $&follower_bias"

* Largest error of the three, in percent of 27.5 nA
let worst = 0
foreach name diode drain_supply follower_bias
  let error = abs(100 * ($name / 27.5 - 1))
  if error gt worst
    let worst = error
  end
end
echo "error_pct = $&worst"
.endc
.end
