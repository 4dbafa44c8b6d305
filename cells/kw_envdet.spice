* kw_envdet: Meyer envelope detector with a matched reference half

.subckt kw_envdet vdd vss if_p if_n bb_out bb_ref vbn_det

* every MIM has its bottom plate (Metal5, MINUS) on vss

* AC coupling: the pair rectifies any difference of if_p and if_n, so stage 3's output offset
* (sigma about 24 mV under mismatch) and the slow differential tail that opening settle leaves in
* the chain would both move bb_out. C_ac 500 fF with R_h 127 kohm to vref puts a 2.5 MHz corner
* ahead of the pair (0.07 dB at 20 MHz). On the drawn core the tail after settle (the LO rectified
* at the stage-1 gate) relaxes with the couplings' 90 ns; a 5 MHz corner (250 fF) passed half as
* much of it but cost 1 dB of baseband step (design notes). R_h is the larger part of the signal
* cost, about 0.3 dB of load on stage 3; C_ac against about 20 fF behind it another 0.3 dB.
* Bottom plates (Metal5, MINUS) on ap and an (in the extraction).
xacp if_p ap cap_cmim w=18.26u l=18.26u
xacn if_n an cap_cmim w=18.26u l=18.26u
* R_h as seven 35 um units in series, as drawn
xrhpa ap rhpn1 vss rppd w=0.5u l=35u b=0
xrhpb rhpn1 rhpn2 vss rppd w=0.5u l=35u b=0
xrhpc rhpn2 rhpn3 vss rppd w=0.5u l=35u b=0
xrhpd rhpn3 rhpn4 vss rppd w=0.5u l=35u b=0
xrhpe rhpn4 rhpn5 vss rppd w=0.5u l=35u b=0
xrhpf rhpn5 rhpn6 vss rppd w=0.5u l=35u b=0
xrhpg rhpn6 vref vss rppd w=0.5u l=35u b=0
xrhna an rhnn1 vss rppd w=0.5u l=35u b=0
xrhnb rhnn1 rhnn2 vss rppd w=0.5u l=35u b=0
xrhnc rhnn2 rhnn3 vss rppd w=0.5u l=35u b=0
xrhnd rhnn3 rhnn4 vss rppd w=0.5u l=35u b=0
xrhne rhnn4 rhnn5 vss rppd w=0.5u l=35u b=0
xrhnf rhnn5 rhnn6 vss rppd w=0.5u l=35u b=0
xrhng rhnn6 vref vss rppd w=0.5u l=35u b=0

* LO filter ahead of the pair: 30 kohm into 15 fF and the pair's gate, near 210 MHz. The pair
* rectifies whatever LO leaks through the IF stages (their gain at 1.95 GHz is near 0 dB); 19 dB
* less of it keeps that out of bb_out's baseline. The high R keeps the load on if_p and if_n to
* about 10 fF more at 100 MHz: 10 kohm into 50 fF cost 1.2 dB of IF flatness at ss_cold
* (three 19.2333 um units in series, as drawn)
xflpa ap flpn1 vss rppd w=0.5u l=19.2333u b=0
xflpb flpn1 flpn2 vss rppd w=0.5u l=19.2333u b=0
xflpc flpn2 gp vss rppd w=0.5u l=19.2333u b=0
xflna an flnn1 vss rppd w=0.5u l=19.2333u b=0
xflnb flnn1 flnn2 vss rppd w=0.5u l=19.2333u b=0
xflnc flnn2 gn vss rppd w=0.5u l=19.2333u b=0
* 4 fF of MIM plus about 19 fF of the follower's gate (Cgb and the drain overlap; Cgs is
* bootstrapped by the source). Less cap here is less load on if_p through C_ac: with 15 fF and
* 6u/0.3u followers if_ac gave 2.77 dB at ss_cold, with 4 fF and 12u/0.6u 2.76 dB
xfcp gp vss cap_cmim w=1.6u l=1.6u
xfcn gn vss cap_cmim w=1.6u l=1.6u

