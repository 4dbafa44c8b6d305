"""layout/floating_mos.py on a small hand-written netlist (tests/cases/floating_mos.spice)."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import floating_mos  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "floating_mos.spice")
FLOATING = ("X4 net_560_46_86_37 net_560_46_86_37 net_560_46_86_37 vss sg13_lv_nmos")


def case():
    with open(CASE) as handle:
        return handle.read()


def test_floating_dummy_found():
    assert floating_mos.floating(case()) == [("X4", "net_560_46_86_37")]


def test_dummy_tied_to_a_supply_passes():
    # the same dummy on vss, and the diode-connected PMOS X3 (gate and source differ) stay
    text = case().replace(FLOATING, "X4 vss vss vss vss sg13_lv_nmos")
    assert floating_mos.floating(text) == []
    text = case().replace(FLOATING, "X4 vdd vdd vdd vss sg13_lv_nmos")
    assert floating_mos.floating(text) == []


def test_two_of_three_terminals_shared_passes():
    text = case().replace(FLOATING, "X4 net_560_46_86_37 net_560_46_86_37 vss vss sg13_lv_nmos")
    assert floating_mos.floating(text) == []


def test_floating_pmos_found():
    text = case().replace("X3 vdd ref ref vdd", "X3 nfl nfl nfl vdd")
    assert floating_mos.floating(text) == [("X3", "nfl"), ("X4", "net_560_46_86_37")]


def test_garbled_netlist_fails():
    text = case()
    with pytest.raises(ValueError):
        floating_mos.floating(text.replace(".ends top", ""))
    with pytest.raises(ValueError):
        floating_mos.floating(text.replace(".subckt top vdd vss out ref gate", ""))
    with pytest.raises(ValueError):
        floating_mos.floating(text.replace("X2 out gate vdd vss sg13_lv_nmos",
                                           "X2 out gate vdd sg13_lv_nmos"))
    with pytest.raises(ValueError):
        floating_mos.floating(text.replace("C1 out vss 12f", "+ C1 out vss 12f"))
    with pytest.raises(ValueError):
        floating_mos.floating(".subckt top a b\n.ends top\n")
    with pytest.raises(ValueError):
        floating_mos.floating("")


def test_command_exit_status(tmp_path):
    script = os.path.join(ROOT, "layout", "floating_mos.py")
    found = subprocess.run([sys.executable, script, CASE], capture_output=True, text=True)
    assert found.returncode == 1
    assert "X4" in found.stdout
    clean = tmp_path / "clean.spice"
    clean.write_text(case().replace(FLOATING, "X4 vss vss vss vss sg13_lv_nmos"))
    passed = subprocess.run([sys.executable, script, str(clean)], capture_output=True, text=True)
    assert passed.returncode == 0
    missing = subprocess.run([sys.executable, script, str(tmp_path / "none.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
