# ============================================================================
# attribution.py : which block's mismatch moves the blocker DC
# ============================================================================
"""Command of the attribution bench. At the corner and mismatch sample that
signoff gives it, runs the whole chain under the -10 dBm blocker at one code
(32 unless --at attcode=N) as drawn, with no mismatch anywhere, and once for
each block of rx_top with that block's mismatch taken out while every other
instance keeps its draw. Each printed share is the settled DC change of the
whole chip less that of the chip without the block's mismatch.

The mismatch is taken out by a wrapper that sets the kit's MC_MM_SWITCH to 0
in the instance's parameter scope. The kit reads it inside each device card,
so the wrapper reaches every device below the instance, and the other
instances keep their draws (design note N35)."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockruns     # noqa: E402
import chain_lines   # noqa: E402

ROOT = blockruns.ROOT
TOP = "spice/rx_top.spice"
DECK = "model/runs/chain_blocker.sp"
BLOCKS = ("Xlnta", "Xmixi", "Xmixq", "Xtiai", "Xbias", "Xdac")


def subckt_ports(texts, name):
    """Port list of the first definition of a subcircuit, as ngspice takes
    the first one, with continuation lines joined."""
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        for line in joined.splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
                return [word for word in words[2:] if "=" not in word]
    raise blockruns.RunError(f"no subcircuit '{name}' in the netlists")


def without_mismatch(top_text, instance, netlists):
    """rx_top with one instance's subcircuit swapped for a wrapper that sets
    MC_MM_SWITCH to 0 around it."""
    lines = top_text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise blockruns.RunError(f"rx_top holds {len(found)} instances named {instance}")
    index = found[0]
    if index + 1 < len(lines) and lines[index + 1].startswith("+"):
        raise blockruns.RunError(f"{instance} runs on over a continuation line")
    words = lines[index].split()
    cell = words[-1]
    wrapper = f"{cell}_matched"
    lines[index] = " ".join(words[:-1] + [wrapper])
    ports = subckt_ports(netlists, cell)
    start = next(number for number, line in enumerate(lines) if line.lower().startswith(".subckt rx_top"))
    definition = [f".subckt {wrapper} {' '.join(ports)} MC_MM_SWITCH=0",
                  f"Xmatched {' '.join(ports)} {cell}",
                  f".ends {wrapper}", ""]
    return "\n".join(lines[:start] + definition + lines[start:]) + "\n"


def variant_deck(folder, name, top_text):
    """A copy of the chain's blocker deck that includes its own rx_top."""
    top = folder / f"rx_top_{name}.spice"
    top.write_text(top_text)
    deck_text = (ROOT / DECK).read_text()
    if f".include {TOP}" not in deck_text:
        raise blockruns.RunError(f"{DECK} does not include {TOP}")
    deck = folder / f"chain_blocker_{name}.sp"
    deck.write_text(deck_text.replace(f".include {TOP}", f".include {top}"))
    return deck


def shares(changes, blocks):
    """Each block's share of the chip's DC change and what the shares leave
    unexplained, from the settled changes of every variant."""
    missing = [name for name in ("chip", "matched") + tuple(blocks) if name not in changes]
    if missing:
        raise blockruns.RunError("no settled change for " + ", ".join(missing))
    chip = changes["chip"]["dc_change_uv"]
    figures = {"dc_chip_uv": chip,
               "dc_matched_uv": changes["matched"]["dc_change_uv"],
               "mismatch_uv": chip - changes["matched"]["dc_change_uv"]}
    for block in blocks:
        figures[f"share_{block.lower()}_uv"] = chip - changes[block]["dc_change_uv"]
    figures["unexplained_uv"] = figures["mismatch_uv"] - sum(figures[f"share_{block.lower()}_uv"] for block in blocks)
    figures["worst_agreement_uv"] = max(abs(change["window_agreement_uv"]) for change in changes.values())
    return figures


def main():
    try:
        env = blockruns.environment()
        code = int(float(os.environ.get("SIGNOFF_ATTCODE", "32")))
        if not 0 <= code <= 63:
            raise blockruns.RunError(f"code {code} lies outside 0 to 63")
        folder = Path(env["SIGNOFF_DIR"]) / "attribution"
        folder.mkdir(parents=True, exist_ok=True)
        top_text = (ROOT / TOP).read_text()
        netlists = [Path(env["SIGNOFF_NETLIST"]).read_text()] + \
                   [path.read_text() for path in sorted((ROOT / "spice").glob("*.spice"))]

        # Chip as drawn, chip without mismatch, and one block matched at a time
        decks = {"chip": DECK}
        for block in BLOCKS:
            decks[block] = variant_deck(folder, block.lower(), without_mismatch(top_text, block, netlists))
        runs = []
        for name, deck in decks.items():
            for state, blocker in (("on", 1), ("off", 0)):
                runs.append((deck, f"attribution_{name.lower()}_{state}", {"code": code, "blocker": blocker}))
        matched = {"code": code, "MC_MM_SWITCH": 0}
        runs += [(DECK, "attribution_matched_on", dict(matched, blocker=1)),
                 (DECK, "attribution_matched_off", dict(matched, blocker=0))]
        logs = blockruns.run_decks(runs)
        names = list(decks) + ["matched"]
        changes = {name: chain_lines.window_figures(logs[2 * index], logs[2 * index + 1], code)
                   for index, name in enumerate(names)}
        figures = shares(changes, BLOCKS)
    except (blockruns.RunError, ValueError, OSError) as error:
        blockruns.fail(str(error))
    print(f"code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
