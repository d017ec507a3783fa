# ============================================================================
# test_iq_phase.py : I/Q phase fit against known signals
# ============================================================================
import math
from pathlib import Path

import pytest

import iq_phase
from figures import BenchError, columns

CASES = Path(__file__).resolve().parent / "cases"


def signal(phase_i_deg, phase_q_deg, amplitude=0.05, offset=0.0, drift=0.0, ripple=0.0, stop=600e-9, step=0.5e-9):
    rows, time = [], 0.0
    omega = 2 * math.pi * iq_phase.IF_HZ
    while time <= stop:
        wobble = ripple * math.sin(2 * math.pi * 2.44e9 * time)
        value_i = amplitude * math.cos(omega * time + math.radians(phase_i_deg)) + offset + drift * time + wobble
        value_q = 0.7 * amplitude * math.cos(omega * time + math.radians(phase_q_deg)) - offset + wobble
        rows.append([time, value_i, time, value_q])
        time += step
    return rows


# Known answers
def test_quadrature_q_leads():
    assert iq_phase.phase_between(signal(10, 100))["phase_deg"] == pytest.approx(90, abs=0.05)


def test_quadrature_q_lags_gives_negative():
    assert iq_phase.phase_between(signal(100, 10))["phase_deg"] == pytest.approx(-90, abs=0.05)


def test_off_quadrature_is_seen():
    assert iq_phase.phase_between(signal(0, 84))["phase_deg"] == pytest.approx(84, abs=0.05)


def test_offset_drift_and_lo_ripple_are_rejected():
    figures = iq_phase.phase_between(signal(-30, 60, offset=0.02, drift=2e4, ripple=0.01))
    assert figures["phase_deg"] == pytest.approx(90, abs=0.3)
    assert figures["i_amplitude_mv"] == pytest.approx(50, rel=0.01)
    assert figures["q_amplitude_mv"] == pytest.approx(35, rel=0.01)


def test_wraps_across_180():
    assert iq_phase.phase_between(signal(-170, 100))["phase_deg"] == pytest.approx(-90, abs=0.05)


def test_amplitude_is_not_doubled():
    assert iq_phase.phase_between(signal(0, 90, amplitude=0.01))["i_amplitude_mv"] == pytest.approx(10, rel=0.005)


# Refusals
def test_no_tone_fails():
    with pytest.raises(BenchError, match="no IF tone"):
        iq_phase.phase_between(signal(0, 90, amplitude=0.0, offset=0.3))


def test_short_window_fails():
    with pytest.raises(BenchError):
        iq_phase.phase_between(signal(0, 90, stop=300e-9))


def test_garbled_file_fails():
    with pytest.raises(BenchError, match="not a number"):
        columns(CASES / "iq_garbled.txt", 2)


def test_wrong_column_count_fails():
    with pytest.raises(BenchError, match="columns"):
        columns(CASES / "iq_three_columns.txt", 2)


def test_missing_file_fails():
    with pytest.raises(BenchError, match="missing"):
        columns(CASES / "no_such_file.txt", 2)


def test_script_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        iq_phase.figures()
