#!/usr/bin/env python3
"""Calibration at one corner: one transistor run of the DCO (its start, the trim's search to
1.95 GHz, codes around the trimmed word with the divider on and off), kw_dco.va fitted to it, and
kw_cal through d_cosim against the fitted model."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import calloop, dcofit, spice, trim  # noqa: E402
from meas.raw import read_raw  # noqa: E402
from meas.tuning import frequency  # noqa: E402

TARGET_GHZ = 1.95
FIRST_WORD = 128

# transistor run: the ring starts at the first trial word with the divider on, then the trim's
# eight trials, then the fit codes, then div_en low and the neighbours again
DIV_ON = 2e-9
WARM_UP = trim.WARM_UP
TRIAL_TIME = trim.TRIAL_TIME
MEASURE_TIME = trim.MEASURE_TIME
# the divider stopping moves the ring's supply, so the first word after it holds longer
DIV_OFF_TIME = 10e-9
NEIGHBOURS = [1, -1, 2, -2, 3, -3, 4, -4]
START_FROM = 4e-9
START_BIN = 4e-9

# The bank fit has one degree of freedom in scale: i_ring is held at this value and the
# capacitances are fitted against it.
I_RING = 100e-6


def circuit(header, netlist):
    """The trim's circuit (kw_bias, kw_dco, kw_div16, the mixer's schematic on the LO) with the
    first trial word set from the start and div_en a DC source switched by the control."""
    lines = trim.circuit(header, netlist, div_en=0)
    swaps = {f"vw{bit} w{bit}s 0 dc 0": f"vw{bit} w{bit}s 0 dc {{vdd}}"
             for bit in range(8) if (FIRST_WORD >> bit) & 1}
    swaps["vdiv_en div_ens 0 0"] = "vdiv_en div_ens 0 dc 0"
    for old, new in swaps.items():
        if old not in lines:
            raise ValueError(f"the trim's circuit has no line '{old}'")
        lines[lines.index(old)] = new
    return lines


def set_code():
    """Control lines that drive the word sources to the value of the variable code."""
    lines = []
    for bit in range(7, -1, -1):
        lines += [f"let c{bit} = floor(code / {1 << bit}) - 2 * floor(code / {1 << (bit + 1)})",
                  f"let lv = c{bit} * vv", f"alter vw{bit} dc = $&lv"]
    return lines


def hold(div_en, duration, guard=None):
    """Runs on for duration at the word in code and prints it as a fit line; with guard, only
    where that control condition holds."""
    lines = set_code() + [
        f"let tend = tend + {duration:.4g}",
        "delete all",
        "stop when time > $&tend",
        "resume",
        "let tns = tend * 1e9",
        f"echo fit_code = $&code fit_end_ns = $&tns div_en = {div_en}",
    ]
    if guard is None:
        return lines
    return [f"if {guard}"] + ["  " + line for line in lines] + ["end"]


def control():
    """The ring's start, the trim's search, then the fit codes, in one transient."""
    stop = (WARM_UP + (8 + 1 + 8 + len(NEIGHBOURS)) * TRIAL_TIME + DIV_OFF_TIME
            + len(NEIGHBOURS) * TRIAL_TIME + 20e-9)
    lines = [".control",
             f"stop when time > {DIV_ON:.4g}",
             f"tran 10p {stop:.4g} 0 10p",
             "let vv = v(vdd)[0]",
             "let vmid = vv / 2",
             "alter vdiv_en dc = $&vv",
             f"let word = {FIRST_WORD}"]
    lines += [f"let b{bit} = {(FIRST_WORD >> bit) & 1}" for bit in range(8)]

    # the trim's search, MSB first, its first trial word already set
    end = WARM_UP
    for bit in range(7, -1, -1):
        end += TRIAL_TIME
        if bit < 7:
            lines += [f"let b{bit} = 1", f"let word = word + {1 << bit}",
                      f"alter vw{bit} dc = $&vv"]
        lines += trim.trial_block(end)
        lines += [f"if fghz > {TARGET_GHZ:.6g}",
                  f"  let b{bit} = 0", f"  let word = word - {1 << bit}",
                  f"  alter vw{bit} dc = 0",
                  "end"]
    lines += [f"let tend = {end:.6g}", "echo trim_word = $&word"]

    # divider on: the word, each bit toggled, the neighbours that are not toggles
    lines += ["let code = word"] + hold(1, TRIAL_TIME)
    for bit in range(8):
        lines += [f"let code = word + (1 - 2 * b{bit}) * {1 << bit}"] + hold(1, TRIAL_TIME)
    for step in NEIGHBOURS:
        guard = "code >= 0 and code <= 255"
        power = abs(step).bit_length() - 1
        if abs(step) == 1 << power:
            # word + 2^j is word with bit j toggled where bit j is 0, word - 2^j where it is 1
            guard += f" and b{power} {'>' if step > 0 else '<'} 0.5"
        lines += [f"let code = word + {step}"] + hold(1, TRIAL_TIME, guard)

    # divider off: the word and its neighbours again
    lines += ["alter vdiv_en dc = 0", "let code = word"] + hold(0, DIV_OFF_TIME)
    for step in NEIGHBOURS:
        lines += [f"let code = word + {step}"] + hold(0, TRIAL_TIME, "code >= 0 and code <= 255")
    lines += ["write cal_dco.raw v(lo)", "quit 0", ".endc", ".end"]
    return lines


def deck(header, netlist):
    lines = [f"* DCO calibration run: start at word {FIRST_WORD}, trim to {TARGET_GHZ:g} GHz, "
             "fit codes with div_en high and low"]
    lines += circuit(header, netlist)
    lines += control()
    return "\n".join(lines) + "\n"


def measure(log, raw_path):
    """The transistor run's figures: start-up, search, codes with the divider on and off."""
    waves = read_raw(raw_path)
    time, lo = waves["time"], waves["v(lo)"]
    fits = dcofit.parse_fit_lines(log)
    trials = trim.parse_trials(log)
    if len(trials) != 8:
        raise ValueError(f"{len(trials)} search trials, expected 8")
    words = re.findall(r"^trim_word\s*=\s*(\d+)\s*$", log, re.MULTILINE)
    if len(words) != 1:
        raise ValueError("the run printed no trimmed word")
    word = int(words[0])

    def f_at(end):
        return frequency(time, lo, end - MEASURE_TIME, end)

    search = [(code, WARM_UP + (index + 1) * TRIAL_TIME) for index, (code, _) in enumerate(trials)]
    on = [(code, end) for code, end, div_en in fits if div_en == 1]
    off = [(code, end) for code, end, div_en in fits if div_en == 0]
    if not on or on[0][0] != word or not off or off[0][0] != word:
        raise ValueError("the fit codes do not begin at the trimmed word")
    return {
        "word": word,
        "start": dcofit.start_record(time, lo, START_FROM, WARM_UP, START_BIN),
        "search": [(code, end, f_at(end)) for code, end in search],
        "on": [(code, end, f_at(end)) for code, end in on],
        "off": {code: f_at(end) for code, end in off},
    }


