"""Checks of one calibration run on the DCO model, read from the loop's record (kw_cal through
d_cosim around kw_dco.va): done in time, the final LO, and the settle and div_en sequence."""

import numpy as np

TARGET_MHZ = 1950.0
LO_LIMIT_MHZ = 30.0
DONE_LIMIT_US = 25.0
REF_PERIOD = 62.5e-9
# settle falls one reference cycle after the word is final. The word's last change is the
# decision of bit 0 when it clears that bit, else the one before it, which set bit 0's trial
# (a window of 35 cycles and one more)
SETTLE_DELAYS = (REF_PERIOD, 36 * REF_PERIOD)
EDGE_TOLERANCE = 1e-9
# the synchronised start raises settle and div_en within four reference cycles
START_LATENCY = 300e-9
# a case that must never finish is watched this long after start
NEVER_DONE_WATCH = 60e-6

PROBES = ["v(w%d)" % bit for bit in range(8)] + ["v(fdiv)", "v(div_en)", "v(settle)",
                                                  "v(done)", "v(div_clk)"]


class RecordError(ValueError):
    """The loop's record is missing a probe, garbled or too short to judge."""


def edges(time, wave, rising=True, level=0.5):
    """Interpolated crossings of a 0 / 1 V wave through level."""
    above = wave >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    v0, v1 = wave[index], wave[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def waves_of(record):
    missing = [probe for probe in ["time"] + PROBES if probe not in record]
    if missing:
        raise RecordError("the record has no " + ", ".join(missing))
    waves = {probe: np.asarray(record[probe], dtype=float) for probe in ["time"] + PROBES}
    time = waves["time"]
    if time.size < 10 or any(waves[p].size != time.size for p in PROBES):
        raise RecordError("the record is empty or its vectors differ in length")
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise RecordError("the record holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise RecordError("the record's time runs backwards")
    for probe in PROBES:
        if probe != "v(fdiv)" and np.any((waves[probe] < -0.05) | (waves[probe] > 1.05)):
            raise RecordError(f"{probe} leaves the 0 to 1 V range of its bridge")
    return waves


def word_changes(waves):
    """(times, words): the word at the record's start and after each change."""
    words = sum((waves["v(w%d)" % bit] > 0.5).astype(int) << bit for bit in range(8))
    index = np.concatenate([[0], np.nonzero(np.diff(words))[0] + 1])
    return waves["time"][index], words[index]


def check(record, t_start, t_settled, expect_done=True, expect_word=None):
    """Figures of one case and the reasons it fails (an empty list when it passes).

    t_start is start's rising edge, t_settled the time the bias counts as settled (start for a
    ring running from the beginning, the ring's first edge for a late one)."""
    waves = waves_of(record)
    time = waves["time"]
    why = []
    result = {"word": None, "lo_mhz": None, "error_mhz": None, "done_us": None}

    done_rise = edges(time, waves["v(done)"])
    done_fall = edges(time, waves["v(done)"], rising=False)
    times, words = word_changes(waves)
    rises = {name: edges(time, waves[f"v({name})"]) for name in ("settle", "div_en")}
    falls = {name: edges(time, waves[f"v({name})"], rising=False) for name in ("settle", "div_en")}

    for name in ("settle", "div_en"):
        if rises[name].size != 1:
            why.append(f"{name}-rose-{rises[name].size}-times")
        elif not t_start < rises[name][0] <= t_start + START_LATENCY:
            why.append(f"{name}-late")

    if not expect_done:
        if time[-1] < t_start + NEVER_DONE_WATCH:
            raise RecordError("the record ends before the watch of a case that never finishes")
        if done_rise.size:
            why.append("done-on-dead-ring")
        for name in ("settle", "div_en"):
            if falls[name].size or waves[f"v({name})"][-1] < 0.5:
                why.append(f"{name}-released")
        result["word"] = int(words[-1])
        return result, why

    if done_rise.size != 1 or done_fall.size:
        why.append("no-done" if done_rise.size == 0 else "done-toggles")
        return result, why
    t_done = float(done_rise[0])
    result["done_us"] = (t_done - t_settled) * 1e6
    final = int(words[np.searchsorted(times, t_done, side="right") - 1])
    result["word"] = final
    result["lo_mhz"] = float(np.interp(t_done, time, waves["v(fdiv)"])) * 16.0
    result["error_mhz"] = result["lo_mhz"] - TARGET_MHZ

    if result["done_us"] > DONE_LIMIT_US:
        why.append("late")
    if expect_word is not None:
        if final != expect_word:
            why.append("word")
    elif abs(result["error_mhz"]) > LO_LIMIT_MHZ:
        why.append("lo-error")
    if times[-1] > t_done:
        why.append("word-moved-after-done")

    # settle and div_en fall with done's rise, one reference cycle after the final word
    for name in ("settle", "div_en"):
        if falls[name].size != 1 or abs(falls[name][0] - t_done) > EDGE_TOLERANCE:
            why.append(f"{name}-fall")
    if falls["settle"].size == 1:
        last_change = times[times <= t_done][-1]
        delay = falls["settle"][0] - last_change
        if not any(abs(delay - expected) <= EDGE_TOLERANCE for expected in SETTLE_DELAYS):
            why.append("settle-timing")

    # the divided clock runs only while div_en is high
    clock = edges(time, waves["v(div_clk)"])
    if rises["div_en"].size == 1 and falls["div_en"].size == 1:
        outside = (clock < rises["div_en"][0]) | (clock > falls["div_en"][0] + EDGE_TOLERANCE)
        if np.any(outside):
            why.append("clock-without-div_en")
    return result, why


def worst_abs(values):
    """The value of largest magnitude, sign kept; None where no case gave one."""
    values = [v for v in values if v is not None]
    if not values:
        return None
    return max(values, key=abs)


def latest(values):
    values = [v for v in values if v is not None]
    return max(values) if values else None
