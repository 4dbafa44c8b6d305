* kw_envdet: Meyer envelope detector with a matched reference half

.subckt kw_envdet vdd vss if_p if_n bb_out bb_ref vbn_det

* every MIM has its bottom plate (Metal5, MINUS) on vss

* LO filter ahead of the pair: 30 kohm into 15 fF and the pair's gate, near 210 MHz. The pair
* rectifies whatever LO leaks through the IF stages (their gain at 1.95 GHz is near 0 dB); 19 dB
* less of it keeps that out of bb_out's baseline. The high R keeps the load on if_p and if_n to
* about 10 fF more at 100 MHz: 10 kohm into 50 fF cost 1.2 dB of IF flatness at ss_cold
xflp if_p gp vss rppd w=0.5u l=57.7u b=0
xfln if_n gn vss rppd w=0.5u l=57.7u b=0
xfcp gp vss cap_cmim w=3.2u l=3.2u
xfcn gn vss cap_cmim w=3.2u l=3.2u

* detector: W/L 20 at 1.25 uA a side keeps the pair at inversion level near 0.1 (n about 1.35)
xmp vdd gp bb_out vss sg13_lv_nmos w=6u l=0.3u ng=1
xmn vdd gn bb_out vss sg13_lv_nmos w=6u l=0.3u ng=1
* tail: one long unit, about 2.7 uA; a stack of four units left the operating point to gmin stepping
xt bb_out vbn_det vss vss sg13_lv_nmos w=2u l=6u ng=1
* C_f 10.6 pF: the output pole is I/(UT 2 pi C_f) in weak inversion (gm + gmb of the pair), 1.3 MHz at tt;
* nine 28 um units: the kit draws at most 30 um a side
xcfa bb_out vss cap_cmim w=28.0u l=28.0u
xcfb bb_out vss cap_cmim w=28.0u l=28.0u
xcfc bb_out vss cap_cmim w=28.0u l=28.0u
xcfd bb_out vss cap_cmim w=28.0u l=28.0u
xcfe bb_out vss cap_cmim w=28.0u l=28.0u
xcff bb_out vss cap_cmim w=28.0u l=28.0u
xcfg bb_out vss cap_cmim w=28.0u l=28.0u
xcfh bb_out vss cap_cmim w=28.0u l=28.0u
xcfi bb_out vss cap_cmim w=28.0u l=28.0u
xwo bb_out vss cparasitic c=10f

* reference gates at the IF common mode: 2 x 200 kohm from if_p and if_n, 1 pF
xrcp if_p vref vss rppd w=0.5u l=385u b=0
xrcn if_n vref vss rppd w=0.5u l=385u b=0
xcref vref vss cap_cmim w=26u l=26u

* reference half, identical to the detector
xrp vdd vref bb_ref vss sg13_lv_nmos w=6u l=0.3u ng=1
xrn vdd vref bb_ref vss sg13_lv_nmos w=6u l=0.3u ng=1
xu bb_ref vbn_det vss vss sg13_lv_nmos w=2u l=6u ng=1
* C_r as C_f, nine 28 um units
xcra bb_ref vss cap_cmim w=28.0u l=28.0u
xcrb bb_ref vss cap_cmim w=28.0u l=28.0u
xcrc bb_ref vss cap_cmim w=28.0u l=28.0u
xcrd bb_ref vss cap_cmim w=28.0u l=28.0u
xcre bb_ref vss cap_cmim w=28.0u l=28.0u
xcrf bb_ref vss cap_cmim w=28.0u l=28.0u
xcrg bb_ref vss cap_cmim w=28.0u l=28.0u
xcrh bb_ref vss cap_cmim w=28.0u l=28.0u
xcri bb_ref vss cap_cmim w=28.0u l=28.0u
xwr bb_ref vss cparasitic c=10f
.ends kw_envdet
