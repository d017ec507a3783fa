# ============================================================================
# mismatch_scope.py : the kit's mismatch switch in one instance's scope
# ============================================================================
"""Command of the mismatch_scope bench, the check behind the attribution
bench. At a mismatch sample it runs four equal devices twice: once with two
of them behind a wrapper that sets MC_MM_SWITCH to 0, and once with the
wrapper passing the draw through. The wrapper reaches the kit's device card
when the two wrapped devices carry equal currents, and the other devices
keep their draws when their currents do not change between the runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blockruns   # noqa: E402

DECK = "bench/mismatch_scope.sp"
DEVICES = 4


def currents(log_text, run):
    return [blockruns.figure(log_text, f"current_{index}", run) for index in range(1, DEVICES + 1)]


def scope_figures(drawn, wrapped):
    """Relative spreads, in ppm, from the currents of the run that passes
    the draw (drawn) and the run that takes it out (wrapped)."""
    if any(value <= 0.0 for value in drawn + wrapped):
        raise blockruns.RunError("a device carries no current")
    figures = {
        "drawn_pair_ppm": 1e6 * abs(drawn[1] - drawn[2]) / drawn[1],
        "wrapped_pair_ppm": 1e6 * abs(wrapped[1] - wrapped[2]) / wrapped[1],
        "kept_draw_ppm": max(1e6 * abs(wrapped[index] - drawn[index]) / drawn[index] for index in (0, 3)),
    }
    figures["scope_holds"] = int(figures["wrapped_pair_ppm"] < 1.0 and figures["kept_draw_ppm"] < 1.0
                                 and figures["drawn_pair_ppm"] > 1000.0)
    return figures


def main():
    try:
        blockruns.environment()
        if not os.environ.get("SIGNOFF_SEED", "").isdigit():
            raise blockruns.RunError("the scope check needs a mismatch sample (--samples 2 or more)")
        logs = blockruns.run_decks([(DECK, "scope_drawn", {"wrap": 0}), (DECK, "scope_wrapped", {"wrap": 1})])
        figures = scope_figures(currents(logs[0], "scope_drawn"), currents(logs[1], "scope_wrapped"))
    except (blockruns.RunError, ValueError) as error:
        blockruns.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
