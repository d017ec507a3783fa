# ============================================================================
# test_chain_lines.py : one chip's settled line from its two codes
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import chain_lines  # noqa: E402
from blockruns import RunError  # noqa: E402

MODEL = {"searched_code": 30, "step_uv": 45.0, "dc_code0_uv": -1300.0, "iip2_1uv_dbm": 140.0}


def run(dc_uv, agreement_uv=0.1):
    return {"dc_change_uv": dc_uv, "window_agreement_uv": agreement_uv}


def chain(dc0_uv, dc63_uv, **windows):
    return {0: run(dc0_uv, **windows), 63: run(dc63_uv)}


# Known answers
def test_step_null_and_range():
    figures = chain_lines.lines(chain(-1000.0, 1520.0), MODEL, 0.0)
    assert figures["chain_step_uv"] == pytest.approx(40.0)
    assert figures["chain_null_code"] == pytest.approx(25.0)
    assert figures["null_inside_codes"] == pytest.approx(25.0)
    assert figures["model_null_code"] == pytest.approx(1300.0 / 45.0)


def test_null_near_the_top_counts_from_63():
    figures = chain_lines.lines(chain(-2400.0, 120.0), MODEL, 0.0)
    assert figures["chain_null_code"] == pytest.approx(60.0)
    assert figures["null_inside_codes"] == pytest.approx(3.0)


def test_range_counts_from_codes_4_and_59_less_the_window_margin():
    # null 25, step 40 uV, code 0's windows 8 uV apart (0.2 code)
    figures = chain_lines.lines(chain(-1000.0, 1520.0, agreement_uv=8.0), MODEL, 0.0)
    assert figures["window_margin_codes"] == pytest.approx(0.2)
    assert figures["range_inside_codes"] == pytest.approx(21.0 - 0.2)
    assert figures["null_from_mid_codes"] == pytest.approx(-6.5)


def test_range_near_the_top_and_outside():
    assert chain_lines.lines(chain(-2400.0, 120.0), MODEL, 0.0)["range_inside_codes"] == pytest.approx(-1.0 - 0.0025)
    figures = chain_lines.lines(chain(80.0, 2600.0), MODEL, 0.0)
    assert figures["range_inside_codes"] == pytest.approx(-6.0 - 0.0025)


def test_a_corner_without_a_recorded_margin_fails():
    with pytest.raises(RunError, match="nokit_cold"):
        chain_lines.corner_margin("nokit_cold")


def test_null_outside_the_range_is_negative():
    figures = chain_lines.lines(chain(80.0, 2600.0), MODEL, 0.0)
    assert figures["null_inside_codes"] == pytest.approx(-2.0)
    assert figures["sign_search_code"] == 0


def test_search_lands_on_the_last_code_not_above_the_null():
    assert chain_lines.sign_search(-1000.0, 40.0, 0.0) == 25
    assert chain_lines.sign_search(-1010.0, 40.0, 0.0) == 25
    assert chain_lines.sign_search(-990.0, 40.0, 0.0) == 24


def test_detector_offset_moves_the_decision_by_its_sign():
    assert chain_lines.sign_search(-1000.0, 40.0, 5.0) == 24
    assert chain_lines.sign_search(-1000.0, 40.0, -45.0) == 26


def test_iip2_falls_6_db_for_twice_the_dc():
    assert chain_lines.iip2_dbm(140.0, 100.0) == pytest.approx(100.0)
    assert chain_lines.iip2_dbm(140.0, -200.0) == pytest.approx(100.0 - 20.0 * math.log10(2.0))
    assert chain_lines.iip2_dbm(140.0, 0.0) == math.inf


