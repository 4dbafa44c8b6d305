# The DCO and its divider at the crossings

This page was made by `python3 -m meas.crossings signoff/crossings.toml build/xjoin/sweep.csv --out doc/crossings-dco.md --by row --rows dco_low,dco_high,dco_step,dco_monotonic,div_count --title 'The DCO and its divider at the crossings' --commit bc4c275 --run 'signoff sim signoff/crossings.toml dco_sweep --corner (all 16) -j 4'` from build/xjoin/sweep.csv, which `signoff sim signoff/crossings.toml dco_sweep --corner (all 16) -j 4` wrote on commit bc4c275. Every figure in it is one of the schematic figures of that run, as values.csv names them. It is generated: edit the configuration or the script, not this page.

A figure outside its row's limit is marked missed. A figure that values.csv does not hold is marked no figure: signoff leaves a row out of values.csv whole when any of its runs printed none, and the run logs are under the run's spec folder. The margin is the distance of the row's worst figure inside its limit, negative when outside. A cell with several figures lists the row's at points in the order its heading gives.

Only the rows dco_low, dco_high, dco_step, dco_monotonic, div_count were run; the configuration's other rows are not on this page.

| row | limit | ff_lv_hot_bcs | ff_lv_cold_bcs | ff_lv_hot_wcs | ff_hv_hot_wcs | ff_hv_hot_rw_cb | ff_hv_cold_bcs | ss_hv_cold_wcs | ss_lv_cold_bcs | ss_lv_hot_bcs | ss_lv_cold_rw_cb | ss_lv_cold_rb_cw | ss_hv_hot_wcs | tt_lv_cold | tt_lv_hot | tt_hv_cold | tt_hv_hot | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dco_low (GHz) | <= 1.9 | 1.609 | 1.625 | 1.283 | 1.242 | 1.254 | 1.518 | 1.333 | 1.794 | 1.843 | 1.486 | 1.776 | 1.325 | 1.55 | 1.532 | 1.405 | 1.416 | 0.0569 | met |
| dco_high (GHz) | >= 2 | 2.574 | 2.544 | 2.073 | 2.069 | 2.103 | 2.546 | 2.103 | 2.524 | 2.635 | 2.117 | 2.488 | 2.111 | 2.299 | 2.327 | 2.306 | 2.321 | 0.0692 | met |
| dco_step (MHz) | <= 12 | 8.89 | 7.223 | 6.84 | 6.421 | 7.052 | 7.89 | 6.285 | 9.201 | 9.984 | 6.65 | 8.496 | 8.106 | 7.412 | 7.773 | 7.339 | 7.839 | 2.016 | met |
| dco_monotonic (codes) | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| div_count (edges) | <= 1 | 0.12 | 0.06 | 0.38 | 0.25 | 0.81 | 0.5 | 0.25 | 0.25 | 0.5 | 0.75 | 0.5 | 0.69 | 0.12 | 0.06 | 0.38 | 0.75 | 0.19 | met |
