"""kw_dco.va's fit on curves of known parameters, and on lists it must refuse."""

import numpy as np
import pytest

from meas import dcofit

KNOWN = {"i_ring": 100e-6, "c_0": 66.0e-15,
         **{f"c_b{bit}": 0.1e-15 * 2 ** bit * (1 + 0.01 * bit) for bit in range(8)}}


def codes_around(word):
    toggles = [word ^ (1 << bit) for bit in range(8)]
    return sorted({word, *toggles})


def test_known_bank_comes_back():
    codes = codes_around(157)
    fitted = dcofit.fit_bank(codes, dcofit.frequency(KNOWN, codes), KNOWN["i_ring"])
    for name in ["c_0"] + dcofit.BANK:
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-9)
    # codes left out of the fit: the whole curve
    assert dcofit.worst_error_mhz(fitted, range(256), dcofit.frequency(KNOWN, range(256))) < 1e-6


def test_swapped_bits_show_at_codes_left_out():
    codes = codes_around(157)
    f_hz = dcofit.frequency(KNOWN, codes)
    fitted = dcofit.fit_bank(codes, f_hz, KNOWN["i_ring"])
    swapped = dict(fitted, c_b6=fitted["c_b7"], c_b7=fitted["c_b6"])
    assert dcofit.worst_error_mhz(swapped, [64, 128], dcofit.frequency(KNOWN, [64, 128])) > 5


def test_worst_error_is_the_larger_either_way():
    params = dict(KNOWN)
    f_hz = dcofit.frequency(params, [10, 200])
    assert dcofit.worst_error_mhz(params, [10, 200], f_hz + [2e6, -5e6]) == pytest.approx(5.0)
    assert dcofit.worst_error_mhz(params, [10, 200], f_hz + [-5e6, 2e6]) == pytest.approx(5.0)


def test_short_list_fails():
    codes = codes_around(157)[:8]
    with pytest.raises(ValueError):
        dcofit.fit_bank(codes, dcofit.frequency(KNOWN, codes), 100e-6)


def test_codes_that_never_toggle_a_bit_fail():
    codes = list(range(100, 110))  # bit 7 never moves
    with pytest.raises(ValueError):
        dcofit.fit_bank(codes, dcofit.frequency(KNOWN, codes), 100e-6)


@pytest.mark.parametrize("garble", ["nan", "negative", "length", "duplicate", "float_code"])
def test_garbled_list_fails(garble):
    codes = codes_around(157)
    f_hz = list(dcofit.frequency(KNOWN, codes))
    if garble == "nan":
        f_hz[3] = float("nan")
    elif garble == "negative":
        f_hz[3] = -f_hz[3]
    elif garble == "length":
        f_hz = f_hz[:-1]
    elif garble == "duplicate":
        codes = codes + [codes[0]]
        f_hz = f_hz + [f_hz[0]]
    else:
        codes = [code + 0.5 for code in codes]
    with pytest.raises(ValueError):
        dcofit.fit_bank(codes, f_hz, 100e-6)


@pytest.mark.parametrize("start_a", [0.08, -0.05])
def test_known_start_comes_back(start_a):
    time = np.arange(5e-9, 150e-9, 2e-9)
    f_hz = 1.95e9 * (1 - start_a * np.exp(-time / 40e-9))
    start = dcofit.fit_start(time, f_hz)
    assert start["f_final"] == pytest.approx(1.95e9, rel=1e-6)
    assert start["start_a"] == pytest.approx(start_a, rel=1e-3)
    assert start["start_tau"] == pytest.approx(40e-9, rel=1e-3)


def test_start_too_short_fails():
    with pytest.raises(ValueError):
        dcofit.fit_start([1e-9, 2e-9, 3e-9], [1e9, 1e9, 1e9])


def test_start_with_times_reversed_fails():
    time = np.arange(5e-9, 150e-9, 2e-9)[::-1]
    with pytest.raises(ValueError):
        dcofit.fit_start(time, 1.95e9 * np.ones(time.size))


def ring(final, start_a, tau, stop=152e-9, step=10e-12):
    """A 0 to 1.2 V ring waveform whose frequency follows the start-up law from t = 0."""
    time = np.arange(0, stop, step)
    f_hz = final * (1 - start_a * np.exp(-time / tau))
    phase = np.cumsum(f_hz) * step
    return time, 0.6 + 0.6 * np.sin(2 * np.pi * phase)


def test_start_record_and_fit_of_a_known_ring():
    time, wave = ring(1.95e9, 0.3, 20e-9)
    times, f_hz = dcofit.start_record(time, wave, 4e-9, 150e-9, 4e-9)
    law = 1.95e9 * (1 - 0.3 * np.exp(-times / 20e-9))
    assert np.max(np.abs(f_hz / law - 1)) < 0.01
    start = dcofit.fit_start(times, f_hz)
    assert start["start_a"] == pytest.approx(0.3, rel=0.05)
    assert start["start_tau"] == pytest.approx(20e-9, rel=0.05)


