import shutil

import pytest

from meas import spice



def _deck(tmp_path, body):
    path = tmp_path / "deck.spice"
    path.write_text("* test deck\n" + body + "\n.end\n")
    return str(path)


def test_ngspice_present():
    # a missing simulator must fail the suite, never skip it
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_divider_figure(tmp_path):
    deck = _deck(tmp_path, "v1 a 0 1.2\nr1 a b 3k\nr2 b 0 1k\n"
                           ".control\nop\necho \"v_mid = $&v(b)\"\n.endc")
    log = spice.run(deck, str(tmp_path))
    assert spice.figure(log, "v_mid") == pytest.approx(0.3, rel=1e-6)


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.figure("v_other = 1\n", "v_mid")


def test_floating_node_fails(tmp_path):
    # c sits between two capacitors: only gmin or source stepping finds an operating point
    deck = _deck(tmp_path, "v1 a 0 1\nr1 a b 1k\nc1 b c 1p\nc2 c 0 1p\n.control\nop\nprint v(c)\n.endc")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, str(tmp_path))


def test_unknown_model_fails(tmp_path):
    deck = _deck(tmp_path, "v1 a 0 1\nx1 a 0 no_such_cell\n.control\nop\n.endc")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, str(tmp_path))


def test_standalone_netlist_with_an_extracted_core(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    # make sim's netlist: the extracted kw_core replaces the three schematic blocks
    core = tmp_path / "kw_core.spice"
    core.write_text(".subckt kw_core vdd vss\nX0 a b vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    _, netlist = spice.standalone_setup(str(tmp_path), "tt", 27, 1.2, str(core))
    text = open(netlist).read()
    assert ".subckt kw_core vdd vss" in text
    for block in ("kw_mixer", "kw_ifamp", "kw_envdet"):
        assert f".subckt {block} " not in text
    for cell in ("kw_bias", "kw_dco", "kw_div16"):
        assert f".subckt {cell} " in text


def test_standalone_netlist_with_the_schematic_blocks(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    _, netlist = spice.standalone_setup(str(tmp_path), "tt", 27, 1.2)
    text = open(netlist).read()
    for block in ("kw_mixer", "kw_ifamp", "kw_envdet", "kw_bias"):
        assert f".subckt {block} " in text


def test_standalone_missing_core_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(OSError):
        spice.standalone_setup(str(tmp_path), "tt", 27, 1.2, str(tmp_path / "none.spice"))
