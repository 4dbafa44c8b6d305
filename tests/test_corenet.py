import math

import pytest

from meas import corenet
from tests.rawwriter import write_raw

SCHEMATIC = """* kw_core
.subckt kw_core vdd vss rf_in rf_tank lo settle mix if_p if_n bb_out bb_ref vbn_mix vbn_if vbn_det
xmixer vdd vss rf_in rf_tank lo mix vbn_mix kw_mixer
xifamp vdd vss mix settle if_p if_n
+ vbn_if kw_ifamp
xenvdet vdd vss if_p if_n bb_out bb_ref vbn_det kw_envdet
.ends kw_core
.subckt kw_mixer vdd vss rf_in rf_tank lo mix vbn_mix
xm1 mid gate vss vss sg13_lv_nmos w=30u l=0.13u ng=12
.ends kw_mixer
"""

# the shape of Magic's flat extraction: devices and parasitic capacitors only
EXTRACTED = """* NGSPICE file created from kw_core.ext - technology: ihp-sg13g2
.subckt kw_core vdd vss rf_in rf_tank lo settle mix if_p if_n bb_out bb_ref vbn_mix
+ vbn_if vbn_det
X0 xmixer_mid xmixer_gate vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
X1 xifamp_g1p xifamp_lof cap_cmim w=24.45u l=24.45u
C0 xifamp_g1p vss 8.1f
.ends
"""


def test_schematic_core():
    assert corenet.flavour(SCHEMATIC) == corenet.SCHEMATIC


def test_extracted_core():
    assert corenet.flavour(EXTRACTED) == corenet.EXTRACTED


def test_no_core_fails():
    with pytest.raises(ValueError):
        corenet.flavour(".subckt kw_mixer a b\nr1 a b 1k\n.ends\n")


def test_core_with_two_blocks_fails():
    garbled = SCHEMATIC.replace("xenvdet vdd vss if_p if_n bb_out bb_ref vbn_det kw_envdet\n", "")
    with pytest.raises(ValueError):
        corenet.flavour(garbled)


def test_core_with_blocks_and_devices_fails():
    mixed = SCHEMATIC.replace(".ends kw_core", "xm9 a b c d sg13_lv_nmos w=1u l=0.13u\n.ends kw_core")
    with pytest.raises(ValueError):
        corenet.flavour(mixed)


def test_unterminated_core_fails():
    with pytest.raises(ValueError):
        corenet.flavour(EXTRACTED.replace(".ends\n", ""))


def test_net_names():
    assert corenet.net("xrx.xcore", "xifamp.g1p", corenet.EXTRACTED) == "xrx.xcore.xifamp_g1p"
    assert corenet.net("xrx.xcore", "xifamp.xst1.tail", corenet.EXTRACTED) == \
        "xrx.xcore.xifamp_xst1_tail"
    assert corenet.net("xrx.xcore", "xifamp.g1p", corenet.SCHEMATIC) == "xrx.xcore.xifamp.g1p"
    with pytest.raises(ValueError):
        corenet.net("xrx.xcore", "xifamp.g1p", "layout")


def test_first_file_defining_the_core_wins(tmp_path):
    a = tmp_path / "a.spice"
    b = tmp_path / "b.spice"
    empty = tmp_path / "empty.spice"
    a.write_text(SCHEMATIC)
    b.write_text(EXTRACTED)
    empty.write_text(".subckt kw_bias a b\n.ends\n")
    assert corenet.find([str(empty), str(a), str(b)]) == (corenet.SCHEMATIC, str(a))
    assert corenet.find([str(b), str(a)]) == (corenet.EXTRACTED, str(b))
    with pytest.raises(ValueError):
        corenet.find([str(empty), str(tmp_path / "missing.spice")])


def _vectors(kind, d1n=-0.2):
    n = lambda path: f"v({corenet.net('xcore', path, kind)})"  # noqa: E731
    return {
        "frequency": [50e6],
        n("xifamp.g1p"): [0.1],
        n("xifamp.d1p"): [0.2], n("xifamp.d1n"): [d1n],        # 0.4 / 0.1: 12.04 dB
        n("xifamp.g2p"): [0.2], n("xifamp.g2n"): [-0.2],
        n("xifamp.d2p"): [0.8j], n("xifamp.d2n"): [-0.8j],     # 1.6 / 0.4: 12.04 dB
        n("xifamp.g3p"): [0.5], n("xifamp.g3n"): [-0.5],
        "v(if_p)": [1.5], "v(if_n)": [-1.5],                   # 3 / 1: 9.54 dB
        "v(mix)": [0.03],                                      # 3 / 0.03: 40 dB
    }


@pytest.mark.parametrize("kind", [corenet.EXTRACTED, corenet.SCHEMATIC])
def test_stage_gains(kind):
    gains = corenet.stage_gains(_vectors(kind), kind)
    assert gains["g1_db"] == pytest.approx(20 * math.log10(4), abs=1e-9)
    assert gains["g2_db"] == pytest.approx(20 * math.log10(4), abs=1e-9)
    assert gains["g3_db"] == pytest.approx(20 * math.log10(3), abs=1e-9)
    assert gains["gain_50_db"] == pytest.approx(40.0, abs=1e-9)


def test_stage_gain_sign_matters():
    # d1n in phase with d1p (a swapped output) leaves no differential gain
    with pytest.raises(ValueError):
        corenet.stage_gains(_vectors(corenet.EXTRACTED, d1n=0.2), corenet.EXTRACTED)


def test_stage_gains_of_the_other_kind_fail():
    with pytest.raises(ValueError):
        corenet.stage_gains(_vectors(corenet.SCHEMATIC), corenet.EXTRACTED)


def test_cli(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    raw = tmp_path / "if_ac_50.raw"
    write_raw(str(raw), {k: [complex(v[0])] for k, v in _vectors(corenet.EXTRACTED).items()},
              plotname="AC Analysis")
    assert corenet.main(["--stage-gains", str(raw), str(netlist)]) == 0
    out = capsys.readouterr().out
    assert "kw_core_extracted = 1" in out
    assert "g1_db = 12.041" in out
    assert "gain_50_db = 40.000" in out


def test_cli_garbled_raw_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    raw = tmp_path / "bad.raw"
    raw.write_text("Title: nothing\n")
    assert corenet.main(["--stage-gains", str(raw), str(netlist)]) == 1
    assert "corenet failed" in capsys.readouterr().out


def test_cli_without_core_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt kw_bias a b\n.ends\n")
    assert corenet.main([str(netlist)]) == 1
