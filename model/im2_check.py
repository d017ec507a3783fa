# ============================================================================
# im2_check.py : model blocker DC against the transistor chain at one code
# ============================================================================
"""Command of the im2_check bench. At the corner and code that signoff gives
it builds the model from the trim bench's block runs, reads the model's DC
change under the -10 dBm blocker at that code, runs the whole chain under
the same blocker until its DC change has settled, and prints both and their
difference."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockruns   # noqa: E402
import chain_lines  # noqa: E402
import params      # noqa: E402
import trim_bench  # noqa: E402


def main():
    code_text = os.environ.get("SIGNOFF_CODE")
    if code_text is None:
        blockruns.fail("im2_check needs a code, given by the row's at = {code = [...]}")
    code = int(round(float(code_text)))
    if code not in (0, 63):
        blockruns.fail(f"im2_check reads the model at codes 0 and 63, not {code}")
    try:
        blockruns.environment()
        folder = params.write_run(trim_bench.block_parameters())
        printed = blockruns.run_icarus(folder, trim_bench.MODULES, "trim")
        model_uv = blockruns.figure(printed, f"dc_code{code}_uv", "trim model")
        step_uv = blockruns.figure(printed, "step_uv", "trim model")
        chain = chain_lines.settled_changes([code])[code]
        chain_uv = chain["dc_change_uv"]
        agreement_uv = chain["window_agreement_uv"]
    except (blockruns.RunError, ValueError) as error:
        blockruns.fail(str(error))
    print(f"model_dc_uv = {model_uv:.1f}")
    print(f"chain_dc_uv = {chain_uv:.1f}")
    # The chain's own step needs the other code's run, so the last two
    # windows are held to the model's step at this corner (chain_settling)
    print(f"window_agreement_pct = {100.0 * abs(agreement_uv) / abs(step_uv):.2f}")
    print(f"error_uv = {abs(model_uv - chain_uv):.1f}")


if __name__ == "__main__":
    main()
