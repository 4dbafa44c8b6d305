"""Trim decisions and log reading on known trial lists (no simulation)."""

import pytest

from meas import trim


def linear_ghz(word):
    return 1.5 + word * 0.004


def sar_trials(target_ghz, curve=linear_ghz):
    """What the ngspice run prints for a given curve: eight trials, the word, word + 1."""
    trials, word = [], 0
    for bit in range(7, -1, -1):
        trial = word | (1 << bit)
        trials.append((trial, curve(trial)))
        if curve(trial) <= target_ghz:
            word = trial
    trials.append((word, curve(word)))
    if word < 255:
        trials.append((word + 1, curve(word + 1)))
    return trials


def test_nearest_is_the_lower_word():
    assert trim.pick(sar_trials(1.9495), 1.9495) == (112, pytest.approx(1.948))


def test_nearest_is_the_upper_word():
    assert trim.pick(sar_trials(1.9515), 1.9515)[0] == 113


def test_ends_of_the_range():
    assert trim.pick(sar_trials(1.0), 1.0)[0] == 0
    assert trim.pick(sar_trials(9.0), 9.0)[0] == 255


def test_decision_against_its_frequency_fails():
    trials = sar_trials(1.95)
    word, f_ghz = trials[1]
    trials[1] = (word, 2.5)
    with pytest.raises(ValueError):
        trim.pick(trials, 1.95)


def test_missing_upper_neighbour_fails():
    with pytest.raises(ValueError):
        trim.pick(sar_trials(1.95)[:-1], 1.95)


def test_parse_trials_reads_the_lines():
    log = "junk\ntrial_word = 128 trial_f_ghz = 1.73169\ntrial_word = 64 trial_f_ghz = 1.6e+00\n"
    assert trim.parse_trials(log) == [(128, 1.73169), (64, 1.6)]


def test_parse_trials_without_trials_fails():
    with pytest.raises(ValueError):
        trim.parse_trials("ngspice stopped\n")


def test_deck_runs_ten_trials_after_the_warm_up(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt kw_dco a b\n.ends\n")
    text = trim.deck(1.95, "header.spice", str(cells), 0)
    assert text.count("resume") == 10
    assert "stop when time > 1.5e-07" in text
    assert "if fghz > 1.95" in text
    assert "vdiv_en div_ens 0 0" in text
    assert "vdiv_en div_ens 0 pwl(0 0 5n 0 5.1n {vdd})" in trim.deck(1.95, "h", str(cells), 1)


def test_deck_loads_the_lo_with_the_mixer(tmp_path):
    # the mixer's schematic is added only where the netlist has no kw_mixer of its own
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt kw_mixer vdd vss rf_in rf_tank lo mix vbn_mix\n.ends\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt kw_core vdd vss\nX0 a b vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with_leaf = trim.deck(1.95, "h", str(leaf), 0)
    with_drawn = trim.deck(1.95, "h", str(drawn), 0)
    assert trim.MIXER_SCHEMATIC not in with_leaf
    assert trim.MIXER_SCHEMATIC in with_drawn
    for text in (with_leaf, with_drawn):
        assert "xmix vdd 0 rf_in rf_tank lo mix vbn_mix kw_mixer" in text
        assert " kw_core\n" not in text


def test_deck_with_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        trim.deck(1.95, "h", str(tmp_path / "none.spice"), 0)


def test_cli_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["--target-ghz", "1.95"]) != 0


def test_deck_on_a_benchs_own_circuit_reads_its_lo():
    bench = ["xrx vdd 0 kw_rx", "vw0 w0_src 0 0", ".save v(xrx.lo) v(vdd)"]
    text = trim.deck(1.95, "h", "n", 0, bench=bench, lo="v(xrx.lo)")
    assert "xrx vdd 0 kw_rx" in text
    assert "xdco vdd 0" not in text
    assert text.count("when v(xrx.lo)=$&vmid") == 20
    assert "when v(lo)=" not in text


def test_trial_at_the_target_follows_the_run():
    # typed in from a run at ff, 1.08 V, 85 C: word 218 printed 1.98 GHz against a 1.98 GHz
    # target, and the run dropped it (its own figure lay just above)
    trials = [(128, 1.63827), (192, 1.86359), (224, 2.00401), (208, 1.93442), (216, 1.97083),
              (220, 1.98847), (218, 1.98), (217, 1.9755), (217, 1.9757), (218, 1.98)]
    assert trim.pick(trials, 1.98) == (218, 1.98)


def test_trial_near_but_beyond_resolution_must_agree():
    trials = [(128, 1.63827), (192, 1.86359), (224, 2.00401), (208, 1.93442), (216, 1.97083),
              (220, 1.98847), (218, 1.979), (217, 1.9755), (217, 1.9757), (218, 1.979)]
    with pytest.raises(ValueError):
        trim.pick(trials, 1.98)
