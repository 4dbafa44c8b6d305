* kw_dco: three-stage current-starved ring DCO, 8-bit MOS-capacitor bank, LO buffers

.subckt kw_dco vdd vss w7 w6 w5 w4 w3 w2 w1 w0 lo lo_div vbn_dco

* starving sink: 32 units from vbn_dco (about 395 uA at tt) under the whole ring. The ring sits
* between vdd and vl and runs where it draws exactly this current, so f follows I / C.
xns sn vbn_dco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=32
* cascode: keeps vl's swing off the mirror's drain. Without it the sink's Cgd kicked vbn_dco at
* every word change and the frequency then crept by tens of MHz over 10 ns. 4u wide so that it
* drops little at ss/1.08 V, where the sink is not saturated (vl about 0.11 V) and every 10 mV
* of vl is ring overdrive lost
xnk vl vbc sn vss sg13_lv_nmos w=4u l=0.5u ng=1 m=32
* cascode gate: one unit's current, turned round by a PMOS pair, into three units in series
xmb pb vbn_dco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xmp1 pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xmp2 vbc pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xmk1 vbc vbc k1 vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xmk2 k1 vbc k2 vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xmk3 k2 vbc vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* reservoir across the ring supply, small enough to settle within a nanosecond of a word change
xres vdd vl cap_cmim w=10u l=10u

* ring: strong inverters (6u/3u), so that the sink and not the devices sets the frequency
* wherever the ring can be starved; at ss/1.08 V it cannot, and there the devices' width sets
* f. At 3u/1.5u the ring spread 1.43x between ss_hot 1.08 V and ff_hot 1.08 V (word 128),
* more than the bank could cover; at 6u/3u the spread is 1.29x (7.5u/3.75u: 1.22x, but its own
* capacitance then pulls every corner below 2.0 GHz)
xp1 ring2 ring1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xn1 ring2 ring1 vl vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xp2 ring3 ring2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xn2 ring3 ring2 vl vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xp3 ring1 ring3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xn3 ring1 ring3 vl vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* bank: PMOS gate capacitors on the ring nodes. Each bit's inverter (switches xsp, xsn) ties the
* capacitor's channel to vdd while the bit is low (inverted over the low part of the swing) and
* to vss while it is high (never inverted), so the frequency rises with the word and no node
* floats. Weights start from single-bit runs (about 24 LSB per um^2 of gate at l = 0.8u) and were
* trimmed on dco_sweep and dco_mc runs. The carries move with the corner, because the short
* length-sized bits 0 to 2 and the longer bits 3 to 7 have different C-V shapes: with bit 6 at
* 1.03u its carries were +1 to +2 LSB at ss/1.08 V and -1.1 LSB at ff_hot/1.32 V, hence 1.046u,
* and bit 7 at 2.08u keeps its own carry positive at ff_hot. Bits 3 to 7 are split over the three
* nodes, three separate devices whose errors average (m copies would share one draw).
* bit 0 to 2: minimum width, weight set by length
xsp0 x0 w0 vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
xsn0 x0 w0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcap0 x0 ring1 x0 vdd sg13_lv_pmos w=0.15u l=0.31u ng=1 m=1
xsp1 x1 w1 vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
xsn1 x1 w1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcap1 x1 ring2 x1 vdd sg13_lv_pmos w=0.15u l=0.6u ng=1 m=1
xsp2 x2 w2 vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
xsn2 x2 w2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcap2 x2 ring3 x2 vdd sg13_lv_pmos w=0.15u l=1.35u ng=1 m=1
* bit 3
xsp3 x3 w3 vdd vdd sg13_lv_pmos w=0.67u l=0.13u ng=1 m=1
xsn3 x3 w3 vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 m=1
xcap3a x3 ring1 x3 vdd sg13_lv_pmos w=0.15u l=0.74u ng=1 m=1
xcap3b x3 ring2 x3 vdd sg13_lv_pmos w=0.15u l=0.74u ng=1 m=1
xcap3c x3 ring3 x3 vdd sg13_lv_pmos w=0.15u l=0.74u ng=1 m=1
* bit 4
xsp4 x4 w4 vdd vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 m=1
xsn4 x4 w4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xcap4a x4 ring1 x4 vdd sg13_lv_pmos w=0.26u l=0.82u ng=1 m=1
xcap4b x4 ring2 x4 vdd sg13_lv_pmos w=0.26u l=0.82u ng=1 m=1
xcap4c x4 ring3 x4 vdd sg13_lv_pmos w=0.26u l=0.82u ng=1 m=1
* bit 5
xsp5 x5 w5 vdd vdd sg13_lv_pmos w=2.49u l=0.13u ng=1 m=1
xsn5 x5 w5 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 m=1
xcap5a x5 ring1 x5 vdd sg13_lv_pmos w=0.51u l=0.82u ng=1 m=1
xcap5b x5 ring2 x5 vdd sg13_lv_pmos w=0.51u l=0.82u ng=1 m=1
xcap5c x5 ring3 x5 vdd sg13_lv_pmos w=0.51u l=0.82u ng=1 m=1
* bit 6
xsp6 x6 w6 vdd vdd sg13_lv_pmos w=4.94u l=0.13u ng=1 m=1
xsn6 x6 w6 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 m=1
xcap6a x6 ring1 x6 vdd sg13_lv_pmos w=1.046u l=0.8u ng=1 m=1
xcap6b x6 ring2 x6 vdd sg13_lv_pmos w=1.046u l=0.8u ng=1 m=1
xcap6c x6 ring3 x6 vdd sg13_lv_pmos w=1.046u l=0.8u ng=1 m=1
* bit 7
xsp7 x7 w7 vdd vdd sg13_lv_pmos w=9.86u l=0.13u ng=1 m=1
xsn7 x7 w7 vss vss sg13_lv_nmos w=3.29u l=0.13u ng=1 m=1
xcap7a x7 ring1 x7 vdd sg13_lv_pmos w=2.08u l=0.8u ng=1 m=1
xcap7b x7 ring2 x7 vdd sg13_lv_pmos w=2.08u l=0.8u ng=1 m=1
xcap7c x7 ring3 x7 vdd sg13_lv_pmos w=2.08u l=0.8u ng=1 m=1

* LO buffer: the ring swings between vl and vdd, so the first inverter is AC-coupled and
* self-biased at its trip point (100 kohm against 37 fF: 4 ns, long against the period)
xcc ring3 ai cap_cmim w=5u l=5u
xrf ai la vss rppd w=0.5u l=100u b=0
* 2u/1u: at 1u/0.5u the chain left lo swinging only 0.25 to 0.68 V at ss_cold near 2 GHz
xpa la ai vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xna la ai vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* fan-out of about three into the mixer's cascode gate and about 20 fF of wire
xpb lo la vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xnb lo la vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* divider buffer, a separate branch so the divider's load stays off lo
xpc ld la vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xnc ld la vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpd lo_div ld vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnd lo_div ld vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* wire loads
xw1 ring1 vss cparasitic c=2f
xw2 ring2 vss cparasitic c=2f
xw3 ring3 vss cparasitic c=2f
xwla la vss cparasitic c=2f
xwai ai vss cparasitic c=1f
.ends kw_dco
