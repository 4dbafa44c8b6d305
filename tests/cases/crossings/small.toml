# Two corners and four rows for the crossings tables: a max row, a min row with two at
# points, a stretch row with both bounds, and a row of samples.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_lv_cold_bcs"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"

[[spec]]
name = "if_flat"
figure = "if_ac.ripple_db"
max = 3
unit = "dB"

[[spec]]
name = "rx"
figure = "rx.bb_step_mv"
min = 10
unit = "mV"
at = {vdd = [1.08, 1.32]}

[[spec]]
name = "det_offset"
figure = "det_offset.offset_mv"
min = -5
max = 5
unit = "mV"
stretch = true

[[spec]]
name = "dco_mc_step"
figure = "dco_mc.step_max_mhz"
max = 12
unit = "MHz"
samples = 3
