# rodeye-pair datasheet

rodeye-pair is a trimmed two-pixel adaptive photoreceptor front end on IHP SG13G2, for the elementary motion detectors of an optical-flow chip. Each pixel is Delbrück's adaptive logarithmic photoreceptor with a capacitive divider of A_C = 9, followed by a unity-gain buffer. A level-shifting follower in an isolated well inside each receptor loop keeps the amplifier saturated from 30 pA to 10 nA at every corner, a MIM capacitor on the amplifier's drain holds the loop's dominant pole, and a small Miller capacitor to the photodiode node keeps the loop stable in dim light. At production test a 5-bit current DAC in buffer A's mirror, a StrongARM comparator with swap gates and the trim controller null the offset between the two buffered outputs, and the code goes to fuses. The pair runs from 1.14 to 1.32 V and 0 to 70 C.

Every figure names the run that made it and the view it comes from. Extracted means the matched core (both photoreceptors and both buffers) simulated as extracted from its layout with capacitance, while the bias, DAC and comparator are schematics. Schematic means every block as its schematic. Model means the behavioural model of doc/model.md with its parameters fitted at that corner. Unless a row says otherwise, the figures come from one `signoff run signoff/rodeye_pair.toml` on commit 65bd79e in the working copy, which ended SIGNOFF PASS. The CI run on commit 559c0ed, whose circuits and benches are the same, gave every figure the same to the last digit, and the README gives its time.

The adaptation figures assume no leakage through the MIM capacitors. The kit's cap_cmim model carries none, so the divider, C_comp and the buffers' load capacitors add nothing to the current on fb in any run here.

## Error budget

### Phase between the pixels, 45 ± 3 deg

The phase difference moves when the two pixels' transfer functions at 10 Hz differ. At 10 Hz each pixel leads through the adaptation's pole and zero and lags through its low-pass, and we split the 3 deg by these sources. The estimates take the model bench's fits at each corner from the same CI run and ask how far a given difference between the pixels moves the phase. The kit's mismatch model holds no spread of the leakage that sets the adaptation corner, so that share is an allocation against an assumed 50% difference, not a measured spread.

| Source | Allocation (deg) | Estimate or measurement |
|---|---|---|
| adaptation corner, different in the two pixels | 1.2 | the lead at 10 Hz is 0.30, 0.13 and 1.74 deg at tt, ss_cold and ff_hot, so a corner 50% higher in one pixel moves the phase by 0.15, 0.07 and 0.87 deg |
| receptor low-pass, different in the two pixels | 0.5 | the lag at 10 Hz is 0.31, 0.31 and 0.33 deg, so an f0 20% lower in one pixel moves the phase by 0.08 deg at each corner |
| buffers, DAC state and comparator load | 0.3 | both buffers carry the same DAC array and see the comparator alike, so only their mismatch remains |
| nominal pair and phase fit | 1.0 | the pair without mismatch reads 45.49 to 45.96 deg over the corners (extracted) |
| total | 3.0 | 45.48 to 46.03 deg over 30 mismatch samples (extracted) |

The pair without mismatch reads 0.5 to 1.0 deg above 45 deg, against 0.12 to 0.17 deg before the follower (CI run on commit 7ab6cc5). We have not traced that shift. The pixels are identical in that run, so it comes from the drawn core's coupling between them or from the fit, and it takes most of this line's allocation at ff_hot.

### Trimmed offset, at most 2 mV

| Source | Allocation (mV) | Estimate or measurement |
|---|---|---|
| quantisation, half of the step from code 15 to 16 | 1.0 | that step is 0.98, 0.96 and 0.93 of the mean LSB of 1.49, 1.39 and 1.88 mV at tt, ss_cold and ff_hot (dac bench, extracted), so half of it is 0.73, 0.67 and 0.88 mV |
| DAC step error near the trim code | 0.2 | the 15 to 16 step is 0.07 LSB short of the mean at ff_hot, 0.12 mV, and less elsewhere |
| comparator offset left after the swapped search | 0.25 | trip points within 10 uV at tt and within 83 uV at ss_cold at codes 0, 15 and 31 in both swap states, and within 10 uV at ff_hot at codes 0 and 15 (doc/comparator.md, extracted core before the DAC bias cascode) |
| settling of the comparator kick | 0.05 | each output within 1.6 uV of its value 1 us before the next decision (doc/comparator.md) |
| simulation | 0.1 | at reltol 1e-4 a trip point is resolved to about 0.1 mV (doc/comparator.md) |
| reserve | 0.4 | |
| total | 2.0 | 0.046 to 0.77 mV over 30 mismatch samples (extracted) |

