"""kw_dco.va's parameters from transistor frequencies: the bank from codes around the trimmed
word, the start-up scale from the ring's own start."""

import re

import numpy as np

from meas.tuning import crossings

BANK = ["c_b%d" % bit for bit in range(8)]


def _codes(codes, f_hz):
    codes = np.asarray(codes)
    f_hz = np.asarray(f_hz, dtype=float)
    if codes.ndim != 1 or codes.shape != f_hz.shape:
        raise ValueError("codes and frequencies differ in length")
    if not np.all(np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise ValueError("a frequency is missing, zero or negative")
    if codes.dtype.kind not in "iu" or np.any(codes < 0) or np.any(codes > 255):
        raise ValueError("a code is not an integer from 0 to 255")
    return codes.astype(int), f_hz


def bits(codes):
    return np.array([[(code >> bit) & 1 for bit in range(8)] for code in codes], dtype=float)


def fit_bank(codes, f_hz, i_ring):
    """c_0 and c_b0 .. c_b7 for 1/f = (c_0 - sum of w_k c_bk) / i_ring, least squares in 1/f.

    Needs nine distinct codes at least, among which every bit is toggled against the rest."""
    codes, f_hz = _codes(codes, f_hz)
    if i_ring <= 0:
        raise ValueError("i_ring must be positive")
    if np.unique(codes).size != codes.size:
        raise ValueError("a code appears twice")
    if codes.size < 9:
        raise ValueError(f"{codes.size} codes, fewer than the nine unknowns")
    matrix = np.column_stack([np.ones(codes.size), -bits(codes)])
    if np.linalg.matrix_rank(matrix) < 9:
        raise ValueError("the codes do not toggle every bit independently")
    solution, *_ = np.linalg.lstsq(matrix, i_ring / f_hz, rcond=None)
    params = {"i_ring": float(i_ring), "c_0": float(solution[0])}
    params.update({name: float(value) for name, value in zip(BANK, solution[1:])})
    return params


def frequency(params, codes):
    """The model's settled LO frequency (Hz) at each code."""
    codes = np.asarray(codes, dtype=int)
    bank = params["c_0"] - bits(codes) @ np.array([params[name] for name in BANK])
    if np.any(bank <= 0):
        raise ValueError("the fitted bank is not positive at every code")
    return params["i_ring"] / bank


def worst_error_mhz(params, codes, f_hz):
    """The model's worst |error| (MHz) at the given codes."""
    codes, f_hz = _codes(codes, f_hz)
    if codes.size == 0:
        raise ValueError("no code to compare at")
    return float(np.max(np.abs(frequency(params, codes) - f_hz))) / 1e6


def _start_lsq(time, f_hz, tau):
    """f = f_final - (f_final start_a) exp(-t / tau), linear for a given tau."""
    matrix = np.column_stack([np.ones(time.size), -np.exp(-time / tau)])
    solution, *_ = np.linalg.lstsq(matrix, f_hz, rcond=None)
    error = matrix @ solution - f_hz
    return solution, float(np.sqrt(np.mean(error ** 2)))


def fit_start(time, f_hz, tau_min=1e-9, tau_max=2e-6):
    """f_final, start_a and start_tau for f(t) = f_final (1 - start_a exp(-t / start_tau)), t from
    the ring's start, and the fit's rms error in Hz.

    tau is searched on a log grid and refined by golden section; the other two are linear. A
    ring that does not creep fits any tau with start_a near zero."""
    time = np.asarray(time, dtype=float)
    f_hz = np.asarray(f_hz, dtype=float)
    if time.shape != f_hz.shape or time.ndim != 1:
        raise ValueError("times and frequencies differ in length")
    if time.size < 6:
        raise ValueError(f"{time.size} points, too few for a start-up fit")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(f_hz))) or np.any(f_hz <= 0):
        raise ValueError("a time or frequency is missing or not positive")
    if np.any(np.diff(time) <= 0) or time[0] < 0:
        raise ValueError("times must rise from the ring's start")
    grid = np.geomspace(tau_min, tau_max, 121)
    errors = [_start_lsq(time, f_hz, tau)[1] for tau in grid]
    best = int(np.argmin(errors))
    low, high = np.log(grid[max(best - 1, 0)]), np.log(grid[min(best + 1, grid.size - 1)])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if _start_lsq(time, f_hz, np.exp(a))[1] < _start_lsq(time, f_hz, np.exp(b))[1]:
            high = b
        else:
            low = a
    tau = float(np.exp(0.5 * (low + high)))
    (final, scaled), rms = _start_lsq(time, f_hz, tau)
    if final <= 0:
        raise ValueError("the start-up fit has no positive final frequency")
    return {"f_final": float(final), "start_a": float(scaled / final), "start_tau": tau,
            "rms_hz": rms}


