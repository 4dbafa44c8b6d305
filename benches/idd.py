#!/usr/bin/env python3
"""Supply current of the whole receiver at its trimmed word, divider and settle off."""

import numpy as np

import receiver
from meas.settle import mean_over

WINDOW = (30e-9, 80e-9)


def deck(header, netlist, word, vdd):
    return receiver.receiver_deck(
        "konari-wake supply current, receive state, no RF", header, netlist, word, vdd,
        "vemf emf 0 0", receiver.settle_low(), "10p", WINDOW[1], ["i(vdd)", "v(xrx.lo)"],
        "idd.raw")

def main():
    workdir, header, netlist, vdd = receiver.setup(__doc__)
    receiver.core(netlist)
    word, _ = receiver.trim_word(1.95, header, netlist, workdir, vdd)
    print(f"trim_word = {word}")
    waves = receiver.simulate(deck(header, netlist, word, vdd), workdir, "idd")
    lo = waves["v(xrx.lo)"]
    late = waves["time"] > WINDOW[0]
    if np.ptp(lo[late]) < 0.5 * vdd:
        print("no supply figure: the DCO is not running")
        return 1
    # ngspice gives a source's current flowing into its plus node: supply current is its negative
    current = -mean_over(waves["time"], waves["i(vdd)"], *WINDOW)
    print(f"idd_ma = {current * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    receiver.run_bench(main, "idd")
