# ============================================================================
# figures.py : read bench outputs for the post-processing scripts
# ============================================================================
"""Readers shared by the post-processing scripts of the benches.

Every reader raises BenchError on a missing, empty or garbled input, so a
bench whose simulation went wrong fails instead of printing a figure.
"""

import math
import os
import re
import sys
from pathlib import Path


class BenchError(Exception):
    pass


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:\S.*)?$")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set; run this script as a bench's post")
    return Path(folder)


def lines(path):
    """The lines of a bench output, which must exist."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace").splitlines()


def number(text, path, line):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{path}: '{line.strip()}' holds no number") from None


def printed_values(path, names):
    """The last value printed as 'name = number' for each of names."""
    found = {}
    for line in lines(path):
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = float(match[2])
    absent = [name for name in names if name not in found]
    if absent:
        raise BenchError(f"{path} prints no value for {', '.join(absent)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{path} prints no finite value for {', '.join(bad)}")
    return found


def columns(path, count):
    """Rows of a wrdata file with count (time, value) pairs, as lists of floats."""
    rows = []
    for row, line in enumerate(lines(path), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise BenchError(f"{path}:{row}: {len(words)} columns, expected {2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{row}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{row}: a value is not finite")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path} holds no data")
    return rows


def main(function):
    """Run a post script's function, printing its figures or failing with its reason."""
    try:
        for name, value in function().items():
            print(f"{name} = {value:.6g}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
