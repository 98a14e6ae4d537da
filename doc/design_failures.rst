Design failures
===============

Each entry is a failure we met while designing, with its cause and the fix. Figures are from
the schematic unless the entry names the extracted core. Where a figure comes from a one-off
run of single devices or of an earlier version of a cell, the entry says so, and that deck is
not kept.

Mfb gate leakage from its drain
-------------------------------

With Mfb's drain on vdd, the gate-drain overlap of a 0.6 x 5 um device tunnels about 1.6 pA
into fb at ff_hot (one-off run of the single device, gate 0.35 V, drain at vdd). That alone
puts the adaptation corner far above 0.5 Hz. Moving the drain to out, as the plan allowed,
fails at ff_hot for another reason. There the lv nMOS passes 1 nA at a gate-source voltage
near zero, so out sits only a few millivolts above pd and Mfb runs in triode.

Fix: the bias cell makes vfd, a replica of Mn and Mfb at 20 nA, so Mfb's drain sits about
0.1 V above fb at every corner. The leak bench prints vfd - fb and the gate currents.

Gate current of narrow devices
------------------------------

Devices of minimum width (0.15 um) tunnel 40 to 70 fA/um2 into the gate at 0.3 V, while
devices of 0.6 um width and more tunnel a few fA/um2 (one-off runs of single devices at tt
and ff_hot). A 0.15 x 5 um Mfb was therefore worse than a 0.6 x 5 um one of four times the
area. Fix: Mfb is 0.6 x 5 um, and only the element, whose gate is not on fb, uses 0.15 um.

MIM series resistor on the femtoampere node
-------------------------------------------

The kit's cap_cmim puts a 55 mOhm resistor in series with its top plate. With abstol at
1e-16 A, the current through it that rounding alone produces fails the convergence test on
fb, and an m factor on the capacitor divides the resistor further. The operating point then
failed at most corners. Fix: every capacitor is a separate 10 x 10 um unit, and every unit
on fb has its bottom plate (MINUS) there.

Silent transient operating point
--------------------------------

When Newton, gmin stepping and source stepping all fail, ngspice 45 finds an operating point
by a short transient and reports success. On this circuit that leaves fb wherever the
supply ramp coupled it, so figures looked plausible and were wrong (an element current of
1.9 nA at tt, 0 C, in an early leak bench run). Fix: every bench starts its control block
with `optran 1 1 1 0 0 0`, so a failed operating point stops the run, and sets itl1=500.

Output level below the planned buffer's input range
---------------------------------------------------

The kit's lv nMOS threshold is low, so out sits at 0.14 V at ff_hot and 0.53 V at ss_cold
(step bench, base values). The plan's nMOS input pair needs more than 0.4 V. Fix: the buffer
has a pMOS input pair and an nMOS mirror, and the DAC units are pMOS sources steered into
the mirror's two nodes.

Mirror ratios of narrow and short devices
-----------------------------------------

Early bias mirrors with 0.15 um wide or 2 um long devices gave 1.7 to 4 times their design
current, from the inverse narrow-width effect and from drain-voltage dependence (first
version of the bias cell, tt and ff_hot). Fix: every ratio in the bias cell is a whole
number of identical long units.

DAC bit as one wide device
--------------------------

To cut the device count of the trim runs we first drew each DAC bit as one pMOS of the bit's
total width (up to 32 x 10 um). The dac bench at tt then read a span of -21.9 to +8.4 mV and a
carry step of -13.8 LSB, because a wide device has a different narrow-width threshold from
the 2 um unit and the vbd diode, so the bits no longer carried 1, 2, 4, 8 and 16 units of
current. Fix: each bit is one instance of the 2 um unit with m set to its weight. The kit
divides the mismatch sigma by the square root of m, so each bit still draws once with the
sigma of its area, and the dac bench reads -26.1 to +26.2 mV at tt again.

Charge tolerance of the clocked benches
---------------------------------------

