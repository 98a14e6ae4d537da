# Trim controller through the stock flow

We take the trim controller (rtl/trim_ctrl.sv) through the stock OpenROAD-flow-scripts flow in $FLOW_HOME on the ihp-sg13g2 platform, from synthesis to a routed and filled GDS. flow/run.sh calls the flow's own Makefile with flow/config.mk and flow/constraint.sdc and keeps every output in a work folder, build/flow by default. It clears that folder's logs, objects, reports and results first, so each run starts again from synthesis. `make flow` runs it into build/flow, and the final database, netlist, parasitics and GDS land in build/flow/results/ihp-sg13g2/trim_ctrl/base as 6_final.odb, 6_final.v, 6_final.spef and 6_final.gds.

The netlist has 74 flip-flops and the clock-gate latch. Synthesis merges half into swap, since the two registers always hold the same value. After the flow the block has 622 standard cells over 8,620 um2, which fill 62% of the 14,005 um2 of core rows inside a 160 x 160 um die.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs only the corners it is given, otherwise only the typical Liberty |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib, sg13g2_stdcell_fast_1p32V_m40C.lib | the platform's extremes |
| HOLD_SLACK_MARGIN | 0.1 ns | the bench times each corner in a session of its own, not in the flow's two-corner session |
| ABC_AREA | 1 | no path needs speed at 10 kHz, and area mapping synthesizes 7,795 um2 against 9,416 um2 with the default speed mapping |
| DIE_AREA, CORE_AREA | 0 0 160 160, 20 20 140 140 | the platform's power ring needs a core of 100 um or more and 20 um between core and die |
| PLACE_DENSITY | 0.6 | just above the 56% of the core that the cells fill at placement |
| MAKE_TRACKS | Metal1 to Metal5 at 0.48 um in x and 0.42 um in y | the platform's tracks miss the 0.48 um site and the 3.78 um rows |
| ROUTING_LAYER_ADJUSTMENT | 0.3, with FASTROUTE_TCL empty | the platform's fastroute.tcl would set 0.05 |
| CTS_CLUSTER_SIZE | 8 | the Liberty fanout limit of 8 holds on the clock tree too |
| CTS_BUF_DISTANCE | 50 um | in a first run at 100 um the root buffer drove all 16 leaf buffers |
| FILL_CELLS | sg13g2_fill_1, _2, _4 and _8 | the decap cells carry Metal1 inside, and the stock flow fills after detailed routing |
| USE_FILL | 1 | metal density fill |
| NUM_CORES | 2 | the machine's cores are shared |

run.sh writes the track script into the work folder, because the flow takes tracks only from a Tcl file. With the platform's own tracks and adjustment, the same configuration took 476 s instead of 281 s, with global routing at 125 s against 27 s and detailed routing at 261 s against 154 s. Both runs routed clean.

## Constraints

| Item | Constraint |
|---|---|
| clk | 100 us period, high for the first 40 us, the least duty the comparator sampling allows |
| cmp_clk | generated clock on the cmp_clk port, -combinational from clk |
| rst_n, start, wait_exp, use_fuse, fuse_code | change 1 to 20 us after clk falls |
| swap, half, trim, code, done, fault | strobed 10 us before clk rises, hold 0 |
| cmp_out | 0 to 1 us after the cmp_clk rise, against the comparator's 0.11 us decision time |
| drive and load | sg13g2_buf_4 on every input, 10 fF on every output |
| derate | 0.95 early and 1.05 late on cells and nets, at both corners |

A tester at 10 kHz places its edges microseconds from the clock, which is why the port delays are so long. They also keep every input still while clk is high, so rst_n meets the gating check at the latch's enable gate.

OpenSTA infers no gating check at the NAND gate that makes cmp_clk, because that clock only leaves through a port. A glitch there would give the comparator a spurious evaluation, so the SDC adds a hold data check from the gate's clock pin to its gate_en pin, on the same falling edge of clk. gate_en must change only after clk has fallen at the gate. The SDC finds the gate through the net gate_en, since synthesis names the cell.

The cmp_clk port carries no output delay, so check_setup lists it as the one unconstrained endpoint. The comparator is its only load.

## Figures

benches/flow.sh runs flow/run.sh in $SIGNOFF_DIR/flow and prints three figures, which signoff reads as flow.violations, flow.setup_slack_ns and flow.hold_slack_ns. Run by hand, it takes the run folder as its argument. It stops without figures when the flow fails or a report is missing or unreadable.

violations adds the detailed router's DRC count after its last iteration (detailedroute__route__drc_errors in logs/ihp-sg13g2/trim_ctrl/base/5_2_route.json) and the nets that check_antennas flags on 6_final.odb.

The stock final report (reports/.../6_finish.rpt and logs/.../6_report.json) loads both corners in one session. Its paths name both corners, but it gives only the worse of the two, and in one session a generated clock's latency can mix the corners. The bench therefore opens one OpenROAD session for each corner, with only that corner's Liberty, 6_final.odb, the flow's extracted 6_final.spef, flow/constraint.sdc and propagated clocks. setup_slack_ns and hold_slack_ns are the worse of the two sessions.

## Results

The figures come from one run of benches/flow.sh under `signoff sim` (bench flow, corner tt, which the bench ignores), on the stock flow of this machine and rtl/trim_ctrl.sv as committed in a898b5e. flow/run.sh took 281 s on 2 cores, and the whole bench 4 min 44 s.

| Figure | Slow corner | Fast corner | Bench figure |
|---|---|---|---|
| setup slack (ns) | 29,998.70 | 29,999.49 | 29,998.70 |
| hold slack (ns) | 0.267 | 0.115 | 0.115 |
| clock gate check at the cmp_clk gate (ns) | 0.280 | 0.120 | in the hold figure |
| routing DRC violations | | | 0 |
| antenna violations (nets) | | | 0 |

The flow's own final report agrees, with 29,998.7 ns of setup slack and 0.115 ns of hold slack. The worst setup path runs from rst_n through the mission-mode multiplexer to trim, so its slack measures the 30 us that the port delays leave rather than the logic. The worst hold path is the start synchroniser at the fast corner. The router took four iterations to reach no violation.

## Not covered

The flow's `make lvs` fails as installed and is not run. The kit's KLayout deck (`make drc`, run by hand in the same work folder) reports 12 items, all of them its global Activ, GatPoly and Metal1 to Metal5 density rules judged over the whole 160 um die. They are not counted, since density is judged on the chip with its fill. The fill cells and the metal fill go in after detailed routing, and the router does not check them again.
