# Behavioural model

model/rodeye_pair_model.sv is a timed, real-valued SystemVerilog model of the pixel pair, its buffers, trim DAC A and the comparator. Chip simulations use it in place of the transistors, and the logic bench puts the real trim controller on top of it. It runs in Icarus 13 with `-g2012`.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| photocurrent_a, photocurrent_b | in | real | photocurrent of each pixel in A, set by the bench |
| trim[4:0] | in | logic | DAC A code |
| half | in | logic | half-unit cell of DAC A |
| swap | in | logic | high puts out_b on the comparator's + input |
| cmp_clk | in | logic | comparator clock, decides on the rising edge |
| out_a, out_b | out | real | buffered pixel outputs in V |
| cmp_out | out | logic | comparator decision, held until the next rising edge of cmp_clk |

Real ports work in Icarus 13, so the bench drives the photocurrents as plain real variables. The pair starts settled at the first positive photocurrents, as a trim bench starts from its operating point, and follows later changes through its filters.

## Equations

Each pixel sees its light in e-folds from 1 nA, x = ln(I / 1 nA). The adaptation state a follows x through a pole at f_hp_hz, and the logarithmic stage gives

    da/dt = 2 pi f_hp_hz (x - a)
    r = level_v + gain_dc_v a + gain_transient_v (x - a)

so the gain is gain_transient_v volts per e-fold well above f_hp_hz and gain_dc_v at DC. A second-order low-pass follows, whose natural frequency and quality factor each follow the photocurrent as a power law:

    y'' = w0^2 (r - y) - (w0 / Q) y'
    w0 = 2 pi f0_hz (I / 1 nA)^f0_exponent,    Q = q (I / 1 nA)^q_exponent

For small signals this is the transfer function from x to y

    H(s) = (gain_transient_v s + gain_dc_v w_hp) / (s + w_hp) * w0^2 / (s^2 + s w0 / Q + w0^2),    w_hp = 2 pi f_hp_hz

The -3 dB point against the gain at 10 Hz lies a little below f_hp_hz, at f_hp_hz sqrt(1 - 2 (gain_dc_v / gain_transient_v)^2) when the low-pass is far away.

The receptor's loop is closed at every corner, and the compensation capacitor on node amp holds its bandwidth while its input node, whose conductance follows the photocurrent, gives the second pole. So as the light rises f0 rises and Q falls. At 1 nA the section is well damped (Q near 0.54), and at 100 pA it peaks (Q 0.98 to 1.11). The product f0 Q, which sets the lag well below f0, stays within 3% of 1310 Hz from 100 pA to 10 nA at tt. Above 1 nA the power laws run ahead of the pixel, whose third pole then takes over from the input node. At 10 nA and tt the model's f0 and Q are 5460 Hz and 0.26, where a fit to the pixel reads 3260 Hz and 0.39, and its lag at 300 Hz is 12.6 deg against the pixel's 14.2 deg. At ff_hot that lag is 10.5 against 14.2 deg. These figures come from scratch AC runs of the schematic core at 30 pA to 10 nA, which are not kept. At ss_cold and 10 nA amp sits 41 mV below the supply, so the load leaves saturation, the pixel's gain falls to 0.026 V per e-fold, and no model of this form applies.

The buffers add their offsets, and DAC A adds an affine law to out_a:

    out_a = y_a + offset_a_v + dac_low_v + (dac_high_v - dac_low_v) (trim - half / 2) / 31
    out_b = y_b + offset_b_v

The law is the shift of out_a against out_b with DAC B in place, so DAC B adds nothing of its own. The half cell lowers out_a by half an LSB, as doc/trim_ctrl.md requires. On each rising edge of cmp_clk the comparator sets cmp_out to 1 when plus + comparator_offset_v is above minus, with plus = out_a and minus = out_b while swap is low and the other way round while it is high. The offset stays on the + input, so the swap moves it to the other side of the balance.

cmp_out starts unknown, because the SR latch can power up either way. An unknown trim or half bit puts NaN on out_a, and an unknown swap bit or a NaN input gives an unknown decision, so x on the controller's outputs reaches the bench.

## Integration

