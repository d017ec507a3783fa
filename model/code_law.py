# ============================================================================
# code_law.py : the model's blocker DC step per code from block runs
# ============================================================================
"""Command of the code_law bench. Runs the switch and blocker block decks at
signoff's corner and prints the model's DC change per code under the -10 dBm
blocker, which the search needs positive."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockruns   # noqa: E402
import params      # noqa: E402
import trim_bench  # noqa: E402

ROOT = blockruns.ROOT
MODULES = ["model/im2_term.sv", "model/tb/code_law_tb.sv"]


def main():
    try:
        env = blockruns.environment()
        folder = Path(env["SIGNOFF_DIR"])
        params.write(folder / "model_params.svh", trim_bench.im2_parameters(),
                     os.environ.get("SIGNOFF_CORNER", "?"), folder / "blocks")
    except (blockruns.RunError, ValueError) as error:
        blockruns.fail(str(error))
    binary = folder / "code_law.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)] +
                           [str(ROOT / module) for module in MODULES],
                           capture_output=True, text=True)
    if built.returncode != 0:
        blockruns.fail("code law model does not compile:\n" + built.stderr)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    if ran.returncode != 0:
        blockruns.fail("code law model run failed:\n" + ran.stdout + ran.stderr)
    for name in ("dc_code0_uv", "dc_code63_uv", "step_uv"):
        print(f"{name} = {blockruns.figure(ran.stdout, name, 'code law model'):.4g}")


if __name__ == "__main__":
    main()
