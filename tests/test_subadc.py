"""Tests of the sub-converter threshold and decision measurements on known answers"""
import numpy as np
import pytest

from measure import subadc_thresholds as subadc
from measure import waves

VDD = 1.2
PERIOD = 62.5e-9
FIRST_EDGE = 2.5e-9
RESET_AFTER = 32e-9
HOLD = 30e-9
STEP = 0.02e-9
EDGE = 0.1e-9
CODE_OF = {1: "v(eplus)", 0: "v(ezero)", -1: "v(eminus)"}


def write_thresholds(folder, shifts=None, rows=None, width=0.5e-3):
    """Every search at its ideal threshold, moved by shifts[(kind, side, common)] in volts."""
    shifts = shifts or {}
    keys = rows or [(kind, side, common) for kind in (0, 1) for common in (0.6, 0.57, 0.63) for side in (0, 1)]
    lines = [" ".join(subadc.THRESHOLD_COLUMNS)]
    for case, (kind, side, common) in enumerate(keys):
        middle = subadc.IDEAL[kind] + shifts.get((kind, side, common), 0.0)
        lines.append(f"{case} {kind} {side} {common:g} {middle - width / 2:.9g} {middle + width / 2:.9g} 3")
    (folder / "thresholds.txt").write_text("\n".join(lines) + "\n")


def pulse(time, start, stop):
    """A level of VDD from start to stop with short linear edges."""
    rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
    fall = np.clip((stop - time) / EDGE + 0.5, 0, 1)
    return VDD * np.minimum(rise, fall)


def write_decisions(path, trials, window=1.5e-9, extra=None):
    """A run whose period 0 decides code 0 and whose period n decides trials[n - 1] = (code, delay).

    A code of None decides nothing. extra = (code, start, stop) holds one more enable on."""
    periods = len(trials) + 1
    time = np.arange(0, FIRST_EDGE + (periods - 1) * PERIOD + 40e-9, STEP)
    p1e = np.full_like(time, VDD)
    p2 = np.zeros_like(time)
    ready = {code: np.zeros_like(time) for code in subadc.READY}
    enables = {column: np.zeros_like(time) for column in CODE_OF.values()}
    for period, (code, delay) in enumerate([(0, 0.5e-9)] + list(trials)):
        fall = FIRST_EDGE + period * PERIOD
        p1e -= pulse(time, fall, fall + RESET_AFTER)
        p2 += pulse(time, fall + window, fall + window + HOLD)
        if code is not None:
            ready[code] += pulse(time, fall + delay, fall + RESET_AFTER)
            enables[CODE_OF[code]] += pulse(time, max(fall + delay, fall + window), fall + window + HOLD)
    if extra is not None:
        code, start, stop = extra
        enables[CODE_OF[code]] += pulse(time, start, stop)
    columns = {"time": time, "v(p1e)": p1e, "v(p2)": p2}
    columns.update({subadc.READY[code]: value for code, value in ready.items()})
    for column, value in enables.items():
        columns[column] = value
        columns[column.replace(")", "b)")] = VDD - value
    with open(path, "w") as handle:
        handle.write(" ".join(subadc.WAVE_COLUMNS) + "\n")
        for row in zip(*(columns[name] for name in subadc.WAVE_COLUMNS)):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def write_manifest(folder, rows):
    lines = [" ".join(subadc.DECISION_COLUMNS)] + [f"{name} {trial} {code} {overdrive}" for name, trial, code, overdrive in rows]
    (folder / "decisions.txt").write_text("\n".join(lines) + "\n")


def decision_case(folder, above=0.3e-9, below=None, extra=None):
    """One 10 uV trial on each side of the threshold, above deciding code 1 and below code 0.

    Each is the delay from p1e to its ready node, or None for a trial that decides nothing."""
    write_decisions(folder / "run_above.txt", [(1 if above is not None else None, above or 0.0)], extra=extra)
    write_decisions(folder / "run_below.txt", [(0 if below is not None else None, below or 0.0)])
    write_manifest(folder, [("run_above.txt", 1, 1, "1e-5"), ("run_below.txt", 1, 0, "1e-5")])


# Thresholds

def test_thresholds_ideal(tmp_path):
    print("thresholds: every search on its ideal threshold")
    write_thresholds(tmp_path)
    found, transients = subadc.thresholds(str(tmp_path / "thresholds.txt"))
    result = subadc.threshold_figures(found)
    assert result["threshold_error_mv"] == pytest.approx(0, abs=1e-9)
    assert result["cm_shift_mv"] == pytest.approx(0, abs=1e-9)
    assert result["hysteresis_mv"] == pytest.approx(0, abs=1e-9)
    assert transients == 36


