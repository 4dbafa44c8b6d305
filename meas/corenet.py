"""Which kw_core a netlist holds, and the names of nets inside it.

Once kw_core is drawn, signoff hands the benches Magic's extracted netlist of it: one flat
subcircuit, in which a block's net xifamp/g1p is named xifamp_g1p. The schematic keeps the
hierarchy (xcore.xifamp.g1p). The benches read which one they ran from the netlist itself and
print it, and name inner nets through net().

    python3 -m meas.corenet [--stage-gains RAW] [NETLIST ...]

prints which kw_core the netlists hold (the first that defines it; by default $SIGNOFF_NETLIST,
then the run's deck $SIGNOFF_DIR/run.sp), and with --stage-gains the IF stages' gains at the
single frequency of an ngspice raw file written by the if_ac deck.
"""

import argparse
import math
import os
import re
import sys

CORE = "kw_core"
BLOCKS = ("kw_mixer", "kw_ifamp", "kw_envdet")
EXTRACTED = "extracted"
SCHEMATIC = "schematic"
# device lines of the kit: MOS, MIM and poly resistors are subcircuits; plain R and C from Magic
DEVICE = re.compile(r"^[xX]\S*\s.*\b(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd)\b|^[cCrRmM]\S*\s")


def _logical_lines(text):
    """Lines with SPICE continuations (+) joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_body(text, name=CORE):
    """The lines between .subckt NAME and its .ends, or None when the text does not define it."""
    body = None
    for line in _logical_lines(text):
        words = line.split()
        if body is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
                body = []
        elif words[0].lower() == ".ends":
            return body
        else:
            body.append(line)
    if body is not None:
        raise ValueError(f".subckt {name} has no .ends")
    return None


def flavour(text):
    """'schematic' (instances of the three blocks) or 'extracted' (flat devices) for the kw_core
    that text defines; raises ValueError when it defines none or neither shape fits."""
    body = subckt_body(text)
    if body is None:
        raise ValueError(f"no .subckt {CORE}")
    cells = set()
    devices = 0
    for line in body:
        words = line.split()
        params = [w for w in words[1:] if "=" not in w]
        if words[0][0] in "xX" and params and params[-1].lower() in BLOCKS:
            cells.add(params[-1].lower())
        elif DEVICE.search(line):
            devices += 1
    if cells == set(BLOCKS) and devices == 0:
        return SCHEMATIC
    if not cells and devices > 0:
        return EXTRACTED
    raise ValueError(f"{CORE} holds blocks {sorted(cells)} and {devices} devices: "
                     "neither the schematic nor an extracted netlist")


def find(paths):
    """(flavour, path) of the first file in paths that defines kw_core; raises ValueError."""
    for path in paths:
        if not path or not os.path.isfile(path):
            continue
        with open(path) as handle:
            text = handle.read()
        if subckt_body(text) is not None:
            return flavour(text), path
    raise ValueError(f"no {CORE} in {', '.join(p for p in paths if p) or 'no netlist'}")


def defines_core(path):
    """True when the file at path defines kw_core."""
    with open(path) as handle:
        return subckt_body(handle.read()) is not None


def net(prefix, path, kind):
    """Name of the net at path inside the kw_core instance prefix: net('xrx.xcore', 'xifamp.g1p',
    'extracted') is 'xrx.xcore.xifamp_g1p', and 'xrx.xcore.xifamp.g1p' on the schematic."""
    if kind == EXTRACTED:
        return f"{prefix}.{path.replace('.', '_')}"
    if kind == SCHEMATIC:
        return f"{prefix}.{path}"
    raise ValueError(f"unknown kw_core kind {kind!r}")


def stage_gains(vectors, kind, prefix="xcore"):
    """IF stage gains in dB from complex node voltages at one frequency (if_ac's 50 MHz point):
    g1 from the stage-1 gate to its differential output, g2 and g3 differential, and mix to the
    differential IF. Raises ValueError when a node is missing or a gain is not finite."""
    def v(path):
        name = f"v({net(prefix, path, kind)})" if "." in path else f"v({path})"
        for key in (name, name[2:-1]):
            if key in vectors:
                return complex(vectors[key][0])
        raise ValueError(f"no vector {name}")

    def db(num, den):
        if den == 0 or num == 0:
            raise ValueError("a gain of zero or over zero")
        return 20 * math.log10(abs(num / den))

    return {
        "g1_db": db(v("xifamp.d1p") - v("xifamp.d1n"), v("xifamp.g1p")),
        "g2_db": db(v("xifamp.d2p") - v("xifamp.d2n"), v("xifamp.g2p") - v("xifamp.g2n")),
        "g3_db": db(v("if_p") - v("if_n"), v("xifamp.g3p") - v("xifamp.g3n")),
        "gain_50_db": db(v("if_p") - v("if_n"), v("mix")),
    }


def report(kind, path):
    """The lines a bench prints about the kw_core it ran."""
    return [f"kw_core: {kind} ({path})", f"kw_core_extracted = {int(kind == EXTRACTED)}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="which kw_core a netlist holds")
    parser.add_argument("netlists", nargs="*")
    parser.add_argument("--stage-gains", metavar="RAW")
    args = parser.parse_args(argv)
    paths = args.netlists
    if not paths:
        run_dir = os.environ.get("SIGNOFF_DIR", "")
        paths = [os.environ.get("SIGNOFF_NETLIST", ""),
                 os.path.join(run_dir, "run.sp") if run_dir else ""]
    try:
        kind, path = find(paths)
        for line in report(kind, path):
            print(line)
        if args.stage_gains:
            from meas.raw import read_raw
            raw = args.stage_gains
            if not os.path.isabs(raw) and os.environ.get("SIGNOFF_DIR"):
                raw = os.path.join(os.environ["SIGNOFF_DIR"], raw)
            for name, value in stage_gains(read_raw(raw), kind).items():
                print(f"{name} = {value:.3f}")
    except ValueError as error:
        print(f"corenet failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