def setup():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="process corner (tt, ss, ff) for a run outside signoff")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()
    if args.corner:
        workdir = os.path.join(ROOT, "build", "cal", f"{args.corner}_{args.temp:g}C_{args.vdd:g}V")
        os.makedirs(workdir, exist_ok=True)
        header, netlist = spice.standalone_setup(workdir, args.corner, args.temp, args.vdd)
        return workdir, header, netlist, args.vdd
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        sys.exit(f"not run by signoff and no --corner given ({missing} unset)")


def main():
    workdir, header, netlist, vdd = setup()
    path = os.path.join(workdir, "cal_dco.spice")
    with open(path, "w") as out:
        out.write(deck(header, netlist))
    log = spice.run(path, workdir)
    run = measure(log, os.path.join(workdir, "cal_dco.raw"))
    print(f"trim_word = {run['word']}")
    for code, _, f_hz in run["on"]:
        print(f"code {code:3d} div_en 1: {f_hz / 1e9:.5f} GHz")
    for code, f_hz in sorted(run["off"].items()):
        print(f"code {code:3d} div_en 0: {f_hz / 1e9:.5f} GHz")

    params, start, errors = dcofit.fit_model(run["word"], *run["start"], run["on"], run["search"],
                                             I_RING, 0.5 * MEASURE_TIME)
    print(f"start_f_final_ghz = {start['f_final'] / 1e9:.5f}")
    print(f"start_a = {start['start_a']:.5f}")
    print(f"start_tau_ns = {start['start_tau'] * 1e9:.2f}")
    print(f"start_fit_rms_mhz = {start['rms_hz'] / 1e6:.3f}")
    print("model: " + " ".join(f"{key}={params[key]:.6g}" for key in calloop.MODEL_KEYS))
    print(f"fit_worst_fitted_mhz = {errors['fitted']:.3f}")
    print(f"fit_residual_mhz = {errors['left_out']:.3f}")

    loop = calloop.run(params, workdir, timing={"vdd": vdd})
    print("window counts: " + " ".join(str(count) for count in loop["counts"]))
    print("words: " + " ".join(f"{w}@{t:.3f}us" for w, t in zip(loop["words"],
                                                                 loop["word_times_us"])))
    print(f"clock_outside_div_en = {loop['clock_outside_div_en']}")
    print(f"settle_fall_us = {loop['settle_fall_us']:.3f}")
    print(f"word = {loop['word']}")
    print(f"model_f_lo_ghz = {loop['f_lo_mhz'] / 1e3:.5f}")
    print(f"done_us = {loop['done_us']:.3f}")
    try:
        error = dcofit.lo_error_mhz(loop["word"], run["off"], TARGET_GHZ * 1e9)
    except ValueError as missing:
        print(f"no lo_error_mhz: {missing}")
        return 1
    print(f"word_f_ghz = {run['off'][loop['word']] / 1e9:.5f}")
    print(f"lo_error_mhz = {error:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"cal failed: {error}")
        sys.exit(1)
