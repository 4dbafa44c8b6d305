# Design notes

Each design failure met on the way, with its cause and its fix. Figures are from schematic
simulations unless a note says otherwise.

## kw_bias

- The start-up stayed on. Its pull-down (gate on M1's gate node) was first 1u/1u, too weak against
  the pull-up at the 0.23 V gate voltage of a weak-inversion M1, so the start-up node sat at 0.64 V,
  the kick device injected 1.5 uA and the reference ran at 22 uA instead of 10. The pull-down now has
  M1's density (10u/2u) and the pull-up is weaker (0.3u/40u): the start-up node sits at 3 to 8 mV and
  the kick device carries 70 pA or less at every corner.
- The first vbn_dco branch (0.2 uA of follower bias) let I_dco/vdd fall 3.5 % from -20 to 85 C,
  because the follower's drop below vdd is PTAT and was not compensated. Twice the bias overshot
  (+2.7 %); 0.35 uA (a 2u/2u mirror of M1) gives +-0.6 %.
- In the bias_start deck the control-language name `eq` was read as the equality operator, so one
  guard was a syntax error that ngspice skipped silently before printing a figure. The variable was
  renamed, and each guard was tested by tightening its threshold in a scratch copy until it refused
  the figure.
- bias_loop under mismatch: a second, closed kw_bias in the deck is another mismatch draw, so asking
  the cut copy's current to lie within 1 % of it failed 6 of 8 samples. The loop-breaking inductor is
  a DC short, so the cut copy's operating point is the block's own; each copy is now only checked to
  be live.
- signoff includes a cell file only for the library cells that a deck instantiates, so a deck that
  used only kw_bias_open (the cut loop) met an unknown subcircuit. The deck also instantiates a
  closed kw_bias.
- The DCO reference branch first was a PMOS flipped-voltage follower. Its gate node sat between two
  current sources, and at the all-zero starting guess both were off, so Newton swung the follower
  between on and off and every operating point needed gmin stepping (which would hide a floating
  node, design review R4). The branch is now feed-forward: a resistor divider sets vdd/3, a diode
  and a follower at half its current density put that voltage on R_d (their PTAT Vgs difference
  cancels R_d's temperature coefficient), and a PMOS diode and mirror copy the current into vbn_dco.
  Newton now converges directly in 11 to 23 iterations; I_dco/vdd moves +-0.2 % over the supply and
  +-0.1 % over temperature at tt.
- The whole receiver still needed about 112 Newton iterations at ss_cold, above ngspice's default
  limit of 100, because the start-up's Newton path swings vbn_if and the IF tails take long to
  recover. The configuration raises itl1 to 1000, which keeps gmin stepping out of if_ac's operating
  point at every corner.
- The plan made the DCO's starving current follow vdd, on the assumption that the ring runs at
  I/(C vdd). The ring in fact runs at I/(C V_ring) where it is starved, and at 1.08 V it is not
  starved at all (the sink and its cascode sit in triode with v(vl) at 0.03 to 0.1 V), so there the
  ring's own devices set f. With I ~ vdd, f(128) spread 1.96x over the corners and supply ends.
  The vbn_dco branch now makes I = x (1/R_d + 1/R_u) - vdd/R_u, where x is the Vgs of a 2u/2u diode
  on the core's PTAT current: the current falls with vdd (0.7x from 1.08 to 1.32 V at tt) and rises
  on slow devices. The spread of f(128) fell to 1.43x (scratch transient of kw_bias + kw_dco at word
  128, eleven conditions). What is left comes from the ring at ss and 1.08 V, which runs about
  1.30 GHz at word 128 whatever its current.
- A first cut of that branch with a long diode (1u/8u, strong inversion) gave x a positive slope of
  about 1 mV/K, so the hot corners got 2.5x more current than the cold ones. A diode near w/l = 1
  and a follower at the diode's current density fixed the slope.
- A steeper supply slope (R_u 92 kohm) brought gmin stepping back into kw_bias's operating point at
  ss_cold. R_u is 117 kohm.
- The subtraction multiplies the diode's mismatch by about 3.6. A 1u/1u diode gave the best
  tracking but 4.0 % sigma of I_dco; 2u/2u gives 2.8 % (40 mismatch seeds, .op) for almost the same
  tracking.
- With the new branch the 1 us supply ramp at ss_hot starts within 2 ns, which prints as
  t_start_us = 0.002; the bench lists that figure as printed so that signoff reads it as microseconds.

- The vbn_dco branch that fell with vdd and rose on slow devices could not cover the resistor
  corner: its current went as 1/R of rppd, so at ff, 1.32 V, 85 C with wcs passives dco_sweep gave
  1.084 to 1.570 GHz (schematic, crossings run before this change), with no word near 1.95 GHz.
  kw_dco now sets its own ring current from R_1 and vh, and vbn_dco is a plain 2.5 uA copy (one
  PMOS unit into one diode unit) that biases its amplifier. kw_bias falls from about 57 to 38 uA.

## kw_cal

- The first window was short: div_en and the first window began on the same reference edge, and
  the divided clock's reset release and the run synchroniser ate two divided edges. The first two MSB
  counts then differed by 2 and every steady search took 10 windows (22.1 us). The divider now runs
  for 3 reference cycles before the first window: 9 windows, 20.1 us.
- The testbench first required settle to fall one cycle after the last change of w. When bit 0's
  trial is kept, the last change of w is the previous decision, 36 cycles earlier. The check now
  accepts exactly 62.5 ns or 2250 ns.
- In the reset test, rst_n set to 0 at time 0 gives no negative edge in simulation, so the outputs
  stayed unknown until the first clk_ref edge. The bench now starts rst_n unknown and drives it low
  at 1 ns, as a power-on reset would.
- The ring-stops case first stopped the ring at 3 us. Its frozen count (about 70) was below 128 and
  was refused anyway, so the case could not catch a count read without the handshake. It now stops
  at 4.2 us, late in the second window, where the frozen count exceeds 128.

### The logic bench on the DCO model and the flow

- The first fast-before-bias case (a ring 20 % fast, decaying over 0.4 us) gave a first MSB window
  of 241 counts, below the 244 target, so a logic that trusted one window would have decided right
  anyway and the case tested nothing. It now runs 60 % fast with a 0.6 us time constant on the slow
  curve, and the first window reads 252 (logic_tb on 057155f).
- The drifting cases (5 % slow, 2 us time constant) need four MSB windows in the d_cosim loop
  against three in the Icarus bench, and finish at 24.54 us against the 25 us limit: the +-1 count
  agreement waits until the drift falls under one count a window. A transistor start slower than
  that would miss cal_time; the cal bench's own starts (time constants of 3.4 to 8 ns) agree at once.
- Outside signoff ngspice ran the d_cosim loop on two threads; the deck sets num_threads=1 itself.
- The first floorplan was a 100 um core, 103 % full (global placement stopped with GPL-0301):
  kw_cal synthesises to 620 cells and 8510 um^2 on this kit. The core is now 140 um in a 180 um die,
  about 45 % full.
- Routing took 12 minutes on two cores, because the platform's 0.48 um horizontal track pitch does
  not divide the 3.78 um rows. Tracks at 0.48 x 0.42 um and a 0.3 global-route adjustment brought it
  to 4 minutes with the same slack within 11 ps and no violation.

## Calibration on the DCO model

- Fitted to the trimmed word and its eight toggles alone, kw_dco.va missed the transistors by
  7.1 MHz at word 128 (the trim's first trial) at ff_hot and 2.7 MHz at ss_hot (signoff sim cal on
  578becb), because the bank law adds each bit's capacitance independently, which holds only near
  the word it is fitted at. The ring at word 128 had been steady for some 20 ns there, so creep was
  not the cause. The bank is now fitted to the trim's trials as well (about 17 codes): the worst
  error fell to 2.08 MHz at the fitted codes and 1.55 MHz at the neighbours left out, and no final
  word changed.
- Only the ratio of the bank's capacitances to the ring current can be fitted from frequencies, so
  i_ring is held at 100 uA and the capacitances are fitted against it.
- XSPICE's d_and takes its inputs as a vector; written as two scalars the netlist stops with
  "Missing [".
- The cal bench takes bias settled as its operating point, and the start law from the ring's own
  start at that point (time constants of 3.4 to 8 ns), so its MSB windows agree at once. A bias still
  settling from a supply ramp is the logic bench's drifting and fast-before-bias cases, not this
  bench's.

## Front end (kw_mixer, kw_ifamp, kw_envdet)

- LO feedthrough at mix. The first mixer (M1 25 um at 200 uA, R_L 3.3 kohm, 37 fF) put 163 mV of LO
  at mix and 40 mV at the stage-1 gate. The switched drain current carries an LO fundamental of
  about 0.64 of its on current, so for a fixed mix pole the LO at mix stayed about 33 times the IF
  over six variants (gm/Id, M2 width, a neutralising capacitor, a steering device, a cancelling
  injection). Gain was moved from the mixer into the IF amplifier: R_L 2.5 kohm, (1/pi) gm0 R_L
  +5 dB instead of +8, IF amplifier 35 dB, C_L 96 fF, LO filter 8 kohm. The LO at the stage-1 gate
  is now 15.9 mV at tt and 24 mV at ff_hot with a stand-in LO, still above the 15 mV target.
- M2 sat in triode with lo held high (R_L 6 kohm), so mid's capacitance appeared at mix and its pole
  fell to 284 MHz. R_L 2.5 kohm and M2 10 um keep M2 saturated.
- The 15 kohm LO filter in series with the 100 kohm stage-1 bias resistor cost 1.2 dB of flat gain,
  and with the stage-1 gate node (about 30 fF) its pole fell to 250 MHz. R_f is now 8 kohm, and
  stages 2 and 3 use 50 kohm bias resistors with 3.6 pF to halve their parasitic load.
- Stage gain came out 8.2 dB instead of 11.6: the rds of the 0.13 um pair (23 kohm) loaded R_D. The
  pair is now 0.18 um long, with R_D 8 kohm and 11 tail units.
- A detector tail of four unit devices in series needed gmin stepping at tt. It is one long unit
  (2u/6u).
- The detector was pumped by the chain's start-up steps (LO start, settle release), and bb_out moved
  3.4 mV over 0.2 to 0.3 us. A transmission gate between if_p and if_n now clamps the output while
  settle is high.
- With the real DCO the clamp was not enough: at tt the release of the stage switches still sent a
  391 mV peak-to-peak step to the detector, whose 120 ns output pole then drifted bb_out by 1.3 mV
  over the baseline window (limit 1 mV). The clamp now opens about 15 ns after the stage switches
  (a 0.5u/2u PMOS charging 50 fF), after their release step has passed: the step at the detector
  falls to 75 mV and the drift to about 0.3 mV.
- At ff_hot the LO that leaks through the IF stages (their gain at 1.95 GHz is near 0 dB, and
  125 mV peak-to-peak reached if_p - if_n) was rectified by the detector pair, so bb_out kept rising
  for 0.15 us after the clamp opened and its baseline moved 1.31 mV over 0.2 to 0.3 us (rx at
  ff_hot, no figure). A 10 kohm and 50 fF low-pass (about 290 MHz) ahead of each detector gate
  fixed it (15.9 mV step, -0.07 mV drift at ff_hot), but its load on if_p and if_n took the IF
  ripple at ss_cold from 1.97 to 3.18 dB (if_flat missed in the first whole run). The filter is now
  30 kohm into 15 fF (about 210 MHz with the pair's gate): if_ac at ss_cold gives 2.51 dB, and rx
  gives 16.4 mV at ff_hot with -0.03 mV of drift.
- Mixer conversion at ss_cold was 5 dB below tt, because kw_bias gives about 60 % of its tt current
  there and M1 was dense. M1 now has 12 fingers at a lower density and M2 10 um: the chain gain at
  ss_cold rose from 42.0 to 44.1 dB.
- gm/(2 pi C_f) understates the detector's output pole by n, because the source followers add gmb;
  with 8.8 pF the pole was 1.51 MHz at tt and 1.70 MHz at ff_hot. C_f is 10.6 pF.
- The match first peaked at 1.955 GHz at tt, so the cap-wcs corners lost 1.6 dB at 2.00 GHz. C1 and
  C2 were scaled by 0.97, which centres the match about 1.5 % high.
- The tank detuned with the MIM corner (review X2). rx at ss, 1.08 V, -20 C with both passives
  bcs gave 4.23 mV, and a scratch run of the core_gain deck with saved inner nodes there read 38.8 dB
  of conversion gain against 44.8 dB with both passives wcs: the gate lost 2.0 dB, the mixer 3.0 dB
  (R_L 18 % lower, and the slow LO described below) and the IF amplifier 1.0 dB. The tank's
  capacitance was about 80 % MIM, so MIM -10 % moved it about 4 %; at -60 dBm the detector sits in
  its square law, so each dB lost at IF cost two at bb_out. Most of the tank capacitance is now a
  PMOS in inversion from rf_tank to vdd (0.55 pF, whose oxide moves +-4 % with the MOS corner),
  with C1 and C2 scaled to 0.41 of their area. The EMF-to-gate gain at 2.00 GHz (scratch .ac, LO
  held high) is now 10.0 / 9.5 / 9.6 dB at tt with typical / bcs / wcs MIM, against 9.4 / 7.5 / 8.5
  dB before, and 8.6 to 10.0 dB at ss and ff, -20 and 85 C, with either MIM corner.
- Two routes to more gain at the gate failed in scratch .ac runs: a larger C2 (tap ratio up to
  1.4x) left the peak at 10.2 dB, because the inductor's loss and R_b already set it; and M1 at 24
  fingers for a higher gm/Id loaded the tank through C_blk and lost 2 dB at the gate.
- A lower vcm (replica resistor 20 instead of 30 kohm) gave the IF stages 0.1 V more headroom at
  ff, 1.08 V, 85 C, but put vcm into the settle switches' dead zone at ss, 1.08 V, -20 C (neither
  half conducts near 0.65 V): with settle closed the stage-2 gates sat 15 mV apart, and bb_out drifted
  2.36 mV over the baseline window (scratch run, ss, 1.08 V, -20 C, bcs). The resistor stays 30 kohm.
- The MIM bottom-plate estimate (review L1, 7 aF/um^2 on the node of each MINUS terminal) took
  if_ac at ss_cold from 2.51 to 3.00 dB (signoff if_ac run, before the stages changed). The stages
  now carry 14 tail units with 6.75 kohm loads: the same drop as 11 units with 8 kohm, and a quarter
  more bandwidth, for 81 uA more at tt. if_ac gives 2.74 dB at ss_cold and 2.80 dB at ss, 1.32 V,
  -20 C, wcs.
- The mixer load went from 2.5 to 3.5 kohm (+2.9 dB of conversion) with C_L cut from 96 to 59 fF to
  hold the mix pole; the LO at mix grows with R_L in step with the IF.
- The LO from the DCO has slow edges at ss and -20 C: at 1.08 V it spends 24 % of the period above
  0.9 vdd, against 33 % at tt (rx-style scratch run at word 153), and the mixer converted 2.8 dB
  less there than with a stand-in LO of two kit inverters. M2 widths of 5 to 20 um changed that by
  less than 0.6 dB (mixer-only transient with the stand-in LO). It is the largest single loss left
  at ss, 1.08 V, -20 C.
- core_gain's FFT window was 0.4 us. It now holds 5.5 IF cycles and at least 0.2 us (0.275 us at
  20 MHz), and the run stops 5 ns after it. On the same raw files at tt the gain moved by -0.01,
  0.00 and +0.05 dB at IFs of 20, 50 and 80 MHz (scratch runs of the core_gain deck); a 0.15 us
  floor moved the 80 MHz figure by +0.19 dB, because the IF amplitude still drifts slowly there.
- With R_L at 3.5 kohm the LO at the stage-1 gate rose to 19.1 mV at tt and 30.1 mV at ff_hot
  (core_gain at IF 50 MHz, schematic; 36.6 mV at ff_hot with the LO at 1.977 GHz for IF 20 MHz),
  against the 15 mV target of review R2. At ff_hot the stage-1 IF gain read from those transients
  is 11.75 and 11.79 dB, against 11.82 dB from if_ac without the LO, so the LO costs stage 1 less
  than 0.1 dB there; the target stays open in signoff/pending.
- The release drift at ss, 1.32 V, -20 C, wcs (review X3, 1.28 mV) did not recur after the stage
  and mixer changes: rx there gives 0.081 mV. The stage outputs still carry differential offsets of
  10 to 35 mV that decay through the baseline window (scratch run with saved stage nodes), so the
  margin against the 1 mV check is not large.
- rx at ss, 1.08 V, 85 C with bcs passives gives 8.97 mV (crossings rx, schematic), below the
  10 mV limit. The conversion gain there is 43.6 dB (scratch run of the core_gain deck), the same as
  at -20 C where rx gives 12.53 mV: at 85 C the detector's n U_T is about 40 mV against 28 mV, so
  the same IF gives less step. Against wcs passives (15.54 mV at ss_hot) the bcs resistors cost the
  stages and the mixer about 1.2 dB and the MIM corner the match about 1.1 dB. A match centred
  slightly lower in frequency (C1, C2 at 0.44 of their first area, against 0.41) trades about
  0.6 dB there against the same at ff with wcs MIM (scratch .ac), and is now in kw_mixer. With the
  new DCO that crossing has a second problem, its supply loop's slow start (kw_dco notes below), and
  rx there gives no figure; it stays open in signoff/pending.
- The capacitors above 30 um a side (review R12) are built from separate units of 30 um or less:
  C_f and C_r nine of 28 um, the stage-2 and stage-3 couplings four of 24.47 um a side, C_c1 and C_g1
  two of 24.45 um, vcm's two of 25.44 um, C_blk two of 25.79 um. The units' sides are re-centred for
  their added perimeter (40 aF/um in the kit's model), so the values hold.
- rx at ss_cold and 1.32 V (the review X3 case) gave 75.98 mV with 0.081 mV of baseline drift
  with the first DCO, but no figure in the CI run of 4f062c3 with the new one: the baseline moved
  1.42 mV over 0.2 to 0.3 us. The DCO was not the cause: the rx run there (signoff sim, then the
  same deck to 0.32 us with the inner nodes saved) read the LO at 1.9521 GHz from 50 ns on. At the
  operating point the LO sits at its buffer's trip point (0.45 V), the mixer is nearly off and mix
  sits at 1.30 V; when the LO starts, mix falls to 0.96 V, the stage-1 coupling capacitor follows
  through the LO filter and the stage-1 switch with about 30 ns, and M1's drain rises by 0.37 V
  and kicks the RF gate by about 1.5 mV through Cgd, which relaxes through R_b and C_blk (84 ns).
  At the release the stage-1 gates were still 2.7 mV apart and lof crept a further 1.3 mV over the
  baseline window; the stages made that 30 to 35 mV of differential DC at if_p - if_n over 0.2 to
  0.3 us, and the detector rectified it. A model of the detector (n U_T ln cosh of the differential
  through the output pole) on the saved if_p - if_n gave 1.41 mV (the run: 1.42 mV), and 0.62,
  0.29 and 0.12 mV behind a high-pass of 1, 2 and 3 MHz. Scratch runs of that deck (ss_cold,
  1.32 V, schematic), bb_out's drift over the window:
  - a transmission gate across R_b on the RF gate: worse, the gate's LO ripple rectified in the
    switch held the gate 3.6 mV off, and mix stepped 20 mV at the release;
  - a transmission gate across the LO filter resistor: -3.04 mV (mix's LO ripple rectified in it);
  - 5 kohm and 100 fF ahead of each stage-1 switch, against the LO ripple there: 6.40 mV, because
    C_c1 then settled more slowly;
  - C_c1 and C_g1 halved and R_b1 doubled (the same corner, C_c1 settling twice as fast): 0.51 mV;
  - the detector's inputs AC-coupled at 2.5 MHz: 0.35 mV, most of it common to bb_out and bb_ref;
  - both: -0.45 mV.
  The detector is now AC-coupled (C_ac 500 fF, R_h 127 kohm to vref). That also takes stage 3's
  output offset (sigma about 24 mV under mismatch) out of bb_out - bb_ref: det_offset went from
  -4.75 to 9.77 mV to -4.76 to 4.08 mV at tt. It costs about 0.6 dB of IF at the pair, so 1.1 to
  1.6 dB of step: rx at ff_hot and 1.08 V fell from 12.42 to 10.34 mV (signoff sim rx, schematic).
- That loss was taken back at ff, 1.08 V, 85 C, where the IF stages were weakest: the loads' drop
  there left the pairs 0.2 V of Vds (rds 7.3 kohm, stage gain 10.3 dB against 12 at tt). The vcm
  replica's resistor went from 30 to 27 kohm (if_ac at ff_hot and 1.08 V: 29.8 to 31.6 dB at
  50 MHz). 24 kohm gave 32.6 dB and rx 18.49 mV there, but at ss, 1.08 V, -20 C with bcs passives
  it put vcm near the settle switches' dead zone (the earlier note on 20 kohm) and the baseline
  moved -1.24 mV (crossings rx, no figure); 27 kohm gave -0.87 mV and 10.87 mV there. A 4 um PMOS
  in each settle switch also cured the dead zone with 24 kohm (-0.57 mV), but its junctions on the
  gates took if_ac at ss_cold from 2.80 to 2.92 dB, too close to the 3 dB limit.
- With the stage-3 offset gone, det_offset's spread (sigma 2.9 mV at every corner, 8 samples) was
  the four followers' threshold mismatch. They are now 12u/0.6u (four times the area, the same
  W/L): sigma 1.1 mV, -0.78 to 2.17 mV over the five corners (det_offset, 8 samples a corner,
  schematic). Their larger gates replace most of the LO filter's MIM (now 4 fF).

- make mc (rx at tt under 8 mismatch samples, commit 090a148) gave 7.72 to 57.76 mV, one sample
  under 10 mV. That sample's receiver ran its LO at 2.168 GHz (IF 168 MHz, outside the IF band)
  although its trim had read 1.950 GHz at the same word. The trim ran in its own ngspice run on
  the DCO-alone circuit, and under mismatch each run draws its devices in netlist order, so the
  trim had measured another DCO than the receiver's: the trim deck rebuilt on the receiver's own
  circuit read 1.925 GHz at word 128 against 1.725 GHz in the DCO-alone trim (scratch runs of
  sample 7). The receiver benches (rx, core_gain, idd) now trim on the receiver's own circuit
  (benches/receiver.py trim_word), with its no-signal stimulus, so the draws are the same as in
  the run that follows; without mismatch nothing changes but the trim's cost (about 3.5 minutes
  against 1 at tt).

