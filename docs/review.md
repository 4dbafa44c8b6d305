# Design review

The plan was reviewed before any circuit was drawn, and again by a second reading of the plan and the
specification. Each finding below keeps its failing case, its severity, the fix that the design now
carries, the test or run that shows it, and where it stands. Status words: shown (the run or test
exists and passes), open (built, not yet passing, listed in signoff/pending), not built (the part it
needs is not there yet, listed in signoff/pending).

## First review

| id | failing case | severity | fix | shown by | status |
|---|---|---|---|---|---|
| R1 | three 200 MHz stage poles and four 1.5 MHz couplings give 2.9 dB of IF ripple at tt and up to 4.1 dB at ss_hot | high | every low-pass pole from mix on at 400 MHz or more, coupling corners at 1 MHz or less, 2 dB target | if_flat at every corner; if_ac prints each stage's gain | shown: if_flat met at every corner, 1.37 to 2.76 dB in the CI run of a88daab (schematic with the bottom-plate estimate); the 2 dB aim is missed at the slow corners (listed) |
| R2 | the LO at mix (43 to 75 mV) compresses IF stage 1; an AC bench can't see it | high | RC LO filter ahead of the stage-1 coupling capacitor; LO at the stage-1 gate 15 mV peak or less | core_gain prints lo_if1_mv at every corner | closed on the CI run of 4f062c3: the LO at the stage-1 gate is 17.0 to 24.0 mV at tt and 28.4 to 39.4 mV at ff_hot (the 15 mV target is missed), but stage 1's gain with it running is 11.68 to 11.78 dB at ff_hot against 11.82 dB from if_ac without it, a cost under 0.2 dB against the 0.5 dB allowed; rx prints the LO at the IF output (rx.lo_if_out_mv, 8.3 to 84.5 mV) |
| R3 | transients read a chain still recovering from its operating point | high | settle switches across each IF bias resistor, held closed to 0.15 us; ring kicked by .ic; a run whose bb_out baseline moves more than 1 mV over 0.2 to 0.3 us gives no figure | rx, rx_typ, core_gain; pytest tests/test_settle.py (drifting baseline refused) | shown: rx at every corner gives its figure with the baseline within 1 mV; the pytest case refuses a drifting baseline |
| R4 | rf_in and the BAW's inner node float at DC | high | 50 kohm or more of rppd from rf_in to vss in kw_mixer; M1 gate biased through R_b; no rshunt | every front-end deck's operating point is read: meas/spice.py fails a run whose log shows a singular matrix (a node with no DC path); if_ac converges with no gmin stepping | open: no log shows a singular matrix, but decks that hold the divider still reach their operating point through gmin stepping. Cause found: Newton from the all-zero guess fails on five or more cascaded CMOS stages with the kit's PSP models (a plain chain of five inverters needs gmin stepping too); three rest-device fixes did not help (design notes); listed |
| R5 | .noise at the IF never sees the RF noise at the mixer gate | medium | N_IF adds the gate-side noise at 2.00 GHz and at the image, scaled by the conversion gain | pytest of the sensitivity code | not built (mds) |
| R6 | an I ~ T/R ring spreads 0.70 to 1.47 and no 8-bit bank covers it | high | planned: a starving current that follows vdd. Built first: vbn_dco falling with vdd, which failed at the crossings (X1). Now: the ring's own supply loop sets I = 8 vh / R_1, so f ~ 1/(R_1 C) and the supply and thresholds drop out | dco_low, dco_high, dco_step, dco_monotonic at vdd 1.08 and 1.32, every corner; make crossings | see X1 |
| R7 | an 8-bit counter wraps at the fastest corner and sends the search the wrong way | high | 10-bit saturating counter | tb/kw_cal_tb.sv, case at the top of the fast curve | shown in the logic bench (fast curve, 362 counts; over-range ring saturates); cal bench not built |
| R8 | the MSB decision is taken while the bias still settles | high | the MSB window repeats until two counts agree | tb/kw_cal_tb.sv, drifting-frequency case | shown in the logic bench (drifting curves); the cal bench on the model is not built |
| R9 | CI minutes exceed the 30-minute aim | medium | multiplied-out CPU table, short trims and windows | CI wall time printed by .ci/run; bench times in the README | shown: CI wall time printed; bench times in the README |

## Second review

