"""Stage transfer figures from the staircase run"""
import os

import numpy as np

from measure import residue, waves

WARM_UP = 100e-9
VOCM = 0.70
COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", waves.PHASE_COLUMN, "i(vsupply)"]
RESIDUE_COLUMNS = ["time", "v(residuep)", "v(residuen)"]
RESIDUE_TOLERANCE = 1e-3

WAVE = "stage_transfer.txt"


def hold_samples(folder, name=WAVE):
    """The waveform table, the hold-phase starts, and the sampled input, output and common mode."""
    table = waves.read_table(os.path.join(folder, name), COLUMNS)
    time = table["time"]
    high = float(np.max(table[waves.PHASE_COLUMN]))
    instants = waves.hold_times(time, table[waves.PHASE_COLUMN], high, after=WARM_UP)
    if instants.size < 8:
        raise waves.MeasureError(f"{name}: only {instants.size} hold samples")

    # Take the input as it stood at the end of sampling, just before the hold phase
    starts = instants - waves.HOLD_DELAY
    sampled = waves.at(time, table["v(inp)"] - table["v(inn)"], starts - 3e-9)
    output = waves.at(time, table["v(outp)"] - table["v(outn)"], instants)
    common = waves.at(time, (table["v(outp)"] + table["v(outn)"]) / 2, instants)
    return table, starts, sampled, output, common


def check_residue(path, sign):
    """Fail unless the run's load carried the generated residue sequence with the given sign."""
    table = waves.read_table(path, RESIDUE_COLUMNS)
    middles = residue.FIRST + residue.EDGE + residue.PERIOD * (np.arange(residue.TRANSFER_LEVELS) + 0.5)
    middles = middles[middles < table["time"][-1]]
    seen = waves.at(table["time"], table["v(residuep)"] - table["v(residuen)"], middles)
    expected = residue.waveform(middles, sign)
    if middles.size == 0 or np.max(np.abs(seen - expected)) > RESIDUE_TOLERANCE:
        raise waves.MeasureError(f"{path}: the load's residue is not the generated sequence with sign {sign:+d}")


def run_figures(folder, name, sign):
    check_residue(os.path.join(folder, name), sign)
    table, starts, sampled, output, common = hold_samples(folder, name)
    time = table["time"]
    error = output - waves.CLOSED_LOOP_GAIN * sampled
    slope, intercept = waves.gain_slope(sampled, output)

    # Average the supply current over whole clock periods
    window = (time >= starts[0]) & (time <= starts[-1])
    span = time[window]
    current = -np.trapezoid(table["i(vsupply)"][window], span) / (span[-1] - span[0])
    return {
        "starts": starts,
        "sampled": sampled,
        "error": error,
        "hold_error_pct": 100 * float(np.max(np.abs(error))) / waves.OUTPUT_FULL_SCALE,
        "gain_error_pct": 100 * abs(slope / waves.CLOSED_LOOP_GAIN - 1),
        "vocm_error_mv": 1000 * float(np.max(np.abs(common - VOCM))),
        "idd_ma": 1000 * current,
        "offset_signed_mv": 1000 * intercept,
        "offset_mv": 1000 * abs(intercept),
    }


def figures(folder):
    run = run_figures(folder, WAVE, 1)
    names = ["hold_error_pct", "gain_error_pct", "vocm_error_mv", "idd_ma", "offset_mv", "offset_signed_mv"]
    result = {name: run[name] for name in names}
    result["hold_samples"] = run["starts"].size
    return result


if __name__ == "__main__":
    waves.main(figures)
