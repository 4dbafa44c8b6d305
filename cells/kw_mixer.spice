* kw_mixer: capacitive-transformer match and single-ended cascode dual-gate mixer

.subckt kw_mixer vdd vss rf_in rf_tank lo mix vbn_mix

* match: C1 over C2 taps the 50 ohm source up about 4x into the 7 nH tank, about +10 dB from
* the EMF to the gate at the centre, loaded Q near 7. Most of the tank capacitance is M_C, a PMOS
* in inversion (tox +-4 % with the MOS corner), so the MIM corner (+-10 %) moves the gain peak
* only 27 MHz (1.3 %) from bcs to wcs. C1 and C2 are kept: about 0.9 of their area, with M_C
* grown to re-centre (scratch .ac on the extracted cell), lowered the peak by 0.2 dB and left the
* bcs-wcs split at 27 MHz.
* C1's top plate on rf_tank and its bottom plate (Metal5, about 3 fF to the substrate) on rf_in,
* where C2 swamps it
xc1 rf_tank rf_in cap_cmim w=11.68u l=11.68u
xc2a rf_in vss cap_cmim w=14.26u l=14.26u
xc2b rf_in vss cap_cmim w=14.26u l=14.26u
* M_C: centred on the extracted cell, not on this schematic. Extracted devices carry
* pre_layout=0, which drops 0.6 fF/um of M_C's gate capacitance (0.547 to 0.430 pF at 60 x 3 um,
* tt), more than the 52 fF of wiring extraction adds on rf_tank. 66 fingers of 2.97 um (two rows
* of 33; 0.596 pF here, 0.468 pF extracted) give 9.72 / 9.43 / 9.34 dB at 2.00 GHz (MIM typ /
* bcs / wcs, tt, 27 C; peak 1.9995 GHz at typ) on the extracted kw_mixer of the commit that
* drew it (scratch .ac, LO held high); 60 x 3 um gave 8.48 / 6.85 / 9.54 dB extracted. 2.96 um
* balances bcs and wcs (9.38 / 9.41 dB); 2.97 um sits a little low for ss with bcs MIM, the
* receiver's weakest corner (9.01 dB against 8.92), at 0.07 dB to wcs. This schematic alone now
* peaks at 1.974 GHz (8.81 / 9.47 / 7.99 dB). l=0.25u and 3 um fingers keep its channel and gate
* resistance near 3 ohm (Q near 70 at 2 GHz). Its channel sits on vdd, so vdd's pad decoupling
* closes the tank.
xmc vdd rf_tank vdd vdd sg13_lv_pmos w=196.02u l=0.25u ng=66
* DC path for rf_in and the BAW's inner node, 52 kohm: 0.1 % of the source power; drawn as five
* 20 um units in series (the layout's fingers)
xr4a rf_in r4n1 vss rppd w=0.5u l=20u b=0
xr4b r4n1 r4n2 vss rppd w=0.5u l=20u b=0
xr4c r4n2 r4n3 vss rppd w=0.5u l=20u b=0
xr4d r4n3 r4n4 vss rppd w=0.5u l=20u b=0
xr4e r4n4 vss vss rppd w=0.5u l=20u b=0

* gate feed: C_blk 2 pF against about 80 fF of gate; R_b 40 kohm loads the 3 kohm tank by 7 %
xcblka gate rf_tank cap_cmim w=25.79u l=25.79u
xcblkb gate rf_tank cap_cmim w=25.79u l=25.79u
* (three 25.667 um units in series, as drawn)
xrba gate rbn1 vss rppd w=0.5u l=25.667u b=0
xrbb rbn1 rbn2 vss rppd w=0.5u l=25.667u b=0
xrbc rbn2 vg1 vss rppd w=0.5u l=25.667u b=0

* RF gm: 12 fingers of 2.5 um at about 4.5 uA/um, gm/Id near 16: 140 uA and 2.2 mS with lo high.
* The low density keeps gm/Id up at ss and -20 C, where the bias gives only 60 % of its current.
xm1 mid gate vss vss sg13_lv_nmos w=30u l=0.13u ng=12
* LO cascode: 10 um keeps mid near vdd - 0.6 V at ss and -20 C; a wider one couples more LO
xm2 mix lo mid vss sg13_lv_nmos w=10u l=0.13u ng=4

* load: 4.5 kohm, (1/pi) gm0 R_L near 3.1 (+9.9 dB). The LO ripple at mix grows with R_L in step
* with the IF; C_L (29 fF, bottom plate on vdd) with the drawn mix net (about 30 fF of wires and
* drains) and the stage-1 input behind R_f holds the mix pole near 500 MHz. 3.5 kohm left rx at
* ff, 1.08 V, 85 C at 8.77 mV and at ss, 1.08 V, 85 C at 9.93 mV on the drawn core; 4.5 kohm gave
* 10.64 and 14.85 mV (scratch rx decks, extracted), at 0.18 dB more IF droop at ss_cold (if_flat
* 2.96 dB there). C_L at 20 fF gave the droop back (2.90 dB) but let more LO through: 9.71 mV at
* ff, 1.08 V, 85 C. The drop (0.63 V at 140 uA) leaves M2 in triode at ff and 1.08 V, where the
* LO's high level sets mid near 0.45 V; a narrower M2 gave less (7.74 mV there), a wider one a
* little more (9.31 mV with 3.5 kohm)
xrl vdd mix vss rppd w=1u l=17.5u b=0
xcl mix vdd cap_cmim w=4.43u l=4.43u

* M1 replica: four M1 fingers at 10 uA each, the density that sets M1's 140 uA (M1's higher
* drain voltage gives the rest). One finger had 6.8 mV of threshold sigma against M1's 2.0 mV,
* about 11 % of M1's current; four give 3.4 mV. Drawn as two halves of two fingers either side
* of M1 with a dummy at each row end. The PMOS mirror is 1:4 so that xmn stays at 10 uA (the
* mixer's 200 uA budget: 140 + 10 + 40 uA)
xmn pd vbn_mix vss vss sg13_lv_nmos w=2u l=1u ng=1
xmp1 pd pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmp2 vg1 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xm1r vg1 vg1 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
* replica node AC ground at RF and IF, so R_b alone sets the gate's shunt loss; bottom plate on vss
xcdec vg1 vss cap_cmim w=26u l=26u
.ends kw_mixer
