# konari-wake

konari-wake is a 2.0 GHz on-off-keyed wake-up receiver IP for the IHP SG13G2 process (sg13_lv MOS,
MIM capacitors and poly resistors, one 1.08 to 1.32 V supply, -20 to 85 C). It follows the
uncertain-IF architecture: an off-chip BAW resonator selects the channel, a free-running ring DCO
calibrated once to about 1.95 GHz mixes it down to an IF near 50 MHz whose exact value does not
matter, a wide resistively loaded IF amplifier provides the gain, and an envelope detector returns
the 1 MHz baseband. The target is -60 dBm sensitivity in 1 MHz.

```
 bench (off-chip)                        on-chip: kw_rx
 50 ohm EMF -- BAW (series, 2.00 GHz) --+-- rf_in ---+ kw_mixer: C2 to vss, 52 k to vss, C1 to rf_tank,
                                        |            | C_blk + R_b to M1, M1 (RF gm), M2 (LO cascode),
 6 nH, Q 30, rf_tank to ground ---------+-- rf_tank -+ R_L || C_L --> mix
                                                                          ^ lo
 kw_bias (beta multiplier + start-up) -- vbn_* bias nets to every block  |
 kw_dco: 3-stage current-starved ring, 8-bit MOS-cap bank, LO buffer ----+
          '-- lo_div --> kw_div16 (TSPC /16, div_en) -- div_out --> kw_cal (SystemVerilog)
                                          clk_ref 16 MHz -->  |--> w[7:0], div_en, settle, done
 mix --> kw_ifamp: LO filter, stage 1 single-ended in, stages 2-3 differential, AC coupled,
         settle switches -- if_p/if_n --> kw_envdet: 2.5 MHz high-pass, weak-inversion pair, C_f --> bb_out;
                                                  replica --> bb_ref
```

## Results

