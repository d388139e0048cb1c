"""Tests of the residue-mode measurements on waves with known answers"""
import math
import os
import re

import numpy as np
import pytest

from measure import residue_sine, residue_transfer, waves
from test_measure import cut_row

PERIOD = 62.5e-9
STEP = 0.1e-9
FIRST_RISE = 42e-9
HIGH = 1.2
VREF = 0.15
FOUND_HIGH = 39.2e-3
FOUND_LOW = -35.8e-3
WARM_UP_HOLDS = 2
CLOCK = (1.2e-9, 0.85e-9, 0.9e-9)
WAVE_COLUMNS = residue_transfer.COLUMNS + [name for name in residue_transfer.TIMING_COLUMNS
                                           if name not in residue_transfer.COLUMNS]


def write_table(path, columns, data):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*data):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def staircase_levels(high=FOUND_HIGH, low=FOUND_LOW, offset=0.05e-3):
    """Sixteen levels across the full scale, then one each side of each found threshold."""
    return list(np.linspace(-VREF, VREF, 16)) + [high + offset, high - offset, low + offset, low - offset]


def found_codes(levels, high=FOUND_HIGH, low=FOUND_LOW):
    levels = np.asarray(levels)
    return (levels > high).astype(int) + (levels > low).astype(int) - 1


def ramp(time, edge, rising=True, width=0.4e-9):
    """A logic edge whose 50 % point falls exactly on edge, for any time grid of 0.1 ns."""
    shape = np.clip((time - edge) / width + 0.5, 0.0, 1.0)
    return HIGH * (shape if rising else 1.0 - shape)


def write_wave(path, levels, codes=None, error=None, gain=2.0, reference=VREF, common=None, current=2.5e-4,
               swap=False, columns=WAVE_COLUMNS, sine=None, slacks=None, clock=CLOCK, ready_codes=None):
    """A residue-mode run whose hold k shows the residue of levels[k] after two warm-up holds.

    error adds to each hold's residue, common maps a code to its output common-mode error, and
    sine, a function of time, replaces the staircase as the input. slacks gives each hold's time
    from its ready node to p2 rising (None for a hold that never decides), clock the times of
    p1e and p1 falling before p2 rising and of p1 rising after p2 falling, and ready_codes the
    code whose ready node rises, where it differs from the code on dhi and dlo.
    """
    levels = [0.0] * WARM_UP_HOLDS + list(levels)
    codes = [0] * WARM_UP_HOLDS + list(found_codes(levels[WARM_UP_HOLDS:]) if codes is None else codes)
    error = [0.0] * WARM_UP_HOLDS + list(np.zeros(len(levels) - WARM_UP_HOLDS) if error is None else error)
    slacks = [0.8e-9] * WARM_UP_HOLDS + list([0.8e-9] * (len(levels) - WARM_UP_HOLDS) if slacks is None else slacks)
    ready_codes = codes if ready_codes is None else [0] * WARM_UP_HOLDS + list(ready_codes)
    common = common or {}
    rises = FIRST_RISE + PERIOD * np.arange(len(levels))
    time = np.arange(0, rises[-1] + 40e-9, STEP)
    phase = np.zeros_like(time)
    for rise in rises:
        phase = np.maximum(phase, np.minimum(ramp(time, rise), ramp(time, rise + 30e-9, rising=False)))

    # Hold each level from the middle of the hold before it
    hold = np.clip(np.searchsorted(rises + 15e-9, time, side="right"), 0, len(levels) - 1)
    difference = np.asarray(levels)[hold] if sine is None else sine(time)

    # Hold each residue and code from the sample that starts the hold
    index = np.clip(np.searchsorted(rises - 1.5e-9, time, side="right") - 1, 0, len(levels) - 1)
    sampled = np.interp(rises - 3e-9, time, difference)
    residue = gain * sampled - np.asarray(codes) * reference + np.asarray(error)
    output = np.where(phase > 0, residue[index], 0.0)
    level = np.array([common.get(code, 0.0) for code in codes])[index]
    code = np.asarray(codes)[index]
    dhi = np.where(code > 0, HIGH, 0.0)
    dlo = np.where(code >= 0, HIGH, 0.0)
    if swap:
        dhi, dlo = dlo, dhi

    # Draw p1, p1e and the ready nodes, which clear when p1e rises with p1
    p1e_lead, p1_lead, p1_lag = clock
    p1 = np.full_like(time, HIGH)
    p1e = np.full_like(time, HIGH)
    ready = {value: np.zeros_like(time) for value in (1, 0, -1)}
    for rise, slack, value in zip(rises, slacks, ready_codes):
        after = rise + 30e-9 + p1_lag
        window = (time > rise - 5e-9) & (time < after + 5e-9)
        p1[window] = np.minimum(ramp(time, rise - p1_lead, rising=False) + ramp(time, after), HIGH)[window]
        p1e[window] = np.minimum(ramp(time, rise - p1e_lead, rising=False) + ramp(time, after), HIGH)[window]
        if slack is not None:
            ready[value][window] = np.minimum(ramp(time, rise - slack), ramp(time, after, rising=False))[window]
    values = {"time": time, "v(inp)": 0.6 + difference / 2, "v(inn)": 0.6 - difference / 2,
              "v(outp)": 0.7 + level + output / 2, "v(outn)": 0.7 + level - output / 2,
              waves.PHASE_COLUMN: phase, "i(vsupply)": np.full_like(time, -current), "v(dhi)": dhi, "v(dlo)": dlo,
              "v(xdut.p1)": p1, "v(xdut.p1e)": p1e}
    values.update({residue_transfer.READY[value]: ready[value] for value in (1, 0, -1)})
    write_table(path, columns, [values[name] for name in columns])
    return sampled[WARM_UP_HOLDS:]


