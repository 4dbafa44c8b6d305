* kw_core: mixer, IF amplifier and envelope detector (the drawn core)

.subckt kw_core vdd vss rf_in rf_tank lo settle mix if_p if_n bb_out bb_ref vbn_mix vbn_if vbn_det
xmixer vdd vss rf_in rf_tank lo mix vbn_mix kw_mixer
xifamp vdd vss mix settle if_p if_n vbn_if kw_ifamp
xenvdet vdd vss if_p if_n bb_out bb_ref vbn_det kw_envdet

* wires between the blocks
xwmix mix vss cparasitic c=10f
xwifp if_p vss cparasitic c=10f
xwifn if_n vss cparasitic c=10f
xwset settle vss cparasitic c=10f
.ends kw_core