To shorten the whole-circuit trims we raised ngspice's charge tolerance from 10 fC to 100 fC,
which cut the time points of a trim by 40% at tt and left its residual within 20 nV. Under
.ci/run on commit e52a597 two of the 30 trim samples (tt sample 9, ff_hot sample 4) then
stopped with "timestep too small" at a clock edge, and itl4 = 50 did not help. We returned
to the default tolerance, and under .ci/run on commit 5e66ca7 one sample (ff_hot sample 2)
still stopped the same way, as did ss_cold sample 5 in a later run of the trim row. With
method = trap the ss_cold run stopped earlier with "trouble with node iref". The reference
diode's node had no capacitance but its gates, so every clock edge's coupling moved it.
Fix: the benches give the reference pin 1 pF, as a pad and the bench's wiring would. Both
failing samples then complete, and the trim row ran through its 30 samples without a stop.
With the reference pin loaded, we moved the trim and drift benches to method = trap, which
takes about a fifth fewer Newton iterations than gear. Under .ci/run on commit 1575026 all trim
and drift runs went through on it, but on commit 4258080, after the core's routing channel
changed, ss_cold sample 6 of the trim row stopped with "timestep too small" at 6.25 ms, on a
comparator clock edge. The same run completes with gear, and also with trap once the logic
edges are 1 ns and the step limit 10 us again, so the stop comes from trap with the sharper
edges. Fix: the trim and drift benches stay
on gear, and keep the other savings (a 50 us step limit and 0.1 ns logic edges).

Adaptive element
----------------

A gate-biased element whose gate replica sat on vfd failed two ways. At 27 C it was too
weak against its own gate leakage, so out sat 80 to 140 mV away from fb, and the sample to
sample spread of that drop gave 28 mV of untrimmed offset sigma (offset bench, 30 samples,
earlier element). At ff_hot, 70 C, the nMOS sink of the replica could not be held at 0.1 nA
because the lv nMOS conducts more than that at zero gate voltage, and the corner reached
6 Hz. Fix: a per-pixel replica sourced from out sets the element's gate relative to out,
its sink is a four-high stack of long devices, and the element's well is on vdd. The body
effect then keeps the element's channel off at ff_hot, and at 70 C the corner is set by the
junction leakage of its fb diffusion. C_c grew to 10 units to hold that corner below 0.5 Hz.

Step at ff_hot
--------------

With a 0.15 x 10 um element drop of about 70 mV at ff_hot and a wide Mn, out sat at 0.11 V
and Mn ran in triode, so the step peak fell to 11 mV (step bench, ff_hot, earlier sizes).
Fix: Mn is 0.3 x 10 um, Mfb has W/L 0.12, and A_C is 9, which gives 20 mV there.

Buffer error over the input range
---------------------------------

With the second-cut node the pixel output spans about 0.13 to 0.71 V. The first buffer, with
a single 2 x 10 um nMOS on each side of its mirror, then erred by 5 to 10 mV (levels bench at
ss_cold and ff_hot), because a long lv nMOS in weak inversion has an Early voltage near 2 V
and the mirror's two drains sit at different voltages. Fix: each mirror side is a
self-cascoded pair, a narrow 20 um long device under a wide 1 um device with the same gate,
and the input pair is 12 x 3 um. The levels bench now reads at most 1.1 mV from 100 pA to
3 nA at every corner. Below about 0.16 V of input the mirror's output device runs out of
drain voltage, and the error reaches 2.2 mV at 127 mV.

Receptor loop gain at ff_hot and low light
------------------------------------------

This one stayed open through three recorded attempts, all from the loop bench at ff_hot on
the schematic. The figures are the receptor's in-band loop gain at 100 pA, 0.3 nA and 1.1 nA.

1. First cut (one 0.3 x 10 um Mn, element saturating at 0 and 27 C): out near 0.07 V at
   100 pA and a loop gain of 0.15 at 1 Hz. A 0.3 x 10 um Mfb raised it to 0.24 but moved the
   ff_hot adaptation corner to 0.51 Hz.
