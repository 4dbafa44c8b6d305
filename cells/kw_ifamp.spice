* kw_ifamp: LO filter and three AC-coupled resistively loaded IF stages with settle switches

.subckt kw_ifamp vdd vss mix settle if_p if_n vbn_if

* of their area until the core is drawn; the others sit on vss.

* LO filter: 8 kohm into lof and the stage-1 gate network (about 60 fF drawn: lof's and g1p's
* wires, C_c1's bottom plate, the gate), near 330 MHz: 14 dB of LO rejection from mix to g1p at
* 1.95 GHz, 0.4 dB of IF droop at 100 MHz (ss_cold, extracted). No shunt MIM: on the drawn core
* the 10 fF C_f cost another 0.3 dB of droop. The LO that reaches the stages compresses them and
* the detector: with 3 kohm (5.5 dB less rejection) rx at ff, 1.08 V, 85 C read 7.48 mV with 81 mV
* of LO at the chain's output, and the stage-1 settle switch rectified the LO on g1p into a slow
* tail after release (design notes)
xrf mix lof vss rppd w=0.5u l=15.4u b=0

* stage 1: single-ended drive on g1p, g1n held by C_g; 0.9 pF x 100 kohm: 1.8 MHz at tt, 90 ns.
* One 24.45 um unit each; bottom plates (Metal5, MINUS) on g1p and on vss. Two units (0.84 MHz)
* cost the drawn stage 0.2 dB more droop at 100 MHz in their bottom plates, and held the slow
* tail that opening settle leaves on g1p for 180 ns (design notes); the 5 MHz end of the band
* keeps 0.6 dB to spare at ss_cold with every coupling at 1.8 MHz
xcc1a lof g1p cap_cmim w=24.45u l=24.45u
xcg1a g1n vss cap_cmim w=24.45u l=24.45u
xrb1p_1 g1p rb1p_1 vss rppd w=0.5u l=24u b=0
xrb1p_2 rb1p_1 rb1p_2 vss rppd w=0.5u l=24u b=0
xrb1p_3 rb1p_2 rb1p_3 vss rppd w=0.5u l=24u b=0
xrb1p_4 rb1p_3 rb1p_4 vss rppd w=0.5u l=24u b=0
xrb1p_5 rb1p_4 rb1p_5 vss rppd w=0.5u l=24u b=0
xrb1p_6 rb1p_5 rb1p_6 vss rppd w=0.5u l=24u b=0
xrb1p_7 rb1p_6 rb1p_7 vss rppd w=0.5u l=24u b=0
xrb1p_8 rb1p_7 vcm vss rppd w=0.5u l=24u b=0
xrb1n_1 g1n rb1n_1 vss rppd w=0.5u l=24u b=0
xrb1n_2 rb1n_1 rb1n_2 vss rppd w=0.5u l=24u b=0
xrb1n_3 rb1n_2 rb1n_3 vss rppd w=0.5u l=24u b=0
xrb1n_4 rb1n_3 rb1n_4 vss rppd w=0.5u l=24u b=0
xrb1n_5 rb1n_4 rb1n_5 vss rppd w=0.5u l=24u b=0
xrb1n_6 rb1n_5 rb1n_6 vss rppd w=0.5u l=24u b=0
xrb1n_7 rb1n_6 rb1n_7 vss rppd w=0.5u l=24u b=0
xrb1n_8 rb1n_7 vcm vss rppd w=0.5u l=24u b=0
xs1p g1p vcm settle settle_b vdd vss kw_ifamp_tg
xs1n g1n vcm settle settle_b vdd vss kw_ifamp_tg
xst1 vdd vss g1p g1n d1p d1n vbn_if kw_ifamp_stage

* stage 2: 1.8 pF x 50 kohm (1.8 MHz, 90 ns); the shorter R_b halves its parasitic load on the
* gate. Two 24.47 um units a side (four until the drawn core: their bottom plates, about 26 fF,
* cost more at 100 MHz than the corner costs at 5 MHz); bottom plates on the gates
xcc2pa d1p g2p cap_cmim w=24.47u l=24.47u
xcc2pb d1p g2p cap_cmim w=24.47u l=24.47u
xcc2na d1n g2n cap_cmim w=24.47u l=24.47u
xcc2nb d1n g2n cap_cmim w=24.47u l=24.47u
xrb2p_1 g2p rb2p_1 vss rppd w=0.5u l=24u b=0
xrb2p_2 rb2p_1 rb2p_2 vss rppd w=0.5u l=24u b=0
xrb2p_3 rb2p_2 rb2p_3 vss rppd w=0.5u l=24u b=0
xrb2p_4 rb2p_3 vcm vss rppd w=0.5u l=24u b=0
xrb2n_1 g2n rb2n_1 vss rppd w=0.5u l=24u b=0
xrb2n_2 rb2n_1 rb2n_2 vss rppd w=0.5u l=24u b=0
xrb2n_3 rb2n_2 rb2n_3 vss rppd w=0.5u l=24u b=0
xrb2n_4 rb2n_3 vcm vss rppd w=0.5u l=24u b=0
xs2p g2p vcm settle settle_b vdd vss kw_ifamp_tg
xs2n g2n vcm settle settle_b vdd vss kw_ifamp_tg
xst2 vdd vss g2p g2n d2p d2n vbn_if kw_ifamp_stage

* stage 3 drives the detector directly
* two 24.47 um units a side, as stage 2; bottom plates on the gates
xcc3pa d2p g3p cap_cmim w=24.47u l=24.47u
xcc3pb d2p g3p cap_cmim w=24.47u l=24.47u
xcc3na d2n g3n cap_cmim w=24.47u l=24.47u
xcc3nb d2n g3n cap_cmim w=24.47u l=24.47u
xrb3p_1 g3p rb3p_1 vss rppd w=0.5u l=24u b=0
xrb3p_2 rb3p_1 rb3p_2 vss rppd w=0.5u l=24u b=0
xrb3p_3 rb3p_2 rb3p_3 vss rppd w=0.5u l=24u b=0
xrb3p_4 rb3p_3 vcm vss rppd w=0.5u l=24u b=0
xrb3n_1 g3n rb3n_1 vss rppd w=0.5u l=24u b=0
xrb3n_2 rb3n_1 rb3n_2 vss rppd w=0.5u l=24u b=0
xrb3n_3 rb3n_2 rb3n_3 vss rppd w=0.5u l=24u b=0
xrb3n_4 rb3n_3 vcm vss rppd w=0.5u l=24u b=0
xs3p g3p vcm settle settle_b vdd vss kw_ifamp_tg
xs3n g3n vcm settle settle_b vdd vss kw_ifamp_tg
xst3 vdd vss g3p g3n if_p if_n vbn_if kw_ifamp_stage

* output clamp: shorts if_p to if_n while settle is high, so the start-up steps of the chain
* do not charge the detector's filter capacitor
* The clamp opens about 15 ns after the stage switches: their release step has passed by then.
xcl if_p if_n hold hold_b vdd vss kw_ifamp_clamp
* release delay: a 2 um PMOS charges 50 fF, about 15 ns at tt and 30 ns at ss_cold
xdp dly_b settle vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xdn dly_b settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdc dly_b vss cap_cmim w=5.8u l=5.8u
xhp hold dly_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhn hold dly_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbp hold_b hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xbn hold_b hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* gate bias vcm: pair replica (one finger near the pair's density) over 27 kohm, so the tails
* keep about 0.21 V (ss_cold) to 0.30 V (ff_hot) across them at 1.08 V. With 30 kohm at ff,
* 1.08 V, 85 C the loads' drop left the pairs 0.2 V (rds 7 kohm against the 6.75 kohm load): the
* chain gave 29.8 dB at 50 MHz there, 31.6 dB with 27 kohm and 32.6 dB with 24 kohm (if_ac at
* 1.08 V, schematic). 24 kohm put vcm near the settle switches' dead zone at ss, 1.08 V, -20 C
* with bcs passives (baseline drift -1.24 mV in rx there; -0.87 mV with 27 kohm)
xmn pv vbn_if vss vss sg13_lv_nmos w=2u l=1u ng=1
xmp1 pv pv vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmp2 vcm pv vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmr vcm vcm vt vss sg13_lv_nmos w=2u l=0.18u ng=1
xrt_1 vt rt_1 vss rppd w=0.5u l=25.95u b=0
xrt_2 rt_1 vss vss rppd w=0.5u l=25.95u b=0
* two 25.44 um units, bottom plates on vss
xcvcma vcm vss cap_cmim w=25.44u l=25.44u
xcvcmb vcm vss cap_cmim w=25.44u l=25.44u

* settle_b for the PMOS halves of the switches
xip settle_b settle vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xin settle_b settle vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends kw_ifamp

* one gain stage: 0.9 mS a side at 64 uA, 6.75 kohm loads in parallel with rds: 12 dB. The same
* drop as 8 kohm at 50 uA, with a quarter more bandwidth to carry the MIM bottom plates.
.subckt kw_ifamp_stage vdd vss inp inn outp outn vbn_if
* pair: 5 um fingers at 6.4 uA/um, gm/Id near 14; l=0.18u for rds
xma1 outn inp tail vss sg13_lv_nmos w=5u l=0.18u ng=1
xma2 outn inp tail vss sg13_lv_nmos w=5u l=0.18u ng=1
xmb1 outp inn tail vss sg13_lv_nmos w=5u l=0.18u ng=1
xmb2 outp inn tail vss sg13_lv_nmos w=5u l=0.18u ng=1
* tail: fourteen units, 127 uA at tt
xmt tail vbn_if vss vss sg13_lv_nmos w=2u l=1u ng=1 m=14
xrla vdd outn vss rppd w=1u l=26u b=0
xrlb vdd outp vss rppd w=1u l=26u b=0
.ends kw_ifamp_stage

* settle switch: 2.6 kohm at tt, 4.3 kohm at ss and -20 C, where vcm is high and the PMOS carries it
.subckt kw_ifamp_tg a b en en_b vdd vss
xn a en b vss sg13_lv_nmos w=1u l=0.13u ng=1
xp a en_b b vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends kw_ifamp_tg

* output clamp: about 1 kohm against the 16 kohm differential load
.subckt kw_ifamp_clamp a b en en_b vdd vss
xn a en b vss sg13_lv_nmos w=2u l=0.13u ng=1
xp a en_b b vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends kw_ifamp_clamp
