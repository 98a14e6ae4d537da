# Comparator

The comparator reads the offset between the two buffered pixel outputs during trim. Four transmission gates pass out_a and out_b to a clocked StrongARM latch, straight or swapped. Inverters buffer the latch nodes into a NAND SR latch, which holds the decision on `out`. The netlist is circuits/comparator.spice and uses only sg13_lv_nmos, sg13_lv_pmos and cparasitic.

## Operation

While clk is low, clk_b turns the tail off and four nMOS switches hold both drain nodes and both latch nodes at vss. Nothing conducts from vdd to vss, so the cell draws leakage only. The SR latch sees both latch buffers high and keeps its state.

On the rising edge of clk the tail turns on and the input pair charges drain_p and drain_m. The side whose gate is lower charges faster. Once the drain nodes pass the pMOS threshold the cross-coupled pMOS pass the charge on to latch_p and latch_m, and the cross-coupled nMOS regenerate the difference to the rails. The winning latch node pulls its buffer low, which sets or resets the SR latch. `out` is 1 when the + input (plus) is above the − input (minus). All internal nodes of the StrongARM end at a rail, so the held evaluation phase also draws only leakage.

With swap low, in_a drives plus and in_b drives minus. With swap high they are exchanged, and a trim reads the decision inverted.

## Design choices

The comparator was designed for inputs between 0.15 V and 0.7 V, and every bench and figure below stays in that range. Over the whole light range, 30 pA to 10 nA, the levels bench on the extracted core puts the pixel outputs between 152 mV (ff, 70 C, 30 pA) and 773 mV (ss, 0 C, 10 nA), and `make crossed` reaches 789 mV at ss, 0 C, 1.32 V (commit 65bd79e). The buffers follow within 1.24 mV. No comparator bench has been run above 0.7 V, so its trip point, offset, kick and decision time there are not known. The trim at 1 nA and 27 C sees 315 to 608 mV over the corners, inside the simulated range. An nMOS pair of this kit would see 0.15 V of gate drive or less at the low end and barely conduct. A pMOS pair has up to 0.44 V of source-gate voltage at 0.7 V and 1.14 V, enough to conduct in moderate inversion, and about 1 V at the low end. The StrongARM therefore uses a pMOS input pair with the tail at vdd and the reset switches at vss.

The tail is deliberately weak (0.5 x 4 um). It limits the pair current, so the tail node settles low and the pair runs near weak inversion, where its gm/I is high. The pair then builds more gain before the cross-coupled devices act, which lowers their share of the offset. At 0.15 V input the pair source cannot rise far, the pair reaches triode early and the cross-coupled pMOS reach the input at 0.41x (ff_hot). They are therefore sized for area as well.

Each transmission gate has both devices because the nMOS is weak near 0.7 V at 1.14 V and the pMOS is off near 0.15 V. In either swap state each input sees one closed and one open gate, so both buffers carry the same load. The gates are wide enough that the kickback current through their mismatched resistances adds about 20 uV of offset at most, and no wider, because their gate tunnelling and junction leakage load the buffer outputs.

The latch buffers give the latch nodes a load that does not depend on the held state. A NOR latch connected straight to the latch nodes loads them according to its state, and in the trip testbench at tt that moved the trip point by about 0.6 mV toward the opposite decision. The buffers switch near 0.59 V (DC sweep of the buffer alone at tt, ss_cold and ff_hot), well above the losing node's peak of 0.36 V, so `out` shows no glitch when a decision repeats. An output inverter drives the logic, and a dummy inverter on q matches it.

Logic devices use nMOS at L = 0.13 um and pMOS at L = 0.3 um, the lengths with the least off current in this kit. Junction areas are left to the models (pre_layout). The wire loads in the netlist are estimates, 5 fF on each input, 2 fF on plus, minus and each latch node and 1 fF on the tail and drain nodes.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| in_a, in_b | in | out_a and out_b, common mode 152 to 789 mV (simulated from 0.15 to 0.7 V only) |
| swap | in | high puts in_b on the + input |
| clk | in | high evaluates, low resets |
| out | out | 1 when + is above −, held until the next evaluation |

