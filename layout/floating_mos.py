#!/usr/bin/env python3
"""Fails on a MOS in kw_core's extracted netlist whose drain, gate and source share one net other
than a supply.

python3 layout/floating_mos.py build/extracted/kw_core.spice

A dummy finger drawn with its strips and gate joined but not tied down extracts that way and
floats, coupled to whatever runs beside it. LVS drops shorted devices, so it matches all the
same. A dummy tied to vdd or vss is what we draw and passes. The body is left out because it is
the substrate or a well, never the dummy's own net.
"""

import sys

from reduce import split

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUPPLIES = ("vdd", "vss")


def floating(text):
    """(name, net) of each MOS with drain, gate and source on one net that is not a supply."""
    found, count = [], 0
    for number, _line, words in split(text)[1]:
        models = [i for i, word in enumerate(words) if word in MOS]
        if not models:
            continue
        if models != [5] or not words[0].lower().startswith("x"):
            raise ValueError(f"line {number}: MOS not as 'X d g s b model ...'")
        count += 1
        drain, gate, source = words[1:4]
        if drain == gate == source and drain not in SUPPLIES:
            found.append((words[0], drain))
    if count == 0:
        raise ValueError("no MOS in the netlist")
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip().splitlines()[3])
    with open(sys.argv[1]) as handle:
        found = floating(handle.read())
    for name, net in found:
        print(f"floating_mos: {sys.argv[1]}: {name} has drain, gate and source on {net}, "
              "which is not a supply")
    if found:
        sys.exit(1)
    print(f"floating_mos: {sys.argv[1]}: no MOS with drain, gate and source on one non-supply net")


if __name__ == "__main__":
    main()
