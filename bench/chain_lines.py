# ============================================================================
# chain_lines.py : the transistor chain's settled blocker line of one chip
# ============================================================================
"""Command of the lines bench. At the corner and mismatch sample that signoff
gives it, runs the whole chain under the -10 dBm blocker at codes 0 and 63,
reads the settled DC change at the I output, and prints the chip's own line:
its step, its null, the code that a sign-only search on it reaches, and the
chain's IIP2 there, at mid code and at the code the model's search finds for
the same sample.

Run as 'chain_lines.py levels' it is the trim_step bench's command: the
settled change at codes 0 and 63 at -10 and -16 dBm, with one run without
the blocker per code as the reference of both levels."""

import csv
import io
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blockruns   # noqa: E402
import params      # noqa: E402

CODES = 64


WINDOWS = 5
MATCH_UV = 0.1


def levels(log_text, run, windows=WINDOWS):
    """The level before the blocker and the window levels of one run."""
    before = blockruns.figure(log_text, "before_uv", run)
    return before, [blockruns.figure(log_text, f"window_{k}", run) for k in range(1, windows + 1)]


def window_changes(on_text, off_text, code, windows=WINDOWS):
    """Settled DC change at one code in every window, from the runs with
    and without the blocker, which must match before the blocker."""
    before_on, on = levels(on_text, f"chain_blocker, code {code}", windows)
    before_off, off = levels(off_text, f"chain_blocker without the blocker, code {code}", windows)
    if abs(before_on - before_off) > MATCH_UV:
        raise blockruns.RunError(f"code {code}: the runs with and without the blocker differ by "
                                 f"{before_on - before_off:.3f} uV before the blocker")
    return [level_on - level_off for level_on, level_off in zip(on, off)]


def window_figures(on_text, off_text, code):
    """The last window's change is the figure, and the difference of the
    last two its agreement, which the settling rows hold to 2% of the
    step."""
    changes = window_changes(on_text, off_text, code)
    return {"dc_change_uv": changes[-1], "window_agreement_uv": changes[-1] - changes[-2]}


def settled_changes(codes):
    """Runs the chain with and without the blocker at every code, all side
    by side, and returns each code's settled figures."""
    runs = [("model/runs/chain_blocker.sp", f"chain_code{code}_{state}", {"code": code, "blocker": blocker})
            for code in codes for state, blocker in (("on", 1), ("off", 0))]
    logs = blockruns.run_decks(runs)
    return {code: window_figures(logs[2 * index], logs[2 * index + 1], code)
            for index, code in enumerate(codes)}


LEVELS_DBM = (-10, -16)


def level_changes(codes, levels_dbm):
    """Runs the chain at every code and blocker level, and once per code
    without the blocker, all side by side, and returns the settled figures
    of each (level, code)."""
    runs, index = [], {}
    for code in codes:
        index[code, None] = len(runs)
        runs.append(("model/runs/chain_blocker.sp", f"chain_code{code}_off", {"code": code, "blocker": 0}))
        for level in levels_dbm:
            index[code, level] = len(runs)
            runs.append(("model/runs/chain_blocker.sp", f"chain_code{code}_{-level}dbm",
                         {"code": code, "blocker": 1, "pblk": level}))
    logs = blockruns.run_decks(runs)
    return {(level, code): window_figures(logs[index[code, level]], logs[index[code, None]], code)
            for code in codes for level in levels_dbm}


def level_figures(changes, levels_dbm):
    """The trim_step bench's figures: at each level the settled change at
    codes 0 and 63, the step, the null and the worst window agreement in %
    of the step (names end in the level in -dBm), and the ratio of the steps
    of the first two levels, 4 for square-law IM2 at 6 dB apart."""
    figures, steps = {}, []
    missing = [f"{level} dBm code {code}" for level in levels_dbm for code in (0, 63) if (level, code) not in changes]
    if missing:
        raise blockruns.RunError("no settled change at " + ", ".join(missing))
    for level in levels_dbm:
        dc0, dc63 = changes[level, 0]["dc_change_uv"], changes[level, 63]["dc_change_uv"]
        step = (dc63 - dc0) / 63.0
        if step == 0.0:
            raise blockruns.RunError(f"at {level} dBm the chain's DC change does not move with the code")
        worst = max(abs(changes[level, code]["window_agreement_uv"]) for code in (0, 63))
        tag = f"{-level:g}"
        figures[f"dc_code0_uv_{tag}"] = dc0
        figures[f"dc_code63_uv_{tag}"] = dc63
        figures[f"step_uv_{tag}"] = step
        figures[f"null_code_{tag}"] = -dc0 / step
        figures[f"window_agreement_pct_{tag}"] = 100.0 * worst / abs(step)
        steps.append(step)
    figures["level_ratio"] = steps[0] / steps[1]
    return figures


# Numerical margin: the lines' windows at a tighter tolerance and for about
# 2 us after the blocker
MARGIN_WINDOWS = 16
MARGIN_RELTOL = 1e-4