## Sizes

| Devices | Type | W / L (um) | Reason |
|---|---|---|---|
| xswap_n, xswap_p | n, p | 0.3 / 0.13, 0.5 / 0.3 | static control, low leakage |
| xtg_* (4 gates) | n, p | 2 / 0.13, 4 / 0.13 | low resistance against kickback, moderate leakage |
| xclk_n, xclk_p | n, p | 1 / 0.13, 1 / 0.3 | fast clk_b fall starts the evaluation |
| xtail | p | 0.5 / 4 | weak, keeps the pair near weak inversion |
| xin_p, xin_m | p | 10 / 0.5 | 5 um2, pair offset sigma 1.39 mV |
| xcross_pp, xcross_pm | p | 4 / 0.8 | 3.2 um2, reaches the input at up to 0.41x |
| xcross_np, xcross_nm | n | 1 / 2 | 2 um2, long and weak so it fires late |
| xreset_lp, xreset_lm, xreset_dp, xreset_dm | n | 0.5 / 0.13 | reaches the input below 0.005x |
| xbuf_* | n, p | 0.3 / 0.13, 0.5 / 0.3 | equal loads whatever the latch holds, threshold near 0.59 V |
| xset_*, xreset_pa/pb/na/nb | n, p | 0.3 / 0.13, 0.3 / 0.3 | holds state only |
| xout_*, xdummy_* | n, p | 0.5 / 0.13, 1 / 0.3 | drives the logic input, dummy balances q and q_b |

## Offset

We take the kit's threshold mismatch per device, 2.2 mV um / sqrt(W L) for pMOS and 3.9 mV um / sqrt(W L) for nMOS, so a matched pair differs by sqrt(2) times that. The weight with which each pair reaches the input comes from sensitivity runs that put a 10 mV (30 mV for the small devices) source in series with one gate and move the trip point. The table gives the worst condition found, ff_hot at 0.15 V, with tt at 0.3 V beside it.

| Pair | Area (um2) | Sigma of difference (mV) | Weight ff_hot 0.15 V | Weight tt 0.3 V | At input ff_hot (mV) | At input tt (mV) |
|---|---|---|---|---|---|---|
| input pMOS | 5 | 1.39 | 1.00 | 1.00 | 1.39 | 1.39 |
| cross-coupled pMOS | 3.2 | 1.74 | 0.41 | 0.13 | 0.72 | 0.22 |
| cross-coupled nMOS | 2 | 3.90 | 0.10 | 0.043 | 0.39 | 0.17 |
| reset switches, latch and drain nodes | 0.065 | 21.6 | 0.004, 0.002 | 0.001 | 0.10 | 0.04 |
| swap gates, nMOS and pMOS | 0.26, 0.52 | 10.8, 4.3 | 0.002, 0.0001 | 0.0008, 0.0001 | 0.02 | 0.01 |
| latch buffers | 0.039, 0.15 | 28, 8 | below 0.0005 | below 0.0005 | 0.01 | 0.01 |
| total | | | | | 1.62 | 1.42 |

The weights at the other conditions are smaller (cross-coupled pMOS 0.036 and nMOS 0.045 at ss_cold 0.7 V, 0.046 and 0.066 at tt 0.6 V). Mobility and size mismatch add 0.14 mV (tt) to 0.28 mV (ff_hot) in quadrature, as the fit below shows, so the estimate is 1.65 mV at most against the 2.5 mV limit.

Mismatch samples confirm it. Each sample ran the trip search in both swap states with the kit's mismatch libraries.

| Corner, common mode | Samples | Offset sigma (mV) | Largest offset (mV) | Left after swap averaging, sigma and largest (uV) |
|---|---|---|---|---|
| tt, 0.3 V | 20 | 1.03 | 2.46 | 7.4, 16 |
| ff_hot, 0.15 V | 20 | 1.10 | 2.47 | 26, 68 |
| ss_cold, 0.7 V | 10 | 1.22 | 2.72 | 9.6, 22 |

