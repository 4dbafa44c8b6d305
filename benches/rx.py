#!/usr/bin/env python3
"""Whole receiver for 1 us at its trimmed word, -60 dBm burst at 0.3 us: baseband step."""

import os
import sys

import receiver
from receiver import EMF_60DBM, F_RF
from meas import spice
from meas.raw import read_raw
from meas.settle import SettlingError, baseband_step, drift
from meas.trim import find_word

BURST_START = 0.3e-6
STOP = 1.0e-6
KICK = "v(xrx.xdco.ring1)"


def deck(header, netlist, word, vdd):
    return f"""* konari-wake whole receiver, 1 us, burst at 0.3 us
{receiver.includes(header, netlist)}
vdd vdd 0 {vdd:g}
xfe emf rf_in rf_tank 0 kw_front_end
{receiver.emf_source(EMF_60DBM, F_RF, BURST_START)}
{receiver.word_sources(word, vdd)}
vdiv_en div_en_src 0 0
rdiv_en div_en_src div_en 1k
{receiver.settle_source(vdd)}
xrx vdd 0 rf_in rf_tank w7 w6 w5 w4 w3 w2 w1 w0 div_en settle div_out bb_out bb_ref kw_rx
* loads: a kit cell on the divider output, the next stage's input on the baseband pair
xload div_out_b div_out vdd 0 sg13g2_inv_1
xcbb bb_out 0 cparasitic c=20f
xcbr bb_ref 0 cparasitic c=20f
.ic {KICK}=0
.save v(bb_out) v(bb_ref) v(xrx.if_p) v(xrx.if_n) i(vdd)
.tran 20p {STOP:g}
.control
run
write rx.raw v(bb_out) v(bb_ref) v(xrx.if_p) v(xrx.if_n) i(vdd)
.endc
.end
"""


def main():
    workdir, header, netlist, vdd = receiver.setup(__doc__)
    word, f_ghz = find_word(1.95, header, netlist, workdir, div_en=0)
    print(f"trim_word = {word}")
    print(f"trim_f_ghz = {f_ghz:.4f}")
    path = os.path.join(workdir, "rx.spice")
    with open(path, "w") as out:
        out.write(deck(header, netlist, word, vdd))
    spice.run(path, workdir)
    waves = read_raw(os.path.join(workdir, "rx.raw"))
    time, bb = waves["time"], waves["v(bb_out)"]
    print(f"baseline_drift_mv = {drift(time, bb, 0.2e-6, 0.3e-6) * 1e3:.3f}")
    try:
        step = baseband_step(time, bb)
    except SettlingError as error:
        print(f"no baseband step: {error}")
        return 1
    print(f"bb_step_mv = {step * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"rx failed: {error}")
        sys.exit(1)
