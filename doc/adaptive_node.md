# Adaptive node and pixel levels

The adaptive node fb carries Mfb's gate, the capacitor plates, the element's fb diffusion and the injector's gate. Its leakage sets the adaptation corner at 70 C, and the voltage that the element drops between fb and out passes straight to the pixel output. Around it sit the levels of the receptor loop, pd, amp and out, which must keep every device saturated from 30 pA to 10 nA at every corner. This note describes the node and the levels as they now stand, what the leak and levels benches show, and what is still open.

## Design

We keep the net leakage flowing into fb and let the element carry it to out on its expansive branch, so out sits a little below fb.

The element is one sg13_lv_pmos of 0.15 x 10 um with its source on fb, its drain on out and its well on vdd. A replica (10 x 1 um, m = 5) sourced from out and sunk at 0.6 nA sets its gate relative to out, so the element conducts I = I_0 (exp((V_fb − V_out)/U_T) − 1) with a zero-bias current I_0 of 5 to 42 fA at 1 nA. The body effect from the vdd well is what keeps I_0 that small at ff, 70 C.

Into fb flow the junction current of the element's fb diffusion (up to 215 fA at 70 C, almost nothing at 0 C) and the injector. Out of fb flow Mfb's gate tunnelling, which grows with light and reaches 38 to 213 fA at 10 nA, and the element's own gate overlap. A pMOS follower of out holds node fd 0.06 to 0.31 V above fb, and a 7.5 x 0.13 um nMOS with its gate on fb and its source and drain on fd tunnels through its overlaps into fb. Where Mfb's tunnelling wins at 10 nA, out rises above fb and the injector's current grows with fd until it balances. A wider injector would win at 10 nA too, but the ff corner's thinner oxide makes it inject several times more there, and 10 um took the adaptation corner at ff, 70 C, 1.14 V to 0.50 Hz (doc/design_failures.rst).

Mfb's drain sits on vfd_a or vfd_b, one bias for each pixel, made by a replica of the Mn stack over a stack of two narrow devices, so that it stays above fb up to 10 nA.

The levels of the loop follow one chain. pd is the gate voltage of the Mn stack at the load's 27.5 nA, fb sits one Mfb gate-source voltage above pd, out sits at fb plus the element's drop, and amp, Mn's drain, sits one follower shift above out. amp must stay above 240 mV at 70 C, so that the stack stays saturated, and below vdd − 100 mV at 0 C and 1.14 V, so that the load does. Over 30 pA to 10 nA and the three corners the pixel output spans about 600 mV, which leaves the follower's shift only about 200 mV to spread over the corners. Three things in the design serve that window.

- Mn is four 0.15 x 10 um devices in series. Their low W/L lifts pd, and every level above it, by 65 to 75 mV against a stack of two, so the pixel output stays at 152 mV or more at ff, 70 C, 30 pA, where the buffer's mirror and the two sinks below out need about 4 U_T.
- The follower is one 0.6 x 10 um nMOS in an isolated p-well with its bulk on out. With its bulk on vss its body effect added about 60 mV to the shift at ss, 0 C, where out is highest.
- The follower has two sinks. One carries 3 nA mirrored from the reference. The other has its gates on vbx, a level that a thick-oxide nMOS diode less a thin-oxide pMOS diode holds at 191 to 228 mV over every corner, so it carries 2 nA at ss, 0 C, 11 nA at tt, 27 C and 29 nA at ff, 70 C. The shift falls by about 30 mV at ss_cold and rises by about 33 mV at ff_hot.

A 36 x 36 um MIM capacitor on amp holds the loop's dominant pole, and a 4 x 4 um Miller capacitor from amp to pd splits it from the pd pole, which at 30 pA falls near the crossover. C_c is 36 units and C_g 288 units (A_C = 9), sized for the 140 to 370 fA that flow into fb at ff, 70 C.

## Leakage and levels

The leak bench (`make leak`) prints each current on fb of pixel A at 30 pA, 1 nA and 10 nA, and the levels bench (`make levels`) prints pd, fb, out, out − fb, amp, the load's voltage, the buffer's error and both sinks' voltages from 30 pA to 10 nA, both at 0, 27 and 70 C. Currents are in fA and voltages in mV.