These seeds happened to draw an input-pair difference with a sigma of 1.10 mV instead of 1.39 mV. A least-squares fit of the 20 offsets on the drawn threshold differences gives weights of 0.97, 0.12 and 0.04 at tt (0.94, 0.37 and 0.08 at ff_hot) and a 0.14 mV (0.28 mV) remainder. With the expected spreads these give 1.38 mV and 1.52 mV, in line with the estimate. What is left after averaging the two swap states comes from the swap gates (at tt it follows their drawn threshold differences with a correlation of 0.8) and, at 70 C, from the difference of the two input leakage currents (about 0.34 nA per input at 0.15 V) through the buffer's output resistance. Measured at the comparator pins the ff_hot figure is 6.8 uV sigma.

## Measured figures

All figures are from the schematic with estimated wire loads, in scratch testbenches that are not in the repository. Each input is driven by an ideal source through 1.5 MOhm (1 and 2 MOhm in the kickback bench) with a 1 pF cap_cmim to ground, which models the unity-gain buffer. clk and swap come from 1 ns PWL sources through sg13g2_buf_1 cells, clk at 10 kHz with a 50% duty cycle. The corners are tt (1.2 V, 27 C, cap_typ), ss_cold (1.14 V, 0 C, cap_wcs) and ff_hot (1.32 V, 70 C, cap_bcs).

### Trip point

The trip testbench ramps in_a − in_b slowly with the clock running and reads `out` after every evaluation. Five ramps, each narrower around the previous flip, resolve the trip point to 0.8 uV. Without mismatch the cell is symmetric, so the figures show that the swap gates, the latch buffers and the clocking add no systematic offset. Values are in_a − in_b at the flip, with swap high the flip is from 1 to 0.

| Corner | 0.3 V, swap low (uV) | 0.3 V, swap high (uV) | 0.6 V, swap low (uV) | 0.6 V, swap high (uV) |
|---|---|---|---|---|
| tt | +0.4 | +0.4 | +0.4 | +0.4 |
| ss_cold | −1.1 | −1.1 | +0.4 | +0.4 |
| ff_hot | −0.5 | −0.5 | +0.4 | +0.4 |

The ss_cold 0.3 V ramp flipped three times within 2 uV of the trip point, which is the resolution of the simulation there. At the ends of the input range the nominal trip point is −13.6 uV (ff_hot, 0.15 V) and −9.5 uV (ss_cold, 0.7 V) with swap low, from the base runs of the sensitivity testbench.

### Decision time

The decision testbench applies a fixed differential that repeats and then reverses, and times the rising clk at the pin (vdd/2) to `out` crossing vdd/2. Every decision was correct in both swap states. The table gives the slower of the two swap states, which differ by 0.7 ns or less except where noted.

| Corner | 0.15 V | 0.3 V | 0.6 V | 0.7 V |
|---|---|---|---|---|
| tt, 1 mV | 20.8 ns | 19.9 ns | 35.4 ns | 48.8 ns |
| tt, 50 uV | 24.2 ns | 23.7 ns | 41.3 ns | 56.0 ns |
| ss_cold, 1 mV | 24.1 ns | 23.2 ns | 50.9 ns | 86.8 ns |
| ss_cold, 50 uV | 28.5 ns | 27.2 ns | 56.5 ns | 105.1 ns (94.4 ns with swap low) |
| ff_hot, 1 mV | 18.4 ns | 17.8 ns | 27.3 ns | 32.5 ns |
| ff_hot, 50 uV | 21.5 ns | 20.9 ns | 32.3 ns | 38.3 ns |

The slowest case, ss_cold at 0.7 V, has the least pair drive and still decides within 0.11 us. There the latch regenerates slowly, so the nominal offset of about 10 uV (see the trip point) visibly changes the time for a 50 uV input between the swap states. The losing latch node peaks at 0.36 V at most (ss_cold), its buffer output stays within 26 mV of vdd, and `out` moves by less than 0.1 mV on a repeated decision.

