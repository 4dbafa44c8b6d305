#!/usr/bin/env python3
"""Conversion gain from the source EMF to the IF at the detector, LO from the DCO trimmed for an IF."""

import os
import sys

import receiver
from receiver import EMF_60DBM, F_RF
from meas import spice
from meas.raw import read_raw
from meas.settle import SettlingError, drift, MAX_DRIFT
from meas.spectrum import conversion_gain_db, tone
from meas.trim import find_word
from meas.tuning import frequency

BURST_START = 0.3e-6
WINDOW = (0.32e-6, 0.72e-6)
STOP = 0.725e-6
KICK = "v(xrx.xdco.ring1)"
STAGE1_GATE = "v(xrx.xcore.xifamp.g1p)"


def deck(header, netlist, word, vdd):
    return f"""* konari-wake conversion gain, DCO + core, -60 dBm tone from 0.3 us
{receiver.includes(header, netlist)}
vdd vdd 0 {vdd:g}
xfe emf rf_in rf_tank 0 kw_front_end
{receiver.emf_source(EMF_60DBM, F_RF, BURST_START)}
{receiver.word_sources(word, vdd)}
vdiv_en div_en_src 0 0
rdiv_en div_en_src div_en 1k
{receiver.settle_source(vdd)}
xrx vdd 0 rf_in rf_tank w7 w6 w5 w4 w3 w2 w1 w0 div_en settle div_out bb_out bb_ref kw_rx
xload div_out_b div_out vdd 0 sg13g2_inv_1
xcbb bb_out 0 cparasitic c=20f
xcbr bb_ref 0 cparasitic c=20f
.ic {KICK}=0
.save v(bb_out) v(xrx.if_p) v(xrx.if_n) v(xrx.lo) {STAGE1_GATE}
.tran 20p {STOP:g}
.control
run
write core_gain.raw v(bb_out) v(xrx.if_p) v(xrx.if_n) v(xrx.lo) {STAGE1_GATE}
.endc
.end
"""


def main():
    workdir, header, netlist, vdd = receiver.setup(__doc__)
    if_mhz = float(os.environ.get("SIGNOFF_IF_MHZ", "50"))
    word, f_ghz = find_word(F_RF / 1e9 - if_mhz / 1e3, header, netlist, workdir, div_en=0)
    print(f"trim_word = {word}")
    path = os.path.join(workdir, "core_gain.spice")
    with open(path, "w") as out:
        out.write(deck(header, netlist, word, vdd))
    spice.run(path, workdir)
    waves = read_raw(os.path.join(workdir, "core_gain.raw"))
    time = waves["time"]

    moved = drift(time, waves["v(bb_out)"], 0.2e-6, 0.3e-6)
    print(f"baseline_drift_mv = {moved * 1e3:.3f}")
    if abs(moved) > MAX_DRIFT:
        print("no gain figure: the chain had not settled before the FFT window")
        return 1

    f_lo = frequency(time, waves["v(xrx.lo)"], *WINDOW)
    print(f"lo_ghz = {f_lo / 1e9:.4f}")
    v_if = waves["v(xrx.if_p)"] - waves["v(xrx.if_n)"]
    gain, f_if, _ = conversion_gain_db(time, v_if, EMF_60DBM, F_RF, f_lo, *WINDOW)
    print(f"if_found_mhz = {f_if / 1e6:.2f}")
    _, lo_at_gate = tone(time, waves[STAGE1_GATE.lower()], *WINDOW, f_lo, 20e6, require_peak=False)
    print(f"lo_if1_mv = {lo_at_gate * 1e3:.2f}")
    print(f"gain_db = {gain:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"core_gain failed: {error}")
        sys.exit(1)
