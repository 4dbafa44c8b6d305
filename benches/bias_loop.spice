* bias_loop: DC loop gain of kw_bias's beta-multiplier loop
*
* kw_bias_open is kw_bias with its loop cut between M1's diode node (vg, the sense side) and
* M2's gate (vg2). A 1 MH inductor closes the loop at DC (same operating point as kw_bias) and
* opens it at AC; a 1 F capacitor injects the test signal at vg2. Loop gain = v(vg) / v(vg2)
* at 1 kHz (the loop is positive feedback: the ratio is positive and must stay below 1).
* The inductor is a DC short, so the cut copy's operating point is kw_bias's own; it is checked
* to be live (the mixer net's mirror current above 5 uA) before the gain is read. A closed
* kw_bias beside it (the cell as the receiver instantiates it) must be live too; its current is
* logged beside the cut copy's (equal without mismatch; they are separate mismatch draws).
* Loads: the blocks' mirror gates, modelled by unit devices on each bias net.

vsup vdd 0 {vdd}

* loop cut here
xopen vdd 0 om oi od oc vg vg2 kw_bias_open
lbrk vg vg2 1meg
cinj vg2 inj 1
vinj inj 0 dc 0 ac 1

* closed copy
xref vdd 0 rm ri rd rc kw_bias

* receiver-like loads: two unit mirror gates a net (drains to vdd through 0 V meters)
.subckt kw_bias_load vdd vss bn i
xl1 i  bn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xl2 vdd bn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends kw_bias_load
vmo vdd imo dc 0
vmr vdd imr dc 0
xlo1 vdd 0 om imo kw_bias_load
xlo2 vdd 0 oi vdd kw_bias_load
xlo3 vdd 0 od vdd kw_bias_load
xlo4 vdd 0 oc vdd kw_bias_load
xlr1 vdd 0 rm imr kw_bias_load
xlr2 vdd 0 ri vdd kw_bias_load
xlr3 vdd 0 rd vdd kw_bias_load
xlr4 vdd 0 rc vdd kw_bias_load

.control
op
let iopen = i(vmo)
let iref = i(vmr)
echo bias_loop: mixer net mirror current, cut copy $&iopen A, closed copy $&iref A
if (iopen < 5e-6) | (iref < 5e-6)
  echo bias_loop: the operating point is not live, no figure
  quit 1
end
ac lin 1 1k 1k
let lg = mag(v(vg) / v(vg2))
let ph = 180 / pi * ph(v(vg) / v(vg2))
echo bias_loop: phase $&ph deg
echo "loop_gain = $&lg"
.endc
.end
