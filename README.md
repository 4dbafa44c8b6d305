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

The drawn core. kw_core (the mixer, IF amplifier and detector) is drawn in Magic from the kit's
device generators (doc/kw_core_layout.png, made by layout/plot.py from the GDS): 821.5 x 131.3 um,
kw_core.area_um2 107817, kw_core.wiring_fF 1716.6 (the capacitance of the reduced netlist that the
benches simulate; Magic's netlist holds 2021.0 fF, the rest on the floating resistor bodies). In the
clean-clone run of `.ci/run` on commit 29ba71f, `signoff run signoff/kw_core.toml` ended SIGNOFF
PASS: zero DRC errors in the kit's KLayout deck, an LVS match against kw_core's schematic and its
children, the extracted netlist (capacitance only), if_flat on kw_core alone at the five corners,
and the planted layout fault (tests/faults/layout_swap.patch) caught by lvs.

The receiver. Every figure of the table below comes from that run's `signoff run
signoff/konari_wake.toml`: the extracted kw_core with the schematics of kw_bias, kw_dco and kw_div16
(kit models; no figure here comes from a model). That run ended SIGNOFF FAIL, in 3887 s (65 minutes,
against the 30-minute aim; nothing else ran on the machine). Two runs gave no figure, so signoff
left the conv_gain and rx rows out of values.csv whole (the table shows no figure for them): rx at
ss_cold, 1.32 V (bb_out's baseline moved 4.67 mV: settle was then released at 0.1 us) and
core_gain at ff_lowv, 20 MHz (the trim's log reader refused a trial printed equal to its target).
Both are mended in the commits after it (settle released at 0.15 us, as before; the trim reads each
decision from the run's next word) but no full CI run has been made of them: scratch transients of
the rx deck on the extracted core gave baseline drifts of -0.46 to 0.23 mV at the nine points they
covered (the locked points but ff_lowv), and pytest covers the trim case. The table was made by
`python3 -m meas.crossings signoff/konari_wake.toml build/signoff/konari_wake/spec/values.csv --by
row` from that run.

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_lowv | margin | status |
|---|---|---|---|---|---|---|---|---|
| det_offset (mV) | >= -5, <= 5 | -1.442 to 3.374 (8 samples) |  |  |  |  | 1.626 | stretch, gates nothing: met |
| conv_gain (dB; if_mhz 20 / 50 / 80) | >= 34 | **no figure** / **no figure** / **no figure** | **no figure** / **no figure** / **no figure** | **no figure** / **no figure** / **no figure** | **no figure** / **no figure** / **no figure** | **no figure** / **no figure** / **no figure** |  | **no figure at 15 of 15** |
| if_flat (dB) | <= 3 | 2.212 | 2.96 | 2.49 | 1.554 | 2.014 | 0.04043 | met |
| dco_low (GHz; vdd 1.08 / 1.32) | <= 1.9 | 1.575 / 1.44 | 1.498 / 1.362 | 1.502 / 1.353 | 1.639 / 1.571 | 1.32 / 1.279 | 0.2614 | met |
| dco_high (GHz; vdd 1.08 / 1.32) | >= 2 | 2.369 / 2.382 | 2.136 / 2.162 | 2.175 / 2.169 | 2.636 / 2.645 | 2.158 / 2.168 | 0.1358 | met |
| dco_step (MHz; vdd 1.08 / 1.32) | <= 12 | 7.166 / 7.83 | 6.894 / 6.708 | 7.46 / 6.926 | 8.97 / 8.57 | 7.17 / 6.409 | 3.03 | met |
| dco_monotonic (codes; vdd 1.08 / 1.32) | <= 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 | met |
| cal_lo (MHz) | <= 30 | **no figure** | **no figure** | **no figure** | **no figure** | **no figure** |  | **no figure at 5 of 5** |
| cal_time (us) | <= 25 | **no figure** | **no figure** | **no figure** | **no figure** | **no figure** |  | **no figure at 5 of 5** |
| idd (mA) | <= 1.3 | 1.067 |  |  |  |  | 0.2334 | met |
| mds (dBm) | <= -60 | **no figure** | **no figure** | **no figure** | **no figure** | **no figure** |  | **no figure at 5 of 5** |
| mds_stretch (dBm) | <= -66 | **no figure** | **no figure** | **no figure** | **no figure** | **no figure** |  | stretch, gates nothing: **no figure at 5 of 5** |
| rx_typ (mV) | >= 20 | 32.56 |  |  |  |  | 12.56 | met |
| rx (mV; vdd 1.08 / 1.32) | >= 10 | **no figure** / **no figure** | **no figure** / **no figure** | **no figure** / **no figure** | **no figure** / **no figure** | **no figure** / **no figure** |  | **no figure at 10 of 10** |
| dco_mc_step (MHz) | <= 12 | 6.11 to 9.225 (8 samples) |  |  |  |  | 2.775 | met |
| dco_mc_monotonic (codes) | <= 0 | 0 to 0 (8 samples) |  |  |  |  | 0 | met |
| bias_start (us; ramp_us 1 / 100) | <= 5 | 0.05 / 0 | 0.25 / 0 | 0.002 / 0 | 0 / 0 | 0.002 / 0 | 4.75 | met |
| bias_loop | <= 0.8 | 0.3454 | 0.3478 | 0.3533 | 0.3481 | 0.3414 | 0.4467 | met |
| model_match (dB) | <= 1.5 | **no figure** | **no figure** | **no figure** | **no figure** | **no figure** |  | **no figure at 5 of 5** |
| logic_bench | <= 0 | **no figure** |  |  |  |  |  | **no figure at 1 of 1** |
| logic_reset | <= 0 | 0 |  |  |  |  | 0 | met |
| flow_setup (ns) | >= 0 | **no figure** |  |  |  |  |  | **no figure at 1 of 1** |
| flow_hold (ns) | >= 0 | **no figure** |  |  |  |  |  | **no figure at 1 of 1** |
| flow_violations | <= 0 | **no figure** |  |  |  |  |  | **no figure at 1 of 1** |

The rows that the core touches, figure by figure from the same run's logs (extracted) beside the
schematic's (the CI run of 3824617, before the core was drawn):

| row | limit | view | tt | ss_cold | ss_hot | ff_hot | ff_lowv |
|---|---|---|---|---|---|---|---|
| conv_gain (dB; if_mhz 20 / 50 / 80) | >= 34 | extracted | 50.61 / 49.92 / 48.45 | 48.72 / 46.52 / 43.96 | 49.06 / 46.85 / 44.97 | 49.72 / 49.15 / 48.28 | no figure / 46.59 / 45.57 |
| | | schematic | 52.42 / 50.68 / 48.13 | 48.35 / 46.2 / 43.44 | 48.81 / 46.35 / 44.34 | 51.3 / 50.58 / 49.61 | 49.27 / 47.8 / 46.15 |
| if_flat (dB) | <= 3 | extracted | 2.212 | 2.960 | 2.490 | 1.554 | 2.014 |
| | | schematic | 2.054 | 2.76 | 2.432 | 1.369 | 1.821 |
| rx (mV; vdd 1.08 / 1.32) | >= 10 | extracted | 23.91 / 38.61 | 18.85 / no figure | 14.85 / 34.96 | 10.64 / 24.55 | 13.63 / 30.64 |
| | | schematic | 24.84 / 57.24 | 19.01 / 58.77 | 13.7 / 46.35 | 14.98 / 35.88 | 20.19 / 44.95 |
| rx_typ (mV) | >= 20 | extracted | 32.56 | | | | |
| | | schematic | 41.14 | | | | |
| idd (mA) | <= 1.3 | extracted | 1.067 | | | | |
| | | schematic | 1.058 | | | | |

The extracted core's mixer load is 4.5 kohm (3.5 kohm on the schematic run), its couplings sit at
1.8 MHz with half the MIM units, and its LO filter has no shunt MIM (doc/design-notes.md, "Drawn
core re-centred on its extraction"). rx at ff_hot and 1.08 V (10.64 mV) and if_flat at ss_cold
(2.960 dB) are met with little margin.

Bench times in that run, each the wall time of one run under the run's own parallel load:
- bias_loop: 5 runs, 0.0 to 0.0 min, mean 0.0
- bias_start: 10 runs, 0.0 to 0.1 min, mean 0.0
- core_gain: 15 runs, 3.0 to 15.7 min, mean 11.1
- dco_mc: 8 runs, 0.9 to 1.5 min, mean 1.2
- dco_sweep: 10 runs, 11.4 to 16.1 min, mean 13.6
- det_offset: 8 runs, 0.0 to 0.1 min, mean 0.0
- idd: 1 run, 4.7 min
- if_ac: 5 runs, 0.0 to 0.0 min, mean 0.0
- logic_reset: 1 run, 0.0 min
- rx: 11 runs, 12.6 to 14.5 min, mean 13.4

The same run printed, outside the rows: the LO at the stage-1 gate (core_gain.lo_if1_mv) of 32.77
to 42.63 mV at tt and 17.60 to 57.22 mV over the corners, against a 15 mV target; stage 1's gain
with the LO running (core_gain.stage1_gain_db) of 10.95 to 11.85 dB; the LO at the IF output before
the burst (rx.lo_if_out_mv) of 10.75 to 69.89 mV peak differential; rx's baseline drift of -0.23 to
0.60 mV where it gave a figure.

Crossings. The crossings of process, passives, supply and temperature that the locked corners leave
out: doc/crossings.md holds `make crossings-core` on commit 4cb1621 (its working tree differed
only in docs), the benches that hold kw_core (if_ac, rx, det_offset) at all 16 crossings on the
extracted core. Its netlist column reads schematic, as `signoff sim` labels its runs; each rx log
prints kw_core: extracted, and every run's cells.spice holds the project's extracted kw_core. rx
gives a figure at every crossing, 10.22 mV (ss, 1.08 V, 85 C, bcs) to 50.51 mV, with baselines
within 0.46 mV (the two crossings that gave no figure on the schematic now read 11.70 and 17.20 mV,
and ss_lv_hot_bcs 10.22 against 9.26); if_flat reads 1.48 to 3.03 dB and misses at ss, 1.32 V,
-20 C, wcs (3.032 dB, listed); det_offset (no mismatch) stays under 1 uV. doc/crossings-schematic.md
holds the full run of `make crossings` on the schematic (commit 2e9b46f), whose DCO and bias rows
stand: those cells are unchanged since, and dco_sweep, bias_start and bias_loop were not re-run at
the crossings (one reversed DCO step at ff, 1.08 V, -20 C, bcs, listed).

The receiver under mismatch at tt (signoff/rx_mismatch.toml, outside CI) is in doc/rx-mismatch.md:
29.69 to 52.15 mV over 8 samples on the schematic blocks (commit 4c85ce0); it has not been re-run
on the drawn core.

Not built yet, and so not measured: cal_lo and cal_time (the cal bench on the Verilog-A DCO model),
mds and its stretch row (the sensitivity model), model_match, logic_bench (on the DCO model), and
the flow rows of kw_cal. The calibration logic is meanwhile checked by its own Icarus bench
(`make logic`: 11 cases on typed tuning curves, 0 failures). signoff/pending lists each of them.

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
| benches/ | ngspice decks and the command benches (front_end.spice holds the source, BAW, inductor and pads) |
| meas/ | measurement code: raw reader, FFT conversion gain, settling check, tuning curve, trim, and the tables of a run's values.csv |
| layout/ | kw_core.tcl and the block scripts (kw_mixer, kw_ifamp, kw_envdet) for Magic, build.sh, fix_gds.py, reduce.py (the extracted netlist for simulation), extract.toml, plot.py (the picture) |
| rtl/, tb/ | kw_cal.sv, its self-checking bench and its reset test |
| signoff/ | the two configurations (kw_core.toml, konari_wake.toml), the locked limits, the pending list, and the two configurations run outside CI (crossings.toml, rx_mismatch.toml) |
| tests/ | pytest cases; cases/ holds inputs written here; faults/ holds the planted bugs |
| doc/ | design_review.rst (design review and its status), design-notes.md (design failures, cause and fix), crossings.md (extracted core) with crossings-schematic.md (the earlier schematic run) and rx-mismatch.md (made by meas/crossings.py), kw_core_layout.png (layout/plot.py) |
