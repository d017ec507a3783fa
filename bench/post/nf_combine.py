# ============================================================================
# nf_combine.py : noise figure of the chain from two .noise runs
# ============================================================================
"""Noise figure at the IF from .noise of the LNTA and of the TIA.

F = (pi^2 / 8) F_lnta + F_tia. F_lnta is the LNTA's noise factor at the RF,
with the source taken at 290 K. F_tia is the TIA's input-referred noise current
at the IF (its source being the switch resistance and the LNTA's output
resistance) over the source's own noise current at that node, counted in both
sidebands. ngspice's transient is noiseless, so this is an estimate.

Values read from the deck's log (all differential, densities per root hertz):
  lnta_inoise_v   LNTA noise referred to the source EMF at the RF (V)
  lnta_gm_s       source EMF to LNTA output current at the RF (A/V)
  tia_inoise_a    TIA noise referred to its input current at the IF (A)
  source_ohm      source resistance of the RF port (ohm, differential)
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import BenchError, main, printed_values, run_folder  # noqa: E402

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
FOLDING = math.pi ** 2 / 8
MIXER_CURRENT_GAIN = math.sqrt(2) / math.pi
NAMES = ("lnta_inoise_v", "lnta_gm_s", "tia_inoise_a", "source_ohm")


def noise_figure(values, circuit_celsius):
    for name in NAMES:
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]:g} must be positive")
    circuit_kelvin = circuit_celsius + 273.15
    if circuit_kelvin <= 0:
        raise BenchError(f"temperature {circuit_celsius:g} C is below absolute zero")
    resistance = values["source_ohm"]

    # LNTA: remove the source's own noise at the circuit temperature
    source_density = 4 * BOLTZMANN * SOURCE_KELVIN * resistance
    added = values["lnta_inoise_v"] ** 2 - 4 * BOLTZMANN * circuit_kelvin * resistance
    if added < 0:
        raise BenchError("the LNTA's input noise is below its source's own: the source resistor is noiseless or the figure is wrong")
    lnta_factor = 1 + added / source_density

    # TIA: against the source's current at the TIA input, both sidebands
    source_current = 2 * source_density * (values["lnta_gm_s"] * MIXER_CURRENT_GAIN) ** 2
    tia_factor = values["tia_inoise_a"] ** 2 / source_current

    total = FOLDING * lnta_factor + tia_factor
    return {"nf_db": 10 * math.log10(total), "lnta_factor": lnta_factor, "tia_factor": tia_factor}


def figures():
    values = printed_values(run_folder() / "run.log", NAMES)
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(celsius)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP = {celsius!r} is not a number") from None
    return noise_figure(values, celsius)


if __name__ == "__main__":
    main(figures)
