# ============================================================================
# test_mismatch_scope.py : spreads of the mismatch scope check
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import mismatch_scope  # noqa: E402
from blockruns import RunError  # noqa: E402

DRAWN = [4.0e-6, 2.7e-6, 2.3e-6, 2.6e-6]


def test_wrapper_that_reaches_the_cards_holds():
    figures = mismatch_scope.scope_figures(DRAWN, [4.0e-6, 2.75e-6, 2.75e-6, 2.6e-6])
    assert figures["drawn_pair_ppm"] == pytest.approx(1e6 * 0.4 / 2.7)
    assert figures["wrapped_pair_ppm"] == 0.0
    assert figures["scope_holds"] == 1


def test_wrapper_that_misses_the_cards_fails():
    assert mismatch_scope.scope_figures(DRAWN, DRAWN)["scope_holds"] == 0


def test_moved_draws_of_other_devices_fail():
    figures = mismatch_scope.scope_figures(DRAWN, [4.1e-6, 2.75e-6, 2.75e-6, 2.6e-6])
    assert figures["kept_draw_ppm"] == pytest.approx(25000.0)
    assert figures["scope_holds"] == 0


def test_missing_current_fails():
    with pytest.raises(RunError):
        mismatch_scope.currents("current_1 = 1e-6\ncurrent_2 = 1e-6\n", "scope")


def test_dead_device_fails():
    with pytest.raises(RunError):
        mismatch_scope.scope_figures(DRAWN, [4.0e-6, 0.0, 2.75e-6, 2.6e-6])
