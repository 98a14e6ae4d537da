# Sweeps on the model

Some records need more simulated time or more samples than CI can afford on transistors, so we take them from the behavioural model (doc/model.md). mk/sweeps.mk has a make target for each. Every target first runs the model bench at the corner that it is given, with the core extracted and the other blocks as schematics, and then uses the parameters of that run, so no parameter file is kept. Results go to build/sweeps/, which is not committed. Every figure in this document comes from the model.

| Record | Command | Result files | CPU time at tt | Wall time at tt |
|---|---|---|---|---|
| phase against frequency | `make sweep-phase` | build/sweeps/phase_tt.md, build/sweeps/phase_tt.png | 4.5 min | 2.9 min |
| trim yield | `make sweep-yield` | build/sweeps/yield_tt.md, build/sweeps/yield_tt/runs/samples.csv | 2.8 min | 2.0 min |

The phase and yield figures below come from one run each of `make sweep-phase` and `make sweep-yield` with their defaults (CORNER=tt, SAMPLES=1000, SEED=1, SWEEP_JOBS=2) on commit 65bd79e, while the working tree held uncommitted changes to documents only. The result files name the commit as 65bd79e+changes. The CPU and wall times in the table above come from the runs on commit 6ca2795, and these runs were not timed. Other jobs shared the machine, and the times include the signoff runs that each target starts and, for the phase target, the install of matplotlib into build/venv.

## Phase against frequency

benches/sweeps/grating_tb.sv drives both pixels of the model with a sine grating of 10% contrast, pixel B 45 degrees behind pixel A, as the grating bench does on the transistors. The contrast fades in over the first quarter period, so that both pixels start settled at their mean light. Without the fade, pixel B would start 7% below its mean and its adaptation would drift by about 16 mV over seconds. benches/sweeps/phase_sweep.py runs one bench for each light and frequency. It fits both outputs with the phase fit of rodeye/phase.py over two periods, after dropping half a period or 5 ms, whichever is longer.

The fit runs without its drift term. When we tried the drift term on the earlier model, it fitted an exponential of a tenth of a period to the model's second harmonic and moved an equal pair by up to 0.18 degrees. We did not try it on these runs. In these records the second harmonic is 2.4 to 3.1% of the fundamental, and a straight line fitted beside the sine and its second harmonic moves by at most 0.04 mV over the fitted periods in either pixel, so a plain sine fit over whole periods is enough.

The model bench at tt, on the extracted core, gave f0_hz = 3079, f0_exponent = 0.351, q = 0.603 and q_exponent = −0.127, with a step error of 5.84%. The pixels see the same mean light in the first three cases. In the fourth, pixel B sees 1.2 nA against 1 nA on pixel A, which is how the two pixels differ in the model. The last column gives what the model's small-signal H(s) predicts for that pair, with each pixel linearised at its own level.

| Frequency (Hz) | 100 pA | 1 nA | 10 nA | 1 nA, B +20% | 1 nA, B +20%, H(s) |
|---|---|---|---|---|---|
| 10 | not run | 44.97 | not run | 44.96 | 44.99 |
| 20 | 44.98 | 44.98 | 44.98 | 44.96 | 44.98 |
| 50 | 44.98 | 44.98 | 44.98 | 44.92 | 44.94 |
| 100 | 44.99 | 44.99 | 44.99 | 44.87 | 44.88 |
| 200 | 45.01 | 45.01 | 45.01 | 44.76 | 44.75 |
| 300 | 44.98 | 44.98 | 44.98 | 44.61 | 44.63 |

Phases are in degrees, positive when B lags A. The largest rms residual of any fit was 0.50 mV, and nearly all of it is the second harmonic. The plot build/sweeps/phase_tt.png shows the same data, and doc/datasheet_phase.png is a copy of it.

An equal pair reads 45 degrees within 0.02 degrees at every light and frequency. This is expected, because the model's two pixels are the same filter and B's light is A's light delayed, so these columns check the bench and the fit rather than the design. The small ripple against frequency is the same at every light.

With pixel B 20% brighter, B's natural frequency is 6.6% higher and its Q 2.3% lower. Well below f0 the lag of the low-pass follows 1/(f0 Q), and that product rises by 4.1%. B therefore lags a little less than A, and against the equal pair at the same frequency the pair reads 0.37 degrees lower at 300 Hz and 0.01 degrees lower at 10 Hz. Every value lies within 0.03 degrees of H(s). With the Miller capacitor the receptor's low-pass follows the light more closely than before, when the same pair read only 0.10 degrees lower at 300 Hz. The model's adaptation corner does not depend on the light, so light mismatch does not move the phase at low frequency in the model, and H(s) gives 45.00 degrees at 0.1 Hz and at 1 Hz for this pair. The transistors' adaptation corner does move with the light, and the model does not show that.

The sweep does not cover 0.1 to 10 Hz, and 10 Hz was run only in the two cases at 1 nA. The 22 Icarus runs simulated 1.41 s in all and took 124 s of CPU, so a moving pair costs about 0.09 s of CPU for each millisecond of simulated time. Each record holds 2.5 periods up to 100 Hz, so a frequency there costs about 220 s of CPU divided by the frequency in hertz. 1 Hz would take about 4 minutes of CPU for each case and 0.1 Hz about 40 minutes. The rest of the target's CPU time went to the model bench.

## Trim yield

