"""DCO tuning curve from a transient: the frequency of each word segment, steps and reversals.

python3 -m meas.tuning sweep     (bench dco_sweep: $SIGNOFF_DIR/dco_sweep.raw and the div_en pair;
                                  the divider's edges against lo's / 16 over the sweep)
python3 -m meas.tuning carries   (bench dco_mc: $SIGNOFF_DIR/dco_mc.raw)
"""

import os
import sys

import numpy as np

from meas.raw import read_raw

# sweep timing, shared with benches/dco_sweep.spice and benches/dco_mc.spice
SWEEP_START = 300e-9
CODE_TIME = 3.0e-9
SETTLE_TIME = 1.0e-9
MIN_CYCLES = 1
LO = "v(lo)"

# divider check over the sweep: div_out's rising edges against lo's / 16, each with hysteresis
# (lo between 40 and 60 % of the supply, div_out, a logic output, between 30 and 70 %)
DIV_RATIO = 16
DIV_OUT = "v(div_out)"
SUPPLY = "v(vdd)"
LO_LEVELS = (0.4, 0.6)
DIV_LEVELS = (0.3, 0.7)

# div_en pair: one mid word held with the divider on, then off
DIV_WORD = 128
DIV_WINDOW = (22e-9, 30e-9)

# carries of bits 4 to 7, both sides of each, in this order (bit 6 and bit 4 also at the top)
CARRY_CODES = [15, 16, 31, 32, 63, 64, 127, 128, 191, 192, 239, 240]
CARRY_PAIRS = [(0, 1), (2, 3), (4, 5), (6, 7), (8, 9), (10, 11)]
# dco_mc jumps between pairs, so each word holds longer there
CARRY_START = 40e-9
CARRY_CODE_TIME = 5e-9
CARRY_SETTLE = 2.5e-9


def crossings(time, wave, level, rising=True):
    """Interpolated times where wave crosses level (rising or falling edges)."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, wave, start, stop, min_cycles=MIN_CYCLES):
    """Mean frequency (Hz) of wave over [start, stop] from its rising mid-swing crossings."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or stop <= start:
        raise ValueError("no samples to measure a frequency on")
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the record "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"too few samples in {start:.4g} to {stop:.4g} s")
    segment = wave[inside]
    low, high = float(np.min(segment)), float(np.max(segment))
    if high - low <= 0:
        raise ValueError(f"no swing in {start:.4g} to {stop:.4g} s")
    edges = crossings(time[inside], segment, 0.5 * (low + high))
    if edges.size < max(min_cycles + 1, 2):
        raise ValueError(f"{max(edges.size - 1, 0)} cycles in {start:.4g} to {stop:.4g} s, "
                         f"fewer than {min_cycles}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def segment_frequencies(time, wave, count, start=SWEEP_START, code_time=CODE_TIME,
                        settle=SETTLE_TIME, min_cycles=MIN_CYCLES):
    """Frequency (Hz) of each of count consecutive segments, skipping each segment's settling."""
    result = np.empty(count)
    for code in range(count):
        begin = start + code * code_time
        result[code] = frequency(time, wave, begin + settle, begin + code_time, min_cycles)
    return result


def rising_edges(wave, low, high):
    """Rising edges of wave with hysteresis: each rise above high that follows a fall below low."""
    wave = np.asarray(wave, dtype=float)
    if not low < high:
        raise ValueError(f"hysteresis levels out of order: {low} and {high}")
    state = np.where(wave > high, 1, np.where(wave < low, -1, 0))
    state = state[state != 0]
    return int(np.count_nonzero((state[:-1] == -1) & (state[1:] == 1)))


