"""Supply rejection from a 1 MHz sine fitted to the hold samples"""
import math
import os

import numpy as np

from measure import waves

RIPPLE_PEAK = 0.020
RIPPLE_FREQUENCY = 1e6
WARM_UP = 250e-9
PERIODS = 3


def figures(folder):
    table = waves.read_table(os.path.join(folder, "stage_ripple.txt"), ["time", "v(outp)", "v(outn)", waves.PHASE_COLUMN])
    time, phase = table["time"], table[waves.PHASE_COLUMN]
    instants = waves.hold_times(time, phase, float(np.max(phase)), after=WARM_UP)
    instants = instants[instants <= WARM_UP + PERIODS / RIPPLE_FREQUENCY]
    if instants.size < 16 * PERIODS - 1:
        raise waves.MeasureError(f"only {instants.size} hold samples over {PERIODS} ripple periods")
    output = waves.at(time, table["v(outp)"] - table["v(outn)"], instants)
    referred = waves.sine_amplitude(instants, output, RIPPLE_FREQUENCY) / waves.CLOSED_LOOP_GAIN
    return {
        "psrr_db": 20 * math.log10(RIPPLE_PEAK / referred),
        "ripple_input_uv": 1e6 * referred,
        "ripple_samples": instants.size,
    }


if __name__ == "__main__":
    waves.main(figures)