- make crossings on 2e9b46f (schematic): rx at ss, 1.08 V, -20 C with bcs resistors gave no figure,
  the baseline moving -1.22 mV with bcs MIM and -3.46 mV with wcs MIM; with wcs resistors it gave
  13.99 mV (-0.50 mV). With bcs resistors the replica's 27 kohm and its current put vcm lowest
  there, where neither half of the 1u/2u settle switches conducts well, so the gates are held
  loosely while settle is closed. Open (three attempts are in the D4 note above and in
  signoff/pending); the next step is a settle switch that conducts at that vcm without more
  junction on the gates, or a vcm replica that sits higher where the devices are slow and cold.

## kw_div16

- With div_en low, Newton from the all-zero guess does not converge on the divider's operating
  point at any iteration limit (tried 300 to 20,000): two or more TSPC stages in a chain cycle
  between states, and ngspice finishes the operating point by dynamic gmin stepping. A single stage
  converges directly, and so does a two-stage chain with a 2 um hold-high PMOS, but the four-stage
  divider does not. The receiver decks that hold the divider (the trims, core_gain, idd, rx) therefore
  still reach their operating point through gmin stepping. meas/spice.py fails any run whose log
  shows a singular matrix, which is how ngspice reports a node with no DC path, so a floating node
  cannot pass unseen; the gmin stepping itself stays listed in signoff/pending.

