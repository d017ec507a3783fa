# ============================================================================
# test_make_plots.py : readers of the datasheet plot script
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots" / "make_plots.py"
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("make_plots", SCRIPT)
make_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_plots)
PlotError = make_plots.PlotError


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def sweep_text(start=2.40e9, stop=2.48e9, points=5):
    step = (stop - start) / (points - 1)
    return "".join(f" {start + i * step:.6e} {-9.0 + 0.1 * i:.4f}\n" for i in range(points))


# Known answers
def test_s11_sweep_reads_both_columns(tmp_path):
    points = make_plots.s11_sweep(write(tmp_path / "s11.txt", sweep_text()))
    assert points[0] == pytest.approx((2.40e9, -9.0))
    assert points[-1] == pytest.approx((2.48e9, -8.6))


def test_model_if_gain_reads_only_if_gain_lines(tmp_path):
    text = "gain_db = 28.7314\nif_gain 1.0e5 28.73\nif_gain 1.0e7 25.10\np1db_dbm = -14.00\n"
    points = make_plots.model_if_gain(write(tmp_path / "tt.log", text))
    assert points == [(1.0e5, 28.73), (1.0e7, 25.10)]


def test_row_values_follow_the_asked_order(tmp_path):
    text = ("row,where,value,unit,netlist\n"
            "nf,ss_hot,9.3,dB,schematic\nnf,tt,7.6,dB,schematic\ns11,tt,-8.8,dB,schematic\n")
    path = write(tmp_path / "values.csv", text)
    assert make_plots.row_values(path, "nf", ("tt", "ss_hot")) == [7.6, 9.3]
    assert make_plots.row_values(path, "nf", ("ss_hot", "tt")) == [9.3, 7.6]


def test_code_law_line_reads_every_code_in_order():
    line = make_plots.code_law_line(CASES / "code_law_line.log")
    assert len(line) == 64
    assert line[0] == pytest.approx(-2520.0)
    assert line[31] == pytest.approx(-40.0)
    assert line[32] == pytest.approx(40.0)
    assert line[63] == pytest.approx(2520.0)


def test_chain_dc_reads_the_chain_not_the_model():
    assert make_plots.chain_dc(CASES / "im2_check_code63.log") == pytest.approx(1963.7)


def test_trim_iip2_gives_mid_code_then_trimmed():
    assert make_plots.trim_iip2(CASES / "trim_sample.log") == pytest.approx((58.4, 88.06))


# Missing or garbled inputs
def test_missing_sweep_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        make_plots.s11_sweep(tmp_path / "s11.txt")


def test_garbled_sweep_fails(tmp_path):
    with pytest.raises(PlotError, match="no number"):
        make_plots.s11_sweep(write(tmp_path / "s11.txt", sweep_text() + " 2.49e9 nan-ish\n"))


def test_short_sweep_fails(tmp_path):
    with pytest.raises(PlotError, match="does not cover"):
        make_plots.s11_sweep(write(tmp_path / "s11.txt", sweep_text(stop=2.46e9)))


def test_model_log_without_if_gain_fails(tmp_path):
    with pytest.raises(PlotError, match="fewer than two"):
        make_plots.model_if_gain(write(tmp_path / "tt.log", "gain_db = 28.7\n"))


def test_absent_corner_fails(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nnf,tt,7.6,dB,schematic\n")
    with pytest.raises(PlotError, match="no nf value at ss_hot"):
        make_plots.row_values(path, "nf", ("tt", "ss_hot"))


def test_code_law_with_code_ends_only_fails():
    with pytest.raises(PlotError, match="prints no dc_code1_uv"):
        make_plots.code_law_line(CASES / "code_law_ends.log")


def test_garbled_code_law_fails():
    with pytest.raises(PlotError, match="dc_code17_uv = -1160 uV.*no number"):
        make_plots.code_law_line(CASES / "code_law_garbled.log")


def test_missing_im2_check_log_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        make_plots.chain_dc(tmp_path / "command.log")


def test_trim_log_without_finite_iip2_fails():
    with pytest.raises(PlotError, match="no finite number"):
        make_plots.trim_iip2(CASES / "trim_garbled.log")


def test_trim_log_printing_iip2_twice_fails():
    with pytest.raises(PlotError, match="iip2_dbm is printed twice"):
        make_plots.trim_iip2(CASES / "trim_twice.log")


def test_main_stops_before_drawing(tmp_path, capsys):
    status = make_plots.main(["--s11", str(tmp_path), "--model-if", str(tmp_path),
                              "--corners", str(tmp_path), "--crossings", str(tmp_path),
                              "--im2-corners", str(tmp_path), "--out", str(tmp_path / "plots")])
    assert status == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_main_names_a_missing_run_folder(tmp_path, capsys):
    status = make_plots.main(["--s11", str(tmp_path), "--model-if", str(tmp_path),
                              "--corners", str(tmp_path), "--crossings", str(tmp_path),
                              "--im2-corners", str(tmp_path / "im2_check_corners"),
                              "--out", str(tmp_path / "plots")])
    assert status == 1
    assert "run folder" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()
