# Crossings

This page was made by `python3 -m meas.crossings signoff/crossings.toml build/signoff/crossings_core/spec/values.csv --out doc/crossings.md --rows if_flat,rx,det_offset --commit 49e64d5 --run 'signoff sim signoff/crossings.toml if_ac rx det_offset --corner (all 16) -j 6'` from build/signoff/crossings_core/spec/values.csv, which `signoff sim signoff/crossings.toml if_ac rx det_offset --corner (all 16) -j 6` wrote on commit 49e64d5. Every figure in it is one of the schematic figures of that run, as values.csv names them. It is generated: edit the configuration or the script, not this page.

A figure outside its row's limit is marked missed. A figure that values.csv does not hold is marked no figure: signoff leaves a row out of values.csv whole when any of its runs printed none, and the run logs are under the run's spec folder. The margin is the distance of the row's worst figure inside its limit, negative when outside. A cell with several figures lists the row's at points in the order its heading gives.

Only the rows if_flat, rx, det_offset were run; the configuration's other rows are not on this page.

| corner | if_flat (dB) | rx (mV) | det_offset (mV) |
|---|---|---|---|
| ff_lv_hot_bcs | 1.469 | 10.27 | 0.0004089 |
| ff_lv_cold_bcs | 1.932 | 27.35 | 2.229e-05 |
| ff_lv_hot_wcs | 2.104 | 15.57 | 0.0001909 |
| ff_hv_hot_wcs | 2.263 | 34.13 | 0.000688 |
| ff_hv_hot_rw_cb | 2.169 | 30.52 | 0.000688 |
| ff_hv_cold_bcs | 1.928 | 38.74 | 3.072e-05 |
| ss_hv_cold_wcs | **3.03 missed** | 49.76 | -7.453e-06 |
| ss_lv_cold_bcs | 2.002 | 11.63 | -7.235e-06 |
| ss_lv_hot_bcs | 1.699 | 10.17 | 1.25e-05 |
| ss_lv_cold_rw_cb | 2.836 | 12.12 | -6.525e-06 |
| ss_lv_cold_rb_cw | 2.103 | 17.08 | -7.235e-06 |
| ss_hv_hot_wcs | 2.452 | 34.44 | 2.208e-05 |
| tt_lv_cold | 2.414 | 24.36 | -5.523e-06 |
| tt_lv_hot | 1.9 | 14.85 | 8.56e-05 |
| tt_hv_cold | 2.437 | 41.72 | -5.182e-06 |
| tt_hv_hot | 1.955 | 27.79 | 0.0001204 |

| row | limit | worst | at | margin | status |
|---|---|---|---|---|---|
| if_flat (dB) | <= 3 | 3.03 | ss_hv_cold_wcs | -0.03 | **missed at 1 of 16** |
| rx (mV) | >= 10 | 10.17 | ss_lv_hot_bcs | 0.17 | met |
| det_offset (mV) | >= -5, <= 5 | 0.000688 | ff_hv_hot_wcs | 4.999 | stretch, gates nothing: met |

| corner | process | vdd (V) | temp (C) | resistors | MIM |
|---|---|---|---|---|---|
| ff_lv_hot_bcs | ff | 1.08 | 85 | bcs | bcs |
| ff_lv_cold_bcs | ff | 1.08 | -20 | bcs | bcs |
| ff_lv_hot_wcs | ff | 1.08 | 85 | wcs | wcs |
| ff_hv_hot_wcs | ff | 1.32 | 85 | wcs | wcs |
| ff_hv_hot_rw_cb | ff | 1.32 | 85 | wcs | bcs |
| ff_hv_cold_bcs | ff | 1.32 | -20 | bcs | bcs |
| ss_hv_cold_wcs | ss | 1.32 | -20 | wcs | wcs |
| ss_lv_cold_bcs | ss | 1.08 | -20 | bcs | bcs |
| ss_lv_hot_bcs | ss | 1.08 | 85 | bcs | bcs |
| ss_lv_cold_rw_cb | ss | 1.08 | -20 | wcs | bcs |
| ss_lv_cold_rb_cw | ss | 1.08 | -20 | bcs | wcs |
| ss_hv_hot_wcs | ss | 1.32 | 85 | wcs | wcs |
| tt_lv_cold | tt | 1.08 | -20 | typical | typical |
| tt_lv_hot | tt | 1.08 | 85 | typical | typical |
| tt_hv_cold | tt | 1.32 | -20 | typical | typical |
| tt_hv_hot | tt | 1.32 | 85 | typical | typical |