- The cause is not the divider's topology. A plain chain of five minimum inverters (1u/0.5u,
  input held at 0 V) needs gmin stepping too, and four converge directly (scratch .op at tt with
  itl1=1000). Newton from the all-zero guess fails on five or more cascaded CMOS stages with the
  kit's PSP models in ngspice, and every deck that holds the divider has more than that: the
  ring, its LO buffers, the divider's NAND, four TSPC stages and the output buffer. A rest NMOS on
  the one weakly held node of each stage (between the two series PMOS of the evaluate stage,
  held only by leakage while disabled) and a 1 um hold-high PMOS on each output did not help in
  the four-stage divider, though the NMOS alone made a single stage without its load converge. The divider is left
  as it was and review R4 stays open in signoff/pending.

- Above about 1.98 GHz at ss, 1.08 V the divider gave no edges: lo_div's buffer hung on la, which
  drives the 9u LO buffer and swings only 0.24 to 0.84 V at 2.6 GHz (ss, 1.08 V, 85 C, bcs), so
  lo_div peaked at 0.48 to 0.84 V and the input NAND never pulled clk1 low. No bench read div_out
  (cal counts the model's ideal divided clock). dco_sweep now counts div_out's rising edges against
  lo's / 16 (row div_count): 20.5 edges short at ss_cold, 1.08 V before the fix. kw_div16 alone,
  from a full-swing clock, divides at 3.2 GHz at ss, 1.08 V hot and cold, so it is unchanged; the
  divider buffer now starts at ai with 2u/1u and 4u/2u (1u/0.5u and 3u/1.5u still failed at ss,
  1.08 V, 85 C, bcs). After it: div_count 0 to 0.81 edges at the five corners at both supply ends
  and 0.06 to 0.81 at the 16 crossings (signoff sim dco_sweep on bc4c275, schematic); the ring runs
  about 2 % slower (dco_high 2.086 GHz at ss_cold, 1.08 V; 2.069 GHz at ff, 1.32 V, 85 C, wcs).
  cal at the crossings: cal_lo 1.43 to 7.93 MHz at 15 of 16; at ss, 1.08 V, 85 C, bcs no figure
  (the model's word 57 lies outside the measured neighbours 48 to 56; listed).

- The divider buffer's move cost rx at ss, 1.08 V. xpc and xnc hang 3u more gate on ai, which
  slows the chain ai, la, lo, and lo loses its top: at ss, 1.08 V, 85 C, bcs lo peaks at 1.047 V
  and spends 18.9 % of the time above 0.9 vdd, against 1.077 V and 23.2 % with kw_dco as before
  bc4c275 (rx.raw of the two runs below, baseline window, read by a scratch script). M2 is driven
  less hard and rx there fell from 10.17 to 9.27 mV (0.8 dB; the detector is square-law at
  -60 dBm, so about 0.4 dB of signal) against the 10 mV row (signoff sim signoff/crossings.toml rx
  --corner ss_lv_hot_bcs on d563d50, extracted core, and on the same tree with the older kw_dco).
  The divider fix checked lo's swing at word 128 alone, and make crossings-core was not re-run
  after it, so no bench showed the loss; the locked corners still meet the row in CI. Not yet
  mended (listed as crossing_rx_ss_lv_hot_bcs); a buffer that does not load ai, or a stronger lo
  chain, is the next attempt.

## kw_dco

- A ring with its own starving devices in every stage was not current-controlled: the copies'
  drain junctions and Cgd formed a charge reservoir as large as the node capacitance, and with slow
  edges both starved devices of a stage conducted at once. f rose as about vdd^2 and only as I^0.3,
  and the code-255 frequency spread 2.8x over the corners. All three stages now share one cascoded
  sink, and the ring runs between vdd and vl where it draws exactly the sink current.
- Bank capacitors whose channel floated when off kept about 30 % of their capacitance, and the
  floating node made the frequency depend on history. Each bit's channel is now driven by an
  inverter (vdd when the bit is low, vss when high).
- Switches of 0.15 to 0.6 um against 4 to 16 fF gave R_on C near 60 ps, so bits were half effective
  at 2.6 GHz and their weights moved with frequency. The driver PMOS is now 1.5x and the NMOS 0.5x
  the capacitor width.
- The sink's Cgd coupled each step of vl onto vbn_dco, which relaxed over about 10 ns, so the same
  word read up to 31 MHz apart depending on the previous word. A cascode on the sink removed it
  (repeat readings agree within about 1 MHz).
- With each bit on one ring node the weights did not add (the 191 to 192 carry read +94 MHz where
  single-bit runs predicted -30 MHz). Bits 3 to 7 are split into three devices, one on each node,
  and weights are measured after a 40 ns warm-up with small word steps.
- The ring swings between vl and vdd, which a plain inverter does not resolve cleanly, so the first
  LO buffer stage is AC-coupled and self-biased. That buffer (1u/0.5u, then 3u/1.5u) was too weak
  for the mixer's gate at ss: in rx at ss_cold lo swung only 0.25 to 0.68 V near 1.95 GHz, the
  mixer lost about 5 dB and bb_step fell to 5 mV. The buffer is now 2u/1u and 6u/3u, and lo swings
  rail to rail at ss_cold (scratch transient at word 202).
- With the bias falling with vdd, the 3u/1.5u ring was device-limited at 1.08 V (vl 0.05 to 0.11 V,
  sink in triode): ss_hot 1.08 V topped out at 1.71 GHz. A 6u/3u ring and a 4u cascode lifted it to
  2.06 GHz, but then the starved corners became the slow ones and tt at 1.32 V topped out at
  1.9946 GHz (dco_high). The sink now has 32 units instead of 30.
- The bit-6 carries moved with the corner (+0.9 to +2.2 LSB at ss and 1.08 V, -1.1 LSB at ff_hot and
  1.32 V), because bits 0 to 2 (short, sized by length) and bits 3 to 7 (0.74 to 0.82 um long) have
  different C-V shapes. Bit 6 is now 1.046 um wide instead of 1.03 um.
- Benches start with div_en low: a running TSPC divider has no DC solution, and the operating point
  failed at ss_cold 1.08 V with div_en high.
- The starving current from kw_bias (falling with vdd, rising on slow devices) left the ring's
  spread over process, supply, temperature and rppd at about 1.77x against a bank of about 1.45x:
  at ff, 1.32 V, 85 C with wcs passives dco_sweep gave 1.084 to 1.570 GHz (schematic, crossings
  run). The ring now runs from vh to vss on 32 PMOS units, and an amplifier holds the drop of one
  more unit into R_1 equal to vh, so I = 32 vh / R_1 and f = 32 / (3 R_1 C). The dco_sweep
  runs at the end of this section cover 1.90 to 2.00 GHz at every condition they name.
- The first loop put the amplifier's output on the gate of an NMOS that fed a PMOS diode, with vh
  and a compared directly. With vh near vdd the NMOS pair's drains had no headroom, the amplifier
  died and the start-up ran into a state with vh at vdd and 1.1 mA in the ring (tt, 1.32 V,
  scratch transient). Both inputs are now tapped at 0.6 of vh and a, and the amplifier drives the
  34 PMOS gates directly.
- A start-up pull-down on the PMOS gates (0.15u/20u with its gate at vdd) drew about 0.5 uA, as
  much as the amplifier's whole differential current, and pulled the loop into positive feedback:
  vh and f kept rising for 200 ns (tt, 1.08 V, scratch). Its gate is now on vbn_dco (about 10 nA).
- The loop first settled in more than 60 ns, because the ring's current rises with vh, so the
  loop gain is the difference between the path through a and the one through vh, and a 0.6 pF
  compensation capacitor on the gates made it slower still. With no added capacitor and a 5 uA
  tail the word-0 frequency is within 0.1 % of its final value 25 ns after the ring starts (tt,
  1.08 V, scratch).
- With the bank's channels at vdd for a low bit, a bit is inverted only while the ring node is
  below vdd - |Vtp|, so at 1.08 V and ss (vh near 1.0 V) the bank keeps about half its capacitance
  and word 0 ran at 1.86 to 1.90 GHz with rppd bcs (ss, 1.08 V, -20 and 85 C, scratch). A bank
  0.85x the old weights, against 0.7x, and R_1 3 % lower balance that end against the top of the
  fast, hot, wcs crossing.
- The bank's weights came from the old ring, whose bits were inverted over part of the swing. On
  the new ring bits 6 and 7 were 1.5 to 2.8 LSB heavy against bits 0 to 5 and bit 3 light, so the
  bit-6 carry at the top of the curve stepped 11.9 to 15.8 MHz (dco_sweep at tt 1.32 V, ff_hot
  1.32 V, ss_hot 1.08 V and the ss, 1.08 V, 85 C, bcs crossing, schematic). Bits 0 to 5 were
  re-sized from the carries of those runs (bit 0 0.29u long, bit 2 1.04u, bit 3 0.66u, bit 4
  0.23u wide, bit 5 0.44u).
- dco_sweep first held a word for 2.5 ns instead of 3.5 ns. At tt and 1.32 V every word read
  within 1.3 MHz of the 3.5 ns run (0.27 MHz rms) and step_max moved from 7.72 to 7.94 MHz, but at
  ff, 1.32 V, 85 C with wcs passives the curve starts near 1.29 GHz, and its 1.5 ns window held
  fewer than two rising edges (post of dco_sweep failed at word 7). A word now holds 3 ns with a
  1 ns settle, so the window holds two periods down to 1.0 GHz; the transient is 809 ns against
  937 ns. The trim keeps its 5 ns trials: a search jumps across the curve, and after a large jump
  vh moves a few millivolts and the frequency a few MHz over about 10 ns (scratch, word 0 read
  again after 255, 128 and 127: +3 MHz at tt, +9 MHz at ff, 1.32 V, 85 C, wcs).
- Under mismatch the frequency of one word moves by about 7 % rms (dco_mc, 8 samples at tt: word
  15 at 1.348 to 1.659 GHz). The likely source is the one 6u/0.13u reference unit against the
  32 in the ring (a few mV of threshold at gm/Id near 15); no run has separated it yet. The
  steps are not affected (dco_mc_step 6.2 to 8.3 MHz, no reversal), but the coverage margins at
  the worst conditions are 3 to 5 %, so more reference units (at 12.5 uA each) are the next step.
  The reference is now four separate units into a quarter of R_1 (2 um wide, the same squares):
  word 128 under the same 8 seeds moved from 1.629 to 1.990 GHz (7.2 % rms) to 1.727 to 1.855 GHz
  (2.4 % rms), for about 18 uA more (dco_mc at tt, schematic, before and after). The nominal curve
  came out about 2 % lower (dco_sweep at ss_cold 1.08 V: f_max 2.135 GHz against 2.173).
- Where the loop runs near its limit its start is slow. At ss, 1.08 V, 85 C with bcs passives
  the ring asks for vh within 35 mV of vdd, the 32 sources and the reference unit are both in
  triode and move together, so the loop gain nearly vanishes and the gates' node creeps: word 48
  ran 1.879 GHz 20 ns after the operating point, 1.968 GHz at 100 ns and 1.998 GHz at 470 ns
  (scratch transient of the trim circuit, schematic). The trim, which read its trials between 40
  and 95 ns, picked a word that settled near 2.0 GHz, so the receiver there had an IF of about
  1 MHz and rx read -58 mV. The calibration logic counts over 2 us windows and is not hurt by this;
  dco_sweep now starts 300 ns after the operating point (word 0 read 1.873 GHz there, against
  1.772 GHz at 40 ns), and the trim 150 ns after it, which leaves at most about 20 MHz of creep
  (with 300 ns the trim picked word 33 at 1.951 GHz, which settled at 1.954 GHz by 570 ns). In rx
  the creep still pumps the IF chain there, and the baseline moved 1.06 to 1.29 mV, so that
  crossing gives no figure; it is listed in signoff/pending with its attempts.

dco_sweep with the supply loop, the 0.85x bank and the re-sized bits 0 to 5 (schematic, one run
each; word time 2.5 ns for the runs marked so, 3 ns for the rest; the crossings from
signoff/crossings.toml). Four crossings equal a locked corner at one supply end and are not
repeated (ff_lv_hot_bcs is ff_hot at 1.08 V, ff_hv_hot_rw_cb is ff_lowv at 1.32 V, ss_hv_cold_wcs
and ss_hv_hot_wcs are ss_cold and ss_hot at 1.32 V).

| condition | vdd (V) | f_min (GHz) | f_max (GHz) | step_max (MHz) | reversals | word time (ns) |
|---|---|---|---|---|---|---|
| tt | 1.08 | 1.607 | 2.413 | 7.42 | 0 | 3 |
| tt | 1.32 | 1.468 | 2.425 | 7.93 | 0 | 2.5 |
| ss_cold | 1.08 | 1.525 | 2.173 | 7.74 | 0 | 2.5 |
| ss_cold | 1.32 | 1.389 | 2.201 | 6.79 | 0 | 3 |
| ss_hot | 1.08 | 1.526 | 2.218 | 7.48 | 0 | 2.5 |
| ss_hot | 1.32 | 1.379 | 2.208 | 7.49 | 0 | 3 |
| ff_hot | 1.08 | 1.671 | 2.682 | 9.26 | 0 | 3 |
| ff_hot | 1.32 | 1.599 | 2.691 | 8.97 | 0 | 2.5 |
| ff_lowv | 1.08 | 1.345 | 2.197 | 6.92 | 0 | 2.5 |
| ff_lowv | 1.32 | 1.303 | 2.206 | 6.74 | 0 | 3 |
| ss_lv_hot_bcs | 1.08 | 1.799 | 2.700 | 10.54 | 0 | 2.5 |
| ss_lv_cold_bcs | 1.08 | 1.807 | 2.603 | 8.21 | 0 | 3 |
| ss_lv_cold_rb_cw | 1.08 | 1.790 | 2.569 | 8.38 | 0 | 3 |
| ff_hv_hot_wcs | 1.32 | 1.293 | 2.177 | 6.63 | 0 | 3 |
| ff_hv_cold_bcs | 1.32 | 1.577 | 2.669 | 8.07 | 0 | 3 |

Five crossings had no dco_sweep run, only a scratch transient of words 0 and 255 (schematic):
ss_lv_cold_rw_cb 1.540 to 2.180 GHz, tt_lv_cold 1.611 to 2.401, tt_lv_hot 1.594 to 2.431,
tt_hv_cold 1.462 to 2.404, tt_hv_hot 1.472 to 2.415. At each run above the LO swings from within
20 mV of vss to at least 1.037 V (ss_cold, 1.08 V) on the words between 1.92 and 1.98 GHz.

make crossings on 2e9b46f (schematic) ran dco_sweep at all 16 crossings: every one reaches 1.90 and
2.00 GHz with steps of 10.97 MHz or less, but ff, 1.08 V, -20 C with bcs passives has one reversed
step at the MSB carry (word 127 2.0253 GHz, word 128 2.0234 GHz). Bit 7's weight falls just short of
bits 0 to 6 together there; a slightly larger bit 7 (super-binary at the carry, as the plan has it)
is the next step. Open in signoff/pending.

### Start-up from a supply ramp

The supply loop had never been started from a ramp: every earlier bench began at its operating
point. The dco_start deck (kw_bias and kw_dco with the mixer on the LO and the divider off, word
128, supply from 0 V over 0.2 us) showed a slow start at ss_cold: the ring only began to run
0.65 us after the ramp's end and was still settling 0.75 us after it, against the 1 us limit
(scratch run of the first dco_start deck at ss_cold, schematic). While vh sits near 0.26 V, the amplifier's pair sees 0.6 vh and
0.6 v(a) at its gates, both under its threshold at slow and cold, so the amplifier is dead and o
only drifts down on the 10 nA of xnpd (about 0.05 V/us on 0.5 pF); the bias itself is live by
0.4 us there (scratch transient of kw_bias alone). A start-up kick now pulls o down while vh is
low: a skewed inverter on vh (trip near 0.35 V) drives a 0.5u/0.5u pull-down on o, which lets go
once vh is up and adds no offset in regulation (f at word 128, tt: 1.8333 GHz against 1.8331
without it). ss_cold now starts in 0.249 us and tt in 0.152 us (signoff sim dco_start on 79905d1's
cells, schematic). The loop is heavily damped: a 2.5 uA step into vh gives 0.004 to 0.017 of
ringing.

An earlier reading of the start put the current step at 0.8 us, inside the ring's last settling at
ss_hot, where the bias's own start (vbn_dco settling until about 0.6 us) moves the amplifier's
offset and the ring's rate by about 3 %; the step is at 1.1 us now, and the loop must hold 200 ns
before it or the bench gives no figure.

## Repairs of the drawn core

- The right dummy of the detector's follower row had its strips and gate joined but never run to
  the ring. It extracted as two fingers on a net of their own, coupled 0.14 fF to bb_out, and LVS
  drops shorted devices, so kw_core still matched. It now runs on Metal1 down to the ring's bottom
  row, and `make extract` runs layout/floating_mos.py, which stops on any MOS whose drain, gate and
  source share a net other than vdd or vss (on the extraction of 28fb395 it stops on the two
  fingers; on 06755f4 it passes).
- M1's current was set by one 2.5/0.13 um replica finger at the row end with no dummy (about 6.8 mV
  of threshold sigma). The replica is now four fingers at M1's own 10 uA a finger, two on each side
  of M1's twelve with a dummy at each row end, fed by a 1:4 PMOS mirror, so the mixer draws 190 uA.
  M1's drop across R_L is unchanged (607.23 mV at tt, extracted, LO held high). Under mismatch its
  spread at tt fell only from 9.8 % to 8.6 % sigma (scratch .op, 16 seeds): the vbn_mix mirror pair
  (XMNM in kw_bias and xmn in kw_mixer, 2u/1u each, about 3.9 mV of threshold difference) is now the
  larger share. Enlarging that pair is the next step.
- signoff draws the samples of a row at one corner unless the row lists its corners, so the first
  `make mc` at the two weakest points covered ff only; meas/crossings.py also counted one corner's
  samples ("8 of 8" for 16). The row lists both corners now, and the page counts every sample.
- rx under mismatch misses at the two weakest points (doc/rx-mismatch.md): 8.54 to 10.96 mV at ff,
  1.08 V, 85 C, bcs and 7.42 to 15.10 mV at ss, 1.08 V, 85 C, bcs, 8 of 16 samples under 10 mV. At
  ff the IF at mix holds 3.40 to 3.65 mV while the IF amplifier's gain with the LO present spreads
  29.17 to 30.80 dB and tracks rx (the LO at the IF output is 40.5 to 52.2 mV, highest where the
  gain is least), so the spread there is in the IF chain; at ss the IF at mix spreads 2.62 to
  3.37 mV with the mean drop across R_L (259 to 311 mV), so it is the mixer's bias. Not mended yet;
  listed with its worst sample.

## Layout (kw_ifamp)

layout/kw_ifamp.tcl draws kw_ifamp flat from the kit's generators (sg13_lv_nmos/pmos nf 1,
rppd bar 0 guard 0, cap_cmim) with Metal2 stubs from each terminal to a Metal3 track per net in the
channel beside its row; columns and tracks are assigned by hand in the script. 513 x 64 um
(kw_ifamp.area_um2 32819), LO filter and mix at the left, stages 1 to 3 with their coupling MIMs
in a row, the settle logic, clamp and vcm MIMs at the right; vdd and vss as full-width Metal2
straps; the ports (mix, settle, vbn_if, if_p, if_n) where the first cut had them. Each pair is
dummy A B B A dummy of 5 um fingers with substrate ties at both ends, the 14 tail units in one
row under it, the vcm replica beside the stage-1 tails, the R_b units of p and n interleaved, the
p coupling units in the upper row and the n units mirrored in the lower one. The schematic draws
what the layout draws: R_b and R_t as chains of 24 um (25.95 um) units, each pair side as two
5 um fingers, and no `cparasitic` lines.