2. The second-cut adaptive node (doc/adaptive_node.md) with a stack of two 0.15 x 10 um Mn:
   0.22, 0.48 and 1.97. The stack lifts pd by about 60 mV, but its lower device takes about
   50 mV, and at ff_hot the narrow stack runs in moderate inversion near the edge of
   saturation.
3. Two variants of the second cut, neither kept. A stack of three devices gave 0.42, 0.95 and
   4.2, with out at 211 mV at 100 pA and 1.14 V, but pushed the ss_cold output to 659 mV at
   3 nA, beyond the buffer's input range. An nMOS follower between Mn's drain and the divider
   gave 0.31, 2.8 and 8.1, but moved the loop's crossover to 12 to 40 kHz with a phase margin
   of -23 deg at tt and left the pixel output at 33 to 60 mV at ff_hot, below what the buffer
   can follow.

Fix: the follower of attempt 3, now with a compensation capacitor on Mn's drain (amp) that
keeps the dominant pole there, on a load whose current no longer runs high. The loop bench
reads in-band loop gains of 6.4 to 10.4 and margins of 63, 73 and 83 deg at ff_hot (schematic,
`signoff sim` of the loop bench). The pixel output at ff_hot still sits below what the buffer
follows at 30 and 100 pA (Buffer error at ff_hot in dim light, below).

Mfb's drain on a follower of out
--------------------------------

To make Mfb's drain overlap the injector, we first put its drain on fd, the follower of out.
The loop bench at ff_hot then read a loop gain of 0.35 at 1 nA where the same pixel with its
drain on vfd read 2.6, and the step at ff_hot fell to 8.8 mV. Mfb's output conductance fed
out back into pd and cut the amplifier's gain by about three. Fix: Mfb's drain stays on the
shared vfd, and the injector is a separate overlap device on fd. Each pixel now has a vfd of its
own (Shared vfd under a bright neighbour, below).

Element well near fb
--------------------

With the element's well on a node 0.25 V above fb instead of vdd, its junction current at
70 C fell from 205 fA to 58 fA, but its zero-bias current at ff_hot and 70 C rose to about
0.85 pA (leak bench), because the body effect that holds a 0.15 x 10 um pMOS off there was
gone. A replica with the same well does not help, since a diode-connected replica cannot set
the gate above the source. Fix: the element's well stays on vdd, and C_c grew to 30 units to
hold the adaptation corner.

Operating point at 0 C on some samples
--------------------------------------

In the drift bench, 4 of 10 mismatch samples at tt failed their operating point when the
temperature stepped to 0 C (CI run on a90d819), and the leak bench's operating point at tt and
0 C failed once as well. Since a failed operating point stops the analysis, these samples gave
no drift figure. The femtoampere node fb was the likely cause. With the second-cut adaptive
node, whose net leakage keeps one sign over most of the range, all 10 samples solve at 0, 27 and
70 C under .ci/run on commits 5af4d9e and 1575026, so no nodeset was needed.

Net fb leakage at 10 nA, 0 and 27 C
-----------------------------------

This one is still open. At 10 nA and 0 or 27 C the net leakage flows out of fb at tt and
ss_cold, against the plan's rule of one sign everywhere. Both pixels' Mfb drains drew their
photocurrent from one vfd, 20 nA at 10 nA of light, and vfd then fell 20 to 30 mV below fb. We
first doubled vfd's source (xpfd with m=2). The leak bench with both pixels read vfd 195 to
230 mV above fb at 10 nA, and the net at 10 nA rose to +1.5 and +3.6 fA at tt but stayed at
−7.0 and −4.2 fA at ss_cold, because most of Mfb's gate current at that light is tunnelling
into its channel, which does not follow vfd. That change was not kept then. Each pixel now has
its own drain supply (Shared vfd under a bright neighbour, below), which under uniform light
is the same as the doubled source. The leak bench on commit f2c64d6 read −1.0 fA at tt and 0 C and −6.1
and −4.8 fA at ss_cold at 10 nA. The injector then grew from 5 to 7.5 um, the widest that keeps
the adaptation corner at ff, 70 C, 1.14 V clear of 0.5 Hz (Injector width against the adaptation
corner, below), and the leak bench on commit 65bd79e reads +10.6 fA at tt and −2.8 and −0.1 fA
at ss_cold at 10 nA. Every other case flows into fb.

