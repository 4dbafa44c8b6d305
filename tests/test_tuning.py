"""Tuning-curve measurement: known frequencies, planted reversals, broken raw files."""

import os
import re
import struct

import numpy as np
import pytest

from meas import tuning


def write_raw(path, time, columns, truncate=0):
    """ngspice binary raw file, real transient; optionally cut short by truncate bytes."""
    names = ["time"] + list(columns)
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    for index, name in enumerate(names):
        header.append(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}")
    header.append("Binary:")
    table = np.column_stack([time] + [columns[name] for name in columns]).astype("<f8")
    data = ("\n".join(header) + "\n").encode() + table.tobytes()
    with open(path, "wb") as out:
        out.write(data[:len(data) - truncate] if truncate else data)


def staircase_wave(freqs, start=tuning.SWEEP_START, code_time=tuning.CODE_TIME, step=5e-12,
                   square=False):
    """A phase-continuous tone whose frequency steps every code_time after start."""
    stop = start + len(freqs) * code_time
    time = np.arange(0.0, stop + step / 2, step)
    index = np.clip(((time - start) // code_time).astype(int), 0, len(freqs) - 1)
    inst = np.asarray(freqs, dtype=float)[index]
    phase = 2 * np.pi * np.cumsum(inst) * step
    wave = 0.6 + 0.5 * np.sin(phase)
    if square:
        wave = np.where(np.sin(phase) >= 0, 1.2, 0.0)
    return time, wave


def test_sine_segments_known_frequency():
    freqs = [1.5e9, 2.0e9, 2.5e9]
    time, wave = staircase_wave(freqs)
    found = tuning.segment_frequencies(time, wave, 3)
    assert found == pytest.approx(freqs, rel=2e-3)


def test_square_segments_known_frequency():
    freqs = [2.4e9, 1.6e9]
    time, wave = staircase_wave(freqs, square=True)
    found = tuning.segment_frequencies(time, wave, 2)
    assert found == pytest.approx(freqs, rel=5e-3)


def test_frequency_window_outside_record_fails():
    time, wave = staircase_wave([2e9])
    with pytest.raises(ValueError):
        tuning.frequency(time, wave, 0.0, time[-1] + 1e-9)


def test_too_few_cycles_fails():
    time, wave = staircase_wave([0.3e9])
    with pytest.raises(ValueError):
        tuning.frequency(time, wave, 7e-9, 9e-9)


def test_flat_wave_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        tuning.frequency(time, np.full_like(time, 0.6), 2e-9, 8e-9)


def test_reversal_found_rising():
    assert tuning.reversals([1.0, 1.1, 1.2, 1.15, 1.3]) == 1


def test_reversal_found_falling():
    assert tuning.reversals([1.3, 1.15, 1.2, 1.1, 1.0]) == 1


def test_zero_step_counts():
    assert tuning.reversals([1.0, 1.1, 1.1, 1.2]) == 1


def test_monotonic_has_none():
    assert tuning.reversals(np.linspace(1.5, 2.5, 256)) == 0


def test_step_max_either_order():
    assert tuning.step_max([1.0, 1.004, 1.016, 1.018]) == pytest.approx(0.012)
    assert tuning.step_max([1.018, 1.016, 1.004, 1.0]) == pytest.approx(0.012)


def test_pair_figures_both_orders():
    freqs = [1.0, 1.01, 2.0, 1.995]
    step, bad = tuning.pair_figures(freqs, [(0, 1), (2, 3)])
    assert step == pytest.approx(0.01)
    assert bad == 1
    step, bad = tuning.pair_figures(freqs[::-1], [(0, 1), (2, 3)])
    assert step == pytest.approx(0.01)
    assert bad == 1


def divided(freqs, ratio, start=tuning.SWEEP_START, code_time=tuning.CODE_TIME, step=10e-12):
    """A full-swing square at the staircase's phase / ratio, as an ideal divider makes it."""
    _, wave = staircase_wave(np.asarray(freqs) / ratio, start, code_time, step, square=True)
    return wave


def sweep_folder(folder, truncate=0, div_ratio=16):
    freqs = np.linspace(1.5e9, 2.5e9, 256)
    time, wave = staircase_wave(freqs, step=10e-12)
    columns = {"v(lo)": wave, "v(div_out)": divided(freqs, div_ratio), "v(vdd)": np.full(time.size, 1.2)}
    write_raw(os.path.join(folder, "dco_sweep.raw"), time, columns, truncate)
    for name, f_lo in (("dco_div_on.raw", 2.003e9), ("dco_div_off.raw", 2.0e9)):
        t, w = staircase_wave([f_lo], start=0.0, code_time=30e-9, step=5e-12)
        write_raw(os.path.join(folder, name), t, {"v(lo)": w})
    return freqs


def test_sweep_figures(tmp_path):
    freqs = sweep_folder(str(tmp_path))
    figures = tuning.sweep_figures(str(tmp_path))
    assert figures["f_min_ghz"] == pytest.approx(1.5, rel=2e-3)
    assert figures["f_max_ghz"] == pytest.approx(2.5, rel=2e-3)
    assert figures["step_max_mhz"] == pytest.approx((freqs[1] - freqs[0]) / 1e6, rel=0.1)
    assert figures["reversals"] == 0
    assert figures["div_shift_mhz"] == pytest.approx(3.0, abs=0.5)
    assert figures["div_slip_edges"] <= 1


def test_rising_edges_known_count():
    time = np.arange(0.0, 10e-9, 1e-12)
    # starts at its minimum: ten rises, each after a fall below the low level
    assert tuning.rising_edges(0.6 - 0.5 * np.cos(2 * np.pi * 1e9 * time), 0.4, 0.8) == 10
    # a wobble between the levels is not an edge
    wobble = np.where((time > 3e-9) & (time < 4e-9), 0.6 + 0.1 * np.sin(2 * np.pi * 20e9 * time), 0.0)
    assert tuning.rising_edges(wobble, 0.36, 0.84) == 0


def test_rising_edges_levels_swapped_fails():
    with pytest.raises(ValueError):
        tuning.rising_edges(np.zeros(10), 0.8, 0.4)


def test_div_slip_divider_that_follows():
    freqs = np.full(40, 2.0e9)
    time, lo = staircase_wave(freqs, step=10e-12)
    div_out = divided(freqs, 16)
    assert tuning.div_slip(time, lo * 1.08 / 1.2, div_out * 1.08 / 1.2, 1.08) <= 1


def test_div_slip_by_eight_and_stopped():
    freqs = np.linspace(1.8e9, 2.2e9, 40)
    time, lo = staircase_wave(freqs, step=10e-12)
    n_lo = tuning.rising_edges(lo[time >= tuning.SWEEP_START], 0.48, 0.72)
    # a factor of 2 either way: half the edges missing, or twice as many
    by8 = tuning.div_slip(time, lo, divided(freqs, 8), 1.2)
    assert by8 == pytest.approx(n_lo / 16, abs=1)
    by32 = tuning.div_slip(time, lo, divided(freqs, 32), 1.2)
    assert by32 == pytest.approx(n_lo / 32, abs=1)
    # stopped above a word: div_out held from the middle of the sweep on
    half = divided(freqs, 16)
    middle = tuning.SWEEP_START + 20 * tuning.CODE_TIME
    stopped = np.where(time > middle, half[np.searchsorted(time, middle)], half)
    assert tuning.div_slip(time, lo, stopped, 1.2) > 5
    # a divider that swings only half the supply counts as no edge at all
    assert tuning.div_slip(time, lo, 0.3 + 0.4 * divided(freqs, 16) / 1.2, 1.2) > 5


def test_div_slip_without_lo_fails():
    time = np.arange(0.0, 400e-9, 10e-12)
    with pytest.raises(ValueError):
        tuning.div_slip(time, np.zeros(time.size), np.zeros(time.size), 1.2)
    with pytest.raises(ValueError):
        tuning.div_slip(time, np.zeros(time.size), np.zeros(time.size), 0.0)


def test_sweep_missing_div_out_fails(tmp_path, monkeypatch, capsys):
    sweep_folder(str(tmp_path))
    time, wave = staircase_wave(np.linspace(1.5e9, 2.5e9, 256), step=10e-12)
    write_raw(os.path.join(str(tmp_path), "dco_sweep.raw"), time,
              {"v(lo)": wave, "v(vdd)": np.full(time.size, 1.2)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tuning.main(["sweep"]) != 0
    assert "=" not in capsys.readouterr().out


def test_sweep_cli_prints_figures(tmp_path, monkeypatch, capsys):
    sweep_folder(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tuning.main(["sweep"]) == 0
    assert "f_max_ghz = " in capsys.readouterr().out


def test_truncated_raw_fails(tmp_path, monkeypatch, capsys):
    sweep_folder(str(tmp_path), truncate=4000)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tuning.main(["sweep"]) != 0
    assert "=" not in capsys.readouterr().out


def test_missing_raw_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tuning.main(["carries"]) != 0
    assert "=" not in capsys.readouterr().out


def test_carries_known_curve(tmp_path, monkeypatch, capsys):
    codes = np.array(tuning.CARRY_CODES)
    freqs = 1.5e9 + codes * 4e6
    freqs[7] = freqs[6] - 1e6
    time, wave = staircase_wave(freqs, start=tuning.CARRY_START, code_time=tuning.CARRY_CODE_TIME,
                                step=10e-12)
    write_raw(os.path.join(str(tmp_path), "dco_mc.raw"), time, {"v(lo)": wave})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tuning.main(["carries"]) == 0
    out = capsys.readouterr().out
    assert "reversals = 1" in out
    assert "step_max_mhz = 4.0" in out
    assert f"f_128_ghz = {freqs[7] / 1e9:.4f}" in out


def test_sweep_deck_matches_timing():
    """The word sources and the transient of benches/dco_sweep.spice follow the constants."""
    deck = open(os.path.join(os.path.dirname(__file__), "..", "benches", "dco_sweep.spice")).read()
    units = {"n": 1e-9, "p": 1e-12}

    def seconds(text):
        return float(text[:-1]) * units[text[-1]]

    for bit in range(8):
        fields = re.search(rf"^vw{bit} w{bit}s 0 pulse\(0 \{{vdd\}} (\S+) (\S+) (\S+) (\S+) (\S+)\)",
                           deck, re.MULTILINE).groups()
        delay, rise, _, width, period = (seconds(field) for field in fields)
        span = (1 << bit) * tuning.CODE_TIME
        assert delay + rise / 2 == pytest.approx(tuning.SWEEP_START + span, abs=1e-12)
        assert period == pytest.approx(2 * span, abs=1e-12)
        assert width + rise == pytest.approx(span, abs=1e-12)
    stop = seconds(re.search(r"^tran 10p (\S+) 0 10p\nwrite dco_sweep.raw", deck, re.MULTILINE).group(1))
    assert stop >= tuning.SWEEP_START + 256 * tuning.CODE_TIME
