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


def values(lnta_factor, tia_current, gm=4.25e-3, resistance=100.0, celsius=16.85):
    kelvin = celsius + 273.15
    density = 4 * K * 290 * resistance
    inoise = math.sqrt((lnta_factor - 1) * density + 4 * K * kelvin * resistance)
    return {"lnta_inoise_v": inoise, "lnta_gm_s": gm, "tia_inoise_a": tia_current, "source_ohm": resistance}


# Known answers
def test_noiseless_tia_folds_lnta_only():
    figures = nf_combine.noise_figure(values(2.5, 1e-30), 16.85)
    assert figures["lnta_factor"] == pytest.approx(2.5, rel=1e-6)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(math.pi ** 2 / 8 * 2.5), abs=1e-4)


def test_tia_term_counts_both_sidebands():
    gm, resistance = 4.25e-3, 100.0
    source = 2 * 4 * K * 290 * resistance * (gm * math.sqrt(2) / math.pi) ** 2
    tia = math.sqrt(4.0 * source)
    figures = nf_combine.noise_figure(values(1.0, tia, gm, resistance), 16.85)
    assert figures["tia_factor"] == pytest.approx(4.0, rel=1e-6)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(math.pi ** 2 / 8 + 4.0), abs=1e-4)


def test_plan_example_near_eight_and_a_half_db():
    figures = nf_combine.noise_figure(values(2.5, 10e-12 / math.sqrt(2)), 16.85)
    assert figures["nf_db"] == pytest.approx(8.66, abs=0.05)


def test_hot_circuit_source_noise_is_removed_at_its_own_temperature():
    hot = nf_combine.noise_figure(values(2.0, 1e-30, celsius=85), 85)
    cold = nf_combine.noise_figure(values(2.0, 1e-30, celsius=-40), -40)
    assert hot["lnta_factor"] == pytest.approx(2.0, rel=1e-6)
    assert cold["lnta_factor"] == pytest.approx(2.0, rel=1e-6)


def test_higher_gm_lowers_the_tia_share():
    low = nf_combine.noise_figure(values(2.0, 7e-12, gm=3e-3), 27)
    high = nf_combine.noise_figure(values(2.0, 7e-12, gm=6e-3), 27)
    assert low["tia_factor"] == pytest.approx(4 * high["tia_factor"], rel=1e-6)


# Refusals
def test_noiseless_source_fails():
    broken = values(2.0, 7e-12)
    broken["lnta_inoise_v"] = 1e-12
    with pytest.raises(BenchError, match="below its source"):
        nf_combine.noise_figure(broken, 27)


def test_non_positive_value_fails():
    broken = values(2.0, 7e-12)
    broken["lnta_gm_s"] = -4e-3
    with pytest.raises(BenchError, match="positive"):
        nf_combine.noise_figure(broken, 27)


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
