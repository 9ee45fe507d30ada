"""CTLE zero and pole fit."""

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ctle_fit", ROOT / "benches" / "ctle_fit.py")
ctle_fit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctle_fit)


def write_vectors(path, frequency, vectors):
    names = " ".join(f"{name} {name}" for name in vectors)
    with open(path, "w") as handle:
        handle.write(f" frequency {names}\n")
        for k, f in enumerate(frequency):
            parts = [f] + [part for value in vectors.values() for part in (value[k].real, value[k].imag)]
            handle.write(" ".join(f"{part:.10e}" for part in parts) + "\n")


def write_bench(directory, zero_hz, degen_hz, out_hz, gain=0.8, load_ohm=870.0):
    frequency = np.logspace(6, np.log10(20e9), 174)
    s = 2j * np.pi * frequency
    gate = np.full(frequency.shape, 0.25 + 0j)
    impedance = load_ohm / (1 + s / (2 * np.pi * out_hz))
    transconductance = gain / load_ohm * (1 + s / (2 * np.pi * zero_hz)) / (1 + s / (2 * np.pi * degen_hz))
    write_vectors(directory / "ctle_ac.dat", frequency, {"vg": gate, "vo": gate * transconductance * impedance})
    write_vectors(directory / "ctle_zout.dat", frequency, {"zo": impedance})
    return directory


def figures_of(directory):
    return ctle_fit.fit_ctle(*ctle_fit.read_bench(str(directory)))


def test_known_zero_and_poles(tmp_path):
    print("fitting zero 330 MHz, degeneration pole 2.1 GHz, output pole 2.5 GHz")
    figures = figures_of(write_bench(tmp_path, 330e6, 2.1e9, 2.5e9))
    assert figures["zero_top_mhz"] == pytest.approx(330, rel=0.03)
    assert figures["pole_degen_ghz"] == pytest.approx(2.1, rel=0.03)
    assert figures["pole_out_ghz"] == pytest.approx(2.5, rel=0.03)


def test_swapped_poles_are_told_apart(tmp_path):
    print("fitting zero 330 MHz, degeneration pole 2.5 GHz, output pole 2.1 GHz")
    figures = figures_of(write_bench(tmp_path, 330e6, 2.5e9, 2.1e9))
    assert figures["pole_degen_ghz"] == pytest.approx(2.5, rel=0.03)
    assert figures["pole_out_ghz"] == pytest.approx(2.1, rel=0.03)


def test_factor_of_two_is_seen(tmp_path):
    print("fitting zero 660 MHz, degeneration pole 4.2 GHz, output pole 1.25 GHz")
    figures = figures_of(write_bench(tmp_path, 660e6, 4.2e9, 1.25e9))
    assert figures["zero_top_mhz"] == pytest.approx(660, rel=0.03)
    assert figures["pole_degen_ghz"] == pytest.approx(4.2, rel=0.03)
    assert figures["pole_out_ghz"] == pytest.approx(1.25, rel=0.03)


def test_main_prints_figures(tmp_path, capsys):
    print("running the script on a known response")
    write_bench(tmp_path, 330e6, 2.1e9, 2.5e9)
    assert ctle_fit.main(["ctle_fit.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["zero_top_mhz"]) == pytest.approx(330, rel=0.03)
    assert float(printed["pole_degen_ghz"]) == pytest.approx(2.1, rel=0.03)
    assert float(printed["pole_out_ghz"]) == pytest.approx(2.5, rel=0.03)


def test_missing_response_fails(tmp_path):
    print("running the script without the response file")
    write_bench(tmp_path, 330e6, 2.1e9, 2.5e9)
    (tmp_path / "ctle_ac.dat").unlink()
    assert ctle_fit.main(["ctle_fit.py", str(tmp_path)]) == 1


def test_missing_impedance_fails(tmp_path):
    print("running the script without the output impedance file")
    write_bench(tmp_path, 330e6, 2.1e9, 2.5e9)
    (tmp_path / "ctle_zout.dat").unlink()
    assert ctle_fit.main(["ctle_fit.py", str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    print("running the script on a response with a garbled line")
    write_bench(tmp_path, 330e6, 2.1e9, 2.5e9)
    path = tmp_path / "ctle_ac.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    assert ctle_fit.main(["ctle_fit.py", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    print("running the script on a response without the output column")
    write_bench(tmp_path, 330e6, 2.1e9, 2.5e9)
    path = tmp_path / "ctle_ac.dat"
    lines = [" ".join(line.split()[:3]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    assert ctle_fit.main(["ctle_fit.py", str(tmp_path)]) == 1


def test_truncated_response_fails(tmp_path):
    print("running the script on a truncated response")
    write_bench(tmp_path, 330e6, 2.1e9, 2.5e9)
    path = tmp_path / "ctle_zout.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:6]) + "\n")
    assert ctle_fit.main(["ctle_fit.py", str(tmp_path)]) == 1


def test_response_that_is_not_one_zero_two_poles_fails(tmp_path):
    print("running the script on a response with a second zero")
    write_bench(tmp_path, 330e6, 2.1e9, 2.5e9)
    frequency, response = ctle_fit.read_table(str(tmp_path / "ctle_ac.dat"), ("vg", "vo"))
    s = 2j * np.pi * frequency
    response["vo"] = response["vo"] * (1 + s / (2 * np.pi * 150e6))
    write_vectors(tmp_path / "ctle_ac.dat", frequency, response)
    assert ctle_fit.main(["ctle_fit.py", str(tmp_path)]) == 1