def test_iip2_at_the_three_codes():
    figures = chain_lines.lines(chain(-1000.0, 1520.0), MODEL, 5.0)
    assert figures["sign_search_code"] == 24
    assert figures["chain_iip2_searched_dbm"] == pytest.approx(140.0 - 20.0 * math.log10(40.0))
    assert figures["chain_iip2_mid_dbm"] == pytest.approx(140.0 - 20.0 * math.log10(280.0))
    assert figures["chain_iip2_model_code_dbm"] == pytest.approx(140.0 - 20.0 * math.log10(200.0))
    assert figures["chain_iip2_gain_db"] == pytest.approx(20.0 * math.log10(7.0))


def test_code_32_against_the_line():
    figures = chain_lines.lines(chain(-1000.0, 1520.0), MODEL, 0.0, middle=run(283.0))
    assert figures["code32_off_line_uv"] == pytest.approx(3.0)


# Worst window, in both orders
@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_worst_agreement_is_taken_from_either_code(first, second):
    runs = {0: run(-1000.0, agreement_uv=first), 63: run(1520.0, agreement_uv=second)}
    figures = chain_lines.lines(runs, MODEL, 0.0)
    assert figures["window_agreement_pct"] == pytest.approx(100.0 * 0.7 / 40.0)


def test_unsettled_windows_are_reported_not_hidden():
    runs = {0: run(-1000.0, agreement_uv=4.0), 63: run(1520.0)}
    assert chain_lines.lines(runs, MODEL, 0.0)["window_agreement_pct"] == pytest.approx(10.0)


# Runs that must fail
@pytest.mark.parametrize("dc63_uv", [-1000.0, -1520.0])
def test_line_that_does_not_rise_fails(dc63_uv):
    with pytest.raises(RunError, match="rise"):
        chain_lines.lines(chain(-1000.0, dc63_uv), MODEL, 0.0)


def log(before_uv, windows_uv):
    return f"before_uv = {before_uv}\n" + "".join(f"window_{k} = {value}\n"
                                                    for k, value in enumerate(windows_uv, 1))


ON = log(21218.0, [18000.0, -1000.0, -1400.0, -1425.0, -1427.5])
OFF = log(21218.0, [20000.0, 10.0, 20.0, 30.0, 35.0])


def test_window_figures_take_each_window_against_the_run_without_the_blocker():
    figures = chain_lines.window_figures(ON, OFF, 0)
    assert figures["dc_change_uv"] == pytest.approx(-1462.5)
    assert figures["window_agreement_uv"] == pytest.approx(-7.5)


def test_creep_common_to_both_runs_cancels():
    creep = [5.0 * k for k in range(1, 6)]
    on = log(0.0, [100.0 + c for c in creep])
    off = log(0.0, creep)
    figures = chain_lines.window_figures(on, off, 0)
    assert figures["dc_change_uv"] == pytest.approx(100.0)
    assert figures["window_agreement_uv"] == pytest.approx(0.0)


def test_runs_that_part_before_the_blocker_fail():
    with pytest.raises(RunError, match="before the blocker"):
        chain_lines.window_figures(ON, log(21218.5, [0.0] * 5), 0)


@pytest.mark.parametrize("text", ["", ON.replace("window_3 = -1400.0", "window_3 = nan"),
                                  ON.replace("window_5 = -1427.5\n", ""),
                                  ON.replace("before_uv = 21218.0", "before_uv = 21218.0 uV")])
def test_missing_or_garbled_window_figure_fails(text):
    with pytest.raises(RunError):
        chain_lines.window_figures(text, OFF, 0)


# The trim_step bench's figures at two blocker levels
def level_runs(dc_uv):
    return {key: run(value) for key, value in dc_uv.items()}


def test_levels_give_step_null_and_square_law_ratio():
    changes = level_runs({(-10, 0): -1000.0, (-10, 63): 1520.0, (-16, 0): -250.0, (-16, 63): 380.0})
    figures = chain_lines.level_figures(changes, (-10, -16))
    assert figures["step_uv_10"] == pytest.approx(40.0)
    assert figures["null_code_10"] == pytest.approx(25.0)
    assert figures["step_uv_16"] == pytest.approx(10.0)
    assert figures["level_ratio"] == pytest.approx(4.0)
    assert figures["window_agreement_pct_10"] == pytest.approx(0.25)