STAIRCASE = [-0.15, -0.13, -0.11, -0.09, -0.07, -0.055, -0.02, 0.0, 0.02, 0.055, 0.07, 0.09, 0.11, 0.13, 0.15]
LATE_SLACK = 0.1e-9
OUTWARD_SLACK = {"high": 0.55e-9, "low": 0.45e-9}


def write_log(folder, high=FOUND_HIGH, low=FOUND_LOW, lines=None):
    text = lines if lines is not None else [f"threshold_high_mv = {1e3 * high:.6f}", f"threshold_low_mv = {1e3 * low:.6f}",
                                            "threshold_edges = 0"]
    with open(os.path.join(folder, residue_transfer.LOG), "w") as handle:
        handle.write("\n".join(["Note: transient run"] + text) + "\n")


def running_case(outward=None):
    """Levels and ready-to-p2 times of a staircase and of both threshold searches.

    Each search holds 0 V, a coarse trial 2 mV inside, a trial 4 uV outside, the two closest
    trials 0.6 uV either side (the inner one late) and a hold 1 mV outside.
    """
    outward = outward or OUTWARD_SLACK
    levels, slacks = list(STAIRCASE), [0.8e-9] * len(STAIRCASE)
    for name, threshold, sign in (("high", FOUND_HIGH, 1), ("low", FOUND_LOW, -1)):
        levels += [0.0, threshold - sign * 2e-3, threshold + sign * 4e-6, threshold - sign * 0.6e-6,
                   threshold + sign * 0.6e-6, threshold + sign * 1e-3]
        slacks += [0.8e-9, 0.7e-9, 0.4e-9, LATE_SLACK, 0.35e-9, outward[name]]
    return levels, slacks


def transfer_case(folder, levels=None, slacks=None, log=None, **options):
    if levels is None:
        levels, default = running_case()
        slacks = default if slacks is None else slacks
    write_log(str(folder), lines=log)
    write_wave(os.path.join(folder, residue_transfer.WAVE), levels, slacks=slacks, **options)
    return levels


def errors_where(levels, chosen, value):
    return [value if chosen(level) else 0.0 for level in levels]


def nearest(levels, value):
    return int(np.argmin(np.abs(np.array(levels) - value)))


# Staircase and thresholds

def test_transfer_exact_residue(tmp_path):
    print("residue transfer: exact 2 vin - D Vref, 0.25 mA, one late hold at each threshold")
    levels = transfer_case(tmp_path)
    result = residue_transfer.figures(str(tmp_path))
    assert result["residue_error_mv"] == pytest.approx(0, abs=1e-6)
    assert result["code_errors"] == 0
    assert result["judged_holds"] == len(STAIRCASE) + 2
    assert result["residue_step_mv"] == pytest.approx(0, abs=1e-6)
    for name in ("cm_plus_mv", "cm_zero_mv", "cm_minus_mv"):
        assert result[name] == pytest.approx(0, abs=1e-6)
    assert result["idd_ma"] == pytest.approx(0.25, rel=1e-6)
    assert result["hold_samples"] == len(levels)
    for name in ("high", "low"):
        assert result[f"late_holds_{name}"] == 1
        assert result[f"latest_slack_{name}_ns"] == pytest.approx(0.1, abs=1e-6)
        assert result[f"decision_slack_{name}_ns"] == pytest.approx(1e9 * OUTWARD_SLACK[name], abs=1e-6)
    assert result["decision_slack_ns"] == pytest.approx(0.45, abs=1e-6)


