#!/usr/bin/env python3
"""Whole receiver for 1 us at its trimmed word (or a calibrated word given with --word), -60 dBm
burst at 0.3 us: baseband step."""

import receiver
from receiver import EMF_60DBM, F_RF
from meas.settle import BASELINE, SettlingError, baseband_step, drift, mean_over
from meas.spectrum import tone
from meas.tuning import frequency

BURST_START = 0.3e-6
STOP = 1.0e-6


def deck(header, netlist, word, vdd):
    return receiver.receiver_deck(
        "konari-wake whole receiver, 1 us, burst at 0.3 us", header, netlist, word, vdd,
        receiver.emf_source(EMF_60DBM, F_RF, BURST_START), receiver.settle_source(vdd),
        "20p", STOP, ["v(bb_out)", "v(bb_ref)", "v(xrx.if_p)", "v(xrx.if_n)", "v(xrx.lo)",
                      "v(xrx.mix)", "i(vdd)"],
        "rx.raw")

def main():
    calibrated = []
    workdir, header, netlist, vdd = receiver.setup(__doc__, calibrated)
    receiver.core(netlist)
    if calibrated:
        word, source = calibrated
        print(f"word = {word} (calibrated: {source}), not trimmed")
    else:
        word, f_ghz = receiver.trim_word(1.95, header, netlist, workdir, vdd)
        print(f"trim_word = {word}")
        print(f"trim_f_ghz = {f_ghz:.4f}")
    waves = receiver.simulate(deck(header, netlist, word, vdd), workdir, "rx")
    time, bb = waves["time"], waves["v(bb_out)"]
    print(f"baseline_drift_mv = {drift(time, bb, *BASELINE) * 1e3:.3f}")
    # LO left at the detector's input with no signal, peak differential
    f_lo = frequency(time, waves["v(xrx.lo)"], *BASELINE)
    _, lo_out = tone(time, waves["v(xrx.if_p)"] - waves["v(xrx.if_n)"], *BASELINE, f_lo, 20e6,
                     require_peak=False)
    print(f"lo_if_out_mv = {lo_out * 1e3:.2f}")
    # mean drop across R_L with the LO running and no signal: M1's current as the mixer sees it
    mix = mean_over(time, waves["v(xrx.mix)"], *BASELINE)
    print(f"mix_drop_mv = {(vdd - mix) * 1e3:.1f}")
    try:
        step = baseband_step(time, bb)
    except SettlingError as error:
        print(f"no baseband step: {error}")
        return 1
    print(f"bb_step_mv = {step * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    receiver.run_bench(main, "rx")