benches/sweeps/yield_tb.sv puts rtl/trim_ctrl.sv on the model as the logic bench does, with 1 nA on both pixels and VOTES = 5, so each trim takes 71 clocks. It loads a numbered set of parameter files one after another through load_parameters, runs one trim at wait_exp = 3 on each, and writes the code, fault, the clocks to done and out_a − out_b after done. benches/sweeps/yield_sweep.py writes the parameter files from the fresh model parameters and draws three values for each sample from one seeded generator. The draws are centred on the model bench's parameters, which carry no mismatch.

| Draw | Applied as | Sigma | Source |
|---|---|---|---|
| untrimmed offset | added to offset_a_v | 5.36 mV | sample sigma of the offset bench's 30 mismatch samples at the corner, run by the target |
| DAC span | factor on dac_low_v and dac_high_v | 8.86% | kit threshold mismatch of the devices that set the span, table below |
| comparator offset | added to comparator_offset_v | 1.65 mV | the kit-mismatch estimate in doc/comparator.md, the largest over the corners |

The offset bench reads the offset with both DACs at code 15, so the span scales about code 15 and the drawn offset remains the offset there. The 30 offset samples ran on the extracted core and spread from −12.0 to +9.2 mV. The extracted netlist orders its devices differently from the schematic, and every layout change reorders them, which gives other draws from the same seeds. Its sigma went from 6.95 mV before the follower to 9.01 mV with it and to 5.36 mV after the light-range changes to the pixel (6.05 mV on the schematic), and with 30 samples a sigma carries about 13% of standard error.

No run of the project measures the spread of the DAC's span, because the dac bench has no mismatch samples. We therefore derive it from the kit's threshold mismatch, 3.9 mV um for nMOS and 2.2 mV um for pMOS over the square root of the area. DAC A's span in volts is its current over the current in buffer A's tail, since the buffer's input pair runs in weak inversion and its gm follows its current. A threshold error moves a device's current by gm/I times the error. We take gm/I = 32.5 /V for every device, the weak-inversion value that the circuit's 1.6% for one 20 um² DAC unit implies. Devices in moderate inversion have a lower gm/I, so the figure is an upper estimate of the threshold part, and mobility mismatch is left out. The reference feeds both currents and drops out of the ratio, and the cascode over the load copy sets no current. Equal devices that draw apart act as one draw on their total area. The sweep applies the devices below.

| Devices | Role | Type | Area (um²) | Threshold sigma (mV) | Current sigma (%) |
|---|---|---|---|---|---|
| xu0 to xu4 | DAC A's 31 units | pMOS | 620 | 0.09 | 0.29 |
| xpbd | DAC bias diode | pMOS | 80 | 0.25 | 0.80 |
| xn2a, xn2b | DAC bias copy of the reference | nMOS | 3 | 2.25 | 7.32 |
| xn1a, xn1b | load and tail bias copy of the reference | nMOS | 33 | 0.68 | 2.21 |
| xpbp | load and tail bias diode | pMOS | 4 | 1.10 | 3.58 |
| xmt1, xmt2 | buffer A's tail | pMOS | 8 | 0.78 | 2.53 |
| span | | | | | 8.86 |

DAC A's own units add only 0.29%, because its 31 units draw apart, and the single small copy xn2a and xn2b of the bias cell dominates. A wider copy would cut the span's spread, and we have not made that change.

| Figure | Value |
|---|---|
| samples | 1000, seed 1 |
| untrimmed offsets drawn | −19.04 to 20.13 mV |
| nominal span, LSB | −22.31 to 23.80 mV, 1.487 mV |
| clocks of each trim | 71 in every sample |
| codes | 2 to 30 |
| residual above 2 mV | 0 |
| fault asserted | 1 |
| yield, residual within 2 mV and fault low | 999 of 1000, 99.9% |
| worst residual | −1.16 mV, sample 6 |

| Residual magnitude (mV) | Samples |
|---|---|
| 0 to 0.25 | 334 |
| 0.25 to 0.5 | 317 |
| 0.5 to 0.75 | 228 |
| 0.75 to 1 | 104 |
| 1 to 1.25 | 17 |
| 1.25 to 2 | 0 |
| above 2 | 0 |

No sample keeps more than 2 mV. The one reject, sample 183, drew +15.4 mV against a span 25% short, so one search ended at a rail and fault was asserted, though the averaged code 2 left only 0.97 mV. We count a part with fault asserted as a reject, which gives the yield of 99.9%.

These figures come from one run of `make sweep-yield` with its defaults on commit 65bd79e, while the working tree held uncommitted changes to documents only. The same sweep gave 98.5% on commit 6ca2795, with an offset sigma of 9.01 mV, and 99.7% on commit 7ab6cc5, before the follower, with 6.95 mV. The span now reaches 4.2 to 4.4 sigma of the offset either side at tt, against 2.6 to 2.8 before the light-range changes, and the larger span sigma of the narrow DAC bias copy is what is left.

The model has no noise, so every vote of a bit agrees, and the yield holds for a noiseless comparator only. The noise at the comparator input is 1.07 mV rms at tt (doc/trim_ctrl.md), which would move codes that this sweep does not. DAC nonlinearity is not in the model, which scales the whole span of a sample but gives every bit its ideal weight. The 1000 trims took 0.7 s of Icarus CPU, and nearly all of the target's time goes to the model and offset benches.
