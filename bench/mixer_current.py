# ============================================================================
# mixer_current.py : the mixers' blocker DC current with the baseband held
# ============================================================================
"""Command of the mixer_current bench. At the corner and mismatch sample that
signoff gives it, runs the mixer_current deck with and without the -10 dBm
blocker at codes 0 and 63, and the TIA's small-signal deck, and prints the
change of the I mixer's differential DC current under the blocker, that
change times the TIA's transimpedance, the line's step and null that follow,
and the change of the common-mode current. It shows what the I and Q
switches rectify at an ideal virtual ground within 40 ns of the blocker,
before the common-mode loops of the LNTA and the TIAs have moved."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blockruns   # noqa: E402

DECK = "model/runs/mixer_current.sp"
CODES = (0, 63)


def line_figures(changes, zt_ohm):
    """The held line from the current changes at codes 0 and 63, in A, and
    the TIA's transimpedance in ohm."""
    missing = [code for code in CODES if code not in changes]
    if missing:
        raise blockruns.RunError("no current change at code " + ", ".join(str(code) for code in missing))
    if zt_ohm <= 0:
        raise blockruns.RunError(f"transimpedance {zt_ohm} ohm is not positive")
    dc = {code: 1e6 * zt_ohm * changes[code]["differential_a"] for code in CODES}
    step = (dc[63] - dc[0]) / 63.0
    if step == 0.0:
        raise blockruns.RunError("the held change is the same at codes 0 and 63")
    figures = {"zt_ohm": zt_ohm}
    for code in CODES:
        figures[f"held_dc_code{code}_uv"] = dc[code]
        figures[f"cm_change_code{code}_ua"] = 1e6 * changes[code]["common_a"]
    figures["held_step_uv"] = step
    figures["held_null_code"] = -dc[0] / step
    return figures


def main():
    try:
        blockruns.environment()
        rout = blockruns.figure(blockruns.run_deck("model/runs/lnta_ac.sp", "lnta_ac"), "rout_ohm", "lnta_ac")
        zt = blockruns.figure(blockruns.run_deck("model/runs/tia_ac.sp", "tia_ac", {"rsrc": f"{rout:.6g}"}),
                              "zt_ohm", "tia_ac")
        runs = [(DECK, f"mixer_current_code{code}_{state}", {"code": code, "on": on})
                for code in CODES for state, on in (("on", 1), ("off", 0))]
        logs = dict(zip([name for _, name, _ in runs], blockruns.run_decks(runs)))
        changes = {}
        for code in CODES:
            on, off = logs[f"mixer_current_code{code}_on"], logs[f"mixer_current_code{code}_off"]
            changes[code] = {name: blockruns.figure(on, name, f"mixer_current code {code} on") -
                             blockruns.figure(off, name, f"mixer_current code {code} off")
                             for name in ("differential_a", "common_a")}
        figures = line_figures(changes, zt)
    except (blockruns.RunError, ValueError) as error:
        blockruns.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
