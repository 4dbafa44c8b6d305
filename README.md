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
         settle switches -- if_p/if_n --> kw_envdet: weak-inversion pair, C_f --> bb_out; replica --> bb_ref
```

## Results

Every figure below comes from the schematic (kit models, junction areas, `cparasitic` wire loads;
no block is drawn yet) in one clean-clone run of `.ci/run` on commit ada24bd (`make test`, then
`signoff run signoff/konari_wake.toml`) on an 8-core machine; no figure here comes from a model or
an extracted layout. That run ended SIGNOFF OPEN: every transistor row
was met at every corner it names, and what failed are only the rows whose benches are not built yet,
which stand in signoff/pending. Its wall time was 1004 s. Bench time is the wall time of one run
under that run's parallel load.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench, runs x min |
|---|---|---|---|---|---|---|
| conv_gain (dB, IF 20 / 50 / 80 MHz) | >= 34 | 48.6 / 48.3 / 46.3 | 44.6 / 44.8 / 43.9 | 45.1 / 45.2 / 44.2 | 47.0 / 45.9 / 45.0 | core_gain, 12 x 4 |
| if_flat (dB) | <= 3 | 1.85 | 2.51 | 2.14 | 1.28 | if_ac, 4 x 0.1 |
| dco_low (GHz, 1.08 / 1.32 V) | <= 1.90 | 1.677 / 1.428 | 1.508 / 1.507 | 1.444 / 1.565 | 1.855 / 1.498 | dco_sweep, 8 x 7.5 |
| dco_high (GHz, 1.08 / 1.32 V) | >= 2.00 | 2.432 / 2.066 | 2.131 / 2.151 | 2.071 / 2.274 | 2.773 / 2.231 | dco_sweep |
| dco_step (MHz, 1.08 / 1.32 V) | <= 12 | 9.64 / 7.19 | 9.89 / 9.55 | 10.56 / 10.36 | 6.49 / 5.52 | dco_sweep |
| dco_monotonic (codes) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | dco_sweep |
| dco_mc_step (MHz, 8 samples) | <= 12 | 6.23 to 10.90 | | | | dco_mc, 8 x 0.8 |
| dco_mc_monotonic (codes) | 0 | 0 in all 8 | | | | dco_mc |
| idd (mA) | <= 1.3 | 1.022 | | | | idd, 1 x 1.3 |
| rx_typ (mV) | >= 20 | 29.67 | | | | rx, 4 x 5 |
| rx (mV) | >= 10 | 29.67 | 17.92 | 13.44 | 16.39 | rx |
| bias_start (us, ramp 1 / 100 us) | <= 5 | 0.07 / 0 | 0.24 / 0 | 0.002 / 0 | 0.05 / 0 | bias_start, 8 x 0.1 |
| bias_loop | <= 0.8 | 0.345 | 0.348 | 0.353 | 0.348 | bias_loop, 4 x 0.1 |
| logic_reset (unknown outputs) | 0 | 0 | | | | logic_reset (Icarus), 1 x 0.1 |

The same run printed, outside the rows: the LO amplitude at the stage-1 gate (core_gain.lo_if1_mv)
of 15.7 to 16.9 mV at tt, 7.7 to 8.9 mV at ss_cold, 9.9 to 11.4 mV at ss_hot and 24.1 to 26.0 mV at
ff_hot, against a 15 mV target; and the LO shift between calibration and reception
(dco_sweep.div_shift_mhz) of -0.025 to +0.028 MHz. The planted fault (stage-2 IF coupling
capacitors entered in fF) was caught by if_flat.

Not built yet, and so not measured: cal_lo and cal_time (the cal bench on the Verilog-A DCO model),
mds and its stretch row (the sensitivity model), model_match, logic_bench (on the DCO model), and
the flow rows of kw_cal. The calibration logic is meanwhile checked by its own Icarus bench
(`make logic`: 11 cases on typed tuning curves, 0 failures). No layout, model or crossing run
exists yet; signoff/pending lists each of them.

## How it works

The BAW and the on-chip capacitive transformer (C1, C2) with the 6 nH off-chip inductor give about
10 dB of passive voltage gain from the source EMF to the gate of M1. Most of the tank's on-chip
capacitance is a PMOS in inversion rather than MIM, because the MIM corner (+-10 %) would detune the
tank against the fixed inductor while the gate oxide moves only about +-4 %. M1 converts the RF to
current, and M2, switched by the LO on its gate, chops that current at 1.95 GHz into R_L, so the IF
appears at mix with a conversion gain of (1/pi) gm0 R_L. An RC section removes most of the LO before
the first IF stage. The three IF stages (about 12 dB each, coupling corners below 1 MHz) bring the
IF to a few hundred millivolts, and the weak-inversion source-follower pair of the detector
rectifies it onto a 10.6 pF filter capacitor (about 1.3 MHz). bb_ref comes from an identical pair
fed with the IF common mode only, so a comparator can sit between bb_out and bb_ref.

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
benches, runs pytest on the measurement code, runs `signoff run signoff/konari_wake.toml`, and
prints signoff/pending and the wall time.

`make sim CORNER=tt TEMP=27` simulates the whole receiver on transistors for 1 us: the DCO word is
trimmed for 1.95 GHz at that corner, settle is held to 0.15 us, and a -60 dBm burst starts at
0.3 us. It prints the word and the baseband step (mean bb_out over 0.8 to 1.0 us minus its mean over
0.2 to 0.3 us). CORNER is tt, ss or ff.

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
The configuration is signoff/konari_wake.toml, which includes the specification's locked limits
(signoff/konari_wake.limits.toml). The last line of a run is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI
prints: rows not met yet with their best figure, and every row, cell and fault of the specification
that is not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file: kw_bias, kw_mixer, kw_ifamp, kw_envdet, kw_dco, kw_div16, and the parents kw_core, kw_rx |
| benches/ | ngspice decks and the command benches (front_end.spice holds the source, BAW, inductor and pads) |
| meas/ | measurement code: raw reader, FFT conversion gain, settling check, tuning curve, trim, and the tables of a run's values.csv |
| rtl/, tb/ | kw_cal.sv, its self-checking bench and its reset test |
| signoff/ | the configuration, the locked limits, the pending list, and the two configurations run outside CI (crossings.toml, rx_mismatch.toml) |
| tests/ | pytest cases; cases/ holds inputs written here |
| docs/ | review.md (design review and its status), design-notes.md (design failures, cause and fix), crossings.md and rx-mismatch.md (made by meas/crossings.py) |
