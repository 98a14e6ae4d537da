# rodeye-pair datasheet

rodeye-pair is a trimmed two-pixel adaptive photoreceptor front end on IHP SG13G2, for the elementary motion detectors of an optical-flow chip. Each pixel is Delbrück's adaptive logarithmic photoreceptor with a capacitive divider of A_C = 9, followed by a unity-gain buffer. At production test a 5-bit current DAC in buffer A's mirror, a StrongARM comparator with swap gates and the trim controller null the offset between the two buffered outputs, and the code goes to fuses. The pair runs from 1.14 to 1.32 V and 0 to 70 C.

Every figure names the run that made it and the view it comes from. Extracted means the matched core (both photoreceptors and both buffers) simulated as extracted from its layout with capacitance, while the bias, DAC and comparator are schematics. Schematic means every block as its schematic. Model means the behavioural model of doc/model.md with its parameters fitted at that corner. Unless a row says otherwise, the figures come from `signoff run signoff/rodeye_pair.toml` under .ci/run on commit 7ab6cc5, in a fresh clone with an empty HOME.

## Error budget

### Phase between the pixels, 45 ± 3 deg

The phase difference moves when the two pixels' transfer functions at 10 Hz differ. At 10 Hz each pixel leads through the adaptation's pole and zero and lags through its low-pass, and we split the 3 deg by these sources. The estimates take the model bench's fits at each corner and ask how far a given difference between the pixels moves the phase. The kit's mismatch model holds no spread of the leakage that sets the adaptation corner, so that share is an allocation against an assumed 50% difference, not a measured spread.

| Source | Allocation (deg) | Estimate or measurement |
|---|---|---|
| adaptation corner, different in the two pixels | 1.5 | the lead at 10 Hz is 0.25, 0.11 and 1.29 deg at tt, ss_cold and ff_hot, so a corner 50% higher in one pixel moves the phase by 0.12, 0.05 and 0.65 deg |
| receptor low-pass, different in the two pixels | 0.5 | the lag at 10 Hz is 0.44, 0.47 and 0.28 deg, so an f0 20% lower in one pixel moves the phase by 0.11, 0.12 and 0.07 deg |
| buffers, DAC state and comparator load | 0.3 | both buffers carry the same DAC array and see the comparator alike, so only their mismatch remains |
| nominal pair and phase fit | 0.7 | the pair without mismatch reads 45.12 to 45.17 deg over the corners (extracted) |
| total | 3.0 | 45.05 to 45.24 deg over 30 mismatch samples (extracted) |

### Trimmed offset, at most 2 mV

| Source | Allocation (mV) | Estimate or measurement |
|---|---|---|
| quantisation, half of the step from code 15 to 16 | 1.0 | that step is 0.95, 0.93 and 0.93 of the mean LSB of 1.71, 1.59 and 2.03 mV at tt, ss_cold and ff_hot (dac bench, extracted), so half of it is 0.81, 0.74 and 0.95 mV |
| DAC step error near the trim code | 0.2 | the 15 to 16 step falls 0.05 to 0.07 LSB short of the mean, 0.14 mV at most |
| comparator offset left after the swapped search | 0.25 | trip points within 0.15 mV at codes 0, 15 and 31 in both swap states (doc/comparator.md, schematic) |
| settling of the comparator kick | 0.05 | 3 uV left 45 us after a decision (doc/comparator.md) |
| simulation | 0.1 | at reltol 1e-4 a trip point is resolved to about 0.1 mV (doc/comparator.md) |
| reserve | 0.4 | |
| total | 2.0 | 0.031 to 1.47 mV over 30 mismatch samples (extracted) |

Noise is not in the limit's check, since ngspice's devices are silent in a transient. The estimate from .noise, described below, is 0.69 mV rms below 60 Hz at tt, which the trim stores in the code. At one sigma it uses the reserve and more, so the trimmed offset of a real part has about 1 mV less margin than the noiseless benches show.

## Operating conditions

| Item | Range |
|---|---|
| supply | 1.14 to 1.32 V |
| temperature | 0 to 70 C |
| photocurrent, each pixel | 30 pA to 10 nA, with 0.5 pF of photodiode capacitance |
| reference current iref | 20 nA from vdd |
| trim clock | 10 kHz, at least 40% duty, at production test |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| iref | in | 20 nA reference current |
| pd_a, pd_b | in | photodiode cathodes |
| out_a, out_b | out | buffered pixel outputs, about 0.13 to 0.74 V from 30 pA to 10 nA over the three corners and 0 to 70 C (levels bench, extracted) |
| trim4 to trim0, half | in | DAC A code and half-unit cell, from trim_ctrl or the fuses |
| swap, cmp_clk | in | comparator input swap and clock, from trim_ctrl |
| cmp_out | out | comparator decision, to trim_ctrl |

doc/trim_ctrl.md gives the trim controller's ports and sequence.

## Measured figures