Photodiode tracks beside the pixel outputs
------------------------------------------

The first routing channel of the drawn core ran the pd and src tracks next to the pixel output
and buffer output tracks. The extracted core had 9.2 fF between pd_a and pix_a and 6.9 fF
between src_a and out_a, which the amplifier's gain multiplies at pd. Under .ci/run on commit
1575026 the bandwidth at 100 pA fell to 1230, 1199 and 1353 Hz (schematic 1551, 1499 and
1538 Hz), and the receptor's margin at tt rose from 59.4 to 71.5 deg. Fix: the pd and src
tracks run at the bottom of the channel, below the supply tracks. The coupling fell to 0.34 fF,
and `signoff sim` at tt on the extracted core read 1457 Hz and 60.8 deg.

Trim unknown in reset in mission mode
-------------------------------------

The reset test holds every input of trim_ctrl at x and pulls rst_n low. Its first run counted
five unknown outputs, the bits of trim. In mission mode trim followed fuse_code through a
multiplexer on use_fuse, also while rst_n was low, so with unknown fuse pins no reset made trim
known, against the rule that every output is 0 after reset. Fix: the multiplexer also needs
rst_n high. trim is 0 in reset and still follows the fuses without a clock afterwards, and the
reset test reads 0 unknown outputs.

Model step at ff_hot
--------------------

The first model bench fitted a linear model to the AC response at 1 nA. At tt and ss_cold its
+10% step agreed with the transistors' within 5%, but at ff_hot the transistors settled 12%
higher (22.1 against 19.3 mV) and the step error read 13.2%. There the receptor's loop gain is
low and rises as out moves up, since out is Mn's drain voltage. The mid-band gain at 20 Hz read
0.138, 0.206 and 0.270 V per e-fold at 0.5, 1 and 2 nA, with the pixel output at 193, 219 and
248 mV. Fix: the model's transient gain follows its output level by a factor fitted from those
three points, 11.6 per volt at ff_hot and below 0.7 per volt at tt and ss_cold, and the step
error reads 3.7, 3.7 and 6.4%. The law was dropped once the follower closed the loop at ff_hot
(Model fit with the follower).

Untrimmed offset sigma above 5 mV
---------------------------------

This one is still open, as the stretch row offset_sigma. The shares in doc/adaptive_node.md put
the pixel load (4.74 mV), the Mn stack (4.32 mV) and Mfb (3.97 mV) first. We tried four changes
of the photoreceptor's schematic, each in a scratch copy with the core simulated as its
schematic, by `signoff sim` of the offset bench at tt over its 30 mismatch samples. The
unchanged schematic read 8.20 mV there. None of the changes is in the design, since each would
also change the drawn amplifiers.

.. list-table::
   :header-rows: 1

   * - Change
     - Sigma (mV)
   * - load 2 x 8 um in place of 1 x 4 um, the same W/L and current
     - 6.99
   * - that load, and Mn as four 0.15 x 10 um devices in series
     - 6.96
   * - that load, and Mn as six devices in series
     - 6.84
   * - that load, and Mn as two parallel stacks of four, the W/L of the present stack
     - 6.66

In these runs a longer series stack hardly helped, while two parallel stacks helped about as
their area predicts. With the load and Mn at these sizes Mfb's share of 3.97 mV is the largest
left, and scaling the shares by area gives about 5.8 mV in all. Halving it needs four times Mfb's gate area at the same W/L, which would also
multiply its gate tunnelling on fb, 40 to 200 fA at 10 nA, by four and undo the node's leakage
balance and the adaptation corner at 70 C. The trim removes the offset in any case (trim row,
0.031 to 1.47 mV over 30 samples).

The light-range work then changed the pixel, and we tried again on its schematic in the same
way, with the follower in its well, the flat sink, the Miller capacitor and the 7.5 um
injector in place.

