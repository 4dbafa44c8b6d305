# Receiver under mismatch

This page was made by `python3 -m meas.crossings signoff/rx_mismatch.toml build/mc16/values.csv --out doc/rx-mismatch.md --by row --title 'Receiver under mismatch' --commit 'd7f6323 (ff_lv_hot_bcs) and ed3e7ea (ss_lv_hot_bcs)' --run 'make mc JOBS=4 and signoff sim signoff/rx_mismatch.toml rx --corner ss_lv_hot_bcs --samples 8 -j 4 (their values.csv joined; the first drew samples at ff_lv_hot_bcs alone, before the row listed both corners)'` from build/mc16/values.csv, which `make mc JOBS=4 and signoff sim signoff/rx_mismatch.toml rx --corner ss_lv_hot_bcs --samples 8 -j 4 (their values.csv joined; the first drew samples at ff_lv_hot_bcs alone, before the row listed both corners)` wrote on commit d7f6323 (ff_lv_hot_bcs) and ed3e7ea (ss_lv_hot_bcs). Every figure in it is one of the schematic figures of that run, as values.csv names them. It is generated: edit the configuration or the script, not this page.

A figure outside its row's limit is marked missed. A figure that values.csv does not hold is marked no figure: signoff leaves a row out of values.csv whole when any of its runs printed none, and the run logs are under the run's spec folder. The margin is the distance of the row's worst figure inside its limit, negative when outside. A cell with several figures lists the row's at points in the order its heading gives.

| row | limit | ff_lv_hot_bcs | ss_lv_hot_bcs | margin | status |
|---|---|---|---|---|---|
| rx_mc (mV) | >= 10 | **8.54 to 10.96 (8 samples), 4 missed** | **7.42 to 15.1 (8 samples), 4 missed** | -2.58 | **missed at 8 of 16** |
