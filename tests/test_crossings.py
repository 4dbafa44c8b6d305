"""Crossings tables: a known table, the worst figure in both orders, broken values.csv files."""

import os

import pytest

from meas import crossings

CASES = os.path.join(os.path.dirname(__file__), "cases", "crossings")
CONFIG = os.path.join(CASES, "small.toml")


def case(name):
    return os.path.join(CASES, name)


def make(tmp_path, values, *extra):
    out = tmp_path / "crossings.md"
    status = crossings.main([CONFIG, values, "--out", str(out), *extra])
    return status, out


def test_known_table(tmp_path):
    status, out = make(tmp_path, case("values.csv"), "--commit", "0123abc",
                       "--run", "signoff run signoff/crossings.toml")
    assert status == 0
    text = out.read_text()
    assert "`signoff run signoff/crossings.toml` wrote on commit 0123abc" in text
    assert "schematic figures" in text
    assert ("| corner | if_flat (dB) | rx (mV; vdd 1.08 / 1.32) | det_offset (mV) "
            "| dco_mc_step (MHz) |") in text
    assert "| tt | 1.85 | 29.5 / 31 | -4.5 | 9 to 11.75 (3 samples) |" in text
    assert "| ss_lv_cold_bcs | **3.25 missed** | **9.5 missed** / 12.25 | 3 |  |" in text
    assert "| if_flat (dB) | <= 3 | 3.25 | ss_lv_cold_bcs | -0.25 | **missed at 1 of 2** |" in text
    assert ("| rx (mV; vdd 1.08 / 1.32) | >= 10 | 9.5 | ss_lv_cold_bcs vdd=1.08 | -0.5 "
            "| **missed at 1 of 4** |") in text
    assert ("| det_offset (mV) | >= -5, <= 5 | -4.5 | tt | 0.5 "
            "| stretch, gates nothing: met |") in text
    assert "| dco_mc_step (MHz) | <= 12 | 11.75 | tt sample 2 | 0.25 | met |" in text
    assert "| ss_lv_cold_bcs | ss | 1.08 | -20 | bcs | bcs |" in text
    assert "| tt | tt | 1.2 | 27 | typical | typical |" in text


def test_rows_by_row(tmp_path):
    status, out = make(tmp_path, case("values.csv"), "--by", "row")
    assert status == 0
    text = out.read_text()
    assert "| row | limit | tt | ss_lv_cold_bcs | margin | status |" in text
    assert ("| rx (mV; vdd 1.08 / 1.32) | >= 10 | 29.5 / 31 | **9.5 missed** / 12.25 | -0.5 "
            "| **missed at 1 of 4** |") in text


def test_missing_row_is_no_figure(tmp_path):
    status, out = make(tmp_path, case("rx_missing.csv"))
    assert status == 0
    text = out.read_text()
    assert "| tt | 1.85 | **no figure** / **no figure** | 1 |" in text
    assert "| rx (mV; vdd 1.08 / 1.32) | >= 10 | no figure |  |  | **no figure at 4 of 4** |" in text


