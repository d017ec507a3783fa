# ============================================================================
# code_law.py : the model's blocker DC over the code from block runs
# ============================================================================
"""Command of the code_law bench. Runs the switch and blocker block decks at
signoff's corner and prints the model's DC change under the -10 dBm blocker
at every code, and its step per code, which the search needs positive."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockruns   # noqa: E402
import params      # noqa: E402
import trim_bench  # noqa: E402

MODULES = ["model/im2_term.sv", "model/tb/code_law_tb.sv"]


def main():
    try:
        blockruns.environment()
        folder = params.write_run(trim_bench.im2_parameters())
    except (blockruns.RunError, ValueError) as error:
        blockruns.fail(str(error))
    printed = blockruns.run_icarus(folder, MODULES, "code_law")
    for name in [f"dc_code{code}_uv" for code in range(64)] + ["step_uv"]:
        print(f"{name} = {blockruns.figure(printed, name, 'code law model'):.4g}")


if __name__ == "__main__":
    main()
