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

The table below is one run of `make crossed` on commit 6ca2795, with the core extracted from its layout and the bias, DAC and comparator as schematics. A figure marked met or missed carries signoff's own verdict for the row named.

| Figure | Row | Limit | ff_70c_1v14 | ff_0c_1v32 | ss_70c_1v14 | ss_0c_1v32 | ss_cold_cap_bcs | ff_hot_cap_wcs |
|---|---|---|---|---|---|---|---|---|
| step.peak_mv | step | 15 to 45 mV | 27.619 to 27.643, met | 22.586 to 22.606, met | 27.912 to 27.932, met | 22.403 to 22.419, met | 20.148 to 20.167, met | 27.465 to 27.485, met |
| bandwidth.f3db_hz | bandwidth | at least 500 Hz | 1385.2, met | 1793.2, met | 1224.5, met | 1522, met | 1738.3, met | 1150.8, met |
| adaptation.corner_hz | adaptation | at most 0.5 Hz, at 70 C | 0.31004, met | 0.11219, met | 0.084587, met | 0.011851, met | 0.018726, met | 0.23566, met |
| levels.lowest_pixel_mv | none |  | 68.436 | 48.167 | 255.82 | 227.15 | 255.82 | 48.167 |
| levels.highest_pixel_mv | none |  | 430.05 | 430.73 | 692.26 | 761.53 | 692.26 | 430.73 |
| levels.widest_drop_mv | none |  | 73.767 | 95.859 | 122.98 | 152.49 | 122.98 | 95.859 |
| levels.worst_buffer_mv | none |  | 9.011 | 14.905 | 0.93369 | 0.90636 | 0.93369 | 14.905 |
| loop.receptor_pm_deg | receptor_margin | at least 45 deg | 60.368 to 82.662, met | 53.88 to 80.922, met | 56.307 to 83.051, met | 54.893 to 82.435, met | 54.468 to 87.364, met | 66.621 to 83.682, met |
| loop.buffer_pm_deg | buffer_margin | at least 60 deg | 82.451, met | 81.579, met | 83.033, met | 82.76, met | 81.948, met | 83.805, met |
| dac.low_mv | trim_span_low | at most -16 mV | -31.628, met | -22.199, met | -26.898, met | -21.476, met | -21.613, met | -32.125, met |
| dac.high_mv | trim_span_high | at least 16 mV | 34.218, met | 23.773, met | 28.72, met | 22.916, met | 23.075, met | 35.299, met |

The levels bench sets its own temperatures (0, 27 and 70 C), so only process, supply and capacitors follow the case in its rows. The adaptation row holds at 70 C, and at the three cases at 0 C its figure is shown for information only.

## What failed

No row failed at any crossing. The receptor loop, which failed at ff, 70 C before the level-shifting follower, now has 53.9 to 66.6 deg at 100 pA at every case, and the buffer keeps 81.6 to 83.8 deg. The adaptation corner at ff, 70 C and 1.14 V, 0.310 Hz, is again the highest of all cases, and the project keeps it as a row of its own (adaptation_low_supply).

The buffer's error, which no locked row judges, reaches 9.0 mV at ff, 70 C, 1.14 V and 14.9 mV at ff with 1.32 V, where the pixel output falls to 68 and 48 mV at 30 pA. That is the open row buffer_follow, whose cause doc/design_failures.rst gives (Buffer error at ff_hot in dim light). The highest pixel output, 762 mV at ss, 0 C, 1.32 V and 10 nA, lies outside the load's 3 nA window, and the buffer still follows there within 0.91 mV.