Rows marked as the project's own are ours, the rest are the specification's. A trim row gives the range over its 10 mismatch samples at each corner, with the code of the sample-free run beside the function row.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| phase, 10 Hz grating at 1 nA | 42 to 48 deg | 45.17 | 45.12 | 45.16 | extracted |
| phase_mismatch, 10 samples a corner | 42 to 48 deg | 45.14 to 45.20 | 45.05 to 45.15 | 45.14 to 45.25 | extracted |
| step, +10% from 1 nA, pixels A and B | 15 to 45 mV | 24.75, 24.73 | 22.70, 22.68 | 22.06, 22.04 | extracted |
| bandwidth at 100 pA | at least 500 Hz | 1457 | 1417 | 1470 | extracted |
| adaptation corner at 70 C | at most 0.5 Hz | 0.169 | 0.104 | 0.278 | extracted |
| adaptation_low_supply, 70 C and 1.14 V (our own) | at most 0.5 Hz | 0.165 | 0.104 | 0.351 | extracted |
| quiescent current | at most 400 nA | 311 | | | extracted |
| trim_span_low, code 0 | at most −16 mV | −25.6 | −23.9 | −30.3 | extracted |
| trim_span_high, code 31 | at least 16 mV | 27.3 | 25.5 | 32.7 | extracted |
| trim at 27 C, 10 samples a corner | at most 2 mV | 0.17 to 0.72 | 0.03 to 1.47 | 0.03 to 0.79 | extracted |
| function, trim without mismatch (code) | at most 2 mV | 0.008 (15) | 0.006 (15) | 0.019 (15) | extracted |
| receptor_margin at 100 pA, 0.3 nA and 1.1 nA | at least 45 deg | 60.8, 77.8, 89.4 | 61.2, 78.9, 89.6 | unmet, loop gain 0.25 at 100 pA | extracted |
| buffer_margin with the comparator load | at least 60 deg | 82.3 | 83.0 | not printed, 81.0 read by hand | extracted |
| offset_untrimmed, 30 samples (stretch) | reported | −15.9 to 10.0 mV | | | extracted |
| offset_sigma, 30 samples (stretch) | at most 5 mV | 6.95, unmet | | | extracted |
| trim_drift, 0 to 70 C, 10 samples (stretch) | at most 3 mV | 0.32 to 1.31 | | | extracted |
| trim_noise, seeded shot noise (our own stretch) | at most 2 mV | 0.32 (15) | | | extracted |
| model_step, model against transistors | at most 10% | 3.66 | 3.65 | 6.42 | model and extracted |
| logic_bench, failed checks | 0 | 0 | | | RTL in Icarus |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| flow_violations | 0 | 0 | | | stock flow |
| flow_setup, worse of slow and fast | at least 0 ns | 29,998.7 | | | stock flow |
| flow_hold, worse of slow and fast | at least 0 ns | 0.115 | | | stock flow |

The receptor and buffer margins at ff_hot are open. At ff, 70 C the pixel output sits at 147 mV at 100 pA, the Mn stack runs at the edge of saturation and the receptor's loop gain stays below one up to about 0.3 nA. doc/adaptive_node.md and doc/design_failures.rst give the three recorded attempts. The buffer's margin at ff_hot is 81.0 deg and the receptor's at 1.1 nA 111.9 deg, read from the same CI run's loop files with `python3 -m rodeye margin` by hand, since the bench's post stops on the receptor's error at 100 pA.

The drawn core is judged on its own by `signoff run signoff/core.toml` in the same CI run, which ended SIGNOFF PASS. The kit's KLayout DRC deck finds no error (density and antenna rules are not run), LVS matches, and the core measures 306 x 422 um. doc/layout.md describes it.

![Drawn core](core_layout.png)

## Curves

The script doc/plots.py draws the first three pictures from the run folder of the CI run above (`python3 doc/plots.py build/signoff/rodeye_pair/spec doc` in that clone). The step and the small-signal response come from the model bench's transistor runs on the extracted core, and the step also shows the model with its parameters fitted in the same run.

![Step response](datasheet_step.png)

![Small-signal response](datasheet_response.png)

The adaptation corner at 27 C is 0.051 Hz at 1 nA and 0.054 Hz at 100 pA. The corner that the adaptation row judges is at 70 C, where the leakage into fb is larger.

![Trim](datasheet_trim.png)

The trim at tt starts from the operating point, waits 2^3 clocks after the start pulse, sets the DAC to 16 and runs the two searches of seven votes a bit. Each comparator decision kicks both outputs, which settle well before the next decision. The trim ends at code 15 with a residual of 8 uV.

![Phase against grating frequency](datasheet_phase.png)

The phase curve comes from the model, by `make sweep-phase CORNER=tt` on commit 29ee9f8, whose build/sweeps/phase_tt.png is copied here (doc/model_sweeps.md). With equal light the model's pixels are the same filter, so the pair reads 45 deg within 0.02 deg. With pixel B 20% brighter, B's low-pass is faster and the pair reads 44.95 deg at 10 Hz and 44.0 deg at 300 Hz. Frequencies below 10 Hz were not run, since the model costs about 0.34 s of CPU for each millisecond of simulated time in Icarus.

## Noise

The noise figure is an estimate from .noise, not a measurement. ngspice has no periodic noise analysis, and the clocked comparator has no small-signal operating point, so its own noise is not included. The noise bench adds each photodiode's shot noise of 2qI at 1 nA and reads out_a − out_b at the comparator input. These figures are from the schematic at each corner (doc/trim_ctrl.md).

| Corner | Noise, 0.01 Hz to 10 MHz (mV rms) | Below 60 Hz (mV rms) | Above 60 Hz (mV rms) |
|---|---|---|---|
| tt | 1.30 | 0.69 | 1.10 |
| ss_cold | 1.22 | 0.69 | 1.01 |
| ff_hot | 0.95 | 0.37 | 0.87 |

The trim_noise row above runs one whole-circuit trim with seeded white shot noise on each photodiode and reads 0.32 mV at code 15.

## Model records

| Record | Result | Run |
|---|---|---|
| trim yield of the model, 1000 drawn samples | no residual above 2 mV, worst 1.68 mV, fault asserted in 3 samples (99.7%) | `make sweep-yield` at tt (doc/model_sweeps.md) |
| phase against grating frequency | above | `make sweep-phase` at tt |
| power-up wait | not modelled, the model starts settled | |

doc/trim_ctrl.md gives the production wait from the transistor power-up run (`make powerup`), 26.7 s at tt and 93.9 s at ss with 27 C, on the schematic, and the wait_exp of 21 chosen from it.
