"""Stage transfer figures from the staircase run"""
import os

import numpy as np

from measure import waves

WARM_UP = 100e-9
VOCM = 0.70
COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", waves.PHASE_COLUMN, "i(vsupply)"]


def hold_samples(folder):
    """The waveform table, the hold-phase starts, and the sampled input, output and common mode."""
    table = waves.read_table(os.path.join(folder, "stage_transfer.txt"), COLUMNS)
    time = table["time"]
    high = float(np.max(table[waves.PHASE_COLUMN]))
    instants = waves.hold_times(time, table[waves.PHASE_COLUMN], high, after=WARM_UP)
    if instants.size < 8:
        raise waves.MeasureError(f"only {instants.size} hold samples")

    # Take the input as it stood at the end of sampling, just before the hold phase
    starts = instants - waves.HOLD_DELAY
    sampled = waves.at(time, table["v(inp)"] - table["v(inn)"], starts - 3e-9)
    output = waves.at(time, table["v(outp)"] - table["v(outn)"], instants)
    common = waves.at(time, (table["v(outp)"] + table["v(outn)"]) / 2, instants)
    return table, starts, sampled, output, common


def figures(folder):
    table, starts, sampled, output, common = hold_samples(folder)
    time = table["time"]

    error = output - waves.CLOSED_LOOP_GAIN * sampled
    slope, _ = waves.gain_slope(sampled, output)

    # Average the supply current over whole clock periods
    first, last = starts[0], starts[-1]
    window = (time >= first) & (time <= last)
    span = time[window]
    current = -np.trapezoid(table["i(vsupply)"][window], span) / (span[-1] - span[0])

    return {
        "hold_error_pct": 100 * float(np.max(np.abs(error))) / waves.OUTPUT_FULL_SCALE,
        "gain_error_pct": 100 * abs(slope / waves.CLOSED_LOOP_GAIN - 1),
        "vocm_error_mv": 1000 * float(np.max(np.abs(common - VOCM))),
        "idd_ma": 1000 * current,
        "hold_samples": starts.size,
    }


if __name__ == "__main__":
    waves.main(figures)