@pytest.mark.parametrize("high, low", [(0.55e-9, 0.45e-9), (0.45e-9, 0.55e-9), (0.45e-9, 0.9e-9)])
def test_transfer_decision_slack_worst_in_both_orders(tmp_path, high, low):
    print(f"residue transfer: {1e9 * high:g} ns at 1 mV above the high threshold, {1e9 * low:g} ns below the low")
    levels, slacks = running_case({"high": high, "low": low})
    transfer_case(tmp_path, levels=levels, slacks=slacks)
    result = residue_transfer.figures(str(tmp_path))
    assert result["decision_slack_high_ns"] == pytest.approx(1e9 * high, abs=1e-6)
    assert result["decision_slack_low_ns"] == pytest.approx(1e9 * low, abs=1e-6)
    assert result["decision_slack_ns"] == pytest.approx(1e9 * min(high, low), abs=1e-6)


@pytest.mark.parametrize("clock", [(1.2e-9, 0.85e-9, 0.9e-9), (1.0e-9, 0.4e-9, 1.1e-9)])
def test_transfer_clock_intervals(tmp_path, clock):
    p1e_lead, p1_lead, p1_lag = clock
    print(f"residue transfer: p1e {1e9 * p1e_lead:g} ns and p1 {1e9 * p1_lead:g} ns before p2, "
          f"p1 {1e9 * p1_lag:g} ns after it")
    transfer_case(tmp_path, clock=clock)
    result = residue_transfer.figures(str(tmp_path))
    assert result["clock_p1e_p1_ns"] == pytest.approx(1e9 * (p1e_lead - p1_lead), abs=1e-6)
    assert result["clock_p1_p2_ns"] == pytest.approx(1e9 * p1_lead, abs=1e-6)
    assert result["clock_p2_p1_ns"] == pytest.approx(1e9 * p1_lag, abs=1e-6)
    assert result["clock_p1e_p2_ns"] == pytest.approx(1e9 * p1e_lead, abs=1e-6)


def test_transfer_undecided_hold_is_late(tmp_path):
    print("residue transfer: the hold beside the high threshold never decides")
    levels, slacks = running_case()
    slacks[nearest(levels, FOUND_HIGH - 0.6e-6)] = None
    transfer_case(tmp_path, levels=levels, slacks=slacks)
    result = residue_transfer.figures(str(tmp_path))
    assert result["latest_slack_high_ns"] == pytest.approx(-28, abs=1e-6)
    assert result["latest_slack_low_ns"] == pytest.approx(0.1, abs=1e-6)


def test_transfer_reads_the_code_from_the_logic():
    print("residue transfer: dhi and dlo to D at half the supply")
    instants = np.arange(3)
    assert list(residue_transfer.codes(np.array([1.2, 0.0, 0.0]), np.array([1.2, 1.2, 0.0]), 1.2, instants)) == [1, 0, -1]
    assert list(residue_transfer.codes(np.array([0.61, 0.59, 0.0]), np.array([0.9, 0.61, 0.59]), 1.2, instants)) == [1, 0, -1]
    with pytest.raises(waves.MeasureError, match="dhi high with dlo low"):
        residue_transfer.codes(np.array([0.0, 1.2]), np.array([1.2, 0.0]), 1.2, instants[:2])


@pytest.mark.parametrize("case, options, expected", [
    ("residue doubled", {"gain": 4.0, "reference": 2 * VREF}, 150.0),
    ("residue inverted", {"gain": -2.0, "reference": -VREF}, 300.0),
    ("reference added, not taken off", {"reference": -VREF}, 300.0),
    ("gain of one", {"gain": 1.0}, 150.0),
])
def test_transfer_catches_factor_two_and_sign(tmp_path, case, options, expected):
    print(f"residue transfer: {case}")
    transfer_case(tmp_path, **options)
    assert residue_transfer.figures(str(tmp_path))["residue_error_mv"] == pytest.approx(expected, rel=1e-6)


def test_transfer_swapped_logic_fails(tmp_path):
    print("residue transfer: dhi and dlo swapped")
    transfer_case(tmp_path, swap=True)
    with pytest.raises(waves.MeasureError, match="dhi high with dlo low"):
        residue_transfer.figures(str(tmp_path))


