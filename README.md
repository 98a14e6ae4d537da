# rodeye-pair

rodeye-pair is a trimmed two-pixel adaptive photoreceptor front end for an optical-flow chip on
small robots, on IHP SG13G2 at 1.14 to 1.32 V and 0 to 70 C. Each pixel is Delbrück's adaptive
logarithmic photoreceptor followed by a unity-gain buffer. At production test a small SAR
controller trims the DC offset between the two buffered outputs through a 5-bit current DAC in
buffer A's mirror, reading a StrongARM comparator placed across the outputs. The headline
figure is the phase between the two pixels on a 10 Hz grating.

```
 pd_a ─► photoreceptor A ─► buffer A ─┬─► out_a ─┐      ┌────────────┐
                              ▲ tapd   │          ├─► swap ─► StrongARM ├─► cmp_out
                         trim_dac      │          │      └─────▲──────┘
 pd_b ─► photoreceptor B ─► buffer B ─┴─► out_b ─┘            │ cmp_clk
                         (DAC copy at 01111)
 iref ─► bias ─► vbp (loads, tails), vbd (DAC units), vfd (Mfb drains), vbe (element bias)
 clk 10 kHz ─► trim_ctrl ─► trim[4:0], half, swap, cmp_clk, code[4:0], done, fault
```

Every block is hand-written SPICE on the kit's lv MOS devices and MIM capacitors
(circuits/), the trim controller is SystemVerilog (rtl/trim_ctrl.sv), and the benches are
plain ngspice decks (benches/). Design notes are in doc/.

## Results

All figures are from the schematic, at the corners of the sign-off configuration (tt at
1.2 V and 27 C, ss_cold at 1.14 V and 0 C, ff_hot at 1.32 V and 70 C). The bench column names
the deck in benches/ that made each figure. The figures come from one `signoff run
signoff/rodeye_pair.toml` under .ci/run on commit 5af4d9e. The commit after it changes only
the planted fault's header lines and this file. The trim code is printed beside the function
residual. Rows still open are listed with their reasons in signoff/pending.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| phase | grating | 42 to 48 deg | 44.75 | 44.72 | 44.79 |
| phase_mismatch, 10 samples a corner | grating | 42 to 48 deg |  |  | 44.66 to 44.97 over all 30 |
| step (A and B) | step | 15 to 45 mV | 24.5 | 22.5 | 21.2 |
| bandwidth at 100 pA | bandwidth | above 500 Hz | 1551 | 1499 | 1538 |
| adaptation at 70 C | adaptation | at most 0.5 Hz | 0.181 | 0.108 | 0.311 |
| adaptation_low_supply at 70 C, 1.14 V (our own row) | adaptation | at most 0.5 Hz | 0.179 | 0.108 | 0.398 |
| quiescent | quiescent | at most 400 nA | 311 |  |  |
| trim_span_low (code 0) | dac | at most -16 mV | -25.6 | -23.9 | -30.3 |
| trim_span_high (code 31) | dac | at least 16 mV | 27.3 | 25.5 | 32.7 |
| trim at 27 C, 10 samples a corner | trim | at most 2 mV |  |  | 0.019 to 1.03 over all 30 |
| function_tt and function (code) | trim | at most 2 mV | 0.014 (15) | 0.027 (15) | 0.023 (15) |
| receptor_margin at 100 pA, 0.3 nA, 1.1 nA | loop | at least 45 deg | 59.4, 77.2, 89.2 | 60.0, 78.4, 89.4 | loop gain below 1 at 100 pA and 0.3 nA, open |
| buffer_margin | loop | at least 60 deg | 82.3 | 83.0 | not printed, open |
| offset_untrimmed, 30 samples (stretch) | offset | reported | -17.1 to 16.9 |  |  |
| offset_sigma, 30 samples (stretch) | offset | at most 5 mV | 8.19, unmet |  |  |
| trim_drift, 10 samples (stretch) | drift | at most 3 mV | 0.35 to 1.90, met |  |  |

## Use

The main job trims the whole circuit under trim_ctrl at the typical corner and prints the
code and the residual offset:

    make trim

The tests of the measurement code run with:

    make test

Diagnostic runs that no row judges are make targets too: `make leak` and `make levels` (the
adaptive node at every corner), `make noise` (noise at the comparator input beside the LSB),
`make comparator` (trip points and kick), `make crossed` (the crossed corners, a few minutes
on two cores) and `make powerup` (output settling after power-up, about 145 s of CPU).

The project needs `signoff`, the project's sign-off tool, on the path, with ngspice 45,
Icarus Verilog 13, Verilator 5 and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is
SIGNOFF PASS is signed off. While rows or parts are still open, the run ends SIGNOFF OPEN and
signoff/pending lists each open item with its reason.

## Run time

One whole-circuit trim run (`make trim`) took 208 s of CPU on one thread at tt on this
machine (8 cores of a 2.0 GHz Xeon), where the first cut's run took 378 s. Seven votes a bit
instead of 15 and one instance for each DAC bit made most of the difference. The whole of
.ci/run on commit 5af4d9e took 1549 s of wall time and 10214 s of CPU on 8 cores, and an
earlier run on 4fa4fe8 took 1459 s. The 33 trim runs and the 10 drift runs make up 95% of it,
since each decision of the comparator is simulated with the kit's transistor models. The
plan's aim of about 100 s for one trim run is not met yet.

## Design notes

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the plan's reviews, with the test or run that covers each |
| doc/design_failures.rst | each design failure met, with its cause and fix |
| doc/comparator.md | comparator design, sizes, offset estimate and measured figures |
| doc/adaptive_node.md | the adaptive node, its leakage and levels at every corner, and the shares of the untrimmed offset |
| doc/trim_ctrl.md | trim controller ports, sequence, timing, number of votes and production wait |
| doc/crossed_corners.md | the short benches at the crossings of process, supply, temperature and capacitors |

