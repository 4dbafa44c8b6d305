"""Tone amplitude from a transient by FFT, and the conversion gain built on it."""

import math
import numpy as np


def _flattop(count):
    # SRS flat-top window: amplitude error under 0.01 dB anywhere between bins
    a = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** k * a[k] * np.cos(k * phase) for k in range(len(a)))


def resample(time, signal, t_start, t_stop, step):
    """Linear interpolation onto a uniform grid over [t_start, t_stop)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 2 or len(time) != len(signal):
        raise ValueError("waveform empty or of unequal lengths")
    if t_start < time[0] or t_stop > time[-1] or t_stop <= t_start:
        raise ValueError(f"window {t_start:g}..{t_stop:g} s outside the run {time[0]:g}..{time[-1]:g} s")
    grid = t_start + step * np.arange(int(round((t_stop - t_start) / step)))
    return grid, np.interp(grid, time, signal)


def tone(time, signal, t_start, t_stop, f_expect, tolerance_hz, step=25e-12, require_peak=True):
    """(frequency, peak amplitude) of the strongest tone within f_expect +- tolerance_hz.

    With require_peak False the largest bin is returned as an upper bound even where no tone
    stands out (a leak that should be small)."""
    if t_stop - t_start < 5.0 / f_expect:
        raise ValueError("window shorter than five periods of the expected tone")
    _, samples = resample(time, signal, t_start, t_stop, step)
    samples = samples - samples.mean()
    window = _flattop(len(samples))
    spectrum = np.fft.rfft(samples * window)
    freqs = np.fft.rfftfreq(len(samples), step)
    band = np.nonzero(np.abs(freqs - f_expect) <= tolerance_hz)[0]
    if len(band) == 0:
        raise ValueError("no FFT bin in the search band")
    peak = band[np.argmax(np.abs(spectrum[band]))]
    if not require_peak:
        return freqs[peak], 2.0 * np.abs(spectrum[peak]) / window.sum()
    if peak in (band[0], band[-1]) and len(band) > 2:
        raise ValueError(f"strongest tone at the edge of the search band ({freqs[peak] / 1e6:.2f} MHz)")
    # floor from the bins around the search band, clear of the flat-top main lobe
    spacing = freqs[1]
    around = np.nonzero((np.abs(freqs - f_expect) <= 2 * tolerance_hz + 20 * spacing)
                        & (np.abs(freqs - freqs[peak]) > 6 * spacing))[0]
    floor = np.median(np.abs(spectrum[around])) if len(around) else 0.0
    if np.abs(spectrum[peak]) < 10 * floor:
        raise ValueError(f"no tone stands 20 dB above the band near {f_expect / 1e6:.1f} MHz")
    amplitude = 2.0 * np.abs(spectrum[peak]) / window.sum()
    return freqs[peak], amplitude


def fft_window(start, f_if, min_length=0.2e-6, periods=5.5):
    """(start, stop) of a window that holds at least `periods` cycles of the IF and min_length."""
    if f_if <= 0 or start < 0 or min_length <= 0:
        raise ValueError("IF, start and minimum length must be positive")
    return start, start + max(min_length, periods / f_if)


def search_tolerance(t_start, t_stop, floor_hz=3e6):
    """Half-width of the tone search band: wide enough to hold an FFT bin of the window."""
    if t_stop <= t_start:
        raise ValueError("empty window")
    return max(floor_hz, 0.55 / (t_stop - t_start))


def conversion_gain_db(time, v_if, emf_peak, f_rf, f_lo, t_start, t_stop, tolerance_hz=3e6):
    """Gain from the source EMF at f_rf to the IF tone at f_rf - f_lo (low-side LO)."""
    f_if = f_rf - f_lo
    if f_if <= 0:
        raise ValueError(f"LO {f_lo / 1e9:.4f} GHz is not below RF {f_rf / 1e9:.4f} GHz")
    if emf_peak <= 0:
        raise ValueError("source EMF must be positive")
    f_found, amplitude = tone(time, v_if, t_start, t_stop, f_if, tolerance_hz)
    if amplitude <= 0:
        raise ValueError("no IF tone")
    return 20 * math.log10(amplitude / emf_peak), f_found, amplitude
