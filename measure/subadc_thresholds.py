"""Sub-converter thresholds, decisions at 10 uV and enable overlap"""
import os

import numpy as np

from measure import waves

IDEAL = {0: 0.0375, 1: -0.0375}
COMMONS = (0.57, 0.60, 0.63)
REFERENCE_COMMON = 0.60
RESOLUTION = 0.5e-3
OVERDRIVE_10UV = 1e-5
THRESHOLD_COLUMNS = ["case", "kind", "side", "common", "low", "high", "transients"]
DECISION_COLUMNS = ["file", "trial", "code", "overdrive"]
READY = {1: "v(xsubadc.readyplus)", 0: "v(xsubadc.readyzero)", -1: "v(xsubadc.readyminus)"}
ENABLES = [("v(ezero)", "v(ezerob)"), ("v(eplus)", "v(eplusb)"), ("v(eminus)", "v(eminusb)")]
WAVE_COLUMNS = ["time", "v(p1e)", "v(p2)"] + list(READY.values()) + [name for pair in ENABLES for name in pair]
ON_FRACTION = 0.25


def read_rows(path, columns):
    """Read a whitespace table whose header must name exactly these columns."""
    if not os.path.isfile(path):
        raise waves.MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if header != columns:
        raise waves.MeasureError(f"{path}: header {' '.join(header)!r}, expected {' '.join(columns)!r}")
    if not rows:
        raise waves.MeasureError(f"{path}: no rows")
    for row in rows:
        if len(row) != len(columns):
            raise waves.MeasureError(f"{path}: row {' '.join(row)!r} has {len(row)} fields")
    return rows


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise waves.MeasureError(f"{path}: unreadable number {text!r}") from None
    if not np.isfinite(value):
        raise waves.MeasureError(f"{path}: value {text!r} is not finite")
    return value


def thresholds(path):
    """Thresholds found, keyed by (kind, side, common), from the bracket of each search."""
    found = {}
    transients = 0
    for row in read_rows(path, THRESHOLD_COLUMNS):
        _, kind, side, common, low, high, count = (number(field, path) for field in row)
        key = (int(kind), int(side), round(common, 3))
        if key[0] not in IDEAL or key[1] not in (0, 1) or key[2] not in COMMONS:
            raise waves.MeasureError(f"{path}: unknown search {row}")
        if key in found:
            raise waves.MeasureError(f"{path}: search {key} appears twice")
        if not low < high <= low + 1.01 * RESOLUTION:
            raise waves.MeasureError(f"{path}: search {key} ends on {low:g} to {high:g} V, not a decided 0.5 mV interval")
        found[key] = (low + high) / 2
        transients += int(count)
    missing = [(kind, side, common) for kind in IDEAL for side in (0, 1) for common in COMMONS
               if (kind, side, common) not in found]
    if missing:
        raise waves.MeasureError(f"{path}: no result for {missing}")
    return found, transients


def threshold_figures(found):
    """Worst threshold error, common-mode move and two-sided difference, in mV."""
    error = max(abs(value - IDEAL[kind]) for (kind, _, _), value in found.items())
    shift = max(abs(found[(kind, side, common)] - found[(kind, side, REFERENCE_COMMON)])
                for kind in IDEAL for side in (0, 1) for common in COMMONS)
    sides = max(abs(found[(kind, 1, common)] - found[(kind, 0, common)]) for kind in IDEAL for common in COMMONS)
    return {"threshold_error_mv": 1000 * error, "cm_shift_mv": 1000 * shift, "hysteresis_mv": 1000 * sides}


def first_crossing(time, value, level, after, before, rising=True):
    edges = waves.crossings(time, value, level, rising)
    edges = edges[(edges > after) & (edges < before)]
    return float(edges[0]) if edges.size else None


def decision(table, trial, vdd):
    """Code decided in one trial period, with the time from its ready node to p2 rising.

    The first falling edge of p1e decides the period before the trials, so trial n is
    decided on edge n. A trial that decides nothing before its hold ends has the whole
    hold as its lateness, and code None."""
    time, half = table["time"], vdd / 2
    falls = waves.crossings(time, table["v(p1e)"], half, rising=False)
    if falls.size <= trial:
        raise waves.MeasureError(f"trial {trial} has no decision edge ({falls.size} edges of p1e)")
    start = float(falls[trial])
    rises = waves.crossings(time, table["v(p1e)"], half, rising=True)
    later = rises[rises > start]
    end = float(later[0]) if later.size else float(time[-1])
    hold_start = first_crossing(time, table["v(p2)"], half, start, end)
    if hold_start is None:
        raise waves.MeasureError(f"trial {trial} has no hold after its decision edge at {start:.4g} s")
    hold_end = first_crossing(time, table["v(p2)"], half, hold_start, end, rising=False) or end
    for code, column in READY.items():
        if waves.at(time, table[column], start) > half:
            raise waves.MeasureError(f"trial {trial}: {column} is already high at the decision edge")
    ready = {code: first_crossing(time, table[column], half, start, end) for code, column in READY.items()}
    ready = {code: moment for code, moment in ready.items() if moment is not None}
    if not ready:
        return None, hold_start - hold_end
    code = min(ready, key=ready.get)
    return code, hold_start - ready[code]


def overlap_events(table, vdd):
    """Number of times that two or more enables turn on together."""
    on = np.zeros_like(table["time"], dtype=int)
    for enable, complement in ENABLES:
        on += ((table[enable] > ON_FRACTION * vdd) | (table[complement] < (1 - ON_FRACTION) * vdd)).astype(int)
    overlapped = on >= 2
    return int(overlapped[0]) + int(np.count_nonzero(overlapped[1:] & ~overlapped[:-1]))


def decision_figures(folder, path, vdd):
    """Slack at 10 uV of overdrive, on both sides of the threshold, and enable overlaps over every decision run."""
    tables, slack, codes, expected = {}, [], set(), 0
    for name, trial, code, overdrive in read_rows(path, DECISION_COLUMNS):
        trial, code, overdrive = int(number(trial, path)), int(number(code, path)), number(overdrive, path)
        if overdrive != OVERDRIVE_10UV:
            raise waves.MeasureError(f"{path}: unknown overdrive {overdrive:g}")
        if name not in tables:
            tables[name] = waves.read_table(os.path.join(folder, name), WAVE_COLUMNS)
        decided, lateness = decision(tables[name], trial, vdd)
        slack.append(lateness)
        codes.add(code)
        expected += int(decided == code)
    if codes != {0, 1}:
        raise waves.MeasureError(f"{path}: needs a 10 uV run on each side of the threshold")
    return {
        "slack_10uv_ns": 1e9 * min(slack),
        "expected_10uv": expected,
        "overlap_count": sum(overlap_events(table, vdd) for table in tables.values()),
    }


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise waves.MeasureError(f"SIGNOFF_VDD is not a supply voltage: {text!r}") from None


def figures(folder, vdd=None):
    vdd = supply() if vdd is None else vdd
    found, transients = thresholds(os.path.join(folder, "thresholds.txt"))
    result = threshold_figures(found)
    result.update(decision_figures(folder, os.path.join(folder, "decisions.txt"), vdd))
    result["search_transients"] = transients
    return result


if __name__ == "__main__":
    waves.main(figures)