def test_levels_with_a_flat_line_fail():
    changes = level_runs({(-10, 0): 100.0, (-10, 63): 100.0, (-16, 0): 25.0, (-16, 63): 30.0})
    with pytest.raises(RunError):
        chain_lines.level_figures(changes, (-10, -16))


def test_levels_missing_a_run_fail():
    changes = level_runs({(-10, 0): -1000.0, (-10, 63): 1520.0, (-16, 0): -250.0})
    with pytest.raises(RunError):
        chain_lines.level_figures(changes, (-10, -16))


# The margin bench's figures over 16 windows
def margin_changes(code0_last, code63_last, count=16):
    code0 = [-900.0] * (count - 1) + [code0_last]
    code63 = [1620.0] * (count - 1) + [code63_last]
    return {0: code0, 63: code63}


def test_margin_reads_step_null_and_move_from_the_lines_window():
    figures = chain_lines.margin_figures(margin_changes(-1000.0, 1520.0))
    assert figures["step_uv_w05"] == pytest.approx(40.0)
    assert figures["null_code_w05"] == pytest.approx(22.5)
    assert figures["step_uv"] == pytest.approx(40.0)
    assert figures["null_code"] == pytest.approx(25.0)
    assert figures["null_move_codes"] == pytest.approx(2.5)
    assert figures["null_wobble_codes"] == pytest.approx(2.5)
    assert figures["window_agreement_pct"] == pytest.approx(250.0)


def test_margin_null_moving_down_gives_a_negative_move():
    figures = chain_lines.margin_figures(margin_changes(-800.0, 1720.0))
    assert figures["null_move_codes"] == pytest.approx(20.0 - 22.5)


@pytest.mark.parametrize("changes", [margin_changes(-900.0, 1620.0, count=5), {0: [0.0] * 16},
                                     {0: [-900.0] * 16, 63: [1620.0] * 15},
                                     {0: [-900.0] * 16, 63: [-900.0] * 16}])
def test_margin_without_its_windows_or_codes_fails(changes):
    with pytest.raises(RunError):
        chain_lines.margin_figures(changes)


# Range and spread of the nulls, from a lines run's values
VALUES = """row,where,value,unit,netlist
chain_iip2,ss_cold sample 1,80.2,dBm,schematic
lines_range,ss_cold sample 1,20.0,,schematic
chain_null_mid,ss_cold sample 1,3.0,,schematic
lines_range,ss_cold sample 2,10.0,,schematic
chain_null_mid,ss_cold sample 2,-4.0,,schematic
lines_range,ff_cold sample 1,1.0,,schematic
chain_null_mid,ff_cold sample 1,-10.0,,schematic
"""


def test_spread_takes_the_corner_margin_off_and_gives_the_rms_about_mid_code():
    chips, corners = chain_lines.spread(VALUES)
    margin_ss, margin_ff = chain_lines.corner_margin("ss_cold"), chain_lines.corner_margin("ff_cold")
    assert chips == [("ss_cold sample 1", pytest.approx(20.0 - margin_ss)),
                     ("ss_cold sample 2", pytest.approx(10.0 - margin_ss)),
                     ("ff_cold sample 1", pytest.approx(1.0 - margin_ff))]
    assert corners["ss_cold"] == (2, pytest.approx(math.sqrt(12.5)))
    assert corners["ff_cold"] == (1, pytest.approx(10.0))


@pytest.mark.parametrize("text", ["", "row,where\nchain_null_mid,tt sample 1\n",
                                  VALUES.replace("chain_null_mid", "chain_null"),
                                  VALUES.replace("lines_range", "chain_iip2"),
                                  VALUES.replace("-4.0", "n/a"),
                                  VALUES.replace("ff_cold sample 1", "nokit_cold sample 1")])
def test_spread_without_its_rows_or_with_a_garbled_value_fails(text):
    with pytest.raises((RunError, ValueError)):
        chain_lines.spread(text)
