# rodeye-pair datasheet

rodeye-pair is a trimmed two-pixel adaptive photoreceptor front end on IHP SG13G2, for the elementary motion detectors of an optical-flow chip. Each pixel is Delbrück's adaptive logarithmic photoreceptor with a capacitive divider of A_C = 9, followed by a unity-gain buffer. A level-shifting follower inside each receptor loop keeps the amplifier saturated at the fast, hot corner, and a MIM capacitor on the amplifier's drain holds the loop's dominant pole. At production test a 5-bit current DAC in buffer A's mirror, a StrongARM comparator with swap gates and the trim controller null the offset between the two buffered outputs, and the code goes to fuses. The pair runs from 1.14 to 1.32 V and 0 to 70 C.

Every figure names the run that made it and the view it comes from. Extracted means the matched core (both photoreceptors and both buffers) simulated as extracted from its layout with capacitance, while the bias, DAC and comparator are schematics. Schematic means every block as its schematic. Model means the behavioural model of doc/model.md with its parameters fitted at that corner. Unless a row says otherwise, the figures come from `signoff run signoff/rodeye_pair.toml` under .ci/run on commit c712fe1, in a fresh clone with an empty HOME.

The adaptation figures assume no leakage through the MIM capacitors. The kit's cap_cmim model carries none, so the divider, C_comp and the buffers' load capacitors add nothing to the current on fb in any run here.

## Error budget

### Phase between the pixels, 45 ± 3 deg

The phase difference moves when the two pixels' transfer functions at 10 Hz differ. At 10 Hz each pixel leads through the adaptation's pole and zero and lags through its low-pass, and we split the 3 deg by these sources. The estimates take the model bench's fits at each corner from the same CI run and ask how far a given difference between the pixels moves the phase. The kit's mismatch model holds no spread of the leakage that sets the adaptation corner, so that share is an allocation against an assumed 50% difference, not a measured spread.

| Source | Allocation (deg) | Estimate or measurement |
|---|---|---|
| adaptation corner, different in the two pixels | 1.2 | the lead at 10 Hz is 0.19, 0.08 and 1.43 deg at tt, ss_cold and ff_hot, so a corner 50% higher in one pixel moves the phase by 0.09, 0.04 and 0.71 deg |
| receptor low-pass, different in the two pixels | 0.5 | the lag at 10 Hz is 0.44, 0.42 and 0.44 deg, so an f0 20% lower in one pixel moves the phase by 0.11 deg at each corner |
| buffers, DAC state and comparator load | 0.3 | both buffers carry the same DAC array and see the comparator alike, so only their mismatch remains |
| nominal pair and phase fit | 1.0 | the pair without mismatch reads 45.50 to 45.90 deg over the corners (extracted) |
| total | 3.0 | 45.47 to 45.99 deg over 30 mismatch samples (extracted) |

The pair without mismatch reads 0.5 to 0.9 deg above 45 deg, against 0.12 to 0.17 deg before the follower (CI run on commit 7ab6cc5). We have not traced that shift. The pixels are identical in that run, so it comes from the drawn core's coupling between them or from the fit, and it takes most of this line's allocation at ff_hot.

### Trimmed offset, at most 2 mV

| Source | Allocation (mV) | Estimate or measurement |
|---|---|---|
| quantisation, half of the step from code 15 to 16 | 1.0 | that step is 0.97, 1.01 and 0.93 of the mean LSB of 1.48, 1.38 and 1.84 mV at tt, ss_cold and ff_hot (dac bench, extracted), so half of it is 0.72, 0.70 and 0.86 mV |
| DAC step error near the trim code | 0.2 | the 15 to 16 step is 0.07 LSB short of the mean at ff_hot, 0.12 mV, and less elsewhere |
| comparator offset left after the swapped search | 0.25 | trip points within 10 uV at tt and within 83 uV at ss_cold at codes 0, 15 and 31 in both swap states, and within 10 uV at ff_hot at codes 0 and 15 (doc/comparator.md, extracted core before the DAC bias cascode) |
| settling of the comparator kick | 0.05 | each output within 1.6 uV of its value 1 us before the next decision (doc/comparator.md) |
| simulation | 0.1 | at reltol 1e-4 a trip point is resolved to about 0.1 mV (doc/comparator.md) |
| reserve | 0.4 | |
| total | 2.0 | 0.040 to 1.03 mV over 30 mismatch samples (extracted) |

Noise is not in the limit's check, since ngspice's devices are silent in a transient. The estimate from .noise, described below, is 0.98 mV rms below 60 Hz at tt, which the trim stores in the code. At one sigma it uses the reserve and more, so the trimmed offset of a real part has about 1 mV less margin than the noiseless benches show. With a comparator offset the rounded mean of the two searches can leave up to one LSB (doc/trim_ctrl.md), 1.84 mV at ff_hot, so a part with a large comparator offset can use the whole limit.

## Operating conditions

