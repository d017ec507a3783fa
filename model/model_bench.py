# ============================================================================
# model_bench.py : model gain and P1dB against one transistor chain run
# ============================================================================
"""Command of the model bench. Runs the block decks and the whole-chain gain
deck at signoff's corner, builds the model's parameters from the blocks,
runs the model in Icarus and prints model.gain_error_db and model.p1db_dbm."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockruns  # noqa: E402
import params     # noqa: E402

MODULES = ["model/lnta.sv", "model/mixer.sv", "model/tia.sv", "model/rx_chain.sv",
           "model/tb/model_tb.sv"]


def block_parameters():
    """Runs the LNTA, switch and TIA decks and returns parameter lines."""
    lnta = blockruns.run_deck("model/runs/lnta_ac.sp", "lnta_ac")
    rout = blockruns.figure(lnta, "rout_ohm", "lnta_ac")
    large = blockruns.table(blockruns.run_deck("model/runs/lnta.sp", "lnta"), "large", "lnta")
    switches = blockruns.run_deck("bench/switches.sp", "switches")
    windows = [blockruns.figure(switches, f"window_{s}_pct", "switches") for s in "abcd"]
    rons = [blockruns.figure(switches, f"ron_{s}_ohm", "switches") for s in "abcd"]
    tia = blockruns.run_deck("model/runs/tia.sp", "tia", {"rsrc": f"{rout:.6g}"})
    swing = blockruns.rising(blockruns.table(tia, "swing", "tia", columns=3), "tia")
    return [
        params.real("LNTA_GM_S", blockruns.figure(lnta, "gm_s", "lnta_ac"), "lnta_ac run"),
        params.real("LNTA_RIN_OHM", blockruns.figure(lnta, "rin_ohm", "lnta_ac"), "lnta_ac run"),
        params.real("LNTA_XIN_OHM", blockruns.figure(lnta, "xin_ohm", "lnta_ac"), "lnta_ac run"),
        params.real("LNTA_ROUT_OHM", rout, "lnta_ac run"),
        params.table("lnta_table", ["vamp", "iamp"], large, "lnta run, RF transient"),
        params.real("SWITCH_WINDOW", sum(windows) / 400.0, "switches run, mean of the four I windows"),
        params.real("SWITCH_RON_OHM", sum(rons) / 4.0, "switches run, mean of the four I switches"),
        params.real("TIA_ZT_OHM", blockruns.figure(tia, "zt_ohm", "tia"), "tia run, .ac"),
        params.real("TIA_POLE_HZ", blockruns.figure(tia, "pole_hz", "tia"), "tia run, .ac"),
        params.table("tia_table", ["iamp", "vout_re", "vout_im"], swing, "tia run, 4 MHz transient"),
    ]


def main():
    try:
        blockruns.environment()
        folder = params.write_run(block_parameters())
        chain = blockruns.run_deck("bench/chain.sp", "chain")
        chain_gain = blockruns.figure(chain, "gain_db", "chain")
    except blockruns.RunError as error:
        blockruns.fail(str(error))
    printed = blockruns.run_icarus(folder, MODULES, "model")
    model_gain = blockruns.figure(printed, "gain_db", "model")
    p1db = blockruns.figure(printed, "p1db_dbm", "model")
    print(f"chain_gain_db = {chain_gain:.4f}")
    print(f"model_gain_db = {model_gain:.4f}")
    print(f"gain_error_db = {abs(model_gain - chain_gain):.4f}")
    print(f"p1db_dbm = {p1db:.2f}")


if __name__ == "__main__":
    main()
