import math

import numpy as np
import pytest

from meas import dco_start
from meas.dco_start import StartError, overshoot, start_time

F0 = 2.0e9
VH = 0.8


def _start(tau=50e-9, deficit=0.2, rail_until=0.0, stop=dco_start.STEP_TIME + 0.1e-6, vdd=1.2):
    """A ring whose rate approaches F0 as 1 - deficit exp(-(t - 0.2 us) / tau), with the
    amplifier's output at the rail until rail_until."""
    time = np.arange(0.0, stop, 5e-12)
    scale = 1 - deficit * np.exp(-np.clip(time - dco_start.RAMP_END, 0, None) / tau)
    phase = 2 * np.pi * np.cumsum(F0 * scale) * 5e-12
    vh = np.full_like(time, VH)
    ring = VH / 2 * (1 + np.sin(phase))
    o = np.where(time < rail_until, 0.0, 0.5)
    supply = np.full_like(time, vdd)
    ah = vhh = np.full_like(time, 0.32)
    return time, supply, vh, o, ah, vhh, ring


def test_start_known_answer():
    t_start, f_final = start_time(*_start())
    # 0.2 exp(-t / 50 ns) falls to 1 % at 50 ns ln 20 = 149.8 ns
    assert t_start == pytest.approx(149.8e-9, abs=3e-9)
    assert f_final == pytest.approx(F0, rel=1e-3)


def test_start_waits_for_the_amplifier():
    t_start, _ = start_time(*_start(rail_until=0.5e-6))
    assert t_start == pytest.approx(0.3e-6, abs=2e-9)


def test_slower_start_reads_longer():
    fast, _ = start_time(*_start(tau=30e-9))
    slow, _ = start_time(*_start(tau=60e-9))
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_amplifier_at_a_rail_gives_no_figure():
    with pytest.raises(StartError):
        start_time(*_start(rail_until=2e-6))


def test_dead_ring_gives_no_figure():
    time, supply, vh, o, ah, vhh, ring = _start()
    with pytest.raises(StartError):
        start_time(time, supply, vh, o, ah, vhh, np.zeros_like(ring))


def test_short_record_fails():
    with pytest.raises(StartError):
        start_time(*_start(stop=0.7e-6))


def _step(ratio, amplitude=3e-3, omega=2 * np.pi * 20e6, ripple=1e-3):
    """vh after the step: a damped sine, whose successive extremes are pi / omega apart, so
    each is ratio times the one before; the ring's ripple on vh at F0 rides on it."""
    sigma = -math.log(ratio) * omega / math.pi if ratio > 0 else 0.0
    time = np.arange(0.0, dco_start.STEP_TIME + 0.3e-6, 5e-12)
    t = np.clip(time - dco_start.STEP_TIME, 0, None)
    if ratio > 0:
        dev = amplitude * np.exp(-sigma * t) * np.sin(omega * t)
    else:
        dev = amplitude * (np.exp(-t / 20e-9) - np.exp(-t / 2e-9))
    dev[time < dco_start.STEP_TIME] = 0.0
    ring = VH / 2 * (1 + np.sin(2 * np.pi * F0 * time))
    return time, VH + dev + ripple * np.sin(4 * np.pi * F0 * time + 0.3), ring


@pytest.mark.parametrize("ratio", [0.1, 0.4])
def test_overshoot_known_ratio(ratio):
    time, vh, ring = _step(ratio)
    value, first = overshoot(time, vh, ring)
    assert value == pytest.approx(ratio, rel=0.03)
    assert first == pytest.approx(np.max(_step(ratio, ripple=0.0)[1]) - VH, rel=0.01)


def test_overshoot_sign_of_the_step_does_not_matter():
    time, vh, ring = _step(0.3)
    up, _ = overshoot(time, vh, ring)
    down, first = overshoot(time, 2 * VH - vh, ring)
    assert down == pytest.approx(up, rel=1e-4)
    assert first < 0


def test_no_ringing_reads_zero():
    value, _ = overshoot(*_step(0.0))
    assert value < 1e-3


def test_flat_vh_fails():
    time, _, ring = _step(0.3)
    with pytest.raises(StartError):
        overshoot(time, np.full_like(time, VH), ring)


def test_missing_raw_fails(tmp_path, capsys):
    assert dco_start.main([str(tmp_path / "none.raw")]) == 1
    assert "no figure" in capsys.readouterr().out


def test_garbled_raw_fails(tmp_path, capsys):
    path = tmp_path / "dco_start.raw"
    path.write_text("Title: garbled\nPlotname: Transient Analysis\nNo. Variables: 2\n")
    assert dco_start.main([str(path)]) == 1


def test_start_too_close_to_the_step_gives_no_figure():
    # regulating only 100 ns before the step: the hold before it is not shown
    with pytest.raises(StartError):
        start_time(*_start(rail_until=dco_start.STEP_TIME - 100e-9))