def test_missed_and_missing_together(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nif_flat,tt,3.5,dB,schematic\n")
    status, out = make(tmp_path, str(values))
    assert status == 0
    assert ("| if_flat (dB) | <= 3 | 3.5 | tt | -0.5 | **missed at 1, no figure at 1 of 2** |"
            in out.read_text())


@pytest.mark.parametrize("low, high, values, expect", [
    (None, 3, [3.25, 1.85], 3.25),
    (None, 3, [1.85, 3.25], 3.25),
    (10, None, [9.5, 12.25], 9.5),
    (10, None, [12.25, 9.5], 9.5),
    (-5, 5, [-4.5, 3.0], -4.5),
    (-5, 5, [3.0, -4.5], -4.5),
    (-5, 5, [4.75, -4.5], 4.75),
    (-5, 5, [-4.5, 4.75], 4.75),
])
def test_worst_in_both_orders(low, high, values, expect):
    entries = [("tt", (), None, value) for value in values]
    assert crossings.worst(entries, low, high)[-1] == expect


def test_margin_sign():
    assert crossings.margin(3.25, high=3) == pytest.approx(-0.25)
    assert crossings.margin(1.5, high=3) == pytest.approx(1.5)
    assert crossings.margin(9.5, low=10) == pytest.approx(-0.5)
    assert crossings.margin(20, low=10) == pytest.approx(10)
    with pytest.raises(ValueError):
        crossings.margin(1.0)


def test_worst_from_csv_in_both_orders(tmp_path):
    lines = open(case("values.csv")).read().splitlines()
    reversed_csv = tmp_path / "reversed.csv"
    reversed_csv.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    forward_status, forward = make(tmp_path, case("values.csv"))
    forward_text = forward.read_text()
    backward_status, backward = make(tmp_path, str(reversed_csv))
    assert forward_status == backward_status == 0
    tail = backward.read_text().split("| row | limit | worst")[1]
    assert tail == forward_text.split("| row | limit | worst")[1]


@pytest.mark.parametrize("name", ["truncated.csv", "garbled.csv", "unknown_corner.csv",
                                  "no_such_file.csv"])
def test_broken_values_fail(tmp_path, name):
    status, out = make(tmp_path, case(name))
    assert status == 1
    assert not out.exists()


def test_header_only_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    status, out = make(tmp_path, str(values))
    assert status == 1
    assert not out.exists()


@pytest.mark.parametrize("line", [
    "if_flat,tt,1.85,mV,schematic",
    "if_flat,tt,1.85,dB,schematic,extra",
    "if_flat,tt sample 1,1.85,dB,schematic",
    "rx,tt vdd=1.2,20,mV,schematic",
    "rx,tt,20,mV,schematic",
    "other,tt,1.0,dB,schematic",
    "if_flat,tt,nan,dB,schematic",
    "if_flat,tt,1.85,dB,nothing",
    "dco_mc_step,tt sample 4,10.0,MHz,schematic",
    "dco_mc_step,tt,10.0,MHz,schematic",
])
def test_unparsed_line_fails(tmp_path, line):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nif_flat,ss_lv_cold_bcs,2.5,dB,schematic\n"
                      + line + "\n")
    status, out = make(tmp_path, str(values))
    assert status == 1
    assert not out.exists()


def test_row_twice_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nif_flat,tt,2.5,dB,schematic\n"
                      "if_flat,tt,2.6,dB,schematic\n")
    status, out = make(tmp_path, str(values))
    assert status == 1
    assert not out.exists()


def test_some_rows_only(tmp_path):
    status, out = make(tmp_path, case("values.csv"), "--rows", "rx,if_flat")
    assert status == 0
    text = out.read_text()
    assert "Only the rows rx, if_flat were run" in text
    assert "| corner | if_flat (dB) | rx (mV; vdd 1.08 / 1.32) |" in text
    assert "det_offset" not in text
    assert "| ss_lv_cold_bcs | **3.25 missed** | **9.5 missed** / 12.25 |" in text


def test_unknown_row_fails(tmp_path):
    status, out = make(tmp_path, case("values.csv"), "--rows", "rx,nosuchrow")
    assert status == 1
    assert not out.exists()


def samples_page(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    out = tmp_path / "mismatch.md"
    status = crossings.main([case("samples.toml"), str(values), "--out", str(out), "--by", "row"])
    return status, out


def test_samples_at_two_corners(tmp_path):
    with open(case("samples.csv")) as handle:
        text = handle.read()
    status, out = samples_page(tmp_path, text)
    assert status == 0
    assert ("| rx_mc (mV) | >= 10 | **8.5 to 11 (2 samples), 1 missed** "
            "| **7.5 to 12 (2 samples), 1 missed** | -2.5 | **missed at 2 of 4** |"
            ) in out.read_text()
    # one sample left out is one figure missing of the four
    status, out = samples_page(tmp_path, text.replace("rx_mc,ss_lv_hot_bcs sample 1,12.0,mV,"
                                                      "schematic\n", ""))
    assert status == 0
    assert "**missed at 2, no figure at 1 of 4**" in out.read_text()


def test_sample_at_a_corner_the_row_does_not_list_fails(tmp_path):
    config = tmp_path / "one.toml"
    with open(case("samples.toml")) as handle:
        config.write_text(handle.read().replace('corners = ["ff_lv_hot_bcs", "ss_lv_hot_bcs"]',
                                                'corners = ["ff_lv_hot_bcs"]'))
    out = tmp_path / "mismatch.md"
    status = crossings.main([str(config), case("samples.csv"), "--out", str(out), "--by", "row"])
    assert status != 0
    assert not out.exists()
