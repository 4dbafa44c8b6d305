import numpy as np
import pytest

from meas.settle import SettlingError, baseband_step, drift


def _bb(step_v=0.03, slope_v_per_us=0.0, start=0.3e-6):
    time = np.linspace(0, 1e-6, 4001)
    bb = 0.45 + slope_v_per_us * time * 1e6
    bb = bb + step_v * (1 - np.exp(-np.clip(time - start, 0, None) / 0.1e-6))
    return time, bb


def test_known_step():
    time, bb = _bb(0.03)
    step = baseband_step(time, bb)
    # 1 - exp(-(0.5..0.7)/0.1) averages to about 0.9963 of the step
    assert step == pytest.approx(0.03 * 0.9963, rel=0.005)


def test_negative_step_keeps_its_sign():
    time, bb = _bb(-0.02)
    assert baseband_step(time, bb) < -0.019


def test_drifting_baseline_refused():
    time, bb = _bb(0.03, slope_v_per_us=0.02)
    with pytest.raises(SettlingError):
        baseband_step(time, bb)


def test_drift_sign():
    time, bb = _bb(0.0, slope_v_per_us=-0.05)
    assert drift(time, bb, 0.2e-6, 0.3e-6) == pytest.approx(-0.05 * 0.08, rel=0.01)


def test_short_run_fails():
    time, bb = _bb()
    with pytest.raises(ValueError):
        baseband_step(time[:2000], bb[:2000])
