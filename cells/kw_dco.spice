* kw_dco: three-stage current-starved ring DCO, 8-bit MOS-capacitor bank, LO buffers

.subckt kw_dco vdd vss w7 w6 w5 w4 w3 w2 w1 w0 lo lo_div vbn_dco

* ring supply: the ring runs between vh and vss, fed by 32 PMOS units. The amplifier holds a,
* where four more units feed R_1, at vh, so the ring draws I = 8 vh / R_1. A starved ring draws
* I = 3 C vh f, so f = 8 / (3 R_1 C): the thresholds drop out; the bank's capacitance still
* follows vdd. What is left is rppd's +-10 %, the supply and the bank's C-V. Where the ring cannot reach that rate (ss at 1.08 V) the
* loop saturates with vh near vdd and the devices set f.
* 6u/0.13u units (w/l 46): moderate inversion at 8 to 12 uA, so they stay near saturation
* with 0.12 V across them at ss and 1.08 V. The loop makes a's drop equal vh's, so the units' drain
* voltages match and short channels mirror well.
* eight groups of four: each group is one mismatch draw, as separate devices in layout would be
xps1 vh o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=4
xps2 vh o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=4
xps3 vh o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=4
xps4 vh o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=4
xps5 vh o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=4
xps6 vh o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=4
xps7 vh o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=4
xps8 vh o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=4
* reference: four separate units, so that their errors average against the eight source groups
* (one unit alone moved the whole curve by about 7 % rms under mismatch)
xpr1 a o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xpr2 a o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xpr3 a o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xpr4 a o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
* R_1 28 kohm (107.5 squares, 2 um wide) into the four units sets f at tt; tapped and vh divided
* at 0.6 to keep the NMOS pair's common mode between 0.45 V (ff, hot) and 0.6 V (ss, 1.08 V). The
* vh divider (480 squares) draws a share proportional to vh, so it only scales R_1.
xr1a a ah vss rppd w=2u l=86u b=0
xr1b ah vss vss rppd w=2u l=129u b=0
xrda vh vhh vss rppd w=0.5u l=96u b=0
xrdb vhh vss vss rppd w=0.5u l=144u b=0
* amplifier: a on the mirror side, vh on the output side, o the one slow node (37 gates, about
* 0.5 pF). The ring's own current rises with vh (positive feedback through vh), so the loop
* gain is the difference of the two paths: with a 2.5 uA tail and 0.6 pF on o the loop took
* over 60 ns to settle, with 5 uA and no added capacitance it settles within 25 ns.
xnt t vbn_dco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2
xni1 dn ah t vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xni2 o vhh t vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xpl1 dn dn vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xpl2 o dn vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
* start-up: about 10 nA, so that o cannot rest at vdd with the loop dead
xnpd o vbn_dco vss vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1
* start-up kick: while vh is below about 0.35 V the amplifier's inputs sit under its pair's
* threshold and o drifts on xnpd alone (0.65 us after a 0.2 us ramp at ss_cold). A skewed
* inverter on vh (strong NMOS, weak PMOS: trip near 0.35 V) then pulls o down hard; it is off
* once vh is up (0.77 V or more in regulation), so it adds no offset to the loop
xkp kick vh vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1
xkn kick vh vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xko o kick vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
* reservoir under the ring
xres vh vss cap_cmim w=20u l=20u

