#!/usr/bin/env python3
"""Conversion gain from the source EMF to the IF at the detector, LO from the DCO trimmed for an IF."""

import os

import receiver
from receiver import EMF_60DBM, F_RF
from meas.settle import drift, MAX_DRIFT
from meas.spectrum import conversion_gain_db, tone
from meas.trim import find_word
from meas.tuning import frequency

BURST_START = 0.3e-6
WINDOW = (0.32e-6, 0.72e-6)
STOP = 0.725e-6
STAGE1_GATE = "v(xrx.xcore.xifamp.g1p)"


def deck(header, netlist, word, vdd):
    return receiver.receiver_deck(
        "konari-wake conversion gain, DCO + core, -60 dBm tone from 0.3 us", header, netlist,
        word, vdd, receiver.emf_source(EMF_60DBM, F_RF, BURST_START), receiver.settle_source(vdd),
        "20p", STOP, ["v(bb_out)", "v(xrx.if_p)", "v(xrx.if_n)", "v(xrx.lo)", STAGE1_GATE],
        "core_gain.raw")

def main():
    workdir, header, netlist, vdd = receiver.setup(__doc__)
    if_mhz = float(os.environ.get("SIGNOFF_IF_MHZ", "50"))
    word, f_ghz = find_word(F_RF / 1e9 - if_mhz / 1e3, header, netlist, workdir, div_en=0)
    print(f"trim_word = {word}")
    waves = receiver.simulate(deck(header, netlist, word, vdd), workdir, "core_gain")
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
    receiver.run_bench(main, "core_gain")
