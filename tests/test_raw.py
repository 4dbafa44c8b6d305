import numpy as np
import pytest

from meas.raw import read_raw, read_raw_plots
from tests.rawwriter import write_raw


def _sine(points=500):
    time = np.linspace(0, 1e-6, points)
    return {"time": time, "v(a)": np.sin(2 * np.pi * 3e6 * time), "v(b)": 0.5 * time / 1e-6}


@pytest.mark.parametrize("binary", [True, False])
def test_reads_known_vectors(tmp_path, binary):
    vectors = _sine()
    path = write_raw(tmp_path / "t.raw", vectors, binary=binary)
    read = read_raw(str(path))
    assert list(read) == ["time", "v(a)", "v(b)"]
    assert np.allclose(read["v(a)"], vectors["v(a)"])
    assert read["v(b)"][-1] == pytest.approx(0.5)
    assert read["v(b)"][0] == pytest.approx(0.0)


def test_reads_complex_ac(tmp_path):
    frequency = np.logspace(6, 8, 21)
    gain = 10.0 / (1 + 1j * frequency / 4e8)
    path = write_raw(tmp_path / "ac.raw", {"frequency": frequency + 0j, "v(out)": gain},
                     plotname="AC Analysis")
    read = read_raw(str(path))
    assert read["frequency"].dtype.kind == "f"
    assert abs(read["v(out)"][0]) == pytest.approx(10.0, rel=1e-3)
    assert np.angle(read["v(out)"][-1]) < 0


def test_two_plots(tmp_path):
    first = write_raw(tmp_path / "a.raw", _sine(10)).read_bytes()
    second = write_raw(tmp_path / "b.raw", {"time": np.arange(4.0), "v(x)": np.ones(4)}).read_bytes()
    (tmp_path / "ab.raw").write_bytes(first + second)
    plots = read_raw_plots(str(tmp_path / "ab.raw"))
    assert len(plots) == 2
    assert list(plots[1][1]) == ["time", "v(x)"]


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file_fails(tmp_path, binary):
    path = write_raw(tmp_path / "t.raw", _sine(), binary=binary, truncate_bytes=40 if binary else 400)
    with pytest.raises(ValueError):
        read_raw(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_raw(str(tmp_path / "none.raw"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "g.raw"
    path.write_text("Title: x\nPlotname: y\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                    "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0.0\n\tabc\n1\t1\n\t2\n2\t3\n\t4\n")
    with pytest.raises(ValueError):
        read_raw(str(path))
