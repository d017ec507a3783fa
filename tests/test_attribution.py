# ============================================================================
# test_attribution.py : mismatch wrappers and block shares
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import attribution  # noqa: E402
from blockruns import RunError  # noqa: E402

TOP = """.include spice/lnta.spice
.subckt rx_top VDD VSS RFP RFN
Xlnta    RFP RFN rfop rfon vcm ib VDD VSS lnta
Xmixi    rfop rfon bbp bbn lo0 lo180 vg vb1 vb2 vmid VDD VSS mixer
.ends rx_top
"""
NETLIST = """.subckt lnta RFP RFN OUTP OUTN VCM IB VDD VSS
.ends lnta
.subckt mixer RFP RFN BBP BBN LOP LON VG VB1
+ VB2 VBR VDD VSS
.ends mixer
.subckt mixer A B
.ends mixer
"""


def change(dc_uv, agreement_uv=0.5):
    return {"dc_change_uv": dc_uv, "window_agreement_uv": agreement_uv}


# Wrappers
def test_ports_join_continuation_lines_and_take_the_first_definition():
    assert attribution.subckt_ports([NETLIST], "MIXER") == \
        ["RFP", "RFN", "BBP", "BBN", "LOP", "LON", "VG", "VB1", "VB2", "VBR", "VDD", "VSS"]


def test_one_instance_is_wrapped_and_the_other_kept():
    text = attribution.without_mismatch(TOP, "Xmixi", [NETLIST])
    assert "Xmixi rfop rfon bbp bbn lo0 lo180 vg vb1 vb2 vmid VDD VSS mixer_matched" in text
    assert "Xlnta    RFP RFN rfop rfon vcm ib VDD VSS lnta" in text
    assert ".subckt mixer_matched RFP RFN BBP BBN LOP LON VG VB1 VB2 VBR VDD VSS MC_MM_SWITCH=0" in text
    assert "Xmatched RFP RFN BBP BBN LOP LON VG VB1 VB2 VBR VDD VSS mixer" in text
    assert text.index(".subckt mixer_matched") < text.index(".subckt rx_top")


def test_an_unknown_instance_fails():
    with pytest.raises(RunError):
        attribution.without_mismatch(TOP, "Xtiaq", [NETLIST])


def test_an_unknown_subcircuit_fails():
    with pytest.raises(RunError):
        attribution.subckt_ports([NETLIST], "tia")


# Shares
def test_shares_known_answer():
    changes = {"chip": change(-600.0), "matched": change(-100.0, 2.0),
               "Xlnta": change(-550.0), "Xmixi": change(-250.0, -3.0)}
    figures = attribution.shares(changes, ("Xlnta", "Xmixi"))
    assert figures["mismatch_uv"] == pytest.approx(-500.0)
    assert figures["share_xlnta_uv"] == pytest.approx(-50.0)
    assert figures["share_xmixi_uv"] == pytest.approx(-350.0)
    assert figures["unexplained_uv"] == pytest.approx(-100.0)
    assert figures["worst_agreement_uv"] == pytest.approx(3.0)


def test_a_missing_variant_fails():
    with pytest.raises(RunError):
        attribution.shares({"chip": change(-600.0), "matched": change(-100.0)}, ("Xlnta",))
