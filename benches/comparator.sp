rodeye-pair comparator trip point and kick with both buffers attached, in each swap state at codes 0, 15 and 31

.include include/supply.inc
.include include/dut.inc
.option method=gear reltol=1e-4 itl1=500

* Uniform light, 1 nA on both pixels
ipa pd_a 0 1n
cpa pd_a 0 0.5p
ipb pd_b 0 1n
cpb pd_b 0 0.5p

* Pins, each through 1 kOhm as from a logic output. The clock comes through a kit buffer, as
* from the trim controller, because with a resistor the transient stops at a clock edge with
* a timestep too small.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vtrim4 trim4s 0 0
vtrim3 trim3s 0 0
vtrim2 trim2s 0 0
vtrim1 trim1s 0 0
vtrim0 trim0s 0 0
vswap swaps 0 0
vhalf halfs 0 0
vclk cmp_clks 0 pulse(0 {vdd} 50u 1n 1n 49.999u 100u)
rtrim4 trim4s trim4 1k
rtrim3 trim3s trim3 1k
rtrim2 trim2s trim2 1k
rtrim1 trim1s trim1 1k
rtrim0 trim0s trim0 1k
rswap swaps swap 1k
rhalf halfs half 1k
xclk cmp_clk cmp_clks vdd vss sg13g2_buf_1

* Equal and opposite currents into out_a and out_b move out_a - out_b by about v(ctrl) mV.
* They act on the buffer outputs like a finer trim DAC and leave the pixels alone, so the
* difference settles within a few microseconds and no adaptation is involved. The control
* sets vgain to the slope measured at each code and vprobe to the offset of the code, so that
* each run starts from the operating point at a difference near zero. Stepping the difference
* by the whole offset within the transient moved the trip point by up to 0.4 mV, an error of
* the simulation at reltol=1e-4.
vgain gain 0 1n
vprobe probe 0 0
bina 0 out_a i = v(gain) * (v(ctrl) + v(probe))
binb out_b 0 i = v(gain) * (v(ctrl) + v(probe))

* ctrl integrates one step in the window 5 to 15 us after each falling clock edge, well after
* the decision and 35 us before the next. The trapezoid and the 8 uF give a step of exactly the
* window's weight. Decision k is taken at 50 us + k 100 us.
vgate gate 0 pulse(0 1 105u 2u 2u 6u 100u)
cctrl ctrl 0 8u
rctrl ctrl 0 1e12
bctrl 0 ctrl i = v(gate) * (v(sar) * v(pol) * (1 - 2 * v(cmp_out) / v(vdd)) + v(fix))

* The run starts with vprobe at the difference of zero. Decisions 0 to 3 see that static
* difference and give the kick. After decisions 3 to 10 ctrl takes binary-search steps from
* 2 mV down to 16 uV toward the trip point, after decision 11 it steps back 40 uV and after
* decisions 12 to 31 it rises by 4 uV each. The search can end up to 31 uV from the trip
* point, and a window of 20 uV either side missed it at code 31 at tt. The signed steps follow the decision just taken,
* with vpol +1 for swap low and -1 for swap high.
vpol pol 0 1
vsar sar 0 pwl(0 0 360u 0 361u 2 460u 2 461u 1 560u 1 561u 0.5 660u 0.5 661u 0.25 760u 0.25
+ 761u 0.125 860u 0.125 861u 0.0625 960u 0.0625 961u 0.03125 1060u 0.03125 1061u 0.015625
+ 1160u 0.015625 1161u 0)
vfix fix 0 pwl(0 0 1160u 0 1161u -0.04 1260u -0.04 1261u 0.004 3260u 0.004 3261u 0)

.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0

op
let vsup = v(vdd)
set supply = "$&vsup"

