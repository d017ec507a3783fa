# ============================================================================
# step_response.py : overshoot and settling of a stepped output
# ============================================================================
"""Overshoot and settling of one or more outputs after a step.

The deck writes step.txt in its run folder, a (time, value) pair for each
output. Each output is averaged over 5 ns windows, which removes the LO
ripple, and compared with its final level, the average over the last 10 ns.
The step is the final level less the average over the 10 ns before the step.
Overshoot is the furthest a window goes past the final level, in percent of
the step. Settling is the time from the step to the end of the last window
that lies outside 2% of the step.

    python3 step_response.py STEP_NS END_NS NAME [NAME ...]

prints NAME_step_mv, NAME_overshoot_pct and NAME_settle_ns for each output,
and the worst of them as step_overshoot_pct and step_settle_ns.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import BenchError, columns, main, run_folder  # noqa: E402

WINDOW_S = 5e-9
LEVEL_S = 10e-9
BAND = 0.02
LEAST_STEP_V = 1e-4
EDGE_S = 1e-12


def average(times, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if times[0] > start + EDGE_S or times[-1] < stop - EDGE_S:
        raise BenchError(f"the waveform covers {times[0] * 1e9:.4g} to {times[-1] * 1e9:.4g} ns, "
                         f"not {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    area = 0.0
    for index in range(1, len(times)):
        left, right = times[index - 1], times[index]
        if right <= start or left >= stop or right <= left:
            continue
        slope = (values[index] - values[index - 1]) / (right - left)
        low, high = max(left, start), min(right, stop)
        value_low = values[index - 1] + slope * (low - left)
        value_high = values[index - 1] + slope * (high - left)
        area += 0.5 * (value_low + value_high) * (high - low)
    covered = min(stop, times[-1]) - max(start, times[0])
    return area / covered


def response(times, values, step_s, end_s):
    """Step (V), overshoot (share of the step) and settling time (s) of one output."""
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("the time axis runs backwards")
    if end_s - step_s < 2 * LEVEL_S:
        raise BenchError("the window after the step is too short")
    before = average(times, values, step_s - LEVEL_S, step_s)
    final = average(times, values, end_s - LEVEL_S, end_s)
    step = final - before
    if abs(step) < LEAST_STEP_V:
        raise BenchError(f"no step: {step * 1e3:.3g} mV")
    overshoot, settle = 0.0, 0.0
    count = int(round((end_s - step_s) / WINDOW_S))
    for index in range(count):
        start = step_s + index * WINDOW_S
        error = (average(times, values, start, start + WINDOW_S) - final) / step
        overshoot = max(overshoot, error)
        if abs(error) > BAND:
            settle = (index + 1) * WINDOW_S
    return step, overshoot, settle


def step_figures(rows, names, step_s, end_s):
    if len(rows[0]) != 2 * len(names):
        raise BenchError(f"{len(rows[0]) // 2} outputs in the file, {len(names)} names given")
    found = {}
    worst_overshoot, worst_settle = 0.0, 0.0
    for index, name in enumerate(names):
        times = [row[2 * index] for row in rows]
        values = [row[2 * index + 1] for row in rows]
        step, overshoot, settle = response(times, values, step_s, end_s)
        found[f"{name}_step_mv"] = step * 1e3
        found[f"{name}_overshoot_pct"] = overshoot * 100
        found[f"{name}_settle_ns"] = settle * 1e9
        worst_overshoot = max(worst_overshoot, overshoot)
        worst_settle = max(worst_settle, settle)
    found["step_overshoot_pct"] = worst_overshoot * 100
    found["step_settle_ns"] = worst_settle * 1e9
    return found


def arguments(words):
    if len(words) < 3:
        raise BenchError("usage: step_response.py STEP_NS END_NS NAME [NAME ...]")
    try:
        step_s, end_s = float(words[0]) * 1e-9, float(words[1]) * 1e-9
    except ValueError:
        raise BenchError(f"step and end times are not numbers: {words[0]} {words[1]}") from None
    return step_s, end_s, words[2:]


def figures():
    step_s, end_s, names = arguments(sys.argv[1:])
    rows = columns(run_folder() / "step.txt", len(names))
    return step_figures(rows, names, step_s, end_s)


if __name__ == "__main__":
    main(figures)