.. list-table::
   :header-rows: 1

   * - Change
     - Sigma (mV)
   * - Mn as four 0.15 x 10 um devices in series, load 1 x 4 um
     - 7.01
   * - that Mn, and the load 2 x 8 um
     - 5.93
   * - that load, and Mn as six 0.2 x 10 um devices in series
     - 5.89
   * - that load, and Mn as eight 0.3 x 10 um devices in series
     - 5.75

We kept the four-device stack and the 2 x 8 um load, which read 6.05 mV on the schematic and
5.36 mV on the extracted core (offset row, 30 samples at tt, commit 65bd79e). The longer and
wider stacks cut the sigma by less than 0.3 mV while adding up to 0.3 pF of gate on pd and
raising pd further, and the output at ss, 0 C, 10 nA is already near the buffer's top. The
share table in doc/adaptive_node.md now puts Mfb first at 4.64 mV, and a Mfb of 0.6 x 10 um
doubled its tunnelling on fb, which lifted out 100 mV above fb at ss, 0 C, 10 nA (Amplifier
window over 30 pA to 10 nA, below).

A separate search on the pixel as it was before the light-range changes, in a scratch copy on
the schematic, reached 4.41 mV over the row's 30 samples (4.45 mV over 200) with Mn as two
parallel stacks of four, the load as three parallel stacks of three 1 x 4 um units, Mfb at
0.72 x 6 um and each buffer mirror's lower device as three 1.5 x 10 um in series. It was not
carried over. Its Mn of 12 um2 drew 11, 25 and 54 pA of gate current from pd at ss_cold, tt and
ff_hot, more than the 30 pA at the bottom of the light range (Dark current on pd in
doc/adaptive_node.md), the larger mirror cost about 5 deg of buffer margin, and at that Mfb the
net fb leakage at 10 nA turned negative at ff_hot as well unless the injector grew to about
9 um, which took the adaptation corner at ff, 70 C, 1.14 V to 0.46 Hz.

Compensation capacitor as a MOS gate
------------------------------------

The plan made C_comp an nMOS gate capacitor of about 4 pF. A 10 x 10 um lv nMOS gate tunnels
1.6 nA at 0.9 V at ss, 0 C and 7.8 nA at tt (single-device deck, not kept), and amp sits at 0.6
to 1.0 V at tt and ss_cold. The 320 um2 gate would draw several nA from a 27.5 nA load and its
conductance would swamp the stack's output conductance. Fix: C_comp is one 50 x 50 um
cap_cmim a pixel (3.75 pF at typ), still one device, placed beside the amplifiers.

Bias copies of a reference diode in triode
------------------------------------------

The first repair of the bias put a cascode over the load copy with the old 1 x 10 um units.
At tt and ss_cold the loads then carried 27.2 to 29.4 nA for 27.5 nA, but at ff, 70 C they
carried 31.8 to 32.4 nA (scratch levels deck on the schematic). There the reference diode's
V_GS was only 43 mV at 2.5 nA a unit, so the diode ran in triode, and the cascode's own drain
shift of about 15 mV moved the copy's bottom device by 16%. A copy of a 1 x 10 um diode also
moved its current by 35% as its drain went from 0.1 to 1.3 V at tt (single-device deck). Fix:
every unit of the reference, its cascode and the load copy is two 0.15 x 10 um devices in
series, whose V_GS of 74 mV at ff, 70 C keeps the bottom devices near saturation. The bias
bench reads at most 5.0% of error at 1.14 and 1.32 V at every corner.

Levels after the bias repair
----------------------------

With the loads at 27.5 nA instead of up to 40 nA, pd fell about 11 mV at ff, 70 C, and with a
single 0.15 x 10 um follower Mn's drain sat at 215 mV at 1.32 V and 100 pA, against 240 mV
(scratch levels deck on the schematic). Fix: the follower is two 0.2 x 10 um devices in series,
which lifts amp by about 45 mV there and leaves the load 113 mV at ss, 0 C, 1.14 V and 3 nA
(schematic) and 104 mV on the extracted core (levels bench, ss_cold, commit f2c64d6).