The leak bench reads device currents by instance name, which the extracted netlist does not keep, so it instantiates the bias cell and both pixels as schematics. The kit's lv MOS models shorten the gate overlap length when pre_layout = 0, as on every extracted device, from 29.4 to 20.4 nm for the nMOS, so the overlap tunnelling of Mfb's drain and of the injector is about 30% lower in the drawn core than in the leak table. Mfb's tunnelling into its channel does not shrink, so at 10 nA the drawn core leans further toward out rising above fb, which the levels table shows.

### Leakage, schematic pixels

From `make leak` on commit 65bd79e. The out − fb column is the schematic pixel's own.

| Corner, C | Net into fb at 30 pA, 1 nA, 10 nA | Injector at 1 nA | Junction at 1 nA | I_0 at 1 nA | Mfb gate at 10 nA | out − fb, 30 pA to 10 nA |
|---|---|---|---|---|---|---|
| tt, 0 | 58.9, 55.5, 10.6 | 68 | 0 | 5 | 86 | −73 to −20 |
| tt, 27 | 58.9, 54.3, 10.8 | 63 | 2 | 6 | 88 | −79 to −22 |
| tt, 70 | 196.2, 167.8, 84.5 | 35 | 138 | 15 | 90 | −107 to −57 |
| ss_cold, 0 | 24.3, 22.5, −2.8 | 28 | 0 | 7 | 40 | −48 to 6 |
| ss_cold, 27 | 25.7, 23.6, −0.1 | 27 | 1 | 7 | 39 | −54 to 0 |
| ss_cold, 70 | 128.5, 107.2, 63.0 | 14 | 97 | 11 | 38 | −109 to −59 |
| ff_hot, 0 | 140.7, 131.7, 42.6 | 162 | 0 | 8 | 188 | −90 to −44 |
| ff_hot, 27 | 144.9, 130.9, 39.8 | 150 | 3 | 12 | 201 | −90 to −39 |
| ff_hot, 70 | 367.0, 314.3, 143.7 | 109 | 198 | 42 | 213 | −88 to −42 |

### Levels, extracted core

From `make levels` on commit 65bd79e. amp is the Mn stack's drain-source voltage, the load column the pixel load's source-drain voltage at 10 nA, and the sink column the lowest drain-source voltage of the follower's sinks and the element replica's sink in either pixel, in units of U_T. The buffer column holds its error from 30 pA to 10 nA, and half an LSB of the trim DAC at code 15 is part of it.

| Corner, C | fb, 30 pA to 10 nA | out − fb | Pixel output | Pixel output at 100 pA | amp at 30 pA | Load at 10 nA | Buffer error | Sinks (U_T) |
|---|---|---|---|---|---|---|---|---|
| tt, 0 | 466 to 617 | −66 to 4 | 400 to 620 | 427 | 596 | 381 | −0.8 to −0.5 | 12.4 |
| tt, 27 | 422 to 587 | −72 to 1 | 351 to 588 | 380 | 530 | 429 | −0.9 to −0.5 | 11.0 |
| tt, 70 | 352 to 538 | −105 to −52 | 247 to 485 | 280 | 397 | 560 | −0.9 to −0.4 | 7.7 |
| ss_cold, 0 | 588 to 744 | −41 to 29 | 547 to 773 | 578 | 761 | 149 | −1.2 to −0.8 | 16.7 |
| ss_cold, 27 | 544 to 715 | −48 to 20 | 496 to 735 | 530 | 691 | 206 | −1.1 to −0.8 | 14.9 |
| ss_cold, 70 | 472 to 667 | −108 to −57 | 364 to 610 | 404 | 527 | 362 | −1.1 to −0.6 | 10.8 |
| ff_hot, 0 | 344 to 488 | −83 to −25 | 261 to 463 | 284 | 446 | 669 | −0.6 to −0.2 | 8.5 |
| ff_hot, 27 | 302 to 458 | −83 to −20 | 219 to 437 | 243 | 388 | 710 | −0.6 to −0.1 | 7.3 |
| ff_hot, 70 | 237 to 410 | −84 to −35 | 152 to 375 | 178 | 291 | 802 | −0.8 to 0.7 | 4.9 |

Up to 3 nA out stays below fb at every corner and temperature. At 10 nA and 0 or 27 C it rises above fb at tt (by up to 4 mV) and ss_cold (by up to 29 mV). amp is lowest at 30 pA and the load's voltage at 10 nA, at every corner, so the two ends of the light range bound the window. doc/crossed_corners.md gives the same figures at the crossings of process, supply and temperature.

### Dark current on pd

