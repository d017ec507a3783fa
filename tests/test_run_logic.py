# ============================================================================
# test_run_logic.py : failure counts of the logic benches
# ============================================================================
import shutil
from pathlib import Path

import pytest

import run_logic
from run_logic import BenchError

STUB = Path(__file__).resolve().parent / "cases" / "model_stub"


# Bench output
def test_clean_output_counts_zero():
    assert run_logic.failed_checks("search 1: code 23\nfailed checks: 0\n") == 0


def test_listed_failures_are_counted():
    output = "FAIL bit_rule: search 1\nFAIL hold_after_done: search 2\nfailed checks: 2\n"
    assert run_logic.failed_checks(output) == 2


def test_finish_line_after_the_count_is_ignored():
    output = "FAIL timeout: search 1\nfailed checks: 1\ntb/cal_fsm_tb.sv:9: $finish called at 5 (1ps)\n"
    assert run_logic.failed_checks(output) == 1


@pytest.mark.parametrize("output", [
    "",
    "search 1: code 23\n",
    "failed checks: 0\nfailed checks: 0\n",
    "failed checks: 0\nsearch 2: code 23\n",
    "FAIL search_miss: code 63\nfailed checks: 0\n",
    "failed checks: 3\n",
    "failed checks: none\n",
])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(BenchError):
        run_logic.failed_checks(output)


# Parameter sets
def test_missing_set_fails(tmp_path):
    with pytest.raises(BenchError):
        run_logic.parameter_sets([str(tmp_path / "absent")])


def test_empty_glob_fails(tmp_path):
    with pytest.raises(BenchError):
        run_logic.parameter_sets([str(tmp_path / "seed_*")])


def test_set_that_does_not_compile_fails(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "model_params.svh").write_text("localparam real IM2_STEP_UV = ;\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    with pytest.raises(BenchError):
        run_logic.main([str(garbled)])
    assert "failures =" not in capsys.readouterr().out


def test_stub_set_passes(tmp_path, monkeypatch, capsys):
    shutil.copytree(STUB, tmp_path / "stub")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    run_logic.main([str(tmp_path / "stub")])
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 0"


# Searches one LSB off
def test_miss_lines_are_counted():
    output = ("search 1: code 32 after 1735 cycles, best code 33\n"
              "miss: search 1, code 32, best code 33, one LSB, within the limit\n"
              "failed checks: 0\n")
    assert run_logic.search_misses(output) == 1
    assert run_logic.failed_checks(output) == 0


def test_set_one_lsb_off_is_printed_and_passes(tmp_path, monkeypatch, capsys):
    shutil.copytree(STUB.parent / "model_logic_sets" / "null_32p5", tmp_path / "null_32p5")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    run_logic.main([str(tmp_path / "null_32p5")])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["search_misses = 2", "failures = 0"]
    assert any("miss: search 1, code 32, best code 33" in line for line in lines)