Both pixels advance in fixed steps of 100 ns, the adaptation state first and then the low-pass, whose slope is updated before its output (semi-implicit Euler). With the fitted f0 and q, the faster rate of the low-pass, w0 or w0 / Q, times the step is about 0.003 at 1 nA and 0.013 at 10 nA. The model stops with $fatal when either is above 0.1 at the present photocurrent, since the explicit update would then drift from the low-pass it stands for. In a scratch run that is not kept, with the model bench's parameters at tt and both exponents at 0, a +10% step from 1 nA peaked at 24.564 mV as the exact transfer function does, and the two differed by at most 31 uV.

A step that leaves every state of a pixel unchanged means that the pixel has settled, and its loop then sleeps until the photocurrent changes. A still pair therefore costs nothing, which keeps the 210 s production wait of the logic bench cheap. A moving pair costs ten million steps per second of simulated time.

## Parameters

Every parameter comes from a text file named by the plusarg `+model_params=PATH`, one `name value` pair a line in SI units. Lines starting with # are comments. The model has no default for any parameter and stops with $fatal when the plusarg is missing, the file cannot be opened, a line cannot be read as a name and one number, a name is unknown or given twice, or a name is missing. It also stops when gain_transient_v, f_hp_hz, f0_hz or q is not positive, or when dac_high_v is not above dac_low_v, since the controller clears a bit when out_a is too high.

| Name | Unit | Meaning |
|---|---|---|
| gain_transient_v | V | pixel output per e-fold of photocurrent above the adaptation corner |
| gain_dc_v | V | pixel output per e-fold at DC |
| level_v | V | pixel DC output at 1 nA |
| f_hp_hz | Hz | pole of the adaptation |
| f0_hz | Hz | natural frequency of the low-pass at 1 nA |
| f0_exponent | | power of the photocurrent that the natural frequency follows |
| q | | quality factor of the low-pass at 1 nA |
| q_exponent | | power of the photocurrent that the quality factor follows |
| offset_a_v, offset_b_v | V | offsets of buffers A and B |
| dac_low_v, dac_high_v | V | shift of out_a against out_b at codes 0 and 31 with half low |
| comparator_offset_v | V | comparator offset, added to its + input |

A bench can load another file later through the task `load_parameters(path)`. Both pixels then restart settled at their present photocurrents.

## Logic bench

benches/logic/logic_bench.sv puts rtl/trim_ctrl.sv, unchanged and with VOTES = 5, on top of the model and runs it at 10 kHz. Each case loads its parameter file from tests/cases/, sets the photocurrents (1 nA on both unless the table says otherwise) and runs one or more trims. The case files carry the typical corner's figures and differ only in the offsets of the buffers and the comparator, which place the ideal code x0 across the span.

For every trim the bench computes x0 from the parameters and the search results that a noiseless comparator gives. It then checks that trim is 16 with swap, half, done and fault low once the start edge has been seen, that done rises after 3 + 2^wait_exp + 60 clocks with 50 comparator decisions, that fault is set exactly when a search ends at code 0 or 31, and that the code lies within 0.5 LSB of x0 (1 LSB with a comparator offset), clamped to the span. It also checks that trim equals code, that swap and half are low, and that cmp_clk stays still and done stays high afterwards. The special cases add the checks in the last column.

The figures come from `make logic-bench` (mk/model.mk, which runs `sh benches/logic/run.sh build/logic_bench bench`). The bench prints one line per case and ends with the figure logic.failures, the number of failed checks. It read 0 in 23 s of CPU, of which the cases other than the production wait take about 0.1 s.

