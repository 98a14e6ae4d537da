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

The table below is one run of `make crossed` on the schematic of the present circuits. A figure marked met or missed carries signoff's own verdict for the row named.

| Figure | Row | Limit | ff_70c_1v14 | ff_0c_1v32 | ss_70c_1v14 | ss_0c_1v32 | ss_cold_cap_bcs | ff_hot_cap_wcs |
|---|---|---|---|---|---|---|---|---|
| step.peak_mv | step | 15 to 45 mV | 24.273, met | 22.206 to 22.207, met | 27.887, met | 22.608, met | 22.532 to 22.533, met | 21.247, met |
| bandwidth.f3db_hz | bandwidth | at least 500 Hz | 1558.9, met | 1883.5, met | 1259.3, met | 1544.9, met | 1726.2, met | 1501.7, met |
| adaptation.corner_hz | adaptation | at most 0.5 Hz, at 70 C | 0.39796, met | 0.20115, met | 0.10781, met | 0.021967, met | 0.035264, met | 0.25488, met |
| levels.lowest_pixel_mv | none |  | 131.78 | 126.53 | 266.06 | 245.86 | 266.06 | 126.53 |
| levels.highest_pixel_mv | none |  | 417.51 | 417.36 | 707.94 | 727.9 | 707.93 | 417.36 |
| levels.widest_drop_mv | none |  | 69.521 | 86.573 | 114.23 | 141.24 | 114.23 | 86.573 |
| levels.worst_buffer_mv | none |  | 1.5954 | 2.1956 | 0.80525 | 0.78422 | 0.80526 | 2.1956 |
| loop.receptor_pm_deg | receptor_margin | at least 45 deg | failed | 59.062 to 88.746, met | 61.258 to 90.094, met | 59.111 to 89.014, met | 56.453 to 88.432, met | failed |
| loop.buffer_pm_deg | buffer_margin | at least 60 deg | failed | 81.201, met | 82.984, met | 82.745, met | 82.034, met | failed |
| dac.low_mv | trim_span_low | at most -16 mV | -30.209, met | -23.349, met | -29.687, met | -23.392, met | -23.87, met | -30.305, met |
| dac.high_mv | trim_span_high | at least 16 mV | 32.432, met | 25.014, met | 31.743, met | 25.014, met | 25.502, met | 32.692, met |

The levels bench sets its own temperatures (0, 27 and 70 C), so only process, supply and capacitors follow the case in its rows. The adaptation row holds at 70 C, and at the three cases at 0 C its figure is shown for information only.

## What failed

The receptor loop at ff, 70 C fails at both supplies and with the capacitors at wcs, with an in-band loop gain below 1 at 100 pA (0.33 at 1.14 V and 0.24 with wcs capacitors at 1.32 V). This is the same fault as the pending receptor_margin row at ff_hot, and the buffer margin is lost with that run. Every other figure is inside its limit at every crossing. The adaptation corner at ff, 70 C and 1.14 V, 0.398 Hz, is the highest of all cases, so the project keeps it as a row of its own (adaptation_low_supply in signoff/rodeye_pair.toml), judged in CI at every corner at 70 C and 1.14 V.
