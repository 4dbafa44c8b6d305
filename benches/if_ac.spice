* if_ac: IF gain from an AC current into mix to if_p - if_n, mixer attached, lo held high
* kw_core alone is a listed cell in signoff/kw_core.toml: the deck brings the bias schematic itself
* (signoff drops that copy where kw_bias is listed), and the core's own file for a configuration
* that lists its blocks instead. Stage gains come from the 50 MHz point's raw file through
* meas.corenet, which names the inner nets as the netlist has them (flat once extracted).
.include benches/front_end.spice
.include cells/kw_bias.spice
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

* every node at 50 MHz, for the stage gains (g1_db ... gain_50_db, printed by the post script)
ac lin 1 50meg 50meg
if length(frequency) = 1
  write if_ac_50.raw all
end
.endc
.end
