"""Residue staircase figures"""
import math
import os
import re

import numpy as np

from measure import waves

WAVE = "residue_transfer.txt"
LOG = "run.log"
COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", waves.PHASE_COLUMN, "i(vsupply)", "v(dhi)", "v(dlo)"]
PERIOD = 62.5e-9
WARM_UP = 2 * PERIOD
SAMPLE_LEAD = 3e-9
REFERENCE = 0.15
THRESHOLD = 0.0375
CODE_MARGIN = 0.040
STRADDLE = 0.1e-3
LEVELS = 20
VOCM = 0.70
CODE_NAMES = {1: "plus", 0: "zero", -1: "minus"}


def read_thresholds(path):
    """High and low thresholds in V of differential input, as the deck printed them in mV.

    The deck also prints threshold_edges, the count of search ends that stayed on the edge of
    their range; a search that never changed its code has found no threshold.
    """
    if not os.path.isfile(path):
        raise waves.MeasureError(f"{path}: no such file")
    values = {}
    for line in open(path):
        match = re.match(r"\s*(threshold_high_mv|threshold_low_mv|threshold_edges)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = 1e-3 * float(match.group(2))
            except ValueError:
                raise waves.MeasureError(f"{path}: unreadable value in '{line.strip()}'") from None
    for name in ("threshold_high_mv", "threshold_low_mv", "threshold_edges"):
        if name not in values or not math.isfinite(values[name]):
            raise waves.MeasureError(f"{path}: no {name}")
    if values["threshold_edges"] != 0:
        raise waves.MeasureError(f"{path}: a threshold search ended on the edge of its range")
    if values["threshold_low_mv"] >= values["threshold_high_mv"]:
        raise waves.MeasureError(f"{path}: the low threshold is not below the high one")
    return values["threshold_high_mv"], values["threshold_low_mv"]


def codes(dhi, dlo, high, instants):
    """Code D = dhi + dlo - 1 at each hold sample, each line high above half the supply."""
    upper = dhi > high / 2
    lower = dlo > high / 2
    broken = upper & ~lower
    if np.any(broken):
        raise waves.MeasureError(f"dhi high with dlo low at {1e9 * instants[broken][0]:.2f} ns")
    return upper.astype(int) + lower.astype(int) - 1


def hold_samples(path):
    """The table, hold starts, and the sampled input, output, common mode and code of each hold."""
    table = waves.read_table(path, COLUMNS)
    time = table["time"]
    high = float(np.max(table[waves.PHASE_COLUMN]))

    # Skip every hold that starts within the two warm-up periods
    instants = waves.hold_times(time, table[waves.PHASE_COLUMN], high, after=WARM_UP + waves.HOLD_DELAY)
    if instants.size == 0:
        raise waves.MeasureError(f"{path}: no hold that starts after {1e9 * WARM_UP:g} ns")

    # Take the input as it stood at the end of sampling
    starts = instants - waves.HOLD_DELAY
    sampled = waves.at(time, table["v(inp)"] - table["v(inn)"], starts - SAMPLE_LEAD)
    output = waves.at(time, table["v(outp)"] - table["v(outn)"], instants)
    common = waves.at(time, (table["v(outp)"] + table["v(outn)"]) / 2, instants)
    code = codes(waves.at(time, table["v(dhi)"], instants), waves.at(time, table["v(dlo)"], instants), high, instants)
    return table, starts, sampled, output, common, code


def ideal_codes(sampled):
    return (np.asarray(sampled) > THRESHOLD).astype(int) + (np.asarray(sampled) > -THRESHOLD).astype(int) - 1


def straddle(sampled, error, code, threshold, upper_code):
    """Error step across a threshold, between the closest samples that decided either code.

    The staircase must hold a level within STRADDLE on each side of the threshold that its
    search found. Those levels decide late, and either code is right there, so the step is
    taken between the highest sample of the lower code and the lowest of the upper code.
    """
    below = np.nonzero(sampled < threshold)[0]
    above = np.nonzero(sampled >= threshold)[0]
    if below.size == 0 or above.size == 0:
        raise waves.MeasureError(f"no level on both sides of the threshold at {1e3 * threshold:.3f} mV")
    nearest_below = threshold - np.max(sampled[below])
    nearest_above = np.min(sampled[above]) - threshold
    if nearest_below > STRADDLE or nearest_above > STRADDLE:
        raise waves.MeasureError(f"the closest levels lie {1e3 * nearest_below:.3f} mV below and "
                                 f"{1e3 * nearest_above:.3f} mV above the threshold at "
                                 f"{1e3 * threshold:.3f} mV, not within {1e3 * STRADDLE:g} mV")
    lower_side = np.nonzero(code == upper_code - 1)[0]
    upper_side = np.nonzero(code == upper_code)[0]
    for side, value in ((lower_side, upper_code - 1), (upper_side, upper_code)):
        if side.size == 0:
            raise waves.MeasureError(f"no hold sample with D = {value:+d}")
    lower = lower_side[np.argmax(sampled[lower_side])]
    upper = upper_side[np.argmin(sampled[upper_side])]
    return error[upper] - error[lower]


def figures(folder):
    path = os.path.join(folder, WAVE)
    thresholds = read_thresholds(os.path.join(folder, LOG))
    table, starts, sampled, output, common, code = hold_samples(path)
    if sampled.size < LEVELS:
        raise waves.MeasureError(f"{path}: only {sampled.size} hold samples, not {LEVELS}")
    error = output - (waves.CLOSED_LOOP_GAIN * sampled - code * REFERENCE)

    # Judge the code only away from both ideal thresholds
    clear = (np.abs(sampled - THRESHOLD) > CODE_MARGIN) & (np.abs(sampled + THRESHOLD) > CODE_MARGIN)
    steps = [straddle(sampled, error, code, threshold, upper) for threshold, upper in zip(thresholds, (1, 0))]

    result = {
        "residue_error_mv": 1000 * float(np.max(np.abs(error))),
        "code_errors": int(np.count_nonzero(clear & (code != ideal_codes(sampled)))),
        "residue_step_mv": 1000 * float(max(abs(step) for step in steps)),
        "residue_step_high_mv": 1000 * float(steps[0]),
        "residue_step_low_mv": 1000 * float(steps[1]),
    }

    # Take the common mode of each code
    for value, name in CODE_NAMES.items():
        chosen = code == value
        if not np.any(chosen):
            raise waves.MeasureError(f"{path}: no hold sample with D = {value:+d}")
        result[f"cm_{name}_mv"] = 1000 * float(np.max(np.abs(common[chosen] - VOCM)))

    # Average the supply current over whole clock periods
    time = table["time"]
    window = (time >= starts[0]) & (time <= starts[-1])
    span = time[window]
    if span.size < 2 or span[-1] <= span[0]:
        raise waves.MeasureError(f"{path}: no whole clock period between the first and last hold")
    result["idd_ma"] = -1000 * np.trapezoid(table["i(vsupply)"][window], span) / (span[-1] - span[0])
    result["hold_samples"] = sampled.size
    return result


if __name__ == "__main__":
    waves.main(figures)
