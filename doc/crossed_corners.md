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

The table below is one run of `make crossed` on commit f2c64d6, with the core extracted from its layout and the bias, DAC and comparator as schematics. A figure marked met or missed carries signoff's own verdict for the row named.

| Figure | Row | Limit | ff_70c_1v14 | ff_0c_1v32 | ss_70c_1v14 | ss_0c_1v32 | ss_cold_cap_bcs | ff_hot_cap_wcs |
|---|---|---|---|---|---|---|---|---|
| step.peak_mv | step | 15 to 45 mV | 27.624 to 27.648, met | 22.585 to 22.605, met | 27.914 to 27.934, met | 22.406 to 22.422, met | 20.201 to 20.216, met | 27.473 to 27.493, met |
| bandwidth.f3db_hz | bandwidth | at least 500 Hz | 1384.2, met | 1793.2, met | 1224.5, met | 1522, met | 1738.2, met | 1149.4, met |
| adaptation.corner_hz | adaptation | at most 0.5 Hz, at 70 C | 0.30802, met | 0.11028, met | 0.084366, met | 0.011622, met | 0.01842, met | 0.23447, met |
| levels.lowest_pixel_mv | none |  | 67.885 | 47.714 | 254.56 | 225.67 | 254.56 | 47.714 |
| levels.highest_pixel_mv | none |  | 430 | 430.65 | 692.73 | 762.37 | 692.73 | 430.65 |
| levels.widest_drop_mv | none |  | 74.337 | 96.383 | 124.25 | 153.99 | 124.25 | 96.383 |
| levels.worst_buffer_mv | none |  | 8.7246 | 14.455 | 0.91342 | 0.8828 | 0.91342 | 14.455 |
| loop.receptor_pm_deg | receptor_margin | at least 45 deg | 60.421 to 82.639, met | 53.881 to 80.913, met | 56.303 to 83.038, met | 54.882 to 82.418, met | 54.44 to 87.232, met | 66.79 to 83.661, met |
| loop.buffer_pm_deg | buffer_margin | at least 60 deg | 82.267, met | 81.508, met | 82.985, met | 82.707, met | 81.9, met | 83.615, met |
| dac.low_mv | trim_span_low | at most -16 mV | -26.889, met | -20.677, met | -25.515, met | -20.285, met | -20.641, met | -27.36, met |
| dac.high_mv | trim_span_high | at least 16 mV | 28.963, met | 22.116, met | 27.243, met | 21.671, met | 22.105, met | 29.835, met |

The levels bench sets its own temperatures (0, 27 and 70 C), so only process, supply and capacitors follow the case in its rows. The adaptation row holds at 70 C, and at the three cases at 0 C its figure is shown for information only.

## What failed

No row failed at any crossing. The receptor loop, which failed at ff, 70 C before the level-shifting follower, now has 53.9 to 66.8 deg at 100 pA at every case, and the buffer keeps 81.5 to 83.6 deg. The adaptation corner at ff, 70 C and 1.14 V, 0.308 Hz, is again the highest of all cases, and the project keeps it as a row of its own (adaptation_low_supply). The trim span at ss, 0 C and 1.32 V, −20.3 and +21.7 mV, is the narrowest.

The buffer's error, which no locked row judges, reaches 8.7 mV at ff, 70 C, 1.14 V and 14.5 mV at ff with 1.32 V, where the pixel output falls to 68 and 48 mV at 30 pA. That is the open row buffer_follow, whose cause doc/design_failures.rst gives (Buffer error at ff_hot in dim light). The highest pixel output, 762 mV at ss, 0 C, 1.32 V and 10 nA, lies outside the load's 3 nA window, and the buffer still follows there within 0.89 mV.