A weaker Mfb to lift the pixel output
-------------------------------------

To lift the pixel output at ff, 70 C and 30 pA, where the buffer cannot follow it, we tried
Mfb as 0.3 x 10 um with a 0.3 x 10 um follower (scratch levels deck on the schematic). The
output there rose by only 7 mV, since Mfb runs with a negative V_GS at that light, while at
ss, 0 C and 3 nA the out − fb drop changed sign and the load collapsed to 24.5 mV. The change
was not kept.

Buffer error at ff_hot in dim light
-----------------------------------

This one stayed open, as the row buffer_follow, through three recorded attempts. At ff, 70 C
the pixel output sits at 48 mV at 30 pA and 87 mV at 100 pA (levels bench on the extracted core,
commit f2c64d6), where the buffer's nMOS mirror cannot stay in saturation, and out_a errs by
14.5 mV at 30 pA and 5.7 mV at 100 pA. The follower made it worse, because Mn's stack now
saturates and pd falls, and the repaired bias lowered pd further. Each attempt ran in a scratch
levels deck on the schematic and was not kept.

1. A mirror with 2 x 1 um upper devices in place of 10 x 1 um erred by 12.8 mV at ff, 70 C,
   30 pA, and its error at ss, 0 C and 3 nA grew from 0.57 to 1.92 mV.
2. A plain mirror of the two 1 x 10 um devices in series on each side, without the upper
   device, erred by 15.3 mV at ff, 70 C, 30 pA and by −1.8 to −3.0 mV at ss, 0 C from 30 pA to
   3 nA, since the drains of its two sides then sit at different voltages.
3. A weaker Mfb to lift the pixel output (above) lifted it by only 7 mV there and broke the
   load's headroom at ss, 0 C.

A weak-inversion nMOS mirror needs about 4 U_T, 120 mV at 70 C, on its output device, so the
buffer follows only from about 130 mV of input. Lifting the output at ff, 70 C and 30 pA by the
80 mV that this needs would take the load's 104 mV of headroom at ss, 0 C, 1.14 V and 3 nA, since
every level of the pixel moves together over the corners.

Fix: the light-range work separated the two. The four-device Mn stack lifts every level by 65
to 75 mV, and the follower's shift shrank by as much at ss_cold, where its isolated well removes
the body effect and its flat sink draws less current (Amplifier window over 30 pA to 10 nA,
below). The pixel output at ff, 70 C, 30 pA is now 152 mV, and the levels bench on the
extracted core reads a buffer error of at most 1.24 mV from 30 pA to 10 nA at every corner
(commit 65bd79e).

DAC span after the reference change
-----------------------------------

With the reference built from narrow two-device units, the DAC unit bias, a plain copy with its
drain near vdd, no longer ran high. The dac bench at ss_cold read −17.0 and +18.2 mV, only
1 mV over the specification's 16 mV, and 1.14 mV of LSB (schematic). Fix: the DAC unit
diodes are four instead of five, so each unit carries about 0.63 nA, and the element replica
sink takes four diode copies to keep its 0.6 nA. The dac bench at ss_cold then read −21.6 and
+23.1 mV (schematic). That copy still had no cascode, so by a reviewer's cell its current rose
about 9.5% against the loads' from 27 to 70 C at ff. The copy now has a cascode like the load
copy's, and the dac bench on the extracted core reads −20.6 and +22.1 mV at ss_cold and an LSB
of 1.85 mV at ff_hot (commit f2c64d6).

Trimmed offset drift on one sample
----------------------------------

This one is still open, as the stretch row trim_drift. Under .ci/run on commit 67adfd1 one of
its 10 samples held 3.09 mV at 0 or 70 C, against 3 mV. With the DAC bias cascoded, the drift
bench at tt (commit f2c64d6) reads 0.55 to 3.22 mV, and sample 1 holds 0.52, 0.04 and
−3.22 mV at 0, 27 and 70 C with code 13. Its correction from the mid code is only about 3.6 mV,
so most of its 3.3 mV of drift from 27 to 70 C is the pixels' own offset moving with
temperature, not the DAC. The extracted netlist's new device order also gives the 10 samples
other draws than before the follower, when the row read 0.32 to 1.31 mV.

