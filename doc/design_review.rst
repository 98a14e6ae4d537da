Design review findings
======================

The plan was reviewed before design work, and a second review of the plan added four cases.
After the first cut the plan's adaptive node was revised and reviewed again (findings 11 to
13), and our own second-cut node was given to a fresh reviewer with only the specification
and its description (cases A to E). When the receptor loop was still open at ff_hot, the plan
gained a level-shifting follower (findings 14 to 16), a fresh reviewer read that revision
with only the specification (cases F and G), and another read the design as built (cases H
to K). The work beyond the specification (the light range, a preset input, the other blocks
drawn and a direction stage) was reviewed as a plan (findings 17 to 21), and a fresh reviewer
read the plan's part on the light range with only the specification (cases L to O). Each table gives the failing case, its severity,
what we did about it and the test or run that covers it. Figures name the run that made them
and say whether it simulated the schematic or the extracted core.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 1
     - Adaptation corner at 70 C, ff, with a two-diode element and about 100 fA of leakage on fb.
     - high
     - Mfb's drain sits on vfd, a bias 0.1 V above fb, and the element has a per-pixel gate bias
       and its well on vdd. C_c grew to 10 units. The corner is 0.30 to 0.48 Hz at 70 C.
     - adaptation row at 70 C at every process corner; leak bench (make leak)
   * - 2
     - At 27 C a weak element runs on its exponential branch, passes its mismatch to out and
       takes the headroom at ss_cold.
     - high
     - Not fixed. The element's gate is set relative to out by a replica carrying 0.6 nA, but at
       27 C its zero-bias current (1.9 fA at tt) is still below the gate leakage on fb (about
       7 fA), so out sits 20 to 100 mV from fb. The untrimmed offset sigma is 10.4 mV, listed as
       unmet (stretch). The trim still reaches every sample, since the DAC spans 24 mV.
     - offset_untrimmed and offset_sigma rows (30 samples); trim row; leak bench
   * - 3
     - Trim span at ss_cold below 16 mV with the kit's n near 1.17.
     - high
     - DAC unit of 0.5 nA. The span is -24.9 and +24.1 mV at ss_cold.
     - trim_span_low and trim_span_high rows at every corner
   * - 4
     - Mfb at 2.25 mV sigma needs an area whose gate tunnelling joins the fb leak.
     - medium
     - Mfb is 0.6 x 5 um. Devices of 0.15 um width tunnel ten times more per area and are
       avoided on fb.
     - offset rows; leak bench
   * - 5
     - DNL at the 15 to 16 carry with 2% units.
     - medium
     - Units of 2 x 10 um, each its own instance. The dac bench prints the carry step in LSB.
     - dac bench (carry_lsb); trim row with 10 samples at every corner
   * - 6
     - A plain sine fit reads the grating phase wrong when pixel B carries a decaying offset.
     - medium
     - The fit carries a constant and an exponential drift, and drops the first cycle.
     - tests/test_phase.py; phase and phase_mismatch rows
   * - 7
     - A production trim soon after power-up nulls an offset that later moves.
     - high
     - trim_ctrl waits 2^wait_exp clocks after start. The power-up run sets the production
       wait_exp to 21 (210 s at 10 kHz) from 93.9 s at ss and 27 C.
     - power-up run (make powerup), doc/trim_ctrl.md; logic bench case production_wait
   * - 8
     - Comparator kickback turns unequal output loads into an offset that survives the swap.
     - medium
     - Buffer B carries a copy of the DAC at code 01111, and each buffer output carries an
       equal 1 pF capacitor.
     - comparator bench (make comparator), trip points at codes 0, 15 and 31 in both swap
       states and the kick left at the next decision (doc/comparator.md); trim row, met on
       30 samples
   * - 9
     - CPU time of the whole check.
     - medium
     - The DAC steers each bit through one switch pair, and each bit is one instance of the
       unit with m set to its weight. VOTES is 7, the smallest count that the noise bench
       supports. The clocked benches set xtrtol.
     - CPU times in the README and doc/trim_ctrl.md; one trim still takes 141 to 152 s against
       the aim of 100 s (run_time in signoff/pending)
   * - 10
     - Step at ss_cold near 15 mV.
     - medium
     - A_C is 9. The step peak is 22.3 mV at ss_cold.
     - step row at every corner

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 1
     - The DAC code changes the load on out_a, so kickback shifts both searches the same way.
     - medium
     - An equal 1 pF cap_cmim on each buffer output. The DAC steers each bit through one
       switch pair, so the junctions on out_a do not depend on the code.
     - comparator bench at codes 0, 15 and 31 (doc/comparator.md)
   * - 2
     - The averaged code errs by a whole LSB, and with noise the residual passes 2 mV.
     - medium
     - A half-size DAC cell, switched by trim_ctrl's half output in search 2 only, makes the
       average round to nearest. The noise bench sets VOTES to 7, so that the noise above
       60 Hz moves the code by a quarter LSB at most at one sigma. The noise below 60 Hz,
       0.69 mV rms at tt, stays in the code whatever the votes.
     - trim row; noise bench at every corner (signoff sim ... noise); trim_noise row, a
       whole-circuit trim with seeded photodiode shot noise
   * - 3
     - A leakage budget that meets 70 C leaves no headroom at ss_cold.
     - high
     - Partly. The element's gate bias follows out through a replica with a constant current,
       but at 70 C the junction leakage of its fb diffusion dominates. out - fb reaches 44 mV
       at ss_cold and -110 mV at 70 C (leak bench), and the pixel outputs stay inside the
       buffer's input range at every corner.
     - leak bench at 0, 27 and 70 C; step and dac rows at ss_cold
   * - 4
     - A tester that holds start high never sees done if start is a level.
     - medium
     - start is synchronised and edge detected, and a held level is ignored until it has gone
       low.
     - logic bench, case start_held (logic_bench row)