| Item | Range |
|---|---|
| supply | 1.14 to 1.32 V |
| temperature | 0 to 70 C |
| photocurrent, each pixel | 30 pA to 10 nA, with 0.5 pF of photodiode capacitance |
| reference current iref | 20 nA from vdd |
| trim clock | 10 kHz, at least 40% duty, at production test |
| production settling wait | wait_exp = 23, 839 s after power-up (doc/trim_ctrl.md) |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| iref | in | 20 nA reference current |
| pd_a, pd_b | in | photodiode cathodes |
| out_a, out_b | out | buffered pixel outputs. The pixel outputs span 48 to 693 mV from 30 pA to 10 nA over the three corners and 0 to 70 C (levels bench, extracted, commit f2c64d6), and the buffers follow them within 1.0 mV at tt and ss_cold. At ff, 70 C they follow within 1.7 mV from 300 pA up, and err by 5.7 mV at 100 pA and 14.5 mV at 30 pA |
| trim4 to trim0, half | in | DAC A code and half-unit cell, from trim_ctrl or the fuses |
| swap, cmp_clk | in | comparator input swap and clock, from trim_ctrl |
| cmp_out | out | comparator decision, to trim_ctrl |

doc/trim_ctrl.md gives the trim controller's ports and sequence. The netlist's subcircuit rodeye_pair_open has four more ports, src_a, src_b, fbk_a and fbk_b, the loop-break points that rodeye_pair joins to pd_a, pd_b, out_a and out_b. Only the loop testbench opens them.

## Measured figures

Rows marked as the project's own are ours, the rest are the specification's. A trim row gives the range over its 10 mismatch samples at each corner, with the code of the sample-free run beside the function row. Receptor margins are at 100 pA, 0.3 nA and 1.1 nA.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| phase, 10 Hz grating at 1 nA | 42 to 48 deg | 45.54 | 45.50 | 45.90 | extracted |
| phase_mismatch, 10 samples a corner | 42 to 48 deg | 45.52 to 45.55 | 45.47 to 45.54 | 45.86 to 45.99 | extracted |
| step, +10% from 1 nA, pixels A and B | 15 to 45 mV | 24.74, 24.72 | 20.19, 20.18 | 27.53, 27.51 | extracted |
| bandwidth at 100 pA | at least 500 Hz | 1507 | 1526 | 1323 | extracted |
| adaptation corner at 70 C | at most 0.5 Hz | 0.138 | 0.084 | 0.285 | extracted |
| quiescent current | at most 400 nA | 383 | | | extracted |
| trim_span_low, code 0 | at most −16 mV | −22.2 | −20.6 | −27.4 | extracted |
| trim_span_high, code 31 | at least 16 mV | 23.7 | 22.1 | 29.8 | extracted |
| trim at 27 C, 10 samples a corner | at most 2 mV | 0.04 to 0.79 | 0.07 to 1.03 | 0.09 to 0.86 | extracted |
| function, trim without mismatch (code) | at most 2 mV | 0.002 (15) | 0.049 | 0.001 | extracted |
| receptor_margin | at least 45 deg | 54.6, 70.4, 81.8 | 57.4, 74.4, 88.2 | 63.8, 72.7, 82.6 | extracted |
| buffer_margin with the comparator load | at least 60 deg | 82.3 | 82.9 | 82.6 | extracted |
| offset_untrimmed, 30 samples (stretch) | reported | −19.1 to 18.8 mV | | | extracted |
| offset_sigma, 30 samples (stretch) | at most 5 mV | 7.94, unmet | | | extracted |
| trim_drift, 0 to 70 C, 10 samples (stretch) | at most 3 mV | 0.55 to 3.22, unmet on one sample | | | extracted |
| model_step, model against transistors | at most 10% | 4.41 | 4.71 | 4.94 | model and extracted |
| logic_bench, failed checks | 0 | 0 | | | RTL in Icarus |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| flow_violations | 0 | 0 | | | stock flow |
| flow_setup, worse of slow and fast | at least 0 ns | 29,999 | | | stock flow |
| flow_hold, worse of slow and fast | at least 0 ns | 0.118 | | | stock flow |
| adaptation_low_supply, 70 C and 1.14 V (our own) | at most 0.5 Hz | 0.135 | 0.084 | 0.308 | extracted |
| adaptation_dim, 100 pA, 70 C, 1.14 and 1.32 V (our own) | at most 0.5 Hz | 0.148, 0.164 | 0.095, 0.114 | 0.318, 0.296 | extracted |
| adaptation_dim_30p, 30 pA, 70 C, 1.14 and 1.32 V (our own stretch) | at most 0.5 Hz | 0.152, 0.167 | 0.099, 0.119 | 0.285, 0.176 | extracted |
| receptor_margin_low_supply, 70 C and 1.14 V (our own) | at least 45 deg | 56.3, 71.6, 82.5 | 56.3, 72.4, 83.0 | 60.4, 71.9, 82.6 | extracted |
| receptor_gain, lowest in-band loop gain (our own) | at least 3 | 12.2 | 5.67 | 6.44 | extracted |
| amp_headroom, Mn stack at 70 C from 100 pA (our own) | at least 240 mV | 436 | 634 | 262 | extracted |
| load_headroom, pixel load at 0 C to 3 nA (our own) | at least 100 mV | 388 | 104 | 727 | extracted |
| buffer_follow, 30 pA to 3 nA (our own) | at most 2 mV | 1.02 | 0.91 | 14.5, unmet | extracted |
| bandwidth_target at 100 pA (our own) | at least 1000 Hz | 1507 | 1526 | 1323 | extracted |
| neighbour_move, neighbour from 100 pA to 10 nA (our own) | at most 1 mV | 0.051 | 0.020 | 0.056 | extracted |
| bias_accuracy, 1.14 and 1.32 V (our own) | at most 10% | 1.96, 2.39 | 1.63, 2.10 | 4.47, 4.99 | schematic bias cell |
| trim_noise, seeded shot noise (our own stretch) | at most 2 mV | 0.005 (15) | | | extracted |