Mn's gates tunnel current from pd, and Mfb must carry it beside the photocurrent, so it acts as a dark current. With 30 pA of light Mfb carries 39, 52 and 81 pA at ss, 0 C, tt, 27 C and ff, 70 C (operating points of the schematic pixel on commit 02133c9, a scratch copy of the levels deck, not kept), so the dark current is about 9, 22 and 51 pA. The four-device stack has twice the gate area of the two-device stack and sits about 70 mV higher, and the pixel before the light-range changes drew about 3, 6 and 14 pA (a scratch run on its schematic). The benches simulate this current, so every row includes it. Its cost is contrast gain in dim light. A pixel answers a change of light with (U_T/κ) ΔI/(I + I_dark) times A_C, so at 30 pA the response falls to about 77%, 58% and 37% of a dark-free pixel's, and at 1 nA to 95 to 99%. No row judges the response at 30 pA, and the plan's light range does not count this current. A thick-oxide Mn would not tunnel but would lift pd by several hundred millivolts. The item stays on the open list as dark_current.

## Against the targets

| Target | Status |
|---|---|
| receptor loop at 30 pA to 10 nA, in-band gain at least 3 and margin at least 45 deg, every corner and ff, 70 C, 1.14 V | met, rows range_gain, range_margin and their low-supply rows |
| Mn stack drain-source voltage at least 240 mV at 70 C, 30 pA to 10 nA | met, 291 mV at ff, 70 C, 30 pA (row amp_headroom) |
| pixel load source-drain voltage at least 100 mV at 0 C, 1.14 V, 30 pA to 10 nA | met, 149 mV at ss, 0 C, 10 nA (row load_headroom) |
| follower's and replica's sinks at least 4 U_T | met, 4.9 U_T at ff, 70 C, 30 pA (row sink_headroom) |
| buffer error within 2 mV, 30 pA to 10 nA | met, at most 1.24 mV (row buffer_follow) |
| bandwidth at 100 pA at least 1 kHz | met (row bandwidth_target) |
| f_hp at most 0.4 Hz at ff, 70 C, bcs, 1.14 and 1.32 V | met, the CI run gives the figures (adaptation and adaptation_low_supply rows) |
| net fb leakage of one sign, 30 pA to 10 nA | met from 30 pA to 3 nA everywhere, and at 10 nA at 70 C and at ff_hot. At 10 nA and 0 or 27 C the net flows out of fb at ss_cold (−2.8 and −0.1 fA), and on the extracted core out rises above fb there, listed as adaptive_node in signoff/pending |
| out − fb within ±150 mV | within −108 and +29 mV |
| pixel output within 50 mV of its level before the light-range work | unmet by design. The four-device Mn stack lifts every level by 65 to 80 mV, so that the buffer and the sinks work at ff, 70 C, 30 pA. The pixel outputs now span 152 to 789 mV over the corners and their crossings, and above 0.7 V the comparator has not been simulated (doc/comparator.md) |

## Shares of the untrimmed offset

Each row is the sigma of out_a − out_b over the 30 mismatch samples of the offset bench at tt, with the kit's mismatch switched off (mm_ok = 0) on every device but the group named. The runs used the netlist that `signoff sim signoff/rodeye_pair.toml offset --corner tt --schematic` writes on commit 65bd79e, in a scratch folder, and the script is not kept. All groups together give 6.05 mV, the same as that signoff run on the schematic. The extracted core reads 5.36 mV in the offset_sigma row. Its devices come in another order, so the 30 samples are other draws, and a sigma from 30 samples carries about 13% of sampling error.

| Group | Sigma of out_a − out_b (mV) |
|---|---|
| Mfb, 0.6 x 5 um | 4.64 |
| Mn stack, four 0.15 x 10 um | 3.96 |
| pixel load pMOS, 2 x 8 um | 2.89 |
| adaptive element | 2.62 |
| buffer mirror | 1.43 |
| element gate replica and sink | 1.08 |
| buffer input pair | 0.66 |
| injector and its follower | 0.59 |
| bias | 0.40 |
| trim DAC and its copy | 0.10 |
| follower and its sinks | 0.01 |
| buffer tails | 0.01 |
| comparator | 0.01 |

Mfb now comes first. Its gate sits on fb, so a larger Mfb tunnels more out of fb at 10 nA, where the injector already only just balances it, and a longer Mn stack lowers Mn's share less than its area would suggest (doc/design_failures.rst, Untrimmed offset sigma above 5 mV). The kit's mismatch model holds no spread of tunnelling or junction currents, so the injector's and the element's real shares are larger than these figures.