Findings on the revised adaptive node
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 11
     - An nMOS element biased by a diode-connected replica cannot hold its gate below its
       source at ff, 70 C, so it passes tens of picoamperes there.
     - high
     - We kept the pMOS element with its well on vdd, whose body effect holds its zero-bias
       current at 6 to 43 fA. The net leakage flows into fb, helped by an overlap injector.
     - leak bench (make leak), levels bench (make levels), adaptation row at ff_hot and the
       project's row at 1.14 V
   * - 12
     - The adaptation corner follows the leakage over C_c, 0.5 to 0.8 Hz with 200 fA and
       10 units at bcs.
     - high
     - C_c grew to 30 units and C_g to 240 (A_C 9). The corner at ff, 70 C is 0.311 Hz at
       1.32 V and 0.398 Hz at 1.14 V. Bandwidth (1511 to 1565 Hz) and loop margins were rerun.
     - adaptation row and adaptation_low_supply row; bandwidth and loop rows
   * - 13
     - The element's own gate overlap on its fb diffusion was missing from the leakage list.
     - medium
     - The leak bench prints it at the element's real gate voltage (1.7 to 22 fA out of fb),
       and the net it prints includes it.
     - leak bench at 0, 27 and 70 C at every corner

Review of the second-cut adaptive node
--------------------------------------

A fresh reviewer, given only the specification and our description of the node, worked the
cases by hand with single-device runs on the kit. Its figures are its own, and ours name our
runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - A
     - At ff, 70 C and 30 pA to about 1 nA, out is too low for Mn's gain, so the receptor's
       loop gain stays below 1 and the step falls to about 8.5 mV. A 4 U_T target is too weak.
     - high
     - Partly. Mfb went back to 0.6 x 5 um, which restored the step at ff_hot (20.8 mV) and a
       loop gain of 1.97 at 1.1 nA, but 100 pA (0.22) and 0.3 nA (0.48) stay below 1. The
       proposed follower between Mn's drain and the divider was tried and needs compensation
       and a buffer that follows to 50 mV (doc/design_failures.rst).
     - loop row at ff_hot (receptor_margin, pending); step row
   * - B
     - With a working loop the adaptation corner at 70 C is about 1 Hz for 400 fA on 14
       units of C_c.
     - high
     - C_c is 30 units, and the corner is 0.311 Hz at 1.32 V and 0.398 Hz at 1.14 V. The
       proposed two-sided element with its well near fb would leak about 0.85 pA at ff, 70 C
       in this kit (doc/design_failures.rst, element well near fb).
     - adaptation rows at 1.32 and 1.14 V
   * - C
     - The injector's current spreads 7 to 300 fA over corners and temperature, and the net
       at ss, 0 C and 10 nA is only a few femtoamperes.
     - medium
     - The injector grew to 5 um and its follower now tracks out, so where Mfb's tunnelling
       wins at 10 nA the injector's current rises with out − fb. The net is still −2 to −10 fA
       at 10 nA and 0 or 27 C at tt and ss_cold, with out at most 35 mV above fb.
     - leak and levels benches at every corner
   * - D
     - Start-up and large steps of light at ss, 0 C take tens of seconds, since fb charges
       through the element's reverse branch.
     - medium
     - The production wait comes from the power-up run, and the trim controller waits
       2^wait_exp clocks. No power-on pulse was added.
     - power-up run (make powerup)
   * - E
     - The headroom target is stated at 1.14 V, but at ff, 70 C the supply of 1.32 V is worse
       for out − fb.
     - low
     - The levels bench runs at both supplies in the crossed-corner runs.
     - make crossed