def start_scale(start, time):
    """The start-up scale 1 - start_a exp(-t / start_tau) at the given times."""
    return 1.0 - start["start_a"] * np.exp(-np.asarray(time, dtype=float) / start["start_tau"])


FIT_LINE = re.compile(r"^fit_code\s*=\s*(-?\d+)\s+fit_end_ns\s*=\s*([-+0-9.eE]+)\s+"
                      r"div_en\s*=\s*([01])\s*$")


def parse_fit_lines(log):
    """(code, end time in s, div_en) of every fit line of a calibration run's log.

    Raises ValueError when there is none, or when a line that begins like one does not parse."""
    found = []
    for line in log.splitlines():
        if not line.startswith("fit_code"):
            continue
        match = FIT_LINE.match(line.strip())
        if not match:
            raise ValueError(f"garbled fit line: {line.strip()}")
        code, end, div_en = match.groups()
        found.append((int(code), float(end) * 1e-9, int(div_en)))
    if not found:
        raise ValueError("the calibration run printed no fit code")
    return found


def start_record(time, wave, begin, stop, width):
    """The ring's frequency against time from its start: whole cycles between rising mid-swing
    crossings, in bins of width from begin to stop. Returns (times, Hz)."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 4 or time[-1] < stop:
        raise ValueError("the record does not cover the start")
    rising = crossings(time, wave, 0.5 * (np.max(wave) + np.min(wave)))
    rising = rising[(rising >= begin) & (rising <= stop)]
    if rising.size < 20:
        raise ValueError("the ring did not start")
    times, freqs = [], []
    while begin + width <= stop + 1e-15:
        inside = rising[(rising >= begin) & (rising < begin + width)]
        if inside.size >= 3:
            times.append(0.5 * (inside[0] + inside[-1]))
            freqs.append((inside.size - 1) / (inside[-1] - inside[0]))
        begin += width
    return np.array(times), np.array(freqs)


def fit_model(word, start_times, start_hz, on, search, i_ring, settle_time):
    """kw_dco.va's parameters from one calibration run, and the model's worst errors (MHz).

    on and search are (code, end time, Hz) with the divider on: the fit codes and the trim's
    trials. The start-up comes from the ring's own start; every frequency is taken back to its
    settled value at the middle of its window (settle_time before its end). The bank is fitted
    to the word, its eight toggles and the trim's trials, and checked at the word's other
    neighbours, which are left out of the fit."""
    start = fit_start(start_times, start_hz)

    def settled(items):
        return [(code, f_hz / start_scale(start, end - settle_time)) for code, end, f_hz in items]

    toggles = {word} | {word ^ (1 << bit) for bit in range(8)}
    fit = [(code, f_hz) for code, f_hz in settled(on) if code in toggles]
    if len(fit) != 9:
        raise ValueError(f"{len(fit)} of the word and its eight toggles were measured")
    trials = [(code, f_hz) for code, f_hz in settled(search) if code not in toggles]
    if len({code for code, _ in trials}) != len(trials):
        raise ValueError("the trim tried a code twice")
    fit += trials
    left_out = [(code, f_hz) for code, f_hz in settled(on) if code not in toggles]
    if not left_out:
        raise ValueError("no code was left out of the fit")
    params = fit_bank([c for c, _ in fit], [f for _, f in fit], i_ring)
    params.update(start_a=start["start_a"], start_tau=start["start_tau"], t_on=0.0, t_off=1.0)
    errors = {
        "left_out": worst_error_mhz(params, *zip(*left_out)),
        "fitted": worst_error_mhz(params, *zip(*fit)),
    }
    return params, start, errors


def lo_error_mhz(word, off_hz, target_hz):
    """|LO - target| (MHz) of the final word from the transistor frequencies with the divider off
    (code -> Hz). The word must be among the codes measured, else there is no figure."""
    if word not in off_hz:
        codes = sorted(off_hz)
        span = f"{codes[0]} to {codes[-1]}" if codes else "none"
        raise ValueError(f"word {word} lies outside the measured neighbours ({span})")
    return abs(off_hz[word] - target_hz) / 1e6
