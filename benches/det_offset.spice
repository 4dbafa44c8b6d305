* det_offset: bb_out - bb_ref with no signal, kw_core as if_ac holds it
.include benches/front_end.spice
.include cells/kw_bias.spice
.include cells/kw_core.spice

vdd vdd 0 {vdd}
xbias vdd 0 vbn_mix vbn_if vbn_det vbn_dco kw_bias
xcore vdd 0 rf_in rf_tank lo settle mix if_p if_n bb_out bb_ref vbn_mix vbn_if vbn_det kw_core

* source quiet
vemf emf 0 0
xfe emf rf_in rf_tank 0 kw_front_end

* lo held high by an LO-sized kit inverter; settle low through 1 kohm
vlo lo_in 0 0
rlo lo_in lo_a 1k
xlo lo lo_a vdd 0 sg13g2_inv_8
vset set_in 0 0
rset set_in settle 1k

* detector outputs loaded by kit inputs
xlb1 nc1 bb_out vdd 0 sg13g2_inv_1
xlb2 nc2 bb_ref vdd 0 sg13g2_inv_1

.control
op
let offset = (v(bb_out) - v(bb_ref)) * 1e3
let ifoff = (v(if_p) - v(if_n)) * 1e3
let bbref = v(bb_ref)
set offset_v = $&offset
set ifoff_v = $&ifoff
echo det_offset: bb_ref $&bbref V at the operating point

* A point that ngspice reached by its transient fallback need not be a DC solution: a 100 ns
* transient from it must hold bb_out - bb_ref within 10 uV, or no figure is printed.
tran 1n 100n
let dif = (v(bb_out) - v(bb_ref)) * 1e3
let n = length(dif)
let drift = abs(dif[n-1] - $offset_v)
echo det_offset: bb_out - bb_ref moves $&drift mV in 100 ns from the operating point
if drift > 0.01
  echo det_offset: the operating point is not settled, no figure
  quit 1
end
echo "if3_offset_mv = $ifoff_v"
echo "offset_mv = $offset_v"
.endc
.end
