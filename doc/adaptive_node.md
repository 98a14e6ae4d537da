# Adaptive node

The adaptive node fb carries Mfb's gate, the capacitor plates, the element's fb diffusion and the injector's gate. Its leakage sets the adaptation corner at 70 C, and the voltage that the element drops between fb and out passes straight to the pixel output. This note describes the node as it now stands, what the leak and levels benches show, and what is still open.

## Design

We keep the net leakage flowing into fb and let the element carry it to out on its expansive branch, so out sits a little below fb.

The element is one sg13_lv_pmos of 0.15 x 10 um with its source on fb, its drain on out and its well on vdd. A replica (10 x 1 um, m = 5) sourced from out and sunk at 0.6 nA sets its gate relative to out, so the element conducts I = I_0 (exp((V_fb − V_out)/U_T) − 1) with a zero-bias current I_0 of 4 to 35 fA at 1 nA. The body effect from the vdd well is what keeps I_0 that small at ff, 70 C. With the well on a node only 0.25 V above fb, I_0 reached 0.85 pA there.

Into fb flow the junction current of the element's fb diffusion (up to 233 fA at 70 C, almost nothing at 0 C) and the injector. Out of fb flow Mfb's gate tunnelling, which grows with light and reaches 34 to 194 fA at 10 nA, and the element's own gate overlap, since its gate sits below fb. The injector makes the net flow into fb at 0 and 27 C. A pMOS follower of out, biased at a few nA, holds node fd 0.05 to 0.33 V above fb (0.07 to 0.27 V at tt), and a 5 x 0.13 um nMOS with its gate on fb and its source and drain on fd tunnels through its overlaps into fb. Because fd follows out, the injector also works as a second path from out into fb. Where Mfb's tunnelling wins at 10 nA, out rises a few tens of millivolts above fb and the injector's current grows until it balances, so the element never runs into its saturated branch as in the first cut.

Mfb's drain sits on a bias, vfd_a or vfd_b, one for each pixel. We tried it on fd, which lifted the injection but fed out back into pd through Mfb's output conductance and cut the receptor's loop gain by about three. Each vfd comes from a replica of Mn over a stack of two narrow devices, so that it stays near or above fb up to 10 nA. A pixel's photocurrent flows out of its own vfd, so a bright pixel no longer pulls down the drain of its neighbour's Mfb, which with one shared vfd moved the neighbour's output by 2 to 5 mV.

Mn is two 0.15 x 10 um devices in series, which raises pd, and with it every level of the pixel, by about 60 mV at ff_hot. Its drain is node amp, and a level-shifting follower of two 0.2 x 10 um nMOS in series drives out one gate-source voltage below amp, so that the stack stays saturated at ff, 70 C while out keeps the level that fb sets. A 50 x 50 um MIM capacitor on amp holds the receptor loop's dominant pole there. C_c is 36 units and C_g 288 units (A_C = 9), sized for the 110 to 360 fA that flow into fb at ff, 70 C.

## Leakage and levels

The leak bench (`make leak`) prints each current on fb of pixel A at 30 pA, 1 nA and 10 nA, and the levels bench (`make levels`) prints pd, fb, out, out − fb and the buffer's error from 30 pA to 10 nA, both at 0, 27 and 70 C. Currents are in fA and voltages in mV.

The levels bench simulates the core as extracted from its layout. The leak bench reads device currents by instance name, which the extracted netlist does not keep, so it instantiates the bias cell and both pixels as schematics. The two differ in one way that matters here. The kit's lv MOS models shorten the gate overlap length when pre_layout = 0, as on every extracted device, from 29.4 to 20.4 nm for the nMOS, because the extraction is expected to supply the overlap capacitance. The overlap tunnelling falls with it. In a copy of the levels deck on the extracted core at tt, 27 C and 30 pA, which is not kept, Mfb's gate current read 8.0 fA and the injector's 29.7 fA, where the leak bench reads 11.5 and 39.4 fA at the same node voltages. The leak table below therefore overstates both tunnelling currents of the drawn core by about 30%, and the levels table is the one that holds for the drawn core.

### Leakage, schematic pixels

From `signoff sim signoff/rodeye_pair.toml leak --corner C --samples 0` on commit f2c64d6. The out − fb column is the schematic pixel's own.

| Corner, C | Net into fb at 30 pA, 1 nA, 10 nA | Injector at 1 nA | Junction at 1 nA | I_0 at 1 nA | out − fb, 30 pA to 10 nA |
|---|---|---|---|---|---|
| tt, 0 | 39.9, 35.1, −1.0 | 47 | 0 | 4 | −72 to 3 |
| tt, 27 | 41.8, 35.5, 0.1 | 43 | 2 | 5 | −80 to −1 |
| tt, 70 | 201.8, 166.7, 82.6 | 20 | 152 | 12 | −120 to −66 |
| ss_cold, 0 | 16.3, 14.0, −6.1 | 19 | 0 | 5 | −47 to 31 |
| ss_cold, 27 | 18.0, 15.4, −4.8 | 18 | 1 | 5 | −55 to 21 |
| ss_cold, 70 | 139.2, 115.2, 71.5 | 7 | 111 | 8 | −125 to −75 |
| ff_hot, 0 | 97.2, 85.0, 12.1 | 114 | 0 | 7 | −89 to −25 |
| ff_hot, 27 | 106.0, 87.6, 11.9 | 106 | 3 | 10 | −91 to −22 |
| ff_hot, 70 | 355.7, 285.1, 112.5 | 65 | 212 | 35 | −99 to −43 |

### Levels, extracted core