### Kickback

The kickback testbench holds 1 mV across the inputs and records both inputs over the third clock period. The step is the largest excursion after the edge, recovery is the time until the input stays within 50 uV of its settled value.

| Corner, common mode | R | Rising edge step a, b (mV) | Falling edge step a, b (mV) | Recovery after rise, fall (us) | a − b at the peak, rise, fall (uV) |
|---|---|---|---|---|---|
| tt, 0.3 V | 1 MOhm | +27.17, +27.21 | −29.59, −29.63 | 6.8, 7.0 | −48, +43 |
| tt, 0.3 V | 2 MOhm | +28.17, +28.22 | −29.70, −29.74 | 13.8, 14.0 | −45, +43 |
| tt, 0.6 V | 1 MOhm | +14.73, +14.81 | −15.63, −15.67 | 6.3, 6.5 | −78, +40 |
| tt, 0.6 V | 2 MOhm | +15.36, +15.42 | −15.73, −15.77 | 12.5, 12.9 | −59, +40 |
| ss_cold, 0.3 V | 1 MOhm | +19.80, +19.84 | −21.25, −21.29 | 7.2, 7.3 | −42, +38 |
| ss_cold, 0.3 V | 2 MOhm | +20.50, +20.54 | −21.34, −21.38 | 14.4, 14.7 | −40, +38 |
| ss_cold, 0.6 V | 1 MOhm | +8.96, +9.04 | −9.30, −9.33 | 6.2, 6.5 | −83, +32 |
| ss_cold, 0.6 V | 2 MOhm | +9.39, +9.45 | −9.38, −9.41 | 12.4, 13.1 | −58, +32 |
| ff_hot, 0.3 V | 1 MOhm | +39.57, +39.62 | −44.02, −44.07 | 6.4, 6.6 | −54, +48 |
| ff_hot, 0.3 V | 2 MOhm | +41.16, +41.21 | −44.14, −44.18 | 13.2, 13.2 | −51, +49 |
| ff_hot, 0.6 V | 1 MOhm | +25.34, +25.42 | −27.82, −27.87 | 6.1, 6.4 | −78, +47 |
| ff_hot, 0.6 V | 2 MOhm | +26.40, +26.46 | −27.95, −28.00 | 12.5, 12.6 | −62, +47 |

The kick is common mode. The two inputs step within 83 uV (1%) of each other, a and b recover in the same time, and the difference left at the next rising edge is below 1 nV. The charge comes from the pair's gate capacitance, whose channel moves from the reset levels of the tail and drain nodes to vdd and back. While clk is high the pair's gate tunnelling current shifts both inputs by the same amount (150 uV at tt and 0.89 mV at ff_hot, 0.3 V, 1 MOhm) until the next reset, after the decision is taken. In a swap testbench with the same buffer model (1.5 MOhm, 0.3 V and 0.6 V, all three corners), toggling swap with clk low gives a spike of 3 to 7 mV that lasts nanoseconds, because the complementary gates inject opposite charge, and both inputs are back within 50 uV after at most 0.8 us (ff_hot).

### Supply charge and static current

The decision testbench integrates the vdd current over 3 us windows around both clock edges and removes the leakage. Static current is the average over the last 40 us of each phase.

| Corner | Charge per decision (fC) | Current, clk low (nA) | Current, clk high after the decision (nA) |
|---|---|---|---|
| tt | 240 to 290 | 0.26 to 0.32 | 1.9 to 2.4 |
| ss_cold | 180 to 210 | 0.04 to 0.05 | 0.30 to 0.43 |
| ff_hot | 370 to 460 | 4.7 to 5.4 | 20.6 to 23.9 |