| id | failing case | severity | fix | shown by | status |
|---|---|---|---|---|---|
| S1 | at ff_hot the bias starts late, the first two windows count 0, the counts agree and the search keeps the fast half: the LO ends 250 MHz high with done asserted | high | the MSB window repeats, with no cap, until two successive counts agree within one count and both exceed 128 | tb/kw_cal_tb.sv, late-starting DCO case | shown in the logic bench (ring dead for 5 us, dead bias, ring that stops) |
| S2 | a bias whose start-up fails settles on its own leakage, and bias_start passes | high | the final value is the live operating point's current at the same corner; a ramp that does not end within 5 % of it gives no figure | bias_start at every corner and both ramps | shown: bias_start checks the live point at every corner and both ramps |
| S3 | the tuning curve is taken without the mixer and divider, so the LO shift between calibration (divider on) and reception (divider off) is unseen | medium | dco_sweep loads the DCO with the real mixer and divider and prints the shift (div_shift_mhz); the trims run with the same loads in the reception state | dco_sweep.div_shift_mhz at every corner; cal_lo once built | partly shown: dco_sweep runs with the mixer and divider attached and prints div_shift_mhz (-0.025 to +0.028 MHz at every corner and both supply ends); trims run with div_en low; cal_lo not built |

## Second round: crossings of the first receiver, and the plan of the drawn core and the model

