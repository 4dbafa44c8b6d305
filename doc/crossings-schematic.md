# Crossings

This page was made by `python3 -m meas.crossings signoff/crossings.toml build/signoff/crossings/spec/values.csv --out doc/crossings.md --report build/signoff/crossings/report.json --commit 2e9b46f --run 'signoff run signoff/crossings.toml -j 6'` from build/signoff/crossings/spec/values.csv, which `signoff run signoff/crossings.toml -j 6` wrote on commit 2e9b46f. Every figure in it is one of the schematic figures of that run, as values.csv names them. It is generated: edit the configuration or the script, not this page.

A figure outside its row's limit is marked missed. A figure that values.csv does not hold is marked no figure: signoff leaves a row out of values.csv whole when any of its runs printed none, and the run logs are under the run's spec folder. The margin is the distance of the row's worst figure inside its limit, negative when outside. A cell with several figures lists the row's at points in the order its heading gives.

signoff's verdict: FAIL.

Rows that signoff did not pass, in its own words:

- dco_monotonic: 1 codes (at most 0) at ff_lv_cold_bcs; 16 values from 0 to 1, 1 outside
- rx: 2 of 16 runs gave no value: at ss_lv_cold_bcs, the command of bench rx exited with 1: no baseband step: baseline moved -1.22 mV over 0.20 to 0.30 us; see build/signoff/crossings/spec/rx/ss_lv_cold_bcs/command.log

| corner | if_flat (dB) | dco_low (GHz) | dco_high (GHz) | dco_step (MHz) | dco_monotonic (codes) | rx (mV) | bias_start (us) | bias_loop | det_offset (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ff_lv_hot_bcs | 1.296 | 1.639 | 2.635 | 8.877 | 0 | **no figure** | 0 | 0.3532 | 0.0003231 |
| ff_lv_cold_bcs | 1.671 | 1.656 | 2.606 | 6.344 | **1 missed** | **no figure** | 0.03 | 0.3465 | 4.595e-05 |
| ff_lv_hot_wcs | 2.118 | 1.309 | 2.13 | 6.204 | 0 | **no figure** | 0.002 | 0.3414 | 0.000795 |
| ff_hv_hot_wcs | 2.205 | 1.27 | 2.139 | 7.18 | 0 | **no figure** | 0.014 | 0.3363 | 0.0007397 |
| ff_hv_hot_rw_cb | 1.908 | 1.279 | 2.168 | 6.266 | 0 | **no figure** | 0.014 | 0.3363 | 0.0007397 |
| ff_hv_cold_bcs | 1.694 | 1.548 | 2.622 | 7.816 | 0 | **no figure** | 0 | 0.3392 | 6.104e-05 |
| ss_hv_cold_wcs | 2.825 | 1.362 | 2.162 | 6.797 | 0 | **no figure** | 0.03 | 0.3388 | -6.404e-06 |
| ss_lv_cold_bcs | 1.668 | 1.825 | 2.577 | 9.393 | 0 | **no figure** | 0.23 | 0.358 | -5.713e-06 |
| ss_lv_hot_bcs | 1.472 | 1.873 | 2.69 | 10.97 | 0 | **no figure** | 0 | 0.3646 | 2.077e-05 |
| ss_lv_cold_rw_cb | 2.374 | 1.512 | 2.163 | 7.318 | 0 | **no figure** | 0.25 | 0.3478 | -5.7e-06 |
| ss_lv_cold_rb_cw | 1.953 | 1.808 | 2.544 | 8.71 | 0 | **no figure** | 0.23 | 0.358 | -5.713e-06 |
| ss_hv_hot_wcs | 2.432 | 1.353 | 2.169 | 7.503 | 0 | **no figure** | 0 | 0.3468 | 3.479e-05 |
| tt_lv_cold | 2.155 | 1.579 | 2.354 | 6.623 | 0 | **no figure** | 0.15 | 0.3465 | -1.157e-06 |
| tt_lv_hot | 1.824 | 1.562 | 2.382 | 8.497 | 0 | **no figure** | 0 | 0.3533 | 0.0001365 |
| tt_hv_cold | 2.204 | 1.434 | 2.372 | 7.571 | 0 | **no figure** | 0 | 0.3384 | 6.935e-07 |
| tt_hv_hot | 1.811 | 1.445 | 2.387 | 7.897 | 0 | **no figure** | 0.006 | 0.3474 | 0.00018 |

| row | limit | worst | at | margin | status |
|---|---|---|---|---|---|
| if_flat (dB) | <= 3 | 2.825 | ss_hv_cold_wcs | 0.1745 | met |
| dco_low (GHz) | <= 1.9 | 1.873 | ss_lv_hot_bcs | 0.0268 | met |
| dco_high (GHz) | >= 2 | 2.13 | ff_lv_hot_wcs | 0.1304 | met |
| dco_step (MHz) | <= 12 | 10.97 | ss_lv_hot_bcs | 1.029 | met |
| dco_monotonic (codes) | <= 0 | 1 | ff_lv_cold_bcs | -1 | **missed at 1 of 16** |
| rx (mV) | >= 10 | no figure |  |  | **no figure at 16 of 16** |
| bias_start (us) | <= 5 | 0.25 | ss_lv_cold_rw_cb ramp_us=1 | 4.75 | met |
| bias_loop | <= 0.8 | 0.3646 | ss_lv_hot_bcs | 0.4354 | met |
| det_offset (mV) | >= -5, <= 5 | 0.000795 | ff_lv_hot_wcs | 4.999 | stretch, gates nothing: met |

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
