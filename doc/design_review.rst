Design review
=============

The plan was reviewed before any circuit was drawn, again when the receiver first landed, and a third
time when the drawn core landed and before the model and calibration were built. Each finding keeps
its failing case, its severity, the fix that the design now carries (or the reason for none), the
test or run that shows it, and where it stands. Status words: shown (the run or test exists and
passes), open (built, not yet passing, listed in signoff/pending), not built yet (the part it needs
is not there, listed in signoff/pending).

First review
------------

.. list-table:: First review of the plan
   :header-rows: 1
   :widths: 5 25 7 25 18 20

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - R1
     - three 200 MHz stage poles and four 1.5 MHz couplings give 2.9 dB of IF ripple at tt and up to 4.1 dB at ss_hot
     - high
     - every low-pass pole from mix on at 400 MHz or more, coupling corners at 1 MHz or less, 2 dB target
     - if_flat at every corner; if_ac prints each stage's gain
     - shown: if_flat met at every corner, 1.37 to 2.76 dB in the CI run of a88daab (schematic with the bottom-plate estimate); the 2 dB aim is missed at the slow corners (listed)
   * - R2
     - the LO at mix (43 to 75 mV) compresses IF stage 1; an AC bench can't see it
     - high
     - RC LO filter ahead of the stage-1 coupling capacitor; LO at the stage-1 gate 15 mV peak or less
     - core_gain prints lo_if1_mv at every corner
     - closed on the CI run of 4f062c3: the LO at the stage-1 gate is 17.0 to 24.0 mV at tt and 28.4 to 39.4 mV at ff_hot (the 15 mV target is missed), but stage 1's gain with it running is 11.68 to 11.78 dB at ff_hot against 11.82 dB from if_ac without it, a cost under 0.2 dB against the 0.5 dB allowed; rx prints the LO at the IF output (rx.lo_if_out_mv, 8.3 to 84.5 mV)
   * - R3
     - transients read a chain still recovering from its operating point
     - high
     - settle switches across each IF bias resistor, held closed to 0.15 us; ring kicked by .ic; a run whose bb_out baseline moves more than 1 mV over 0.2 to 0.3 us gives no figure
     - rx, rx_typ, core_gain; pytest tests/test_settle.py (drifting baseline refused)
     - shown: rx at every corner gives its figure with the baseline within 1 mV; the pytest case refuses a drifting baseline
   * - R4
     - rf_in and the BAW's inner node float at DC
     - high
     - 50 kohm or more of rppd from rf_in to vss in kw_mixer; M1 gate biased through R_b; no rshunt
     - every front-end deck's operating point is read: meas/spice.py fails a run whose log shows a singular matrix (a node with no DC path); if_ac converges with no gmin stepping
     - open: no log shows a singular matrix, but decks that hold the divider still reach their operating point through gmin stepping. Cause found: Newton from the all-zero guess fails on five or more cascaded CMOS stages with the kit's PSP models (a plain chain of five inverters needs gmin stepping too); three rest-device fixes did not help (design notes); listed
   * - R5
     - .noise at the IF never sees the RF noise at the mixer gate
     - medium
     - N_IF adds the gate-side noise at 2.00 GHz and at the image, scaled by the conversion gain
     - pytest of the sensitivity code
     - not built (mds)
   * - R6
     - an I ~ T/R ring spreads 0.70 to 1.47 and no 8-bit bank covers it
     - high
     - planned: a starving current that follows vdd. Built first: vbn_dco falling with vdd, which failed at the crossings (X1). Now: the ring's own supply loop sets I = 8 vh / R_1, so f ~ 1/(R_1 C): the thresholds drop out; the bank's capacitance still follows vdd
     - dco_low, dco_high, dco_step, dco_monotonic at vdd 1.08 and 1.32, every corner; make crossings
     - see X1
   * - R7
     - an 8-bit counter wraps at the fastest corner and sends the search the wrong way
     - high
     - 10-bit saturating counter
     - tb/kw_cal_tb.sv, case at the top of the fast curve
     - shown: the Icarus bench (fast curve, 362 counts) and logic_tb on the DCO model, whose over-range case counted 1137 and 1138 edges in its MSB windows and saturated at 1023 (signoff sim logic_tb on 057155f)
   * - R8
     - the MSB decision is taken while the bias still settles
     - high
     - the MSB window repeats until two counts agree
     - tb/kw_cal_tb.sv, drifting-frequency case
     - shown in the logic benches: logic_tb's drifting cases (5 % slow, 2 us) took four MSB windows and finished at 24.54 us, and its fast-before-bias case refused a first window of 252 counts (signoff sim logic_tb on 057155f); the cal bench takes its start law from the ring's own start at a settled bias (time constants of 3.4 to 8 ns), so there the MSB windows agree at once, and a bias still settling from a supply ramp is not in that bench
   * - R9
     - CI minutes exceed the 30-minute aim
     - medium
     - multiplied-out CPU table, short trims and windows
     - CI wall time printed by .ci/run; bench times in the README
     - shown: CI wall time printed; bench times in the README

