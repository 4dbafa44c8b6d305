* if_ac: IF gain from an AC current into mix to if_p - if_n, mixer attached, lo held high
.include benches/front_end.spice
.include cells/kw_core.spice

vdd vdd 0 {vdd}
xbias vdd 0 vbn_mix vbn_if vbn_det vbn_dco kw_bias
xcore vdd 0 rf_in rf_tank lo settle mix if_p if_n bb_out bb_ref vbn_mix vbn_if vbn_det kw_core

* source quiet: the BAW, the tank and the pads only load the mixer's input
vemf emf 0 0
xfe emf rf_in rf_tank 0 kw_front_end

* lo held high by an LO-sized kit inverter, so M2 conducts as in the LO-on half cycle;
* settle low through 1 kohm
vlo lo_in 0 0
rlo lo_in lo_a 1k
xlo lo lo_a vdd 0 sg13g2_inv_8
vset set_in 0 0
rset set_in settle 1k

* test current into mix
iac 0 mix dc 0 ac 1

* detector outputs loaded by kit inputs
xlb1 nc1 bb_out vdd 0 sg13g2_inv_1
xlb2 nc2 bb_ref vdd 0 sg13g2_inv_1

.control
op

* gain flatness over 5 to 100 MHz; a failed sweep leaves no frequency vector of this length
ac dec 100 1meg 1g
if length(frequency) = 301
  let gdb = db(v(if_p) - v(if_n))
  let f = real(frequency)
  let band = (f ge 5e6) and (f le 100e6)
  let gmax = vecmax(gdb * band - 1000 * (1 - band))
  let gmin = -vecmax(-gdb * band - 1000 * (1 - band))
  let ripple = gmax - gmin
  echo "ripple_db = $&ripple"
end

* stage gains at 50 MHz
ac lin 1 50meg 50meg
if length(frequency) = 1
  let g1 = db((v(xcore.xifamp.d1p) - v(xcore.xifamp.d1n)) / v(xcore.xifamp.g1p))
  let g2 = db((v(xcore.xifamp.d2p) - v(xcore.xifamp.d2n)) / (v(xcore.xifamp.g2p) - v(xcore.xifamp.g2n)))
  let g3 = db((v(if_p) - v(if_n)) / (v(xcore.xifamp.g3p) - v(xcore.xifamp.g3n)))
  let g50 = db((v(if_p) - v(if_n)) / v(mix))
  echo "g1_db = $&g1"
  echo "g2_db = $&g2"
  echo "g3_db = $&g3"
  echo "gain_50_db = $&g50"
end
.endc
.end
