# Sweeps on the model

Some records need more simulated time or more samples than CI can afford on transistors, so we take them from the behavioural model (doc/model.md). mk/sweeps.mk has a make target for each. Every target first runs the model bench at the corner that it is given, with the core extracted and the other blocks as schematics, and then uses the parameters of that run, so no parameter file is kept. Results go to build/sweeps/, which is not committed. Every figure in this document comes from the model.

| Record | Command | Result files | CPU time at tt | Wall time at tt |
|---|---|---|---|---|
| phase against frequency | `make sweep-phase` | build/sweeps/phase_tt.md, build/sweeps/phase_tt.png | 4.5 min | 2.9 min |
| trim yield | `make sweep-yield` | build/sweeps/yield_tt.md, build/sweeps/yield_tt/runs/samples.csv | 2.8 min | 2.0 min |

The phase figures below come from one run of `make sweep-phase` with its defaults (CORNER=tt) on commit 6ca2795, while the working tree held uncommitted changes in files that the target does not read. The yield figures come from one run of `make sweep-yield` with its defaults (CORNER=tt, SAMPLES=1000, SEED=1, SWEEP_JOBS=2) on the same commit with the two changes to its own bench that the yield section names, also uncommitted then. The result files name the commit as 6ca2795+changes. Other jobs shared the machine, and the times include the signoff runs that each target starts and, for the phase target, the install of matplotlib into build/venv.

## Phase against frequency

benches/sweeps/grating_tb.sv drives both pixels of the model with a sine grating of 10% contrast, pixel B 45 degrees behind pixel A, as the grating bench does on the transistors. The contrast fades in over the first quarter period, so that both pixels start settled at their mean light. Without the fade, pixel B would start 7% below its mean and its adaptation would drift by about 16 mV over seconds. benches/sweeps/phase_sweep.py runs one bench for each light and frequency. It fits both outputs with the phase fit of rodeye/phase.py over two periods, after dropping half a period or 5 ms, whichever is longer.

The fit runs without its drift term. When we tried the drift term on the earlier model, it fitted an exponential of a tenth of a period to the model's second harmonic and moved an equal pair by up to 0.18 degrees. We did not try it on these runs. In these records the second harmonic is 2.4 to 3.1% of the fundamental, and a straight line fitted beside the sine and its second harmonic moves by at most 0.04 mV over the fitted periods in either pixel, so a plain sine fit over whole periods is enough.

The model bench at tt, on the extracted core, gave f0_hz = 2425, f0_exponent = 0.341, q = 0.537 and q_exponent = −0.306, with a step error of 4.41%. The pixels see the same mean light in the first three cases. In the fourth, pixel B sees 1.2 nA against 1 nA on pixel A, which is how the two pixels differ in the model. The last column gives what the model's small-signal H(s) predicts for that pair, with each pixel linearised at its own level.

| Frequency (Hz) | 100 pA | 1 nA | 10 nA | 1 nA, B +20% | 1 nA, B +20%, H(s) |
|---|---|---|---|---|---|
| 10 | not run | 44.98 | not run | 44.98 | 45.00 |
| 20 | 44.98 | 44.98 | 44.98 | 44.98 | 44.99 |
| 50 | 44.98 | 44.98 | 44.98 | 44.97 | 44.99 |
| 100 | 44.99 | 44.99 | 44.99 | 44.96 | 44.97 |
| 200 | 45.01 | 45.01 | 45.01 | 44.95 | 44.94 |
| 300 | 44.98 | 44.98 | 44.98 | 44.88 | 44.90 |

Phases are in degrees, positive when B lags A. The largest rms residual of any fit was 0.59 mV, at 100 pA and 300 Hz, and nearly all of it is the second harmonic. The plot build/sweeps/phase_tt.png shows the same data. It stays in build/ and is not committed. doc/datasheet_phase.png is a copy of an earlier run's plot, and this run did not update it.

An equal pair reads 45 degrees within 0.02 degrees at every light and frequency. This is expected, because the model's two pixels are the same filter and B's light is A's light delayed, so these columns check the bench and the fit rather than the design. The small ripple against frequency is the same at every light.

With pixel B 20% brighter, B's natural frequency is 6.4% higher and its Q 5.4% lower. Well below f0 the lag of the low-pass follows 1/(f0 Q), and that product rises by only 0.6%. B therefore lags only a little less than A, and against the equal pair at the same frequency the pair reads 0.10 degrees lower at 300 Hz and less than 0.01 degrees lower at 10 Hz. Every value lies within 0.02 degrees of H(s). In the model before the refit, Q did not follow the light and the same pair read 0.99 degrees below 45 at 300 Hz. The model's adaptation corner does not depend on the light, so light mismatch does not move the phase at low frequency in the model, and H(s) gives 45.00 degrees at 0.1 Hz and at 1 Hz for this pair. The transistors' adaptation corner does move with the light, and the model does not show that.