Findings on the amplifier's headroom revision
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 14
     - A 0.3 x 4 um follower sized for 20 nA gives a loop gain of only 1.55 at ff, 70 C,
       1.32 V and 100 pA, because the bias mirror runs high and the load carries 40 nA.
     - high
     - We repaired the bias first (case G), so every load carries 27.5 nA within 5%. With
       that load a single 0.15 x 10 um follower left the Mn stack only 215 mV at ff, 70 C,
       1.32 V and 100 pA (schematic, scratch levels run), so the follower is two 0.2 x 10 um
       devices in series on a 14 nA sink. Under .ci/run on commit c712fe1 (extracted core) the in-band loop gain is at least 5.67 and the margin at 100 pA 54.6, 57.4 and 63.8 deg at tt, ss_cold and ff_hot, and 56.3 to 60.4 deg at 70 C and 1.14 V. The Mn stack keeps 262 mV at ff, 70 C and the load 104 mV at ss, 0 C and 3 nA.
     - receptor_margin, receptor_margin_low_supply and receptor_gain rows; amp_headroom and
       load_headroom rows from the levels bench
   * - 15
     - Once the loop closes at ff, 70 C, the adaptation corner rises to about 0.42 Hz at
       1.14 V, over the 0.4 Hz target.
     - medium
     - C_c grew to 36 units and C_g to 288 (A_C 9), which fills 24 columns of the drawn array
       in the same A B B A order. Under .ci/run on commit c712fe1 the corner at ff, 70 C is 0.285 Hz at 1.32 V and 0.308 Hz at 1.14 V, and at 100 pA 0.296 and 0.318 Hz. The bandwidth at 100 pA is 1323 to 1526 Hz.
     - adaptation, adaptation_low_supply and adaptation_dim rows
   * - 16
     - The follower, its sink and bias branch and a MIM C_comp of 54 units would slow a trim
       by about 8%.
     - low
     - C_comp is one MIM device a pixel (case F). The noise bench on the extracted core needs
       4.29 votes at tt, 3.62 at ss_cold and 3.36 at ff_hot, so VOTES fell from 7 to 5 and
       the trim benches end at 8 ms instead of 10 ms. One trim at tt on the extracted core took 105 s of CPU on commit 6ca2795, against 141 to 152 s before the follower (doc/trim_ctrl.md).
     - CPU time of one trim at tt and of the whole CI, in the README

Review of the follower revision
-------------------------------

A fresh reviewer, given only the specification and the plan's changed sections, worked the
revision with single-device runs on the kit. Its figures are its own, and ours name our runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - F
     - The plan's nMOS gate capacitor for C_comp (320 um2 for 4 pF) tunnels 6.9 nA at
       ss, 0 C and 0.95 V on amp, against a 20 nA load. Its conductance of 41 nS swamps the
       stack's 0.88 nS, and the in-band loop gain falls to about 1.2.
     - high
     - C_comp is one cap_cmim of 50 x 50 um (3.75 pF) a pixel, which has no gate current.
       Our own runs of a 10 x 10 um lv nMOS gate agree (1.6 nA at 0.9 V at ss, 0 C and
       7.8 nA at tt, single-device deck). It is still one device, and it sits beside the
       amplifiers in the drawn core.
     - receptor_gain row at every corner; loop bench
   * - G
     - The plan's cause of the high bias currents, a 0.7 V drain offset on a copy with an
       Early voltage near 2 V, may be wrong, since a two-device 0.15 x 10 um stack shows
       about 17 V.
     - low
     - Both effects were there. A copy of a 1 x 10 um diode moved its current by 35% as its
       drain went from 0.1 to 1.3 V at tt (single-device deck), and with a cascode on those
       units the reference diode sat at 43 mV at ff, 70 C, in triode, and the copies still
       ran 16% high (scratch levels run). The reference and the load copy are now units of
       two 0.15 x 10 um devices in series, under a cascode of the same units. The bias bench reads at most 5.0% of error at 1.14 and 1.32 V at every corner under .ci/run on commit c712fe1, and the quiescent current is 383 nA.
     - bias_accuracy row (bias bench at 1.14 and 1.32 V at every corner); quiescent row

