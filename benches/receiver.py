"""Deck pieces shared by the receiver benches (core_gain, idd, rx)."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import corenet, spice  # noqa: E402
from meas.raw import read_raw  # noqa: E402
from meas.trim import find_word  # noqa: E402

STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
F_RF = 2.0e9
EMF_60DBM = 632e-6  # peak EMF of -60 dBm available from 50 ohm
KICK = "v(xrx.xdco.ring1)"
CORE_SCHEMATIC = os.path.join(ROOT, "cells", "kw_core.spice")
CORE_EXTRACTED = os.path.join(ROOT, "build", "extracted", "kw_core.spice")


def setup(description, calibrated=None):
    """Header, netlist and run folder: signoff's, or made here for make sim.

    With calibrated (a list), --word and --word-from are accepted, and the word given and where it
    came from are appended to that list."""
    parser = argparse.ArgumentParser(description=description)
    if calibrated is not None:
        parser.add_argument("--word", type=int, help="DCO word to apply in place of the trim")
        parser.add_argument("--word-from", default="given on the command line",
                            help="where the word came from, printed with it")
    parser.add_argument("--corner", help="process corner (tt, ss, ff) for a run outside signoff")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--core", default=CORE_EXTRACTED,
                        help="kw_core for a run outside signoff: an extracted netlist (default: "
                             "signoff extract's) or 'schematic'")
    args = parser.parse_args()
    if calibrated is not None and args.word is not None:
        if not 0 <= args.word <= 255:
            sys.exit(f"word {args.word} is not from 0 to 255")
        calibrated += [args.word, args.word_from]
    if args.corner:
        workdir = os.path.join(ROOT, "build", "sim", f"{args.corner}_{args.temp:g}C_{args.vdd:g}V")
        os.makedirs(workdir, exist_ok=True)
        extracted = None if args.core == "schematic" else args.core
        if extracted and not os.path.isfile(extracted):
            sys.exit(f"no extracted kw_core at {extracted}: `make extract` writes it "
                     "(or run the schematic core with --core schematic)")
        header, netlist = spice.standalone_setup(workdir, args.corner, args.temp, args.vdd,
                                                 extracted)
        vdd = args.vdd
    else:
        try:
            workdir = os.environ["SIGNOFF_DIR"]
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            sys.exit(f"not run by signoff and no --corner given ({missing} unset)")
    return workdir, header, netlist, vdd


def word_sources(word, vdd):
    """Word bits as CMOS levels through 1 kohm, as a kit buffer would drive them."""
    lines = []
    for bit in range(8):
        level = vdd if (word >> bit) & 1 else 0.0
        lines.append(f"vw{bit} w{bit}_src 0 {level:g}")
        lines.append(f"rw{bit} w{bit}_src w{bit} 1k")
    return "\n".join(lines)


def settle_source(vdd, release_s=0.15e-6):
    """settle high from the start, released at 0.15 us with a 100 ps edge.

    The switches hold the chain while the bias, the LO and the mixer's DC settle from the
    operating point. On the drawn core, at ss, 1.32 V, -20 C, the chain's differential tail after
    a release at 0.1 us swung to -98 mV at if_p - if_n across the 0.2 to 0.3 us baseline and moved
    bb_out 4.67 mV (rx gave no figure in the CI run of 29ba71f); released at 0.15 us it moved
    -0.46 mV (scratch transients on the extracted core)."""
    return (f"vsettle settle_src 0 pwl(0 {vdd:g} {release_s:g} {vdd:g} {release_s + 100e-12:g} 0)\n"
            "rsettle settle_src settle 1k")


def emf_source(amplitude, frequency, start_s=0.0, edge_s=2e-9):
    """Source EMF of the 50 ohm generator; an OOK burst from start_s with a short ramp."""
    if start_s <= 0:
        return f"vemf emf 0 sin(0 {amplitude:g} {frequency:g})"
    return (f"bemf emf 0 v = {amplitude:g} * sin(2 * pi * {frequency:g} * time)"
            f" * min(max((time - {start_s:g}) / {edge_s:g}, 0), 1)")


def core(netlist):
    """Which kw_core the run holds: the netlist's (extracted once drawn), else the schematic that
    includes() adds. Prints it, as each receiver bench must say which core it ran."""
    kind, path = corenet.find([netlist, CORE_SCHEMATIC])
    for line in corenet.report(kind, path):
        print(line)
    return kind


def includes(header, netlist):
    """Header, cells, the schematic kw_core where the netlist has none, kw_rx, bench parts."""
    core_file = [] if corenet.defines_core(netlist) else [f".include {CORE_SCHEMATIC}"]
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        *core_file,
        f".include {os.path.join(ROOT, 'cells', 'kw_rx.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'front_end.spice')}",
        f".include {STDCELLS}",
    ])


def settle_low():
    """settle held low (switches open) from the start."""
    return "vsettle settle_src 0 0\nrsettle settle_src settle 1k"


def receiver_circuit(header, netlist, word, vdd, emf, settle):
    """kw_rx in its bench: front end, word, divider off, settle, loads and the ring's kick."""
    return f"""{includes(header, netlist)}
vdd vdd 0 {vdd:g}
xfe emf rf_in rf_tank 0 kw_front_end
{emf}
{word_sources(word, vdd)}
vdiv_en div_en_src 0 0
rdiv_en div_en_src div_en 1k
{settle}
xrx vdd 0 rf_in rf_tank w7 w6 w5 w4 w3 w2 w1 w0 div_en settle div_out bb_out bb_ref kw_rx
* loads: a kit cell on the divider output, the next stage's input on the baseband pair
xload div_out_b div_out vdd 0 sg13g2_inv_1
xcbb bb_out 0 cparasitic c=20f
xcbr bb_ref 0 cparasitic c=20f
.ic {KICK}=0"""


def receiver_deck(title, header, netlist, word, vdd, emf, settle, step, stop, probes, raw):
    """The receiver's circuit, a transient from its operating point, and the probes written."""
    saved = " ".join(probes)
    return f"""* {title}
{receiver_circuit(header, netlist, word, vdd, emf, settle)}
.save {saved}
.tran {step} {stop:g}
.control
run
write {raw} {saved}
.endc
.end
"""


def trim_word(target_ghz, header, netlist, workdir, vdd):
    """Word nearest target_ghz, trimmed on the receiver's own circuit (no signal, settle as in the
    benches): under mismatch each ngspice run draws its devices in netlist order, so only the same
    circuit holds the same DCO as the receiver run that follows."""
    bench = receiver_circuit(header, netlist, 0, vdd, "vemf emf 0 0",
                             settle_source(vdd)).splitlines()
    bench.append(".save v(xrx.lo) v(vdd)")
    return find_word(target_ghz, header, netlist, workdir, div_en=0, bench=bench, lo="v(xrx.lo)")


def simulate(text, workdir, name):
    """Writes and runs NAME.spice in workdir; returns the vectors of NAME.raw."""
    path = os.path.join(workdir, name + ".spice")
    with open(path, "w") as out:
        out.write(text)
    spice.run(path, workdir)
    return read_raw(os.path.join(workdir, name + ".raw"))


def run_bench(main, name):
    """Exit code of a bench's main; a failed simulation or measurement prints why and exits 1."""
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"{name} failed: {error}")
        sys.exit(1)
