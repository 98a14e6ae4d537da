rodeye-pair operating levels of pixel A and the sinks of both pixels from 30 pA to 10 nA at 0, 27 and 70 C, and the neighbour under unequal light

.include include/supply.inc
.include include/pins_idle.inc
.include include/dut.inc
.option method=gear reltol=1e-4 itl1=500

ipa pd_a 0 1n
cpa pd_a 0 0.5p
ipb pd_b 0 1n
cpb pd_b 0 0.5p

* One row a case, in mV. amp is the Mn stack's drain-source voltage, load the pixel load's
* source-drain voltage (vdd - amp). The buffer error is out_a minus the pixel output.
* The sinks are the follower's, from out to vss, and the element replica's, from vga to vss,
* each taken as a whole stack by its end nodes, so that the bench does not depend on the
* devices inside. fb, amp and vga are probed by their names in the extracted core. A run
* with --schematic needs xdut.xopen.xcore.xpa.fb, xpa.amp, xpa.vga and xpb.vga instead.
.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0

set lowest_pixel = 100000
set highest_pixel = -100000
set widest_drop = 0
set worst_buffer = 0
set lowest_amp = 100000
set lowest_load = 100000
set lowest_sink = 100000
set drop_sign_changes = 0
foreach celsius 0 27 70
  option temp=$celsius
  set previous_drop = 0
  foreach light 30p 100p 300p 1n 3n 10n
    alter ipa dc=$light
    alter ipb dc=$light
    * Start from the constant plot, so that a failed operating point prints blanks, not
    * the previous case's values
    setplot const
    op
    let pd = 1000 * v(pd_a)
    let fb = 1000 * v(xdut.xopen.xcore.xpa_fb)
    let pixel = 1000 * v(xdut.xopen.xcore.pix_a)
    let drop = pixel - fb
    let buffer = 1000 * v(out_a) - pixel
    let amp = 1000 * v(xdut.xopen.xcore.xpa_amp)
    let load_voltage = 1000 * v(vdd) - amp
    echo "levels $celsius C $light A: pd $&pd fb $&fb pixel $&pixel drop $&drop buffer $&buffer amp $&amp load $&load_voltage"

    * Drain-source voltage of both sinks in both pixels, in mV and in U_T
    let thermal = 1000 * 8.617333e-5 * ($celsius + 273.15)
    let follower_a = 1000 * (v(xdut.xopen.xcore.pix_a) - v(vss))
    let follower_b = 1000 * (v(xdut.xopen.xcore.pix_b) - v(vss))
    let replica_a = 1000 * (v(xdut.xopen.xcore.xpa_vga) - v(vss))
    let replica_b = 1000 * (v(xdut.xopen.xcore.xpb_vga) - v(vss))
    echo "sinks $celsius C $light A: follower a $&follower_a b $&follower_b replica a $&replica_a b $&replica_b U_T $&thermal"
    foreach sink follower_a follower_b replica_a replica_b
      let ratio = $sink / thermal
      if ratio lt $lowest_sink
        set lowest_sink = "$&ratio"
      end
    end

    * Extremes over all cases
    if pixel lt $lowest_pixel
      set lowest_pixel = "$&pixel"
    end
    if pixel gt $highest_pixel
      set highest_pixel = "$&pixel"
    end
    let size = abs(drop)
    if size gt $widest_drop
      set widest_drop = "$&size"
    end

    * Buffer error
    let size = abs(buffer)
    if size gt $worst_buffer
      set worst_buffer = "$&size"
    end

    * Mn's drain at 70 C and the load's headroom at 0 C
    if $celsius eq 70
      if amp lt $lowest_amp
        set lowest_amp = "$&amp"
      end
    end
    if $celsius eq 0
      if load_voltage lt $lowest_load
        set lowest_load = "$&load_voltage"
      end
    end

    * Sign changes of out - fb from one light to the next, at each temperature. A drop of
    * exactly zero is passed over, so that a change through it still counts once.
    let product = drop * $previous_drop
    if product lt 0
      let count = $drop_sign_changes + 1
      set drop_sign_changes = "$&count"
    end
    if drop ne 0
      set previous_drop = "$&drop"
    end
  end

  * Unequal light, each pixel at 10 nA beside the other at 100 pA, against both at 100 pA.
  * The moves are tens of microvolts, so the even levels stay vectors in their own plot,
  * since a variable holds only six digits.
  alter ipa dc=100p
  alter ipb dc=100p
  setplot const
  op
  let even_a = v(xdut.xopen.xcore.pix_a)
  let even_b = v(xdut.xopen.xcore.pix_b)
  set even_plot = $curplot
  alter ipa dc=10n
  setplot const
  op
  let move_b = 1000 * (v(xdut.xopen.xcore.pix_b) - {$even_plot}.even_b)
  set move_plot = $curplot
  alter ipa dc=100p
  alter ipb dc=10n
  setplot const
  op
  let move_a = 1000 * (v(xdut.xopen.xcore.pix_a) - {$even_plot}.even_a)
  let move_b = {$move_plot}.move_b
  echo "neighbour $celsius C: pix_b moves $&move_b mV with pixel A at 10 nA, pix_a moves $&move_a mV with pixel B at 10 nA"
  let size_a = abs(move_a)
  let size_b = abs(move_b)
  let neighbour_move_mv = (size_a gt size_b) * size_a + (size_a le size_b) * size_b
  echo "neighbour_move_mv = $&neighbour_move_mv"
end
echo "lowest_pixel_mv = $lowest_pixel"
echo "highest_pixel_mv = $highest_pixel"
echo "widest_drop_mv = $widest_drop"
echo "drop_sign_changes = $drop_sign_changes"
echo "worst_buffer_mv = $worst_buffer"
echo "lowest_amp_mv = $lowest_amp"
echo "lowest_load_mv = $lowest_load"
echo "lowest_sink_ut = $lowest_sink"
.endc
.end