Every row of the specification is met. The one row of our own that is open, buffer_follow, fails at ff, 70 C and 30 pA, where the pixel output sits at 48 mV and the buffer's nMOS mirror leaves saturation. It errs by 14.5 mV there and by 5.7 mV at 100 pA (doc/adaptive_node.md, doc/design_failures.rst). The stretch rows offset_sigma and trim_drift are unmet, and signoff/pending gives each open item with its reason.

The drawn core is judged on its own by `signoff run signoff/core.toml` in the same CI run, which ended SIGNOFF PASS. The kit's KLayout DRC deck finds no error (density and antenna rules are not run), LVS matches, and the core measures 354 x 438 um. doc/layout.md describes it.

![Drawn core](core_layout.png)

## Curves

`make plots PLOT_SPEC=build/signoff/rodeye_pair/spec`, run on the run folder of the CI run above, draws the first three pictures with doc/plots.py. The step and the small-signal response come from the model bench's transistor runs on the extracted core, and the step also shows the model with its parameters fitted in the same run.

![Step response](datasheet_step.png)

![Small-signal response](datasheet_response.png)

The adaptation corner at 27 C is 0.038 Hz at 1 nA and 0.041 Hz at 100 pA. The corner that the adaptation row judges is at 70 C, where the leakage into fb is larger. At 100 pA the low-pass peaks by about 1.2 near 1 kHz, since the receptor loop has 54.6 deg of margin there.

![Trim](datasheet_trim.png)

The trim at tt starts from the operating point, waits 2^3 clocks after the start pulse, sets the DAC to 16 and runs the two searches of five votes a bit. Each comparator decision kicks both outputs, which settle well before the next decision. The trim ends at code 15 with a residual of 2.4 uV.

![Phase against grating frequency](datasheet_phase.png)

The phase curve comes from the model, by `make sweep-phase CORNER=tt` on commit 6ca2795, whose build/sweeps/phase_tt.png is copied here (doc/model_sweeps.md). With equal light the model's pixels are the same filter, so the pair reads 45 deg within 0.02 deg. With pixel B 20% brighter the pair reads 44.98 deg at 10 Hz and 44.88 deg at 300 Hz. Frequencies below 10 Hz were not run, since the model costs about 0.13 s of CPU for each millisecond of simulated time in Icarus.

## Noise

The noise figure is an estimate from .noise, not a measurement. ngspice has no periodic noise analysis, and the clocked comparator has no small-signal operating point, so its own noise is not included. The noise bench adds each photodiode's shot noise of 2qI at 1 nA and reads out_a − out_b at the comparator input. These figures are from the extracted core at each corner on commit f2c64d6 (doc/trim_ctrl.md).

| Corner | Noise, 0.01 Hz to 10 MHz (mV rms) | Below 60 Hz (mV rms) | Above 60 Hz (mV rms) |
|---|---|---|---|
| tt | 1.29 | 0.98 | 0.84 |
| ss_cold | 1.20 | 0.93 | 0.75 |
| ff_hot | 1.24 | 0.87 | 0.89 |

The trim_noise row above runs one whole-circuit trim with seeded white shot noise on each photodiode and reads 0.005 mV at code 15.

## Model records

| Record | Result | Run |
|---|---|---|
| trim yield of the model, 1000 drawn samples | 985 of 1000 (98.5%), every residual above 2 mV with fault asserted, worst 1.2 mV with fault low | `make sweep-yield` at tt (doc/model_sweeps.md) |
| phase against grating frequency | above | `make sweep-phase` at tt |
| power-up wait | not modelled, the model starts settled | |

doc/trim_ctrl.md gives the production wait from the transistor power-up runs on the extracted core, 53.4 s at tt and 256 s at ss with 27 C, and the wait_exp of 23 chosen from them.
