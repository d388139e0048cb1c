"""Settling of full-scale steps against the stretched final hold"""
import os

import numpy as np

from measure import waves

FINAL_MARGIN = 5e-9
STRETCH = 400e-9
COLUMNS = ["time", "v(outp)", "v(outn)", waves.PHASE_COLUMN, "v(inp)", "v(inn)"]
CODE_COLUMNS = ["v(dhi)", "v(dlo)"]
COMMON_TOLERANCE = 5e-3
INPUT_FULL_SCALE = 0.15
REFERENCE = 0.15
FINAL_TOLERANCE = 0.15

# case name, wave file, step direction, input common mode, code D held after the step (None in gain-of-two mode)
CASES = [
    ("up", "stage_step.txt", 1, 0.60, None),
    ("down", "stage_step_down.txt", -1, 0.60, None),
    ("low", "stage_step_low.txt", 1, 0.55, None),
    ("high", "stage_step_high.txt", 1, 0.65, None),
    ("plus", "stage_step_plus.txt", 1, 0.60, 1),
]


def case_figures(path, sign, input_common, code=None):
    """Settling and output common-mode error 28 ns into the stretched hold of one step."""
    table = waves.read_table(path, COLUMNS + (CODE_COLUMNS if code is not None else []))
    time, phase = table["time"], table[waves.PHASE_COLUMN]
    starts = waves.crossings(time, phase, float(np.max(phase)) / 2, rising=True)
    if starts.size < 3:
        raise waves.MeasureError(f"{path}: only {starts.size} hold phases in the step run")
    start = starts[-1]
    if time[-1] - start < STRETCH:
        raise waves.MeasureError(f"{path}: the last hold is not stretched")

    # Check the input common mode that the case was run at
    common_in = float(waves.at(time, (table["v(inp)"] + table["v(inn)"]) / 2, start - 3e-9))
    if abs(common_in - input_common) > COMMON_TOLERANCE:
        raise waves.MeasureError(f"{path}: input common mode {common_in:.4g} V, expected {input_common:g} V")

    # Compare 28 ns into the last hold with the end of that stretched hold
    output = table["v(outp)"] - table["v(outn)"]
    common = (table["v(outp)"] + table["v(outn)"]) / 2
    sampled_at, final_at = start + waves.HOLD_DELAY, time[-1] - FINAL_MARGIN
    sampled = float(waves.at(time, output, sampled_at))
    final = float(waves.at(time, output, final_at))
    before = float(waves.at(time, output, starts[-2] + waves.HOLD_DELAY))
    if sign * final <= 0 or sign * before >= 0:
        direction = "negative to positive" if sign > 0 else "positive to negative"
        raise waves.MeasureError(f"{path}: the step does not run {direction} ({before:.4g} V to {final:.4g} V)")

    # Check the code and the level that the step ends on
    if code is not None:
        high = float(np.max(phase)) / 2
        held = 1 if waves.at(time, table["v(dhi)"], sampled_at) > high else 0
        held += 1 if waves.at(time, table["v(dlo)"], sampled_at) > high else 0
        if held - 1 != code:
            raise waves.MeasureError(f"{path}: the stage holds code {held - 1}, expected {code}")
    expected = sign * (waves.CLOSED_LOOP_GAIN * INPUT_FULL_SCALE - (code or 0) * REFERENCE)
    if abs(final - expected) > FINAL_TOLERANCE * abs(expected):
        raise waves.MeasureError(f"{path}: the step ends at {final:.4g} V, expected {expected:.4g} V")
    common_error = float(waves.at(time, common, sampled_at) - waves.at(time, common, final_at))
    return {
        "settle_error_pct": 100 * abs(sampled - final) / abs(final),
        "cm_error_mv": 1000 * abs(common_error),
        "final_v": final,
        "before_v": before,
    }


def figures(folder):
    cases = {name: case_figures(os.path.join(folder, file), sign, common, code)
             for name, file, sign, common, code in CASES}
    result = {
        "settle_error_pct": max(case["settle_error_pct"] for case in cases.values()),
        "cm_error_mv": max(case["cm_error_mv"] for case in cases.values()),
        "step_final_v": cases["up"]["final_v"],
        "step_before_v": cases["up"]["before_v"],
    }
    for name, case in cases.items():
        result[f"settle_{name}_pct"] = case["settle_error_pct"]
        result[f"cm_{name}_mv"] = case["cm_error_mv"]
    return result


if __name__ == "__main__":
    waves.main(figures)
