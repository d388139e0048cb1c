"""Dynamic thresholds and residue range of a sine near Nyquist"""
import os

import numpy as np

from measure import residue_transfer, waves

WAVE = "residue_sine.txt"
EDGE_COLUMN = "v(xdut.p1e)"
COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", waves.PHASE_COLUMN, EDGE_COLUMN, "v(dhi)", "v(dlo)"]
PERIOD = residue_transfer.PERIOD
WARM_UP = 2 * PERIOD
HOLD_START_LIMIT = 5e-9
REFERENCE = residue_transfer.REFERENCE
THRESHOLD = residue_transfer.THRESHOLD
INPUT_PEAK = 0.15
INPUT_TOLERANCE = 0.05
MINIMUM_SAMPLES = 16
WALK_STEP_LIMIT = 1e-3
HELD_LIMIT = 20e-3
SLOPE_STEP = 1e-9


def samples(path):
    """Input at each falling edge of p1e after the warm-up, and the code and residue of its hold.

    Returns the table, the sampling instants, the inputs, the input slopes, the residues and
    the two comparators' decisions (dhi and dlo high).
    """
    table = waves.read_table(path, COLUMNS)
    time = table["time"]
    high = float(np.max(table[waves.PHASE_COLUMN]))
    if not high > 0:
        raise waves.MeasureError(f"{path}: the hold phase never rises")

    # Find each sampling instant and the hold that follows it
    instants = waves.crossings(time, table[EDGE_COLUMN], high / 2, rising=False)
    instants = instants[instants >= WARM_UP]
    starts = waves.crossings(time, table[waves.PHASE_COLUMN], high / 2, rising=True)
    following = np.searchsorted(starts, instants)
    kept = (following < starts.size) & (np.take(starts, following, mode="clip") + waves.HOLD_DELAY <= time[-1])
    instants, following = instants[kept], following[kept]
    if instants.size == 0:
        raise waves.MeasureError(f"{path}: no falling edge of p1e after {1e9 * WARM_UP:g} ns with a whole hold")
    holds = starts[following] + waves.HOLD_DELAY
    late = starts[following] - instants > HOLD_START_LIMIT
    if np.any(late):
        raise waves.MeasureError(f"{path}: no hold starts within {1e9 * HOLD_START_LIMIT:g} ns of p1e falling "
                                 f"at {1e9 * instants[late][0]:.2f} ns")

    # Take the input at p1e falling and the residue and code at the hold instant
    # The slope comes from a parabola through three points before p1e falls, because the
    # falling edge and the comparators' latch kick the pins within a nanosecond of it.
    difference = table["v(inp)"] - table["v(inn)"]
    sampled = waves.at(time, difference, instants)
    before = [waves.at(time, difference, instants - step * SLOPE_STEP) for step in (1, 2, 3)]
    slope = (5 * before[0] - 8 * before[1] + 3 * before[2]) / (2 * SLOPE_STEP)
    residue = waves.at(time, table["v(outp)"] - table["v(outn)"], holds)
    upper = waves.at(time, table["v(dhi)"], holds) > high / 2
    lower = waves.at(time, table["v(dlo)"], holds) > high / 2
    broken = upper & ~lower
    if np.any(broken):
        raise waves.MeasureError(f"{path}: dhi high with dlo low at {1e9 * holds[broken][0]:.2f} ns")
    return table, instants, sampled, slope, residue, upper, lower


def bracket(sampled, above, threshold, name):
    """Largest input decided below a threshold and smallest decided above, within its own sign.

    Raises when the samples of the threshold's sign do not hold both decisions, since the
    threshold then lies outside the walk.
    """
    side = np.sign(threshold) * sampled > 0
    below, over = sampled[side & ~above], sampled[side & above]
    if below.size == 0 or over.size == 0:
        decided = "above" if below.size == 0 else "below"
        raise waves.MeasureError(f"every sample on the side of the {name} threshold decided {decided} it, "
                                 f"so the record does not bracket it")
    return float(np.max(below)), float(np.min(over))


def threshold_error(largest_below, smallest_above, threshold):
    """Largest distance beyond the threshold that the two closest decisions show, or zero."""
    return max(largest_below - threshold, threshold - smallest_above, 0.0)


def walk_step(sampled):
    """Largest step between neighbouring inputs of one sign, the walk's resolution."""
    steps = [np.diff(np.sort(sampled[np.sign(sampled) == sign])) for sign in (1, -1)]
    if any(step.size == 0 for step in steps):
        raise waves.MeasureError("the samples do not alternate in sign, so they walk through only one threshold")
    return float(max(np.max(step) for step in steps))


