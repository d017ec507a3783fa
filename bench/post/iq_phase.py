# ============================================================================
# iq_phase.py : phase between the I and Q baseband outputs
# ============================================================================
"""Least-squares fit of the I and Q outputs at the IF, over the settled window.

The iq deck writes iq.txt (time, I, time, Q) in its run folder. Each output is
fitted with a cosine and sine at the IF plus an offset and a linear drift. The
figure is the phase of Q less the phase of I, wrapped to (-180, 180] degrees:
for a tone above the LO, Q leads I by 90 degrees.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import BenchError, columns, main, run_folder  # noqa: E402

IF_HZ = 4e6
START_S = 200e-9
LEAST_AMPLITUDE_V = 1e-4
LEAST_CYCLES = 1.0


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting for a small dense system."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise BenchError("the fit is singular: the window is too short or holds too few points")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    answer = [0.0] * size
    for row in reversed(range(size)):
        answer[row] = (rows[row][size] - sum(rows[row][index] * answer[index] for index in range(row + 1, size))) / rows[row][row]
    return answer


def fit(times, values, frequency):
    """Amplitude and phase (radians) of values ~ A cos(2 pi f t + phase) + offset + drift t."""
    omega = 2 * math.pi * frequency
    middle = 0.5 * (times[0] + times[-1])
    basis = [[math.cos(omega * t), -math.sin(omega * t), 1.0, t - middle] for t in times]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(4)] for i in range(4)]
    right = [sum(row[i] * value for row, value in zip(basis, values)) for i in range(4)]
    cosine, sine, _, _ = solve(normal, right)
    return math.hypot(cosine, sine), math.atan2(sine, cosine)


def phase_between(rows, frequency=IF_HZ, start=START_S):
    kept = [row for row in rows if row[0] >= start]
    if len(kept) < 16:
        raise BenchError(f"only {len(kept)} points after {start * 1e9:g} ns")
    if any(abs(row[0] - row[2]) > 1e-15 for row in kept):
        raise BenchError("the I and Q columns are not on one time axis")
    times = [row[0] for row in kept]
    if (times[-1] - times[0]) * frequency < LEAST_CYCLES:
        raise BenchError(f"the window holds less than {LEAST_CYCLES:g} cycle of the IF")
    amplitude_i, phase_i = fit(times, [row[1] for row in kept], frequency)
    amplitude_q, phase_q = fit(times, [row[3] for row in kept], frequency)
    if min(amplitude_i, amplitude_q) < LEAST_AMPLITUDE_V:
        raise BenchError(f"no IF tone: I {amplitude_i * 1e3:.3g} mV, Q {amplitude_q * 1e3:.3g} mV")
    degrees = math.degrees(phase_q - phase_i)
    degrees = (degrees + 180.0) % 360.0 - 180.0
    if degrees == -180.0:
        degrees = 180.0
    return {"phase_deg": degrees, "i_amplitude_mv": amplitude_i * 1e3, "q_amplitude_mv": amplitude_q * 1e3}


def figures():
    return phase_between(columns(run_folder() / "iq.txt", 2))


if __name__ == "__main__":
    main(figures)
