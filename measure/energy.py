"""Supply energy per bit."""

import numpy as np

from .waves import check_record


def _window_charge(t, current, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def energy_by_supply(t, currents, vdd, start, stop, bits):
    """Energy delivered by each supply over [start, stop], in pJ per bit.

    currents maps each supply source to its current as ngspice reports it,
    negative while the source delivers power. vdd is one voltage for every
    supply or a mapping with the same keys as currents.
    """
    if not currents:
        raise ValueError("no supply currents given")
    t = np.asarray(t, dtype=float)
    start = float(start)
    stop = float(stop)
    bits = int(bits)
    if bits <= 0:
        raise ValueError(f"the bit count must be positive, got {bits}")
    if not start < stop:
        raise ValueError(f"the window must have start < stop, got {start} and {stop}")

    # look up each supply voltage
    if isinstance(vdd, dict):
        if set(vdd) != set(currents):
            raise ValueError(f"supply voltages {sorted(vdd)} do not match currents {sorted(currents)}")
        voltages = {name: float(vdd[name]) for name in currents}
    else:
        voltages = {name: float(vdd) for name in currents}
    if not all(np.isfinite(value) and value > 0 for value in voltages.values()):
        raise ValueError(f"supply voltages must be positive, got {voltages}")

    split = {}
    for name, current in currents.items():
        t_checked, current = check_record(t, current)
        if start < t_checked[0] or stop > t_checked[-1]:
            raise ValueError(
                f"window {start:.4g} to {stop:.4g} s leaves the record "
                f"{t_checked[0]:.4g} to {t_checked[-1]:.4g} s"
            )
        delivered = -_window_charge(t_checked, current, start, stop)
        split[name] = delivered * voltages[name] / bits * 1e12

    # guard against a reversed current sign
    if sum(split.values()) <= 0:
        raise ValueError(
            f"the supplies deliver no net energy ({split}); ngspice reports a "
            "delivering source with negative current"
        )
    return split


def energy_pj_per_bit(t, currents, vdd, start, stop, bits):
    """Energy delivered by all supplies over [start, stop], in pJ per bit."""
    return float(sum(energy_by_supply(t, currents, vdd, start, stop, bits).values()))
