# rodeye-pair

rodeye-pair is a trimmed two-pixel adaptive photoreceptor front end for an optical-flow chip on
small robots, on IHP SG13G2 at 1.14 to 1.32 V and 0 to 70 C. Its headline figure is the phase
between the two pixels on a 10 Hz grating.

Each pixel is Delbrück's adaptive logarithmic photoreceptor followed by a unity-gain buffer. A
level-shifting follower in an isolated well inside each receptor loop keeps the amplifier
saturated from 30 pA to 10 nA at every corner, a MIM capacitor on the amplifier's drain holds the
loop's dominant pole, and a Miller capacitor to the photodiode node keeps the loop stable in dim
light. At
production test a small SAR controller trims the DC offset between the two buffered outputs
through a 5-bit current DAC in buffer A's mirror, reading a StrongARM comparator placed across
the outputs.

```
 pd_a ─► photoreceptor A ─► buffer A ─┬─► out_a ─┐      ┌────────────┐
                              ▲ tapd   │          ├─► swap ─► StrongARM ├─► cmp_out
                         trim_dac      │          │      └─────▲──────┘
 pd_b ─► photoreceptor B ─► buffer B ─┴─► out_b ─┘            │ cmp_clk
                         (DAC copy at 01111)
 iref ─► bias ─► vbp (loads, tails), vbd (DAC units), vfd_a, vfd_b (Mfb drains), vbe (element bias), vbf, vbx (follower sinks)
 clk 10 kHz ─► trim_ctrl ─► trim[4:0], half, swap, cmp_clk, code[4:0], done, fault
```

## Results

The figures come from `signoff run signoff/rodeye_pair.toml` on commit 65bd79e, and the CI run
on commit 559c0ed gave every figure the same to the last digit, with the
matched core (both photoreceptors and both buffers) extracted from its layout and the bias, DAC
and comparator as schematics. doc/datasheet.md gives every figure with its error budget and
curves, and signoff/pending lists each open item with its reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase, 10 Hz grating | 42 to 48 deg | 45.58 | 45.49 | 45.96 |
| phase_mismatch, 10 samples a corner | 42 to 48 deg | 45.57 to 45.59 | 45.48 to 45.51 | 45.89 to 46.03 |
| step, +10% from 1 nA | 15 to 45 mV | 24.9 | 23.0 | 27.6 |
| bandwidth at 100 pA | at least 500 Hz | 1559 | 1579 | 1542 |
| adaptation at 70 C | at most 0.5 Hz | 0.146 | 0.082 | 0.334 |
| quiescent | at most 400 nA | 380 | | |
| trim_span_low and trim_span_high | at most −16, at least 16 mV | −22.3, 23.8 | −20.9, 22.3 | −28.3, 30.1 |
| trim at 27 C, 10 samples a corner | at most 2 mV | 0.25 to 0.74 | 0.10 to 0.77 | 0.05 to 0.49 |
| function (code at tt) | at most 2 mV | 0.015 (15) | 0.0003 | 0.0012 |
| receptor_margin at 100 pA, 0.3 nA, 1.1 nA | at least 45 deg | 66.1, 69.2, 77.3 | 62.5, 64.0, 71.1 | 71.0, 73.2, 81.1 |
| buffer_margin | at least 60 deg | 82.4 | 82.9 | 81.9 |
| model_step | at most 10% | 5.84 | 5.94 | 4.54 |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | 0, 29,999 ns, 0.118 ns | | |
| offset_sigma, 30 samples (stretch) | at most 5 mV | 5.36, unmet | | |
| trim_drift, 10 samples (stretch) | at most 3 mV | 0.32 to 5.97, unmet on one sample | | |
| range_margin, 30 pA to 10 nA (our own) | at least 45 deg | 66.1 | 62.5 | 71.0 |
| range_gain, 30 pA to 10 nA (our own) | at least 3 | 15.5 | 6.78 | 6.31 |
| other rows of our own, all corners | their limits | met | met | met |

