rodeye-pair noise of out_a - out_b at the comparator input, 1 nA uniform light, beside the DAC's LSB

.include include/supply.inc
.include include/pins_idle.inc
.include include/dut.inc
.option method=gear reltol=1e-4 itl1=500

ipa pd_a 0 1n
cpa pd_a 0 0.5p
ipb pd_b 0 1n
cpb pd_b 0 0.5p

* Shot noise of each photodiode, 2qI at 1 nA, since the bench's current source is silent.
* A resistor of 2 U_T / I in a loop of its own makes a thermal current of 4kT/R = 2qI, and a
* current-controlled source copies it into pd, so that pd sees no added conductance. tc1 is
* 1/(300.15 K), which keeps R proportional to absolute temperature and the noise at 2qI at
* every corner.
rshot_a shot_a 0 51.72meg tc1=3.3317e-3
vshot_a shot_a 0 dc 0 ac 1
fshot_a pd_a 0 vshot_a 1
rshot_b shot_b 0 51.72meg tc1=3.3317e-3
vshot_b shot_b 0 0
fshot_b pd_b 0 vshot_b 1

.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0

* LSB at mid-scale, from codes 15 and 16
op
let vsup = v(vdd)
let offset = 1000 * (v(out_a) - v(out_b))
set supply = "$&vsup"
set mid15 = "$&offset"
alter @vtrim4[dc]=$supply
alter @vtrim3[dc]=0
alter @vtrim2[dc]=0
alter @vtrim1[dc]=0
alter @vtrim0[dc]=0
op
let offset = 1000 * (v(out_a) - v(out_b))
set mid16 = "$&offset"
let lsb = $mid16 - $mid15
set lsb_text = "$&lsb"

* Whole band, then the part below 60 Hz, which stays nearly constant over a 7 ms trim
* and so is not averaged by the votes
noise v(out_a, out_b) vshot_a dec 20 0.01 10meg
let total = 1000 * onoise_total
set total_text = "$&total"
noise v(out_a, out_b) vshot_a dec 20 0.01 60
let slow = 1000 * onoise_total
set slow_text = "$&slow"

echo "lsb_mv = $lsb_text"
echo "noise_mv = $total_text"
echo "noise_below_60hz_mv = $slow_text"
let ratio = $total_text / $lsb_text
echo "noise_lsb = $&ratio"
.endc
.end