def test_threshold_error_worst_in_both_orders(tmp_path):
    print("thresholds: high 3 mV over and low 2.5 mV under, in both row orders")
    shifts = {(0, 0, 0.6): 3e-3, (1, 1, 0.6): -2.5e-3}
    keys = [(kind, side, common) for kind in (0, 1) for common in (0.6, 0.57, 0.63) for side in (0, 1)]
    for order in (keys, keys[::-1]):
        write_thresholds(tmp_path, shifts, rows=order)
        found, _ = subadc.thresholds(str(tmp_path / "thresholds.txt"))
        assert subadc.threshold_figures(found)["threshold_error_mv"] == pytest.approx(3.0, rel=1e-6)
    write_thresholds(tmp_path, {(0, 0, 0.6): -2.5e-3, (1, 1, 0.6): 3e-3})
    found, _ = subadc.thresholds(str(tmp_path / "thresholds.txt"))
    assert subadc.threshold_figures(found)["threshold_error_mv"] == pytest.approx(3.0, rel=1e-6)


def test_threshold_sign_swapped(tmp_path):
    print("thresholds: low threshold found at +37.5 mV")
    write_thresholds(tmp_path, {(1, 0, 0.6): 75e-3})
    found, _ = subadc.thresholds(str(tmp_path / "thresholds.txt"))
    assert subadc.threshold_figures(found)["threshold_error_mv"] == pytest.approx(75, rel=1e-6)


def test_common_mode_shift_and_hysteresis(tmp_path):
    print("thresholds: 2 mV up at 0.57 V, 1.5 mV down at 0.63 V, 0.8 mV between sides")
    write_thresholds(tmp_path, {(0, 0, 0.57): 2e-3, (1, 1, 0.63): -1.5e-3, (1, 1, 0.6): 0.8e-3, (1, 1, 0.57): 0.8e-3})
    found, _ = subadc.thresholds(str(tmp_path / "thresholds.txt"))
    result = subadc.threshold_figures(found)
    assert result["cm_shift_mv"] == pytest.approx(2.3, rel=1e-6)
    assert result["hysteresis_mv"] == pytest.approx(2.0, rel=1e-6)
    assert result["threshold_error_mv"] == pytest.approx(2.0, rel=1e-6)


def test_missing_search_fails(tmp_path):
    print("thresholds: one search missing")
    keys = [(kind, side, common) for kind in (0, 1) for common in (0.6, 0.57, 0.63) for side in (0, 1)]
    write_thresholds(tmp_path, rows=keys[:-1])
    with pytest.raises(waves.MeasureError):
        subadc.thresholds(str(tmp_path / "thresholds.txt"))


def test_repeated_search_fails(tmp_path):
    print("thresholds: one search twice")
    keys = [(kind, side, common) for kind in (0, 1) for common in (0.6, 0.57, 0.63) for side in (0, 1)]
    write_thresholds(tmp_path, rows=keys + keys[:1])
    with pytest.raises(waves.MeasureError):
        subadc.thresholds(str(tmp_path / "thresholds.txt"))


def test_unfinished_search_fails(tmp_path):
    print("thresholds: interval of 2 mV, then an interval never decided")
    write_thresholds(tmp_path, width=2e-3)
    with pytest.raises(waves.MeasureError):
        subadc.thresholds(str(tmp_path / "thresholds.txt"))
    write_thresholds(tmp_path, width=0.0)
    with pytest.raises(waves.MeasureError):
        subadc.thresholds(str(tmp_path / "thresholds.txt"))


def test_garbled_threshold_fails(tmp_path):
    print("thresholds: garbled number and missing file")
    write_thresholds(tmp_path)
    path = tmp_path / "thresholds.txt"
    path.write_text(path.read_text().replace("0.0377", "0.03x7", 1))
    with pytest.raises(waves.MeasureError):
        subadc.thresholds(str(path))
    path.unlink()
    with pytest.raises(waves.MeasureError):
        subadc.thresholds(str(path))


# Decisions

