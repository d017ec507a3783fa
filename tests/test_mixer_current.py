# ============================================================================
# test_mixer_current.py : the held line from the mixers' current changes
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import mixer_current  # noqa: E402
from blockruns import RunError  # noqa: E402


def changes(low_a, high_a):
    return {0: {"differential_a": low_a, "common_a": -13e-6},
            63: {"differential_a": high_a, "common_a": -12e-6}}


def test_line_from_current_changes():
    figures = mixer_current.line_figures(changes(-0.2e-6, 0.1e-6), 5000.0)
    assert figures["held_dc_code0_uv"] == pytest.approx(-1000.0)
    assert figures["held_dc_code63_uv"] == pytest.approx(500.0)
    assert figures["held_step_uv"] == pytest.approx(1500.0 / 63.0)
    assert figures["held_null_code"] == pytest.approx(42.0)
    assert figures["cm_change_code0_ua"] == pytest.approx(-13.0)


def test_missing_code_is_an_error():
    with pytest.raises(RunError, match="code 63"):
        mixer_current.line_figures({0: changes(1e-7, 2e-7)[0]}, 5000.0)


def test_flat_line_is_an_error():
    with pytest.raises(RunError, match="same at codes 0 and 63"):
        mixer_current.line_figures(changes(1e-7, 1e-7), 5000.0)


def test_transimpedance_must_be_positive():
    with pytest.raises(RunError, match="not positive"):
        mixer_current.line_figures(changes(-1e-7, 1e-7), 0.0)