Second cut (commit 83b64af), drawn to cut the capacitance on the IF nodes. At IF a coupling MIM is a
short, so a stage's outputs and the next gates are one node against the 6.75 kohm load; which
plate sits on which end does not change that node's load. What changed:
- The signal tracks (outn, outp in channel B; gn, gp in channel C) keep 1.3 to 1.5 um from any
  other track instead of 0.5 um; the outputs run from the pair's drains to the right only, above
  row T's channel tracks, and the end zone's logic tracks sit under them.
- The coupling MIMs' signal tabs stop at Metal4: the n row's tabs sit at the height of their
  tracks (outn, gn) and drop onto them; the p row's sit near its lower edge and reach outp and gp
  by Metal4 columns 4 um from the n row. Metal4 carries nothing else.
- The R_b chains start and end at their lower pads beside the gate tracks (the g ends had run up
  to channel D through 35 um risers); the loads sit low beside the output tracks, with their
  upper ends taken to the vdd strap; the clamp's if_n and if_p tracks lie just above the clamp.
- Runs on commit 83b64af, scratch configurations build/lay/kw_ifamp.toml and
  build/lay/ifac_ext.toml (not committed): `signoff run build/lay/kw_ifamp.toml --only drc` (zero
  errors), `signoff run build/lay/kw_ifamp.toml --only lvs,pex` (106 devices and 7 ports match;
  kw_ifamp.wiring_fF 894.3 against 961.3 for the first cut), tests/faults/layout_swap.patch on a
  copy: `signoff extract` fails (22 against 23 NMOS, the stage tails unmatched).
