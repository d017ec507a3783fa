# ============================================================================
# im2_check.py : model blocker DC against the transistor chain, codes 0 and 63
# ============================================================================
"""Command of the im2_check bench. At the corner that signoff gives it, builds
the model from the trim bench's block runs, reads the model's DC change under
the -10 dBm blocker at codes 0 and 63, runs the whole chain under the same
blocker at both codes until its DC change has settled, and prints both and
their difference at each code. error_uv and window_agreement_pct are printed
once for each code, and each printing is judged."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import blockruns   # noqa: E402
import chain_lines  # noqa: E402
import params      # noqa: E402

CODES = (0, 63)


def figures(model_uv, chain):
    """Printed figures from the model's DC change and the chain's settled
    figures at codes 0 and 63. The windows' agreement is held to the
    chain's own step per code."""
    missing = [f"{source} code {code}" for source, values in (("model", model_uv), ("chain", chain))
               for code in CODES if code not in values]
    if missing:
        raise blockruns.RunError("no DC change for " + ", ".join(missing))
    step_uv = (chain[63]["dc_change_uv"] - chain[0]["dc_change_uv"]) / 63.0
    if step_uv == 0.0:
        raise blockruns.RunError("the chain's DC change is the same at codes 0 and 63")
    rows = [("chain_step_uv", step_uv)]
    for code in CODES:
        rows += [(f"model_dc_code{code}_uv", model_uv[code]),
                 (f"chain_dc_code{code}_uv", chain[code]["dc_change_uv"]),
                 ("window_agreement_pct", 100.0 * abs(chain[code]["window_agreement_uv"]) / abs(step_uv)),
                 ("error_uv", abs(model_uv[code] - chain[code]["dc_change_uv"]))]
    return rows


def main():
    # The trim bench's block runs need numpy, which the unit tests do without
    import trim_bench

    try:
        blockruns.environment()
        folder = params.write_run(trim_bench.block_parameters())
        printed = blockruns.run_icarus(folder, trim_bench.MODULES, "trim")
        model_uv = {code: blockruns.figure(printed, f"dc_code{code}_uv", "trim model") for code in CODES}
        rows = figures(model_uv, chain_lines.settled_changes(CODES))
    except (blockruns.RunError, ValueError) as error:
        blockruns.fail(str(error))
    for name, value in rows:
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