After the light-range changes the drift bench reads 0.32 to 5.97 mV (signoff run on commit
65bd79e), and again one sample carries it. Sample 6 trims to code 24 and holds −0.35, 0.75
and 5.97 mV at 0, 27 and 70 C, and the other nine stay within 1.80 mV. Its correction of about
13 mV from the mid code accounts for about 1.8 mV of the move, since the LSB follows nU_T, and
the rest is the pixels' own offset moving with temperature. We have not traced which devices
of that sample move it.

Shared vfd under a bright neighbour
-----------------------------------

With one vfd for both pixels, pixel A going from 100 pA to 10 nA pulled vfd down 70 to 80 mV and
moved pixel B's output by 2.2 to 4.9 mV (scratch deck on the schematic, at each corner's
temperature). Doubling the source and the replica halved that to 1.1 to 2.4 mV, and tripling
them would have taken the quiescent current from 377 to about 404 nA. Fix: each pixel has its
own vfd, a source and replica of one unit each, so the doubled current now serves both pixels
separately. The levels bench on the extracted core reads at most 0.056 mV of move at every
corner.

Power-up with the larger divider
--------------------------------

After power-up fb starts about 0.36 V below vss, where the operating point at zero supply puts
it with the photocurrent already flowing, and it charges through the element's saturated
branch. With 324 units on fb and the replica at its design current, the outputs settle to
0.2 mV in 53.4 s at tt and 256 s at ss, 1.14 V, 27 C (power-up bench on the extracted core, 600 s
runs, commit f2c64d6), against 26.7 and 93.9 s before. The production wait therefore rose to wait_exp = 23
(doc/trim_ctrl.md).

Model fit with the follower
---------------------------

With the follower in the loop the model bench at ff_hot read a step error of 34.8%. The fit
covered 1 mHz to 1 MHz, where the pixel's third pole takes its phase to −235 deg, so the
second-order fit traded away its mid-band gain, and its Q no longer described the pixel at
100 pA and 10 nA. The transient gain's output-level law came out with opposite signs at the
three corners. Fix: the fit stops where the phase first passes −135 deg, Q follows the light by
its own power law, and the output-level law is gone (doc/model.md). The step error reads 4.4,
4.8 and 4.9% at tt, ss_cold and ff_hot on the extracted core.

Amplifier window over 30 pA to 10 nA
------------------------------------

Run at the ends of the light range, the pixel of commit ded9249 left Mn's drain (amp) at
202 mV at ff, 70 C, 30 pA, against the 240 mV that keeps the stack saturated, and the load
27 mV at ss, 0 C, 1.14 V, 10 nA, against 100 mV (levels bench, extracted core). amp is the
pixel output plus the follower's shift, and that shift tracked the lv nMOS threshold and its
body effect, so it spread from 154 to 412 mV. The attempts below ran as `signoff sim` of the
levels and loop benches on the schematic core in a scratch copy, which is not kept. Each
gives amp at ff, 70 C, 30 pA and at ss, 0 C, 10 nA.

.. list-table::
   :header-rows: 1

   * - Change
     - amp at ff_hot, 30 pA (mV)
     - amp at ss_cold, 10 nA (mV)
   * - none (schematic)
     - 198
     - 1099
   * - follower in an isolated p-well with its bulk on out
     - 193
     - 1045
   * - a second follower sink on a flat bias level, without the well
     - 225
     - 1073
   * - the well and the second sink
     - 219
     - 1000
   * - both, and the injector at 10 um
     - not run
     - 955
   * - both, with the follower as four 0.15 x 10 um devices
     - 261
     - 986
   * - Mfb at 0.6 x 10 um and Mn as four devices
     - 507
     - 1120