Ranges cover common modes from 0.15 V to 0.7 V. With clk low the StrongARM itself draws 1.6 pA at tt, and the rest is the off current and gate tunnelling of the clock and swap inverters, the latch buffers and the SR latch (leakage testbench, tt, 0.3 V). With clk held high the StrongARM alone draws 2.0 nA at tt through its large devices, so the cell stays below 1 nA at tt only if the clock stops low.

## Not checked

- Noise, since the transient benches carry none.
- Common modes above 0.7 V, which the buffered outputs reach at ss, 0 C above about 3 nA (773 mV at 10 nA and 1.14 V, 789 mV at 1.32 V).
- With the real buffers attached (see below), mismatch, other light levels, and the trip point soon after a trim step of one or more codes.
- Layout parasitics, well proximity and the layout of the pair and the latch.
- The sf and fs corners, and combinations such as ss at 70 C or ff at 0 C.
- Mismatch at more than three conditions, and more than 20 samples at any of them.
- Metastability for inputs below 50 uV.
- Power-up with clk or swap in an undefined state.

## With the buffers attached

The comparator bench (benches/comparator.sp, `make comparator`) reads the trip point and the kick with the whole top level in place, both pixels at 1 nA, both buffers, both DACs and the wire loads. DAC B stays at 01111 as wired, and the bench sets DAC A to codes 0, 15 and 31.

### How the bench works

We move out_a − out_b with two equal and opposite currents, one into out_a and one out of out_b. They act like a finer trim DAC on the buffer outputs, so the difference settles within a few microseconds and the pixels and their adaptation are left alone. An earlier version of the bench moved pixel A's photocurrent instead, and its sweep went through the pixel's transient gain and adaptation. At each code two operating points give the slope of the difference against the current, and the bench then sets a current that cancels the code's offset. Every run therefore starts from a settled operating point with the difference within about 1 mV of zero.

The clock runs at 10 kHz through a kit buffer, as from the trim controller, and decision k is taken at the rising edge at 50 + 100 k us. A behavioural integrator that reads cmp_out changes the currents in a window from 5 to 15 us after each falling edge, so every decision sees a difference that has been still for 35 us.

| Decisions | Difference |
|---|---|
| 0 to 3 | static, as the operating point left it |
| 4 to 11 | binary search toward the trip point, steps from 2 mV down to 16 uV in the direction the previous decision asks for |
| 12 | 40 uV below the end of the search |
| 13 to 32 | rises by 4 uV a decision, whatever the decisions |

We read cmp_out 10 us before each falling edge and out_a − out_b 10 us before each rising edge. The trip point is the mean of the differences seen by the first decision that flips in the fine scan (decisions 12 to 32) and by the decision before it, so the resolution is 4 uV. The kick is the change of out_a − out_b from before decision 1 to before decision 2, at the static difference. With swap high the search follows the inverted decision.

For each code c and swap state s (straight for swap low, swapped for swap high) the bench prints trip_code{c}_{s}_mv, kick_code{c}_{s}_mv and flips_code{c}_{s}, the number of times the decision changes in the fine scan. A count above 1 means that decisions within about 10 uV of the trip point went both ways.

Two hazards of the simulator shaped the bench. With the clock driven through 1 kOhm, as in the earlier version, the transient stopped with a timestep too small at a clock edge, at a falling edge with 20 ns edges at tt and at a rising edge with 1 ns edges at ss_cold. The kit buffer avoids this. At reltol = 1e-4 a decision taken soon after a large step of the difference also carries an error of the simulation. A run that stepped the difference by the whole 26 mV offset of code 0 within the transient read trip points of +0.43 and +0.41 mV at tt with swap low and high, and the same run with reltol = 1e-5 read −7 uV with swap low. The bench therefore starts at the balance, and its largest step is the 2 mV of the search.

### Results

The figures come from `signoff sim signoff/rodeye_pair.toml comparator --corner C --samples 0` at each corner on commit 6ca2795 with the present bench, the core extracted and the other blocks as schematics, without mismatch. That commit is before the cascode on the DAC bias copy (f2c64d6), which lowers the DAC's current by a few percent and was not rerun here. The bench prints them in mV, the table gives uV. The kick column is the change that one decision leaves at the next.