def div_slip(time, lo, div_out, vdd, start=SWEEP_START, ratio=DIV_RATIO):
    """|lo's rising edges / ratio - div_out's rising edges| after start: 0 to 1 for a divider
    that follows, more where it drops or adds edges."""
    time = np.asarray(time, dtype=float)
    inside = time >= start
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"too few samples after {start:.4g} s to count edges")
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V: no levels to count edges at")
    n_lo = rising_edges(np.asarray(lo, dtype=float)[inside], *(f * vdd for f in LO_LEVELS))
    if n_lo < 4 * ratio:
        raise ValueError(f"{n_lo} lo edges after {start:.4g} s: too few to check the divider")
    n_div = rising_edges(np.asarray(div_out, dtype=float)[inside], *(f * vdd for f in DIV_LEVELS))
    return abs(n_lo / ratio - n_div)


def reversals(freqs):
    """Adjacent steps that are zero or against the overall direction of the curve."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size < 2:
        raise ValueError("a tuning curve needs two codes at least")
    direction = np.sign(freqs[-1] - freqs[0])
    if direction == 0:
        return freqs.size - 1
    return int(np.count_nonzero(np.diff(freqs) * direction <= 0))


def step_max(freqs):
    """Largest step between adjacent codes, either sign."""
    return float(np.max(np.abs(np.diff(np.asarray(freqs, dtype=float)))))


def pair_figures(freqs, pairs):
    """Largest step and count of zero or reversed steps over the given code pairs (rising curve)."""
    steps = np.array([freqs[b] - freqs[a] for a, b in pairs])
    return float(np.max(np.abs(steps))), int(np.count_nonzero(steps <= 0))


def sweep_figures(folder):
    waves = read_raw(os.path.join(folder, "dco_sweep.raw"))
    freqs = segment_frequencies(waves["time"], waves[LO], 256)
    vdd = float(np.median(waves[SUPPLY]))
    slip = div_slip(waves["time"], waves[LO], waves[DIV_OUT], vdd)
    on = read_raw(os.path.join(folder, "dco_div_on.raw"))
    off = read_raw(os.path.join(folder, "dco_div_off.raw"))
    f_on = frequency(on["time"], on[LO], *DIV_WINDOW)
    f_off = frequency(off["time"], off[LO], *DIV_WINDOW)
    np.savetxt(os.path.join(folder, "tuning.csv"), np.column_stack([np.arange(256), freqs / 1e9]),
               fmt=["%d", "%.6f"], delimiter=",", header="word,f_ghz", comments="")
    return {
        "f_min_ghz": float(np.min(freqs)) / 1e9,
        "f_max_ghz": float(np.max(freqs)) / 1e9,
        "step_max_mhz": step_max(freqs) / 1e6,
        "reversals": reversals(freqs),
        "div_shift_mhz": (f_on - f_off) / 1e6,
        "div_slip_edges": slip,
    }


def carry_figures(folder):
    waves = read_raw(os.path.join(folder, "dco_mc.raw"))
    freqs = segment_frequencies(waves["time"], waves[LO], len(CARRY_CODES), CARRY_START,
                                CARRY_CODE_TIME, CARRY_SETTLE)
    step, bad = pair_figures(freqs, CARRY_PAIRS)
    # word 128 is printed for the datasheet's spread under mismatch; no row reads it
    return {"step_max_mhz": step / 1e6, "reversals": bad,
            "f_128_ghz": freqs[CARRY_CODES.index(128)] / 1e9}


FORMATS = {"f_min_ghz": "{:.4f}", "f_max_ghz": "{:.4f}", "step_max_mhz": "{:.3f}",
           "reversals": "{:d}", "div_shift_mhz": "{:.3f}",
           "div_slip_edges": "{:.2f}", "f_128_ghz": "{:.4f}"}


def main(argv):
    if len(argv) != 1 or argv[0] not in ("sweep", "carries"):
        print("usage: python3 -m meas.tuning sweep|carries", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = sweep_figures(folder) if argv[0] == "sweep" else carry_figures(folder)
    except (ValueError, KeyError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = " + FORMATS[name].format(value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