Every figure below names the run that made it. The CI figures come from one clean-clone run of
`.ci/run` on commit e8f6efc (`make test`), made on this machine with eight cores while about three
other single-thread simulations (the crossing runs below and a `make sim`) shared it for the first
hour. It took 4587 s (76 minutes) against the 90-minute budget and the specification's 30-minute
aim (listed). Both configurations ran. A second clean-clone run on commit 0c29593 (whose cells and
benches equal e8f6efc's), with nothing else on the machine, exited 0 in 2954 s (49 minutes) with
the same verdicts and a values.csv identical to the first. Both runs predate bc4c275, whose
divider buffer (from ai) lowers lo's swing and so rx at the slow corners at 1.08 V: the table's rx
figures at ss_cold and ss_hot at 1.08 V are now high, and its DCO frequencies about 2 % high. The table
stands until the next CI run replaces it. The latest clean-clone run, on c92999d with nothing
else on the machine, exited 0 in 1781 s (29.7 minutes) with the same verdicts; its figures are not
yet copied here.

The drawn core. kw_core (the mixer, IF amplifier and detector) is drawn in Magic from the kit's
device generators (doc/kw_core_layout.png, made by layout/plot.py from the GDS): 821.5 x 131.3 um,
kw_core.area_um2 107817, kw_core.wiring_fF 1722.4 (the capacitance of the reduced netlist that the
benches simulate). `signoff run signoff/kw_core.toml` ended SIGNOFF PASS: zero DRC errors in the
kit's KLayout deck, an LVS match against kw_core's schematic and its children (195 devices), the
extracted netlist (capacitance only), if_flat on kw_core alone at the five corners (1.554 to
2.958 dB), and the planted layout fault (tests/faults/layout_swap.patch) caught by lvs. `make
extract` also stops on any MOS whose drain, gate and source share one net other than a supply.

The receiver. `signoff run signoff/konari_wake.toml` ended SIGNOFF OPEN: 22 of its 24 spec items
passed, and the two that did not are mds and model_match, which are not built yet and are listed
in signoff/pending. Both planted faults of this configuration were caught: if_lofilter_long by
if_flat, and cal_decision_inverted (the successive-approximation decision inverted in rtl/kw_cal.sv)
by logic_bench. The view of each row:
- extracted (the extracted kw_core with the schematics of kw_bias, kw_dco and kw_div16): conv_gain,
  if_flat, idd, rx_typ, rx, det_offset;
- schematic (no kw_core in the deck): dco_low, dco_high, dco_step, dco_monotonic, dco_mc_step,
  dco_mc_monotonic, bias_start, bias_loop, dco_start, dco_loop;
- model with transistors: cal_lo, the schematic DCO's frequency of the word that kw_cal chose on
  the DCO model fitted to that corner's transistor run;
- model and logic: cal_time and logic_bench (kw_cal through d_cosim on the model), logic_reset
  (Icarus), and the flow rows (kw_cal routed by the kit's OpenROAD flow). The table was made by
`python3 -m meas.crossings signoff/konari_wake.toml build/signoff/konari_wake/spec/values.csv --by
row` from that run.

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_lowv | margin | status |
|---|---|---|---|---|---|---|---|---|
| det_offset (mV) | >= -5, <= 5 | -2.544 to 2.866 (8 samples) |  |  |  |  | 2.134 | stretch, gates nothing: met |
| conv_gain (dB; if_mhz 20 / 50 / 80) | >= 34 | 50.53 / 49.84 / 48.67 | 48.67 / 46.48 / 43.93 | 49.03 / 46.82 / 44.95 | 49.68 / 49.12 / 48.1 | 47.47 / 46.56 / 45.37 | 9.93 | met |
| if_flat (dB) | <= 3 | 2.212 | 2.958 | 2.488 | 1.554 | 2.013 | 0.04231 | met |
| dco_low (GHz; vdd 1.08 / 1.32) | <= 1.9 | 1.575 / 1.44 | 1.498 / 1.362 | 1.502 / 1.353 | 1.639 / 1.571 | 1.321 / 1.28 | 0.2607 | met |
| dco_high (GHz; vdd 1.08 / 1.32) | >= 2 | 2.369 / 2.382 | 2.136 / 2.162 | 2.175 / 2.17 | 2.637 / 2.646 | 2.159 / 2.17 | 0.1358 | met |
| dco_step (MHz; vdd 1.08 / 1.32) | <= 12 | 7.072 / 7.827 | 6.884 / 6.821 | 7.378 / 6.841 | 8.726 / 8.813 | 7.109 / 6.374 | 3.187 | met |
| dco_monotonic (codes; vdd 1.08 / 1.32) | <= 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 | met |
| cal_lo (MHz) | <= 30 | 6.428 | 7.101 | 3.128 | 0.719 | 1.193 | 22.9 | met |
| cal_time (us) | <= 25 | 20.27 | 20.27 | 20.27 | 20.27 | 20.27 | 4.734 | met |
| idd (mA) | <= 1.3 | 1.099 |  |  |  |  | 0.2012 | met |
| mds (dBm) | <= -60 | **no figure** | **no figure** | **no figure** | **no figure** | **no figure** |  | **no figure at 5 of 5** |
| mds_stretch (dBm) | <= -66 | **no figure** | **no figure** | **no figure** | **no figure** | **no figure** |  | stretch, gates nothing: **no figure at 5 of 5** |
| rx_typ (mV) | >= 20 | 31.73 |  |  |  |  | 11.73 | met |
| rx (mV; vdd 1.08 / 1.32) | >= 10 | 23.82 / 38.29 | 18.73 / 49.76 | 14.8 / 34.44 | 10.27 / 24.57 | 13.89 / 30.52 | 0.27 | met |
| dco_mc_step (MHz) | <= 12 | 4.74 to 9.989 (8 samples) |  |  |  |  | 2.011 | met |
| dco_mc_monotonic (codes) | <= 0 | 0 to 0 (8 samples) |  |  |  |  | 0 | met |
| bias_start (us; ramp_us 1 / 100) | <= 5 | 0.05 / 0 | 0.25 / 0 | 0.002 / 0 | 0 / 0 | 0.002 / 0 | 4.75 | met |
| bias_loop | <= 0.8 | 0.3454 | 0.3478 | 0.3533 | 0.3481 | 0.3414 | 0.4467 | met |
| dco_start (us) | <= 1 | 0.1523 | 0.2491 | 0.295 | 0.0088 | 0.0123 | 0.705 | met |
| dco_loop | <= 0.25 | 0.0142 | 0.0022 | 0.0012 | 0.005 | 0.0067 | 0.2358 | met |
| model_match (dB; if_mhz 20 / 50 / 80) | <= 1.5 | **no figure** / **no figure** / **no figure** | **no figure** / **no figure** / **no figure** | **no figure** / **no figure** / **no figure** | **no figure** / **no figure** / **no figure** | **no figure** / **no figure** / **no figure** |  | **no figure at 15 of 15** |
| logic_bench | <= 0 | 0 |  |  |  |  | 0 | met |
| logic_reset | <= 0 | 0 |  |  |  |  | 0 | met |
| flow_setup (ns) | >= 0 | 3.049 |  |  |  |  | 3.049 | met |
| flow_hold (ns) | >= 0 | 0.0953 |  |  |  |  | 0.0953 | met |
| flow_violations | <= 0 | 0 |  |  |  |  | 0 | met |

rx at ff_hot and 1.08 V (10.27 mV) and if_flat at ss_cold (2.958 dB) are met with little margin.
The same run printed, outside the rows: the LO at the stage-1 gate (core_gain.lo_if1_mv) of 17.87
to 57.01 mV against a 15 mV target, stage 1's gain with the LO running (core_gain.stage1_gain_db)
of 10.93 to 11.85 dB, the LO at the IF output before the burst (rx.lo_if_out_mv) of 10.90 to
70.73 mV peak differential, rx's baseline drift of -0.450 to 0.209 mV, and the mean drop across the
mixer's R_L (rx.mix_drop_mv) of 236.0 to 574.5 mV.

Calibration in that run, by corner (cal bench: transistor word, the model's worst error at codes left
out of its fit, and the counts of the nine windows):

| corner | word | LO error (MHz) | done (us) | model residual (MHz) | window counts |
|---|---|---|---|---|---|
| tt | 163 | 6.428 | 20.266 | 0.917 | 229 230 259 244 251 247 245 244 244 |
| ss_cold | 200 | 7.101 | 20.266 | 0.628 | 221 221 242 254 248 244 246 246 245 |
| ss_hot | 191 | 3.128 | 20.266 | 1.205 | 222 222 245 233 239 242 243 243 244 |
| ff_hot | 121 | 0.719 | 20.266 | 5.179 | 247 247 220 233 240 243 245 245 244 |
| ff_lowv | 212 | 1.193 | 20.266 | 1.388 | 206 205 233 251 242 246 243 245 245 |

The model's residual misses its 3 MHz aim at ff_hot (listed). logic_tb ran twelve typed cases
(typical, slow and fast curves, three drifting rings, a late ring, a late and drifting ring, an
over-range ring, a fast ring before the bias is up, a dead bias and a ring that stops) with no
failure. kw_cal through the flow: 661 cells without fill (8908.7 um^2) in a 140 um core, worst setup
slack 3.049 ns (slow corner) and hold slack 0.095 ns (fast corner) with a 5 % derate, no routing
violation. dco_start: the DCO starts within 0.009 to 0.295 us of a 0.2 us supply ramp, and its supply
loop rings 0.001 to 0.014 of a 2.5 uA step into vh.

Bench times in that run, each the wall time of one run under the run's own parallel load (from the
run folders' file times):
- bias_loop: 5 runs, 0.0 min
- bias_start: 10 runs, 0.0 min
- cal: 5 runs, 3.7 to 5.3 min, mean 4.4
- core_gain: 15 runs, 9.7 to 12.0 min, mean 10.6
- dco_mc: 8 runs, 1.0 to 1.2 min, mean 1.1
- dco_start: 5 runs, 9.0 to 12.8 min, mean 10.6
- dco_sweep: 10 runs, 12.9 to 19.1 min, mean 16.1
- det_offset: 8 runs, 0.1 min or less
- flow: 1 run, 3.6 min
- idd: 1 run, 6.1 min
- if_ac: 5 runs, 0.0 min
- logic_reset: 1 run, 0.0 min
- logic_tb: 1 run, 0.3 min
- rx: 11 runs, 10.7 to 16.1 min, mean 13.8

The rows that the core touches, extracted (that run) beside the schematic (the CI run of 3824617,
before the core was drawn):

| row | limit | view | tt | ss_cold | ss_hot | ff_hot | ff_lowv |
|---|---|---|---|---|---|---|---|
| conv_gain (dB; if_mhz 20 / 50 / 80) | >= 34 | extracted | 50.53 / 49.84 / 48.67 | 48.67 / 46.48 / 43.93 | 49.03 / 46.82 / 44.95 | 49.68 / 49.12 / 48.1 | 47.47 / 46.56 / 45.37 |
| | | schematic | 52.42 / 50.68 / 48.13 | 48.35 / 46.2 / 43.44 | 48.81 / 46.35 / 44.34 | 51.3 / 50.58 / 49.61 | 49.27 / 47.8 / 46.15 |
| if_flat (dB) | <= 3 | extracted | 2.212 | 2.958 | 2.488 | 1.554 | 2.013 |
| | | schematic | 2.054 | 2.76 | 2.432 | 1.369 | 1.821 |
| rx (mV; vdd 1.08 / 1.32) | >= 10 | extracted | 23.82 / 38.29 | 18.73 / 49.76 | 14.8 / 34.44 | 10.27 / 24.57 | 13.89 / 30.52 |
| | | schematic | 24.84 / 57.24 | 19.01 / 58.77 | 13.7 / 46.35 | 14.98 / 35.88 | 20.19 / 44.95 |
| rx_typ (mV) | >= 20 | extracted | 31.73 | | | | |
| | | schematic | 41.14 | | | | |
| idd (mA) | <= 1.3 | extracted | 1.099 | | | | |
| | | schematic | 1.058 | | | | |

`make sim CORNER=ss TEMP=85` on a fresh clone of commit 28f0572 (extracted core; its cells equal
e8f6efc's) calibrated word 203 (1.9516 GHz with the divider on, 1.9517 GHz off) and gave a baseband
step of 28.42 mV with 0.009 mV of baseline drift.

Crossings. The crossings of process, passives, supply and temperature that the locked corners leave
out are run outside CI. doc/crossings.md holds `make crossings-core` on commit 49e64d5 (its cells
equal e8f6efc's), the benches that hold kw_core (if_ac, rx, det_offset) at all 16 crossings on the
extracted core: rx 10.17 to 49.76 mV on 49e64d5, before kw_dco's divider buffer moved to ai
(bc4c275). That move lowers lo's swing and rx at ss and 1.08 V, and rx at ss, 1.08 V, 85 C, bcs now
fails the 10 mV row: 9.27 mV (`signoff sim signoff/crossings.toml rx --corner ss_lv_hot_bcs` on
d563d50, extracted core; 10.17 mV on the same tree with kw_dco as it was before bc4c275), listed in
signoff/pending as crossing_rx_ss_lv_hot_bcs. The other crossings were not re-run. The 49e64d5 run gave
if_flat 1.47 to 3.03 dB with one miss at ss, 1.32 V, -20 C, wcs (3.030 dB, listed), det_offset (no
mismatch) under 1 uV. Its netlist column reads schematic, as `signoff sim` labels its runs; each rx
log prints kw_core: extracted. doc/crossings-cal.md holds cal at all 16 crossings on bc4c275, the mended divider
(cal_lo 1.43 to 7.93 MHz at 15, done at 20.27 us; no figure at ss, 1.08 V, 85 C, bcs, where the
model's word lies outside the measured neighbours: listed), on the schematic DCO; dco_start was
not re-run at the crossings after the divider's buffer moved. doc/crossings-dco.md holds dco_sweep
at all 16 on bc4c275 (div_count 0.06 to 0.81 edges, dco_low 1.843 GHz at worst, dco_high 2.069). doc/crossings-schematic.md holds the full run of `make crossings` on the schematic (commit
2e9b46f), whose DCO and bias rows stand for the crossings; kw_dco has since gained its start-up
kick, which is off in regulation (at the locked corners dco_sweep's steps moved by 0.25 MHz or
less), and dco_sweep was not re-run at the crossings (one reversed DCO step at ff, 1.08 V, -20 C,
bcs, listed).

The receiver under mismatch (`make mc`, outside CI) is in doc/rx-mismatch.md. It was run before
bc4c275, whose divider buffer lowers rx at the slow corners at 1.08 V, so its figures at ss are now
high. On the extracted core at its two weakest points, 8 samples each, rx gave 8.54 to 10.96 mV at
ff, 1.08 V, 85 C, bcs and 7.42 to 15.10 mV at ss, 1.08 V, 85 C, bcs, so 8 of 16 samples miss 10 mV
(listed).

Not built yet, and so not measured: mds and its stretch row (the sensitivity model), model_match
(the chain model), the circuit fault that moves a model figure, and the datasheet. signoff/pending
lists each of them.

## How it works

The BAW and the on-chip capacitive transformer (C1, C2) with the 6 nH off-chip inductor give about
10 dB of passive voltage gain from the source EMF to the gate of M1. Most of the tank's on-chip
capacitance is a PMOS in inversion rather than MIM, because the MIM corner (+-10 %) would detune the
tank against the fixed inductor while the gate oxide moves only about +-4 %. M1 converts the RF to
current, and M2, switched by the LO on its gate, chops that current at 1.95 GHz into R_L, so the IF
appears at mix with a conversion gain of (1/pi) gm0 R_L. An RC section (8 kohm into the stage-1 gate network) removes most of the LO before
the first IF stage. The three IF stages (about 12 dB each, coupling corners near 1.8 MHz) bring the
IF to a few hundred millivolts. The detector takes it through a 2.5 MHz high-pass (500 fF into
127 kohm), so neither stage 3's output offset nor the slow tail that opening settle leaves in the
stages reaches it, and its weak-inversion source-follower pair rectifies the IF onto a 10.6 pF
filter capacitor (about 1.3 MHz). bb_ref comes from an identical pair whose gates sit at the IF
common mode, so a comparator can sit between bb_out and bb_ref.

Because the IF may lie anywhere from 20 to 80 MHz, the ring DCO needs no PLL. It is calibrated once:
kw_cal counts the divided DCO against the 16 MHz reference over 2 us windows and searches the 8-bit
word by successive approximation. The ring sets its own current: it runs from a node vh fed by 32
PMOS sources, and a small amplifier holds the drop of four more units into R_1 equal to vh. The ring
then draws I = 8 vh / R_1, and since a starved ring draws I = 3 C vh f, its frequency is
f = 8 / (3 R_1 C), so the thresholds drop out. The supply does not, because the bank's MOS
capacitance follows vdd: a held word moves with the supply (word 0 at tt runs at 1.546 GHz at
1.08 V and 1.411 GHz at 1.32 V: dco_low in `signoff sim signoff/konari_wake.toml dco_sweep` on
bc4c275, schematic), and a supply change after calibration moves the IF until the DCO is calibrated
again. What is left for the bank to cover is the resistor corner (+-10 %), the supply and the
bank's own C-V. Where the ring cannot reach that rate (slow
devices at 1.08 V) the loop runs near its limit, and there its start from the operating point
creeps for a few hundred nanoseconds; calibration counts over 2 us windows and does not see it,
and the trims and the tuning sweep start 300 ns after the operating point. From a supply ramp the
loop's amplifier is dead until vh is up (its pair's gates sit at 0.6 vh), so a small kick pulls its
output down while vh is below about 0.35 V and lets go once the ring runs.

Calibration is judged on a model, because a 20 us search at 2 GHz is too long for a transistor run.
model/kw_dco.va gives the LO as 1/f = (C_0 - sum of w_k C_k) / I, with a start-up law, and is fitted
at each corner to about 17 transistor codes around the trimmed word (the trim's trials and each bit
of the word toggled). Its divided frequency drives an XSPICE oscillator, gated by div_en and a
ring-alive flag, into kw_cal's Verilator model through d_cosim. The LO error is then read back on the
transistors: the frequency, with the divider off, of the word the logic chose.

During a transient start-up the settle input closes transmission gates across every IF bias
resistor and clamps the IF output, so the AC couplings charge in nanoseconds. The output clamp opens
about 15 ns after the stage switches, so their release step never reaches the detector.

## Using it

`make test` is the test command (CI runs it through `.ci/run`). It builds and runs the logic
benches, compiles the DCO model and kw_cal's d_cosim library, draws and extracts kw_core, runs pytest on the measurement code, runs `signoff run
signoff/kw_core.toml` and `signoff run signoff/konari_wake.toml`, and prints signoff/pending and
the wall time.

`make layout` draws kw_core in batch Magic from layout/kw_core.tcl and the three block scripts
(build/layout/kw_core.gds; nothing drawn is committed). `make extract` runs Magic's extraction of it
(`signoff extract layout/extract.toml kw_core`, capacitance only) and reduces that netlist for
simulation with layout/reduce.py: parallel fingers merged with m and the floating resistor-body nets
eliminated, the same circuit three times faster to simulate (build/extracted/kw_core_sim.spice,
which both configurations name as kw_core's extracted netlist). `make picture` draws
doc/kw_core_layout.png from the GDS.

`make cal CORNER=ss TEMP=85` runs calibration at one corner (VDD defaults to 1.2): one transistor
run of kw_bias, kw_dco and kw_div16 with the mixer on the LO (settle from the operating point, the
trim's search to 1.95 GHz, the fit codes around the trimmed word with the divider on and off),
model/kw_dco.va fitted to it, then kw_cal through d_cosim (Verilator) on the fitted model's gated
XSPICE clock against the 16 MHz reference. It prints the calibrated word, its transistor frequency
with the divider off, the model's residual at codes left out of the fit, and each window's count
(build/cal/). `make model` compiles kw_dco.va with OpenVAF and kw_cal for d_cosim into build/model/;
`make cal` runs it first.

`make sim CORNER=ss TEMP=85` simulates the whole receiver for 1 us at the word that `make cal`
gives at that corner, with the extracted kw_core (`CORE=schematic` for its schematic): settle is
held to 0.15 us and a -60 dBm burst starts at 0.3 us. It prints which kw_core it ran, the word and
where it came from, and the baseband step (mean bb_out over 0.8 to 1.0 us minus its mean over 0.2
to 0.3 us). CORNER is tt, ss or ff.

`make logic` runs the calibration logic's Icarus bench on typed tuning curves and its reset test.
`make flow` takes kw_cal through the kit's stock OpenROAD flow in build/flow (flow/config.mk,
flow/kw_cal.sdc; two cores, about 4 minutes) and prints the worst setup and hold slack of the slow
and fast corners and the routing violations. The flow's own `make lvs` fails as installed, so
nothing here depends on it.

Longer runs stay outside CI, and their results are recorded. `make crossings` runs
signoff/crossings.toml, the crossings of process, passives, supply and temperature that the five
locked corners leave out (if_ac, dco_sweep, rx, bias_start at the 1 us ramp, bias_loop and the
detector offset at each, on the extracted core), and writes doc/crossings.md from that run's
spec/values.csv with meas/crossings.py. `make crossings-core` runs only the benches that hold
kw_core (if_ac, rx, det_offset) at every crossing and writes doc/crossings.md with their rows.
`make mc` runs rx on the extracted core under 8 fixed-seed mismatch samples at each of the two
weakest points, ff and ss at 1.08 V, 85 C with both passives low (signoff/rx_mismatch.toml), and
writes doc/rx-mismatch.md the same way. A run that misses a row still writes its page, and make then ends
with an error.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`).
There are two configurations: signoff/kw_core.toml (kind analog: the drawn core's DRC in the kit's
KLayout deck, its LVS against the schematic with its children, the extracted netlist and if_flat on
kw_core alone, with the locked signoff/kw_core.limits.toml) and signoff/konari_wake.toml (every
transistor bench, with the locked signoff/konari_wake.limits.toml; every bench that holds kw_core
simulates its extracted netlist). The last line of a run is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI
prints: rows not met yet with their best figure, and every row, cell and fault of the specification
that is not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file: kw_bias, kw_mixer, kw_ifamp, kw_envdet, kw_dco, kw_div16, and the parents kw_core, kw_rx |
| benches/ | ngspice decks and the command benches (front_end.spice holds the source, BAW, inductor and pads; cal_loop.spice is the calibration loop around the DCO model that cal and logic_tb include) |
| meas/ | measurement code: raw reader, FFT conversion gain, settling check, tuning curve, trim, the DCO model's fit (dcofit), the calibration loop's record (calloop, calcheck), the DCO's start (dco_start), the flow's reports (flow), and the tables of a run's values.csv |
| model/ | kw_dco.va, the DCO's frequency against its word (OpenVAF; `make model`) |
| flow/ | kw_cal through the kit's OpenROAD flow: config.mk, kw_cal.sdc, run.sh and its Tcl pieces |
| layout/ | kw_core.tcl and the block scripts (kw_mixer, kw_ifamp, kw_envdet) for Magic, build.sh, fix_gds.py, reduce.py (the extracted netlist for simulation), floating_mos.py (the extraction's check for devices tied to nothing), extract.toml, plot.py (the picture) |
| rtl/, tb/ | kw_cal.sv, its Icarus bench on typed tuning curves and its reset test |
| signoff/ | the two configurations (kw_core.toml, konari_wake.toml), the locked limits, the pending list, and the two configurations run outside CI (crossings.toml, rx_mismatch.toml) |
| tests/ | pytest cases; cases/ holds inputs written here; faults/ holds the planted bugs |
| doc/ | design_review.rst (design review and its status), design-notes.md (design failures, cause and fix), crossings.md (extracted core) with crossings-schematic.md (the earlier schematic run), crossings-cal.md (cal), crossings-dco.md (dco_sweep) and rx-mismatch.md (made by meas/crossings.py), kw_core_layout.png (layout/plot.py) |
