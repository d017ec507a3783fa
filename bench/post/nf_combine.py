# ============================================================================
# nf_combine.py : noise figure of the chain from two .noise runs
# ============================================================================
"""Noise figure at the IF from .noise of the LNTA and of the TIA.

F = (pi^2 / 8) F_lnta + F_tia. F_lnta is the LNTA's noise factor at the RF,
from the output noise contributions of the source, the LNTA and its bias over
those of the source alone, with the source taken at 290 K. The mixer and TIA
that load the LNTA in that run are left out of F_lnta, because their noise is
in F_tia: the TIA's input-referred noise current at the IF, with one
conducting switch a side and, across the pair, a noiseless resistor equal to
the magnitude of the LNTA's differential output impedance at 2.44 GHz as its
source, over the source's own noise current at that node: its EMF through the
LNTA's transconductance with the I switches held on, times sqrt(2)/pi,
counted in both sidebands. ngspice's transient is noiseless, so this is an
estimate.

Every poly resistor must make thermal noise in at least one of the two runs
(noise_lnta.txt and noise_tia.txt, ngspice's noise summaries), or the figure
is refused. Values read from the deck's log (differential, per root hertz):

  lnta_gm_s       source EMF to LNTA output current at the RF (A/V)
  tia_inoise_a    TIA noise referred to its input current at the IF (A)
  source_ohm      source resistance of the RF port (ohm, differential)
"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import BenchError, lines, main, number, printed_values, run_folder  # noqa: E402

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
FOLDING = math.pi ** 2 / 8
MIXER_CURRENT_GAIN = math.sqrt(2) / math.pi
NAMES = ("lnta_gm_s", "tia_inoise_a", "source_ohm")
SUMMARIES = ("noise_lnta.txt", "noise_tia.txt")
SOURCE_DEVICES = ("rsp", "rsn")
LNTA_BLOCKS = ("xlnta", "xbias")

# One device's whole contribution, and a poly resistor's thermal part
CONTRIBUTION = re.compile(r"^\s*onoise[._](\w+)\.?(\S*)\s*=\s*(\S+)\s*$")
PART = re.compile(r"(^|[._])(id|igs|igd|igb|rbdb|rbsb|rbps|rbpd|rbpb|1overf|thermal|shot|flicker|rs|rd|rg)$")
POLY_PART = re.compile(r"^\s*onoise_(r\.\S+)\.(rbody|rhead)_thermal\s*=\s*(\S+)\s*$")


def contributions(path):
    """{device: output noise density} of each device's whole contribution in a summary."""
    found = {}
    for line in lines(path):
        match = CONTRIBUTION.match(line)
        if not match or match[1] == "spectrum":
            continue
        device = f"{match[1]}.{match[2]}" if match[2] else match[1]
        if not PART.search(device):
            found[device] = number(match[3], path, line)
    if not found:
        raise BenchError(f"{path} lists no noise contribution")
    return found


def lnta_factor(found, circuit_celsius):
    """Noise factor of the source, LNTA and bias, with the source at 290 K."""
    circuit_kelvin = circuit_celsius + 273.15
    if circuit_kelvin <= 0:
        raise BenchError(f"temperature {circuit_celsius:g} C is below absolute zero")
    source = [value for device, value in found.items() if device in SOURCE_DEVICES]
    if len(source) != len(SOURCE_DEVICES):
        raise BenchError(f"the LNTA summary lacks the source resistors {', '.join(SOURCE_DEVICES)}")
    lnta = [value for device, value in found.items() if any(f".{block}." in f".{device}." for block in LNTA_BLOCKS)]
    if not lnta:
        raise BenchError("the LNTA summary holds no device of the LNTA or its bias")
    source_power = sum(value ** 2 for value in source)
    if not source_power > 0:
        raise BenchError("the source resistors make no noise")
    return 1 + sum(value ** 2 for value in lnta) / (source_power * SOURCE_KELVIN / circuit_kelvin)


def noise_figure(factor, values):
    for name in NAMES:
        if not values[name] > 0:
            raise BenchError(f"{name} = {values[name]:g} must be positive")
    source_current = 2 * 4 * BOLTZMANN * SOURCE_KELVIN * values["source_ohm"] * (values["lnta_gm_s"] * MIXER_CURRENT_GAIN) ** 2
    tia_factor = values["tia_inoise_a"] ** 2 / source_current
    total = FOLDING * factor + tia_factor
    return {"nf_db": 10 * math.log10(total), "lnta_factor": factor, "tia_factor": tia_factor}


def poly_resistors(paths):
    """Number of poly resistors seen; fails if any makes no thermal noise in every summary."""
    loudest = {}
    for path in paths:
        for line in lines(path):
            match = POLY_PART.match(line)
            if match:
                name = f"{match[1]}.{match[2]}"
                loudest[name] = max(loudest.get(name, 0.0), number(match[3], path, line))
    if not loudest:
        raise BenchError("the noise summaries list no poly resistor")
    silent = sorted(name for name, value in loudest.items() if not value > 0)
    if silent:
        raise BenchError(f"poly resistors without thermal noise: {', '.join(silent[:5])}")
    return len({name.rsplit(".", 1)[0] for name in loudest})


def figures():
    folder = run_folder()
    count = poly_resistors([folder / name for name in SUMMARIES])
    values = printed_values(folder / "run.log", NAMES)
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(celsius)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP = {celsius!r} is not a number") from None
    factor = lnta_factor(contributions(folder / SUMMARIES[0]), celsius)
    return noise_figure(factor, values) | {"poly_resistors": count}


if __name__ == "__main__":
    main(figures)
