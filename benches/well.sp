rodeye-pair follower well junctions, pixel B with its isolated well against pixel A without

.include include/supply.inc
.include ../circuits/bias.spice
.include ../circuits/photoreceptor.spice
.option method=gear reltol=1e-4 itl1=500

* The drawn follower sits in an isolated p-well on out, but the netlist carries no isolbox,
* since the sign-off LVS can't read one. Here pixel B gets the kit's isolbox at its drawn size,
* its p-well on out and its ring on vdd, and pixel A stays as the netlist has it.
xbias vdd vss iref vbp vbd vfd_a vfd_b vbe vbf vbx bias
xpa vdd vss pd_a pd_a pix_a vbp vfd_a vbe vbf vbx photoreceptor
xpb vdd vss pd_b pd_b pix_b vbp vfd_b vbe vbf vbx photoreceptor
xwell pix_b vdd vss isolbox w=5.1u l=14.2u

ipa pd_a 0 1n ac 1p
cpa pd_a 0 0.5p
ipb pd_b 0 1n ac 1p
cpb pd_b 0 0.5p

.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0

set widest = 0
foreach celsius 0 27 70
  option temp=$celsius
  foreach light 30p 1n 10n
    alter ipa dc=$light
    alter ipb dc=$light
    setplot const
    op
    let shift = 1000 * (v(pix_b) - v(pix_a))
    let amp_shift = 1000 * (v(xpb.amp) - v(xpa.amp))
    echo "well $celsius C $light A: out moves $&shift mV, amp moves $&amp_shift mV"
    let size = abs(shift)
    if size gt $widest
      set widest = "$&size"
    end
  end
end
echo "well_shift_mv = $widest"

* Small-signal response of out at 1 nA and 70 C, where the junctions leak most
option temp=70
alter ipa dc=1n
alter ipb dc=1n
op
ac dec 10 10 100k
let ratio = abs(100 * (mag(v(pix_b)) / mag(v(pix_a)) - 1))
let worst = vecmax(ratio)
echo "well_gain_pct = $&worst"
.endc
.end
