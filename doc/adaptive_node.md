# Adaptive node

The adaptive node fb carries Mfb's gate, the capacitor plates, the element's fb diffusion and the injector's gate. Its leakage sets the adaptation corner at 70 C, and the voltage that the element drops between fb and out passes straight to the pixel output. This note describes the node as it now stands, what the leak and levels benches show, and what is still open.

## Design

We keep the net leakage flowing into fb and let the element carry it to out on its expansive branch, so out sits a little below fb.

The element is one sg13_lv_pmos of 0.15 x 10 um with its source on fb, its drain on out and its well on vdd. A replica (10 x 1 um, m = 5) sourced from out and sunk at 0.6 nA sets its gate relative to out, so the element conducts I = I_0 (exp((V_fb − V_out)/U_T) − 1) with a zero-bias current I_0 of 6 to 42 fA. The body effect from the vdd well is what keeps I_0 that small at ff, 70 C. With the well on a node only 0.25 V above fb, I_0 reached 0.85 pA there.

Into fb flow the junction current of the element's fb diffusion (up to 205 fA at 70 C, almost nothing at 0 C) and the injector. Out of fb flow Mfb's gate tunnelling, which grows with light and reaches 40 to 200 fA at 10 nA, and the element's own gate overlap, since its gate sits below fb. The injector makes the net flow into fb at 0 and 27 C. A pMOS follower of out, biased at a few nA, holds node fd 0.1 to 0.3 V above fb (0.08 to 0.27 V at tt), and a 5 x 0.13 um nMOS with its gate on fb and its source and drain on fd tunnels through its overlaps into fb. Because fd follows out, the injector also works as a second path from out into fb. Where Mfb's tunnelling wins at 10 nA, out rises a few tens of millivolts above fb and the injector's current grows until it balances, so the element never runs into its saturated branch as in the first cut.

Mfb's drain stays on the shared bias vfd. We tried it on fd, which lifted the injection but fed out back into pd through Mfb's output conductance and cut the receptor's loop gain by about three. vfd now comes from a replica of Mn over a stack of two narrow devices, so that it stays near or above fb up to 10 nA.

Mn is two 0.15 x 10 um devices in series, which raises pd, and with it every level of the pixel, by about 60 mV at ff_hot. C_c is 30 units and C_g 240 units (A_C = 9), sized for the 300 to 400 fA that flow into fb at ff, 70 C.

## Leakage and levels

The leak bench (`make leak`) prints each current on fb of pixel A at 30 pA, 1 nA and 10 nA, and the levels bench (`make levels`) prints pd, fb, out, out − fb and the buffer's error from 30 pA to 10 nA, both at 0, 27 and 70 C. Currents are in fA and voltages in mV.

The levels bench simulates the core as extracted from its layout. The leak bench reads device currents by instance name, which the extracted netlist does not keep, so it instantiates the bias cell and both pixels as schematics. The two differ in one way that matters here. The kit's lv MOS models shorten the gate overlap length when pre_layout = 0, as on every extracted device, from 29.4 to 20.4 nm for the nMOS, because the extraction is expected to supply the overlap capacitance. The overlap tunnelling falls with it. In a copy of the levels deck on the extracted core at tt, 27 C and 30 pA, which is not kept, Mfb's gate current read 8.0 fA and the injector's 29.7 fA, where the leak bench reads 11.5 and 39.4 fA at the same node voltages. The leak table below therefore overstates both tunnelling currents of the drawn core by about 30%, and the levels table is the one that holds for the drawn core.

### Leakage, schematic pixels

From `signoff sim signoff/rodeye_pair.toml leak --corner C --samples 0` on commit 4e1fb06. The out − fb column is the schematic pixel's own.

| Corner, C | Net into fb at 30 pA, 1 nA, 10 nA | Injector at 1 nA | Junction at 1 nA | I_0 at 1 nA | out − fb, 30 pA to 10 nA |
|---|---|---|---|---|---|
| tt, 0 | 43.5, 38.5, −3.5 | 51 | 0 | 6 | −64 to 9 |
| tt, 27 | 46.0, 39.4, −2.2 | 48 | 2 | 7 | −72 to 5 |
| tt, 70 | 203.8, 169.9, 79.8 | 25 | 150 | 15 | −110 to −57 |
| ss_cold, 0 | 17.0, 14.6, −10.3 | 19 | 0 | 7 | −41 to 34 |
| ss_cold, 27 | 19.1, 16.3, −7.9 | 19 | 1 | 7 | −48 to 25 |
| ss_cold, 70 | 140.0, 116.1, 68.8 | 9 | 111 | 10 | −114 to −63 |
| ff_hot, 0 | 111.0, 98.3, 13.4 | 128 | 0 | 9 | −81 to −20 |
| ff_hot, 27 | 121.0, 101.7, 13.0 | 120 | 3 | 13 | −84 to −18 |
| ff_hot, 70 | 369.2, 312.1, 123.7 | 91 | 205 | 42 | −87 to −39 |

### Levels, extracted core