| id | failing case | severity | fix | shown by | status |
|---|---|---|---|---|---|
| X1 | dco_sweep at ff, 1.32 V, 85 C, wcs: 1.084 to 1.570 GHz, no word reaches 1.95 GHz; the starving current went as x / R of rppd | high | kw_dco sets its own ring current with a supply loop, I = 8 vh / R_1 (32 PMOS sources against four reference units into R_1), so f ~ 1/(R_1 C); the bank re-trimmed for the new ring; trim and sweep start 300 ns after the operating point, where the loop near its limit has stopped creeping | dco rows at ff_lowv and every locked corner at both supply ends; dco_sweep at every crossing (make crossings) | shown at every locked corner and supply end in the CI run of a88daab (f 1.279 to 2.644 GHz, steps 8.996 MHz or less, no reversal) and at 15 of 16 crossings in make crossings on 2e9b46f (steps 10.97 MHz or less); ff, 1.08 V, -20 C, bcs has one reversed step of -1.85 MHz at the MSB carry (open, listed); f_min 1.873 GHz at ss, 1.08 V, 85 C, bcs misses the 1.85 aim (listed) |
| X2 | rx 4.23 mV at ss, 1.08 V, -20 C, bcs; 4.88 mV at ff, 1.08 V, 85 C, bcs; 7.08 mV at ff_lowv: the match detuned with the MIM corner, and the detector is square-law at -60 dBm | high | most of the tank capacitance on a PMOS in inversion (its oxide moves +-4 %, against the MIM's +-10 %), C1 and C2 smaller; R_L 3.5 kohm; IF stages with 14 tail units and 6.75 kohm loads | rx at every locked corner at both supply ends; rx at every crossing (make crossings) | shown at every locked corner and supply end in the CI run of a88daab (rx 14.63 to 63.24 mV; was 4.23 to 7.08 mV at the failing crossings); ss, 1.08 V, 85 C, bcs gives 9.04 mV (listed with four attempts); the 15 mV aim is missed at ss_hot and ff_hot at 1.08 V (14.63, 14.98 mV, listed) |
| X3 | rx at ss, 1.32 V, -20 C, wcs: bb_out rose 3 to 5 mV after settle opened, baseline moved 1.28 mV, no figure | high | the detector's inputs AC-coupled at 2.5 MHz (C_ac 500 fF, R_h 127 kohm to vref): the slow differential tail that the release leaves in the stages (30 to 35 mV at if_p - if_n over 0.2 to 0.3 us, from the mixer's DC step when the LO starts) no longer reaches the pair | rx at ss_cold 1.32 V (the locked row) and at ss_hv_cold_wcs (crossings) | shown at every locked corner in the CI run of a88daab: rx at ss_cold and 1.32 V gives 63.24 mV with a baseline drift of -0.150 mV (was no figure, 1.42 mV), the largest drift at a locked point is -0.730 mV (ss_hot, 1.08 V); in make crossings on 2e9b46f ss_hv_cold_wcs gives 63.24 mV (-0.150 mV), but ss, 1.08 V, -20 C with bcs resistors gives no figure (-1.22 and -3.46 mV, vcm near the settle switches' dead zone: open, listed) |
| L1 | the extraction adds MIM bottom plates (Metal5, about 7 aF/um^2) that the schematic lacks: if_ac 3.12 dB at ss_cold with them | medium | a cparasitic for each cap_cmim's bottom plate (MINUS, Metal5) on its node, kept until the core is drawn; stages re-centred with it | if_flat at every corner and crossing with the estimate | shown: if_flat 1.37 to 2.76 dB at the locked corners with the estimate (CI run of a88daab); the drawn core replaces it with the extraction |
| R10 | the receiver benches list leaf cells and include kw_core themselves, so a drawn kw_core never reaches them, and inner probes break on the flat extracted names | high | kw_core in every receiver bench's cell, probes by extracted names or top-cell labels, each bench names the kw_core it ran | core_gain, rx, idd on the extracted core | not built yet (the core is not drawn) |
| R11 | no bench holds kw_core alone for the kind-analog row, and LVS lacks the children's files | high | if_ac includes the bias schematic itself; kw_core's schematic entry names its children | signoff run on kw_core.toml | not built yet |
| R12 | capacitors above 30 um a side can't be drawn by the kit's MIM generator (84.1 um C_f and C_r, 49 um couplings) | high | every cap_cmim above 30 um written as separate units of 30 um or less, sides re-centred for the added perimeter | DRC and LVS of kw_core | schematic written in units (no cap_cmim above 30 um in cells/); DRC and LVS not built yet |
| R13 | OpenVAF can't hold a 256-point tuning table | medium | the DCO model by its equation with a few scalar parameters a corner, fitted to about 16 transistor codes | model residual printed by the cal bench; cal_lo | not built yet |
| R14 | five corners and rx at both supply ends take about 35 minutes of CI | medium | core_gain's FFT window cut to 5.5 IF cycles and at least 0.2 us; dco_sweep at 3 ns a word | the wall time that .ci/run prints; bench times in the README | open: the CI run of a88daab took 2701 s (three layout helpers shared the machine); dco_sweep is the longest bench (9.7 to 17.3 min a run); four attempts on the simulator settings (listed) moved figures or gave wrong waveforms and were not taken |
| D1 | under mismatch the whole DCO curve moved 7.2 % rms (word 128 from 1.629 to 1.990 GHz over 8 samples at tt), because one reference unit set the current of 32 | medium | four separate reference units: 2.4 % rms | dco_mc prints f_128_ghz for each sample | shown: dco_mc 8 samples at tt, word 128 at 1.727 to 1.855 GHz (scratch run of dco_mc, schematic), steps 6.06 to 9.57 MHz in the CI run |
| D2 | near its limit (ss, 1.08 V, 85 C, bcs) the DCO's supply loop creeps for about 400 ns after its operating point, so a trim that read its trials at 40 to 95 ns picked a word that settled near 2.0 GHz and rx read -58 mV | high | trim and dco_sweep start 300 ns after the operating point; calibration counts over 2 us windows and is not affected | rx and dco_sweep at ss_lv_hot_bcs (make crossings) | open at ss, 1.08 V, 85 C, bcs (listed); the trim and sweep starts are in place |
| D3 | the detector rectified stage 3's output offset (sigma about 24 mV under mismatch): det_offset reached 9.77 mV against the +-5 mV stretch bound | medium | the detector AC-coupled (X3), so only its four followers' mismatch is left; followers 12u/0.6u (four times the area) | det_offset, 8 samples at every corner | shown: det_offset -0.77 to 2.13 mV at tt in the CI run of a88daab (8 samples); -0.78 to 2.17 mV over the five corners (signoff sim det_offset, 8 samples a corner, schematic, before the LO filter's MIM went from 8 to 4 fF) |
| D4 | a lower vcm (for the IF pairs' headroom at ff, 1.08 V, 85 C) puts vcm in the settle switches' dead zone at ss, 1.08 V, -20 C, where neither half of a 1u/2u gate conducts well near 0.65 V: with 24 kohm in the replica, rx at ss, 1.08 V, -20 C, bcs gave no figure (baseline -1.24 mV) | medium | the replica at 27 kohm: vcm 20 to 30 mV higher there; a 4 um PMOS in each switch also worked but its junctions cost 0.12 dB of if_flat at ss_cold | rx at ss_lv_cold_bcs (crossings); if_flat | shown at the crossing by signoff sim of crossings rx (27 kohm: -0.87 mV, 10.87 mV); if_flat 2.76 dB at ss_cold in the CI run of a88daab |
| D5 | under mismatch the receiver benches trimmed the DCO in a separate ngspice run on the DCO-alone circuit, which draws other devices than the receiver run: make mc's sample 7 ran its LO at 2.168 GHz at the word trimmed for 1.950 GHz and gave 7.72 mV | high (for every mismatch run of a receiver bench) | rx, core_gain and idd trim on the receiver's own circuit (benches/receiver.py trim_word), so the draws are the same | make mc; pytest tests/test_trim.py | shown: rx under 8 mismatch samples at tt gives 29.69 to 52.15 mV with the trim on the receiver's own circuit (docs/rx-mismatch.md, commit 4c85ce0); each sample's LO in the receiver run lies within 2 MHz of its trimmed frequency |

X1 to X3 and L1 come from the crossings of the first receiver, R10 to R14 from a reading of the
plan, D1 and D2 from runs made while mending X1, D3 and D4 from runs made while mending X3, and D5 from make mc.