Review of the design as built
-----------------------------

Once the follower, the bias repair and the split drain supplies were in, a second fresh
reviewer read a short description of the design as built, with only the specification. It
worked the cases with small cells of the kit, in which the element was a short and out equal
to fb, and by hand. Its figures are its own, and ours name our runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - H
     - At ss, 0 C and 1.14 V the pixel load runs short of headroom above 1 nA (94 mV at 3 nA
       and 62 mV at 10 nA in its cell), so the amplifier's gain and the loop gain fall, to
       about 3 at 1 nA by its estimate, and the step at ss_cold nears 15 mV.
     - high
     - No change. In our pixel out sits below fb at that light, and the extracted core keeps
       the load 103.5 mV at 3 nA (levels bench). Under .ci/run on commit c712fe1 the lowest in-band loop gain at ss_cold is 5.67 (at 1.1 nA), the step there is 20.2 mV and the phase 45.47 to 45.54 deg. Above 3 nA at ss, 0 C the load's
       window closes, as the plan expected, and the levels bench records it.
     - load_headroom, receptor_gain and receptor_margin rows at ss_cold; step and phase rows
   * - I
     - The production wait of 2^23 clocks (839 s) costs that much tester time on every die,
       and it cannot be simulated in ngspice with the logic acting.
     - medium
     - The wait is a pin (wait_exp), so the whole-circuit benches start from the operating
       point with wait_exp = 3, and the logic bench runs the full 2^23 clocks on the model in
       Icarus in about 80 s. A switch that presets fb would cut the tester time, at the cost
       of a device and its leakage on fb. We have not made that change.
     - logic bench case production_wait; power-up bench (make powerup)
   * - J
     - With a comparator offset the rounded mean of the two searches can leave up to one LSB,
       1.49 mV at tt by its count, and with 0.84 mV rms of noise per decision about 0.1% of
       trims exceed 2 mV at five votes (0.01% at seven).
     - medium
     - No change. The one-LSB bound is the controller's, doc/trim_ctrl.md gives it, and the
       LSB is largest at ff_hot (1.85 mV, dac bench, extracted core). The trim row over its
       mismatch samples and the model's yield sweep measure the result. Under .ci/run on commit c712fe1 the trim row reads at most 1.03 mV over its 30 samples, and the model's yield sweep (make sweep-yield at tt) keeps every part with fault low within 1.2 mV. A code that
       keeps the half LSB would need a sixth fuse bit.
     - trim row, 10 samples at every corner; trim_noise row; make sweep-yield
   * - K
     - The DAC bias copy has no cascode, so the DAC's current moves about 9.5% against the
       load copy from 27 to 70 C at ff, which adds to the trimmed offset's drift.
     - low
     - The DAC bias copy now has a cascode like the load copy's. The span at ss_cold fell
       from −21.6 and +23.1 mV to −20.6 and +22.1 mV, and the LSB at ff_hot from 2.17 to
       1.85 mV (dac bench, extracted core). The drift row did not improve. It read 3.09 mV on
       one of its 10 samples in the CI run before the cascode and 3.22 mV on another after it
       (drift bench, commit f2c64d6), where the pixels' own offset moves with temperature
       (doc/design_failures.rst, Trimmed offset drift on one sample).
     - trim_drift stretch row

Review of the work beyond the specification
-------------------------------------------

