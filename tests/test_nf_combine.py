# ============================================================================
# test_nf_combine.py : noise combination against hand-worked values
# ============================================================================
import math
from pathlib import Path

import pytest

import nf_combine
from figures import BenchError, printed_values

CASES = Path(__file__).resolve().parent / "cases"
K = 1.380649e-23


def values(tia_current, gm=4.25e-3, resistance=100.0):
    return {"lnta_gm_s": gm, "tia_inoise_a": tia_current, "source_ohm": resistance}


def source_share(celsius):
    """Source power that gives F_lnta = 1 + 0.14 / source at 290 K, for the case file."""
    return 2 * (2.0e-10) ** 2 * 290 / (celsius + 273.15)


# Known answers
def test_lnta_factor_counts_lnta_and_bias_only():
    found = nf_combine.contributions(CASES / "noise_lnta_small.txt")
    lnta = (3.0e-10) ** 2 + (1.0e-10) ** 2 + (0.5e-10) ** 2
    expected = 1 + lnta / source_share(16.85)
    assert nf_combine.lnta_factor(found, 16.85) == pytest.approx(expected, rel=1e-9)


def test_lnta_factor_refers_the_source_to_290_kelvin():
    found = nf_combine.contributions(CASES / "noise_lnta_small.txt")
    cold = nf_combine.lnta_factor(found, -40) - 1
    hot = nf_combine.lnta_factor(found, 85) - 1
    assert hot / cold == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=1e-9)


def test_parts_are_not_counted_twice():
    found = nf_combine.contributions(CASES / "noise_lnta_small.txt")
    assert "m.xlnta.xcore.xmnp.msky130_fd_pr__nfet_01v8_lvt" in found
    assert not [device for device in found if device.endswith((".id", "_thermal", ".1overf"))]


def test_noiseless_tia_folds_lnta_only():
    figures = nf_combine.noise_figure(2.5, values(1e-30))
    assert figures["nf_db"] == pytest.approx(10 * math.log10(math.pi ** 2 / 8 * 2.5), abs=1e-4)


def test_tia_term_counts_both_sidebands():
    gm, resistance = 4.25e-3, 100.0
    source = 2 * 4 * K * 290 * resistance * (gm * math.sqrt(2) / math.pi) ** 2
    figures = nf_combine.noise_figure(1.0, values(math.sqrt(4.0 * source), gm, resistance))
    assert figures["tia_factor"] == pytest.approx(4.0, rel=1e-6)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(math.pi ** 2 / 8 + 4.0), abs=1e-4)


def test_plan_example_near_eight_and_a_half_db():
    figures = nf_combine.noise_figure(2.5, values(10e-12 / math.sqrt(2)))
    assert figures["nf_db"] == pytest.approx(8.66, abs=0.05)


def test_higher_gm_lowers_the_tia_share():
    low = nf_combine.noise_figure(2.0, values(7e-12, gm=3e-3))
    high = nf_combine.noise_figure(2.0, values(7e-12, gm=6e-3))
    assert low["tia_factor"] == pytest.approx(4 * high["tia_factor"], rel=1e-6)


# Refusals
def test_summary_without_source_fails():
    with pytest.raises(BenchError, match="source resistors"):
        nf_combine.lnta_factor(nf_combine.contributions(CASES / "noise_no_source.txt"), 27)


def test_non_positive_value_fails():
    with pytest.raises(BenchError, match="positive"):
        nf_combine.noise_figure(2.0, values(7e-12, gm=-4e-3))


def test_log_reader_finds_every_value():
    found = printed_values(CASES / "nf_run.log", nf_combine.NAMES)
    assert found["lnta_gm_s"] == pytest.approx(4.25e-3)
    assert found["source_ohm"] == 100


def test_log_without_a_value_fails():
    with pytest.raises(BenchError, match="tia_inoise_a"):
        printed_values(CASES / "nf_run_missing.log", nf_combine.NAMES)


def test_missing_log_fails():
    with pytest.raises(BenchError, match="missing"):
        printed_values(CASES / "no_such.log", nf_combine.NAMES)


def test_missing_summary_fails():
    with pytest.raises(BenchError, match="missing"):
        nf_combine.contributions(CASES / "no_such.txt")


def test_garbled_contribution_fails():
    with pytest.raises(BenchError, match="no number"):
        nf_combine.contributions(CASES / "noise_garbled.txt")


# Poly resistor noise
def test_resistor_loud_in_either_run_counts_once():
    assert nf_combine.poly_resistors([CASES / "noise_loud.txt", CASES / "noise_tia_loud.txt"]) == 2
    assert nf_combine.poly_resistors([CASES / "noise_tia_loud.txt", CASES / "noise_loud.txt"]) == 2


def test_silent_resistor_fails():
    with pytest.raises(BenchError, match="xtiai.xrf1.rbody"):
        nf_combine.poly_resistors([CASES / "noise_loud.txt", CASES / "noise_tia_silent.txt"])


def test_no_resistor_listed_fails():
    with pytest.raises(BenchError, match="no poly resistor"):
        nf_combine.poly_resistors([CASES / "nf_run.log"])


def test_garbled_summary_fails():
    with pytest.raises(BenchError, match="no number"):
        nf_combine.poly_resistors([CASES / "noise_garbled.txt"])


def test_missing_summary_fails():
    with pytest.raises(BenchError, match="missing"):
        nf_combine.poly_resistors([CASES / "noise_loud.txt", CASES / "no_such.txt"])