From `signoff sim signoff/rodeye_pair.toml levels --corner C --samples 0` on commit f2c64d6. amp is the Mn stack's drain-source voltage and the load column the pixel load's source-drain voltage. The buffer column holds its error from 30 pA to 3 nA, and half an LSB of the trim DAC at code 15 is part of it.

| Corner, C | fb, 30 pA to 10 nA | out − fb, 30 pA to 10 nA | Pixel output, 30 pA to 10 nA | Pixel output at 100 pA | amp at 100 pA | Load at 3 nA | Buffer error |
|---|---|---|---|---|---|---|---|
| tt, 0 | 391 to 551 | −65 to 36 | 326 to 587 | 360 | 678 | 387 | −0.6 to −0.4 |
| tt, 27 | 341 to 516 | −73 to 29 | 268 to 545 | 306 | 602 | 450 | −0.7 to −0.3 |
| tt, 70 | 258 to 458 | −119 to −63 | 139 to 394 | 183 | 436 | 601 | −0.6 to 1.0 |
| ss_cold, 0 | 512 to 636 | −41 to 63 | 471 to 693 | 506 | 904 | 104 | −0.9 to −0.7 |
| ss_cold, 27 | 462 to 626 | −49 to 48 | 413 to 674 | 452 | 829 | 166 | −0.9 to −0.6 |
| ss_cold, 70 | 379 to 581 | −124 to −74 | 255 to 507 | 301 | 634 | 343 | −0.8 to −0.3 |
| ff_hot, 0 | 273 to 430 | −82 to 1 | 191 to 431 | 223 | 461 | 727 | −0.4 to 0.0 |
| ff_hot, 27 | 223 to 395 | −84 to 3 | 140 to 397 | 175 | 391 | 783 | −0.4 to 0.6 |
| ff_hot, 70 | 144 to 338 | −96 to −37 | 48 to 300 | 87 | 262 | 892 | −0.3 to 14.5 |

At 10 nA and 0 or 27 C the net leakage flows out of fb at tt and ss_cold, and out rises up to 63 mV above fb there. Up to 3 nA out stays below fb at every corner and temperature. With pixel A at 10 nA and pixel B at 100 pA, or the reverse, the dim pixel's output moves by at most 0.056 mV (ff_hot, 0 C) in the same runs.

## Against the targets

The status below holds for the extracted core, from the levels table above and the CI run that the README quotes, with the leak figures from the schematic pixels.

| Target | Status |
|---|---|
| net fb leakage of one sign, 30 pA to 10 nA | met from 30 pA to 3 nA everywhere, and at 10 nA at 70 C and at ff_hot. At 10 nA and 0 or 27 C the net flows out of fb at tt (−1.0 fA at 0 C) and ss_cold (−6.1 and −4.8 fA), listed as adaptive_node in signoff/pending |
| out − fb within ±150 mV | within −125 and +63 mV, of one sign only up to 3 nA |
| Mn drain-source voltage at least 240 mV at ff, 70 C, 100 pA, 1.14 and 1.32 V | met, amp is 262 mV at 1.32 V, the lowest at 70 C from 100 pA up (row amp_headroom) |
| pixel load source-drain voltage at least 100 mV at ss, 0 C, 1.14 V up to 3 nA | met, 104 mV at 3 nA (row load_headroom) |
| receptor loop gain at least 3 with at least 45 deg, at every corner and at ff, 70 C, 1.14 V | met, the CI run gives the figures (rows receptor_gain, receptor_margin and receptor_margin_low_supply) |
| f_hp at most 0.4 Hz at ff, 70 C, bcs, 1.14 and 1.32 V | met, the CI run gives the figures (adaptation and adaptation_low_supply rows) |
| buffer follows within 2 mV from 30 pA to 3 nA | met at tt and ss_cold (at most 1.0 mV), unmet at ff, 70 C, where it errs by 14.5 mV at 30 pA and 5.7 mV at 100 pA with the pixel output at 48 and 87 mV (row buffer_follow, pending) |
| pixel output within 50 mV of its level before the follower | unmet at ff, 70 C and low light, 48 mV at 30 pA against 128 mV and 87 mV at 100 pA against 147 mV, since the saturated stack and the repaired bias lower pd. Elsewhere within 44 mV (levels table on commit 4e1fb06 against this one) |

## Shares of the untrimmed offset

These shares come from the design before the follower and were not rerun since. Each row is the sigma of out_a − out_b over the 30 mismatch samples of the offset bench at tt, with the kit's mismatch switched off (mm_ok = 0) on every device but the group named. The runs were made on copies of the present schematic netlists in scratch folders, and the scripts are not kept. All groups together give 8.19 mV, the figure of the offset_sigma row in CI while the core was simulated as a schematic. With the extracted core the row reads 6.95 mV (CI on 1575026). Its devices are other instances, with the replica and the buffer pair split into fingers, so the 30 samples are most likely other draws, and a sigma from 30 samples carries about 13% of sampling error.

| Group | Sigma of out_a − out_b (mV) |
|---|---|
| pixel load pMOS, 1 x 4 um | 4.74 |
| Mn stack | 4.32 |
| Mfb | 3.97 |
| adaptive element | 2.20 |
| buffer mirror | 1.28 |
| buffer input pair | 0.71 |
| element gate replica and sink | 0.68 |
| injector and its follower | 0.45 |
| trim DAC and its copy | 0.10 |
| buffer tails | 0.01 |
| bias | 0.01 |

The load and Mn dominate, because the narrow Mn stack runs in moderate inversion at about 28 nA, where a current error becomes a larger gate voltage error than in weak inversion. The kit's mismatch model holds no spread of tunnelling or junction currents, so the injector's and the element's real shares are larger than these figures.
