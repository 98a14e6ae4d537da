# Sweeps on the model

Some records need more simulated time or more samples than CI can afford on transistors, so we take them from the behavioural model (doc/model.md). mk/sweeps.mk has a make target for each. Every target first runs the model bench at the corner that it is given, with the core extracted and the other blocks as schematics, and then uses the parameters of that run, so no parameter file is kept. Results go to build/sweeps/, which is not committed. Every figure in this document comes from the model.

| Record | Command | Result files | CPU time at tt |
|---|---|---|---|
| phase against frequency | `make sweep-phase CORNER=tt` | build/sweeps/phase_tt.md, build/sweeps/phase_tt.png | 7.5 min |
| trim yield | `make sweep-yield CORNER=tt SAMPLES=1000 SEED=1` | build/sweeps/yield_tt.md, build/sweeps/yield_tt/runs/samples.csv | 2.1 min |

The figures below come from these two commands at tt on commit 7ab6cc5, with the files of this change in the working tree. The CPU times include the signoff runs. Earlier runs of the same targets took up to 9.4 and 3.8 minutes, because other jobs shared the machine. Both targets default to CORNER=tt and run two simulations at a time (SWEEP_JOBS=2).

## Phase against frequency

benches/sweeps/grating_tb.sv drives both pixels of the model with a sine grating of 10% contrast, pixel B 45 degrees behind pixel A, as the grating bench does on the transistors. The contrast fades in over the first quarter period, so that both pixels start settled at their mean light. Without the fade, pixel B would start 7% below its mean and its adaptation would drift by about 16 mV over seconds. benches/sweeps/phase_sweep.py runs one bench for each light and frequency. It fits both outputs with the phase fit of rodeye/phase.py over two periods, after dropping half a period or 5 ms, whichever is longer.

The fit runs without its drift term. On these two-period records the drift term fitted an exponential of a tenth of a period to the model's second harmonic, which is about 2% of the fundamental at 1 nA, and that moved an equal pair by up to 0.18 degrees. With the fade the adaptation drifts by about 0.5 mV in both pixels alike, which a plain sine fit over whole periods tolerates.

The pixels see the same mean light in the first three cases. In the fourth, pixel B sees 1.2 nA against 1 nA on pixel A, which is how the two pixels differ in the model. The last column gives what the model's small-signal H(s) predicts for that pair, with each pixel linearised at its own level.

| Frequency (Hz) | 100 pA | 1 nA | 10 nA | 1 nA, B +20% | 1 nA, B +20%, H(s) |
|---|---|---|---|---|---|
| 10 | not run | 44.98 | not run | 44.95 | 44.97 |
| 20 | 44.98 | 44.98 | 44.98 | 44.92 | 44.93 |
| 50 | 44.99 | 44.99 | 44.99 | 44.82 | 44.83 |
| 100 | 44.99 | 44.99 | 44.99 | 44.66 | 44.67 |
| 200 | 45.00 | 45.01 | 45.01 | 44.35 | 44.34 |
| 300 | 45.00 | 44.99 | 44.99 | 44.01 | 44.02 |

Phases are in degrees, positive when B lags A. The largest rms residual of any fit was 0.40 mV, mostly the second harmonic. The plot build/sweeps/phase_tt.png shows the same data.

An equal pair reads 45 degrees within 0.02 degrees at every light and frequency. This is expected, because the model's two pixels are the same filter and B's light is A's light delayed, so these columns check the bench and the fit rather than the design. With pixel B 20% brighter, B's low-pass is 8% faster, since the natural frequency follows the light as its 0.43 power. B then lags less and the pair reads below 45 degrees, by 0.05 degrees at 10 Hz and 0.99 degrees at 300 Hz, within 0.02 degrees of H(s). The model's adaptation corner does not depend on the light, so light mismatch does not move the phase at low frequency in the model. H(s) gives 44.98 degrees at 0.1 Hz and 44.99 degrees at 1 Hz for this pair. The transistors' adaptation corner does move with the light, and the model does not show that.

The sweep does not cover 0.1 to 10 Hz, and 10 Hz was run at 1 nA only. A moving pair costs about 0.34 s of CPU for each millisecond of simulated time in Icarus, so each frequency costs about 0.85 s of CPU divided by the frequency in hertz. 1 Hz would take 14 minutes of CPU for each case and 0.1 Hz over two hours, against about 10 minutes for the whole target. The Icarus runs took 351 s of CPU, and the rest of the target went to the model bench.

## Trim yield