| Corner | Code | Trip, swap low (uV) | Trip, swap high (uV) | Kick left, swap low (uV) | Kick left, swap high (uV) | Flips, low, high |
|---|---|---|---|---|---|---|
| tt | 0 | −5.5 | −9.3 | +0.32 | −0.22 | 1, 1 |
| tt | 15 | +3.5 | −2.5 | −0.04 | −0.04 | 1, 1 |
| tt | 31 | −4.0 | −0.2 | −0.40 | −0.46 | 1, 3 |
| ss_cold | 0 | −59.4 | −82.7 | −0.12 | +0.35 | 7, 7 |
| ss_cold | 15 | −0.3 | −5.7 | −0.07 | −0.14 | 9, 7 |
| ss_cold | 31 | +46.8 | +46.0 | +0.07 | −0.27 | 3, 3 |
| ff_hot | 0 | +10.1 | +9.9 | +0.32 | +0.44 | 1, 1 |
| ff_hot | 15 | −3.3 | +1.8 | −0.02 | −0.03 | 3, 5 |
| ff_hot | 31 | not measured | not measured | +0.73 | +0.10 | |

The bench also prints each output's largest excursion after the rising edge and after the falling edge of cmp_clk, against its value 0.1 us before the rising edge, and its value 1 us before the next rising edge. The table gives the range over the three codes and both swap states.

| Corner | out_a after rise, fall (mV) | out_b after rise, fall (mV) | Left 1 us before the next rise (uV) |
|---|---|---|---|
| tt | +18.9 to +20.4, −19.9 to −21.0 | +19.2 to +20.0, −19.9 to −20.8 | within 0.5 |
| ss_cold | +7.6 to +8.6, −7.5 to −8.6 | +7.8 to +8.4, −7.7 to −8.3 | within 0.6 |
| ff_hot | +37.8 to +39.1, −38.2 to −39.4 | +37.9 to +39.0, −38.2 to −39.4 | within 1.6 |

The kick that a decision leaves at the next one is below 1 uV everywhere, and each output is back within 1.6 uV of its value 1 us before the next decision. The two outputs kick alike, within 0.5 mV of each other, so the kick is common mode.

At code 15, where both DACs are in the same state, the trip point is within 6 uV of zero at every corner. At tt it stays within 10 uV at all three codes. At ss_cold it moves by 47 to 83 uV at codes 0 and 31, by about the same amount in both swap states, and the fine scan there flips 3 to 9 times, which marks decisions within the simulation's resolution of about 0.1 mV at reltol 1e-4. Earlier runs of this bench with tighter tolerances (below) showed most of such shifts at ff_hot to be the simulation's.

At ff_hot and code 31 the transients of both swap states stop with a timestep too small during the fine scan, at 2.05 ms (decision 20). A copy of the bench with the fine scan shifted by 1 uV stopped at 2.35 ms and 2.05 ms instead. Each stop falls on a decision taken within a few microvolts of the trip point, where the latch resolves slowly, and ngspice names a bias node (iref, vbp or vbd) as the one it could not converge. The trip point at ff_hot and code 31 is therefore not measured, and the bench's run at ff_hot fails. The trim benches at ff_hot, whose decisions do not dwell at a trip point, ran through on all 10 mismatch samples.

An earlier version of this bench, before the follower and with the schematic core, checked the simulation's share of the trip point at codes 0 and 31.

| Corner, code | reltol 1e-4 (uV) | reltol 1e-5 (uV) | reltol 1e-5, trtol 1 (uV) |
|---|---|---|---|
| ss_cold, 0 | −127.2 | −67.8 | −67.8 |
| ss_cold, 31 | +51.2 | +53.5 | +53.0 |
| ff_hot, 31 | +111.3 | +1.3 | not run |

The earlier version that moved the pixel's photocurrent gave −7.7 and −4.2 mV at tt, and five of its six transients stopped with a timestep too small at a clock edge. The figures above replace its figures.
