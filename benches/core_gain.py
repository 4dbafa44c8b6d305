#!/usr/bin/env python3
"""Conversion gain from the source EMF to the IF at the detector, LO from the DCO trimmed for an IF."""

import math
import os

import receiver
from receiver import EMF_60DBM, F_RF
from meas.corenet import net
from meas.settle import drift, MAX_DRIFT
from meas.spectrum import conversion_gain_db, fft_window, search_tolerance, tone
from meas.tuning import frequency

BURST_START = 0.3e-6
# the FFT starts 20 ns into the burst and holds 5.5 IF cycles, at least 0.2 us
WINDOW_START = 0.32e-6
IF_MARGIN = 5e6


def stage1_probes(kind):
    """Stage 1's gate and outputs inside kw_core, named as the netlist of that kind has them."""
    return tuple(f"v({net('xrx.xcore', path, kind)})"
                 for path in ("xifamp.g1p", "xifamp.d1p", "xifamp.d1n"))


def deck(header, netlist, word, vdd, stop, probes):
    return receiver.receiver_deck(
        "konari-wake conversion gain, DCO + core, -60 dBm tone from 0.3 us", header, netlist,
        word, vdd, receiver.emf_source(EMF_60DBM, F_RF, BURST_START), receiver.settle_source(vdd),
        "20p", stop, ["v(bb_out)", "v(xrx.if_p)", "v(xrx.if_n)", "v(xrx.lo)", *probes],
        "core_gain.raw")

def main():
    workdir, header, netlist, vdd = receiver.setup(__doc__)
    gate, out_p, out_n = probes = stage1_probes(receiver.core(netlist))
    if_mhz = float(os.environ.get("SIGNOFF_IF_MHZ", "50"))
    word, f_ghz = receiver.trim_word(F_RF / 1e9 - if_mhz / 1e3, header, netlist, workdir, vdd)
    print(f"trim_word = {word}")
    # the window is sized for the IF that the trim landed on, less a margin for the DCO's settling
    # after the trim's reading: at ss_cold the 20 MHz trim read 1.98 GHz and ran at 1.9824
    window = fft_window(WINDOW_START, min(if_mhz * 1e6, F_RF - f_ghz * 1e9) - IF_MARGIN)
    tolerance = search_tolerance(*window)
    waves = receiver.simulate(deck(header, netlist, word, vdd, window[1] + 5e-9, probes),
                              workdir, "core_gain")
    time = waves["time"]

    moved = drift(time, waves["v(bb_out)"], 0.2e-6, 0.3e-6)
    print(f"baseline_drift_mv = {moved * 1e3:.3f}")
    if abs(moved) > MAX_DRIFT:
        print("no gain figure: the chain had not settled before the FFT window")
        return 1

    f_lo = frequency(time, waves["v(xrx.lo)"], *window)
    print(f"lo_ghz = {f_lo / 1e9:.4f}")
    v_if = waves["v(xrx.if_p)"] - waves["v(xrx.if_n)"]
    gain, f_if, _ = conversion_gain_db(time, v_if, EMF_60DBM, F_RF, f_lo, *window, tolerance)
    print(f"if_found_mhz = {f_if / 1e6:.2f}")
    v_gate = waves[gate]
    _, lo_at_gate = tone(time, v_gate, *window, f_lo, 20e6, require_peak=False)
    print(f"lo_if1_mv = {lo_at_gate * 1e3:.2f}")
    # stage-1 IF gain with the LO at its gate, against if_ac's g1_db without it
    _, if_at_gate = tone(time, v_gate, *window, f_if, tolerance)
    _, if_stage1 = tone(time, waves[out_p] - waves[out_n], *window, f_if, tolerance)
    print(f"stage1_gain_db = {20 * math.log10(if_stage1 / if_at_gate):.2f}")
    print(f"gain_db = {gain:.2f}")
    return 0


if __name__ == "__main__":
    receiver.run_bench(main, "core_gain")
