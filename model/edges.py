# ============================================================================
# edges.py : curvature of the gate edges at a switch's crossing
# ============================================================================
"""Reads the gate waveforms that switch_probe writes and gives, for one gate
and one crossing level, f_LO times the sum over its edges of
(d|slope|/dV) / slope^2, the weight that the IM2 term puts on a threshold."""

import numpy as np

F_LO = 2.44e9
FIT_S = 3e-12
INTEGRATE = getattr(np, "trapezoid", None) or getattr(np, "trapz")


def load(path):
    """Columns of gates.txt: time and gate_p, gate_n, rfp, rfn, VG, bbn. Each
    gate is shifted so that it averages to VG over its whole periods, as it
    does once its coupling has settled."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] != 12 or len(data) < 100:
        raise ValueError(f"{path}: expected 12 columns and 100 rows or more")
    time = data[:, 0]
    periods = np.floor((time[-1] - time[0]) * F_LO + 1e-6)
    if periods < 1:
        raise ValueError(f"{path}: under one LO period")
    whole = time <= time[0] + periods / F_LO
    gates = {}
    for name, column in (("gate_p", 1), ("gate_n", 3)):
        mean = INTEGRATE(data[whole, column], time[whole]) / (periods / F_LO)
        gates[name] = data[:, column] + np.mean(data[whole, 9]) - mean
    return {"time": time, "gate_p": gates["gate_p"], "gate_n": gates["gate_n"],
            "rfp": data[:, 5], "rfn": data[:, 7], "bbn": data[:, 11]}


def crossings(time, wave, level):
    """Times of every crossing of level, rising and falling apart."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times[above[index + 1]], times[~above[index + 1]]


def edge_curvature(time, wave, level, rising):
    """(d|slope|/dV)/slope^2 at level for every edge of one direction. With
    v' and v'' the time derivatives at the crossing, that weight is
    v''/|v'|^3 on either edge; both come from a quadratic fit of v against
    time over FIT_S either side of the crossing."""
    rises, falls = crossings(time, wave, level)
    values = []
    for centre in (rises if rising else falls):
        window = np.abs(time - centre) <= FIT_S
        if window.sum() < 5:
            continue
        fit = np.polyfit(time[window] - centre, wave[window], 2)
        second, first = 2 * fit[0], fit[1]
        values.append(second / abs(first) ** 3)
    if not values:
        raise ValueError(f"gate never crosses {level:.3f} V")
    return np.array(values)


def curvature(time, wave, level):
    """f_LO times the sum over one period's edges of (d|s|/dV)/s^2."""
    return F_LO * (np.mean(edge_curvature(time, wave, level, True)) +
                   np.mean(edge_curvature(time, wave, level, False)))