Every row of the specification is met at every corner and sample, and so is every row of our
own, over the whole light range of 30 pA to 10 nA. doc/datasheet.md lists the rows of our own:
the receptor's margin and loop gain from 30 pA to 10 nA and at 70 C and 1.14 V, the adaptation
at 100 pA and 30 pA, the headroom of the amplifier, the load and the sinks, the buffer's error,
a pixel's move under a bright neighbour, the bias accuracy, the follower well's effect and the
trim under shot noise. The same run ended SIGNOFF PASS with every planted fault caught, and so
did `signoff run signoff/core.toml` for the drawn core alone (DRC, LVS, extraction and our own
row core_step). Only a run whose last line is SIGNOFF PASS is signed off. The stretch rows
offset_sigma and trim_drift stay open, and so does a tool item: the follower's isolated well is
drawn, but the sign-off LVS and extraction can't carry the kit's isolbox device, so the well
bench stands in for its junctions.

The main job trims the whole circuit under trim_ctrl at the typical corner and prints the code
and the residual offset. The second command builds everything and runs the tests of the
measurement code.

    make trim
    make test

## Design

Every block is hand-written SPICE on the kit's lv MOS devices and MIM capacitors
(circuits/), the matched core is drawn by klayout.db scripts (layout/), the trim controller is
SystemVerilog (rtl/trim_ctrl.sv), and the benches are plain ngspice decks (benches/). A timed,
real-valued SystemVerilog model of the pair (model/) takes its parameters from transistor runs
at each corner, and the trim controller's own bench, reset test and stock OpenROAD flow run
beside the circuit's benches. Design notes are in doc/.

## Use

The core's layout is drawn by `make layout` (build/gds/core.gds, part of `make all`), and
`make signoff` runs both sign-off configurations, signoff/rodeye_pair.toml and
signoff/core.toml, as CI does after `make test`.

Diagnostic runs that no row judges are make targets too: `make leak` and `make levels` (the
adaptive node at every corner), `make noise` (noise at the comparator input beside the LSB),
`make comparator` (trip points and kick), `make crossed` (the crossed corners, a few minutes
on two cores) and `make powerup` (output settling over 600 s after power-up, about 490 s of
CPU).
`make logic-bench` and `make reset-test` run the trim controller's Icarus benches, `make flow`
takes it through the stock flow into build/flow, and `make sweep-phase` and `make sweep-yield`
run the model's longer records (doc/model_sweeps.md). `make plots PLOT_SPEC=FOLDER`
redraws the datasheet's curves from a run.

The project needs `signoff`, the project's sign-off tool, on the path, with ngspice 45,
Icarus Verilog 13, Verilator 5, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME,
Magic, Netgen, KLayout and the IHP SG13G2 kit under $PDK_ROOT, and python3 with its venv module.
The Makefile makes its own Python environment in build/venv from pyproject.toml, with numpy,
scipy, pytest and the klayout module from PyPI, and adds matplotlib for the plots and the model
sweeps. The make targets that call signoff put that environment first on the path, since the
benches' scripts run as python3. Only a run whose last line is
SIGNOFF PASS is signed off. While rows or parts are still open, the run ends SIGNOFF OPEN and
signoff/pending lists each open item with its reason.

## Run time

The whole of .ci/run on commit 559c0ed took 1068 s of wall time and about 5,490 s of CPU on the
8 cores of this machine, inside the 30-minute aim, in a fresh clone with an empty HOME, while one
other two-thread job shared the machine. Both configurations ended SIGNOFF PASS. The run on
commit c712fe1 took 1530 s and 9,870 s of CPU. The 33 trim runs, the 10 drift runs and the
shot-noise trim make up most of it. One whole-circuit trim run (`make trim`) took 88 s of CPU on
one thread at tt with the extracted core in the same fresh clone, after .ci/run had finished,
against 105 s on commit 6ca2795 and the aim of about 100 s. doc/trim_ctrl.md gives where its
time goes. The commits after 559c0ed change comments in two netlists and documents only, and
CI was not run again on them.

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
| doc/datasheet.md | error budget, every measured figure and the main curves |
| doc/model.md | the behavioural model, its fitting bench, the logic bench and the reset test |
| doc/model_sweeps.md | the model's phase against frequency and its trim yield |
| doc/flow.md | the trim controller through the stock OpenROAD flow |

