"""The calibration loop's record read on a trace built here with known windows and counts."""

import numpy as np
import pytest

from meas import calloop

T_REF = 62.5e-9
STEP = 0.5e-9
T_START = 100e-9
# reference edge at which the first window opens, then nine windows of 35 cycles
FIRST = 6
WORDS = [128, 128, 192, 160, 144, 152, 156, 158, 159]
COUNTS = [231, 233, 261, 245, 238, 242, 244, 243, 244]


def trace(counts=COUNTS, words=WORDS):
    """ref, word bits, status and a gated clock whose rate gives each window its count."""
    time = np.arange(0, (FIRST + 35 * len(counts) + 8) * T_REF, STEP)
    ref_phase = (time - 0.25 * T_REF) % T_REF
    ref = np.where((time >= 0.25 * T_REF) & (ref_phase < 0.5 * T_REF), 1.2, 0.0)
    ref_edge = lambda n: 0.25 * T_REF + n * T_REF  # noqa: E731
    word = np.zeros(time.size, dtype=int)
    clock = np.zeros(time.size)
    for index, (count, value) in enumerate(zip(counts, words)):
        begin = ref_edge(FIRST + 35 * index)
        word[time >= begin] = value
        period = 32 * T_REF / count
        inside = (time >= begin) & (time < begin + 35 * T_REF)
        # first rising edge a quarter period after the window opens
        phase = (time[inside] - begin - 0.25 * period) % period
        clock[inside] = (phase < 0.5 * period) & (time[inside] >= begin + 0.25 * period)
    # the last decision ends the last window; done rises one reference cycle later
    done_edge = FIRST + 35 * len(counts) + 1
    final = words[-1] if counts[-1] <= 244 else words[-1] - 1
    word[time >= ref_edge(done_edge - 1)] = final
    t_done = ref_edge(done_edge) + 0.1e-9
    busy = (time >= ref_edge(3)) & (time < t_done)
    waves = {"time": time, "v(ref)": ref, "v(fdiv)": np.full(time.size, 122.0),
             "v(alive)": np.ones(time.size), "v(div_en)": busy.astype(float),
             "v(settle)": busy.astype(float), "v(done)": (time >= t_done).astype(float),
             "v(div_clk)": clock * busy}
    for bit in range(8):
        waves[f"v(w{bit})"] = ((word >> bit) & 1).astype(float)
    return waves, t_done, final


def test_counts_and_word_of_a_known_trace():
    waves, t_done, final = trace()
    result = calloop.read(waves, {"t_start": T_START})
    assert result["counts"] == COUNTS
    assert result["word"] == final
    assert result["done_us"] == pytest.approx(t_done * 1e6, abs=1e-3)
    assert result["clock_outside_div_en"] == 0


def test_counts_follow_their_windows_in_order():
    waves, _, _ = trace(counts=COUNTS[::-1])
    assert calloop.read(waves, {"t_start": T_START})["counts"] == COUNTS[::-1]


def test_a_count_twice_as_high_is_read_so():
    doubled = [2 * COUNTS[0]] + COUNTS[1:]
    waves, _, _ = trace(counts=doubled)
    assert calloop.read(waves, {"t_start": T_START})["counts"][0] == 2 * COUNTS[0]


@pytest.mark.parametrize("garble", ["no_ref", "done_twice", "no_done", "bit_half", "nan_bit",
                                    "word_after_done", "truncated"])
def test_garbled_trace_fails(garble):
    waves, t_done, _ = trace()
    time = waves["time"]
    if garble == "no_ref":
        del waves["v(ref)"]
    elif garble == "done_twice":
        waves["v(done)"] = waves["v(done)"] * (time < t_done + 100e-9) \
            + (time > t_done + 200e-9)
    elif garble == "no_done":
        waves["v(done)"] = np.zeros(time.size)
    elif garble == "bit_half":
        waves["v(w3)"] = np.full(time.size, 1.5)
    elif garble == "nan_bit":
        waves["v(w3)"][100] = np.nan
    elif garble == "word_after_done":
        waves["v(w0)"] = np.where(time > t_done + 50e-9, 0.0, waves["v(w0)"])
    else:
        waves = {key: value[: time.size // 2] for key, value in waves.items()}
    with pytest.raises(ValueError):
        calloop.read(waves, {"t_start": T_START})


def test_deck_needs_every_model_parameter():
    with pytest.raises(ValueError):
        calloop.deck({"i_ring": 1e-4})
