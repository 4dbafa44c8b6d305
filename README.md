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

Every figure below comes from the schematic (kit models, junction areas, `cparasitic` wire loads and
an estimate of each MIM's bottom plate; no block is drawn into these runs yet) in one clean-clone run
of `.ci/run` on commit 3824617 (`make test`, then `signoff run signoff/konari_wake.toml`) on an
8-core machine; no figure here comes from a model or an extracted layout. That run ended SIGNOFF
OPEN: every transistor row was met at every corner it names, and what failed is on the pending list
(the rows whose model, calibration bench or flow is not built yet). Its wall time was 2887 s (48
minutes, against the 30-minute aim); for its first 21 minutes a mismatch run of rx (three ngspice
processes) shared the machine, and the receiver benches now trim on the whole receiver's circuit,
about two minutes a run more than the DCO-alone trim. The table was made by `python3 -m
meas.crossings signoff/konari_wake.toml build/signoff/konari_wake/spec/values.csv --by row` from that
run; the margin is the worst figure's distance inside its limit. The run before it, on a88daab with
the DCO-alone trim, gave the same figures within 4.5 mV of rx (ss_cold at 1.32 V: 63.24 against 58.77 mV; 1.2 mV or less elsewhere) and 0.4 dB of conv_gain.

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_lowv | margin | status |
|---|---|---|---|---|---|---|---|---|
| det_offset (mV) | >= -5, <= 5 | -0.7656 to 2.131 (8 samples) |  |  |  |  | 2.869 | stretch, gates nothing: met |
| conv_gain (dB; if_mhz 20 / 50 / 80) | >= 34 | 52.42 / 50.68 / 48.13 | 48.35 / 46.2 / 43.44 | 48.81 / 46.35 / 44.34 | 51.3 / 50.58 / 49.61 | 49.27 / 47.8 / 46.15 | 9.44 | met |
| if_flat (dB) | <= 3 | 2.054 | 2.76 | 2.432 | 1.369 | 1.821 | 0.2398 | met |
| dco_low (GHz; vdd 1.08 / 1.32) | <= 1.9 | 1.575 / 1.44 | 1.498 / 1.362 | 1.502 / 1.353 | 1.639 / 1.571 | 1.32 / 1.279 | 0.2614 | met |
| dco_high (GHz; vdd 1.08 / 1.32) | >= 2 | 2.37 / 2.382 | 2.136 / 2.162 | 2.175 / 2.169 | 2.635 / 2.644 | 2.158 / 2.168 | 0.1357 | met |
| dco_step (MHz; vdd 1.08 / 1.32) | <= 12 | 7.455 / 7.772 | 7.532 / 6.797 | 7.278 / 7.503 | 8.877 / 8.996 | 7.107 / 6.266 | 3.004 | met |
| dco_monotonic (codes; vdd 1.08 / 1.32) | <= 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 | met |
| cal_lo (MHz) | <= 30 | **no figure** | **no figure** | **no figure** | **no figure** | **no figure** |  | **no figure at 5 of 5** |
| cal_time (us) | <= 25 | **no figure** | **no figure** | **no figure** | **no figure** | **no figure** |  | **no figure at 5 of 5** |
| idd (mA) | <= 1.3 | 1.058 |  |  |  |  | 0.242 | met |
| mds (dBm) | <= -60 | **no figure** | **no figure** | **no figure** | **no figure** | **no figure** |  | **no figure at 5 of 5** |
| mds_stretch (dBm) | <= -66 | **no figure** | **no figure** | **no figure** | **no figure** | **no figure** |  | stretch, gates nothing: **no figure at 5 of 5** |
| rx_typ (mV) | >= 20 | 41.14 |  |  |  |  | 21.14 | met |
| rx (mV; vdd 1.08 / 1.32) | >= 10 | 24.84 / 57.24 | 19.01 / 58.77 | 13.7 / 46.35 | 14.98 / 35.88 | 20.19 / 44.95 | 3.7 | met |
| dco_mc_step (MHz) | <= 12 | 6.062 to 9.573 (8 samples) |  |  |  |  | 2.427 | met |
| dco_mc_monotonic (codes) | <= 0 | 0 to 0 (8 samples) |  |  |  |  | 0 | met |
| bias_start (us; ramp_us 1 / 100) | <= 5 | 0.05 / 0 | 0.25 / 0 | 0.002 / 0 | 0 / 0 | 0.002 / 0 | 4.75 | met |
| bias_loop | <= 0.8 | 0.3454 | 0.3478 | 0.3533 | 0.3481 | 0.3414 | 0.4467 | met |
| model_match (dB) | <= 1.5 | **no figure** | **no figure** | **no figure** | **no figure** | **no figure** |  | **no figure at 5 of 5** |
| logic_bench | <= 0 | **no figure** |  |  |  |  |  | **no figure at 1 of 1** |
| logic_reset | <= 0 | 0 |  |  |  |  | 0 | met |
| flow_setup (ns) | >= 0 | **no figure** |  |  |  |  |  | **no figure at 1 of 1** |
| flow_hold (ns) | >= 0 | **no figure** |  |  |  |  |  | **no figure at 1 of 1** |
| flow_violations | <= 0 | **no figure** |  |  |  |  |  | **no figure at 1 of 1** |

Bench times in that run, each the wall time of one run under the run's own parallel load:
- bias_loop: 5 runs, 0.0 to 0.0 min, mean 0.0
- bias_start: 10 runs, 0.0 to 0.1 min, mean 0.0
- core_gain: 15 runs, 7.2 to 9.2 min, mean 8.0
- dco_mc: 8 runs, 0.9 to 1.3 min, mean 1.1
- dco_sweep: 10 runs, 10.0 to 15.1 min, mean 12.8
- det_offset: 8 runs, 0.0 to 0.0 min, mean 0.0
- idd: 1 run, 3.6 min
- if_ac: 5 runs, 0.0 to 0.0 min, mean 0.0
- logic_reset: 1 run, 0.0 min
- rx: 11 runs, 8.4 to 10.0 min, mean 9.3

The same run printed, outside the rows: the baseline drift of bb_out over 0.2 to 0.3 us (the
settling check; a run over 1 mV gives no figure) of -0.736 to 0.102 mV in rx and -0.809 to 0.171 mV
in core_gain, the largest at ss_hot; the LO at the stage-1 gate (core_gain.lo_if1_mv) of 16.83 to
24.00 mV at tt and 28.49 to 38.80 mV at ff_hot, against a 15 mV target; stage 1's gain with the LO
running (core_gain.stage1_gain_db) of 11.83 to 11.92 dB at ff_hot; and the LO at the IF output
before the burst (rx.lo_if_out_mv) of 6.78 to 70.48 mV peak differential.

The crossings of process, passives, supply and temperature that the locked corners leave out are
in docs/crossings.md, made by `make crossings` (outside CI; signoff/crossings.toml, 16 crossings,
schematic) on commit 2e9b46f, which holds the same circuits as the CI run above. That run ended
SIGNOFF FAIL. if_flat holds at every crossing (1.30 to 2.83 dB), and so do dco_low, dco_high,
dco_step (at most 10.97 MHz), bias_start and bias_loop; dco_monotonic fails at ff, 1.08 V, -20 C
with bcs passives (one step of -1.85 MHz at the MSB carry). signoff leaves the rx row out of the
page because two of its runs printed no figure; the figures from the same run's logs (mV):
ff_lv_hot_bcs 14.98, ff_lv_cold_bcs 32.63, ff_lv_hot_wcs 23.09, ff_hv_hot_wcs 44.94,
ff_hv_hot_rw_cb 44.95, ff_hv_cold_bcs 58.68, ss_hv_cold_wcs 63.24, ss_hv_hot_wcs 46.35,
ss_lv_cold_rw_cb 13.99, ss_lv_hot_bcs **9.26** (below 10), tt_lv_cold 25.49, tt_lv_hot 18.18,
tt_hv_cold 60.53, tt_hv_hot 40.93; ss_lv_cold_bcs and ss_lv_cold_rb_cw gave **no figure** (their
baselines moved -1.22 and -3.46 mV). Each miss is listed in signoff/pending with its attempts.

The receiver under mismatch at tt (signoff/rx_mismatch.toml: rx under 8 mismatch samples with
fixed seeds, outside CI) is in docs/rx-mismatch.md: the baseband step ranges from 29.69 to 52.15 mV
(nominal 41.14 mV in the CI run of 3824617), with baselines within 0.51 mV, from `signoff sim
signoff/rx_mismatch.toml rx --samples 8 -j 3` on commit 4c85ce0 (schematic); `make mc` runs the
same through `signoff run`. An earlier run, before the receiver benches trimmed on their own
circuit, read 7.72 mV at one sample, whose LO ran at 2.168 GHz instead of the trimmed 1.950 GHz
(docs/review.md, D5).

Not built yet, and so not measured: cal_lo and cal_time (the cal bench on the Verilog-A DCO model),
mds and its stretch row (the sensitivity model), model_match, logic_bench (on the DCO model), and
the flow rows of kw_cal. The calibration logic is meanwhile checked by its own Icarus bench
(`make logic`: 11 cases on typed tuning curves, 0 failures). No layout or model exists yet;
signoff/pending lists each of them.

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
f = 8 / (3 R_1 C): the supply and the thresholds drop out, and what is left for the bank to cover is
the resistor corner (+-10 %) and the bank's own C-V. Where the ring cannot reach that rate (slow
devices at 1.08 V) the loop runs near its limit, and there its start from the operating point
creeps for a few hundred nanoseconds; calibration counts over 2 us windows and does not see it,
and the trims and the tuning sweep start 300 ns after the operating point.

