# ============================================================================
# test_tia_model.py : TIA model against a typed large-signal table
# ============================================================================
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "tia_swing"


def run_tia(tmp_path, params_folder):
    binary = tmp_path / "tia_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(params_folder), "-o", str(binary),
                            str(ROOT / "model" / "tia.sv"), str(CASE / "tia_tb.sv")],
                           capture_output=True, text=True)
    if built.returncode != 0:
        return None
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    return {name: (float(re_part), float(im_part)) for name, re_part, im_part
            in re.findall(r"^(\w+) = (\S+) (\S+)$", ran.stdout, re.M)}


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    printed = run_tia(tmp_path_factory.mktemp("tia"), CASE)
    assert printed is not None
    return printed


# Known answers
def test_small_input_takes_the_small_signal_transimpedance(outputs):
    assert outputs["small"] == pytest.approx((0.25, 0.0), abs=1e-9)


def test_table_phase_turns_the_output(outputs):
    # half the gain, turned by -53.13 deg against the first row
    assert outputs["last_row"] == pytest.approx((0.6, -0.8), abs=1e-9)


def test_rows_are_interpolated_in_output(outputs):
    assert outputs["between"] == pytest.approx((1.22, -0.21), abs=1e-9)


def test_output_is_held_beyond_the_table(outputs):
    assert outputs["beyond"] == pytest.approx((0.6, -0.8), abs=1e-9)


def test_input_phase_carries_to_the_output(outputs):
    assert outputs["turned"] == pytest.approx((0.8, 0.6), abs=1e-9)


# Missing input
def test_parameter_file_without_table_does_not_compile(tmp_path):
    stub = tmp_path / "stub"
    stub.mkdir()
    text = (CASE / "model_params.svh").read_text()
    (stub / "model_params.svh").write_text(text[:text.index("localparam integer TIA_TABLE_ROWS")])
    assert run_tia(tmp_path, stub) is None
