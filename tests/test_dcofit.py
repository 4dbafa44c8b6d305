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
