"""logic_tb: kw_cal through d_cosim around kw_dco.va on typed cases (python3 benches/logic_tb.py)."""

import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tb"))

from gen_curves import CURVES, c_off  # noqa: E402  the Icarus bench's typed spans and bank

from meas import calcheck, calloop, spice  # noqa: E402
from meas.raw import read_raw  # noqa: E402

# one LSB of the bank in the model's units; the typical ring then draws about 116 uA
C_LSB = 0.1e-15
US = 1e-6


def span(f_min_mhz, f_max_mhz):
    """Model parameters whose code 0 runs at f_min and code 255 at f_max, on the bank of
    tb/gen_curves.py."""
    full = c_off(0)
    fixed = full / (f_max_mhz / f_min_mhz - 1.0)
    params = {"i_ring": f_max_mhz * 1e6 * fixed * C_LSB, "c_0": (fixed + full) * C_LSB}
    for bit in range(8):
        params["c_b%d" % bit] = (full - c_off(1 << bit)) * C_LSB
    return params


def fixed_bank(f_zero_mhz, c_0_lsb):
    """Model parameters with code 0 at f_zero and a fixed capacitance of c_0_lsb LSB."""
    params = span(1500.0, 2400.0)
    params["c_0"] = c_0_lsb * C_LSB
    params["i_ring"] = f_zero_mhz * 1e6 * params["c_0"]
    return params


# name: (parameters, start_a, start_tau, ring on after start, ring off after start,
#        finishes, expected word)
CASES = {
    "typ": (span(*CURVES["typ"]), 0.0, 1 * US, 0.0, None, True, None),
    "slow": (span(*CURVES["slow"]), 0.0, 1 * US, 0.0, None, True, None),
    # top codes near 2.9 GHz, 362 counts a window
    "fast": (span(*CURVES["fast"]), 0.0, 1 * US, 0.0, None, True, None),
    # a ring still slow on its bias: 5 % slow at start, 2 us time constant
    "typ_drift": (span(*CURVES["typ"]), 0.05, 2 * US, 0.0, None, True, None),
    "fast_drift": (span(*CURVES["fast"]), 0.05, 2 * US, 0.0, None, True, None),
    # code 128 near 1.99 GHz: a ring 3 % slow reads it below the target
    "r8_drift": (span(*CURVES["r8"]), 0.05, 2 * US, 0.0, None, True, None),
    # ring dead for the first 5 us: the first windows count 0
    "late_ring": (span(*CURVES["typ"]), 0.0, 1 * US, 5 * US, None, True, None),
    "late_drift": (span(*CURVES["r8"]), 0.05, 2 * US, 5 * US, None, True, None),
    # code 0 at 5 GHz and the MSB trial at 9.1 GHz (1137 counts): the counter saturates at 1023,
    # every trial reads above the target and the word ends at 0
    "over_range": (fixed_bank(5000.0, 300.0), 0.0, 1 * US, 0.0, None, True, 0),
    # a fast ring before the bias is up: 60 % fast at start, 0.6 us time constant, on the slow
    # curve whose code 128 (1.85 GHz, 231 counts) belongs below the target. Its first window reads
    # 252 counts, so a single MSB window would clear bit 7
    "fast_before_bias": (span(*CURVES["slow"]), -0.6, 0.6 * US, 0.0, None, True, None),
    # dead bias: the ring never runs; the MSB counts are 0 and agree, and must be refused
    "dead_bias": (dict(span(*CURVES["typ"]), i_ring=0.0), 0.0, 1 * US, 0.0, None, False, None),
    # the ring stops 4.2 us into the search, late in the second window: its frozen count must
    # not be read again as the next window's
    "ring_stops": (span(*CURVES["typ"]), 0.0, 1 * US, 0.0, 4.2 * US, False, None),
}

# a finishing case runs this long past the bias settling, 5 us beyond the limit
RUN_PAST_SETTLED = 30 * US
T_OFF_NEVER = 1.0


def case_params(name):
    params, start_a, start_tau, on, off, finishes, word = CASES[name]
    t_start = calloop.TIMING["t_start"]
    params = dict(params, start_a=start_a, start_tau=start_tau, t_on=t_start + on,
                  t_off=T_OFF_NEVER if off is None else t_start + off)
    if finishes:
        t_stop = t_start + on + RUN_PAST_SETTLED
    else:
        t_stop = t_start + calcheck.NEVER_DONE_WATCH + 1 * US
    return params, {"t_stop": t_stop}, t_start, t_start + on, finishes, word


def run_case(name, workdir):
    params, timing, t_start, t_settled, finishes, word = case_params(name)
    waves = calloop_record(params, timing, workdir, name)
    return calcheck.check(waves, t_start, t_settled, expect_done=finishes, expect_word=word)


def calloop_record(params, timing, workdir, name):
    for path in (calloop.OSDI, calloop.COSIM):
        if not os.path.isfile(path):
            raise spice.SimulationError(f"{path} is missing: `make model` builds it")
    path = os.path.join(workdir, name + ".spice")
    # one thread a run, inside signoff or not
    deck = calloop.deck(params, timing, raw=name + ".raw")
    with open(path, "w") as out:
        out.write(deck.replace(".control\n", ".control\nset num_threads=1\n", 1))
    spice.run(path, workdir)
    return read_raw(os.path.join(workdir, name + ".raw"))


def line(name, result, why):
    verdict = "FAIL " + " ".join(why) if why else "PASS"
    if result["done_us"] is None:
        return f"case {name:<16} w={result['word'] if result['word'] is not None else '-':>3} " \
               f"no done {verdict}"
    return (f"case {name:<16} w={result['word']:3d} lo={result['lo_mhz']:8.2f} MHz "
            f"err={result['error_mhz']:7.2f} MHz done={result['done_us']:6.2f} us {verdict}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", choices=sorted(CASES))
    args = parser.parse_args(argv)
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_tb")
    os.makedirs(workdir, exist_ok=True)

    failures, errors, done, lo_error = 0, [], [], []
    began = time.time()
    for name in args.case or CASES:
        try:
            result, why = run_case(name, workdir)
        except (spice.SimulationError, calcheck.RecordError, ValueError) as error:
            print(f"case {name:<16} run failed: {error}")
            errors.append(name)
            continue
        print(line(name, result, why), flush=True)
        failures += bool(why)
        done.append(result["done_us"])
        lo_error.append(result["error_mhz"] if CASES[name][6] is None else None)

    if errors:
        print(f"logic_tb: {len(errors)} runs failed: {', '.join(errors)}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    worst_error, last_done = calcheck.worst_abs(lo_error), calcheck.latest(done)
    if worst_error is not None:
        print(f"lo_error_worst_mhz = {worst_error:.2f}")
    if last_done is not None:
        print(f"done_latest_us = {last_done:.2f}")
    print(f"bench_seconds = {time.time() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