| Case | Parameters, light | x0 | Code | Fault | Further checks | Result |
|---|---|---|---|---|---|---|
| nominal | logic_nominal | 13.77 | 14 | 0 | | pass |
| low_end | logic_low_end | 1.52 | 2 | 0 | | pass |
| low | logic_low | 8.32 | 8 | 0 | | pass |
| high | logic_high | 20.45 | 20 | 0 | | pass |
| high_end | logic_high_end | 28.71 | 29 | 0 | | pass |
| below_span | logic_below_span | −1.52 | 0 | 1 | | pass |
| above_span | logic_above_span | 32.64 | 31 | 1 | | pass |
| comparator_plus | logic_comparator_plus, +3 mV | 12.54 | 12 | 0 | | pass |
| comparator_minus | logic_comparator_minus, −3 mV | 18.58 | 19 | 0 | | pass |
| light_mismatch | logic_nominal, pixel A at 1.1 nA | 11.46 | 11 | 0 | | pass |
| start_held | logic_nominal | 13.77 | 14 | 0 | no second trim in 142 clocks with start high, a new trim once start has gone low and risen | pass |
| start_through_reset | logic_nominal | 13.77 | 14 | 0 | no trim with start held high through reset, a trim once start has gone low | pass |
| start_during_trim | logic_nominal | 13.77 | 14 | 0 | a start edge in search 2 restarts the trim | pass |
| reset_during_trim | logic_nominal | 13.77 | 14 | 0 | rst_n falling in search 2 while cmp_clk is high sets every output to 0 at once, no trim follows until a start | pass |
| fuse_after_trim | logic_nominal | 13.77 | 14 | 0 | trim follows fuse_code at once, out_a − out_b follows the DAC law at code 27, start is ignored, code, done and fault keep their values | pass |
| fuse_during_trim | logic_nominal | 13.77 | 14 | 0 | use_fuse in search 2 sets trim to fuse_code, swap and half fall by the third clock edge, cmp_clk stops, done and fault stay low | pass |
| production_wait | logic_nominal, wait_exp = 23 | 13.77 | 14 | 0 | done after 8,388,671 clocks | pass |

All trims except production_wait use wait_exp = 3. The production wait runs the whole 2^23 clocks (839 s of simulated time) at 10 kHz, so that the counter is checked as built rather than shortened, and it costs only the controller's clock edges because the model sleeps. A comparator offset of ±3 mV (1.91 LSB) alone would move a single search by one or two codes. With a noiseless comparator the searches should end at 10 and 14 (+3 mV) and at 20 and 17 (−3 mV), and the bench checks their rounded means, 12 and 19, which lie 0.54 and 0.42 LSB from x0.

The planted fault tests/faults/logic_uninverted.patch leaves search 2's decision uninverted. Applied with `patch -p1` to a copy of the repository, it makes search 2 run to a rail in every trim, and logic.failures read 32, with every case failing on its code and, where x0 is inside the span, on fault.

The model has no noise, so every vote of a bit agrees and the majority logic is only exercised in its unanimous form. DAC nonlinearity, comparator kickback and metastability are not modelled.

## Reset test

benches/logic/reset_test.sv holds every input of trim_ctrl but rst_n at 0, at 1 and at x, then each input bit alone at x with the rest at 0, with one controller for each of these 17 cases. It checks that outputs are unknown before reset, pulls rst_n low without a clock and counts the output bits that are still x or z, which it prints as the figure logic.unknown_outputs. `make reset-test` read 0 in every case.

The first run read 5, the bits of trim with all inputs at x. trim followed fuse_code at once whenever use_fuse was high, also in reset, so no reset could make it known. The fuse multiplexer now also needs rst_n high, so trim is 0 in reset in mission mode too, as doc/trim_ctrl.md says of every output, and it still follows the fuses without a clock once rst_n is high.

## Fitting bench

The model bench (`python3 -m rodeye.model_bench`, the command bench model in signoff/rodeye_pair.toml) fits the parameters at the corner that it runs at and compares the model's +10% step with the transistors'. It simulates the core as extracted and the other blocks as schematics, through the corner's header and netlist from signoff, and writes every file to the run's folder.

| Parameter | Taken from |
|---|---|
| level_v, offset_a_v, offset_b_v | operating point at 1 nA and code 15, the pixel output and each buffer's output less its pixel's |
| dac_low_v, dac_high_v | out_a − out_b at codes 0 and 31 less its value at code 15 |
| gain_transient_v, gain_dc_v, f_hp_hz, f0_hz, q | a fit of H(s) above to the AC response of pixel A's output (pix_a, ahead of buffer A) at 1 nA, on its complex logarithm, from 1 mHz to where its phase first falls below −135 deg |
| f0_exponent, q_exponent | the same fit at 100 pA, from the two values of f0 and of q |
| comparator_offset_v | the comparator alone at the output level, swap low, clocked at 100 kHz while in_a ramps from 1 mV below in_b to 1 mV above it, minus the difference where its decisions turn high |

