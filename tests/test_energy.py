"""Supply energy tests."""

import numpy as np
import pytest

from measure.energy import energy_by_supply, energy_pj_per_bit

T = np.linspace(0.0, 200e-9, 2001)
CURRENTS = {
    "i(vdd_tx)": np.full(T.size, -10e-3),
    "i(vdd_rx)": -20e-3 * T / T[-1],
    "i(vdd_ck)": np.where(T < 100e-9, -4e-3, 0.0),
}


def test_constant_current():
    energy = energy_pj_per_bit(T, {"i(vdd_tx)": CURRENTS["i(vdd_tx)"]}, 1.8, 50e-9, 150e-9, 254)
    assert energy == pytest.approx(10e-3 * 1.8 * 100e-9 / 254 * 1e12, rel=1e-9)


def test_split_per_supply_off_grid_window():
    start, stop = 20.05e-9, 120.03e-9
    split = energy_by_supply(T, CURRENTS, 1.8, start, stop, 254)
    ramp_charge = 20e-3 / T[-1] * (stop**2 - start**2) / 2
    clock_charge = 4e-3 * (100e-9 - start)
    assert split["i(vdd_tx)"] == pytest.approx(10e-3 * (stop - start) * 1.8 / 254 * 1e12, rel=1e-9)
    assert split["i(vdd_rx)"] == pytest.approx(ramp_charge * 1.8 / 254 * 1e12, rel=1e-9)
    assert split["i(vdd_ck)"] == pytest.approx(clock_charge * 1.8 / 254 * 1e12, rel=2e-3)
    total = energy_pj_per_bit(T, CURRENTS, 1.8, start, stop, 254)
    assert total == pytest.approx(sum(split.values()), rel=1e-12)


def test_supply_voltage_per_source():
    voltages = {"i(vdd_tx)": 1.89, "i(vdd_rx)": 1.71, "i(vdd_ck)": 1.8}
    split = energy_by_supply(T, CURRENTS, voltages, 0.0, 100e-9, 100)
    assert split["i(vdd_tx)"] == pytest.approx(10e-3 * 100e-9 * 1.89 / 100 * 1e12, rel=1e-9)
    assert split["i(vdd_ck)"] == pytest.approx(4e-3 * 100e-9 * 1.8 / 100 * 1e12, rel=2e-3)


def test_absorbing_supply_subtracts():
    currents = {"a": np.full(T.size, -10e-3), "b": np.full(T.size, 4e-3)}
    split = energy_by_supply(T, currents, 1.0, 0.0, 100e-9, 1)
    assert split["a"] == pytest.approx(1000.0, rel=1e-9)
    assert split["b"] == pytest.approx(-400.0, rel=1e-9)
    assert energy_pj_per_bit(T, currents, 1.0, 0.0, 100e-9, 1) == pytest.approx(600.0, rel=1e-9)


def test_reversed_current_sign_raises():
    reversed_currents = {name: -current for name, current in CURRENTS.items()}
    with pytest.raises(ValueError):
        energy_pj_per_bit(T, reversed_currents, 1.8, 0.0, 100e-9, 254)


@pytest.mark.parametrize("arguments", [
    dict(currents={}),
    dict(bits=0),
    dict(bits=-254),
    dict(start=-1e-9),
    dict(stop=201e-9),
    dict(start=100e-9, stop=100e-9),
    dict(start=120e-9, stop=100e-9),
    dict(currents={"i(vdd_tx)": np.full(T.size - 1, -1e-3)}),
    dict(currents={"i(vdd_tx)": np.full(T.size, np.nan)}),
    dict(vdd=0.0),
    dict(vdd={"i(vdd_tx)": 1.8}),
])
def test_garbled_input_raises(arguments):
    call = dict(t=T, currents=CURRENTS, vdd=1.8, start=0.0, stop=100e-9, bits=254)
    call.update(arguments)
    with pytest.raises(ValueError):
        energy_pj_per_bit(**call)
