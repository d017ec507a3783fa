# ============================================================================
# trim_bench.py : block runs of one sample, search and IIP2 on the model
# ============================================================================
"""Command of the trim bench. For the corner and seed that signoff chose it
runs the block decks, builds the model's parameters, runs cal_fsm around the
model in Icarus and prints the trim figures."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockruns  # noqa: E402
import edges      # noqa: E402
import params     # noqa: E402

MODULES = ["rtl/cal_fsm.sv", "model/im2_term.sv", "model/im2_det.sv", "model/rx_model.sv",
           "model/tb/trim_tb.sv"]
BLOCKER_DBM = -10.0
TONE_DBM = float(os.environ.get("SIGNOFF_TONE", "-30"))


def im2_parameters():
    """Runs the decks of the IM2 term and returns its parameter lines."""
    probe = blockruns.run_deck("model/runs/switch_probe.sp", "switch_probe")
    thresholds = {f"{switch}_{code}": blockruns.figure(probe, f"vth_{switch}_{code}", "switch_probe")
                  for switch in "abcd" for code in (0, 63)}
    gates = edges.load(Path(os.environ["SIGNOFF_DIR"]) / "blocks" / "switch_probe" / "gates.txt")
    source = (gates["rfp"].mean() + gates["rfn"].mean()) / 2
    level_p = source + (thresholds["a_0"] + thresholds["a_63"] + 2 * thresholds["c_0"]) / 4
    level_n = source + (thresholds["b_0"] + thresholds["b_63"] + 2 * thresholds["d_0"]) / 4
    curvature_p = edges.curvature(gates["time"], gates["gate_p"], level_p)
    curvature_n = edges.curvature(gates["time"], gates["gate_n"], level_n)
    blocker = blockruns.run_deck("model/runs/blocker_node.sp", "blocker_node",
                                 {"pblk": f"{BLOCKER_DBM:g}"})
    lnta = blockruns.run_deck("model/runs/lnta_ac.sp", "lnta_ac")
    rout = blockruns.figure(lnta, "rout_ohm", "lnta_ac")
    tia = blockruns.run_deck("model/runs/tia_ac.sp", "tia_ac", {"rsrc": f"{rout:.6g}"})

    run = "switch_probe run"
    lines = [
        params.real("VTH_A_0", thresholds["a_0"], run),
        params.real("VTH_A_63", thresholds["a_63"], run),
        params.real("VTH_B_0", thresholds["b_0"], run),
        params.real("VTH_B_63", thresholds["b_63"], run),
        params.real("VTH_C", (thresholds["c_0"] + thresholds["c_63"]) / 2, run),
        params.real("VTH_D", (thresholds["d_0"] + thresholds["d_63"]) / 2, run),
        params.real("EDGE_CURVATURE_P", curvature_p, run + ", gate_p"),
        params.real("EDGE_CURVATURE_N", curvature_n, run + ", gate_n"),
        params.real("BLOCKER_PRODUCT_W", blockruns.figure(blocker, "product_differential_w", "blocker_node"),
                    f"blocker_node run, {BLOCKER_DBM:g} dBm"),
        params.real("LNTA_GM_S", blockruns.figure(lnta, "gm_s", "lnta_ac"), "lnta_ac run"),
        params.real("LNTA_RIN_OHM", blockruns.figure(lnta, "rin_ohm", "lnta_ac"), "lnta_ac run"),
        params.real("LNTA_XIN_OHM", blockruns.figure(lnta, "xin_ohm", "lnta_ac"), "lnta_ac run"),
        params.real("TIA_ZT_OHM", blockruns.figure(tia, "zt_ohm", "tia_ac"), "tia_ac run"),
        params.real("TIA_ZT_4MHZ_OHM", blockruns.figure(tia, "zt_4mhz_ohm", "tia_ac"), "tia_ac run"),
    ]
    return lines


def block_parameters():
    """The IM2 term's parameters, the tone level's product and the detector's."""
    tone = blockruns.run_deck("model/runs/blocker_node.sp", "tone_node", {"pblk": f"{TONE_DBM:g}"})
    lowpass = blockruns.figure(blockruns.run_deck("model/runs/det_filter.sp", "det_filter"),
                               "lowpass_hz", "det_filter")
    detector = blockruns.run_deck("bench/detector.sp", "detector")
    body = blockruns.run_deck("model/runs/dac_step.sp", "dac_step")
    # two equal real poles put the -3 dB point at 0.6436 of each pole
    section_ns = 1e9 * 0.6436 / (2 * math.pi * lowpass)
    return im2_parameters() + [
        params.real("TONE_PRODUCT_W", blockruns.figure(tone, "product_differential_w", "tone_node"),
                    f"tone_node run, {TONE_DBM:g} dBm"),
        params.real("TONE_DBM", TONE_DBM, "level of each IIP2 tone"),
        params.real("STEP_NS", 10.0, "model time step"),
        params.real("STATIC_OFFSET_UV", 0.0, "static offset, removed by auto-zero"),
        params.real("BODY_TAU_NS", blockruns.figure(body, "body_tau_ns", "dac_step"), "dac_step run, code 0 to 63"),
        params.real("DET_TAU1_NS", section_ns, "det_filter run"),
        params.real("DET_TAU2_NS", section_ns, "det_filter run"),
        params.real("DET_GAIN", blockruns.figure(detector, "detector_gain", "detector"), "detector run"),
        params.real("DET_OFFSET_UV", blockruns.figure(detector, "offset_uv", "detector"), "detector run"),
    ]


def main():
    try:
        blockruns.environment()
        folder = params.write_run(block_parameters())
        printed = blockruns.run_icarus(folder, MODULES, "trim")
        figures = {name: blockruns.figure(printed, name, "trim model")
                   for name in ("searched_code", "best_code", "search_miss_lsb", "step_uv",
                                "dc_code0_uv", "dc_code63_uv", "dc_searched_uv", "iip2_dbm",
                                "iip2_untrimmed_dbm", "iip2_gain_db")}
    except (blockruns.RunError, ValueError) as error:
        blockruns.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