* detector: W/L 20 at 1.25 uA a side keeps the pair at inversion level near 0.1 (n about 1.35).
* 12u/0.6u: the offset bb_out - bb_ref is the four followers' threshold mismatch; at 6u/0.3u
* it spread with sigma 2.9 mV (det_offset, 8 samples a corner, schematic), four times the area
* halves it
xmp vdd gp bb_out vss sg13_lv_nmos w=12u l=0.6u ng=2
xmn vdd gn bb_out vss sg13_lv_nmos w=12u l=0.6u ng=2
* tail: one long unit, about 2.7 uA; a stack of four units left the operating point to gmin stepping
xt bb_out vbn_det vss vss sg13_lv_nmos w=2u l=6u ng=1
* C_f 10.6 pF: the output pole is I/(UT 2 pi C_f) in weak inversion (gm + gmb of the pair), 1.3 MHz at tt;
* twelve 24.25 um units (7057 um^2, as nine of 28 um): four columns of three in an array of eight
* with C_r's four, F R R F R F F R, so that the two share a centroid
xcfa bb_out vss cap_cmim w=24.25u l=24.25u
xcfb bb_out vss cap_cmim w=24.25u l=24.25u
xcfc bb_out vss cap_cmim w=24.25u l=24.25u
xcfd bb_out vss cap_cmim w=24.25u l=24.25u
xcfe bb_out vss cap_cmim w=24.25u l=24.25u
xcff bb_out vss cap_cmim w=24.25u l=24.25u
xcfg bb_out vss cap_cmim w=24.25u l=24.25u
xcfh bb_out vss cap_cmim w=24.25u l=24.25u
xcfi bb_out vss cap_cmim w=24.25u l=24.25u
xcfj bb_out vss cap_cmim w=24.25u l=24.25u
xcfk bb_out vss cap_cmim w=24.25u l=24.25u
xcfl bb_out vss cap_cmim w=24.25u l=24.25u

* reference gates at the IF common mode: 2 x 200 kohm from if_p and if_n, 1 pF; ap and an take
* their DC from this node through R_h, so both halves sit at the same gate voltage
* (eleven 35 um units in series, as drawn)
xrcpa if_p rcpn1 vss rppd w=0.5u l=35u b=0
xrcpb rcpn1 rcpn2 vss rppd w=0.5u l=35u b=0
xrcpc rcpn2 rcpn3 vss rppd w=0.5u l=35u b=0
xrcpd rcpn3 rcpn4 vss rppd w=0.5u l=35u b=0
xrcpe rcpn4 rcpn5 vss rppd w=0.5u l=35u b=0
xrcpf rcpn5 rcpn6 vss rppd w=0.5u l=35u b=0
xrcpg rcpn6 rcpn7 vss rppd w=0.5u l=35u b=0
xrcph rcpn7 rcpn8 vss rppd w=0.5u l=35u b=0
xrcpi rcpn8 rcpn9 vss rppd w=0.5u l=35u b=0
xrcpj rcpn9 rcpn10 vss rppd w=0.5u l=35u b=0
xrcpk rcpn10 vref vss rppd w=0.5u l=35u b=0
xrcna if_n rcnn1 vss rppd w=0.5u l=35u b=0
xrcnb rcnn1 rcnn2 vss rppd w=0.5u l=35u b=0
xrcnc rcnn2 rcnn3 vss rppd w=0.5u l=35u b=0
xrcnd rcnn3 rcnn4 vss rppd w=0.5u l=35u b=0
xrcne rcnn4 rcnn5 vss rppd w=0.5u l=35u b=0
xrcnf rcnn5 rcnn6 vss rppd w=0.5u l=35u b=0
xrcng rcnn6 rcnn7 vss rppd w=0.5u l=35u b=0
xrcnh rcnn7 rcnn8 vss rppd w=0.5u l=35u b=0
xrcni rcnn8 rcnn9 vss rppd w=0.5u l=35u b=0
xrcnj rcnn9 rcnn10 vss rppd w=0.5u l=35u b=0
xrcnk rcnn10 vref vss rppd w=0.5u l=35u b=0
* C_ref drawn 22.6 x 29.92 um (676 um^2, as a 26 um square) to fit the channel right of R_h
xcref vref vss cap_cmim w=22.6u l=29.92u

* reference half, identical to the detector
xrp vdd vref bb_ref vss sg13_lv_nmos w=12u l=0.6u ng=2
xrn vdd vref bb_ref vss sg13_lv_nmos w=12u l=0.6u ng=2
xu bb_ref vbn_det vss vss sg13_lv_nmos w=2u l=6u ng=1
* C_r as C_f, twelve 24.25 um units
xcra bb_ref vss cap_cmim w=24.25u l=24.25u
xcrb bb_ref vss cap_cmim w=24.25u l=24.25u
xcrc bb_ref vss cap_cmim w=24.25u l=24.25u
xcrd bb_ref vss cap_cmim w=24.25u l=24.25u
xcre bb_ref vss cap_cmim w=24.25u l=24.25u
xcrf bb_ref vss cap_cmim w=24.25u l=24.25u
xcrg bb_ref vss cap_cmim w=24.25u l=24.25u
xcrh bb_ref vss cap_cmim w=24.25u l=24.25u
xcri bb_ref vss cap_cmim w=24.25u l=24.25u
xcrj bb_ref vss cap_cmim w=24.25u l=24.25u
xcrk bb_ref vss cap_cmim w=24.25u l=24.25u
xcrl bb_ref vss cap_cmim w=24.25u l=24.25u
.ends kw_envdet
