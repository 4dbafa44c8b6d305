* konari-wake bench front end: 50 ohm source, BAW, bond wires and pads, off-chip inductor
* The source EMF drives emf; rf_in and rf_tank are the chip's pad nodes.

.subckt kw_front_end emf rf_in rf_tank vss
rsrc emf src 50

* BAW, mBVD: Q 500 at fs 2.000 GHz, fp about 2.052 GHz
lm src baw_m1 120.2n
cm baw_m1 baw_m2 52.69f
rm baw_m2 baw_out 3.02
c0 src baw_c0 1.0p
r0 baw_c0 baw_out 0.5

* rf_in: bond wire, then the pad
lbond_in baw_out rf_in 1n
cpad_in rf_in vss 100f

* rf_tank: pad, bond wire, 6 nH of Q 30 at 2 GHz to board ground
cpad_tank rf_tank vss 100f
lbond_tank rf_tank tank_b 1n
ltank tank_b tank_r 6n
rtank tank_r vss 2.51
.ends kw_front_end
