"""Calibration checks on known loop records (no simulation)."""

import numpy as np
import pytest

from meas import calcheck

CYCLE = 62.5e-9
T_START = 0.1e-6
T_DONE = T_START + 20.0e-6
RAMP = 20e-12


def wave(time, initial, toggles):
    """A 0 / 1 V wave with 20 ps edges at the given times."""
    points_t, points_v, level = [0.0], [initial], initial
    for edge in sorted(toggles):
        points_t += [edge, edge + RAMP]
        points_v += [level, 1.0 - level]
        level = 1.0 - level
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def record(words=((0.0, 128), (T_DONE - CYCLE, 106)), done=(T_DONE,), settle=None, div_en=None,
           fdiv_mhz=122.2, clock=None, t_end=T_DONE + 5e-6):
    """A loop record whose word steps through words and whose search ends at done."""
    settle = [T_START + 3 * CYCLE, T_DONE] if settle is None else settle
    div_en = [T_START + 3 * CYCLE, T_DONE] if div_en is None else div_en
    clock = np.arange(T_START + 5 * CYCLE, T_DONE - CYCLE, 8.2e-9) if clock is None else clock
    edges = [t for toggles in (done, settle, div_en, clock) for t in toggles]
    edges += [t for t, _ in words]
    base = np.arange(0.0, t_end, 10e-9)
    time = np.unique(np.concatenate([base, edges, np.add(edges, RAMP), [t_end]]))
    out = {"time": time, "v(fdiv)": np.full(time.size, fdiv_mhz),
           "v(done)": wave(time, 0.0, done), "v(settle)": wave(time, 0.0, settle),
           "v(div_en)": wave(time, 0.0, div_en)}
    clock_toggles = [t for edge in clock for t in (edge, edge + 4e-9)]
    out["v(div_clk)"] = wave(time, 0.0, clock_toggles)
    for bit in range(8):
        toggles, level = [], (words[0][1] >> bit) & 1
        for t, word in words[1:]:
            if (word >> bit) & 1 != level:
                toggles.append(t)
                level ^= 1
        out["v(w%d)" % bit] = wave(time, float((words[0][1] >> bit) & 1), toggles)
    return out


def test_a_good_search_passes_with_its_figures():
    result, why = calcheck.check(record(), T_START, T_START)
    assert why == []
    assert result["word"] == 106
    assert result["lo_mhz"] == pytest.approx(16 * 122.2)
    assert result["error_mhz"] == pytest.approx(16 * 122.2 - 1950.0)
    assert result["done_us"] == pytest.approx(20.0, abs=1e-4)


def test_done_counts_from_the_bias_settling():
    result, why = calcheck.check(record(), T_START, T_START - 6e-6)
    assert result["done_us"] == pytest.approx(26.0, abs=1e-4)
    assert why == ["late"]


def test_an_lo_off_by_half_fails():
    _, why = calcheck.check(record(fdiv_mhz=61.1), T_START, T_START)
    assert why == ["lo-error"]


def test_an_expected_word():
    _, why = calcheck.check(record(), T_START, T_START, expect_word=106)
    assert why == []
    _, why = calcheck.check(record(), T_START, T_START, expect_word=0)
    assert why == ["word"]


def test_settle_two_cycles_after_the_word_fails():
    words = ((0.0, 128), (T_DONE - 2 * CYCLE, 106))
    _, why = calcheck.check(record(words=words), T_START, T_START)
    assert why == ["settle-timing"]


def test_settle_after_the_bit_0_trial_passes():
    words = ((0.0, 128), (T_DONE - 36 * CYCLE, 107))
    _, why = calcheck.check(record(words=words), T_START, T_START)
    assert why == []


def test_settle_falling_before_done_fails():
    settle = [T_START + 3 * CYCLE, T_DONE - CYCLE]
    _, why = calcheck.check(record(settle=settle), T_START, T_START)
    assert "settle-fall" in why


def test_div_en_rising_twice_fails():
    div_en = [T_START + 3 * CYCLE, T_START + 10 * CYCLE, T_START + 11 * CYCLE, T_DONE]
    _, why = calcheck.check(record(div_en=div_en), T_START, T_START)
    assert "div_en-rose-2-times" in why


def test_a_clock_after_div_en_falls_fails():
    clock = list(np.arange(T_START + 5 * CYCLE, T_DONE - CYCLE, 8.2e-9)) + [T_DONE + 1e-6]
    _, why = calcheck.check(record(clock=clock), T_START, T_START)
    assert why == ["clock-without-div_en"]


def test_no_done_fails():
    _, why = calcheck.check(record(done=()), T_START, T_START)
    assert why == ["no-done"]


def test_a_dead_ring_that_stays_in_search_passes():
    rec = record(done=(), settle=[T_START + 3 * CYCLE], div_en=[T_START + 3 * CYCLE],
                 words=((0.0, 128),), clock=[], t_end=T_START + 61e-6)
    result, why = calcheck.check(rec, T_START, T_START, expect_done=False)
    assert why == [] and result["word"] == 128


def test_a_dead_ring_that_finishes_fails():
    rec = record(t_end=T_START + 61e-6)
    _, why = calcheck.check(rec, T_START, T_START, expect_done=False)
    assert why == ["done-on-dead-ring", "settle-released", "div_en-released"]


def test_a_dead_ring_record_too_short_to_watch_fails():
    rec = record(done=(), settle=[T_START + 3 * CYCLE], div_en=[T_START + 3 * CYCLE], clock=[],
                 t_end=T_START + 30e-6)
    with pytest.raises(calcheck.RecordError):
        calcheck.check(rec, T_START, T_START, expect_done=False)


def test_a_missing_probe_fails():
    rec = record()
    del rec["v(settle)"]
    with pytest.raises(calcheck.RecordError):
        calcheck.check(rec, T_START, T_START)


def test_a_garbled_record_fails():
    rec = record()
    rec["v(w3)"][100] = np.nan
    with pytest.raises(calcheck.RecordError):
        calcheck.check(rec, T_START, T_START)
    rec = record()
    rec["v(done)"] = rec["v(done)"][:-5]
    with pytest.raises(calcheck.RecordError):
        calcheck.check(rec, T_START, T_START)


def test_worst_error_and_latest_done_in_either_order():
    assert calcheck.worst_abs([3.0, -7.5, 5.0, None]) == -7.5
    assert calcheck.worst_abs([None, 5.0, -7.5, 3.0]) == -7.5
    assert calcheck.worst_abs([-3.0, 7.5]) == 7.5
    assert calcheck.worst_abs([None]) is None
    assert calcheck.latest([20.1, 24.5, None, 22.3]) == 24.5
    assert calcheck.latest([22.3, None, 24.5, 20.1]) == 24.5