The trim row is judged without noise, since ngspice's devices are silent in a transient. The estimate from .noise, described below, is 0.67 mV rms below 60 Hz at tt, which the trim stores in the code. With the noise bench's noise on its decisions, a trim can end more than 2 mV from balance, so a small share of real parts can trim outside the limit. With a comparator offset the rounded mean of the two searches can leave up to one LSB (doc/trim_ctrl.md), 1.88 mV at ff_hot, so a part with a large comparator offset can use the whole limit.

## Operating conditions

| Item | Range |
|---|---|
| supply | 1.14 to 1.32 V |
| temperature | 0 to 70 C |
| photocurrent, each pixel | 30 pA to 10 nA, with 0.5 pF of photodiode capacitance, at every corner |
| reference current iref | 20 nA from vdd |
| trim clock | 10 kHz, at least 40% duty, at production test |
| production settling wait | wait_exp = 23, 839 s after power-up (doc/trim_ctrl.md) |

## Light range

Every row below holds from 30 pA to 10 nA of photocurrent at each of the three corners and at the crossings that `make crossed` runs (doc/crossed_corners.md). The loop, levels and adaptation benches run at 30 pA, 100 pA, 0.3 nA, 1.1 nA, 3 nA and 10 nA, and the rows of our own over that range judge the receptor's margin and in-band gain, the headroom of the Mn stack, the pixel load and the sinks, and the buffer's error. Two things are not covered over the whole range. At 10 nA and 0 or 27 C the pixel output rises up to 29 mV above fb at ss_cold, against the rule of one sign of leakage on fb, which no row judges (doc/adaptive_node.md). Above 0.7 V, which the pixel outputs reach above about 3 nA at ss_cold, the comparator has not been simulated. The trim benches run at 1 nA and 27 C, where the outputs sit at 315 to 608 mV over the corners, and production test should trim near that light. At the bottom end the Mn stack's gate current adds about 9, 22 and 51 pA of dark current on pd at ss_cold, tt and ff_hot (doc/adaptive_node.md), so at 30 pA a pixel's answer to contrast is 77%, 58% and 37% of a dark-free pixel's. Every row includes it, but no row judges the contrast gain at 30 pA. At the top end the buffers' tails keep only 57 mV (ss, 0 C, 1.14 V, 10 nA, schematic), below 4 U_T. The buffers still follow within 1.24 mV there, but their loop margin is judged at 1 nA only.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| iref | in | 20 nA reference current |
| pd_a, pd_b | in | photodiode cathodes |
| out_a, out_b | out | buffered pixel outputs. The pixel outputs span 152 to 773 mV from 30 pA to 10 nA over the three corners and 0 to 70 C, and 789 mV at ss, 0 C, 1.32 V, 10 nA (levels bench and make crossed, extracted, commit 65bd79e). The buffers follow them within 1.24 mV |
| trim4 to trim0, half | in | DAC A code and half-unit cell, from trim_ctrl or the fuses |
| swap, cmp_clk | in | comparator input swap and clock, from trim_ctrl |
| cmp_out | out | comparator decision, to trim_ctrl |

doc/trim_ctrl.md gives the trim controller's ports and sequence. The netlist's subcircuit rodeye_pair_open has four more ports, src_a, src_b, fbk_a and fbk_b, the loop-break points that rodeye_pair joins to pd_a, pd_b, out_a and out_b. Only the loop testbench opens them.

## Measured figures

