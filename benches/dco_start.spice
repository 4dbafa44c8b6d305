* dco_start: kw_bias and kw_dco from a 0.2 us supply ramp, word 128, divider off; then a current step into vh

* supply from 0 V over 0.2 us (uic); the word's MSB and div_en follow as CMOS levels through 1 kohm
vsup vdd 0 dc {vdd} pwl(0 0 0.2u {vdd})
rw7 vdd w7 1k
rw6 0 w6 1k
rw5 0 w5 1k
rw4 0 w4 1k
rw3 0 w3 1k
rw2 0 w2 1k
rw1 0 w1 1k
rw0 0 w0 1k
rdiv_en 0 div_en 1k

xbias vdd 0 vbn_mix vbn_if vbn_det vbn_dco kw_bias
xdco vdd 0 w7 w6 w5 w4 w3 w2 w1 w0 lo lo_div vbn_dco kw_dco
xdiv vdd 0 lo_div div_en div_out kw_div16
xload div_outb div_out vdd 0 sg13g2_inv_1

* LO load: the mixer's schematic with the bench front end at zero EMF, as in the trims
xmix vdd 0 rf_in rf_tank lo mix vbn_mix kw_mixer
xfe emf rf_in rf_tank 0 kw_front_end
vemf emf 0 0

* wire loads as in kw_rx
xclo lo 0 cparasitic c=20f
xclo_div lo_div 0 cparasitic c=8f
xcvbn_dco vbn_dco 0 cparasitic c=10f
xcvbn_mix vbn_mix 0 cparasitic c=10f

* step into vh once the loop has settled: 2.5 uA, about 1 % of the ring's 260 uA at tt
istep 0 xdco.vh pwl(0 0 {tstep} 0 {tstep + 1n} 2.5u)

.include benches/front_end.spice
.include cells/kw_mixer.spice
.include sg13g2_stdcell.spice

.param tstep = 1.1u
.options method=gear reltol=1e-4 itl1=1000
.save v(vdd) v(xdco.vh) v(xdco.o) v(xdco.ah) v(xdco.vhh) v(xdco.ring1) i(vsup)

.control
tran 20p 1.25u 0 20p uic
write dco_start.raw v(vdd) v(xdco.vh) v(xdco.o) v(xdco.ah) v(xdco.vhh) v(xdco.ring1) i(vsup)
.endc
.end
