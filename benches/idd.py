#!/usr/bin/env python3
"""Supply current of the whole receiver at its trimmed word, divider and settle off."""

import os
import sys

import numpy as np

import receiver
from meas import spice
from meas.raw import read_raw
from meas.settle import mean_over
from meas.trim import find_word

WINDOW = (30e-9, 80e-9)
KICK = "v(xrx.xdco.ring1)"


def deck(header, netlist, word, vdd):
    return f"""* konari-wake supply current, receive state, no RF
{receiver.includes(header, netlist)}
vdd vdd 0 {vdd:g}
xfe emf rf_in rf_tank 0 kw_front_end
vemf emf 0 0
{receiver.word_sources(word, vdd)}
vdiv_en div_en_src 0 0
rdiv_en div_en_src div_en 1k
vsettle settle_src 0 0
rsettle settle_src settle 1k
xrx vdd 0 rf_in rf_tank w7 w6 w5 w4 w3 w2 w1 w0 div_en settle div_out bb_out bb_ref kw_rx
xload div_out_b div_out vdd 0 sg13g2_inv_1
xcbb bb_out 0 cparasitic c=20f
xcbr bb_ref 0 cparasitic c=20f
.ic {KICK}=0
.save i(vdd) v(xrx.lo)
.tran 10p {WINDOW[1]:g}
.control
run
write idd.raw i(vdd) v(xrx.lo)
.endc
.end
"""


def main():
    workdir, header, netlist, vdd = receiver.setup(__doc__)
    word, _ = find_word(1.95, header, netlist, workdir, div_en=0)
    print(f"trim_word = {word}")
    path = os.path.join(workdir, "idd.spice")
    with open(path, "w") as out:
        out.write(deck(header, netlist, word, vdd))
    spice.run(path, workdir)
    waves = read_raw(os.path.join(workdir, "idd.raw"))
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
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"idd failed: {error}")
        sys.exit(1)