def test_slack_worst_in_both_orders(tmp_path):
    print("decisions: ready 0.6 and 0.3 ns after p1e, p2 at 1.5 ns, in both orders")
    for above, below in ((0.6e-9, 0.3e-9), (0.3e-9, 0.6e-9)):
        decision_case(tmp_path, above=above, below=below)
        result = subadc.decision_figures(str(tmp_path), str(tmp_path / "decisions.txt"), VDD)
        assert result["slack_10uv_ns"] == pytest.approx(0.9, abs=0.01)
        assert result["expected_10uv"] == 2
        assert result["overlap_count"] == 0


def test_late_decision_gives_negative_slack(tmp_path):
    print("decisions: 10 uV trial decides 2.4 ns after p1e, 0.9 ns into the hold")
    decision_case(tmp_path, above=2.4e-9, below=0.3e-9)
    result = subadc.decision_figures(str(tmp_path), str(tmp_path / "decisions.txt"), VDD)
    assert result["slack_10uv_ns"] == pytest.approx(-0.9, abs=0.01)


def test_undecided_trial_counts_whole_hold(tmp_path):
    print("decisions: 10 uV trial below the threshold never decides")
    decision_case(tmp_path, above=0.3e-9, below=None)
    result = subadc.decision_figures(str(tmp_path), str(tmp_path / "decisions.txt"), VDD)
    assert result["slack_10uv_ns"] == pytest.approx(-30, abs=0.01)
    assert result["expected_10uv"] == 1
    assert result["overlap_count"] == 0


def test_wrong_code_is_not_expected(tmp_path):
    print("decisions: the trial above the threshold decides code 0")
    decision_case(tmp_path, above=0.3e-9, below=0.3e-9)
    write_manifest(tmp_path, [("run_above.txt", 1, 0, "1e-5"), ("run_below.txt", 1, 1, "1e-5")])
    assert subadc.decision_figures(str(tmp_path), str(tmp_path / "decisions.txt"), VDD)["expected_10uv"] == 0


def test_overlap_counted(tmp_path):
    print("decisions: eminus on for 2 ns while eplus is on")
    fall = FIRST_EDGE + PERIOD
    decision_case(tmp_path, above=1.0e-9, below=0.3e-9, extra=(-1, fall + 10e-9, fall + 12e-9))
    result = subadc.decision_figures(str(tmp_path), str(tmp_path / "decisions.txt"), VDD)
    assert result["overlap_count"] == 1


def test_one_sided_or_1mv_decisions_fail(tmp_path):
    print("decisions: a run on one side only, then a 1 mV entry")
    decision_case(tmp_path, below=0.3e-9)
    write_manifest(tmp_path, [("run_above.txt", 1, 1, "1e-5")])
    with pytest.raises(waves.MeasureError):
        subadc.decision_figures(str(tmp_path), str(tmp_path / "decisions.txt"), VDD)
    write_manifest(tmp_path, [("run_above.txt", 1, 1, "1e-3"), ("run_below.txt", 1, 0, "1e-5")])
    with pytest.raises(waves.MeasureError):
        subadc.decision_figures(str(tmp_path), str(tmp_path / "decisions.txt"), VDD)


def test_missing_decision_run_fails(tmp_path):
    print("decisions: a trial beyond the run, then a wave file missing")
    decision_case(tmp_path, below=0.3e-9)
    write_manifest(tmp_path, [("run_above.txt", 3, 1, "1e-5"), ("run_below.txt", 1, 0, "1e-5")])
    with pytest.raises(waves.MeasureError):
        subadc.decision_figures(str(tmp_path), str(tmp_path / "decisions.txt"), VDD)
    write_manifest(tmp_path, [("run_above.txt", 1, 1, "1e-5"), ("run_below.txt", 1, 0, "1e-5")])
    (tmp_path / "run_below.txt").unlink()
    with pytest.raises(waves.MeasureError):
        subadc.decision_figures(str(tmp_path), str(tmp_path / "decisions.txt"), VDD)


def test_figures_from_folder(tmp_path):
    print("figures: whole folder with the supply from the environment")
    write_thresholds(tmp_path, {(0, 1, 0.63): -1e-3})
    decision_case(tmp_path, above=1.0e-9, below=0.3e-9)
    result = subadc.figures(str(tmp_path), vdd=VDD)
    assert result["threshold_error_mv"] == pytest.approx(1.0, rel=1e-6)
    assert "decision_slack_ns" not in result
    assert result["slack_10uv_ns"] == pytest.approx(0.5, abs=0.01)
    assert result["search_transients"] == 36