From `signoff sim signoff/rodeye_pair.toml levels --corner C --samples 0` on commit 4e1fb06. The pixel output is also the Mn stack's drain-source voltage. The buffer column also holds half an LSB of the trim DAC at code 15.

| Corner, C | fb, 30 pA to 10 nA | out − fb, 30 pA to 10 nA | Pixel output, 30 pA to 10 nA | Pixel output at 100 pA | Buffer error, 100 pA to 3 nA |
|---|---|---|---|---|---|
| tt, 0 | 392 to 554 | −58 to 40 | 335 to 594 | 368 | −0.7 to −0.5 |
| tt, 27 | 343 to 520 | −65 to 34 | 278 to 554 | 315 | −0.7 to −0.5 |
| tt, 70 | 277 to 472 | −109 to −53 | 168 to 419 | 205 | −0.7 to −0.2 |
| ss_cold, 0 | 509 to 673 | −35 to 63 | 474 to 736 | 509 | −1.0 to −0.8 |
| ss_cold, 27 | 460 to 640 | −42 to 49 | 418 to 689 | 457 | −1.0 to −0.8 |
| ss_cold, 70 | 380 to 586 | −114 to −62 | 267 to 524 | 313 | −0.9 to −0.5 |
| ff_hot, 0 | 279 to 437 | −74 to 5 | 205 to 442 | 236 | −0.4 to −0.2 |
| ff_hot, 27 | 236 to 405 | −77 to 6 | 159 to 411 | 190 | −0.4 to 0.0 |
| ff_hot, 70 | 212 to 373 | −84 to −32 | 128 to 341 | 147 | −0.5 to 1.1 |

With less tunnelling from the injector, the drawn core's net leakage at 10 nA flows out of fb at 0 and 27 C at every corner, ff_hot included, and out rises 5 to 63 mV above fb there. Up to 3 nA out stays below fb at every corner and temperature.

## Against the targets

The status below holds for the extracted core, from the levels table and the CI run on commit c97fb3d, with the leak figures from the schematic pixels.

| Target | Status |
|---|---|
| net fb leakage of one sign, 30 pA to 10 nA | met from 30 pA to 3 nA everywhere, and at 10 nA at 70 C. At 10 nA and 0 or 27 C the net flows out of fb at every corner (schematic pixels −2 to −10 fA at tt and ss_cold, and less injection on the extracted core) |
| out − fb within ±150 mV and of one sign | within −114 and +63 mV, of one sign only up to 3 nA |
| Mn drain-source voltage at least 120 mV at ff, 70 C, 100 pA, 1.14 V | unmet, out is 147 mV at 1.32 V and about the same at 1.14 V, with the lower Mn device taking about 50 mV |
| receptor loop crosses unity with at least 45 deg | met at tt (60.8 deg) and ss_cold (61.2 deg), unmet at ff_hot below 1.1 nA (see below) |
| f_hp at most 0.4 Hz at ff, 70 C, bcs, 1.14 and 1.32 V | 0.351 Hz at 1.14 V and 0.278 Hz at 1.32 V (adaptation bench at ff_hot, whose capacitors are at bcs) |
| element and injector share of untrimmed offset, 1.5 mV a pixel | element 1.6 mV, replica 0.5 mV, injector 0.3 mV a pixel (schematic shares below) |
| buffer follows within 2 mV | met from 100 pA to 3 nA at every corner (at most 1.1 mV). 2.1 mV at ff_hot, 70 C and 30 pA, where the pixel output is 128 mV |

## Receptor loop at ff_hot

At ff, 70 C the lv nMOS threshold is lowest, Mfb's gate-source voltage is negative at low light and out sits 32 to 84 mV below fb, so out is only 147 to 219 mV at 100 pA to 1 nA on the extracted core. The Mn stack then runs at the edge of saturation and the receptor's loop gain falls below one at low light. The loop bench (`signoff sim signoff/rodeye_pair.toml loop --corner ff_hot --samples 0`) read an in-band loop gain of 0.22 at 100 pA, 0.48 at 0.3 nA and 1.97 at 1.1 nA on the schematic core, and 0.25 and 0.55 at 100 pA and 0.3 nA on the extracted core, where the margin at 1.1 nA is 112 deg. Three recorded attempts have not closed it, and the entries in doc/design_failures.rst give their figures. The fix that remains is structural, an output follower between Mn's drain and the divider with its own compensation, which also needs a buffer that follows down to about 50 mV.

## Shares of the untrimmed offset

Each row is the sigma of out_a − out_b over the 30 mismatch samples of the offset bench at tt, with the kit's mismatch switched off (mm_ok = 0) on every device but the group named. The runs were made on copies of the present schematic netlists in scratch folders, and the scripts are not kept. All groups together give 8.19 mV, the figure of the offset_sigma row in CI while the core was simulated as a schematic. With the extracted core the row reads 6.95 mV (CI on 1575026). Its devices are other instances, with the replica and the buffer pair split into fingers, so the 30 samples are most likely other draws, and a sigma from 30 samples carries about 13% of sampling error.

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
