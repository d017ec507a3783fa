# ============================================================================
# test_step_response.py : step overshoot and settling against known steps
# ============================================================================
import math
from pathlib import Path

import pytest

import step_response
from figures import BenchError, columns

CASES = Path(__file__).resolve().parent / "cases"
STEP_S = 400e-9
END_S = 600e-9


def second_order(height, damping, natural_hz, ripple=0.0, start=380e-9, stop=600e-9, spacing=0.05e-9):
    """A step of height at STEP_S through a second-order low-pass, with LO ripple."""
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    times, values, time = [], [], start
    while time <= stop + 1e-15:
        value = 0.1
        if time > STEP_S:
            elapsed = time - STEP_S
            decay = math.exp(-damping * omega * elapsed)
            value += height * (1 - decay * (math.cos(damped * elapsed) + damping * omega / damped * math.sin(damped * elapsed)))
        value += ripple * math.sin(2 * math.pi * 2.44e9 * time)
        times.append(time)
        values.append(value)
        time += spacing
    return times, values


def rows_of(*signals):
    return [[column[index] for signal in signals for column in signal] for index in range(len(signals[0][0]))]


# Known answers
def test_overshoot_of_a_known_second_order_step():
    # 0.5 damping overshoots by exp(-pi 0.5 / sqrt(0.75)) = 16.3%; 5 ns windows shave a little off the peak
    step, overshoot, _ = step_response.response(*second_order(0.2, 0.5, 20e6), STEP_S, END_S)
    assert step == pytest.approx(0.2, rel=1e-3)
    assert overshoot == pytest.approx(0.163, abs=0.01)


def test_settling_of_a_first_order_like_step():
    # damping 0.99 settles to 2% near 5.8 / (0.99 omega) = 46.6 ns at 20 MHz
    _, overshoot, settle = step_response.response(*second_order(-0.2, 0.99, 20e6), STEP_S, END_S)
    assert overshoot == pytest.approx(0.0, abs=1e-3)
    assert 40e-9 <= settle <= 50e-9


def test_negative_step_keeps_its_sign():
    figures = step_response.step_figures(rows_of(second_order(-0.15, 0.5, 20e6)), ["i"], STEP_S, END_S)
    assert figures["i_step_mv"] == pytest.approx(-150, rel=1e-3)
    assert figures["i_overshoot_pct"] == pytest.approx(16.3, abs=1.0)


def test_end_time_a_rounding_error_short_is_read():
    # the simulator's last point is 600 ns, while 600 * 1e-9 is a hair above it
    times, values = second_order(0.2, 0.7, 20e6, stop=599.9999999999e-9)
    step, _, _ = step_response.response(times, values, STEP_S, 600 * 1e-9)
    assert step == pytest.approx(0.2, rel=1e-3)


def test_lo_ripple_is_averaged_out():
    clean = step_response.response(*second_order(0.2, 0.7, 20e6), STEP_S, END_S)
    rippled = step_response.response(*second_order(0.2, 0.7, 20e6, ripple=0.01), STEP_S, END_S)
    assert rippled[1] == pytest.approx(clean[1], abs=0.005)


def test_worst_of_two_outputs_in_both_orders():
    ringing, calm = second_order(0.2, 0.3, 20e6), second_order(0.2, 0.9, 20e6)
    first = step_response.step_figures(rows_of(ringing, calm), ["i", "q"], STEP_S, END_S)
    second = step_response.step_figures(rows_of(calm, ringing), ["i", "q"], STEP_S, END_S)
    assert first["step_overshoot_pct"] == pytest.approx(first["i_overshoot_pct"])
    assert second["step_overshoot_pct"] == pytest.approx(second["q_overshoot_pct"])
    assert first["step_overshoot_pct"] == pytest.approx(second["step_overshoot_pct"])
    assert first["step_settle_ns"] == pytest.approx(second["step_settle_ns"])
    assert first["step_overshoot_pct"] > 2 * first["q_overshoot_pct"]


# Refusals
def test_no_step_fails():
    with pytest.raises(BenchError, match="no step"):
        step_response.response(*second_order(0.0, 0.5, 20e6), STEP_S, END_S)


def test_short_waveform_fails():
    with pytest.raises(BenchError, match="covers"):
        step_response.response(*second_order(0.2, 0.5, 20e6, stop=500e-9), STEP_S, END_S)


def test_name_count_must_match_the_file():
    with pytest.raises(BenchError, match="names given"):
        step_response.step_figures(rows_of(second_order(0.2, 0.5, 20e6)), ["i", "q"], STEP_S, END_S)


def test_bad_arguments_fail():
    with pytest.raises(BenchError, match="usage"):
        step_response.arguments(["400", "600"])
    with pytest.raises(BenchError, match="not numbers"):
        step_response.arguments(["four", "600", "i"])


def test_garbled_file_fails():
    with pytest.raises(BenchError, match="not a number"):
        columns(CASES / "iq_garbled.txt", 2)


def test_script_without_run_folder_fails(monkeypatch):
    monkeypatch.setattr("sys.argv", ["step_response.py", "400", "600", "i", "q"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        step_response.figures()