foreach code 0 15 31
  * Code pins
  let bits = $code
  let b4 = floor(bits / 16)
  let b3 = floor((bits - 16 * b4) / 8)
  let b2 = floor((bits - 16 * b4 - 8 * b3) / 4)
  let b1 = floor((bits - 16 * b4 - 8 * b3 - 4 * b2) / 2)
  let b0 = bits - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
  let p4 = b4 * $supply
  let p3 = b3 * $supply
  let p2 = b2 * $supply
  let p1 = b1 * $supply
  let p0 = b0 * $supply
  alter @vtrim4[dc] = $&p4
  alter @vtrim3[dc] = $&p3
  alter @vtrim2[dc] = $&p2
  alter @vtrim1[dc] = $&p1
  alter @vtrim0[dc] = $&p0
  alter @vswap[dc] = 0

  * Slope of the injection at this code, and the setting that cancels the offset
  alter @vgain[dc] = 1n
  alter @vprobe[dc] = 0
  op
  let static = v(out_a) - v(out_b)
  set offset = "$&static"
  alter @vprobe[dc] = 2
  op
  let slope = 1000 * (v(out_a) - v(out_b) - $offset) / 2
  let gain = 1n / slope
  let balance = -1000 * $offset
  alter @vgain[dc] = $&gain
  alter @vprobe[dc] = $&balance

  foreach state 0 1
    if $state eq 0
      set name = straight
      alter @vswap[dc] = 0
      alter @vpol[dc] = 1
    else
      set name = swapped
      alter @vswap[dc] = $supply
      alter @vpol[dc] = -1
    end
    save v(out_a) v(out_b) v(cmp_out)
    tran 10u 3.3m 0 10u

    * Each output's kick at decision 1, against its value 0.1 us before the rising edge at
    * 150 us. The peak after the rising edge is taken up to the falling edge at 200 us, the
    * peak after the falling edge up to 1 us before the next rising edge, where the value left
    * is read. The measures print into /dev/null, so that only the kicks are figures, and the
    * kicks are echoed here, since linearize below leaves this plot. meas keeps seven digits,
    * so the value left reads in steps of 0.1 uV.
    foreach side a b
      meas tran before_$side find v(out_$side) at=149.9u > /dev/null
      meas tran rise_high_$side max v(out_$side) from=150u to=199.9u > /dev/null
      meas tran rise_low_$side min v(out_$side) from=150u to=199.9u > /dev/null
      meas tran reset_high_$side max v(out_$side) from=200u to=249u > /dev/null
      meas tran reset_low_$side min v(out_$side) from=200u to=249u > /dev/null
      meas tran left_$side find v(out_$side) at=249u > /dev/null
      let up = rise_high_$side - before_$side
      let down = before_$side - rise_low_$side
      let peak_mv = 1000 * ((up ge down) * up - (up lt down) * down)
      let up = reset_high_$side - before_$side
      let down = before_$side - reset_low_$side
      let reset_mv = 1000 * ((up ge down) * up - (up lt down) * down)
      let left_mv = 1000 * (left_$side - before_$side)
      echo "kick at code $code, $name, out_$side:"
      echo "kick_peak_{$side}_mv = $&peak_mv"
      echo "kick_reset_{$side}_mv = $&reset_mv"
      echo "kick_left_{$side}_mv = $&left_mv"
    end

    * Samples every 10 us, so that index i is at 10 i us
    linearize v(out_a) v(out_b) v(cmp_out)
    let difference = v(out_a) - v(out_b)
    let decided = v(cmp_out)
    if length(difference) lt 331
      echo "error: the transient at code $code, $name, ended early"
      continue
    end

    * Kick, the change over the period that follows decision 1
    let kick_mv = 1000 * (difference[24] - difference[14])

    * Fine scan, decisions 12 to 32. Each decision is read 10 us before its falling clock
    * edge and the difference it saw 10 us before its rising edge.
    let half_supply = $supply / 2
    let trip_mv = 0
    let flips = 0
    let k = 12
    while k lt 33
      let seen = difference[10 * k + 4]
      let high = decided[10 * k + 9] gt half_supply
      if k gt 12
        if high ne previous_high
          let flips = flips + 1
          if flips eq 1
            let trip_mv = 500 * (seen + previous_seen)
          end
        end
      end
      let previous_high = high
      let previous_seen = seen
      let k = k + 1
    end

    if flips eq 0
      echo "error: no decision flipped at code $code, $name"
    else
      echo "trip_code{$code}_{$name}_mv = $&trip_mv"
    end
    echo "flips_code{$code}_{$name} = $&flips"
    echo "kick_code{$code}_{$name}_mv = $&kick_mv"
  end
end
.endc
.end