def test_transfer_counts_wrong_codes_outside_the_bands(tmp_path):
    print("residue transfer: wrong codes at 0, +20, +-55 and -110 mV, and at 50 mV inside a band")
    levels, slacks = running_case()
    levels.append(0.05)
    slacks.append(0.8e-9)
    codes = list(found_codes(levels))
    wrong = {0.0: 1, 0.02: 1, 0.055: 0, -0.055: 0, -0.11: 0, 0.05: 0}
    for level, code in wrong.items():
        codes[nearest(levels, level)] = code
    transfer_case(tmp_path, levels=levels, slacks=slacks, codes=codes, ready_codes=codes)
    result = residue_transfer.figures(str(tmp_path))
    assert result["code_errors"] == 5
    assert result["residue_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("high_step, low_step", [(1e-3, 2e-3), (2e-3, 1e-3), (-2e-3, 1e-3)])
def test_transfer_step_worst_threshold_in_both_orders(tmp_path, high_step, low_step):
    print(f"residue transfer: {1e3 * high_step:g} mV step at the high threshold, {1e3 * low_step:g} mV at the low")
    levels, slacks = running_case()
    error = [(high_step if level > FOUND_HIGH else 0.0) + (low_step if level > FOUND_LOW else 0.0) for level in levels]
    transfer_case(tmp_path, levels=levels, slacks=slacks, error=error)
    result = residue_transfer.figures(str(tmp_path))
    assert result["residue_step_high_mv"] == pytest.approx(1e3 * high_step, rel=1e-6)
    assert result["residue_step_low_mv"] == pytest.approx(1e3 * low_step, rel=1e-6)
    assert result["residue_step_mv"] == pytest.approx(1e3 * max(abs(high_step), abs(low_step)), rel=1e-6)
    assert result["residue_error_mv"] == pytest.approx(1e3 * max(abs(high_step + low_step), abs(low_step)), rel=1e-6)


def test_transfer_step_takes_the_closest_levels(tmp_path):
    print("residue transfer: 3 mV on the trial 4 uV above the high threshold, none on the closest two")
    levels, slacks = running_case()
    error = errors_where(levels, lambda level: abs(level - FOUND_HIGH - 4e-6) < 1e-7, 3e-3)
    transfer_case(tmp_path, levels=levels, slacks=slacks, error=error)
    result = residue_transfer.figures(str(tmp_path))
    assert result["residue_step_mv"] == pytest.approx(0, abs=1e-6)
    assert result["residue_error_mv"] == pytest.approx(3, rel=1e-6)


def test_transfer_late_hold_error_is_judged(tmp_path):
    print("residue transfer: 1.5 mV on the late hold beside the low threshold")
    levels, slacks = running_case()
    error = errors_where(levels, lambda level: abs(level - FOUND_LOW - 0.6e-6) < 1e-7, 1.5e-3)
    transfer_case(tmp_path, levels=levels, slacks=slacks, error=error)
    result = residue_transfer.figures(str(tmp_path))
    assert result["late_error_low_mv"] == pytest.approx(1.5, rel=1e-6)
    assert result["late_error_high_mv"] == pytest.approx(0, abs=1e-6)
    assert result["residue_error_mv"] == pytest.approx(1.5, rel=1e-6)
    assert result["residue_step_low_mv"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("plus, zero, minus", [(12e-3, 5e-3, -3e-3), (-3e-3, 5e-3, 12e-3), (2e-3, -9e-3, 4e-3)])
def test_transfer_common_mode_by_code(tmp_path, plus, zero, minus):
    print(f"residue transfer: common mode {1e3 * plus:g}, {1e3 * zero:g} and {1e3 * minus:g} mV off by code")
    transfer_case(tmp_path, common={1: plus, 0: zero, -1: minus})
    result = residue_transfer.figures(str(tmp_path))
    assert result["cm_plus_mv"] == pytest.approx(1e3 * abs(plus), rel=1e-6)
    assert result["cm_zero_mv"] == pytest.approx(1e3 * abs(zero), rel=1e-6)
    assert result["cm_minus_mv"] == pytest.approx(1e3 * abs(minus), rel=1e-6)
    assert result["residue_error_mv"] == pytest.approx(0, abs=1e-6)


def test_transfer_current(tmp_path):
    print("residue transfer: 0.31 mA")
    transfer_case(tmp_path, current=3.1e-4)
    assert residue_transfer.figures(str(tmp_path))["idd_ma"] == pytest.approx(0.31, rel=1e-6)


# Searches that do not straddle, decide early or miss a level

def test_transfer_same_code_beside_a_threshold_fails(tmp_path):
    print("residue transfer: both trials beside the high threshold decide D = 0")
    levels, slacks = running_case()
    codes = list(found_codes(levels))
    codes[nearest(levels, FOUND_HIGH + 0.6e-6)] = 0
    transfer_case(tmp_path, levels=levels, slacks=slacks, codes=codes, ready_codes=codes)
    with pytest.raises(waves.MeasureError, match="beside the threshold .* decide D = \\+0 below and D = \\+0 above"):
        residue_transfer.figures(str(tmp_path))


@pytest.mark.parametrize("name, threshold, dropped", [("high", FOUND_HIGH, -0.6e-6), ("low", FOUND_LOW, 0.6e-6)])
def test_transfer_no_close_level_fails(tmp_path, name, threshold, dropped):
    print(f"residue transfer: the trial {1e6 * dropped:+g} uV from the {name} threshold moved to {30e6 * dropped:+g} uV")
    levels, slacks = running_case()
    levels[nearest(levels, threshold + dropped)] = threshold + 30 * dropped
    transfer_case(tmp_path, levels=levels, slacks=slacks)
    with pytest.raises(waves.MeasureError, match="not within 10 uV"):
        residue_transfer.figures(str(tmp_path))


def test_transfer_no_late_decision_fails(tmp_path):
    print("residue transfer: every hold near the low threshold ready 0.35 ns or more before p2")
    levels, slacks = running_case()
    slacks = [max(slack, 0.35e-9) for slack in slacks]
    transfer_case(tmp_path, levels=levels, slacks=slacks)
    with pytest.raises(waves.MeasureError, match="no hold near the high threshold decides within 0.3 ns"):
        residue_transfer.figures(str(tmp_path))


@pytest.mark.parametrize("case", ["missing", "inner code"])
def test_transfer_outward_hold_fails(tmp_path, case):
    print(f"residue transfer: the hold 1 mV above the high threshold {case}")
    levels, slacks = running_case()
    index = nearest(levels, FOUND_HIGH + 1e-3)
    codes = list(found_codes(levels))
    if case == "missing":
        levels[index] = FOUND_HIGH + 1.5e-3
        codes = None
    else:
        codes[index] = 0
    transfer_case(tmp_path, levels=levels, slacks=slacks, codes=codes, ready_codes=codes)
    with pytest.raises(waves.MeasureError, match="no hold at|decides D = \\+0, not \\+1"):
        residue_transfer.figures(str(tmp_path))


def test_transfer_ready_node_disagrees_fails(tmp_path):
    print("residue transfer: readyzero rises in a hold that reads D = +1")
    levels, slacks = running_case()
    ready = list(found_codes(levels))
    ready[nearest(levels, 0.09)] = 0
    transfer_case(tmp_path, levels=levels, slacks=slacks, ready_codes=ready)
    with pytest.raises(waves.MeasureError, match="first ready node marks D = \\+0"):
        residue_transfer.figures(str(tmp_path))


@pytest.mark.parametrize("level", [0.0, 0.02, -0.055])
def test_transfer_missing_judged_level_fails(tmp_path, level):
    print(f"residue transfer: no hold at {1e3 * level:g} mV")
    levels, slacks = running_case()
    keep = [index for index, value in enumerate(levels) if abs(value - level) > 1e-6]
    transfer_case(tmp_path, levels=[levels[index] for index in keep], slacks=[slacks[index] for index in keep])
    with pytest.raises(waves.MeasureError, match=f"no hold at {1e3 * level:g} mV"):
        residue_transfer.figures(str(tmp_path))


def test_transfer_short_run_fails(tmp_path):
    print("residue transfer: the staircase alone")
    transfer_case(tmp_path, levels=STAIRCASE, slacks=[0.8e-9] * len(STAIRCASE))
    with pytest.raises(waves.MeasureError, match="only 15 hold samples"):
        residue_transfer.figures(str(tmp_path))


def test_transfer_code_without_sample_fails(tmp_path):
    print("residue transfer: no hold with D = -1")
    levels, slacks = running_case()
    codes = np.maximum(found_codes(levels), 0)
    transfer_case(tmp_path, levels=levels, slacks=slacks, codes=codes, ready_codes=codes)
    with pytest.raises(waves.MeasureError, match="D = -1|D = \\+0 below"):
        residue_transfer.figures(str(tmp_path))


@pytest.mark.parametrize("case, lines", [
    ("no low threshold", ["threshold_high_mv = 39.2", "threshold_edges = 0"]),
    ("garbled high threshold", ["threshold_high_mv = 3x.2", "threshold_low_mv = -35.8", "threshold_edges = 0"]),
    ("nan low threshold", ["threshold_high_mv = 39.2", "threshold_low_mv = nan", "threshold_edges = 0"]),
    ("thresholds swapped", ["threshold_high_mv = -35.8", "threshold_low_mv = 39.2", "threshold_edges = 0"]),
    ("no edge count", ["threshold_high_mv = 39.2", "threshold_low_mv = -35.8"]),
    ("a search on its edge", ["threshold_high_mv = 42.5", "threshold_low_mv = -35.8", "threshold_edges = 1"]),
    ("high threshold 0.1 mV off", ["threshold_high_mv = 39.3", "threshold_low_mv = -35.8", "threshold_edges = 0"]),
])
def test_transfer_bad_log_fails(tmp_path, case, lines):
    print(f"residue transfer: log with {case}")
    transfer_case(tmp_path, log=lines)
    with pytest.raises(waves.MeasureError):
        residue_transfer.figures(str(tmp_path))


def test_transfer_missing_files_fail(tmp_path):
    print("residue transfer: no log, then no wave file")
    transfer_case(tmp_path)
    os.remove(tmp_path / residue_transfer.LOG)
    with pytest.raises(waves.MeasureError, match="no such file"):
        residue_transfer.figures(str(tmp_path))
    transfer_case(tmp_path)
    os.remove(tmp_path / residue_transfer.WAVE)
    with pytest.raises(waves.MeasureError, match="no such file"):
        residue_transfer.figures(str(tmp_path))


@pytest.mark.parametrize("column", ["v(dlo)", "v(xdut.xsubadc.readyminus)", "v(xdut.p1e)"])
def test_transfer_missing_column_fails(tmp_path, column):
    print(f"residue transfer: no {column} column")
    transfer_case(tmp_path, columns=[name for name in WAVE_COLUMNS if name != column])
    with pytest.raises(waves.MeasureError, match=f"no column {re.escape(column)}"):
        residue_transfer.figures(str(tmp_path))


def test_transfer_garbled_row_fails(tmp_path):
    print("residue transfer: a row cut off mid-row")
    transfer_case(tmp_path)
    cut_row(tmp_path / residue_transfer.WAVE, 800)
    with pytest.raises(waves.MeasureError):
        residue_transfer.figures(str(tmp_path))


# Sine

SINE_FREQUENCY = 16e6 * (0.5 - 1 / 3600)
SINE_PHASE = math.radians(-101.20)
FIRST_FALL = 42.285e-9
SINE_PERIODS = 117


def deck_sine(amplitude=VREF, frequency=SINE_FREQUENCY, phase=SINE_PHASE):
    return lambda time: amplitude * np.sin(2 * math.pi * frequency * time + phase)


def ramp_wave(time, rises, falls, edge=0.2e-9):
    """HIGH from each rise to its fall, with linear edges centred on the instants."""
    points = sorted([(t - edge / 2, 0.0) for t in rises] + [(t + edge / 2, HIGH) for t in rises]
                    + [(t - edge / 2, HIGH) for t in falls] + [(t + edge / 2, 0.0) for t in falls])
    return np.interp(time, [t for t, _ in points], [v for _, v in points], left=0.0, right=0.0)


def sine_wave(path, sine=None, high=0.0375, low=-0.0375, delay=0.0, lag=0.0, gain=2.0, reference=VREF,
              periods=SINE_PERIODS, columns=residue_sine.COLUMNS, swap=False, hold_gap=1.2e-9, kick=0.0):
    """A residue-mode run of a sine, sampled where p1e falls.

    The comparators decide on the input delay after p1e falls, the capacitors hold the input
    lag before it, and the hold phase rises hold_gap after it. kick pulls the pins towards zero
    from 0.1 to 0.5 ns after p1e falls, as the comparators' latch does.
    """
    sine = sine or deck_sine()
    falls = FIRST_FALL + PERIOD * np.arange(periods)
    rises = falls + hold_gap
    time = np.arange(0, rises[-1] + 30e-9, STEP)
    decided = sine(falls + delay)
    upper, lower = decided > high, decided > low
    codes = upper.astype(int) + lower.astype(int) - 1
    residue = gain * sine(falls - lag) - codes * reference

    # Hold each residue and decision from its hold until the next
    index = np.searchsorted(rises, time, side="right") - 1
    holding = index >= 0
    index = np.clip(index, 0, periods - 1)
    phase = ramp_wave(time, rises, rises + 30e-9)
    output = np.where(phase > 0, residue[index], 0.0)
    dhi = np.where(holding & upper[index], HIGH, 0.0)
    dlo = np.where(holding & lower[index], HIGH, 0.0)
    if swap:
        dhi, dlo = dlo, dhi
    difference = sine(time)
    after = time - falls[np.clip(np.searchsorted(falls, time, side="right") - 1, 0, periods - 1)]
    difference = difference - kick * np.sign(difference) * ((after > 0.1e-9) & (after < 0.5e-9))
    values = {"time": time, "v(inp)": 0.6 + difference / 2, "v(inn)": 0.6 - difference / 2,
              "v(outp)": 0.7 + output / 2, "v(outn)": 0.7 - output / 2, waves.PHASE_COLUMN: phase,
              residue_sine.EDGE_COLUMN: ramp_wave(time, falls - 32e-9, falls), "v(dhi)": dhi, "v(dlo)": dlo}
    write_table(path, columns, [values[name] for name in columns])
    return sine(falls[2:])


def sine_case(folder, **options):
    return sine_wave(os.path.join(folder, residue_sine.WAVE), **options)


def test_sine_walks_through_both_thresholds(tmp_path):
    print("residue sine: the deck's walk, 115 samples from 52.1 to 23.2 mV alternating in sign")
    sampled = sine_case(tmp_path)
    assert sampled.size == 115
    assert 1e3 * np.abs(sampled[[0, -1]]) == pytest.approx([52.07, 23.24], abs=0.05)
    assert np.all(np.sign(sampled[::2]) > 0) and np.all(np.sign(sampled[1::2]) < 0)
    result = residue_sine.figures(str(tmp_path))
    assert result["residue_sine_samples"] == 115
    assert result["walk_step_mv"] == pytest.approx(0.51, abs=0.01)
    assert result["input_peak_mv"] == pytest.approx(150, abs=0.1)
    assert result["input_slope_mv_ns"] == pytest.approx(7.3, abs=0.1)
    assert result["dynamic_threshold_error_mv"] <= result["walk_step_mv"]
    assert result["residue_range_pct"] == pytest.approx(0, abs=1e-3)
    assert result["sampling_lag_ns"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("high, low, worst", [(0.040, -0.036, 2.5), (0.039, -0.041, 3.5)])
def test_sine_dynamic_thresholds(tmp_path, high, low, worst):
    print(f"residue sine: thresholds at {1e3 * high:+g} and {1e3 * low:+g} mV")
    sine_case(tmp_path, high=high, low=low)
    result = residue_sine.figures(str(tmp_path))
    assert high - 0.52e-3 < 1e-3 * result["high_inward_mv"] <= high < 1e-3 * result["high_outward_mv"] < high + 0.52e-3
    assert low - 0.52e-3 < 1e-3 * result["low_outward_mv"] <= low < 1e-3 * result["low_inward_mv"] < low + 0.52e-3
    assert result["dynamic_threshold_error_mv"] == pytest.approx(worst, abs=0.52)
    assert result["held_threshold_error_mv"] == pytest.approx(result["dynamic_threshold_error_mv"], abs=1e-3)


def test_sine_outward_decisions_show_an_inward_error(tmp_path):
    print("residue sine: ideal thresholds, comparators deciding 0.5 ns after p1e falls")
    sine_case(tmp_path, delay=0.5e-9)
    result = residue_sine.figures(str(tmp_path))
    assert result["dynamic_threshold_error_mv"] == pytest.approx(0.5 * 7.3, abs=0.6)
    assert result["high_outward_mv"] < 37.5 and result["low_outward_mv"] > -37.5


def test_sine_held_input_lags(tmp_path):
    print("residue sine: ideal comparators, capacitors holding the input 0.8 ns before p1e falls")
    sampled = sine_case(tmp_path, lag=0.8e-9)
    lagged = deck_sine()(FIRST_FALL + PERIOD * np.arange(2, SINE_PERIODS) - 0.8e-9)
    outer = np.abs(sampled) > 0.0375
    expected = np.max((np.abs(sampled[outer]) - np.abs(lagged[outer])) / np.abs(sampled[outer]))
    result = residue_sine.figures(str(tmp_path))
    assert result["sampling_lag_ns"] == pytest.approx(0.8, abs=0.01)
    assert result["dynamic_threshold_error_mv"] <= result["walk_step_mv"]
    assert result["held_threshold_error_mv"] == pytest.approx(0.8 * 7.3, abs=0.6)
    assert result["residue_range_pct"] == pytest.approx(100 * expected, rel=1e-3)
    assert result["residue_range_pct"] == pytest.approx(100 * 2 * 0.8 * 7.3 / 75, rel=0.05)


def test_sine_latch_kick_leaves_the_slope(tmp_path):
    print("residue sine: a 6 mV kick on the pins after p1e falls, capacitors 0.8 ns behind")
    sine_case(tmp_path, lag=0.8e-9, kick=0.006)
    result = residue_sine.figures(str(tmp_path))
    assert result["input_slope_mv_ns"] == pytest.approx(7.3, abs=0.05)
    assert result["sampling_lag_ns"] == pytest.approx(0.8, abs=0.01)
    assert result["dynamic_threshold_error_mv"] <= result["walk_step_mv"]


def test_sine_wrong_decision_shows_in_the_range(tmp_path):
    print("residue sine: the high threshold at 50 mV, 12.5 mV beyond, holds D = 0 up to it")
    sampled = sine_case(tmp_path, high=0.050)
    result = residue_sine.figures(str(tmp_path))
    largest = np.max(sampled[sampled < 0.050])
    assert result["residue_range_pct"] == pytest.approx(100 * (4 * largest - VREF) / (2 * largest), rel=1e-3)
    assert result["residue_range_pct"] == pytest.approx(50, abs=1.5)
    assert 1e3 * largest == pytest.approx(result["residue_range_input_mv"], abs=1e-3)
    assert result["dynamic_threshold_error_mv"] == pytest.approx(12.5, abs=0.52)


def test_sine_residue_ten_percent_high(tmp_path):
    print("residue sine: the residue 10 % high, gain and reference alike")
    sampled = sine_case(tmp_path, gain=2.2, reference=1.1 * VREF)
    ideal = 2 * sampled - residue_transfer.ideal_codes(sampled) * VREF
    expected = np.max(0.1 * np.abs(ideal) / (VREF - np.abs(ideal)))
    result = residue_sine.figures(str(tmp_path))
    assert result["residue_range_pct"] == pytest.approx(100 * expected, rel=1e-3)
    assert result["residue_range_pct"] == pytest.approx(10, abs=0.2)


@pytest.mark.parametrize("case, options", [
    ("residue doubled", {"gain": 4.0, "reference": 2 * VREF}),
    ("reference added, not taken off", {"reference": -VREF}),
])
def test_sine_broken_residue_fails(tmp_path, case, options):
    print(f"residue sine: {case}")
    sine_case(tmp_path, **options)
    with pytest.raises(waves.MeasureError, match="implies an input of"):
        residue_sine.figures(str(tmp_path))


def test_sine_residue_inverted_fails(tmp_path):
    print("residue sine: the residue inverted, so the held residue no longer follows the input")
    sine_case(tmp_path, gain=-2.0, reference=-VREF)
    with pytest.raises(waves.MeasureError, match="implies an input of"):
        residue_sine.figures(str(tmp_path))


@pytest.mark.parametrize("high, low, match", [
    (0.060, -0.0375, "high threshold decided below"),
    (0.020, -0.0375, "high threshold decided above"),
    (0.0375, -0.060, "low threshold decided above"),
])
def test_sine_threshold_outside_the_walk_fails(tmp_path, high, low, match):
    print(f"residue sine: thresholds at {1e3 * high:+g} and {1e3 * low:+g} mV, outside the walk")
    sine_case(tmp_path, high=high, low=low)
    with pytest.raises(waves.MeasureError, match=match):
        residue_sine.figures(str(tmp_path))


def test_sine_coarse_walk_fails(tmp_path):
    print("residue sine: the landed 7.6 MHz sine, whose samples fall 9 degrees apart")
    sine_case(tmp_path, sine=deck_sine(frequency=7.6e6, phase=math.radians(-19.6)), periods=42)
    with pytest.raises(waves.MeasureError, match="step by up to"):
        residue_sine.figures(str(tmp_path))


def test_sine_small_input_fails(tmp_path):
    print("residue sine: a 75 mV input sine")
    sine_case(tmp_path, sine=deck_sine(amplitude=VREF / 2), high=0.0187, low=-0.0187)
    with pytest.raises(waves.MeasureError, match="input peaks at 75.0 mV"):
        residue_sine.figures(str(tmp_path))


def test_sine_short_record_fails(tmp_path):
    print("residue sine: 15 samples after the warm-up")
    sine_case(tmp_path, periods=17)
    with pytest.raises(waves.MeasureError, match="only 15 samples"):
        residue_sine.figures(str(tmp_path))


def test_sine_swapped_code_lines_fail(tmp_path):
    print("residue sine: dhi and dlo swapped")
    sine_case(tmp_path, swap=True)
    with pytest.raises(waves.MeasureError, match="dhi high with dlo low"):
        residue_sine.figures(str(tmp_path))


def test_sine_late_hold_fails(tmp_path):
    print("residue sine: the hold phase rising 8 ns after p1e falls")
    sine_case(tmp_path, hold_gap=8e-9)
    with pytest.raises(waves.MeasureError, match="no hold starts within 5 ns"):
        residue_sine.figures(str(tmp_path))


def test_sine_missing_file_and_column_fail(tmp_path):
    print("residue sine: no wave file, then no p1e column")
    with pytest.raises(waves.MeasureError, match="no such file"):
        residue_sine.figures(str(tmp_path))
    columns = [name for name in residue_sine.COLUMNS if name != residue_sine.EDGE_COLUMN]
    sine_case(tmp_path, columns=columns)
    with pytest.raises(waves.MeasureError, match="no column v\\(xdut.p1e\\)"):
        residue_sine.figures(str(tmp_path))


def test_sine_garbled_row_fails(tmp_path):
    print("residue sine: a row cut off mid-row")
    sine_case(tmp_path)
    cut_row(tmp_path / residue_sine.WAVE, 900)
    with pytest.raises(waves.MeasureError):
        residue_sine.figures(str(tmp_path))