Second review
-------------

.. list-table:: Second reading of the plan and the specification
   :header-rows: 1
   :widths: 5 25 7 25 18 20

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - S1
     - at ff_hot the bias starts late, the first two windows count 0, the counts agree and the search keeps the fast half: the LO ends 250 MHz high with done asserted
     - high
     - the MSB window repeats, with no cap, until two successive counts agree within one count and both exceed 128
     - tb/kw_cal_tb.sv, late-starting DCO case
     - shown in the logic bench (ring dead for 5 us, dead bias, ring that stops)
   * - S2
     - a bias whose start-up fails settles on its own leakage, and bias_start passes
     - high
     - the final value is the live operating point's current at the same corner; a ramp that does not end within 5 % of it gives no figure
     - bias_start at every corner and both ramps
     - shown: bias_start checks the live point at every corner and both ramps
   * - S3
     - the tuning curve is taken without the mixer and divider, so the LO shift between calibration (divider on) and reception (divider off) is unseen
     - medium
     - dco_sweep loads the DCO with the real mixer and divider and prints the shift (div_shift_mhz); the trims run with the same loads in the reception state
     - dco_sweep.div_shift_mhz at every corner; cal_lo once built
     - shown: dco_sweep prints div_shift_mhz, and cal_lo is the transistor frequency with the divider off of the word the logic chose with it on: 3.06 to 7.12 MHz at the five corners (signoff sim cal on c799c1a)
   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - X1
     - dco_sweep at ff, 1.32 V, 85 C, wcs: 1.084 to 1.570 GHz, no word reaches 1.95 GHz; the starving current went as x / R of rppd
     - high
     - kw_dco sets its own ring current with a supply loop, I = 8 vh / R_1 (32 PMOS sources against four reference units into R_1), so f ~ 1/(R_1 C); the bank re-trimmed for the new ring; trim and sweep start 300 ns after the operating point, where the loop near its limit has stopped creeping
     - dco rows at ff_lowv and every locked corner at both supply ends; dco_sweep at every crossing (make crossings)
     - shown at every locked corner and supply end in the CI run of a88daab (f 1.279 to 2.644 GHz, steps 8.996 MHz or less, no reversal) and at 15 of 16 crossings in make crossings on 2e9b46f (steps 10.97 MHz or less); ff, 1.08 V, -20 C, bcs has one reversed step of -1.85 MHz at the MSB carry (open, listed); f_min 1.873 GHz at ss, 1.08 V, 85 C, bcs misses the 1.85 aim (listed)
   * - X2
     - rx 4.23 mV at ss, 1.08 V, -20 C, bcs; 4.88 mV at ff, 1.08 V, 85 C, bcs; 7.08 mV at ff_lowv: the match detuned with the MIM corner, and the detector is square-law at -60 dBm
     - high
     - most of the tank capacitance on a PMOS in inversion (its oxide moves +-4 %, against the MIM's +-10 %), C1 and C2 smaller; R_L 3.5 kohm; IF stages with 14 tail units and 6.75 kohm loads
     - rx at every locked corner at both supply ends; rx at every crossing (make crossings)
     - open at ss, 1.08 V, 85 C, bcs (listed, below); shown at every locked corner and supply end in the CI run of a88daab (rx 14.63 to 63.24 mV; was 4.23 to 7.08 mV at the failing crossings); ss, 1.08 V, 85 C, bcs gave 9.04 mV then (listed with four attempts); the 15 mV aim is missed at ss_hot and ff_hot at 1.08 V (14.63, 14.98 mV, listed); on the extracted core rx gives a figure at every locked point but one (CI run of 29ba71f, 10.64 mV or more) and at every crossing (10.22 to 50.51 mV, make crossings-core on 4cb1621), ss, 1.08 V, 85 C, bcs included; with M1's four-finger replica the CI run of e8f6efc gives 10.27 mV or more at the locked points and make crossings-core on 49e64d5 10.17 to 49.76 mV at the crossings, a figure that predates kw_dco's divider buffer moving to ai (bc4c275); that move lowers lo's swing at ss and 1.08 V, and rx at ss, 1.08 V, 85 C, bcs now fails 10 mV (9.27 mV, signoff sim rx on d563d50; listed); under mismatch 8 of 16 samples at the two weakest points miss 10 mV (M1, listed)
   * - X3
     - rx at ss, 1.32 V, -20 C, wcs: bb_out rose 3 to 5 mV after settle opened, baseline moved 1.28 mV, no figure
     - high
     - the detector's inputs AC-coupled at 2.5 MHz (C_ac 500 fF, R_h 127 kohm to vref): the slow differential tail that the release leaves in the stages (30 to 35 mV at if_p - if_n over 0.2 to 0.3 us, from the mixer's DC step when the LO starts) no longer reaches the pair
     - rx at ss_cold 1.32 V (the locked row) and at ss_hv_cold_wcs (crossings)
     - shown at every locked corner in the CI run of a88daab: rx at ss_cold and 1.32 V gives 63.24 mV with a baseline drift of -0.150 mV (was no figure, 1.42 mV), the largest drift at a locked point is -0.730 mV (ss_hot, 1.08 V); in make crossings on 2e9b46f ss_hv_cold_wcs gives 63.24 mV (-0.150 mV), but ss, 1.08 V, -20 C with bcs resistors gives no figure (-1.22 and -3.46 mV, vcm near the settle switches' dead zone: open, listed)
   * - L1
     - the extraction adds MIM bottom plates (Metal5, about 7 aF/um^2) that the schematic lacks: if_ac 3.12 dB at ss_cold with them
     - medium
     - a cparasitic for each cap_cmim's bottom plate on its node until the core was drawn; on the drawn core the extraction carries them, and the IF amplifier was re-centred on it (half the coupling units, R_f 8 kohm without C_f, C_L 29 fF; see L6)
     - if_flat on the extracted core at every corner (signoff/kw_core.toml and signoff/konari_wake.toml)
     - shown: if_flat 1.554 to 2.960 dB on the extracted core at the five corners (kw_core.toml in the CI run of 29ba71f); the estimates are gone from the schematics
   * - R10
     - the receiver benches list leaf cells and include kw_core themselves, so a drawn kw_core never reaches them, and inner probes break on the flat extracted names
     - high
     - kw_core in every receiver bench's cell, probes by extracted names (meas/corenet.py), each bench prints which kw_core it ran
     - core_gain, rx, idd on the extracted core; pytest tests/test_corenet.py
     - shown: every receiver bench in the CI run of 29ba71f printed kw_core: extracted; if_ac's stage gains come under the extracted names
   * - R11
     - no bench holds kw_core alone for the kind-analog row, and LVS lacks the children's files
     - high
     - if_ac includes the bias schematic itself; kw_core's schematic entry names its children
     - signoff run on kw_core.toml
     - shown: SIGNOFF PASS on kw_core.toml in the CI run of 29ba71f (DRC 0 errors, LVS match, if_flat at five corners, the layout fault caught by lvs)
   * - R12
     - capacitors above 30 um a side can't be drawn by the kit's MIM generator (84.1 um C_f and C_r, 49 um couplings)
     - high
     - every cap_cmim above 30 um written as separate units of 30 um or less, sides re-centred for the added perimeter
     - DRC and LVS of kw_core
     - shown: kw_core (MIM units of 30 um or less) has zero DRC errors and matches its schematic (CI run of 29ba71f)
   * - R13
     - OpenVAF can't hold a 256-point tuning table
     - medium
     - the DCO model by its equation with a few scalar parameters a corner, fitted to about 16 transistor codes
     - model residual printed by the cal bench; cal_lo
     - shown: kw_dco.va by its equation with scalar parameters, fitted at each corner to about 17 codes (the trim's trials and each bit of the word toggled); its worst error at the word's neighbours left out of the fit is 0.63 to 1.39 MHz at four corners and 5.18 MHz at ff_hot (CI run of e8f6efc), and a 15.29 MHz fit residual at ss, 1.08 V, 85 C, bcs at the crossings (bc4c275), against a 3 MHz aim (listed); cal_lo is judged on the transistors and holds everywhere
   * - R14
     - five corners and rx at both supply ends take about 35 minutes of CI
     - medium
     - core_gain's FFT window cut to 5.5 IF cycles and at least 0.2 us; dco_sweep at 3 ns a word; the extracted netlist reduced for simulation (L2)
     - the wall time that .ci/run prints; bench times in the README
     - open: the clean-clone CI run of e8f6efc took 4587 s with the model, cal, logic, flow and start-up benches added (about three other simulations shared the machine for its first hour), inside the 90-minute budget but not the 30-minute aim; the attempts are listed
   * - D1
     - under mismatch the whole DCO curve moved 7.2 % rms (word 128 from 1.629 to 1.990 GHz over 8 samples at tt), because one reference unit set the current of 32
     - medium
     - four separate reference units: 2.4 % rms
     - dco_mc prints f_128_ghz for each sample
     - shown: dco_mc 8 samples at tt, word 128 at 1.727 to 1.855 GHz (scratch run of dco_mc, schematic), steps 6.06 to 9.57 MHz in the CI run
   * - D2
     - near its limit (ss, 1.08 V, 85 C, bcs) the DCO's supply loop creeps for about 400 ns after its operating point, so a trim that read its trials at 40 to 95 ns picked a word that settled near 2.0 GHz and rx read -58 mV
     - high
     - trim and dco_sweep start 300 ns after the operating point; calibration counts over 2 us windows and is not affected
     - rx and dco_sweep at ss_lv_hot_bcs (make crossings)
     - open at ss, 1.08 V, 85 C, bcs (listed); the trim and sweep starts are in place; on the extracted core rx at ss, 1.08 V, 85 C, bcs gave 10.17 mV (make crossings-core on 49e64d5; 10.22 mV on 4cb1621), a figure that predates kw_dco's divider buffer moving to ai (bc4c275); since that move rx there fails 10 mV (9.27 mV, signoff sim rx on d563d50; listed)
   * - D3
     - the detector rectified stage 3's output offset (sigma about 24 mV under mismatch): det_offset reached 9.77 mV against the +-5 mV stretch bound
     - medium
     - the detector AC-coupled (X3), so only its four followers' mismatch is left; followers 12u/0.6u (four times the area)
     - det_offset, 8 samples at every corner
     - shown: det_offset -0.77 to 2.13 mV at tt in the CI run of a88daab (8 samples); -0.78 to 2.17 mV over the five corners (signoff sim det_offset, 8 samples a corner, schematic, before the LO filter's MIM went from 8 to 4 fF)
   * - D4
     - a lower vcm (for the IF pairs' headroom at ff, 1.08 V, 85 C) puts vcm in the settle switches' dead zone at ss, 1.08 V, -20 C, where neither half of a 1u/2u gate conducts well near 0.65 V: with 24 kohm in the replica, rx at ss, 1.08 V, -20 C, bcs gave no figure (baseline -1.24 mV)
     - medium
     - the replica at 27 kohm: vcm 20 to 30 mV higher there; a 4 um PMOS in each switch also worked but its junctions cost 0.12 dB of if_flat at ss_cold
     - rx at ss_lv_cold_bcs (crossings); if_flat
     - shown at the crossing by signoff sim of crossings rx (27 kohm: -0.87 mV, 10.87 mV); if_flat 2.76 dB at ss_cold in the CI run of a88daab; on the extracted core ss_lv_cold_bcs and ss_lv_cold_rb_cw give 11.70 and 17.20 mV with baselines within 0.31 mV (make crossings-core on 4cb1621)
   * - D5
     - under mismatch the receiver benches trimmed the DCO in a separate ngspice run on the DCO-alone circuit, which draws other devices than the receiver run: make mc's sample 7 ran its LO at 2.168 GHz at the word trimmed for 1.950 GHz and gave 7.72 mV
     - high (for every mismatch run of a receiver bench)
     - rx, core_gain and idd trim on the receiver's own circuit (benches/receiver.py trim_word), so the draws are the same
     - make mc; pytest tests/test_trim.py
     - shown: rx under 8 mismatch samples at tt gives 29.69 to 52.15 mV with the trim on the receiver's own circuit (doc/rx-mismatch.md, commit 4c85ce0); each sample's LO in the receiver run lies within 2 MHz of its trimmed frequency
   * - L2
     - Magic writes each finger, MIM unit and rppd body on its own: the extracted core simulated 2.8 times slower than its schematic, which the CI time could not carry
     - high
     - layout/reduce.py merges parallel devices with m and eliminates the rppd bodies' floating nets by the star-mesh transform (exact for a node that only capacitors touch); both configurations name the result as kw_core's extracted netlist
     - 60 ns of the receiver deck on both netlists; pytest tests/test_reduce.py
     - shown: 33.4 s against 98.3 s, waveforms within 1e-9 to 6e-8 V, if_flat equal to 1e-5 dB (scratch, design notes)
   * - L3
     - the IF tails' bias track ran next to settle's for the whole IF amplifier (31 fF): settle's fall kicked vbn_if 24 mV and bb_out rose 13 mV after release, so rx and core_gain gave no figure at tt
     - high
     - channel A reordered: vbn_if lowest, then vcm, settle, settle_b (vbn_if to settle 1.4 fF); settle's port steps onto Metal2 past vcm
     - rx and core_gain baselines on the extracted core
     - shown: rx and core_gain drift within 0.61 mV wherever they gave a figure in the CI run of 29ba71f (the one rx point without a figure is L4's)
   * - L4
     - the LO on the stage-1 gate (74 mV with R_f at 2 kohm) is rectified by the closed settle switch; after release the gate relaxes through R_b1 C_c1 and the chain carries 90 to 230 mV of slow differential tail into the detector; the LO reaching the detector (up to 81 mV) compresses the stages and the pair
     - high
     - R_f 8 kohm (14 dB of LO rejection to g1p), couplings at 1.8 MHz (90 ns); settle stays released at 0.15 us (at 0.1 us the tail swung across the baseline at ss, 1.32 V, -20 C: 4.67 mV, no rx figure in the CI run of 29ba71f)
     - rx and core_gain at every locked point; crossings
     - shown for the baseline: in the CI run of e8f6efc rx gives its figure at every locked point with the baseline within -0.450 to 0.209 mV (release at 0.15 us); the LO at the stage-1 gate (17.87 to 57.01 mV) stays above the 15 mV target (listed)
   * - L5
     - the kit's pre_layout=0 drops about 0.6 fF/um of M_C's gate capacitance (117 fF at 66 x 2.97 um), of which Magic's extraction adds back about 16 fF, so the tank capacitance the drawn core is centred on is uncertain by about 100 fF
     - medium
     - M_C centred on the extracted cell (9.72 / 9.43 / 9.34 dB at 2.00 GHz over the MIM corner); the schematic alone peaks at 1.974 GHz
     - the match on the extracted kw_mixer (scratch .ac)
     - open: which capacitance silicon has is not settled here; a 100 fF error would move the tank by about 8 % in C and the peak by about 80 MHz (listed)
   * - L6
     - on the drawn core if_flat read 3.05 / 3.90 / 3.40 dB at tt / ss_cold / ss_hot: every IF node holds about twice the first estimate (MIM bottom plates, tracks)
     - high
     - the coupling corners raised to 1.8 MHz with half the MIM units (the 5 MHz end had 1 dB to spare), R_f 8 kohm without C_f, C_L 29 fF; the mixer's R_L 4.5 kohm for rx at 1.08 V
     - if_flat on kw_core.toml and konari_wake.toml
     - shown: if_flat 1.554 to 2.960 dB at the locked corners (CI run of 29ba71f); rx at ff_hot and 1.08 V 10.64 mV, at ss_hot 14.85 mV

Third round
-----------

M1 and M2 come from reading and running the drawn core, F1 to F5 from reading the plan of the model,
calibration and logic against the design as it stands and recomputing the CI budget from measured
bench times.

.. list-table:: Third round: the drawn core as landed, and the plan of the model and calibration
   :header-rows: 1
   :widths: 5 25 7 25 18 20

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - M1
     - the mixer's RF transistor takes its bias from one minimum replica finger (2.5/0.13 um, at the row end, no dummy): about 6.8 mV of threshold sigma against 2.0 mV for M1, about 11 % of M1's current; 16 samples at tt gave M1's drop across R_L 487 to 698 mV
     - high
     - a replica of four fingers at M1's current density, interleaved in M1's row with dummies, in the schematic and the layout script alike
     - make mc on the extracted core at ff_hot, 1.08 V and at ss, 1.08 V, 85 C, bcs (doc/rx-mismatch.md)
     - open: the replica is four fingers beside M1 with dummies and M1's drop is unchanged (607.23 mV at tt), but M1's spread under mismatch only fell from 9.8 % to 8.6 % (the vbn_mix mirror pair is now the larger share), and make mc gives rx 8.54 to 10.96 mV at ff, 1.08 V, 85 C, bcs and 7.42 to 15.10 mV at ss, 1.08 V, 85 C, bcs, 8 of 16 samples under 10 mV (doc/rx-mismatch.md; listed)
   * - M2
     - the right dummy of the detector's follower row ties its drain, gate and source together but reaches nothing; LVS drops shorted dummies, so kw_core still matched
     - low
     - the dummy tied to the ring; make extract fails on any MOS whose terminals all share one net other than a supply
     - make extract on the drawn core; pytest of the check
     - shown: the dummy runs to the ring; layout/floating_mos.py in make extract stops on the extraction of 28fb395 (two fingers on one floating net) and passes on 06755f4; pytest tests/test_floating_mos.py
   * - F1
     - the model, cal and logic benches as first planned take CI to 90 to 100 minutes against a 120-minute limit
     - high
     - the chain model inside core_gain on the same transient; cal in one transistor run a corner; logic_tb on typed cases; mds from .noise and one short DCO run; the 30-minute aim stays listed
     - the wall time that .ci/run prints; each bench's runs and minutes in the README
     - shown for the budget: the CI run of e8f6efc took 4587 s (cal 5 x 4.4 min, dco_start 5 x 10.6, logic_tb 0.3, flow 3.6); the chain model and mds are not built yet, and the 30-minute aim stays listed (R14)
   * - F2
     - logic_tb as first planned ran five corners' measured curves in a one-corner bench, which would share results with cal
     - medium
     - logic_tb keeps the typed cases, written in kw_dco.va's own parameters; the corners' curves are cal's
     - logic_bench; cal_lo and cal_time at every corner
     - shown: logic_tb runs twelve typed cases in kw_dco.va's parameters with 0 failures (signoff sim logic_tb on 7cda60b); cal_lo and cal_time come from the cal bench at each corner
   * - F3
     - an XSPICE d_osc driven to 0 Hz fails the run, the model's clock ignored div_en, and kw_dco had never started from a supply ramp
     - high
     - the model's clock gated by div_en and a ring-alive flag, its frequency floored at 1 Hz, every XSPICE delay set; dco_start and dco_loop at every corner
     - logic_bench's late-ring, dead-bias, stopping-ring and fast-ring cases; dco_start and dco_loop at every corner
     - shown: the model's clock is gated by div_en and alive through a latch into an AND gate, floored at 1 Hz, with every XSPICE delay set; logic_tb's late-ring, dead-bias, stopping-ring and fast-before-bias cases pass and no divided edge falls outside div_en; dco_start 0.009 to 0.295 us and dco_loop 0.001 to 0.014 at the five corners (CI run of e8f6efc) and 0.009 to 0.438 us and 0.075 or less at all 16 crossings (before the divider's buffer moved; not re-run), after a start-up kick mended a slow start at ss_cold (0.65 us before the ring ran)
   * - F4
     - an ideal-switch mixer model misses the LO's slow edges by up to 3 dB, and a fit to the transient it is compared with hides that
     - medium
     - M2's conduction fitted from a .dc sweep of the lo port; the model driven by the transistor LO waveform; the error read at if_p - if_n
     - model_match at 20, 50 and 80 MHz at every corner
     - not built yet (model_match, listed)
   * - F5
     - the R_b-in-nm fault cannot reach the drawn core (every bench simulates the extracted kw_core, and the slip can't be drawn)
     - medium
     - a slip in a block that stays schematic, or drawn identically in the layout script and the schematic
     - the fault's catch by mds
     - not built yet (mds and the model-moving fault, listed)
   * - F6
     - kw_div16 gave no edges above about 1.98 GHz at ss, 1.08 V: lo_div's buffer hung on the loaded la
     - high
     - divider buffer from ai, 2u/1u and 4u/2u
     - div_count in dco_sweep
     - shown: 0 to 0.81 edges at every corner and crossing (bc4c275)
