# ============================================================================
# test_im2_check.py : model against chain at codes 0 and 63
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import im2_check  # noqa: E402
from blockruns import RunError  # noqa: E402


def chain(dc0_uv, dc63_uv, agreement0_uv=0.5, agreement63_uv=-1.0):
    return {0: {"dc_change_uv": dc0_uv, "window_agreement_uv": agreement0_uv},
            63: {"dc_change_uv": dc63_uv, "window_agreement_uv": agreement63_uv}}


# Known answer: a 20 uV chain step, the model 100 uV off at code 0 and 250 at 63
def test_errors_and_agreement_against_the_chains_own_step():
    rows = im2_check.figures({0: -700.0, 63: 910.0}, chain(-600.0, 660.0))
    assert rows[0] == ("chain_step_uv", pytest.approx(20.0))
    errors = [value for name, value in rows if name == "error_uv"]
    agreements = [value for name, value in rows if name == "window_agreement_pct"]
    assert errors == [pytest.approx(100.0), pytest.approx(250.0)]
    assert agreements == [pytest.approx(2.5), pytest.approx(5.0)]


def test_every_code_prints_each_judged_figure_once():
    names = [name for name, _ in im2_check.figures({0: -1.0, 63: 1.0}, chain(-600.0, 660.0))]
    assert names.count("error_uv") == 2
    assert names.count("window_agreement_pct") == 2


# Garbled input: a chain that does not move with the code, or a missing code
def test_flat_chain_fails():
    with pytest.raises(RunError):
        im2_check.figures({0: -1.0, 63: 1.0}, chain(100.0, 100.0))


def test_missing_code_fails():
    runs = chain(-600.0, 660.0)
    del runs[63]
    with pytest.raises(RunError, match="chain code 63"):
        im2_check.figures({0: -1.0, 63: 1.0}, runs)


def test_missing_model_code_fails():
    with pytest.raises(RunError, match="model code 0"):
        im2_check.figures({63: 1.0}, chain(-600.0, 660.0))
