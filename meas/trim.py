"""DCO trim: the word whose frequency is nearest a target, by successive approximation on the
transistors (kw_bias + kw_dco + kw_div16 with the dco_sweep loads: the mixer's schematic on the
LO), in one ngspice run.

python3 -m meas.trim --target-ghz 1.95 [--div-en 1]
(reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR)
"""

import argparse
import os
import re
import sys

from meas import corenet, spice

STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
FRONT_END = os.path.join(spice.ROOT, "benches", "front_end.spice")
MIXER_SCHEMATIC = os.path.join(spice.ROOT, "cells", "kw_mixer.spice")

# one transient: the bias and ring settle, then each trial word holds for TRIAL_TIME and its
# frequency is read over the last MEASURE_TIME. The warm-up is long because the ring's supply loop
# creeps for a few hundred ns after its operating point where it runs near its limit (ss at 1.08 V);
# 150 ns leaves at most about 20 MHz of creep there, which moves the IF but keeps it in its band
WARM_UP = 150e-9
TRIAL_TIME = 5e-9
MEASURE_TIME = 3e-9
EDGES = 3
TRIAL = re.compile(r"^trial_word\s*=\s*(\d+)\s+trial_f_ghz\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def circuit(header, netlist, div_en):
    """Bench around kw_dco: the loads of dco_sweep, word sources at 0 V to be altered.

    The LO drives the mixer's schematic, brought in here where the netlist has no kw_mixer of its
    own (kw_core drawn and listed in its place). The extracted kw_core runs 2.8 times slower than
    its schematic (60 ns of the receiver deck at tt: 89.5 s against 32.4 s), and on the LO it adds
    only the drawn LO run's 3 fF beside the 20 fF LO wire load already here."""
    lines = [f".include {header}", f".include {netlist}",
             f".include {FRONT_END}", f".include {STDCELLS}"]
    with open(netlist) as handle:
        has_mixer = corenet.subckt_body(handle.read(), "kw_mixer") is not None
    if not has_mixer:
        lines.append(f".include {MIXER_SCHEMATIC}")
    for bit in range(8):
        lines.append(f"vw{bit} w{bit}s 0 dc 0")
        lines.append(f"rw{bit} w{bit}s w{bit} 1k")
    lines += [
        # a running divider has no DC solution: div_en rises after the operating point
        f"vdiv_en div_ens 0 {'pwl(0 0 5n 0 5.1n {vdd})' if div_en else '0'}",
        "rdiv_en div_ens div_en 1k",
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 vbn_mix vbn_if vbn_det vbn_dco kw_bias",
        "xdco vdd 0 w7 w6 w5 w4 w3 w2 w1 w0 lo lo_div vbn_dco kw_dco",
        "xdiv vdd 0 lo_div div_en div_out kw_div16",
        "xload div_outb div_out vdd 0 sg13g2_inv_1",
        "xmix vdd 0 rf_in rf_tank lo mix vbn_mix kw_mixer",
        "xfe emf rf_in rf_tank 0 kw_front_end",
        "vemf emf 0 0",
        "xclo lo 0 cparasitic c=20f",
        "xclo_div lo_div 0 cparasitic c=8f",
        "xcvbn_dco vbn_dco 0 cparasitic c=10f",
        "xcvbn_mix vbn_mix 0 cparasitic c=10f",
        ".ic v(xdco.ring1)=0",
        ".options method=gear reltol=1e-4 itl1=1000",
        ".save v(lo) v(vdd)",
    ]
    return lines


def trial_block(end, lo="v(lo)"):
    """Run on to time end, then print the frequency of the last MEASURE_TIME as a trial line.

    A failed measure leaves its old value, so both are preset to -1 and checked."""
    start = end - MEASURE_TIME
    return [
        "delete all",
        f"stop when time > {end:.4g}",
        "resume",
        "let ta = -1",
        "let tb = -1",
        f"meas tran ta when {lo}=$&vmid rise=1 from={start:.4g}",
        f"meas tran tb when {lo}=$&vmid rise={EDGES} from={start:.4g}",
        "if ta < 0 or tb <= ta",
        "  echo trim_error = no oscillation",
        "  quit 1",
        "end",
        f"let fghz = {EDGES - 1} / (tb - ta) / 1e9",
        "echo trial_word = $&word trial_f_ghz = $&fghz",
    ]


def control(target_ghz, lo="v(lo)"):
    """Successive approximation, MSB first, on a curve rising with the word; then word + 1."""
    end = WARM_UP
    lines = [".control",
             f"stop when time > {end:.4g}",
             f"tran 10p {WARM_UP + 11 * TRIAL_TIME:.4g} 0 10p",
             "let vv = v(vdd)[0]",
             "let vmid = vv / 2",
             "let word = 0"]
    for bit in range(8):
        lines.append(f"let b{bit} = 0")
    for bit in range(7, -1, -1):
        end += TRIAL_TIME
        lines += [f"let b{bit} = 1", f"let word = word + {1 << bit}",
                  f"alter vw{bit} dc = $&vv"]
        lines += trial_block(end, lo)
        lines += [f"if fghz > {target_ghz:.6g}",
                  f"  let b{bit} = 0", f"  let word = word - {1 << bit}",
                  f"  alter vw{bit} dc = 0",
                  "end"]
    # the word itself (its last trial may have been rejected), then word + 1 unless at the top
    end += TRIAL_TIME
    lines += trial_block(end, lo)
    lines += ["if word < 255", "  let carry = 1"]
    for bit in range(8):
        lines += [
            "  if carry > 0.5",
            f"    if b{bit} > 0.5",
            f"      let b{bit} = 0",
            f"      alter vw{bit} dc = 0",
            "    else",
            f"      let b{bit} = 1",
            f"      alter vw{bit} dc = $&vv",
            "      let carry = 0",
            "    end",
            "  end",
        ]
    end += TRIAL_TIME
    lines += ["  let word = word + 1"]
    lines += ["  " + line for line in trial_block(end, lo)]
    lines += ["end", "quit 0", ".endc", ".end"]
    return lines


def deck(target_ghz, header, netlist, div_en, bench=None, lo="v(lo)"):
    """The trim's deck: the DCO-alone circuit, or a bench's own circuit (bench: its netlist lines,
    with word sources vw0 to vw7 at 0 V and the ring's kick) whose LO is the node lo.

    Under mismatch every ngspice run draws its own devices in netlist order, so a trim on another
    circuit than the receiver's finds the word of another DCO: a bench that trims for its own run
    passes its own circuit here."""
    lines = [f"* DCO trim to {target_ghz:g} GHz, div_en {int(bool(div_en))}"]
    lines += bench if bench is not None else circuit(header, netlist, div_en)
    lines += control(target_ghz, lo)
    return "\n".join(lines) + "\n"


def parse_trials(log):
    """(word, GHz) of every trial line in an ngspice log; raises ValueError when there are none."""
    trials = [(int(word), float(f_ghz)) for word, f_ghz in TRIAL.findall(log)]
    if not trials:
        raise ValueError("the trim run printed no trial")
    return trials


# ngspice echoes a trial's frequency to six significant digits: within this of the target the
# printed figure can't tell which way the run decided (a figure just above 1.98 GHz printed as 1.98)
PRINT_TOL_GHZ = 1e-5


def pick(trials, target_ghz):
    """Word nearest the target among the final word and the one above it.

    trials are in run order: eight successive-approximation trials, the final word, and word + 1
    unless the word is 255. Each decision is read from the word the run tried next (or its final
    word) and must agree with the trial's frequency, except where that frequency lies within the
    print resolution of the target. Raises ValueError when the list does not have that shape or a
    decision disagrees with its frequency."""
    if len(trials) not in (9, 10):
        raise ValueError(f"{len(trials)} trials, expected 9 or 10")
    word = 0
    for step, bit in enumerate(range(7, -1, -1)):
        trial_word, f_ghz = trials[step]
        if trial_word != word | (1 << bit):
            raise ValueError(f"trial {step} ran word {trial_word}, expected {word | (1 << bit)}")
        next_word = trials[step + 1][0]
        if next_word & ~((1 << bit) - 1) not in (word, trial_word):
            raise ValueError(f"trial {step + 1} ran word {next_word} after {trial_word}")
        kept = bool(next_word & (1 << bit))
        if abs(f_ghz - target_ghz) > PRINT_TOL_GHZ and kept != (f_ghz <= target_ghz):
            raise ValueError(f"trial {step} ({trial_word}, {f_ghz} GHz) was "
                             f"{'kept' if kept else 'dropped'} against a {target_ghz} GHz target")
        if kept:
            word = trial_word
    final_word, final_f = trials[8]
    if final_word != word:
        raise ValueError(f"final word {final_word}, expected {word}")
    candidates = [(final_word, final_f)]
    if word < 255:
        if len(trials) != 10 or trials[9][0] != word + 1:
            raise ValueError("the trial of word + 1 is missing")
        candidates.append(trials[9])
    elif len(trials) != 9:
        raise ValueError("a trial beyond word 255")
    return min(candidates, key=lambda item: (abs(item[1] - target_ghz), item[0]))


def find_word(target_ghz, header, netlist, workdir, div_en=0, bench=None, lo="v(lo)"):
    """Word nearest target_ghz on the transistors and its frequency in GHz."""
    name = f"trim_{int(bool(div_en))}"
    path = os.path.join(workdir, name + ".spice")
    with open(path, "w") as out:
        out.write(deck(target_ghz, header, netlist, div_en, bench, lo))
    log = spice.run(path, workdir)
    return pick(parse_trials(log), target_ghz)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO word nearest a target frequency")
    parser.add_argument("--target-ghz", type=float, required=True)
    parser.add_argument("--div-en", type=int, choices=(0, 1), default=0)
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"trim: {missing} is not set", file=sys.stderr)
        return 2
    try:
        word, f_ghz = find_word(args.target_ghz, header, netlist, workdir, args.div_en)
    except (spice.SimulationError, ValueError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    print(f"trim_word = {word}")
    print(f"trim_f_ghz = {f_ghz:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
