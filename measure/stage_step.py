"""Settling of a full-scale step against the stretched final hold"""
import os

import numpy as np

from measure import waves

FINAL_MARGIN = 5e-9


def figures(folder):
    table = waves.read_table(os.path.join(folder, "stage_step.txt"), ["time", "v(outp)", "v(outn)", waves.PHASE_COLUMN])
    time, phase = table["time"], table[waves.PHASE_COLUMN]
    starts = waves.crossings(time, phase, float(np.max(phase)) / 2, rising=True)
    if starts.size < 3:
        raise waves.MeasureError(f"only {starts.size} hold phases in the step run")

    # Compare 28 ns into the last hold with the end of that stretched hold
    output = table["v(outp)"] - table["v(outn)"]
    start = starts[-1]
    if time[-1] - start < 400e-9:
        raise waves.MeasureError("the last hold is not stretched")
    sampled = float(waves.at(time, output, start + waves.HOLD_DELAY))
    final = float(waves.at(time, output, time[-1] - FINAL_MARGIN))
    before = float(waves.at(time, output, starts[-2] + waves.HOLD_DELAY))
    if final <= 0 or before >= 0:
        raise waves.MeasureError(f"the step does not run from negative ({before:.4g} V) to positive ({final:.4g} V)")
    return {
        "settle_error_pct": 100 * abs(sampled - final) / abs(final),
        "step_final_v": final,
        "step_before_v": before,
    }


if __name__ == "__main__":
    waves.main(figures)
