import numpy as np
import pytest

from meas.spectrum import conversion_gain_db, fft_window, search_tolerance, tone


def _if_wave(amplitude=0.1, f_if=50e6, lo=1.95e9, lo_amp=0.02, stop=0.75e-6, step=10e-12):
    time = np.arange(0, stop, step)
    # uneven steps, as a simulator writes them
    time = time + 0.3 * step * np.sin(time * 7e7)
    signal = amplitude * np.sin(2 * np.pi * f_if * time + 0.4) + lo_amp * np.sin(2 * np.pi * lo * time) + 0.6
    return time, signal


def test_known_tone_amplitude():
    time, signal = _if_wave(0.1, 47.3e6)
    frequency, amplitude = tone(time, signal, 0.3e-6, 0.7e-6, 47.3e6, 3e6)
    assert amplitude == pytest.approx(0.1, rel=0.01)
    assert frequency == pytest.approx(47.3e6, abs=3e6)


def test_gain_from_emf():
    emf = 632e-6
    time, signal = _if_wave(emf * 10 ** (40 / 20), 50e6)
    gain, f_found, _ = conversion_gain_db(time, signal, emf, 2.0e9, 1.95e9, 0.3e-6, 0.7e-6)
    assert gain == pytest.approx(40.0, abs=0.1)
    assert f_found == pytest.approx(50e6, abs=3e6)


def test_factor_two_moves_six_db():
    emf = 632e-6
    low = conversion_gain_db(*_if_wave(0.05)[:2], emf, 2.0e9, 1.95e9, 0.3e-6, 0.7e-6)[0]
    high = conversion_gain_db(*_if_wave(0.1)[:2], emf, 2.0e9, 1.95e9, 0.3e-6, 0.7e-6)[0]
    assert high - low == pytest.approx(6.02, abs=0.1)


def test_swapped_rf_and_lo_fails():
    time, signal = _if_wave()
    with pytest.raises(ValueError):
        conversion_gain_db(time, signal, 632e-6, 1.95e9, 2.0e9, 0.3e-6, 0.7e-6)


def test_tone_elsewhere_is_not_taken():
    # IF tone at 20 MHz while the LO says 50 MHz: the band holds no peak of its own
    time, signal = _if_wave(0.1, 20e6)
    with pytest.raises(ValueError):
        conversion_gain_db(time, signal, 632e-6, 2.0e9, 1.95e9, 0.3e-6, 0.7e-6, tolerance_hz=10e6)


def test_window_outside_run_fails():
    time, signal = _if_wave(stop=0.5e-6)
    with pytest.raises(ValueError):
        tone(time, signal, 0.3e-6, 0.7e-6, 50e6, 3e6)


def test_upper_bound_of_a_small_leak():
    time, signal = _if_wave(0.1, 50e6, lo_amp=0.004)
    _, leak = tone(time, signal, 0.3e-6, 0.7e-6, 1.95e9, 20e6, require_peak=False)
    assert leak == pytest.approx(0.004, rel=0.02)


def test_window_holds_the_if_cycles():
    # 20 MHz needs 5.5 cycles (0.275 us); 80 MHz falls back to the 0.2 us floor
    assert fft_window(0.32e-6, 20e6) == pytest.approx((0.32e-6, 0.595e-6))
    assert fft_window(0.32e-6, 80e6) == pytest.approx((0.32e-6, 0.52e-6))


def test_window_refuses_a_bad_if():
    with pytest.raises(ValueError):
        fft_window(0.32e-6, 0.0)
    with pytest.raises(ValueError):
        fft_window(0.32e-6, -50e6)


def test_tolerance_covers_a_bin():
    # a 0.15 us window has 6.7 MHz bins: the band must be wider than half a bin
    assert search_tolerance(0.32e-6, 0.47e-6) == pytest.approx(3.667e6, rel=1e-3)
    assert search_tolerance(0.32e-6, 0.72e-6) == pytest.approx(3e6)
    with pytest.raises(ValueError):
        search_tolerance(0.47e-6, 0.32e-6)


def test_short_window_reads_a_tone_between_bins():
    # 46.9 MHz lies between the 5 MHz bins of a 0.2 us window
    time, signal = _if_wave(0.1, 46.9e6)
    start, stop = fft_window(0.32e-6, 46.9e6)
    _, amplitude = tone(time, signal, start, stop, 46.9e6, search_tolerance(start, stop))
    assert amplitude == pytest.approx(0.1, rel=0.01)
