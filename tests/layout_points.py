"""Points of the comparator's space for the drawing tests: four corners and a fixed-seed sample."""

import random

from shoalfit.candidate import ROOT
from shoalfit.space import load_space
from shoalfit.stage import load_stage

SEED = 1
SAMPLES = 20
CAPACITORS = ("cin", "cref", "cband")

# points whose drawing or match is a listed miss, with a fragment of the step's message
MISSES = {}

# points whose twins see unequal wiring, with the figures that miss
UNEVEN = {
    "devices_low_capacitors_high": "totals 4.70% (bp/bn)",
    "devices_high_capacitors_low": "clock coupling 0.183 fF (bp/bn to p2_b)",
    "devices_high_capacitors_high": "clock coupling 0.156 fF (bp/bn to lat_d)",
    "sample_01": "totals 2.48% (ap/an)",
    "sample_02": "clock coupling 0.122 fF (bp/bn to p2_b), totals 2.01% (bp/bn)",
    "sample_03": "clock coupling 0.110 fF (bp/bn to p2_b)",
    "sample_04": "clock coupling 0.110 fF (bp/bn to p2_b)",
    "sample_05": "totals 2.19% (ap/an)",
    "sample_07": "clock coupling 0.114 fF (ap/an to lat_d)",
    "sample_08": "clock coupling 0.125 fF (bp/bn to p2_b), totals 2.89% (bp/bn)",
    "sample_09": "totals 2.73% (bp/bn)",
    "sample_12": "clock coupling 0.106 fF (bp/bn to p2_b)",
    "sample_13": "totals 2.70% (xp/xn)",
    "sample_14": "clock coupling 0.107 fF (bp/bn to lat_d)",
    "sample_16": "clock coupling 0.126 fF (bp/bn to p2_b)",
}


def space():
    stage = load_stage(ROOT / "stages" / "stage_1p5b_2msps.toml")
    return load_space(ROOT / "sizing" / "comparator.space.toml", ROOT / "sizing" / "comparator.toml", stage.max_t_pre)


def is_capacitor(variable):
    return variable.name.split(".")[0] in CAPACITORS


def corners():
    """Every variable at its lower or upper end, the transistors and the capacitors taken apart."""
    variables = space().variables
    found = {}
    for devices in ("low", "high"):
        for capacitors in ("low", "high"):
            found[f"devices_{devices}_capacitors_{capacitors}"] = {
                variable.name: variable.value(
                    0 if (capacitors if is_capacitor(variable) else devices) == "low" else variable.count - 1)
                for variable in variables
            }
    return found


def sample():
    variables = space().variables
    draw = random.Random(SEED)
    return {f"sample_{number:02d}": {variable.name: variable.value(draw.randrange(variable.count))
                                     for variable in variables}
            for number in range(SAMPLES)}