Rows marked as the project's own are ours, the rest are the specification's. A trim row gives the range over its 10 mismatch samples at each corner, with the code of the sample-free run beside the function row. Receptor margins are at 100 pA, 0.3 nA and 1.1 nA, and the range rows give the lowest over 30 pA to 10 nA with the figure at 30 pA in brackets.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| phase, 10 Hz grating at 1 nA | 42 to 48 deg | 45.58 | 45.49 | 45.96 | extracted |
| phase_mismatch, 10 samples a corner | 42 to 48 deg | 45.57 to 45.59 | 45.48 to 45.51 | 45.89 to 46.03 | extracted |
| step, +10% from 1 nA, pixels A and B | 15 to 45 mV | 24.90, 24.88 | 23.05, 23.04 | 27.57, 27.55 | extracted |
| bandwidth at 100 pA | at least 500 Hz | 1559 | 1579 | 1542 | extracted |
| adaptation corner at 70 C | at most 0.5 Hz | 0.146 | 0.082 | 0.334 | extracted |
| quiescent current | at most 400 nA | 380 | | | extracted |
| trim_span_low, code 0 | at most −16 mV | −22.3 | −20.9 | −28.3 | extracted |
| trim_span_high, code 31 | at least 16 mV | 23.8 | 22.3 | 30.1 | extracted |
| trim at 27 C, 10 samples a corner | at most 2 mV | 0.25 to 0.74 | 0.10 to 0.77 | 0.05 to 0.49 | extracted |
| function, trim without mismatch (code) | at most 2 mV | 0.015 (15) | 0.0003 | 0.0012 | extracted |
| receptor_margin | at least 45 deg | 66.1, 69.2, 77.3 | 62.5, 64.0, 71.1 | 71.0, 73.2, 81.1 | extracted |
| buffer_margin with the comparator load | at least 60 deg | 82.4 | 82.9 | 81.9 | extracted |
| offset_untrimmed, 30 samples (stretch) | reported | −12.0 to 9.2 mV | | | extracted |
| offset_sigma, 30 samples (stretch) | at most 5 mV | 5.36, unmet | | | extracted |
| trim_drift, 0 to 70 C, 10 samples (stretch) | at most 3 mV | 0.32 to 5.97, unmet on one sample | | | extracted |
| model_step, model against transistors | at most 10% | 5.84 | 5.94 | 4.54 | model and extracted |
| logic_bench, failed checks | 0 | 0 | | | RTL in Icarus |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| flow_violations | 0 | 0 | | | stock flow |
| flow_setup, worse of slow and fast | at least 0 ns | 29,999 | | | stock flow |
| flow_hold, worse of slow and fast | at least 0 ns | 0.118 | | | stock flow |
| adaptation_low_supply, 70 C and 1.14 V (our own) | at most 0.5 Hz | 0.144 | 0.082 | 0.379 | extracted |
| adaptation_dim, 100 pA, 70 C, 1.14 and 1.32 V (our own) | at most 0.5 Hz | 0.155, 0.166 | 0.091, 0.109 | 0.383, 0.348 | extracted |
| adaptation_dim_30p, 30 pA, 70 C, 1.14 and 1.32 V (our own stretch) | at most 0.5 Hz | 0.157, 0.169 | 0.094, 0.112 | 0.378, 0.334 | extracted |
| receptor_margin_low_supply, 70 C and 1.14 V (our own) | at least 45 deg | 68.0, 70.9, 78.9 | 65.4, 67.4, 74.6 | 70.3, 73.2, 81.2 | extracted |
| receptor_gain, lowest in-band loop gain (our own) | at least 3 | 17.3 | 14.1 | 11.1 | extracted |
| range_margin, 30 pA to 10 nA (our own) | at least 45 deg | 66.1 (70.0) | 62.5 (69.9) | 71.0 (77.5) | extracted |
| range_margin_low_supply, 70 C and 1.14 V (our own) | at least 45 deg | 68.0 (71.7) | 65.4 (71.7) | 70.3 (73.3) | extracted |
| range_gain, 30 pA to 10 nA (our own) | at least 3 | 15.5 | 6.78 | 6.31 | extracted |
| range_gain_low_supply, 70 C and 1.14 V (our own) | at least 3 | 12.7 | 14.1 | 9.30 | extracted |
| amp_headroom, Mn stack at 70 C, 30 pA to 10 nA (our own) | at least 240 mV | 397 | 527 | 291 | extracted |
| load_headroom, pixel load at 0 C, 30 pA to 10 nA (our own) | at least 100 mV | 381 | 149 | 669 | extracted |
| sink_headroom, follower's and replica's sinks (our own) | at least 4 U_T | 7.74 | 10.8 | 4.92 | extracted |
| buffer_follow, 30 pA to 10 nA (our own) | at most 2 mV | 0.89 | 1.24 | 0.84 | extracted |
| bandwidth_target at 100 pA (our own) | at least 1000 Hz | 1559 | 1579 | 1542 | extracted |
| neighbour_move, neighbour from 100 pA to 10 nA (our own) | at most 1 mV | 0.026 | 0.039 | 0.067 | extracted |
| bias_accuracy, 1.14 and 1.32 V (our own) | at most 10% | 2.04, 2.45 | 1.71, 2.17 | 4.52, 5.03 | schematic bias cell |
| well_shift, follower well added (our own) | at most 0.1 mV | 0.0075 | 0.030 | 0.0041 | schematic pixels |
| well_gain, follower well added (our own) | at most 2% | 0.74 | 0.71 | 0.76 | schematic pixels |
| trim_noise, photodiode shot noise only (our own stretch) | at most 2 mV | 0.057 (15) | | | extracted |

