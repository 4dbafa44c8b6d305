"""The calibration loop on the DCO model: kw_cal through d_cosim around kw_dco.va (the deck
fragment benches/cal_loop.spice), its deck, its run and the reading of its record.

Each window's count is read by counting the gated clock's rising edges (div_clk, as kw_cal sees
it) while the logic's window runs. kw_cal's windows are not ports, so they are rebuilt from the
reference's edges: every window is 35 reference cycles (32 counting, 3 hand-over), and the last
decision falls one reference cycle before done rises."""

import os

import numpy as np

from meas import spice
from meas.raw import read_raw

MODEL_DIR = os.path.join(spice.ROOT, "build", "model")
OSDI = os.path.join(MODEL_DIR, "kw_dco.osdi")
COSIM = os.path.join(MODEL_DIR, "kw_cal.so")
FRAGMENT = os.path.join(spice.ROOT, "benches", "cal_loop.spice")

BANK = ["c_b%d" % bit for bit in range(8)]
MODEL_KEYS = ["i_ring", "c_0"] + BANK + ["start_a", "start_tau", "t_on", "t_off"]

# kw_cal's window
RUN_CYCLES = 32
WINDOW_CYCLES = 35
TARGET_COUNT = 244

TIMING = {
    "vdd": 1.2,
    "f_ref": 16e6,
    "t_ref_edge": 100e-12,
    "r_ref": 1e3,
    # a kit cell's input
    "c_ref": 2e-15,
    "t_rst": 50e-9,
    "t_start": 100e-9,
    "t_gate": 10e-12,
    "t_bridge": 10e-12,
    "t_osc": 10e-12,
    "t_dac": 20e-12,
    "t_cosim": 10e-12,
    "t_stop": 30e-6,
    # the model's frequency moves the oscillator only at analog time points
    "t_step": 2e-9,
}

PROBES = ["v(w7)", "v(w6)", "v(w5)", "v(w4)", "v(w3)", "v(w2)", "v(w1)", "v(w0)", "v(fdiv)",
          "v(alive)", "v(div_en)", "v(settle)", "v(done)", "v(div_clk)", "v(ref)"]


def f_lo(params, word, time=None):
    """The model's LO frequency (Hz) at a word, settled or at a time from t_on."""
    bank = params["c_0"] - sum(params[BANK[bit]] for bit in range(8) if (word >> bit) & 1)
    if params["i_ring"] <= 0 or bank <= 0:
        return 0.0
    final = params["i_ring"] / bank
    if time is None:
        return final
    return final * (1.0 - params["start_a"] * np.exp(-(time - params["t_on"])
                                                      / params["start_tau"]))