The body effect of the follower was worth about 60 mV at ss_cold, where out is highest, and
the flat sink about 65 mV between the two ends. Even so the pixel output at ff, 70 C, 30 pA
stayed near 40 mV, where the buffer's mirror and both sinks leave saturation, and the loop
gain there was below 3. A longer Mfb lifted every level but doubled its gate tunnelling on
fb, so out rose 100 mV above fb at ss, 0 C, 10 nA and the load kept only 20 mV.

Fix: the Mn stack is four 0.15 x 10 um devices in series. Its lower W/L lifts pd by 65 to
75 mV at every corner, and the pixel output at ff, 70 C, 30 pA with it. The follower is one
0.6 x 10 um device in an isolated p-well, and a second sink on vbx, a level that moves by only
40 mV over the corners, carries 2 nA at ss, 0 C and 29 nA at ff, 70 C. The schematic then reads
amp of 288 mV at ff, 70 C, 30 pA and 969 mV at ss, 0 C, 10 nA, and a pixel output of at least
149 mV.

Margin at 30 pA
---------------

At 30 pA the pd pole, the photocurrent's conductance on 0.5 pF, falls near the loop's
crossover, and the receptor margin read 42.7 deg at tt on the extracted core of commit
ded9249. With the follower in its well the loop gain rose by about a third, and the schematic
read 36.0 deg at tt and 32.0 deg at ss_cold at 30 pA. A larger C_comp alone (loop bench at six
lights on the schematic, scratch copy) gave 40.6 and 37.1 deg at 58 x 58 um and 45.1 and
41.9 deg at 66 x 66 um, where the crossover at 100 pA fell to 647 Hz and the bandwidth at
100 pA would miss our 1 kHz. Fix: a 4 x 4 um Miller capacitor from amp to pd splits the two
poles, so the loop's bandwidth now scales with the light below about 1 nA, and C_comp shrinks
to 36 x 36 um. The schematic reads 61 to 87 deg from 30 pA to 10 nA at every corner and
1.64 to 1.66 kHz of bandwidth at 100 pA.

Injector width against the adaptation corner
--------------------------------------------

The injector must outweigh Mfb's gate tunnelling at 10 nA and 0 C, where Mfb's gate voltage is
highest, but every femtoampere it injects at 70 C adds to the leakage that sets the adaptation
corner, and at the ff corner its thinner oxide tunnels several times more. In the scratch copy
on the schematic, with the follower in its well and the flat sink, 7.5 um left out 3 mV above
fb at ss, 0 C, 10 nA with a corner of 0.41 Hz at ff, 70 C, 1.14 V, and 10 um put out 13 mV
below fb there but took the corner to 0.46 Hz, and to 0.50 Hz once Mn was four devices. We keep
7.5 um. With the final pixel the leak bench (schematic) reads a net of −2.8 fA at ss, 0 C,
10 nA, so the sign rule is still missed at that one case.

Isolated well in the netlist
----------------------------

With the kit's isolbox device in the core's schematic, signoff's LVS hands the core to the
kit's KLayout deck, whose netlist reader there has no device kind for an isolbox, and signoff's
extraction refuses the cell, since Magic can't extract one. The kit's deck also leaves the
well's ring pin floating, so with the ring on vdd it reports a mismatch. Fix: the netlist
carries the follower with its bulk on out and no isolbox, which Magic extracts from the drawn
well as it is. The well bench adds the isolbox to one schematic pixel and compares, and the
pending list carries the gap as a tool item.

Operating point at ss_cold with the follower's bulk on out
----------------------------------------------------------

The first signoff run of the light-range pixel on the extracted core lost three figures at
ss_cold. The dac bench's operating point at code 31 failed every gmin and source step, the
model bench's first operating point failed the same way, and one trim sample stopped with
"timestep too small" at 4.45 ms. A copy of the dac deck converged once pixel B's follower had
its bulk on vss again, so the follower's bulk on out was the trigger, and the schematic core
converged with it. Fix: the benches' top level and the model bench's deck give the two pixel
outputs a nodeset of 0.5 V, a starting guess inside their range at every corner. The dac and
model benches then solved at ss_cold, the ten trim samples at ss_cold ran through, and the next
signoff run gave every figure.
