# Design review

The plan was reviewed before any circuit was drawn, and again by a second reading of the plan and the
specification. Each finding below keeps its failing case, its severity, the fix that the design now
carries, the test or run that shows it, and where it stands. Status words: shown (the run or test
exists and passes), open (built, not yet passing, listed in signoff/pending), not built (the part it
needs is not there yet, listed in signoff/pending).

## First review

| id | failing case | severity | fix | shown by | status |
|---|---|---|---|---|---|
| R1 | three 200 MHz stage poles and four 1.5 MHz couplings give 2.9 dB of IF ripple at tt and up to 4.1 dB at ss_hot | high | every low-pass pole from mix on at 400 MHz or more, coupling corners at 1 MHz or less, 2 dB target | if_flat at every corner; if_ac prints each stage's gain | shown: if_flat met at every corner (1.28 to 2.51 dB in the last CI run) |
| R2 | the LO at mix (43 to 75 mV) compresses IF stage 1; an AC bench can't see it | high | RC LO filter ahead of the stage-1 coupling capacitor; LO at the stage-1 gate 15 mV peak or less | core_gain prints lo_if1_mv at every corner | open: 15.7 to 16.9 mV at tt and 24.1 to 26.0 mV at ff_hot in core_gain (target 15 mV), listed in signoff/pending |
| R3 | transients read a chain still recovering from its operating point | high | settle switches across each IF bias resistor, held closed to 0.15 us; ring kicked by .ic; a run whose bb_out baseline moves more than 1 mV over 0.2 to 0.3 us gives no figure | rx, rx_typ, core_gain; pytest tests/test_settle.py (drifting baseline refused) | shown: rx at every corner gives its figure with the baseline within 1 mV; the pytest case refuses a drifting baseline |
| R4 | rf_in and the BAW's inner node float at DC | high | 50 kohm or more of rppd from rf_in to vss in kw_mixer; M1 gate biased through R_b; no rshunt | every front-end deck's operating point is read: meas/spice.py fails a run whose log shows a singular matrix (a node with no DC path); if_ac converges with no gmin stepping | open: no log shows a singular matrix, but decks that hold the divider still reach their operating point through gmin stepping (listed) |
| R5 | .noise at the IF never sees the RF noise at the mixer gate | medium | N_IF adds the gate-side noise at 2.00 GHz and at the image, scaled by the conversion gain | pytest of the sensitivity code | not built (mds) |
| R6 | an I ~ T/R ring spreads 0.70 to 1.47 and no 8-bit bank covers it | high | planned: a starving current that follows vdd. Built: the ring turned out starved at 1.32 V and limited by its own devices at 1.08 V, so vbn_dco now falls with vdd and rises on slow devices, the ring is 6u/3u over a shared 32-unit cascoded sink, and the bank is trimmed for positive carries at every corner | dco_low, dco_high, dco_step, dco_monotonic at vdd 1.08 and 1.32, every corner | shown at the corners that CI runs (dco rows at vdd 1.08 and 1.32); crossings not run |
| R7 | an 8-bit counter wraps at the fastest corner and sends the search the wrong way | high | 10-bit saturating counter | tb/kw_cal_tb.sv, case at the top of the fast curve | shown in the logic bench (fast curve, 362 counts; over-range ring saturates); cal bench not built |
| R8 | the MSB decision is taken while the bias still settles | high | the MSB window repeats until two counts agree | tb/kw_cal_tb.sv, drifting-frequency case | shown in the logic bench (drifting curves); the cal bench on the model is not built |
| R9 | CI minutes exceed the 30-minute aim | medium | multiplied-out CPU table, short trims and windows | CI wall time printed by .ci/run; bench times in the README | shown: CI wall time printed; bench times in the README |

## Second review

| id | failing case | severity | fix | shown by | status |
|---|---|---|---|---|---|
| S1 | at ff_hot the bias starts late, the first two windows count 0, the counts agree and the search keeps the fast half: the LO ends 250 MHz high with done asserted | high | the MSB window repeats, with no cap, until two successive counts agree within one count and both exceed 128 | tb/kw_cal_tb.sv, late-starting DCO case | shown in the logic bench (ring dead for 5 us, dead bias, ring that stops) |
| S2 | a bias whose start-up fails settles on its own leakage, and bias_start passes | high | the final value is the live operating point's current at the same corner; a ramp that does not end within 5 % of it gives no figure | bias_start at every corner and both ramps | shown: bias_start checks the live point at every corner and both ramps |
| S3 | the tuning curve is taken without the mixer and divider, so the LO shift between calibration (divider on) and reception (divider off) is unseen | medium | dco_sweep loads the DCO with the real mixer and divider and prints the shift (div_shift_mhz); the trims run with the same loads in the reception state | dco_sweep.div_shift_mhz at every corner; cal_lo once built | partly shown: dco_sweep runs with the mixer and divider attached and prints div_shift_mhz (-0.025 to +0.028 MHz at every corner and both supply ends); trims run with div_en low; cal_lo not built |