def test_start_record_of_a_dead_ring_fails():
    time = np.arange(0, 150e-9, 10e-12)
    with pytest.raises(ValueError):
        dcofit.start_record(time, np.full(time.size, 0.6) + 1e-3 * (time > 1e-9), 4e-9, 150e-9,
                            4e-9)


def test_start_record_shorter_than_asked_fails():
    time, wave = ring(1.95e9, 0.3, 20e-9, stop=100e-9)
    with pytest.raises(ValueError):
        dcofit.start_record(time, wave, 4e-9, 150e-9, 4e-9)


LOG = """trim_word = 161
fit_code = 161 fit_end_ns = 195 div_en = 1
fit_code = 160 fit_end_ns = 200 div_en = 1
fit_code = 161 fit_end_ns = 280 div_en = 0
"""


def test_fit_lines_of_a_known_log():
    assert dcofit.parse_fit_lines(LOG) == [(161, pytest.approx(195e-9), 1),
                                           (160, pytest.approx(200e-9), 1),
                                           (161, pytest.approx(280e-9), 0)]


@pytest.mark.parametrize("log", ["", "trim_word = 161\n",
                                 LOG + "fit_code = 162 fit_end_ns = div_en = 1\n",
                                 LOG.replace("div_en = 0", "div_en = 2")])
def test_garbled_or_empty_fit_log_fails(log):
    with pytest.raises(ValueError):
        dcofit.parse_fit_lines(log)


def calibration_run(word, start_a=0.2, tau=10e-9):
    """What a calibration run measures on the known bank, with the start-up law applied."""
    scale = lambda end: 1 - start_a * np.exp(-(end - 1.5e-9) / tau)  # noqa: E731
    codes = [word] + [word ^ (1 << bit) for bit in range(8)] + [word + 3, word - 3]
    ends = 155e-9 + 5e-9 * np.arange(len(codes))
    on = [(c, e, dcofit.frequency(KNOWN, [c])[0] * scale(e)) for c, e in zip(codes, ends)]
    search_codes = [128, 192, 160, 176]
    search = [(c, 5e-9 * (i + 1), dcofit.frequency(KNOWN, [c])[0] * scale(5e-9 * (i + 1)))
              for i, c in enumerate(search_codes)]
    times = np.arange(5e-9, 150e-9, 4e-9)
    return on, search, times, dcofit.frequency(KNOWN, [128])[0] * (1 - start_a * np.exp(
        -times / tau))


def test_fit_model_of_a_known_run():
    on, search, times, start_hz = calibration_run(161)
    params, start, errors = dcofit.fit_model(161, times, start_hz, on, search, 100e-6, 1.5e-9)
    assert params["c_b7"] == pytest.approx(KNOWN["c_b7"], rel=1e-4)
    assert start["start_a"] == pytest.approx(0.2, rel=1e-3)
    assert errors["left_out"] < 0.01 and errors["fitted"] < 0.01


def test_fit_model_shows_a_neighbour_off_its_curve():
    on, search, times, start_hz = calibration_run(161)
    code, end, f_hz = on[-1]
    on[-1] = (code, end, f_hz + 8e6)
    _, _, errors = dcofit.fit_model(161, times, start_hz, on, search, 100e-6, 1.5e-9)
    assert errors["left_out"] == pytest.approx(8.0, rel=0.05)
    assert errors["fitted"] < 0.01


def test_fit_model_without_every_toggle_fails():
    on, search, times, start_hz = calibration_run(161)
    with pytest.raises(ValueError):
        dcofit.fit_model(161, times, start_hz, on[:5] + on[6:], search, 100e-6, 1.5e-9)


def test_fit_model_with_the_word_wrong_fails():
    on, search, times, start_hz = calibration_run(161)
    with pytest.raises(ValueError):
        dcofit.fit_model(162, times, start_hz, on, search, 100e-6, 1.5e-9)


def test_lo_error_either_side_of_the_target():
    off = {162: 1.9428e9, 163: 1.9564e9}
    assert dcofit.lo_error_mhz(163, off, 1.95e9) == pytest.approx(6.4)
    assert dcofit.lo_error_mhz(162, off, 1.95e9) == pytest.approx(7.2)


def test_lo_error_of_a_word_not_measured_fails():
    with pytest.raises(ValueError):
        dcofit.lo_error_mhz(170, {162: 1.9428e9, 163: 1.9564e9}, 1.95e9)
    with pytest.raises(ValueError):
        dcofit.lo_error_mhz(170, {}, 1.95e9)