Every row of the specification and every row of our own is met, and the run ended SIGNOFF PASS. The stretch rows offset_sigma and trim_drift are unmet, and signoff/pending gives each open item with its reason, among them the follower's isolated well, whose junctions the sign-off LVS and extraction can't carry, so the well rows stand in for them.

The drawn core is judged on its own by `signoff run signoff/core.toml`, which ended SIGNOFF PASS on the same commit. The kit's KLayout DRC deck finds no error (density and antenna rules are not run), LVS matches, and the core measures 354 x 427 um. doc/layout.md describes it.

![Drawn core](core_layout.png)

## Curves

`make plots PLOT_SPEC=build/signoff/rodeye_pair/spec`, run on the run folder of the signoff run above, draws the first three pictures with doc/plots.py. The step and the small-signal response come from the model bench's transistor runs on the extracted core, and the step also shows the model with its parameters fitted in the same run.

![Step response](datasheet_step.png)

![Small-signal response](datasheet_response.png)

The adaptation corner at 27 C is 0.058 Hz at 1 nA and 0.059 Hz at 100 pA. The corner that the adaptation row judges is at 70 C, where the leakage into fb is larger. The low-pass peaks by less than 1% at 100 pA and not at all at 1 nA, since the Miller capacitor gives the receptor loop 66 deg of margin or more at tt.

![Trim](datasheet_trim.png)

The trim at tt starts from the operating point, waits 2^3 clocks after the start pulse, sets the DAC to 16 and runs the two searches of five votes a bit. Each comparator decision kicks both outputs, which settle well before the next decision. The trim ends at code 15 with a residual of 15 uV.

![Phase against grating frequency](datasheet_phase.png)

The phase curve comes from the model, by `make sweep-phase CORNER=tt` on commit 65bd79e, whose build/sweeps/phase_tt.png is copied here (doc/model_sweeps.md). With equal light the model's pixels are the same filter, so the pair reads 45 deg within 0.03 deg. With pixel B 20% brighter the pair reads 44.96 deg at 10 Hz and 44.61 deg at 300 Hz. Frequencies below 10 Hz were not run, since the model costs about 0.09 s of CPU for each millisecond of simulated time in Icarus.

## Noise

The noise figure is an estimate from .noise, not a measurement. ngspice has no periodic noise analysis, and the clocked comparator has no small-signal operating point, so its own noise is not included. The noise bench adds each photodiode's shot noise of 2qI at 1 nA and reads out_a − out_b at the comparator input. These figures are from `make noise` on the extracted core at each corner on commit 65bd79e (doc/trim_ctrl.md).

| Corner | Noise, 0.01 Hz to 10 MHz (mV rms) | Below 60 Hz (mV rms) | Above 60 Hz (mV rms) |
|---|---|---|---|
| tt | 1.07 | 0.67 | 0.83 |
| ss_cold | 1.03 | 0.68 | 0.77 |
| ff_hot | 1.09 | 0.61 | 0.91 |

The trim_noise row above runs one whole-circuit trim with seeded white shot noise on each photodiode and reads 0.057 mV at code 15.

## Model records

| Record | Result | Run |
|---|---|---|
| trim yield of the model, 1000 drawn samples | 999 of 1000 (99.9%), no residual above 2 mV, one part rejected with fault asserted, worst 1.16 mV | `make sweep-yield` at tt on commit 65bd79e (doc/model_sweeps.md) |
| phase against grating frequency | above | `make sweep-phase` at tt |
| power-up wait | not modelled, the model starts settled | |

doc/trim_ctrl.md gives the production wait from the transistor power-up runs on the extracted core, 33.8 s at tt and 140 s at ss with 27 C on commit 65bd79e, and the wait_exp of 23, chosen when the ss figure was 256 s.
