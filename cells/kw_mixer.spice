* kw_mixer: capacitive-transformer match and single-ended cascode dual-gate mixer

.subckt kw_mixer vdd vss rf_in rf_tank lo mix vbn_mix

* match: C1 over C2 taps the 50 ohm source up about 4x into the 7 nH tank, about +9 dB
* from the EMF to the gate; a loaded Q near 6 keeps the cap corners within 2 dB of it.
* Centred 1.5 % high at tt, so that the wcs corners (cap +10 %), where the gain is lowest, lose least.
xc1 rf_in rf_tank cap_cmim w=24.82u l=24.82u
xc2 rf_in vss cap_cmim w=44.02u l=44.02u
* DC path for rf_in and the BAW's inner node, 52 kohm: 0.1 % of the source power
xr4 rf_in vss vss rppd w=0.5u l=100u b=0
xwin rf_in vss cparasitic c=20f

* gate feed: C_blk 2 pF against about 80 fF of gate; R_b 40 kohm loads the 3 kohm tank by 7 %
xcblk rf_tank gate cap_cmim w=36.5u l=36.5u
xrb gate vg1 vss rppd w=0.5u l=77u b=0
xwg gate vss cparasitic c=20f

* RF gm: 12 fingers of 2.5 um at about 4.5 uA/um, gm/Id near 16: 140 uA and 2.2 mS with lo high.
* The low density keeps gm/Id up at ss and -20 C, where the bias gives only 60 % of its current.
xm1 mid gate vss vss sg13_lv_nmos w=30u l=0.13u ng=12
xwm mid vss cparasitic c=5f
* LO cascode: 10 um keeps mid near vdd - 0.6 V at ss and -20 C; a wider one couples more LO
xm2 mix lo mid vss sg13_lv_nmos w=10u l=0.13u ng=4

* load: 2.5 kohm, (1/pi) gm0 R_L = 1.8 (+5 dB). A larger R_L raises the LO ripple at mix in step
* with the IF, and the LO filter can take out only so much of it (design notes).
* C_L (96 fF) puts the mix pole near 500 MHz.
xrl vdd mix vss rppd w=1u l=9.5u b=0
xcl mix vdd cap_cmim w=8u l=8u
xwx mix vss cparasitic c=10f

* M1 replica: one unit from vbn_mix turned round by a PMOS mirror, 10 uA into one M1 finger
xmn pd vbn_mix vss vss sg13_lv_nmos w=2u l=1u ng=1
xmp1 pd pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmp2 vg1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xm1r vg1 vg1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
* replica node AC ground at RF and IF, so R_b alone sets the gate's shunt loss
xcdec vg1 vss cap_cmim w=26u l=26u
.ends kw_mixer
