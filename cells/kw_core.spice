* kw_core: mixer, IF amplifier and envelope detector (the drawn core)

.subckt kw_core vdd vss rf_in rf_tank lo settle mix if_p if_n bb_out bb_ref vbn_mix vbn_if vbn_det
xmixer vdd vss rf_in rf_tank lo mix vbn_mix kw_mixer
xifamp vdd vss mix settle if_p if_n vbn_if kw_ifamp
xenvdet vdd vss if_p if_n bb_out bb_ref vbn_det kw_envdet

* drawn in Magic (layout/kw_core.tcl): the wires between the blocks come from the extraction
.ends kw_core