benches/sweeps/yield_tb.sv puts rtl/trim_ctrl.sv (VOTES = 7) on the model as the logic bench does, with 1 nA on both pixels. It loads a numbered set of parameter files one after another through load_parameters, runs one trim at wait_exp = 3 on each, and writes the code, fault, the clocks to done and out_a − out_b after done. benches/sweeps/yield_sweep.py writes the parameter files from the fresh model parameters and draws three values for each sample from one seeded generator. The draws are centred on the model bench's parameters, which carry no mismatch.

| Draw | Applied as | Sigma | Source |
|---|---|---|---|
| untrimmed offset | added to offset_a_v | 6.95 mV | sample sigma of the offset bench's 30 mismatch samples at the corner, run by the target |
| DAC span | factor on dac_low_v and dac_high_v | 6.16% | kit threshold mismatch of the devices that set the span, table below |
| comparator offset | added to comparator_offset_v | 1.65 mV | the kit-mismatch estimate in doc/comparator.md, the largest over the corners |

The offset bench reads the offset with both DACs at code 15, so the span scales about code 15 and the drawn offset remains the offset there. The mean of the 30 offset samples, −0.84 mV, lies within its standard error of 1.3 mV from the model's nominal offset of 0.00 mV.

No run of the project measures the spread of the DAC's span, because the dac bench has no mismatch samples. We therefore derive it from the kit's threshold mismatch, 3.9 mV um for nMOS and 2.2 mV um for pMOS over the square root of the area. DAC A's span in volts is its current over the current in buffer A's tail, since the buffer's input pair runs in weak inversion and its gm follows its current. A threshold error moves a device's current by gm/I times the error. We take gm/I = 32.5 /V for every device, the weak-inversion value that the circuit's 1.6% for one 20 um² DAC unit implies. Devices in moderate inversion have a lower gm/I, so the figure is an upper estimate of the threshold part, and mobility mismatch is left out. The reference diode xmr feeds both currents and drops out of the ratio. Equal devices that draw apart act as one draw on their total area.

| Devices | Role | Type | Area (um²) | Threshold sigma (mV) | Current sigma (%) |
|---|---|---|---|---|---|
| xu0 to xu4 | DAC A's 31 units | pMOS | 620 | 0.09 | 0.29 |
| xpbd | DAC bias diode | pMOS | 100 | 0.22 | 0.72 |
| xn2 | DAC bias copy of the reference | nMOS | 10 | 1.23 | 4.01 |
| xn1 | load and tail bias copy of the reference | nMOS | 80 | 0.44 | 1.42 |
| xpbp | load and tail bias diode | pMOS | 4 | 1.10 | 3.58 |
| xmt1, xmt2 | buffer A's tail | pMOS | 8 | 0.78 | 2.53 |
| span | | | | | 6.16 |

DAC A's own units add only 0.29%, because its 31 units draw apart. The single small devices of the bias cell dominate.

| Figure | Value |
|---|---|
| samples | 1000, seed 1 |
| untrimmed offsets drawn | −24.66 to 26.07 mV |
| nominal span, LSB | −25.58 to 27.33 mV, 1.707 mV |
| clocks of each trim | 91 in every sample |
| codes | 0 to 31 |
| residual above 2 mV | 0 |
| fault asserted | 3 |
| yield, residual within 2 mV and fault low | 997 of 1000, 99.7% |
| worst residual | 1.68 mV, sample 183 |

| Residual magnitude (mV) | Samples |
|---|---|
| 0 to 0.25 | 297 |
| 0.25 to 0.5 | 302 |
| 0.5 to 0.75 | 214 |
| 0.75 to 1 | 142 |
| 1 to 1.25 | 44 |
| 1.25 to 1.5 | 0 |
| 1.5 to 1.75 | 1 |
| 1.75 to 2 | 0 |
| above 2 | 0 |

Every residual is within 2 mV, and three samples assert fault. Two have untrimmed offsets at the edge of their span (−24.66 and +26.07 mV), where a search ended at a rail and the trim still left 0.23 and 0.43 mV. The third, sample 183, drew a span 18% short and a comparator offset of −3.1 mV, 2.2 of its LSBs, so search 2 ran to code 0 and the trim left 1.68 mV, the worst residual of the run. We count a part with fault asserted as a reject, which gives the yield of 99.7%.

The model has no noise, so every vote of a bit agrees, and the yield holds for a noiseless comparator only. The noise at the comparator input is 1.30 mV rms at tt (doc/trim_ctrl.md), which would move codes that this sweep does not. DAC nonlinearity is not in the model, which scales the whole span of a sample but gives every bit its ideal weight. The 1000 trims took 1.1 s of Icarus CPU, and nearly all of the target's time goes to the model and offset benches.