The plan for the light range, the preset input, the drawn bias, DAC and comparator and the
direction stage was reviewed before that work began. Only the light range is built so far, so
the rows for findings 17 to 19 name the runs that the preset input will need.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 17
     - A preset that pulls vga to vss makes the element's replica draw 0.4 to 0.7 uA from out,
       so amp goes to the rail, the loop opens and fb lands about 200 mV below its operating
       point.
     - high
     - Not built yet. The preset input must leave vga referred to out and keep out within
       20 mV of its value without preset.
     - power-up bench with preset at tt, ss_cold and ff_hot (not yet built)
   * - 18
     - With the element conducting 12 to 208 nS its pole and zero land on the loop's crossover,
       about 27 deg at ss, 0 C, 1 nA.
     - high
     - Not built yet. The element's conductance in preset stays between 0.1 and 3 nS.
     - loop bench with preset held (not yet built)
   * - 19
     - A preset inside the trim controller either overlaps the search or costs about 2,900 s of
       CPU in every trim run.
     - high
     - Not built yet. preset will be a top-level input, and the trim controller and its benches
       stay as they are.
     - trim rows unchanged; power-up bench (not yet built)
   * - 20
     - Raising I_0 evenly to pull out − fb toward −70 mV at ss, 70 C lifts the adaptation corner
       at ff, 70 C, 1.14 V to about 0.51 Hz.
     - high
     - I_0 is unchanged. The headroom at ff, 70 C comes from the follower's shift and from the
       four-device Mn stack, which lifts every level of the pixel by 65 to 75 mV.
     - adaptation and adaptation_low_supply rows; levels bench over 30 pA to 10 nA
   * - 21
     - CI time. The run on c712fe1 packed about 6.5 jobs with about 270 s of wall time left,
       and new benches add to it.
     - medium
     - The loop bench's three extra lights add about 6 s a run, the well bench is an operating
       point, and no block run was added. The README records the time of each CI run.
     - CI wall time in the README
   * - L
     - At ff, 70 C, 30 pA the pixel output sits at 44 mV, so the follower's sink, the element
       replica's sink and the buffer's mirror all leave saturation, and a larger shift can't
       help, since it moves amp and not out.
     - high
     - The Mn stack is four 0.15 x 10 um devices, whose lower W/L lifts pd and every level above
       it by 65 to 75 mV. The follower's isolated well and its flat sink cut its shift at ss_cold,
       so amp at ss, 0 C, 10 nA fell from 1113 to 991 mV while out rose. The pixel output at
       ff, 70 C, 30 pA is 152 mV, the sinks keep 4.9 U_T and the buffer errs by at most 1.24 mV
       (levels bench, extracted core, commit 65bd79e).
     - sink_headroom, buffer_follow and amp_headroom rows (levels bench over 30 pA to 10 nA)
   * - M
     - C_comp alone can't give 45 deg at 30 pA and 1 kHz of bandwidth at 100 pA, since both
       follow the pd pole. The schematic gave 45.8 deg at 30 pA with 1.6 times C_comp and
       962 Hz at 100 pA.
     - medium
     - A 4 x 4 um Miller capacitor from amp to pd splits the amp pole from the pd pole, and
       C_comp shrank to 36 x 36 um.
     - range_margin, range_margin_low_supply, bandwidth and bandwidth_target rows
   * - N
     - The plan compared level-shift candidates at a gate voltage of 0.8 V, where the source sits
       high and the body effect is large. In the pixel the follower's source sits near out, so
       at ff, 70 C its shift is about 80 mV below the plan's figure.
     - low
     - Candidates were compared in the pixel, on the levels bench. That showed the body effect at
       ss_cold, where out is highest, so the follower now sits in an isolated p-well with its
       bulk on out.
     - levels bench; well bench for the well's junctions
   * - O
     - A sink current that grows 13 times with temperature does not fit the 17 nA left under the
       quiescent limit, and at ss, 0 C its follower pole falls near the crossover.
     - medium
     - The second sink on the flat level vbx carries 11 nA at tt, 27 C and the tracking sink
       3 nA, so the pair draws about what the old 14 nA sink drew. At ss, 0 C the sinks carry
       5 nA together, and the Miller capacitor keeps the margin.
     - quiescent row; range_margin rows at ss_cold
   * - 22
     - The votes of a bit share noise below about 1 kHz, so they average less than rows 2,
       16 and J assume, and a noisy trim can end above 2 mV.
     - medium
     - No change. The datasheet states it.
     - noise bench
