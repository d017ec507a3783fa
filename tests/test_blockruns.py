# ============================================================================
# test_blockruns.py : tables read from the model's block runs
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blockruns  # noqa: E402
from blockruns import RunError  # noqa: E402

SWING = ("swing_1 = 4E-05 0.144932 -0.168149\n"
         "meas line between rows\n"
         "swing_0 = 2E-05 0.072529 -0.0840197\n"
         "swing_2 = 6E-05 0.217075 -0.252504\n")


# Known answers
def test_rows_come_in_index_order():
    rows = blockruns.table(SWING, "swing", "tia", columns=3)
    assert rows == [(2e-05, 0.072529, -0.0840197), (4e-05, 0.144932, -0.168149),
                    (6e-05, 0.217075, -0.252504)]


def test_rows_may_start_past_zero():
    text = "large_4 = 0.03 0.0003\nlarge_5 = 0.04 0.0004\nlarge_6 = 0.05 0.0005\n"
    assert blockruns.table(text, "large", "lnta")[0] == (0.03, 0.0003)


def test_rising_table_passes():
    rows = blockruns.table(SWING, "swing", "tia", columns=3)
    assert blockruns.rising(rows, "tia") is rows


# Missing or garbled rows
@pytest.mark.parametrize("text", [
    "",
    "swing_0 = 2E-05 0.07 -0.08\nswing_1 = 4E-05 0.14 -0.16\n",
    SWING + "swing_4 = 1E-04 0.35 -0.42\n",
    SWING + "swing_3 = 8E-05 0.29\n",
    SWING + "swing_3 = 8E-05 nan -0.33\n",
    SWING + "swing_3 =   \n",
    SWING + "swing_2 = 6E-05 0.217075 -0.252504\n",
])
def test_short_gapped_or_garbled_table_fails(text):
    with pytest.raises(RunError):
        blockruns.table(text, "swing", "tia", columns=3)


@pytest.mark.parametrize("rows", [
    [(0.0, 0.0, 0.0), (2e-05, 0.07, -0.08), (4e-05, 0.14, -0.16)],
    [(2e-05, 0.07, -0.08), (4e-05, 0.14, -0.16), (0.0, 0.0, 0.0)],
    [(2e-05, 0.07, -0.08), (4e-05, 0.14, -0.16), (4e-05, 0.14, -0.16)],
])
def test_table_that_does_not_rise_fails(rows):
    with pytest.raises(RunError, match="rise"):
        blockruns.rising(rows, "tia")


# Deck text
DECK = """title line
.subckt cell d g
.ends cell
.param wrap = 1
.control
op
.endc
.end
"""


def test_parameters_follow_the_defaults_and_skip_ends_lines():
    lines = blockruns.deck_text(DECK, "h.spice", "n.spice", {"wrap": 0}).splitlines()
    assert lines[:3] == ["title line", ".include h.spice", ".include n.spice"]
    assert lines.index(".param wrap = 0") == lines.index(".control") - 1
    assert lines.index(".param wrap = 0") > lines.index(".ends cell")


def test_parameters_go_before_end_without_control():
    lines = blockruns.deck_text("t\nR1 a 0 1\n.end\n", "h", "n", {"x": 2}).splitlines()
    assert lines[-2:] == [".param x = 2", ".end"]
