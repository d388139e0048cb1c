"""Residue staircase and running thresholds"""
import math
import os
import re

import numpy as np

from measure import waves

WAVE = "residue_transfer.txt"
LOG = "run.log"
COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", waves.PHASE_COLUMN, "i(vsupply)", "v(dhi)", "v(dlo)"]
READY = {1: "v(xdut.xsubadc.readyplus)", 0: "v(xdut.xsubadc.readyzero)", -1: "v(xdut.xsubadc.readyminus)"}
TIMING_COLUMNS = ["time", "v(xdut.p1)", "v(xdut.p1e)", waves.PHASE_COLUMN] + list(READY.values())
PERIOD = 62.5e-9
WARM_UP = 2 * PERIOD
SAMPLE_LEAD = 3e-9
REFERENCE = 0.15
THRESHOLD = 0.0375
THRESHOLD_ERROR = 0.015
JUDGED_LEVELS = (-0.15, -0.055, -0.02, 0.0, 0.02, 0.055, 0.15)
LEVEL_MATCH = 0.1e-3
STRADDLE = 10e-6
NEAR = 0.5e-3
OUTWARD = 1e-3
LATE = 0.3e-9
MINIMUM_HOLDS = 23
VOCM = 0.70
CODE_NAMES = {1: "plus", 0: "zero", -1: "minus"}
THRESHOLD_NAMES = ("high", "low")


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


def decision_slacks(path, starts, code):
    """Time from the ready node of each hold's code at 50 % to p2 rising, in s.

    A hold whose code no ready node marks before its sample has decided too late to switch
    anything, and gets minus the time from p2 rising to the sample.
    """
    table = waves.read_table(path, TIMING_COLUMNS)
    time = table["time"]
    half = float(np.max(table[waves.PHASE_COLUMN])) / 2
    falls = waves.crossings(time, table["v(xdut.p1e)"], half, rising=False)
    slacks = np.empty(starts.size)
    for index, start in enumerate(starts):
        before = falls[falls < start]
        if before.size == 0:
            raise waves.MeasureError(f"{path}: no p1e fall before the hold at {1e9 * start:.2f} ns")
        edge = float(before[-1])
        sample = start + waves.HOLD_DELAY
        for value, column in READY.items():
            if waves.at(time, table[column], edge) > half:
                raise waves.MeasureError(f"{path}: {column} is already high when p1e falls at {1e9 * edge:.2f} ns")
        ready = {}
        for value, column in READY.items():
            rises = waves.crossings(time, table[column], half, rising=True)
            rises = rises[(rises > edge) & (rises < sample)]
            if rises.size:
                ready[value] = float(rises[0])
        if not ready:
            slacks[index] = start - sample
            continue
        first = min(ready, key=ready.get)
        if first != code[index]:
            raise waves.MeasureError(f"{path}: the hold at {1e9 * start:.2f} ns reads D = {code[index]:+d} "
                                     f"on dhi and dlo, but its first ready node marks D = {first:+d}")
        slacks[index] = start - ready[first]
    return slacks


def clock_intervals(path, after):
    """Shortest of each clock interval in the stage over the periods after the warm-up, in s."""
    table = waves.read_table(path, TIMING_COLUMNS)
    time = table["time"]
    half = float(np.max(table[waves.PHASE_COLUMN])) / 2
    edges = {
        "p1e_fall": waves.crossings(time, table["v(xdut.p1e)"], half, rising=False),
        "p1_fall": waves.crossings(time, table["v(xdut.p1)"], half, rising=False),
        "p1_rise": waves.crossings(time, table["v(xdut.p1)"], half, rising=True),
        "p2_rise": waves.crossings(time, table[waves.PHASE_COLUMN], half, rising=True),
        "p2_fall": waves.crossings(time, table[waves.PHASE_COLUMN], half, rising=False),
    }
    intervals = {"p1e_p1": ("p1e_fall", "p1_fall"), "p1_p2": ("p1_fall", "p2_rise"),
                 "p2_p1": ("p2_fall", "p1_rise"), "p1e_p2": ("p1e_fall", "p2_rise")}
    result = {}
    for name, (first, second) in intervals.items():
        gaps = []
        for moment in edges[first][edges[first] > after]:
            later = edges[second][edges[second] > moment]
            if later.size and later[0] - moment < PERIOD / 2:
                gaps.append(later[0] - moment)
        if not gaps:
            raise waves.MeasureError(f"{path}: no {first} followed by {second} after {1e9 * after:g} ns")
        result[name] = min(gaps)
    return result


def beside(sampled, code, threshold, upper_code):
    """Indices of the holds closest below and above a threshold, which must decide its two codes."""
    below = np.nonzero(sampled < threshold)[0]
    above = np.nonzero(sampled >= threshold)[0]
    if below.size == 0 or above.size == 0:
        raise waves.MeasureError(f"no level on both sides of the threshold at {1e3 * threshold:.6f} mV")
    lower = below[np.argmax(sampled[below])]
    upper = above[np.argmin(sampled[above])]
    for index in (lower, upper):
        if abs(sampled[index] - threshold) > STRADDLE:
            raise waves.MeasureError(f"the closest levels lie {1e3 * (threshold - sampled[lower]):.6f} mV below and "
                                     f"{1e3 * (sampled[upper] - threshold):.6f} mV above the threshold at "
                                     f"{1e3 * threshold:.6f} mV, not within {1e6 * STRADDLE:g} uV")
    if code[lower] != upper_code - 1 or code[upper] != upper_code:
        raise waves.MeasureError(f"the levels beside the threshold at {1e3 * threshold:.6f} mV decide "
                                 f"D = {code[lower]:+d} below and D = {code[upper]:+d} above it")
    return lower, upper