During a transient start-up the settle input closes transmission gates across every IF bias
resistor and clamps the IF output, so the AC couplings charge in nanoseconds. The output clamp opens
about 15 ns after the stage switches, so their release step never reaches the detector.

## Using it

`make test` is the test command (CI runs it through `.ci/run`). It builds and runs the logic
benches, draws and extracts kw_core, runs pytest on the measurement code, runs `signoff run
signoff/kw_core.toml` and `signoff run signoff/konari_wake.toml`, and prints signoff/pending and
the wall time.

`make layout` draws kw_core in batch Magic from layout/kw_core.tcl and the three block scripts
(build/layout/kw_core.gds; nothing drawn is committed). `make extract` runs Magic's extraction of it
(`signoff extract layout/extract.toml kw_core`, capacitance only) and reduces that netlist for
simulation with layout/reduce.py: parallel fingers merged with m and the floating resistor-body nets
eliminated, the same circuit three times faster to simulate (build/extracted/kw_core_sim.spice,
which both configurations name as kw_core's extracted netlist). `make picture` draws
docs/kw_core_layout.png from the GDS.

`make sim CORNER=tt TEMP=27` simulates the whole receiver for 1 us with the extracted kw_core
(`CORE=schematic` for its schematic): the DCO word is trimmed for 1.95 GHz at that corner, settle is
held to 0.15 us, and a -60 dBm burst starts at 0.3 us. It prints which kw_core it ran, the word and
the baseband step (mean bb_out over 0.8 to 1.0 us minus its mean over 0.2 to 0.3 us). CORNER is tt,
ss or ff.

`make logic` runs the calibration logic's self-checking bench and its reset test in Icarus.

Two longer runs stay outside CI, and their results are recorded. `make crossings` runs
signoff/crossings.toml, the crossings of process, passives, supply and temperature that the five
locked corners leave out (if_ac, dco_sweep, rx, bias_start at the 1 us ramp, bias_loop and the
detector offset at each), and writes docs/crossings.md from that run's spec/values.csv with
meas/crossings.py. `make mc` runs rx at tt under 8 fixed-seed mismatch samples
(signoff/rx_mismatch.toml) and writes docs/rx-mismatch.md the same way. Both take about half an
hour on 8 cores. A run that misses a row still writes its page, and make then ends with an error.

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
| benches/ | ngspice decks and the command benches (front_end.spice holds the source, BAW, inductor and pads) |
| meas/ | measurement code: raw reader, FFT conversion gain, settling check, tuning curve, trim, and the tables of a run's values.csv |
| layout/ | kw_core.tcl and the block scripts (kw_mixer, kw_ifamp, kw_envdet) for Magic, build.sh, fix_gds.py, reduce.py (the extracted netlist for simulation), extract.toml, plot.py (the picture) |
| rtl/, tb/ | kw_cal.sv, its self-checking bench and its reset test |
| signoff/ | the two configurations (kw_core.toml, konari_wake.toml), the locked limits, the pending list, and the two configurations run outside CI (crossings.toml, rx_mismatch.toml) |
| tests/ | pytest cases; cases/ holds inputs written here; faults/ holds the planted bugs |
| docs/ | review.md (design review and its status), design-notes.md (design failures, cause and fix), crossings.md (extracted core) with crossings-schematic.md (the earlier schematic run) and rx-mismatch.md (made by meas/crossings.py), kw_core_layout.png (layout/plot.py) |
