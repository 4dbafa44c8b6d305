* kw_rx: the whole receiver
.subckt kw_rx vdd vss rf_in rf_tank w7 w6 w5 w4 w3 w2 w1 w0 div_en settle div_out bb_out bb_ref
xbias vdd vss vbn_mix vbn_if vbn_det vbn_dco kw_bias
xcore vdd vss rf_in rf_tank lo settle mix if_p if_n bb_out bb_ref vbn_mix vbn_if vbn_det kw_core
xdco vdd vss w7 w6 w5 w4 w3 w2 w1 w0 lo lo_div vbn_dco kw_dco
xdiv vdd vss lo_div div_en div_out kw_div16

* wire loads: LO run from the DCO to the mixer, bias runs across the die
xclo lo vss cparasitic c=20f
xclo_div lo_div vss cparasitic c=8f
xcvbn_mix vbn_mix vss cparasitic c=10f
xcvbn_if vbn_if vss cparasitic c=15f
xcvbn_det vbn_det vss cparasitic c=10f
xcvbn_dco vbn_dco vss cparasitic c=10f
xcdiv_out div_out vss cparasitic c=5f
.ends kw_rx
