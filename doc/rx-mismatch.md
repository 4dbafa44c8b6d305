# Receiver under mismatch

This page was made by `python3 -m meas.crossings signoff/rx_mismatch.toml build/m8/spec/values.csv --out doc/rx-mismatch.md --by row --title 'Receiver under mismatch' --commit 4c85ce0 --run 'signoff sim signoff/rx_mismatch.toml rx --samples 8 -j 3'` from build/m8/spec/values.csv, which `signoff sim signoff/rx_mismatch.toml rx --samples 8 -j 3` wrote on commit 4c85ce0. Every figure in it is one of the schematic figures of that run, as values.csv names them. It is generated: edit the configuration or the script, not this page.

A figure outside its row's limit is marked missed. A figure that values.csv does not hold is marked no figure: signoff leaves a row out of values.csv whole when any of its runs printed none, and the run logs are under the run's spec folder. The margin is the distance of the row's worst figure inside its limit, negative when outside. A cell with several figures lists the row's at points in the order its heading gives.

| row | limit | tt | margin | status |
|---|---|---|---|---|
| rx_mc (mV) | >= 10 | 29.69 to 52.15 (8 samples) | 19.69 | met |