def figures(folder):
    """Dynamic thresholds and residue range of a sine whose samples walk through both thresholds.

    Each input is taken on the pins where p1e falls, the instant the top plates open and the
    comparators latch. Each comparator's closest decisions on either side of its threshold
    show a threshold error of at least their distance beyond +-37.5 mV, and
    dynamic_threshold_error_mv is the largest. held_threshold_error_mv does the same with the
    input that each held residue implies, (residue + D Vref) / 2, which also carries the lag
    of the sampling switches (sampling_lag_ns).

    residue_range_pct is the largest excess of |residue| over the ideal |2 vin - D Vref|, with
    the ideal code, as a share of what the ideal residue leaves to Vref. It reaches 100 % where
    a held residue reaches Vref, as a wrong decision does 37.5 mV beyond its threshold, and a
    decision e beyond a threshold shows about 4 e over 75 mV. The record holds no sample near
    the sine's peaks, where nothing is left to Vref, so the figure does not need them.
    """
    path = os.path.join(folder, WAVE)
    table, instants, sampled, slope, residue, upper, lower = samples(path)
    if sampled.size < MINIMUM_SAMPLES:
        raise waves.MeasureError(f"{path}: only {sampled.size} samples, not {MINIMUM_SAMPLES}")

    # Check that the input is a full-scale sine
    # A missing or small input would otherwise leave the residue small.
    span = (table["time"] >= instants[0]) & (table["time"] <= instants[-1])
    peak = float(np.max(np.abs(table["v(inp)"][span] - table["v(inn)"][span])))
    if abs(peak / INPUT_PEAK - 1) > INPUT_TOLERANCE:
        raise waves.MeasureError(f"{path}: the input peaks at {1e3 * peak:.1f} mV, not {1e3 * INPUT_PEAK:g} mV")

    # Check that the walk is fine
    step = walk_step(sampled)
    if step > WALK_STEP_LIMIT:
        raise waves.MeasureError(f"{path}: the samples of one sign step by up to {1e3 * step:.2f} mV, "
                                 f"more than {1e3 * WALK_STEP_LIMIT:g} mV")

    # Bracket each threshold with the input at p1e falling and with the held input
    code = upper.astype(int) + lower.astype(int) - 1
    held = (residue + code * REFERENCE) / 2
    apart = np.abs(held - sampled)
    if np.max(apart) > HELD_LIMIT:
        where = np.argmax(apart)
        raise waves.MeasureError(f"{path}: the residue held after {1e9 * instants[where]:.2f} ns implies an input "
                                 f"of {1e3 * held[where]:.1f} mV, against {1e3 * sampled[where]:.1f} mV on the pins")
    try:
        high, low = bracket(sampled, upper, THRESHOLD, "high"), bracket(sampled, lower, -THRESHOLD, "low")
        held_high, held_low = bracket(held, upper, THRESHOLD, "high"), bracket(held, lower, -THRESHOLD, "low")
    except waves.MeasureError as error:
        raise waves.MeasureError(f"{path}: {error}") from None
    errors = [threshold_error(*high, THRESHOLD), threshold_error(*low, -THRESHOLD)]
    held_errors = [threshold_error(*held_high, THRESHOLD), threshold_error(*held_low, -THRESHOLD)]

    # Take the lag of the held input behind the pins
    # The output offset shifts both signs alike and drops out of the mean, since the slope alternates.
    if np.any(slope == 0):
        raise waves.MeasureError(f"{path}: the input stands still at a sampling instant")
    lag = float(np.mean((sampled - held) / slope))

    # Judge each residue against the ideal one
    ideal = 2 * sampled - residue_transfer.ideal_codes(sampled) * REFERENCE
    room = REFERENCE - np.abs(ideal)
    if np.any(room <= 0):
        raise waves.MeasureError(f"{path}: a sample at {1e3 * np.max(np.abs(sampled)):.1f} mV leaves nothing to Vref")
    share = (np.abs(residue) - np.abs(ideal)) / room
    return {
        "dynamic_threshold_error_mv": 1000 * max(errors),
        "high_inward_mv": 1000 * high[0],
        "high_outward_mv": 1000 * high[1],
        "low_inward_mv": 1000 * low[1],
        "low_outward_mv": 1000 * low[0],
        "held_threshold_error_mv": 1000 * max(held_errors),
        "sampling_lag_ns": 1e9 * lag,
        "residue_range_pct": 100 * float(np.max(share)),
        "residue_range_input_mv": 1000 * float(sampled[np.argmax(share)]),
        "largest_residue_pct": 100 * float(np.max(np.abs(residue))) / REFERENCE,
        "input_peak_mv": 1000 * peak,
        "input_slope_mv_ns": 1e-6 * float(np.mean(np.sign(sampled) * slope)),
        "walk_step_mv": 1000 * step,
        "residue_sine_samples": sampled.size,
    }


if __name__ == "__main__":
    waves.main(figures)