def margin_changes(windows=MARGIN_WINDOWS, reltol=MARGIN_RELTOL):
    """Runs codes 0 and 63 with and without the blocker for the given
    number of windows at the given tolerance, and returns each code's
    change in every window."""
    runs = [("model/runs/chain_blocker.sp", f"margin_code{code}_{state}",
             {"code": code, "blocker": blocker, "windows": windows, "reltol": reltol})
            for code in (0, 63) for state, blocker in (("on", 1), ("off", 0))]
    logs = blockruns.run_decks(runs)
    return {code: window_changes(logs[2 * index], logs[2 * index + 1], code, windows)
            for index, code in enumerate((0, 63))}


def margin_figures(changes, lines_window=WINDOWS):
    """Step and null read at every window, and how far the null moves
    between the window that the lines read and the last one. The last two
    windows' agreement is given in % of the last window's step."""
    if sorted(changes) != [0, 63] or len(changes[0]) != len(changes[63]):
        raise blockruns.RunError("the margin needs codes 0 and 63 over the same windows")
    count = len(changes[0])
    if count <= lines_window:
        raise blockruns.RunError(f"the margin needs more than {lines_window} windows, not {count}")
    figures, nulls = {}, []
    for index in range(count):
        step = (changes[63][index] - changes[0][index]) / 63.0
        if step == 0.0:
            raise blockruns.RunError(f"window {index + 1}: the change does not move with the code")
        nulls.append(-changes[0][index] / step)
        figures[f"step_uv_w{index + 1:02d}"] = step
        figures[f"null_code_w{index + 1:02d}"] = nulls[-1]
    step = (changes[63][-1] - changes[0][-1]) / 63.0
    worst = max(abs(changes[code][-1] - changes[code][-2]) for code in (0, 63))
    figures["step_uv"] = step
    figures["null_code"] = nulls[-1]
    figures["null_move_codes"] = nulls[-1] - nulls[lines_window - 1]
    figures["null_wobble_codes"] = max(nulls[lines_window - 1:]) - min(nulls[lines_window - 1:])
    figures["window_agreement_pct"] = 100.0 * worst / abs(step)
    return figures


def line_value(dc0_uv, step_uv, code):
    return dc0_uv + step_uv * code


def sign_search(dc0_uv, step_uv, offset_uv):
    """Successive approximation from the most significant bit, as cal_fsm
    runs it: a trial whose DC change reads positive after the detector's
    offset lies above the null, so its bit is cleared."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if line_value(dc0_uv, step_uv, trial) + offset_uv <= 0.0:
            code = trial
    return code


def iip2_dbm(iip2_1uv_dbm, dc_uv):
    """IIP2 for a residual DC, referred to the input as the trim bench does."""
    if dc_uv == 0.0:
        return math.inf
    return iip2_1uv_dbm - 20.0 * math.log10(abs(dc_uv))


# The range every null must lie in, inside the code ends by four codes
RANGE_CODES = (4.0, 59.0)
MID_CODE = 31.5

# Tolerance margin of each corner's nulls in codes: the farthest that seed 1's
# null read at reltol 1e-4, from 500 ns to 2 us after the blocker, lies from
# the lines' own figure at reltol 1e-3 (runs G1 and G2 against LF5 and LS5,
# design note N39). tt is the move with tolerance in the design review's run
# (R34). ss_hot has no such run and takes the largest margin measured.
MARGIN_CODES = {
    "tt":      0.12,
    "ss_cold": 0.54,
    "ff_cold": 2.6,
    "ss_hot":  2.6,
}


def lines(chain, model, offset_uv, middle=None):
    """Figures of one chip's line from its settled changes at codes 0 and 63
    (and 32 when given) and the model's trim figures. The null must lie
    inside RANGE_CODES by the chip's own window disagreement in codes of its
    own step, and by the corner's tolerance margin, which spread() takes
    off."""
    dc0, dc63 = chain[0]["dc_change_uv"], chain[63]["dc_change_uv"]
    step = (dc63 - dc0) / 63.0
    if step <= 0.0:
        raise blockruns.RunError(f"the chain's DC change does not rise with the code ({dc0:.1f} to {dc63:.1f} uV)")
    worst = max(abs(run["window_agreement_uv"]) for run in chain.values())
    null = -dc0 / step
    searched = sign_search(dc0, step, offset_uv)
    model_code = int(round(model["searched_code"]))
    figures = {
        "chain_dc_code0_uv": dc0,
        "chain_dc_code63_uv": dc63,
        "chain_step_uv": step,
        "chain_null_code": null,
        "null_inside_codes": min(null, 63.0 - null),
        "window_agreement_pct": 100.0 * worst / step,
        "sign_search_code": searched,
        "chain_iip2_searched_dbm": iip2_dbm(model["iip2_1uv_dbm"], line_value(dc0, step, searched)),
        "chain_iip2_mid_dbm": iip2_dbm(model["iip2_1uv_dbm"], line_value(dc0, step, 32)),
        "chain_iip2_model_code_dbm": iip2_dbm(model["iip2_1uv_dbm"], line_value(dc0, step, model_code)),
        "model_searched_code": model_code,
        "model_step_uv": model["step_uv"],
        "model_null_code": -model["dc_code0_uv"] / model["step_uv"],
        "null_from_mid_codes": null - MID_CODE,
        "window_margin_codes": worst / step,
    }
    figures["range_inside_codes"] = (min(null - RANGE_CODES[0], RANGE_CODES[1] - null)
                                     - figures["window_margin_codes"])
    figures["chain_iip2_gain_db"] = figures["chain_iip2_searched_dbm"] - figures["chain_iip2_mid_dbm"]
    if middle is not None:
        figures["chain_dc_code32_uv"] = middle["dc_change_uv"]
        figures["code32_off_line_uv"] = middle["dc_change_uv"] - line_value(dc0, step, 32)
    return figures


def spread(csv_text):
    """Each chip's room inside the range less its corner's tolerance margin,
    and each corner's count and rms of the nulls about mid code, from the
    lines_range and chain_null_mid rows of a lines run's values.csv."""
    rows = list(csv.DictReader(io.StringIO(csv_text)))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise blockruns.RunError("no row, where and value columns in the values file")
    chips, offsets = [], {}
    for row in rows:
        if row["row"] not in ("lines_range", "chain_null_mid"):
            continue
        words = row["where"].split()
        if not words:
            raise blockruns.RunError(f"a {row['row']} row names no corner")
        value = float(row["value"])
        if row["row"] == "lines_range":
            chips.append((row["where"], value - corner_margin(words[0])))
        else:
            offsets.setdefault(words[0], []).append(value)
    if not chips or not offsets:
        raise blockruns.RunError("no lines_range or no chain_null_mid rows in the values file")
    corners = {corner: (len(values), math.sqrt(sum(value ** 2 for value in values) / len(values)))
               for corner, values in offsets.items()}
    return chips, corners


