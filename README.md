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

The matched core (both photoreceptors and both buffers) is drawn and extracted, and every
bench simulates it as extracted, with capacitance, while the bias, DAC and comparator are
schematics. The corners are those of the sign-off configuration (tt at 1.2 V and 27 C, ss_cold
at 1.14 V and 0 C, ff_hot at 1.32 V and 70 C). The bench column names the deck in benches/ that
made each figure. The figures come from `signoff run signoff/rodeye_pair.toml` under .ci/run
on commit c97fb3d. The trim code is printed beside the function residual. Rows still open are
listed with their reasons in signoff/pending.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| phase | grating | 42 to 48 deg | 45.17 | 45.12 | 45.16 |
| phase_mismatch, 10 samples a corner | grating | 42 to 48 deg |  |  | 45.05 to 45.24 over all 30 |
| step (A and B) | step | 15 to 45 mV | 24.7 | 22.7 | 22.0 |
| bandwidth at 100 pA | bandwidth | above 500 Hz | 1457 | 1417 | 1470 |
| adaptation at 70 C | adaptation | at most 0.5 Hz | 0.169 | 0.104 | 0.278 |
| adaptation_low_supply at 70 C, 1.14 V (our own row) | adaptation | at most 0.5 Hz | 0.165 | 0.104 | 0.351 |
| quiescent | quiescent | at most 400 nA | 311 |  |  |
| trim_span_low (code 0) | dac | at most -16 mV | -25.6 | -23.9 | -30.3 |
| trim_span_high (code 31) | dac | at least 16 mV | 27.3 | 25.5 | 32.7 |
| trim at 27 C, 10 samples a corner | trim | at most 2 mV |  |  | 0.031 to 1.47 over all 30 |
| function_tt and function (code) | trim | at most 2 mV | 0.008 (15) | 0.006 (15) | 0.019 (15) |
| receptor_margin at 100 pA, 0.3 nA, 1.1 nA | loop | at least 45 deg | 60.8, 77.8, 89.4 | 61.2, 78.9, 89.6 | loop gain below 1 at 100 pA, open |
| buffer_margin | loop | at least 60 deg | 82.3 | 83.0 | not printed, open |
| offset_untrimmed, 30 samples (stretch) | offset | reported | -15.9 to 10.0 |  |  |
| offset_sigma, 30 samples (stretch) | offset | at most 5 mV | 6.95, unmet |  |  |
| trim_drift, 10 samples (stretch) | drift | at most 3 mV | 0.32 to 1.31, met |  |  |
| trim_noise, seeded shot noise (our own stretch row) | trim_noise | at most 2 mV | 0.32 (15), met |  |  |

The drawn core is judged on its own by `signoff run signoff/core.toml` in the same CI run.
The PDK's KLayout DRC deck finds no error (density and antenna rules are not run), LVS
matches, the core measures 129,071 um2 with 2,451 fF of extracted wiring capacitance, and our
own row core_step reads 22.0 to 24.8 mV over the three corners. doc/layout.md describes the
layout, and doc/core_layout.png shows it.

## Use

The main job trims the whole circuit under trim_ctrl at the typical corner and prints the
code and the residual offset:

    make trim

The tests of the measurement code run with:

    make test

The core's layout is drawn by `make layout` (build/gds/core.gds, part of `make all`), and
`make signoff` runs both sign-off configurations, signoff/rodeye_pair.toml and
signoff/core.toml.

Diagnostic runs that no row judges are make targets too: `make leak` and `make levels` (the
adaptive node at every corner), `make noise` (noise at the comparator input beside the LSB),
`make comparator` (trip points and kick), `make crossed` (the crossed corners, a few minutes
on two cores) and `make powerup` (output settling after power-up, about 145 s of CPU).

The project needs `signoff`, the project's sign-off tool, on the path, with ngspice 45,
Icarus Verilog 13, Verilator 5, Magic, Netgen, KLayout with its Python module and the IHP
SG13G2 kit under $PDK_ROOT. Only a run whose last line is
SIGNOFF PASS is signed off. While rows or parts are still open, the run ends SIGNOFF OPEN and
signoff/pending lists each open item with its reason.

## Run time

One whole-circuit trim run (`make trim`) took 174 s of CPU on one thread at tt on this
machine (8 cores of a 2.0 GHz Xeon, nothing else running) with the extracted core, where the
first cut's run took 378 s. Seven votes a bit instead of 15, one instance for each DAC bit and
short logic edges made most of the difference. The plan's aim of about 100 s for one trim run
is not met. The whole of .ci/run on commit c97fb3d took 2017 s of wall time and 12,050 s of CPU
on 8 cores, over the 30-minute aim, against 1549 s on 5af4d9e with the schematic core. With
eight runs at once a trim or drift run takes 180 to 410 s of wall time here, and the 33 trim
runs, the 10 drift runs and the shot-noise trim make up most of the CI.

## Design notes

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the plan's reviews, with the test or run that covers each |
| doc/design_failures.rst | each design failure met, with its cause and fix |
| doc/comparator.md | comparator design, sizes, offset estimate and measured figures |
| doc/adaptive_node.md | the adaptive node, its leakage and levels at every corner, and the shares of the untrimmed offset |
| doc/trim_ctrl.md | trim controller ports, sequence, timing, number of votes and production wait |
| doc/crossed_corners.md | the short benches at the crossings of process, supply, temperature and capacitors |
| doc/layout.md | the drawn core, its floorplan, matching and checks |

