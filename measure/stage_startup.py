"""Time from the supply ramp to the first of the hold samples that stay within limits"""
import os

import numpy as np

from measure import waves

LIMIT_PCT = 0.39
PHASE_HIGH = 1.0


def figures(folder):
    table = waves.read_table(os.path.join(folder, "stage_startup.txt"), ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", waves.PHASE_COLUMN])
    time = table["time"]

    # Take only holds whose phase reached a full level, since the clock generator wakes with the supply
    instants = waves.hold_times(time, table[waves.PHASE_COLUMN], PHASE_HIGH)
    if instants.size < 4:
        raise waves.MeasureError(f"only {instants.size} hold samples in the start-up run")
    expected = waves.CLOSED_LOOP_GAIN * waves.at(time, table["v(inp)"] - table["v(inn)"], instants)
    error = 100 * np.abs(waves.at(time, table["v(outp)"] - table["v(outn)"], instants) - expected) / waves.OUTPUT_FULL_SCALE
    bad = np.nonzero(error > LIMIT_PCT)[0]
    if bad.size and bad[-1] == instants.size - 1:
        raise waves.MeasureError(f"the last hold sample is still {error[-1]:.3g}% off at {1e6 * instants[-1]:.3g} us")
    first = 0 if bad.size == 0 else bad[-1] + 1
    return {
        "startup_us": 1e6 * instants[first],
        "startup_final_error_pct": float(error[-1]),
    }


if __name__ == "__main__":
    waves.main(figures)
