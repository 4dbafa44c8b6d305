# Calibration at the crossings

Written from the log of `signoff sim signoff/crossings.toml cal --corner (all 16) -j 2` on commit
bc4c275 (kw_dco with the divider's buffer from ai; schematic of kw_bias, kw_dco and kw_div16,
kw_cal through d_cosim on kw_dco.va fitted to each crossing's transistor run). signoff left cal_lo
and cal_time out of that run's values.csv because one crossing printed no cal_lo, so this page
copies each run's printed figures; cal_lo's limit is 30 MHz and cal_time's 25 us.

dco_start and dco_loop were not re-run at the crossings after the divider's buffer moved (the
five locked corners run them in CI).

| crossing | word | word_f_ghz | cal_lo (MHz) | cal_time (us) |
|---|---|---|---|---|
| ff_lv_hot_bcs | 120 | 1.9553 | 5.256 | 20.266 |
| ff_lv_cold_bcs | 119 | 1.9561 | 6.077 | 20.266 |
| ff_lv_hot_wcs | 230 | 1.9541 | 4.047 | 20.266 |
| ff_hv_hot_wcs | 232 | 1.9523 | 2.343 | 20.266 |
| ff_hv_hot_rw_cb | 227 | 1.956 | 6.006 | 20.266 |
| ff_hv_cold_bcs | 140 | 1.9514 | 1.432 | 20.266 |
| ss_hv_cold_wcs | 221 | 1.9526 | 2.624 | 20.266 |
| ss_lv_cold_bcs | 73 | 1.9549 | 4.953 | 20.266 |
| ss_lv_hot_bcs | 57 | no figure | no figure (missed: the word lies outside the measured neighbours 48 to 56) | 20.266 |
| ss_lv_cold_rw_cb | 205 | 1.954 | 4.015 | 20.266 |
| ss_lv_cold_rb_cw | 83 | 1.9569 | 6.903 | 20.266 |
| ss_hv_hot_wcs | 220 | 1.952 | 1.983 | 20.266 |
| tt_lv_cold | 163 | 1.9569 | 6.858 | 20.266 |
| tt_lv_hot | 162 | 1.9564 | 6.441 | 20.266 |
| tt_hv_cold | 184 | 1.9569 | 6.895 | 20.266 |
| tt_hv_hot | 181 | 1.9579 | 7.927 | 20.266 |
