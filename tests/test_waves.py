"""Waveform table and crossing tests."""

import numpy as np
import pytest

from measure.waves import crossings, read_table, sample

# Header and rows laid out as ngspice wrdata writes them with wr_vecnames and wr_singlescale
WRDATA = (
    " time              v(xlane.m)        v(in)             i(vdd_tx)        \n"
    " 0.0000000000e+00  0.0000000000e+00  0.0000000000e+00 -1.8000000000e-03 \n"
    " 1.0000000000e-12  2.5000000000e-01  1.0000000000e+00 -1.9000000000e-03 \n"
    " 2.0000000000e-12  5.0000000000e-01  1.0000000000e+00 -2.0000000000e-03 \n"
)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_read_table_columns(tmp_path):
    table = read_table(write(tmp_path, WRDATA))
    assert list(table) == ["time", "v(xlane.m)", "v(in)", "i(vdd_tx)"]
    assert np.allclose(table["time"], [0.0, 1e-12, 2e-12])
    assert np.allclose(table["v(xlane.m)"], [0.0, 0.25, 0.5])
    assert np.allclose(table["i(vdd_tx)"], [-1.8e-3, -1.9e-3, -2.0e-3])


def test_read_table_case_insensitive_lookup(tmp_path):
    table = read_table(write(tmp_path, WRDATA.replace("v(in)", "V(In)")))
    assert "v(in)" in table
    assert np.allclose(table["v(in)"], [0.0, 1.0, 1.0])
    assert np.allclose(table["V(IN)"], [0.0, 1.0, 1.0])
    with pytest.raises(KeyError):
        table["v(out)"]


def test_read_table_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    WRDATA.split("\n", 1)[1],
    WRDATA.replace(" time ", " v(t) "),
    WRDATA.replace("5.0000000000e-01", "5.00000000x0e-01"),
    WRDATA.replace(" 2.0000000000e-12  5.0000000000e-01", " 2.0000000000e-12 "),
    WRDATA.replace("-2.0000000000e-03 ", "-2.0000000000e-03  7.0 "),
    WRDATA.replace("2.0000000000e-12", "1.0000000000e-12"),
    WRDATA.replace("2.0000000000e-12", "0.5000000000e-12"),
    WRDATA.replace("2.5000000000e-01", "nan"),
    WRDATA.replace("v(in) ", "v(xlane.m) "),
    WRDATA.replace("v(in) ", "time  "),
    "".join(WRDATA.splitlines(True)[:1]),
    "".join(WRDATA.splitlines(True)[:2]),
])
def test_read_table_rejects_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        read_table(write(tmp_path, text))


def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert np.allclose(crossings(t, v, 0.25, "rise"), [0.25])
    assert np.allclose(crossings(t, v, 0.25, "fall"), [2.75])
    assert np.allclose(crossings(t, v, 0.25, "both"), [0.25, 2.75])


def test_crossings_interpolates_unequal_steps():
    t = np.array([0.0, 1.0, 5.0])
    v = np.array([2.0, 1.0, -1.0])
    assert np.allclose(crossings(t, v, 0.0, "fall"), [3.0])
    assert crossings(t, v, 0.0, "rise").size == 0


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert np.allclose(crossings(t, v, 0.0, "rise"), [1.0])
    assert np.allclose(crossings(t, v, 0.0, "fall"), [3.0])


def test_crossings_rejects_bad_input():
    t = np.arange(4.0)
    v = np.zeros(4)
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, "up")
    with pytest.raises(ValueError):
        crossings(t, v[:3], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings(t[::-1], v, 0.5, "rise")
    with pytest.raises(ValueError):
        crossings(t, np.array([0.0, np.nan, 0.0, 0.0]), 0.5, "rise")


def test_sample_interpolates():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert sample(t, v, 0.5) == pytest.approx(1.0)
    assert np.allclose(sample(t, v, [1.0, 2.0, 3.0]), [2.0, 0.0, -2.0])


@pytest.mark.parametrize("times", [[-0.1], [3.1], [1.0, 4.0], [np.nan]])
def test_sample_rejects_times_outside_record(times):
    with pytest.raises(ValueError):
        sample([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], times)
