# ============================================================================
# blockruns.py : block runs of the model, under signoff's corner and seed
# ============================================================================
"""Runs the model's block decks with the header and netlist that signoff
chose for this corner and sample, and reads their figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(RuntimeError):
    pass


def environment():
    """The corner and netlist that signoff gave this run."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("not run by signoff: " + ", ".join(missing) + " unset")
    for name in names[:2]:
        if not Path(os.environ[name]).is_file():
            raise RunError(f"{name} names no file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def deck_text(text, header, netlist, params=None):
    """A deck with signoff's header and netlist after its title line, and the
    given parameters after the deck's own defaults, so that they win. They go
    ahead of the control block or the final .end, never inside a .ends."""
    lines = text.splitlines()
    title, body = lines[0], lines[1:]
    extra = [f".param {key} = {value}" for key, value in (params or {}).items()]
    stop = next((n for n, line in enumerate(body)
                 if line.lower().split()[:1] in ([".control"], [".end"])), len(body))
    return "\n".join([title, f".include {header}", f".include {netlist}"] +
                     body[:stop] + extra + body[stop:]) + "\n"


def run_deck(deck, name, params=None):
    """Runs one deck in its own folder and returns its log text."""
    return run_decks([(deck, name, params)])[0]


def run_decks(runs):
    """Runs several decks side by side, each in its own folder and on one
    thread, and returns their log texts in the order given."""
    env = environment()
    started = []
    for deck, name, params in runs:
        folder = Path(env["SIGNOFF_DIR"]) / "blocks" / name
        folder.mkdir(parents=True, exist_ok=True)
        text = deck_text((ROOT / deck).read_text(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params)
        (folder / "run.sp").write_text(text)
        (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
        log = open(folder / "run.log", "w")
        started.append((name, folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                                             stdout=log, stderr=subprocess.STDOUT)))
    codes = [process.wait() for _, _, _, process in started]
    logs = []
    for (name, folder, log, _), returncode in zip(started, codes):
        log.close()
        log_text = (folder / "run.log").read_text()
        if returncode != 0:
            raise RunError(f"{name}: ngspice exited with {returncode}, see {folder}/run.log")
        for fault in ("Error", "error:", "simulation(s) aborted", "doAnalyses"):
            if fault in log_text:
                raise RunError(f"{name}: ngspice reported '{fault}', see {folder}/run.log")
        logs.append(log_text)
    return logs


def figure(log_text, name, run):
    """One figure printed as 'name = number', the last where a measure
    and an echo both print it."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log_text, re.M)
    if not found:
        raise RunError(f"{run}: no '{name} = number' in its log")
    return float(found[-1])


def table(log_text, prefix, run, columns=2):
    """Rows printed as 'prefix_k = x y', in order of k. Every row must hold
    exactly its numbers, and k must run on without a gap or a repeat."""
    rows = {}
    for index, text in re.findall(rf"^{re.escape(prefix)}_(\d+)\s*=(.*)$", log_text, re.M):
        values = text.split()
        if len(values) != columns or not all(re.fullmatch(NUMBER, value) for value in values):
            raise RunError(f"{run}: row {prefix}_{index} reads '{text.strip()}'")
        if int(index) in rows:
            raise RunError(f"{run}: row {prefix}_{index} is printed twice")
        rows[int(index)] = tuple(float(value) for value in values)
    if len(rows) < 3:
        raise RunError(f"{run}: table '{prefix}' has {len(rows)} rows")
    first = min(rows)
    if sorted(rows) != list(range(first, first + len(rows))):
        raise RunError(f"{run}: table '{prefix}' skips a row")
    return [rows[index] for index in sorted(rows)]


def rising(rows, run):
    """Checks that the first column of a table rises strictly from above zero."""
    amplitudes = [row[0] for row in rows]
    if amplitudes[0] <= 0 or any(later <= earlier for earlier, later in zip(amplitudes, amplitudes[1:])):
        raise RunError(f"{run}: the table's first column does not rise from above zero")
    return rows


def run_icarus(folder, modules, name):
    """Compiles modules with the parameter file in folder, runs them, and
    returns what they printed. Any compile or run error, or a printed
    'error:', stops the bench."""
    binary = Path(folder) / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)] +
                           [str(ROOT / module) for module in modules],
                           capture_output=True, text=True)
    if built.returncode != 0:
        fail(f"{name} does not compile:\n" + built.stderr)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "error:" in ran.stdout:
        fail(f"{name} run failed, see " + str(Path(folder) / f"{name}.log"))
    return ran.stdout


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