* ring: 6u/3u, each PMOS in its own well at vh
xp1 ring2 ring1 vh vh sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xn1 ring2 ring1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xp2 ring3 ring2 vh vh sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xn2 ring3 ring2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xp3 ring1 ring3 vh vh sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xn3 ring1 ring3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* bank: PMOS gate capacitors on the ring nodes. Each bit's inverter (switches xsp, xsn) ties the
* capacitor's channel to vdd while the bit is low (inverted wherever the ring node is below
* vdd - |Vtp|: the whole swing at 1.32 V, its lower part at 1.08 V) and to vss while it is high
* (never inverted), so the frequency rises with the word and no node floats. The bank is 0.85x
* the weights first trimmed on a ring swinging from vdd down, where the bits were inverted over
* only part of the swing, which keeps f_max/f_min near 1.5 at 1.32 V. Bits 3 to 7 are split over the three
* nodes, three separate devices whose errors average (m copies would share one draw).
* bit 0 to 2: minimum width, weight set by length
xsp0 x0 w0 vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
xsn0 x0 w0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcap0 x0 ring1 x0 vdd sg13_lv_pmos w=0.15u l=0.29u ng=1 m=1
xsp1 x1 w1 vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
xsn1 x1 w1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcap1 x1 ring2 x1 vdd sg13_lv_pmos w=0.15u l=0.52u ng=1 m=1
xsp2 x2 w2 vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
xsn2 x2 w2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcap2 x2 ring3 x2 vdd sg13_lv_pmos w=0.15u l=1.04u ng=1 m=1
* bit 3
xsp3 x3 w3 vdd vdd sg13_lv_pmos w=0.67u l=0.13u ng=1 m=1
xsn3 x3 w3 vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 m=1
xcap3a x3 ring1 x3 vdd sg13_lv_pmos w=0.15u l=0.66u ng=1 m=1
xcap3b x3 ring2 x3 vdd sg13_lv_pmos w=0.15u l=0.66u ng=1 m=1
xcap3c x3 ring3 x3 vdd sg13_lv_pmos w=0.15u l=0.66u ng=1 m=1
* bit 4
xsp4 x4 w4 vdd vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 m=1
xsn4 x4 w4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xcap4a x4 ring1 x4 vdd sg13_lv_pmos w=0.23u l=0.82u ng=1 m=1
xcap4b x4 ring2 x4 vdd sg13_lv_pmos w=0.23u l=0.82u ng=1 m=1
xcap4c x4 ring3 x4 vdd sg13_lv_pmos w=0.23u l=0.82u ng=1 m=1
* bit 5
xsp5 x5 w5 vdd vdd sg13_lv_pmos w=2.49u l=0.13u ng=1 m=1
xsn5 x5 w5 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 m=1
xcap5a x5 ring1 x5 vdd sg13_lv_pmos w=0.44u l=0.82u ng=1 m=1
xcap5b x5 ring2 x5 vdd sg13_lv_pmos w=0.44u l=0.82u ng=1 m=1
xcap5c x5 ring3 x5 vdd sg13_lv_pmos w=0.44u l=0.82u ng=1 m=1
* bit 6
xsp6 x6 w6 vdd vdd sg13_lv_pmos w=4.94u l=0.13u ng=1 m=1
xsn6 x6 w6 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 m=1
xcap6a x6 ring1 x6 vdd sg13_lv_pmos w=0.89u l=0.8u ng=1 m=1
xcap6b x6 ring2 x6 vdd sg13_lv_pmos w=0.89u l=0.8u ng=1 m=1
xcap6c x6 ring3 x6 vdd sg13_lv_pmos w=0.89u l=0.8u ng=1 m=1
* bit 7
xsp7 x7 w7 vdd vdd sg13_lv_pmos w=9.86u l=0.13u ng=1 m=1
xsn7 x7 w7 vss vss sg13_lv_nmos w=3.29u l=0.13u ng=1 m=1
xcap7a x7 ring1 x7 vdd sg13_lv_pmos w=1.77u l=0.8u ng=1 m=1
xcap7b x7 ring2 x7 vdd sg13_lv_pmos w=1.77u l=0.8u ng=1 m=1
xcap7c x7 ring3 x7 vdd sg13_lv_pmos w=1.77u l=0.8u ng=1 m=1

* LO buffer: the ring swings between vss and vh, so the first inverter is AC-coupled and
* self-biased at its trip point (100 kohm against 37 fF: 4 ns, long against the period)
xcc ring3 ai cap_cmim w=5u l=5u
xrf ai la vss rppd w=0.5u l=100u b=0
* 2u/1u: at 1u/0.5u the chain left lo swinging only 0.25 to 0.68 V at ss_cold near 2 GHz
xpa la ai vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xna la ai vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* fan-out of about three into the mixer's cascode gate and about 20 fF of wire
xpb lo la vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xnb lo la vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* divider buffer, its own branch from ai so that the divider's input does not load lo or la.
* la, which drives 9u of lo buffer, swings only 0.24 to 0.84 V at 2.6 GHz (ss, 1.08 V, 85 C, bcs);
* a buffer behind it left lo_div below 0.75 V above 2 GHz there and the divider stopped. From ai
* it swings rail to rail up to the DCO's top rate: 2u/1u, the same ratio (and trip point) as xpa/xna,
* so ai's self-bias suits it; 4u/2u at fan-out three into 8 fF of wire and the input gate's 2u.
* ai's extra 3u of gate lowers the ring's rate by about 2 % through xcc and slows ai and la, so lo
* loses its top at ss and 1.08 V: rx at ss, 1.08 V, 85 C, bcs misses 10 mV (design notes).
xpc ld ai vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xnc ld ai vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpd lo_div ld vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xnd lo_div ld vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* wire loads
xw1 ring1 vss cparasitic c=2f
xw2 ring2 vss cparasitic c=2f
xw3 ring3 vss cparasitic c=2f
xwla la vss cparasitic c=2f
xwai ai vss cparasitic c=1f
.ends kw_dco