def deck(params, timing=None, raw="cal_loop.raw", osdi=OSDI, cosim=COSIM):
    """A deck of the closed loop for one set of model parameters."""
    missing = [key for key in MODEL_KEYS if key not in params]
    if missing:
        raise ValueError("model parameters missing: " + ", ".join(missing))
    settings = dict(TIMING)
    settings.update(timing or {})
    values = {key: params[key] for key in MODEL_KEYS}
    values.update({key: value for key, value in settings.items()
                   if key not in ("t_stop", "t_step", "t_cosim")})
    lines = ["* kw_cal through d_cosim on the DCO model"]
    lines += [f".param {key}={value:.12g}" for key, value in values.items()]
    lines += [
        f".include {FRAGMENT}",
        f'.model kw_cal_cosim d_cosim(simulation="{cosim}" delay={settings["t_cosim"]:.6g})',
        ".control",
        f"pre_osdi {osdi}",
        f"tran {settings['t_step']:.6g} {settings['t_stop']:.6g} 0 {settings['t_step']:.6g}",
        f"write {raw} " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edges(time, wave, level, rising=True):
    """Interpolated crossing times of wave through level."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    v0, v1 = wave[index], wave[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def word_trace(waves):
    """(times, words): the word from the start of the record and at each change."""
    bits = []
    for bit in range(8):
        level = np.asarray(waves[f"v(w{bit})"], dtype=float)
        if np.any(~np.isfinite(level)) or np.any((level < -0.05) | (level > 1.05)):
            raise ValueError(f"w{bit} leaves the 0 to 1 V range of its DAC")
        bits.append(level > 0.5)
    words = sum(bits[bit].astype(int) << bit for bit in range(8))
    change = np.nonzero(np.diff(words))[0] + 1
    index = np.concatenate([[0], change])
    return np.asarray(waves["time"])[index], words[index]


def reference_edges(waves, vdd):
    ref = np.asarray(waves["v(ref)"], dtype=float)
    if ref.max() < 0.9 * vdd or ref.min() > 0.1 * vdd:
        raise ValueError("the reference does not swing rail to rail")
    rising = edges(waves["time"], ref, vdd / 2)
    period = np.diff(rising)
    if rising.size < WINDOW_CYCLES or np.ptp(period) > 0.01 * np.median(period):
        raise ValueError("the reference's edges are not periodic")
    return rising


def windows(ref_edges, t_done, t_start):
    """(begin, end) of every counting window, counted back from done's rising edge.

    done rises on the reference edge after the last decision; each decision ends a window of
    35 cycles whose first 32 count. Windows are taken back to start's rising edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    done_edge = int(np.searchsorted(ref_edges, t_done, side="right")) - 1
    if done_edge < 1 or t_done - ref_edges[done_edge] > 0.25 * np.median(np.diff(ref_edges)):
        raise ValueError("done does not rise on a reference edge")
    result = []
    decision = done_edge - 1
    while decision - WINDOW_CYCLES >= 0 and ref_edges[decision - WINDOW_CYCLES] > t_start:
        begin = ref_edges[decision - WINDOW_CYCLES]
        end = ref_edges[decision - WINDOW_CYCLES + RUN_CYCLES]
        result.append((begin, end))
        decision -= WINDOW_CYCLES
    if not result:
        raise ValueError("no whole window between start and done")
    return result[::-1]


def read(waves, timing=None):
    """Figures of one loop record: the final word, done's time, settle, div_en and the windows."""
    settings = dict(TIMING)
    settings.update(timing or {})
    for probe in PROBES + ["time"]:
        if probe not in waves:
            raise ValueError(f"the record has no {probe}")
    time = np.asarray(waves["time"], dtype=float)
    if time.size < 10 or time[-1] < settings["t_start"]:
        raise ValueError("the record ends before start")
    done_rise = edges(time, waves["v(done)"], 0.5)
    if done_rise.size != 1:
        raise ValueError(f"done rose {done_rise.size} times")
    t_done = float(done_rise[0])
    div_en_rise = edges(time, waves["v(div_en)"], 0.5)
    div_en_fall = edges(time, waves["v(div_en)"], 0.5, rising=False)
    settle_rise = edges(time, waves["v(settle)"], 0.5)
    settle_fall = edges(time, waves["v(settle)"], 0.5, rising=False)
    for name, found in (("div_en", (div_en_rise, div_en_fall)),
                        ("settle", (settle_rise, settle_fall))):
        if found[0].size != 1 or found[1].size != 1:
            raise ValueError(f"{name} rose {found[0].size} and fell {found[1].size} times")
    if not (div_en_rise[0] < t_done and settle_rise[0] < t_done):
        raise ValueError("done rose before the search began")
    times, words = word_trace(waves)
    final = int(words[np.searchsorted(times, t_done, side="right") - 1])
    if times[-1] > t_done:
        raise ValueError("the word moved after done")
    clock = edges(time, waves["v(div_clk)"], 0.5)
    outside = clock[(clock < div_en_rise[0]) | (clock > div_en_fall[0] + 1e-9)]
    counts = []
    for begin, end in windows(reference_edges(waves, settings["vdd"]), t_done,
                              settings["t_start"]):
        counts.append(int(np.count_nonzero((clock > begin) & (clock <= end))))
    fdiv = np.asarray(waves["v(fdiv)"], dtype=float)
    return {
        "word": final,
        "f_lo_mhz": float(fdiv[np.searchsorted(time, t_done)] * 16.0),
        "done_us": t_done * 1e6,
        "settle_fall_us": float(settle_fall[0]) * 1e6,
        "div_en_rise_us": float(div_en_rise[0]) * 1e6,
        "div_en_fall_us": float(div_en_fall[0]) * 1e6,
        "clock_outside_div_en": int(outside.size),
        "counts": counts,
        "word_times_us": [float(t) * 1e6 for t in times],
        "words": [int(w) for w in words],
    }


def run(params, workdir, name="cal_loop", timing=None):
    """Writes and runs the loop deck in workdir and reads its record."""
    for path in (OSDI, COSIM):
        if not os.path.isfile(path):
            raise ValueError(f"{path} is missing: `make model` builds it")
    path = os.path.join(workdir, name + ".spice")
    with open(path, "w") as out:
        out.write(deck(params, timing, raw=name + ".raw"))
    spice.run(path, workdir)
    return read(read_raw(os.path.join(workdir, name + ".raw")), timing)
