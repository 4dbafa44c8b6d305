* dco_mc: both sides of the binary carries of bits 4 to 7, one transient, mismatch

* words 15 16 31 32 63 64 127 128 191 192 239 240, one every 5 ns from 40 ns (the first held from
* the start while the bias settles), each bit through 1 kohm with 100 ps edges
vw0 w0s 0 pwl(0 {vdd} 44.95n {vdd} 45.05n 0 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0 59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0 69.95n 0 70.05n {vdd} 74.95n {vdd} 75.05n 0 79.95n 0 80.05n {vdd} 84.95n {vdd} 85.05n 0 89.95n 0 90.05n {vdd} 94.95n {vdd} 95.05n 0)
vw1 w1s 0 pwl(0 {vdd} 44.95n {vdd} 45.05n 0 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0 59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0 69.95n 0 70.05n {vdd} 74.95n {vdd} 75.05n 0 79.95n 0 80.05n {vdd} 84.95n {vdd} 85.05n 0 89.95n 0 90.05n {vdd} 94.95n {vdd} 95.05n 0)
vw2 w2s 0 pwl(0 {vdd} 44.95n {vdd} 45.05n 0 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0 59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0 69.95n 0 70.05n {vdd} 74.95n {vdd} 75.05n 0 79.95n 0 80.05n {vdd} 84.95n {vdd} 85.05n 0 89.95n 0 90.05n {vdd} 94.95n {vdd} 95.05n 0)
vw3 w3s 0 pwl(0 {vdd} 44.95n {vdd} 45.05n 0 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0 59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0 69.95n 0 70.05n {vdd} 74.95n {vdd} 75.05n 0 79.95n 0 80.05n {vdd} 84.95n {vdd} 85.05n 0 89.95n 0 90.05n {vdd} 94.95n {vdd} 95.05n 0)
vw4 w4s 0 pwl(0 0 44.95n 0 45.05n {vdd} 54.95n {vdd} 55.05n 0 59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0 69.95n 0 70.05n {vdd} 74.95n {vdd} 75.05n 0 79.95n 0 80.05n {vdd} 84.95n {vdd} 85.05n 0 94.95n 0 95.05n {vdd})
vw5 w5s 0 pwl(0 0 54.95n 0 55.05n {vdd} 64.95n {vdd} 65.05n 0 69.95n 0 70.05n {vdd} 74.95n {vdd} 75.05n 0 79.95n 0 80.05n {vdd} 84.95n {vdd} 85.05n 0 89.95n 0 90.05n {vdd})
vw6 w6s 0 pwl(0 0 64.95n 0 65.05n {vdd} 74.95n {vdd} 75.05n 0 84.95n 0 85.05n {vdd})
vw7 w7s 0 pwl(0 0 74.95n 0 75.05n {vdd})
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
.save v(lo)

.control
tran 10p 100.5n 0 10p
write dco_mc.raw v(lo)
.endc
.end
