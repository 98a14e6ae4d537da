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

The table below is one run of `make crossed` on commit 65bd79e, with the core extracted from its layout and the bias, DAC and comparator as schematics. A figure marked met or missed carries signoff's own verdict for each row named, the project's own rows included.

| Figure | Row | Limit | ff_70c_1v14 | ff_0c_1v32 | ss_70c_1v14 | ss_0c_1v32 | ss_cold_cap_bcs | ff_hot_cap_wcs |
|---|---|---|---|---|---|---|---|---|
| step.peak_mv | step | 15 to 45 mV | 27.553 to 27.578, met | 22.556 to 22.577, met | 28.451 to 28.47, met | 23.495 to 23.507, met | 23.377 to 23.394, met | 27.514 to 27.534, met |
| bandwidth.f3db_hz | bandwidth, bandwidth_target | at least 500 Hz, at least 1000 Hz | 1542.3, met, met | 1854.5, met, met | 1257.9, met, met | 1584.2, met, met | 1842.4, met, met | 1283.3, met, met |
| adaptation.corner_hz | adaptation, adaptation_low_supply | at most 0.5 Hz, at 70 C, at most 0.5 Hz, at 70 C, at 1.14 V | 0.37912, met, met | 0.16904, met, met | 0.082181, met, met | 0.018768, met, met | 0.030944, met, met | 0.27487, met, met |
| levels.lowest_pixel_mv | none |  | 171.69 | 152.44 | 363.66 | 333.82 | 363.66 | 152.44 |
| levels.highest_pixel_mv | none |  | 467.41 | 463.05 | 772.74 | 789.37 | 772.74 | 463.05 |
| levels.widest_drop_mv | none |  | 67.757 | 84.331 | 108.13 | 138.76 | 108.13 | 84.331 |
| levels.worst_buffer_mv | buffer_follow | at most 2 mV | 0.95837, met | 0.83517, met | 1.2438, met | 1.1077, met | 1.2438, met | 0.83517, met |
| levels.lowest_amp_mv | amp_headroom | at least 240 mV | 312.12, met | 291.01, met | 526.79, met | 494.52, met | 526.79, met | 291.01, met |
| levels.lowest_load_mv | load_headroom | at least 100 mV | 482.66, met | 668.8, met | 148.95, met | 314.44, met | 148.95, met | 668.8, met |
| levels.lowest_sink_ut | sink_headroom | at least 4 | 5.5769, met | 4.9193, met | 10.782, met | 9.7706, met | 10.782, met | 4.9193, met |
| loop.receptor_pm_deg | receptor_margin, receptor_margin_low_supply | at least 45 deg, at least 45 deg, at 70 C, at 1.14 V | 70.297 to 81.186, met, met | 67.056 to 79.922, met, met | 65.383 to 74.567, met, met | 61.434 to 69.788, met, met | 59.986 to 69.738, met, met | 73.583 to 82.459, met, met |
| loop.range_pm_deg | range_margin, range_margin_low_supply | at least 45 deg, at least 45 deg, at 70 C, at 1.14 V | 70.297 to 87.398, met, met | 67.056 to 86.437, met, met | 65.383 to 80.078, met, met | 61.434 to 75.537, met, met | 59.986 to 80.727, met, met | 73.583 to 87.494, met, met |
| loop.range_gain | range_gain, range_gain_low_supply | at least 3, at least 3, at 70 C, at 1.14 V | 9.3003, met, met | 15.717, met, met | 14.113, met, met | 16.328, met, met | 6.7608, met, met | 6.3189, met, met |
| loop.buffer_pm_deg | buffer_margin | at least 60 deg | 81.932, met | 81.559, met | 83.054, met | 82.739, met | 81.979, met | 82.902, met |
| dac.low_mv | trim_span_low | at most -16 mV | -27.389, met | -20.762, met | -25.728, met | -20.403, met | -20.895, met | -28.251, met |
| dac.high_mv | trim_span_high | at least 16 mV | 29.088, met | 22.155, met | 27.417, met | 21.767, met | 22.255, met | 30.126, met |

The levels bench sets its own temperatures (0, 27 and 70 C), so only process, supply and capacitors follow the case in its rows. The adaptation row holds at 70 C, and at the three cases at 0 C its figure is shown for information only.

## What failed

No row failed at any crossing. The receptor loop keeps at least 59.9 deg from 30 pA to 10 nA at every case, and its in-band gain is lowest, 6.3 and 6.8, at the two capacitor crossings. The adaptation corner at ff, 70 C and 1.14 V, 0.379 Hz, is again the highest of all cases, and the project keeps it as a row of its own (adaptation_low_supply). The trim span at ss, 0 C and 1.32 V, −20.4 and +21.8 mV, is the narrowest.

The pixel output falls to 152 mV at ff, 70 C, 1.32 V and 30 pA, where the sinks keep 4.9 U_T and the buffer errs by 0.84 mV. It reaches 789 mV at ss, 0 C, 1.32 V and 10 nA, where the buffer still follows within 1.11 mV. The load keeps 149 mV at ss, 0 C, 1.14 V and 10 nA, its narrowest case.
