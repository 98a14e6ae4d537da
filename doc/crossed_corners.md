# Crossed corners

The sign-off corners pair slow process with low supply and cold, and fast process with high supply and heat. The specification's ranges also allow the crossings, where a block can fail that passes at the three corners. `make crossed` runs each block's short benches once at six such cases, outside CI, and writes one table to build/crossed/table.md. The capacitor corner cannot be moved with `--at`, so benches/crossed.sh writes a configuration of its own under build/crossed that includes signoff/rodeye_pair.toml and adds the two capacitor crossings as corners.

| Case | Configuration | Corner | Supply | Temperature |
|---|---|---|---|---|
| ff_70c_1v14 | signoff/rodeye_pair.toml | ff_hot | 1.14 V | 70 C |
| ff_0c_1v32 | signoff/rodeye_pair.toml | ff_hot | 1.32 V | 0 C |
| ss_70c_1v14 | signoff/rodeye_pair.toml | ss_cold | 1.14 V | 70 C |
| ss_0c_1v32 | signoff/rodeye_pair.toml | ss_cold | 1.32 V | 0 C |
| ss_cold_cap_bcs | build/crossed/crossed.toml | ss_cold_cap_bcs | 1.14 V | 0 C |
| ff_hot_cap_wcs | build/crossed/crossed.toml | ff_hot_cap_wcs | 1.32 V | 70 C |

## Results

The table below is one run of `make crossed` on commit 4e1fb06, with the core extracted from its layout and the bias, DAC and comparator as schematics. A figure marked met or missed carries signoff's own verdict for the row named.

| Figure | Row | Limit | ff_70c_1v14 | ff_0c_1v32 | ss_70c_1v14 | ss_0c_1v32 | ss_cold_cap_bcs | ff_hot_cap_wcs |
|---|---|---|---|---|---|---|---|---|
| step.peak_mv | step | 15 to 45 mV | 24.935 to 24.959, met | 22.4 to 22.424, met | 28.051 to 28.074, met | 22.752 to 22.773, met | 22.714 to 22.739, met | 22.019 to 22.036, met |
| bandwidth.f3db_hz | bandwidth | at least 500 Hz | 1489.4, met | 1765.6, met | 1184.9, met | 1457.4, met | 1617.7, met | 1439.5, met |
| adaptation.corner_hz | adaptation | at most 0.5 Hz, at 70 C | 0.35069, met | 0.14983, met | 0.10353, met | 0.016281, met | 0.02732, met | 0.22914, met |
| levels.lowest_pixel_mv | none |  | 133.84 | 128.1 | 266.73 | 246.28 | 266.73 | 128.1 |
| levels.highest_pixel_mv | none |  | 437.77 | 441.88 | 735.84 | 769.07 | 735.84 | 441.88 |
| levels.widest_drop_mv | none |  | 64.549 | 83.606 | 113.55 | 140.81 | 113.55 | 83.606 |
| levels.worst_buffer_mv | none |  | 1.4853 | 2.0927 | 1.1551 | 1.1312 | 1.1551 | 2.0927 |
| loop.receptor_pm_deg | receptor_margin | at least 45 deg | failed | 60.44 to 88.97, met | 62.512 to 90.273, met | 60.324 to 89.166, met | 58.001 to 88.686, met | failed |
| loop.buffer_pm_deg | buffer_margin | at least 60 deg | failed | 81.334, met | 83.005, met | 82.7, met | 82.075, met | failed |
| dac.low_mv | trim_span_low | at most -16 mV | -30.216, met | -23.346, met | -29.685, met | -23.553, met | -23.889, met | -30.317, met |
| dac.high_mv | trim_span_high | at least 16 mV | 32.429, met | 24.988, met | 31.694, met | 24.976, met | 25.471, met | 32.69, met |

The levels bench sets its own temperatures (0, 27 and 70 C), so only process, supply and capacitors follow the case in its rows. The adaptation row holds at 70 C, and at the three cases at 0 C its figure is shown for information only.

## What failed

The receptor loop at ff, 70 C fails at both supplies and with the capacitors at wcs, with an in-band loop gain below 1 at 100 pA (0.34 at 1.14 V and 0.25 with wcs capacitors at 1.32 V). This is the same fault as the pending receptor_margin row at ff_hot, and the buffer margin is lost with that run. Every other figure is inside its limit at every crossing. The adaptation corner at ff, 70 C and 1.14 V, 0.351 Hz, is the highest of all cases, so the project keeps it as a row of its own (adaptation_low_supply in signoff/rodeye_pair.toml), judged in CI at every corner at 70 C and 1.14 V.

Against the run on the schematic core before the layout, the extracted core moves the bandwidth down by 4 to 7% and the adaptation corner down by 4 to 26%, and it raises the highest pixel output at ss by up to 41 mV. We trace the last to the kit's post-layout model of the gate overlap, which doc/adaptive_node.md describes.