- Extracted node loads (build/extracted/kw_ifamp.spice of that run, C lines summed; first cut in
  brackets): d1p 29.4 fF (34.6), g2p 47.6 fF (55.4), d2p 29.0 fF (34.4), g3p 47.6 fF (55.4),
  if_p 17.9 fF (28.4), g1p 29.7 fF (40.4). Of d1p's and g2p's, 10.5 fF is the MIM plates'
  coupling, inside the node at IF. g2p to g2n 3.1 fF (7.1), d1p to d1n 3.9 fF (5.7), if_p to
  if_n 5.5 fF (13.8).
- if_ac ripple with the extracted kw_ifamp and the rest schematic (`signoff sim
  build/lay/ifac_ext.toml if_ac --corner tt,ss_cold,ss_hot` on 83b64af): 2.78 dB at tt, 3.60 dB
  at ss_cold, 3.15 dB at ss_hot (first cut: 3.42, 4.40, 3.84) against the 3 dB limit. The 50 MHz
  gain is 34.86, 34.28, 33.23 dB. ff_hot and ff_lowv were not run on the extracted block.
- What the layout cannot cut: a row of four 24.47 um cap_cmim units drawn alone (scratch probe
  cell, `signoff extract`) carries 26.3 fF from its bottom plate to the substrate and 9.1 fF from
  its top plate (Magic gives the MIM's edge 40 aF/um to the substrate), 35 fF of the 56 fF that
  d1p and g2p hold together outside their coupling. With every wire on the signal nodes (lof, g1p,
  mix, d, g, if) taken out of the extracted netlist of 83b64af and 34 fF put back on each stage
  output, 18 fF on g1p and 8 fF on the outputs (scratch ngspice on the extracted deck), the ripple
  is 2.06 / 2.69 / 2.36 dB at tt / ss_cold / ss_hot: 2.5 dB at ss_cold is out of reach of the
  layout with these sizes. What each node's wires cost at ss_cold (removed one group at a time,
  same scratch runs): lof, g1p and mix 0.71 dB, d1 and g2 0.45 dB, if 0.20 dB, the tails 0.11 dB.
- What the circuit would need (scratch ngspice on the extracted netlist of 83b64af, tt / ss_cold /
  ss_hot): without C_f (the extracted lof and g1p hold 33 fF outside C_c1; the LO filter was
  sized for 8 kohm into about 45 fF, C_f and the stage-1 gate together) 2.57 / 3.32 / 2.87 dB;
  coupling MIMs halved with R_b doubled (modelled as 17.6 fF less on each stage output)
  2.56 / 3.30 / 2.92 dB; both 2.34 / 3.03 / 2.64 dB; R_L 0.85 times (l 22.1 um) 2.48 / 3.17 /
  2.89 dB, with about 2.5 dB less gain over the band; R_L 0.85 times and no C_f 2.27 / 2.89 /
  2.61 dB. None was applied: the sizes are the circuit's.

Failures and fixes:
- The kit's PMOS with its guard ring and the top gate contact off (topc 0) left pSD 0.22 um past
  the gate's end (pSD.i, 0.30). poverlap 1 fixes it, but draws a top gate contact whose Via1 and
  Metal2 sat 0.06 um from the drain and source stubs (M2.b); the script erases those two in the
  generated cell and keeps its Metal1.
- The kit's NMOS under 1 um wide puts its gate Via1 0.12 um from the drain's Metal2 (M2.b); those
  (w 0.5 um) take the gate on Metal1 to a via below the device (viagate 0).
- The drain and source of one device, or a PMOS source and its ring, reach the same track 0.5 um
  apart: their via pads were 0.18 um apart (M2.b, M3.b) and a tail drain and a pair source 0.15 um
  (V2.b). A pin within 0.7 um of a via on its own track now joins it through a Metal2 bridge.
- First cut, extracted IF ripple 3.42 dB at tt and 4.40 dB at ss_cold: p and n tracks 0.5 um
  apart, bottom-plate tabs on 25 um of Metal2, the R_b gate ends on risers to channel D. Fixed in
  part by the second cut above (2.78 and 3.60 dB).
- Second cut: Magic's ext2spice ran without end (an infinite coupling capacitance in the .ext) and
  KLayout found M2.b: the R_b chains' new lower-end stubs ran 0.12 to 0.17 um from switch and pair
  gate stubs. The R_b row now starts 1.2 um in, and in stages 2 and 3 the last units' vcm ends
  meet on a piece of track beside the links and drop once, at x0 + 10.8 um.
- Second cut: M2.b between R_t's upper pads and the via to channel D's x track, 0.2 um apart;
  the track moved from 60.4 to 60.8 um.
- Second cut: the outline grew 2.6 um and the settle port moved 1.3 um (wider stage 1, wider end
  zone); narrower margins (stage-1 loads 0.6 um from R_b, MIM blocks 4.4 um after the stages)
  restore the first cut's outline and port positions.

Left open: if_flat with the extracted kw_ifamp misses at ss_cold (3.60 dB) and ss_hot (3.15 dB);
tt (2.78 dB) meets without margin. The bottom plates and the Metal5 sheets facing across 3.3 um
(p to n) stay; the pair's drain and source stubs 0.56 um apart give each output 3.9 fF to its
tail; the p row's upper edge lies 0.8 um from the vdd strap (g2p to vdd 2.7 fF against 0.8 fF on
g2n) and the n row's lower edge 1.2 um over channel A's vcm track (g2n to vcm 4.4 fF against
2.9 fF).

## Layout (kw_mixer, kw_envdet)

layout/kw_mixer.tcl and layout/kw_envdet.tcl draw each block as one Magic cell from the kit's
generators (sg13_lv_nmos/pmos with no S/D vias, so Metal2 stays free for straps; cap_cmim; rppd
with bar 0) and a few local procedures (place, rectangle, wire, via, via stack to a MIM plate,
gate via, S/D strap, ptap/ntap row, series resistor, pin). Each script is sourced by Magic from
build/layout/, deletes only its own stale .mag, and saves the cell; `gds write` and
`$PYTHON_EXE layout/fix_gds.py CELL.gds` follow (the scratch driver used here: source the script,
`gds write CELL.gds`, quit, then fix_gds.py). Wires use Metal1 to Metal3; Metal4 and Metal5 appear
only as via landings under the MIM tabs and TopMetal1 only as the tabs themselves.

