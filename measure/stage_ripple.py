"""Supply rejection from a 1 MHz sine fitted to the hold samples of each input level"""
import math
import os

import numpy as np

from measure import waves

WAVE = "stage_ripple.txt"
RIPPLE_PEAK = 0.020
RIPPLE_FREQUENCY = 1e6
WARM_UP = 125e-9
PERIODS = 2
HOLDS_PER_PERIOD = 16
SAMPLE_LEAD = 3e-9
LEVEL_TOLERANCE = 1e-3
LEVELS = {"mid": 0.0, "top": 0.15, "bottom": -0.15}


def level_holds(path, levels=LEVELS):
    """Hold instants and differential outputs of each input level, from the turns the levels take."""
    table = waves.read_table(path, ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", waves.PHASE_COLUMN])
    time, phase = table["time"], table[waves.PHASE_COLUMN]
    instants = waves.hold_times(time, phase, float(np.max(phase)), after=WARM_UP)
    instants = instants[instants <= WARM_UP + PERIODS / RIPPLE_FREQUENCY]

    # Fit whole ripple periods only, because the fit carries an offset
    if instants.size != HOLDS_PER_PERIOD * PERIODS:
        raise waves.MeasureError(f"{path}: {instants.size} hold samples in {PERIODS} ripple periods after "
                                 f"{1e9 * WARM_UP:g} ns, not {HOLDS_PER_PERIOD * PERIODS}")

    # Sort each hold by the input it sampled
    sampled = waves.at(time, table["v(inp)"] - table["v(inn)"], instants - waves.HOLD_DELAY - SAMPLE_LEAD)
    output = waves.at(time, table["v(outp)"] - table["v(outn)"], instants)
    names = list(levels)
    values = np.array([levels[name] for name in names])
    nearest = np.argmin(np.abs(sampled[:, None] - values[None, :]), axis=1)
    stray = np.abs(sampled - values[nearest]) > LEVEL_TOLERANCE
    if np.any(stray):
        raise waves.MeasureError(f"{path}: the hold at {1e9 * instants[stray][0]:.1f} ns sampled "
                                 f"{1e3 * sampled[stray][0]:.2f} mV, at no level")
    return {name: (instants[nearest == index], output[nearest == index]) for index, name in enumerate(names)}


def input_ripple(instants, output):
    """Input-referred ripple amplitude of one level's holds."""
    referred = waves.sine_amplitude(instants, output, RIPPLE_FREQUENCY) / waves.CLOSED_LOOP_GAIN
    if not referred > 0:
        raise waves.MeasureError(f"no ripple at {RIPPLE_FREQUENCY:g} Hz in the hold samples")
    return referred


def figures(folder, levels=LEVELS):
    holds = level_holds(os.path.join(folder, WAVE), levels)
    result = {}
    rejection = {}
    for name, (instants, output) in holds.items():
        # Each level must see the ripple over most of its phase
        if instants.size < PERIODS * HOLDS_PER_PERIOD // len(levels):
            raise waves.MeasureError(f"{WAVE}: only {instants.size} holds at the {name} level")
        referred = input_ripple(instants, output)
        rejection[name] = 20 * math.log10(RIPPLE_PEAK / referred)
        result[f"psrr_{name}_db"] = rejection[name]
        result[f"ripple_{name}_input_uv"] = 1e6 * referred
        result[f"ripple_{name}_samples"] = instants.size

    # Pick the worst level
    worst = min(rejection, key=rejection.get)
    result["psrr_db"] = rejection[worst]
    result["psrr_worst_level_mv"] = 1000 * levels[worst]
    return result


if __name__ == "__main__":
    waves.main(figures)