The fit stops at −135 deg because the receptor's third pole then takes the phase past −180 deg (−233 to −236 deg at 31.6 kHz and 1 nA in the bench's ac_1n.txt), which a second-order section cannot follow. It takes the pixel's own output rather than out_a because the model's buffers add only offsets. A fit on out_a would take in buffer A's dynamics, and the step would then no longer show a buffer that does more than add an offset.

The bench then runs the step of the step bench on the transistors and on the model, in Icarus through benches/model/step_tb.sv, and prints step_error_pct, the largest difference of the two responses at out_a from the step to 60 ms in percent of the transistors' peak. It also prints the fitted parameters, f0 and q of the fit at 100 pA, and the slope of the pixel's DC level from 0.5 to 2 nA beside gain_dc_v.

| Corner | gain_transient_v (V) | gain_dc_v (V) | f_hp_hz | f0_hz | f0_exponent | q | q_exponent | step_error_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 0.263 | 0.0373 | 0.0589 | 3079 | 0.351 | 0.603 | −0.127 | 5.84 |
| ss_cold | 0.237 | 0.0337 | 0.0259 | 2495 | 0.304 | 0.748 | −0.083 | 5.94 |
| ff_hot | 0.291 | 0.0403 | 0.341 | 3355 | 0.354 | 0.526 | −0.147 | 4.54 |

The figures come from `signoff run signoff/rodeye_pair.toml` on commit 65bd79e, with the core extracted, and in the same run the planted fault below was caught. With the Miller capacitor from amp to pd the receptor's Q moves less with the light, q_exponent −0.08 to −0.15 against −0.26 to −0.32 before the light-range changes, while f0_exponent stays near 0.3 to 0.35. The step error rose from 4.41, 4.71 and 4.94% (CI on commit c712fe1) to the figures above. The remarks that follow come from the model bench on the schematic core on commit c712fe1 and were not checked again on this pixel. The DC slope beside gain_dc_v agreed within 2% at every corner. The largest difference fell 55 to 75 us after the step, where the model rose 0.9 to 1.3 mV ahead of the transistors because it lacks their third pole, and from 1 ms on the two agreed within 0.45 mV at every corner. The DC level follows gain_dc_v from its 1 nA value in a straight line against the e-folds of light, while the pixel's DC curve flattens at low light.

Before the level-shifting follower, the receptor's loop at ff_hot had a low loop gain that rose with Mn's drain voltage, which was the output itself, and the model's transient gain followed its output level through a parameter gain_expansion_per_v. Once the follower closed the loop, the same bench in the same kind of run read step errors of 33.5% at tt and 34.8% at ff_hot, and at ss_cold the fitted growth came out negative, which the model refused. The fit then took the whole band up to 1 MHz, and to follow the third pole it put the section's gain 9 to 12% below the mid-band gain and q near 0.95, so the model settled low and rang where the transistors rise cleanly. The band limit cures that. The gain's growth no longer earns its place. Fitted from 0.5 and 2 nA it read 0.53, −1.43 and 1.28 per volt at tt, ss_cold and ff_hot, and in scratch runs of the earlier model with the new fits it raised the step error from 4.7 to 4.9% at tt and from 5.2 to 6.5% at ff_hot, so we removed it. With q held at its 1 nA value those scratch runs read 4.7, 4.9 and 5.2%, and letting q follow the light gives the figures in the table.

The planted circuit fault tests/faults/output_wire_unit.patch types the estimated wire load on out_a as 15p. Buffer A then adds a pole near the pixel's own, which the model's buffers do not have. On a patched copy the model_step row reads 16.8 to 18.4% over the three corners (fault run of the same signoff run, commit 65bd79e), and it read 14.0, 14.8 and 14.5% with the core as its schematic before the light-range changes. With the fit on out_a it read only 6.7% at tt and 6.9% at ff_hot, because the section took in the buffer's pole.
