"""Supply rejection from a 1 MHz sine fitted to the hold samples"""
import math
import os

import numpy as np

from measure import waves

RIPPLE_PEAK = 0.020
RIPPLE_FREQUENCY = 1e6
WARM_UP = 125e-9
PERIODS = 1
HOLDS_PER_PERIOD = 16
LEVELS = {"mid": 0.0, "top": 0.15, "bottom": -0.15}


def input_ripple(path):
    """Input-referred ripple amplitude and the number of hold samples it was fitted to."""
    table = waves.read_table(path, ["time", "v(outp)", "v(outn)", waves.PHASE_COLUMN])
    time, phase = table["time"], table[waves.PHASE_COLUMN]
    instants = waves.hold_times(time, phase, float(np.max(phase)), after=WARM_UP)
    instants = instants[instants <= WARM_UP + PERIODS / RIPPLE_FREQUENCY]

    # Fit whole ripple periods only, because the fit carries an offset
    if instants.size != HOLDS_PER_PERIOD * PERIODS:
        raise waves.MeasureError(f"{path}: {instants.size} hold samples in {PERIODS} ripple periods after "
                                 f"{1e9 * WARM_UP:g} ns, not {HOLDS_PER_PERIOD * PERIODS}")
    output = waves.at(time, table["v(outp)"] - table["v(outn)"], instants)
    referred = waves.sine_amplitude(instants, output, RIPPLE_FREQUENCY) / waves.CLOSED_LOOP_GAIN
    if not referred > 0:
        raise waves.MeasureError(f"{path}: no ripple at {RIPPLE_FREQUENCY:g} Hz in the hold samples")
    return referred, instants.size


def figures(folder, levels=LEVELS):
    result = {}
    rejection = {}
    for name, level in levels.items():
        referred, samples = input_ripple(os.path.join(folder, f"stage_ripple_{name}.txt"))
        rejection[name] = 20 * math.log10(RIPPLE_PEAK / referred)
        result[f"psrr_{name}_db"] = rejection[name]
        result[f"ripple_{name}_input_uv"] = 1e6 * referred
        result[f"ripple_{name}_samples"] = samples

    # Pick the worst level
    worst = min(rejection, key=rejection.get)
    result["psrr_db"] = rejection[worst]
    result["psrr_worst_level_mv"] = 1000 * levels[worst]
    return result


if __name__ == "__main__":
    waves.main(figures)
