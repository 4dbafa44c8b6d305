#!/usr/bin/env python3
"""kw_core's extracted netlist reduced for simulation, with the same circuit.

python3 layout/reduce.py build/extracted/kw_core.spice build/extracted/kw_core_sim.spice

Magic writes each finger, each MIM unit and each resistor body on its own, which made the receiver
benches 2.8 times slower than on the schematic. Two exact steps:

1. Parallel devices merged: MOS fingers with the same four nets, w, l and pre_layout become one
   instance with m = N and the fingers' mean ad, as, pd and ps (the model multiplies them back by m,
   so the junction areas and perimeters add up as drawn; source and drain are swapped where a finger
   is drawn the other way round, as the model is symmetric). MIM units with the same plates and
   size likewise.
2. Floating nets eliminated: a net that no device touches (an rppd body: Magic extracts the poly
   under the salicide block as its own conductor, which signoff ties to ground through 1e15 ohm)
   has only capacitors. Its star of capacitors C_i to nets i is replaced by the mesh
   C_ij = C_i C_j / sum(C), which is exact for the rest of the circuit at every frequency.
   Capacitors between the same two nets are then added up.
"""

import collections
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZES = ("ad", "as", "pd", "ps")


def value(text):
    """A SPICE number with its scale letter (1.5f, 0.34p, 1e15)."""
    low = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if low.endswith(suffix):
            return float(low[:-len(suffix)]) * SCALE[suffix]
    return float(low)


def split(text):
    """The lines up to the one .subckt line, (line number, line, words) of each device line of its
    body, and its .ends line; comments and blank lines are skipped, a continuation line refused."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("expected one .subckt ... .ends")
    body = []
    for number, line in enumerate(lines[starts[0] + 1:ends[0]], starts[0] + 2):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not read")
        body.append((number, line, words))
    return lines[:starts[0] + 1], body, lines[ends[0]]


def parse(text):
    """Header lines, the subcircuit's name and ports, MOS, MIM and other device lines, capacitors
    (net pair -> farads) and floating-net ties, from Magic's flat netlist."""
    head, body, tail = split(text)
    mos, mim, other, caps, ties = [], [], [], collections.OrderedDict(), []
    for number, line, words in body:
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) != 4:
                raise ValueError(f"line {number}: capacitor not as 'C a b value'")
            a, b = sorted(words[1:3])
            caps[(a, b)] = caps.get((a, b), 0.0) + value(words[3])
        elif kind == "r" and words[0].lower().startswith("rfloat"):
            ties.append(words[1])
        elif kind == "x" and len(words) > 5 and words[5] in MOS:
            params = dict(word.split("=", 1) for word in words[6:])
            mos.append((words[1:5], words[5], params))
        elif kind == "x" and len(words) > 3 and words[3] == "cap_cmim":
            params = dict(word.split("=", 1) for word in words[4:])
            mim.append((words[1:3], params))
        else:
            other.append(line)
    return head, tail, mos, mim, other, caps, ties


def merge_mos(mos):
    """Parallel fingers -> (nets, model, w, l, pre_layout, count, mean sizes)."""
    groups = collections.OrderedDict()
    for (d, g, s, b), model, params in mos:
        sizes = {key: value(params.get(key, "0")) for key in SIZES}
        if d > s:
            d, s = s, d
            sizes = {"ad": sizes["as"], "as": sizes["ad"], "pd": sizes["ps"], "ps": sizes["pd"]}
        extra = tuple(sorted((k, v) for k, v in params.items()
                             if k not in SIZES + ("w", "l", "m")))
        if "m" in params and value(params["m"]) != 1:
            raise ValueError(f"finger {d} {g} {s} {b} already has m={params['m']}")
        key = (d, g, s, b, model, value(params["w"]), value(params["l"]), extra)
        groups.setdefault(key, []).append(sizes)
    merged = []
    for key, fingers in groups.items():
        mean = {k: sum(f[k] for f in fingers) / len(fingers) for k in SIZES}
        merged.append((key, len(fingers), mean))
    return merged


def merge_mim(mim):
    """MIM units with the same plates and size -> (plates, l, w, count)."""
    groups = collections.OrderedDict()
    for (plus, minus), params in mim:
        if set(params) - {"l", "w"}:
            raise ValueError(f"MIM {plus} {minus}: unexpected parameters {sorted(params)}")
        key = (plus, minus, value(params["l"]), value(params["w"]))
        groups[key] = groups.get(key, 0) + 1
    return list(groups.items())


def eliminate(caps, floating):
    """Star-mesh elimination of each floating net; returns the new net-pair -> farads map."""
    caps = dict(caps)
    for net in floating:
        star = {}
        for (a, b) in [pair for pair in caps if net in pair]:
            other = b if a == net else a
            farads = caps.pop((a, b))
            if other != net:
                star[other] = star.get(other, 0.0) + farads
        total = sum(star.values())
        if total <= 0:
            continue
        nets = sorted(star)
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                caps[(a, b)] = caps.get((a, b), 0.0) + star[a] * star[b] / total
    return caps


def reduce_netlist(text):
    """The reduced netlist as text, and counts (devices before and after, nets eliminated)."""
    head, tail, mos, mim, other, caps, ties = parse(text)
    used = set()
    for nets, _, _ in mos:
        used.update(nets)
    for nets, _ in mim:
        used.update(nets)
    for line in other:
        used.update(line.split()[1:4])
    used.update(head[-1].split()[2:])
    floating = [net for net in ties if net not in used]
    if len(floating) != len(ties):
        raise ValueError("a net tied as floating touches a device or a port")
    caps = eliminate(caps, floating)
    out = list(head)
    out.append(f"* reduced by layout/reduce.py: {len(mos)} MOS fingers and {len(mim)} MIM units "
               f"merged by m, {len(floating)} floating nets eliminated")
    for i, ((d, g, s, b, model, w, l, extra), count, mean) in enumerate(merge_mos(mos)):
        sizes = " ".join(f"{k}={mean[k]:.6g}" for k in SIZES)
        extras = " ".join(f"{k}={v}" for k, v in extra)
        out.append(f"XM{i} {d} {g} {s} {b} {model} w={w:.6g} l={l:.6g} {sizes} m={count} {extras}"
                   .rstrip())
    for i, ((plus, minus, l, w), count) in enumerate(merge_mim(mim)):
        out.append(f"XC{i} {plus} {minus} cap_cmim l={l:.6g} w={w:.6g} m={count}")
    out.extend(other)
    for i, ((a, b), farads) in enumerate(caps.items()):
        if a != b:
            out.append(f"Cw{i} {a} {b} {farads:.6g}")
    out.append(tail)
    return "\n".join(out) + "\n", (len(mos), len(mim), len(floating))


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    with open(sys.argv[1]) as handle:
        text, (fingers, units, floating) = reduce_netlist(handle.read())
    with open(sys.argv[2], "w") as out:
        out.write(text)
    print(f"reduce: {sys.argv[2]}: {fingers} MOS fingers and {units} MIM units merged, "
          f"{floating} floating nets eliminated")


if __name__ == "__main__":
    main()