The sweep does not cover 0.1 to 10 Hz, and 10 Hz was run only in the two cases at 1 nA. The 22 Icarus runs simulated 1.41 s in all and took 183 s of CPU, so a moving pair costs about 0.13 s of CPU for each millisecond of simulated time. Each record holds 2.5 periods up to 100 Hz, so a frequency there costs about 330 s of CPU divided by the frequency in hertz. 1 Hz would take about 5.5 minutes of CPU for each case and 0.1 Hz about 55 minutes, against 4.5 minutes for the whole target. The rest of the target's CPU time went to the model bench.

## Trim yield

benches/sweeps/yield_tb.sv puts rtl/trim_ctrl.sv on the model as the logic bench does, with 1 nA on both pixels and VOTES = 5, so each trim takes 71 clocks. It loads a numbered set of parameter files one after another through load_parameters, runs one trim at wait_exp = 3 on each, and writes the code, fault, the clocks to done and out_a − out_b after done. benches/sweeps/yield_sweep.py writes the parameter files from the fresh model parameters and draws three values for each sample from one seeded generator. The draws are centred on the model bench's parameters, which carry no mismatch.

| Draw | Applied as | Sigma | Source |
|---|---|---|---|
| untrimmed offset | added to offset_a_v | 9.01 mV | sample sigma of the offset bench's 30 mismatch samples at the corner, run by the target |
| DAC span | factor on dac_low_v and dac_high_v | 8.86% | kit threshold mismatch of the devices that set the span, table below |
| comparator offset | added to comparator_offset_v | 1.65 mV | the kit-mismatch estimate in doc/comparator.md, the largest over the corners |

The offset bench reads the offset with both DACs at code 15, so the span scales about code 15 and the drawn offset remains the offset there. The 30 offset samples ran on the extracted core and spread from −21.2 to +14.2 mV, with a mean of −3.50 mV. The same bench on the schematic core at tt reads a sigma of 8.27 mV, against 8.20 mV before the follower, so the design's mismatch hardly changed. The extracted netlist orders its devices differently from the schematic, and every layout change reorders them, which gives other draws from the same seeds. Its sigma went from 6.95 mV before the follower to 9.01 mV now, and with 30 samples a sigma carries about 13% of standard error.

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
| untrimmed offsets drawn | −31.99 to 33.82 mV |
| nominal span, LSB | −23.59 to 25.18 mV, 1.573 mV |
| clocks of each trim | 71 in every sample |
| codes | 0 to 31 |
| residual above 2 mV | 7 |
| fault asserted | 15 |
| yield, residual within 2 mV and fault low | 985 of 1000, 98.5% |
| worst residual | −10.05 mV, sample 702 |

| Residual magnitude (mV) | Samples |
|---|---|
| 0 to 0.25 | 323 |
| 0.25 to 0.5 | 308 |
| 0.5 to 0.75 | 224 |
| 0.75 to 1 | 115 |
| 1 to 1.25 | 23 |
| 1.25 to 2 | 0 |
| above 2 | 7 |

Every sample with a residual above 2 mV drew an offset beyond the reach of its own span and ended at a rail with fault asserted. The worst, sample 702, drew −31.99 mV against a span 13% short and kept −10.05 mV, and sample 860 drew +33.82 mV and kept 9.02 mV. Samples 183 and 689 drew spans 25% and 22% short and kept 8.27 and −4.97 mV. The other eight faults kept at most 0.83 mV, since their offsets lay close enough to a rail that one search ended there. Fault is thus asserted on every sample above 2 mV, and the worst residual with fault low is 1.2 mV. We count a part with fault asserted as a reject, which gives the yield of 98.5%.

The same sweep on commit 7ab6cc5, before the follower, gave 99.7%. Its untrimmed offset sigma was 6.95 mV, its span −25.58 to 27.33 mV and its span sigma 6.16%. Most of the loss comes with the extracted draw's larger offset sigma, against which the span reaches 2.6 to 2.8 sigma either side, and with the larger span sigma of the narrow DAC bias copy.

The model has no noise, so every vote of a bit agrees, and the yield holds for a noiseless comparator only. The noise at the comparator input is 1.29 mV rms at tt (doc/trim_ctrl.md), which would move codes that this sweep does not. DAC nonlinearity is not in the model, which scales the whole span of a sample but gives every bit its ideal weight. The 1000 trims took 1.3 s of Icarus CPU, and nearly all of the target's time goes to the model and offset benches.
