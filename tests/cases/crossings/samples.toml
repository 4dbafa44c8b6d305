# Two corners and a row of samples at both, as signoff/rx_mismatch.toml has them.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "ff_lv_hot_bcs"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"

[[corner]]
name = "ss_lv_hot_bcs"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"

[[spec]]
name = "rx_mc"
figure = "rx.bb_step_mv"
min = 10
unit = "mV"
samples = 2
corners = ["ff_lv_hot_bcs", "ss_lv_hot_bcs"]
