rodeye-pair operating levels of pixel A from 30 pA to 10 nA at 0, 27 and 70 C, and its neighbour under unequal light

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
* fb and amp are probed by their names in the extracted core. A run with --schematic needs
* xdut.xopen.xcore.xpa.fb and xdut.xopen.xcore.xpa.amp instead.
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
    let current = $light
    let pd = 1000 * v(pd_a)
    let fb = 1000 * v(xdut.xopen.xcore.xpa_fb)
    let pixel = 1000 * v(xdut.xopen.xcore.pix_a)
    let drop = pixel - fb
    let buffer = 1000 * v(out_a) - pixel
    let amp = 1000 * v(xdut.xopen.xcore.xpa_amp)
    let load_voltage = 1000 * v(vdd) - amp
    echo "levels $celsius C $light A: pd $&pd fb $&fb pixel $&pixel drop $&drop buffer $&buffer amp $&amp load $&load_voltage"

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

    * Buffer error from 30 pA to 3 nA
    let size = abs(buffer)
    if current lt 5n
      if size gt $worst_buffer
        set worst_buffer = "$&size"
      end
    end

    * Mn's drain at 100 pA and above at 70 C, and the load's headroom from 30 pA to 3 nA at 0 C
    if current gt 50p
      if $celsius eq 70
        if amp lt $lowest_amp
          set lowest_amp = "$&amp"
        end
      end
    end
    if current lt 5n
      if $celsius eq 0
        if load_voltage lt $lowest_load
          set lowest_load = "$&load_voltage"
        end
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
.endc
.end
