"""Baseline check and baseband step of the receiver transients."""

import numpy as np

BASELINE = (0.2e-6, 0.3e-6)
BURST = (0.8e-6, 1.0e-6)
MAX_DRIFT = 1e-3


class SettlingError(ValueError):
    """The chain had not settled from its operating point before the burst."""


def mean_over(time, signal, t_start, t_stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 2 or len(time) != len(signal):
        raise ValueError("waveform empty or of unequal lengths")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:g}..{t_stop:g} s outside the run")
    grid = np.linspace(t_start, t_stop, 2001)
    return float(np.mean(np.interp(grid, time, signal)))


def drift(time, signal, t_start, t_stop):
    """Mean of the last fifth of the window minus the mean of its first fifth."""
    fifth = (t_stop - t_start) / 5
    return mean_over(time, signal, t_stop - fifth, t_stop) - mean_over(time, signal, t_start, t_start + fifth)


def baseband_step(time, bb_out, baseline=BASELINE, burst=BURST, max_drift=MAX_DRIFT):
    """bb_out late in the burst minus bb_out before it, in volts; refuses a drifting baseline."""
    moved = drift(time, bb_out, *baseline)
    if abs(moved) > max_drift:
        raise SettlingError(f"baseline moved {moved * 1e3:.2f} mV over "
                            f"{baseline[0] * 1e6:.2f} to {baseline[1] * 1e6:.2f} us")
    return mean_over(time, bb_out, *burst) - mean_over(time, bb_out, *baseline)