def main_spread(paths):
    try:
        if not paths:
            raise blockruns.RunError("give the values.csv of one or more lines runs")
        text = ""
        for path in paths:
            lines_text = Path(path).read_text().splitlines()
            text += "\n".join(lines_text if not text else lines_text[1:]) + "\n"
        chips, corners = spread(text)
    except (blockruns.RunError, ValueError, OSError) as error:
        blockruns.fail(str(error))
    for where, room in chips:
        print(f"{where}: null {room:.2f} codes inside codes 4 to 59 by its margins, {'inside' if room >= 0 else 'OUTSIDE'}")
    for corner, (count, rms) in corners.items():
        print(f"{corner}: {count} chips, rms of the null about mid code {rms:.2f} codes")
    outside = sum(1 for _, room in chips if room < 0)
    print(f"range: {len(chips) - outside} of {len(chips)} chips inside")


def corner_margin(corner):
    """The corner's tolerance margin in codes, from MARGIN_CODES."""
    if corner not in MARGIN_CODES:
        raise blockruns.RunError(f"no numerical margin is recorded for corner '{corner}'")
    return MARGIN_CODES[corner]


def with_middle():
    """Code 32 runs too at the first SIGNOFF_MIDSEEDS seeds (--at midseeds=N)."""
    seeds = os.environ.get("SIGNOFF_MIDSEEDS")
    if not seeds:
        return False
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed.isdigit():
        raise blockruns.RunError(f"midseeds needs a mismatch sample, not seed '{seed}'")
    return int(seed) <= float(seeds)


def main_levels():
    try:
        blockruns.environment()
        figures = level_figures(level_changes((0, 63), LEVELS_DBM), LEVELS_DBM)
    except (blockruns.RunError, ValueError) as error:
        blockruns.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


def main():
    # The trim bench's block runs need numpy, which the unit tests do without
    import trim_bench

    try:
        blockruns.environment()
        folder = params.write_run(trim_bench.block_parameters())
        printed = blockruns.run_icarus(folder, trim_bench.MODULES, "trim")
        model = {name: blockruns.figure(printed, name, "trim model")
                 for name in ("searched_code", "step_uv", "dc_code0_uv", "iip2_1uv_dbm", "det_offset_uv")}
        offset_uv = model["det_offset_uv"]
        codes = (0, 63, 32) if with_middle() else (0, 63)
        chain = settled_changes(codes)
        middle = chain.pop(32, None)
        figures = lines(chain, model, offset_uv, middle)
    except (blockruns.RunError, ValueError) as error:
        blockruns.fail(str(error))
    print(f"det_offset_uv = {offset_uv:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


def main_margin():
    try:
        blockruns.environment()
        figures = margin_figures(margin_changes())
    except (blockruns.RunError, ValueError) as error:
        blockruns.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    if sys.argv[1:] == ["levels"]:
        main_levels()
    elif sys.argv[1:] == ["margin"]:
        main_margin()
    elif sys.argv[1:2] == ["spread"]:
        main_spread(sys.argv[2:])
    elif sys.argv[1:]:
        blockruns.fail(f"unknown arguments {' '.join(sys.argv[1:])}: give none, 'levels', 'margin' or 'spread FILE...'")
    else:
        main()
