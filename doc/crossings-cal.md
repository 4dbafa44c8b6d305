# Calibration and DCO start-up at the crossings

This page was made by `python3 -m meas.crossings signoff/crossings.toml build/xjoin/values.csv --out doc/crossings-cal.md --by row --rows cal_lo,cal_time,dco_start,dco_loop --title 'Calibration and DCO start-up at the crossings' --commit '117e8ba (cal, and dco_start at six crossings) and 49e64d5 (dco_start at the other ten; the same cells)' --run 'signoff sim signoff/crossings.toml cal --corner (all 16) -j 2, and signoff sim signoff/crossings.toml dco_start in two runs of six and ten crossings (their values.csv joined)'` from build/xjoin/values.csv, which `signoff sim signoff/crossings.toml cal --corner (all 16) -j 2, and signoff sim signoff/crossings.toml dco_start in two runs of six and ten crossings (their values.csv joined)` wrote on commit 117e8ba (cal, and dco_start at six crossings) and 49e64d5 (dco_start at the other ten; the same cells). Every figure in it is one of the schematic figures of that run, as values.csv names them. It is generated: edit the configuration or the script, not this page.

A figure outside its row's limit is marked missed. A figure that values.csv does not hold is marked no figure: signoff leaves a row out of values.csv whole when any of its runs printed none, and the run logs are under the run's spec folder. The margin is the distance of the row's worst figure inside its limit, negative when outside. A cell with several figures lists the row's at points in the order its heading gives.

Only the rows cal_lo, cal_time, dco_start, dco_loop were run; the configuration's other rows are not on this page.

| row | limit | ff_lv_hot_bcs | ff_lv_cold_bcs | ff_lv_hot_wcs | ff_hv_hot_wcs | ff_hv_hot_rw_cb | ff_hv_cold_bcs | ss_hv_cold_wcs | ss_lv_cold_bcs | ss_lv_hot_bcs | ss_lv_cold_rw_cb | ss_lv_cold_rb_cw | ss_hv_hot_wcs | tt_lv_cold | tt_lv_hot | tt_hv_cold | tt_hv_hot | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dco_start (us) | <= 1 | 0.0125 | 0.1351 | 0.0123 | 0.0091 | 0.0087 | 0.0489 | 0.1013 | 0.3432 | 0.4379 | 0.252 | 0.3428 | 0.1248 | 0.1785 | 0.1332 | 0.0771 | 0.0362 | 0.5621 | met |
| dco_loop | <= 0.25 | 0.052 | 0.0231 | 0.0048 | 0 | 0.0019 | 0.0027 | 0.0103 | 0.0284 | 0.0746 | 0.0055 | 0.0282 | 0.0002 | 0.0061 | 0.0016 | 0.0062 | 0.0015 | 0.1754 | met |
| cal_lo (MHz) | <= 30 | 6.323 | 1.975 | 5.449 | 5.347 | 3.705 | 3.232 | 2.289 | 6.688 | 9.956 | 0.463 | 6.226 | 4.467 | 8.366 | 8.307 | 8.182 | 5.516 | 20.04 | met |
| cal_time (us) | <= 25 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 4.734 | met |