def straddle(sampled, error, code, threshold, upper_code):
    """Error step across a threshold, between the closest holds of its two codes."""
    beside(sampled, code, threshold, upper_code)
    near = np.abs(sampled - threshold) <= NEAR
    lower_side = np.nonzero(near & (code == upper_code - 1))[0]
    upper_side = np.nonzero(near & (code == upper_code))[0]
    lower = lower_side[np.argmax(sampled[lower_side])]
    upper = upper_side[np.argmin(sampled[upper_side])]
    return error[upper] - error[lower]


def outward_hold(sampled, code, threshold, upper_code):
    """The hold at 1 mV beyond a threshold on its outer side, which must decide the outer code."""
    sign = 1 if upper_code == 1 else -1
    target = threshold + sign * OUTWARD
    index = int(np.argmin(np.abs(sampled - target)))
    if abs(sampled[index] - target) > STRADDLE:
        raise waves.MeasureError(f"no hold at {1e3 * target:.6f} mV, 1 mV outside the threshold at "
                                 f"{1e3 * threshold:.6f} mV")
    outer = upper_code if sign > 0 else upper_code - 1
    if code[index] != outer:
        raise waves.MeasureError(f"the hold at {1e3 * target:.6f} mV decides D = {code[index]:+d}, not {outer:+d}")
    return index


def figures(folder):
    path = os.path.join(folder, WAVE)
    thresholds = read_thresholds(os.path.join(folder, LOG))
    table, starts, sampled, output, common, code = hold_samples(path)

    # Expect the staircase and, at each threshold, a history hold, the two beside it and the outward one
    if sampled.size < MINIMUM_HOLDS:
        raise waves.MeasureError(f"{path}: only {sampled.size} hold samples, not {MINIMUM_HOLDS}")
    error = output - (waves.CLOSED_LOOP_GAIN * sampled - code * REFERENCE)
    slacks = decision_slacks(path, starts, code)

    # Judge the code wherever the input is clear of both threshold bands
    clear = (np.abs(sampled - THRESHOLD) > THRESHOLD_ERROR) & (np.abs(sampled + THRESHOLD) > THRESHOLD_ERROR)
    for level in JUDGED_LEVELS:
        if not np.any(clear & (np.abs(sampled - level) < LEVEL_MATCH)):
            raise waves.MeasureError(f"{path}: no hold at {1e3 * level:g} mV, a level that code_errors must judge")

    result = {
        "residue_error_mv": 1000 * float(np.max(np.abs(error))),
        "code_errors": int(np.count_nonzero(clear & (code != ideal_codes(sampled)))),
        "judged_holds": int(np.count_nonzero(clear)),
    }

    # Step across each running threshold, and the decisions beside it
    steps, outward = [], []
    for name, threshold, upper_code in zip(THRESHOLD_NAMES, thresholds, (1, 0)):
        steps.append(straddle(sampled, error, code, threshold, upper_code))
        near = np.nonzero(np.abs(sampled - threshold) <= NEAR)[0]
        for index in near:
            print(f"residue_transfer: {name} threshold, hold at {1e9 * starts[index]:.2f} ns, "
                  f"{1e6 * (sampled[index] - threshold):+.3f} uV, D {code[index]:+d}, "
                  f"ready to p2 {1e9 * slacks[index]:+.3f} ns, residue error {1e3 * error[index]:+.4f} mV")
        late = near[slacks[near] < LATE]
        if late.size == 0:
            raise waves.MeasureError(f"{path}: no hold near the {name} threshold decides within "
                                     f"{1e9 * LATE:g} ns of p2 (latest {1e9 * np.min(slacks[near]):.3f} ns before)")
        result[f"late_holds_{name}"] = int(late.size)
        result[f"latest_slack_{name}_ns"] = 1e9 * float(np.min(slacks[near]))
        result[f"late_error_{name}_mv"] = 1000 * float(np.max(np.abs(error[late])))
        index = outward_hold(sampled, code, threshold, upper_code)
        outward.append(slacks[index])
        result[f"decision_slack_{name}_ns"] = 1e9 * float(slacks[index])
    result["residue_step_mv"] = 1000 * float(max(abs(step) for step in steps))
    result["residue_step_high_mv"] = 1000 * float(steps[0])
    result["residue_step_low_mv"] = 1000 * float(steps[1])
    result["decision_slack_ns"] = 1e9 * float(min(outward))

    # Take the common mode of each code
    for value, name in CODE_NAMES.items():
        chosen = code == value
        if not np.any(chosen):
            raise waves.MeasureError(f"{path}: no hold sample with D = {value:+d}")
        result[f"cm_{name}_mv"] = 1000 * float(np.max(np.abs(common[chosen] - VOCM)))

    # Time the clock phases at the stage's own gates
    for name, value in clock_intervals(path, WARM_UP).items():
        result[f"clock_{name}_ns"] = 1e9 * value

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
