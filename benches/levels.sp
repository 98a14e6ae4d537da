rodeye-pair operating levels of pixel A from 30 pA to 10 nA at 0, 27 and 70 C

.include include/supply.inc
.include include/pins_idle.inc
.include include/dut.inc
.option method=gear reltol=1e-4 itl1=500

ipa pd_a 0 1n
cpa pd_a 0 0.5p
ipb pd_b 0 1n
cpb pd_b 0 0.5p

* One row a case, in mV. The Mn stack's drain-source voltage is the pixel output itself. The buffer
* error is out_a minus the pixel output.
.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0

set lowest_pixel = 100000
set highest_pixel = -100000
set widest_drop = 0
set worst_buffer = 0
set first_drop = 0
set drop_sign_changes = 0
foreach celsius 0 27 70
  option temp=$celsius
  foreach light 30p 100p 300p 1n 3n 10n
    alter ipa dc=$light
    alter ipb dc=$light
    * Start from the constant plot, so that a failed operating point prints blanks, not
    * the previous case's values
    setplot const
    op
    let pd = 1000 * v(pd_a)
    let fb = 1000 * v(xdut.xcore.xpa_fb)
    let pixel = 1000 * v(xdut.xcore.pix_a)
    let drop = pixel - fb
    let buffer = 1000 * v(out_a) - pixel
    echo "levels $celsius C $light A: pd $&pd fb $&fb pixel $&pixel drop $&drop buffer $&buffer"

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
    let size = abs(buffer)
    if size gt $worst_buffer
      set worst_buffer = "$&size"
    end

    * Sign of out - fb against the first case
    if $first_drop eq 0
      set first_drop = "$&drop"
    end
    let product = drop * $first_drop
    if product lt 0
      let count = $drop_sign_changes + 1
      set drop_sign_changes = "$&count"
    end
  end
end
echo "lowest_pixel_mv = $lowest_pixel"
echo "highest_pixel_mv = $highest_pixel"
echo "widest_drop_mv = $widest_drop"
echo "drop_sign_changes = $drop_sign_changes"
echo "worst_buffer_mv = $worst_buffer"
.endc
.end