Checked on the commit that carries this note, with scratch configurations (kind analog, tt, the
cell alone, layout build/layout/{cell}.gds): `signoff run CONFIG --only drc` gives zero errors for
both, and `signoff run CONFIG --only lvs,pex` and `signoff extract CONFIG CELL` match them (7 ports
each). Figures from that lvs/pex run, extracted layout, capacitance only (per-net sums of
the extracted netlist's coupling capacitors):

| cell | area (um^2) | wiring C (fF) | largest added C per net (fF, extracted) |
|---|---|---|---|
| kw_mixer | 6834 (100.5 x 68) | 157.8 | rf_tank 51.8 (vdd 23.1, vss 21.9, gate 5.0, rf_in 1.6); gate 17.9 (vss 11.3); rf_in 16.3 (vss 14.4); mix 12.5 (vss 9.4, mid 1.6); vg1 12.1; mid 7.9; lo 1.6 |
| kw_envdet | 30210 (285 x 106) | 457.0 | bb_out 92.9 (vss 66.1, bb_ref 21.1); bb_ref 92.3; vref 24.2; ap 12.0; an 12.2; if_n 8.9; if_p 8.3; gp 5.4; gn 5.0 |

The first cut (commit 59688bb, same runs) had rf_tank 56.2 (vdd 25.4, vss 23.6), gate 18.6,
rf_in 15.4, mix 12.5, 161.4 fF in all; kw_envdet 26182 um^2, 433.9 fF, bb_out 93.5 (bb_ref 29.5),
if_p 6.6, if_n 11.2, ap 12.1, an 9.6, gp 5.6, gn 5.1.
The schematic estimates these replace: mix 10 fF, gate 20 fF, rf_in 20 fF, mid 5 fF, rf_tank
10.2 fF (bottom plates), ap/an 2.3 fF, bb_out/bb_ref 10 fF each. The kw_mixer row is for
M_C at 66 fingers of 2.97 um (the match re-centred on the extracted cell, below); with 60 of 3 um
(commit a6c1b30) it was 155.8 fF, rf_tank 49.6 (vss 21.8, vdd 21.0). The only bench run on these
extracted netlists is the match's scratch .ac below. The kw_envdet row is for the C_ac pair
stacked on the left edge (below); a6c1b30 had 30316 um^2 (wires stuck out 0.5 um past both side
edges), 453.0 fF, if_n 11.0, if_p 6.7, ap 12.6, an 10.2, vref 22.8.

- rf_tank (a6c1b30, 60 fingers): 49.6 fF extracted against the 10.2 fF budgeted. Where it sits, from scratch Magic
  extractions of the flat cell with devices taken out (same extraction style as signoff):
  M_C's two rows of fingers about 16 fF (one row alone, 3 um fingers, l 0.25 um: 11.2 fF with
  full-length S/D contacts, 8.2 fF with diffcov 50, 7.8 fF at diffcov 30; the rest is the poly
  end caps over the n-well and the fingers' own fringe to their S/D metal); C_blk's bottom plates
  about 12 fF to vss plus 5 fF to gate (the last in parallel with C_blk's 2 pF, so harmless); M_C's
  gate strap about 6 fF to vdd; the rf_tank bus and tabs the rest. The gate node is on the tank
  too through C_blk (2 pF against about 100 fF), so rf_tank plus gate, 67.5 fF against 30.2 fF
  budgeted, is the figure that moves the match: about 37 fF more than the schematic holds,
  roughly 1.7 % of frequency low on a tank near 1.05 pF (an estimate from the numbers). The
  simulation showed the opposite: the extracted tank sat high (below).
- Match on the extracted kw_mixer (scratch .ac from the source EMF to M1's gate, LO held high,
  tt, 1.2 V, 27 C, the bench front end, kw_bias, the extracted cell unmodified; decks
  build/match/ext_mc66w297_{typ,bcs,wcs}.sp made by build/match/sweep.py, scratch, not
  committed): 9.72 / 9.43 / 9.34 dB
  at 2.00 GHz with MIM typ / bcs / wcs, gain peak 9.72 dB at 1.9995 GHz (typ; 2.0100 bcs, 1.9835
  wcs). At ss MOS 9.85 / 9.01 / 9.88 dB, at ff 8.67 / 8.71 / 8.21 dB (same decks, mos_ss, mos_ff).
  Extracted rf_tank 51.8 fF, gate 17.9 fF. The extracted cell of a6c1b30 (60 x 3 um) gave 8.48 /
  6.85 / 9.54 dB, peak 2.0125 GHz, and the schematic gave 9.77 / 9.83 / 8.96 dB: extracted devices
  carry pre_layout=0, which in the kit's model shortens M_C's charge length and overlap (dlq,
  lov) and takes 0.6 fF/um of width off its capacitance (0.547 to 0.430 pF at 60 x 3 um, tt, an
  .ac on the device alone), more than the extraction's wiring adds. M_C is now 66 fingers of
  2.97 um, two rows of 33 (cells/kw_mixer.spice gives the choice among 2.96 to 2.98 um). C1 and
  C2 are kept: about 0.9 of their area with more M_C peaked 0.2 dB lower and left bcs and wcs
  27 MHz apart. This schematic alone now peaks at 1.974 GHz (8.81 / 9.47 / 7.99 dB at 2.00 GHz,
  same decks with cells/kw_mixer.spice): schematic benches of the receiver under-read the match
  by up to 1.3 dB at the gate, and the schematic figures in "Front end" above predate this.
- Open risk in that centring: the gain at 2.00 GHz moves about 0.2 dB per 7 fF on rf_tank (one
  3 um finger, extracted), while the two views of M_C differ by 117 fF, of which Magic's
  extraction puts back about 16 fF (the fingers' fringe to their S/D metal and poly end caps,
  above). If the kit's pre_layout term is silicon capacitance that a fuller extraction would
  find (gate to contact fringe), the drawn tank holds up to about 100 fF (10 %) more than
  this centre assumes and peaks up to about 5 % low. Half of that, seven 3 um fingers appended
  to the extracted cell (same decks), gives 6.80 / 7.62 / 6.04 dB at 2.00 GHz, peak 1.9465 GHz.
  Not resolved here; a measured or field-solved figure for M_C's gate fringe with diffcov 50
  would settle it.
- What was done for rf_tank: M_C's S/D contacts cover the middle half of each finger (diffcov 50),
  which keeps the vdd strips clear of the gate bars (-6 fF); both rows' bottom gate bars carry a
  Via1/Via2 under every second gate up to a 1 um Metal3 strap that meets the rf_tank bus between the
  rows and runs on to the rf_tank pin on the left edge (the first cut fed each 19 um gate bar at
  one point through 12 um of 0.4 um Metal2, several ohms in series with M_C); S/D go to vdd on a
  0.6 um Metal2 strap and five 0.8 um risers a row; C1's top plate is now on rf_tank and its bottom
  plate on rf_in, where C2 swamps it; the rf_in, rf_tank and gate buses are 0.8 to 1 um instead of
  1.6 um; the rf_tank bus ends at the lower C_blk's tab, moved near its top. Left as is: both gate
  bars (one bar would save about 2.5 fF a row but give each finger one-sided gate feed, about four
  times the poly resistance) and 3 um fingers (6 um fingers halve the end-cap share but double the
  gate resistance); wire resistance is not extracted (parasitics "c"), so the strap's gain in Q is
  not in these figures.
- bb_out and bb_ref: the buses are 4 um apart with a vss Metal3 line between them. The 21.1 fF
  left between the two nets is the C_f/C_r columns' top plates side by side: taking two C_r
  columns out of a scratch extraction (two of the five F/R neighbours) took 8.1 fF off it, so the
  buses now carry about 1 fF of it. 21 fF is 0.2 % of C_f; it is the price of interleaving.
- Matching as drawn: C_f and C_r are twelve 24.25 um units each (7057 um^2, as nine 28 um units)
  in eight columns of three, F R R F R F F R: both centroids at the array's centre (every column
  spans the same rows). The tails xt and xu sit side by side in one row, drains on the outer
  strips, sources joined between them. R_c, R_h and the LO-filter pair are each one rppd array with
  p on the even fingers and n on the odd ones (centroids one 0.98 um pitch apart); R_c and R_h sit
  inside a ring of substrate ties. The followers' row is unchanged (D xmp xrp xrn xmn D).
- if_p and if_n (a6c1b30: 6.7 and 11.0 fF, C_ac(n) right of C_ac(p) with if_n's lines across
  C_ac(p)) are now 8.3 and 8.9 fF, with 1.3 fF between them (1.05 before); ap and an 12.0 and
  12.2 fF (12.6 and 10.2). The two C_ac are stacked on the left edge, p below, n above, mirrored
  about the 7.5 um gap between them: both top-plate tabs come into the gap and run left on
  Metal3 to the pins (if_p at y 67.46, if_n at 71.0, both on the left edge as before, at new
  heights); R_c's two ends run up the edge on Metal2 1.4 um apart (26 and 29.5 um long); the
  bottom-plate tabs go right, 8 um towards the gap, to Metal3 lines down to R_h and the LO
  filters. C_ref moved from the top left to the channel right of R_h and below the followers'
  ring, drawn 22.6 x 29.92 um (676 um^2 as before, perimeter 105 um against 104), over the
  vref and vbn_det lines; its top plate lands on the vref line and no longer has its own wire
  to the reference gates. vref rose from 22.8 to 24.2 fF (vss 19.9, bb_out 1.1, bb_ref 0.9:
  C_ref's top plate now faces the first C_f column). Same runs as the table, commit that
  carries this note.
- Stacking the two C_ac with both top tabs on the left edge (if_n's Metal3 line up the edge
  past C_ac(p)) gave if_p 6.85, if_n 8.79 fF: the n line was 22 um longer. Mirroring about the
  gap evens the lengths.
- The two lines from R_c up the edge 0.4 um apart carried 3.15 fF between if_p and if_n (9.99
  and 10.57 fF in all); 1.4 um apart, 1.29 fF.
- The cap_cmim generator stops l at its lmax of 30 um: C_ref asked as 22 x 30.73 um came out
  31.2 um tall. It is now 22.6 x 29.92 um.
- kw_envdet stuck out 0.5 um past its left and right edges (the if_n line and the bb buses were
  drawn to the edge with a wire's end extension). They now stop at the edge; the vss line
  between the bb buses stops 1.2 um short of it.
- Magic's snake rppd (snake 1) extracted as one resistor from R1 to R1 with w 3.5 um. Every long
  resistor is drawn as the generator's straight nx units joined at alternate ends on Metal1.
- Magic's rppd has no EXTBlock (111/0), so the extraction found no resistor. layout/fix_gds.py
  adds one rectangle over each rppd cell's GatPoly, 0.18 um larger (Rppd.d).
- R_b's vg1 wire crossed the other units' end pads, which carry the generator's Metal2, and
  shorted two units (LVS: L 77 against 25.67). The wire now leaves the end straight down first.
- The rppd end pads' Metal2 (0.133 um^2) failed M2.d (0.144 um^2, 13 places). Each end pad
  is now widened to 0.4 x 0.46 um.
- The cap_cmim generator clamps w and l to its 2 um default minimum, so the 1.6 um LO-filter caps
  were drawn at 2 um (LVS area 4 against 2.56). The scripts now pass wmin/lmin 1.14 (MIM.a).
- The generator's cap array (ny 3) grows down from the box, so the first C_f/C_r came out below
  the cell. The array is now placed by its top unit.
- LVS merges series rppd units. The schematics are still split into the drawn units, with the
  same total lengths (R4 5 x 20 um, R_b 3 x 25.667, R_c 11 x 35, R_h 7 x 35, R_f 3 x 19.2333),
  so that they simulate the contact heads the layout has. The kit's rz of 35 ohm um is 70 ohm
  a head at 0.5 um: about +0.7 % on R_c, R_h and R_b, +0.9 % on R_f, +1.1 % on R4. No bench was
  rerun after this.
- Both scripts set Magic's units to microns; the setting stayed in force for whatever script
  sourced them. Each now saves `units` at the start and restores it after `save`.
- kw_mixer: the rf_tank bus was drawn with the strap's height before M_C (which sets it) was
  placed: Magic stopped on "can't read yg" and the scratch driver went on with the old GDS. The
  bus is drawn after M_C, and the scratch driver deletes CELL.gds before running Magic.
- kw_envdet: the vss line between the bb buses did not bring bb_out-bb_ref much below 29.5 fF
  (21.1 fF): the coupling is mostly the F/R columns' plates (see above), not the buses.
- The extracted match peaked at 2.013 GHz (8.48 / 6.85 / 9.54 dB): pre_layout=0 on the extracted
  M_C drops 117 fF; M_C went from 60 x 3 um to 66 x 2.97 um (9.72 / 9.43 / 9.34 dB).
- M_C first redrawn at 66 x 2.98 um gave 9.69 / 9.47 / 9.27 dB (wcs short of 9.3): the six new
  fingers brought 2.2 fF more wiring on rf_tank than the scratch runs with fingers appended held;
  2.97 um.
- LVS compares W within a tolerance: a schematic M_C of 198 um passed against 196.68 um drawn
  (0.7 %, about 0.15 dB of match), 180 um failed. A wrong finger count fails; a 0.01 um finger
  width does not.
- Not run: density and antenna rules (signoff does not run them on these cells), any simulation
  of the extracted blocks other than the match's .ac, and the rest of the receiver's benches with
  the re-centred M_C.

## Layout (kw_core)

layout/kw_core.tcl places the three drawn blocks in a line (kw_mixer, kw_ifamp, kw_envdet, bottom
edges aligned, 14 um gaps), brings rf_in and rf_tank out on the left edge, bb_out and bb_ref on
the right edge, lo, settle and the three bias nets down to the bottom edge (Metal3 across the
rings; the LO run between two Metal3 vss shields down to the vss ring), joins mix, if_p and if_n
across the gaps (Metal3 stubs, one Metal4 column a net), and draws vss (inner, over a ring of
substrate ties) and vdd (outer) as 3 um rings on Metal1 and Metal2, with 2 um Metal2 stubs from
each block's straps (vdd's crossing the vss ring on Metal3). Every kw_core port is labelled on
metal in the top cell and made a port in the subcircuit's order. `make layout` (layout/build.sh)
runs it in batch Magic and then layout/fix_gds.py; `make picture` draws doc/kw_core_layout.png
with layout/plot.py (KLayout's Python module, the kit's layer properties).

Figures from `signoff run signoff/kw_core.toml -j 1` on commit 3e81d57 (the blocks' second
layout cuts; the extracted core, capacitance only): zero DRC errors in the kit's KLayout deck, an
LVS match, kw_core.area_um2 125054 (952.79 x 131.25 um), kw_core.wiring_fF 2282.7 (all of
Magic's capacitance, the MIM bottom plates included), the layout fault
tests/faults/layout_swap.patch caught by lvs, and if_flat (if_ac on the extracted core alone)
against its 3 dB limit, with the first cuts' run (commit d99d40b) below it:

| corner | tt | ss_cold | ss_hot | ff_hot | ff_lowv |
|---|---|---|---|---|---|
| if_flat (dB), extracted, 3e81d57 | 3.049 | 3.900 | 3.404 | 2.169 | 2.805 |
| stage gains at 50 MHz g1 / g2 / g3 (dB), 3e81d57 | 11.97 / 12.04 / 12.21 | 11.77 / 11.83 / 11.98 | 11.44 / 11.50 / 11.62 | 11.92 / 12.01 / 12.19 | 11.14 / 11.23 / 11.35 |
| if_flat (dB), extracted, d99d40b (first cuts) | 3.588 | 4.581 | 3.996 | 2.557 | 3.307 |

The same deck on the schematic gave 2.054 dB at tt (`signoff sim signoff/konari_wake.toml if_ac
--corner tt --schematic`, the first cuts' split schematics with no wire loads). if_flat is missed
at three of five corners on the drawn core; the loss is the IF amplifier's own wiring (the
kw_ifamp notes above). The IF nets carry mix 14.0 fF, if_p 32.2 fF and if_n 33.0 fF in all
(extracted, tt, 3e81d57); the top level's own part of if_n is about 57 um of Metal4 column and
12 um of Metal3 stub, some 6 fF by a hand estimate from the kit's per-area and fringe figures (not
separated in an extraction). The row stays unmet until the IF stages are re-centred on the
extracted loads. A scratch variant with one stage-2 coupling unit a side in place of four (layout
script and schematic alike, LVS matched) gave 2.680 dB at tt and 1.880 at ff_hot against 3.049
and 2.169: on the drawn stage the four units' bottom plates cost more at 100 MHz than the higher
coupling corner costs at 5 MHz (`signoff sim signoff/kw_core.toml if_ac --corner tt,ff_hot` in a
patched copy; the other corners not run).

The receiver benches on the extracted core of the first cuts, one run each at tt, 1.2 V (`signoff sim
signoff/konari_wake.toml BENCH --corner tt -j 1`, bench code and layout of commit d99d40b; the
same benches with `--schematic` for the schematic column, the blocks' split schematics with no
wire loads):

| bench | extracted kw_core | schematic kw_core | wall time (extracted / schematic) |
|---|---|---|---|
| idd | idd_ma 1.0572 | 1.058 (run before the trim change) | 379 s / not timed |
| core_gain, if_mhz 50 | no figure: bb_out's baseline moved -3.511 mV over 0.2 to 0.3 us (1 mV allowed); read from its raw file anyway, 48.30 dB | gain_db 49.73, drift 0.018 mV, lo_if1_mv 28.02 | 912 s / 383 s |
| rx (rx_typ) | no figure: the same -3.511 mV drift; read from its raw file anyway, a 17.35 mV step | bb_step_mv 35.21, drift 0.018 mV | 1573 s / 648 s |

The two figures read past the drift guard are not results (the guard refuses them); they show the
size of the loss. rx_typ (20 mV) and conv_gain give no figure at tt on the drawn core. The rx run
also printed lo_if_out_mv 4.71 on the extracted core against 142.87 on the schematic: the drawn
chain passes far less LO to the detector, whose rectified LO the schematic's baseband step may
partly lean on (not separated here). Not run on the extracted core: the other corners, supply
ends and IF frequencies of these benches, dco_sweep, and the crossings and mismatch
configurations (those still list the schematic blocks).

- Block scripts sourced into one Tcl interpreter share its globals: kw_ifamp.tcl stopped on
  `can't set "yD(jp)": variable isn't array`, a scalar left by an earlier block. The top script
  now removes each block script's new globals after it runs and sets its own variables only after
  all three blocks are drawn.
- The IF amplifier's if_p and if_n pins sit 0.8 um apart on its right edge, in the other order
  from the detector's left edge. The first cut (shared Metal4 runs with Metal3 jogs, 0.8 um via
  pads at 0.8 um pitch) shorted them: LVS "the ports if_p and if_n are shorted" and one M4.b error
  in the gap. Each net now has its own Metal4 column, the stubs are as wide as the pin (0.3 um),
  and every rectangle drawn in a gap is checked against the other nets' (0.22 um) before the cell
  is written.
- A failing layout script exited 0 (`quit -noprompt` ran before `exit 1`), so make layout saw only
  the missing GDS. The script now exits 1 directly and build.sh checks both.
- rf_tank's label runs 29 um along the mixer's own wire; stubs now start at a label's outer end,
  not its centre.
- The planted circuit fault if_coupling_ff patched only the schematic, which no bench simulates
  once kw_core is extracted, and its context lines (the wire loads) are gone. It now enters the
  stage-2 coupling units at the kit's smallest MIM (2 um) in layout/kw_ifamp.tcl and the schematic
  alike, built by `make layout`: on the first kw_ifamp cut LVS still matched and if_flat read
  14.42 dB at tt (`signoff sim signoff/kw_core.toml if_ac --corner tt` in a patched copy). The
  patch does not apply to the second cut, and redrawn there the 2 um units leave the n row's
  tabs (at the outn and gn track heights, 14.6 and 28.0 um) unconnected, so LVS fails and the
  stage-2 nets lose their names: it is not yet a working fault. While the clean core misses
  if_flat, signoff can't count any if_flat fault as caught either.
- The trim, dco_sweep and dco_mc instantiated kw_mixer, which the models configuration no longer
  lists (kw_core is listed in its place). dco_sweep and dco_mc include the mixer's schematic. The
  trim of the receiver benches runs on the receiver's own circuit (review D5), so it holds the
  extracted core; the reduced netlist (below, re-centred section) makes that as fast as the
  schematic.
- The extracted core simulates 2.8 times slower than its schematic: 60 ns of the receiver deck at
  tt took 89.5 s against 32.4 s (standalone ngspice, one thread, build/speed, not committed).
  Magic extracts each finger as its own device: 180 MOS (60 of them M_C's fingers, 44 tail units)
  and 92 rppd against a schematic that writes M_C as one ng=60 device.
- if_ac probed xcore.xifamp.d1p, which the flat extracted netlist names xcore.xifamp_d1p; a
  missing vector is an ngspice error that voids the run. The deck now writes its 50 MHz point and
  meas.corenet prints the stage gains under the netlist's names, and which kw_core ran.

## Drawn core re-centred on its extraction

Work on the merged drawn core (lay-md, lay-if and lay-top merged into main as 1475729). Every
figure below is from the extracted core (capacitance only) unless it says schematic. Scratch runs
are standalone ngspice on copies of the extracted netlist in /tmp (scripts not committed); the
others name their signoff command.

Simulation speed. The extracted core ran 2.8 times slower than its schematic. On 60 ns of the
receiver deck at tt (one thread): Magic's netlist 98.3 s, with parallel fingers merged 71.2 s, the
schematic 35.1 s. The rest of the cost was the 92 floating nets that Magic writes for the rppd
bodies (the poly under the salicide block, tied to ground through 1e15 ohm by signoff), joined to
their neighbours by capacitors of a few aF. layout/reduce.py (run by `make extract`) merges
parallel MOS fingers and MIM units with m (the model multiplies ad, as, pd and ps back) and
eliminates each floating net by the star-mesh transform, which is exact for a node that only
capacitors touch; both configurations name the result as kw_core's `extracted` netlist
(layout/extract.toml only runs Magic's extraction for it). The same 60 ns took 33.4 s, and bb_out,
if_p and the LO of the reduced and the full netlist agreed within 1e-9, 2e-8 and 6e-8 V over the
run; if_flat at ss_cold read 3.89994 dB on both. The reduced netlist holds 1979 fF of Magic's
2283 fF (the rest sat on the floating bodies; the rppd model carries its own body capacitance).
Under mismatch a merged instance draws once: the kit scales its threshold spread by 1/sqrt(m), as
for m separate fingers, but its width and length errors are shared by the fingers, which overstates
their part. A trim on the DCO alone (the mixer's schematic on the LO) instead of the receiver's
circuit found the same words (161 at tt 1.2 V, 146 at 1.08 V) in no less time (145 s against 133 s
under load), so the trim stays on the receiver's own circuit.

IF flatness. Where the ss_cold response fell from 5 to 105 MHz on the first merged core (if_ac,
nodes read one by one): the mix node 0.94 dB, the LO filter 0.81 dB, stage 1 0.72 dB, stage 2
0.71 dB, stage 3 with the detector's input 1.24 dB (3.90 dB ripple in all); each node holds about
twice the first estimate. Tried in scratch on the extracted netlist (ss_cold): no C_f 3.62 dB; R_f
4 kohm without C_f 3.20 dB, with C_L halved as well 3.04 dB; R_f 2 kohm, no C_f, C_L halved 2.86 dB
(built: the first re-centring); a second RC section (2 kohm, 60 to 90 fF, 2 kohm) 3.7 to 4.2 dB, as
its capacitor loads the 3.5 kohm mix node; IF tails +15 % through kw_bias with R_t shortened: the
pairs at ff_lowv fell out of saturation (50 MHz gain 98.1 against 101.3 dB). What freed the band
was the coupling: at 5 MHz the response sat only 0.1 dB below its peak, so the corners had room
to rise, and half the coupling units (stage 1 one unit a side, stages 2 and 3 two) take half the
bottom plates off the stage nodes: 2.40 dB at ss_cold with R_f 3 kohm. With that room R_f went back
to 8 kohm (below). if_flat now 2.143 / 2.777 / 2.363 / 1.517 / 1.969 dB at tt / ss_cold / ss_hot /
ff_hot / ff_lowv (`signoff run signoff/kw_core.toml`, build/s_core11), 50 MHz gain 34.45 dB at tt.
Twice the R_b with one coupling unit a side gave 0.1 to 0.3 dB more gain at ap - an and was not
taken.

Baseline drift. On the first merged core rx and core_gain gave no figure at tt: bb_out moved
-3.5 mV (1.2 V), -2.6 to -4.5 mV over the supply, across the 0.2 to 0.3 us baseline. Causes:
- The IF tails' bias vbn_if ran next to the settle track over the whole IF amplifier (31 fF): when
  settle fell, vbn_if dipped 24 mV for about 10 ns, the stage outputs jumped, and bb_out rose 13 mV
  and sank back over the baseline. The tracks of channel A are now vbn_if (lowest, its port comes up
  through no other track), vcm, settle, settle_b: vbn_if to settle 1.4 fF. settle's port steps onto
  Metal2 to pass the vcm track. vcm takes a 12 mV kick from settle that its replica removes in 40 ns.
- The LO at the stage-1 gate: with R_f 2 kohm and no C_f, 74 mV of LO (128 mV at mix) sat on g1p.
  While settle is closed the stage-1 switch rectifies it (g1p 4.6 mV below g1n, about 1.8 uA
  through its 2.6 kohm); after release g1p relaxes through R_b1 C_c1 (then 180 ns), and the chain
  carried 90 to 130 mV of slow differential signal into the detector. With 300 fF put on lof in
  scratch (14 mV at g1p) bb_out stayed within 0.1 mV.
- At ss, 1.08 V, -20 C the tail after release was 180 to 230 mV at if_p - if_n and decayed over
  the whole baseline even with the LO taken off lof (scratch), and rx gave no figure (-2.43 mV).
Fixes: couplings at 1.8 MHz (90 ns, above) and R_f 8 kohm. For a while settle was released at
0.1 us instead of 0.15 us, which took the drift at tt from -0.4 to -0.1 mV (scratch, R_f 3 kohm);
but the CI run of 29ba71f then gave no rx figure at ss, 1.32 V, -20 C: after a release at 0.1 us the
chain's differential tail swung from +54 to -98 mV at if_p - if_n across the baseline and bb_out
moved 4.67 mV (a scratch transient gave the same 4.667 mV); released at 0.05 us it moved -12.3 mV,
at 0.15 us -0.46 mV. At that corner the chain is still settling from the LO's start at 0.1 us
(vcm creeps 12 mV over the first 0.3 us), so settle is back at 0.15 us. A detector corner of 5 MHz
(C_ac 250 fF) passed half the slow tail but cost 1 dB of step; C_ac stays at 500 fF.

The LO in the chain and rx. With R_f 3 kohm the LO reached the detector at up to 81 mV (rx's
lo_if_out_mv at ff, 1.08 V, 85 C) and compressed the stages and the detector: there half the
coupling units raised the 50 MHz gain at ap - an by 0.4 dB in if_ac but lowered rx from 8.95 to
7.48 mV. R_f 8 kohm rejects 5.5 dB more LO (14 dB from mix to g1p at 1.95 GHz). The LO at the
stage-1 gate is still above the 15 mV target (signoff/pending, target_lo_if1).

rx at 1.08 V, `signoff sim signoff/konari_wake.toml rx --corner ss_cold,ss_hot,ff_hot,ff_lowv --at
vdd=1.08` and at tt (1.2 V), in mV (ss_cold / ss_hot / ff_hot / ff_lowv / tt):
- first merged core: no figure at tt (drift -3.5 mV);
- R_f 3 kohm, C_ac 250 fF, four coupling units, tracks reordered, settle at 0.1 us: no figure
  (drift -2.43 mV) / 9.82 / 8.95 / 12.25 / 25.89;
- two coupling units, C_ac 500 fF: 12.78 / 9.70 / 7.48 / 10.65 / 24.52;
- with R_f 8 kohm (built): 12.58 / 9.93 / 8.77 / 11.36 / 27.19;
- scratch on that core (rx deck, standalone, the word of the signoff run): M2 at half its width
  11.29 / 8.50 / 7.74 / - / -; M2 at 1.5 times its width - / 10.15 / 9.31 / - / -; mixer R_L
  4 kohm - / 12.38 / 9.81 / - / -; R_L 4.5 kohm 18.85 / 14.85 / 10.64 / - / -;
- R_L 4.5 kohm with C_L 20 fF (to give back the mix node's droop): - / 14.50 / 9.71 / 12.65 / -
  (signoff sim), the LO at the chain's output 52 mV at ff_hot against 48 mV;
- built: R_L 4.5 kohm, C_L 29 fF (if_flat 2.960 dB at ss_cold, build/s_core14); its figures at
  every corner are the README's, from the CI run.
The schematic gave 19.01 / 13.70 / 14.98 / 20.19 / 24.84 at 1.08 V (CI run of 3824617). The
extracted core converts about as much at the IF (conv_gain 49.64 dB at tt and 50 MHz against
50.68 dB on the schematic, with R_L 3.5 kohm) but its detector sees more LO and its stages less
bandwidth. At ff and 1.08 V the mixer is short of headroom: with the LO high, mid sits near 0.45 V
and mix near 0.5 to 0.6 V, so M2 is in triode, and a larger R_L lowers mix further; there the
larger R_L bought 1.9 mV, against 4.9 mV at ss, 1.08 V, 85 C.

Fault. The planted if_coupling_ff patch no longer applied to the second kw_ifamp cut. Its
replacement if_lofilter_long enters R_f 30.8 um long (16 kohm against 8) in the layout script and
the schematic alike, so LVS matches; in a patched copy if_flat read 3.57 dB at ss_cold (`make
extract; signoff sim signoff/konari_wake.toml if_ac`, all five corners). A first choice, R_L at
half its width, starved the pairs instead (gain 22.5 dB, ripple 1.25 dB: caught by no if_flat),
and LVS compares resistor sizes, so a slip in the layout alone fails the build.

Trim reading. In the CI run of 29ba71f core_gain at ff_lowv and 20 MHz gave no figure: the trim's
trial of word 218 printed 1.98 GHz against a 1.98 GHz target (ngspice echoes six digits), ngspice
had dropped it (its own figure lay just above), and meas/trim.py, which re-derived each decision
from the printed figure, expected the other branch. pick() now reads each decision from the word
the run tried next and checks it against the printed figure only beyond 1e-5 GHz of the target
(pytest cases with that run's trials typed in, and one just outside the resolution that must fail).

CI run of 29ba71f (clean clone, nothing else on the machine): 3887 s; kw_core.toml SIGNOFF PASS;
konari_wake.toml SIGNOFF FAIL on the two points above; every other transistor row met (README).
