* kw_mixer: capacitive-transformer match and single-ended cascode dual-gate mixer

.subckt kw_mixer vdd vss rf_in rf_tank lo mix vbn_mix

* match: C1 over C2 taps the 50 ohm source up about 4x into the 7 nH tank, about +10 dB from
* the EMF to the gate at the centre, loaded Q near 7. Most of the tank capacitance is M_C, a PMOS
* in inversion (tox +-4 % with the MOS corner), so the MIM corner (+-10 %) moves the tank by about
* 2 % instead of 5 %: 8.9 to 10.2 dB over the MIM and MOS corners (scratch .ac, LO held high).
* C1 and C2 at 0.44 of their first area centre it a little low, which helps ss and bcs, where the
* chain's gain is least, and costs as much at ff with wcs MIM, where it is greatest.
xc1 rf_in rf_tank cap_cmim w=11.68u l=11.68u
xc2a rf_in vss cap_cmim w=14.26u l=14.26u
xc2b rf_in vss cap_cmim w=14.26u l=14.26u
* M_C: about 0.55 pF; l=0.25u and 3 um fingers keep its channel and gate resistance near 3 ohm
* (Q near 70 at 2 GHz). Its channel sits on vdd, so vdd's pad decoupling closes the tank.
xmc vdd rf_tank vdd vdd sg13_lv_pmos w=180u l=0.25u ng=60
* DC path for rf_in and the BAW's inner node, 52 kohm: 0.1 % of the source power
xr4 rf_in vss vss rppd w=0.5u l=100u b=0
xwin rf_in vss cparasitic c=20f

* gate feed: C_blk 2 pF against about 80 fF of gate; R_b 40 kohm loads the 3 kohm tank by 7 %
xcblka gate rf_tank cap_cmim w=25.79u l=25.79u
xcblkb gate rf_tank cap_cmim w=25.79u l=25.79u
xrb gate vg1 vss rppd w=0.5u l=77u b=0
xwg gate vss cparasitic c=20f
* MIM bottom plates (Metal5, MINUS) on rf_tank: C1 and C_blk, 7 aF/um^2; C2's sit on vss
xwbp rf_tank vss cparasitic c=10.2f

* RF gm: 12 fingers of 2.5 um at about 4.5 uA/um, gm/Id near 16: 140 uA and 2.2 mS with lo high.
* The low density keeps gm/Id up at ss and -20 C, where the bias gives only 60 % of its current.
xm1 mid gate vss vss sg13_lv_nmos w=30u l=0.13u ng=12
xwm mid vss cparasitic c=5f
* LO cascode: 10 um keeps mid near vdd - 0.6 V at ss and -20 C; a wider one couples more LO
xm2 mix lo mid vss sg13_lv_nmos w=10u l=0.13u ng=4

* load: 3.5 kohm, (1/pi) gm0 R_L near 2.4 (+7.8 dB). The LO ripple at mix grows with R_L in step
* with the IF; C_L (59 fF, bottom plate on vdd) holds the mix pole near 500 MHz.
xrl vdd mix vss rppd w=1u l=13.5u b=0
xcl mix vdd cap_cmim w=6.27u l=6.27u
xwx mix vss cparasitic c=10f

* M1 replica: one unit from vbn_mix turned round by a PMOS mirror, 10 uA into one M1 finger
xmn pd vbn_mix vss vss sg13_lv_nmos w=2u l=1u ng=1
xmp1 pd pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmp2 vg1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xm1r vg1 vg1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
* replica node AC ground at RF and IF, so R_b alone sets the gate's shunt loss; bottom plate on vss
xcdec vg1 vss cap_cmim w=26u l=26u
.ends kw_mixer
