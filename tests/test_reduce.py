"""layout/reduce.py on a small hand-written netlist (tests/cases/reduce_small.spice)."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import reduce  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "reduce_small.spice")


def close(expected):
    """Relative tolerance only: pytest's default absolute 1e-12 would pass any femtofarad."""
    return pytest.approx(expected, rel=1e-6, abs=0)


def reduced():
    with open(CASE) as handle:
        return reduce.reduce_netlist(handle.read())


def lines(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_parallel_fingers_merge_with_mean_sizes():
    text, counts = reduced()
    assert counts == (3, 3, 1)
    mos = lines(text, "XM")
    assert len(mos) == 2
    merged = [m for m in mos if params(m)["m"] == "2"][0]
    # X1 is drawn the other way round: its as and ad swap before the mean
    p = params(merged)
    assert reduce.value(p["ad"]) == close(2e-12)
    assert reduce.value(p["as"]) == close(3e-12)
    assert reduce.value(p["pd"]) == close(6e-6)
    assert reduce.value(p["ps"]) == close(8e-6)
    wide = [m for m in mos if params(m)["m"] == "1"][0]
    assert reduce.value(params(wide)["w"]) == close(4e-6)


def test_mim_units_merge_by_plates():
    text, _ = reduced()
    mims = sorted((m[1], m[2], params(m)["m"]) for m in lines(text, "XC"))
    # a top plate on b is another device than a top plate on a
    assert mims == [("a", "b", "2"), ("b", "a", "1")]


def test_floating_net_star_becomes_mesh():
    text, _ = reduced()
    caps = {tuple(sorted(c[1:3])): float(c[3]) for c in lines(text, "Cw")}
    assert not any("fl" in pair for pair in caps)
    total = 10e-15
    assert caps[("a", "b")] == close(1.5e-15 + 3e-15 * 6e-15 / total)
    assert caps[("a", "vss")] == close(3e-15 * 1e-15 / total)
    assert caps[("b", "vss")] == close(6e-15 * 1e-15 / total)
    assert "Rfloat" not in text


def test_resistors_kept():
    text, _ = reduced()
    assert len([line for line in text.splitlines() if " rppd " in line]) == 2


def test_value_scales():
    assert reduce.value("1.5f") == close(1.5e-15)
    assert reduce.value("2meg") == close(2e6)
    assert reduce.value("6.5573n") == close(6.5573e-9)
    assert reduce.value("1e15") == close(1e15)


def test_garbled_netlist_fails():
    with open(CASE) as handle:
        text = handle.read()
    with pytest.raises(ValueError):
        reduce.reduce_netlist(text.replace(".ends top", ""))
    with pytest.raises(ValueError):
        reduce.reduce_netlist(text.replace("Cw2 fl vss 1f", "Cw2 fl vss"))
    with pytest.raises(ValueError):
        reduce.reduce_netlist(text.replace("Rfloat0 fl 0", "Rfloat0 a 0"))
