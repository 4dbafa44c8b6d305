* dco_sweep: kw_dco tuning curve, all 256 words in one transient, real loads

* word: a binary count, one word every 3 ns from 300 ns (bit k toggles every 2^k words), each
* bit through 1 kohm with 100 ps edges. The first 300 ns let the bias and the ring's supply loop
* settle: where the loop runs near its limit (ss at 1.08 V) its start from the operating point
* creeps for a few hundred ns, and a 40 ns start read word 0 up to 100 MHz low
vw0 w0s 0 pulse(0 {vdd} 302.95n 100p 100p 2.9n 6n)
vw1 w1s 0 pulse(0 {vdd} 305.95n 100p 100p 5.9n 12n)
vw2 w2s 0 pulse(0 {vdd} 311.95n 100p 100p 11.9n 24n)
vw3 w3s 0 pulse(0 {vdd} 323.95n 100p 100p 23.9n 48n)
vw4 w4s 0 pulse(0 {vdd} 347.95n 100p 100p 47.9n 96n)
vw5 w5s 0 pulse(0 {vdd} 395.95n 100p 100p 95.9n 192n)
vw6 w6s 0 pulse(0 {vdd} 491.95n 100p 100p 191.9n 384n)
vw7 w7s 0 pulse(0 {vdd} 683.95n 100p 100p 383.9n 768n)
rw0 w0s w0 1k
rw1 w1s w1 1k
rw2 w2s w2 1k
rw3 w3s w3 1k
rw4 w4s w4 1k
rw5 w5s w5 1k
rw6 w6s w6 1k
rw7 w7s w7 1k
* div_en rises at 5 ns: the divider's dynamic nodes have no DC solution while it runs, so the
* operating point is taken with it at rest
vdiv_en div_ens 0 pwl(0 0 5n 0 5.1n {vdd})
rdiv_en div_ens div_en 1k

vdd vdd 0 {vdd}
xbias vdd 0 vbn_mix vbn_if vbn_det vbn_dco kw_bias
xdco vdd 0 w7 w6 w5 w4 w3 w2 w1 w0 lo lo_div vbn_dco kw_dco
xdiv vdd 0 lo_div div_en div_out kw_div16
xload div_outb div_out vdd 0 sg13g2_inv_1

* LO load: the mixer's schematic, its RF ports through the bench front end with the EMF at zero
* (the drawn core is a listed cell, so the deck brings the mixer's own file; the trims of the
* receiver benches drive the extracted kw_core)
xmix vdd 0 rf_in rf_tank lo mix vbn_mix kw_mixer
xfe emf rf_in rf_tank 0 kw_front_end
vemf emf 0 0

* wire loads as in kw_rx
xclo lo 0 cparasitic c=20f
xclo_div lo_div 0 cparasitic c=8f
xcvbn_dco vbn_dco 0 cparasitic c=10f
xcvbn_mix vbn_mix 0 cparasitic c=10f

.include benches/front_end.spice
.include cells/kw_mixer.spice
.include sg13g2_stdcell.spice

.ic v(xdco.ring1)=0
.options method=gear reltol=1e-4 itl1=1000
* div_out is read too: its rising edges after 300 ns against lo's / 16 (meas.tuning)
.save v(lo) v(vdd) v(div_out)

.control
tran 10p 1069n 0 10p
write dco_sweep.raw v(lo) v(div_out) v(vdd)
let vword = v(vdd)[0]

* div_en pair at word 128: divider on, then off, each after its own settling
alter @vw7[pulse] = [ 0 $&vword 0 100p 100p 1u 2u ]
alter @vw6[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vw5[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vw4[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vw3[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vw2[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vw1[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vw0[pulse] = [ 0 0 0 100p 100p 1u 2u ]
tran 10p 30n 0 10p
write dco_div_on.raw v(lo)
alter @vdiv_en[pwl] = [ 0 0 1u 0 ]
tran 10p 30n 0 10p
write dco_div_off.raw v(lo)
.endc
.end
