"""Tests of the hold-sample measurements on signals with known answers"""
import math
import os

import numpy as np
import pytest

from measure import (loop_gain, residue, stage_memory, stage_noise, stage_ripple, stage_startup, stage_step,
                     stage_transfer, waves)

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 62.5e-9
STEP = 0.1e-9
TRANSFER_COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(xdut.p2)", "i(vsupply)"]


def write_table(path, columns, data):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*data):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def cut_row(path, index):
    """Cut the last column off one row of a wave file, as a run that stopped mid-write leaves it."""
    lines = path.read_text().splitlines()
    lines[index] = lines[index].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")


def hold_phase(time, first_rise=42e-9, length=30e-9, high=1.2):
    """A hold phase that rises every period at first_rise and stays high for length."""
    offset = np.mod(time - first_rise, PERIOD)
    return np.where((time >= first_rise) & (offset < length), high, 0.0)


def held_output(time, phase, level_of, gain):
    """Each hold shows gain times the input sampled just before it, and zero between holds."""
    rises = waves.crossings(time, phase, 0.6, rising=True)
    output = np.zeros_like(time)
    for rise in rises:
        inside = (time >= rise) & (phase > 0.6)
        output[inside] = gain * level_of(rise - 3e-9)
    return output


def staircase(time):
    levels = np.linspace(-0.15, 0.15, 8)
    index = np.clip(((time - 57e-9) // (2 * PERIOD)).astype(int), 0, 7)
    return levels[index]


def transfer_case(folder, gain=2.0, common=0.70, current=2.5e-4, sign=1.0, inverted=None, memory=0.0,
                  runs=((stage_transfer.WAVE, 1),), offset=0.0):
    """Staircase runs; inverted holds the inverted run's own gain and common mode, memory shifts its seventh hold.

    offset is added to the differential output in every hold.
    """
    time = np.arange(0, 1075e-9, STEP)
    phase = hold_phase(time)
    difference = staircase(time)
    for name, residue_sign in runs:
        run_gain, run_common = (gain, common) if residue_sign > 0 or inverted is None else inverted
        output = sign * held_output(time, phase, lambda t: np.interp(t, time, difference), run_gain)
        output += np.where(phase > 0.6, offset, 0.0)
        if residue_sign < 0:
            output += np.where((time >= 42e-9 + 6 * PERIOD) & (time < 42e-9 + 7 * PERIOD) & (phase > 0.6), memory, 0.0)
        load = residue.waveform(time, residue_sign)
        data = [time, 0.6 + difference / 2, 0.6 - difference / 2, run_common + output / 2, run_common - output / 2,
                phase, np.full_like(time, -current), 0.7 + load / 2, 0.7 - load / 2]
        write_table(os.path.join(folder, name), TRANSFER_COLUMNS + ["v(residuep)", "v(residuen)"], data)


def memory_case(folder, **settings):
    transfer_case(folder, runs=stage_memory.RUNS, **settings)


# Stage transfer

def test_transfer_exact_gain(tmp_path):
    print("transfer: exact gain of two")
    transfer_case(tmp_path)
    result = stage_transfer.figures(str(tmp_path))
    assert result["hold_error_pct"] == pytest.approx(0, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert result["vocm_error_mv"] == pytest.approx(0, abs=1e-6)
    assert result["idd_ma"] == pytest.approx(0.25, rel=1e-6)
    assert result["hold_samples"] == 16


def test_transfer_known_gain_error(tmp_path):
    print("transfer: gain 0.5% low")
    transfer_case(tmp_path, gain=2 * 0.995)
    result = stage_transfer.figures(str(tmp_path))
    assert result["gain_error_pct"] == pytest.approx(0.5, rel=1e-6)
    assert result["hold_error_pct"] == pytest.approx(100 * 0.01 * 0.15 / 0.6, rel=1e-6)


def test_transfer_catches_factor_two_and_sign(tmp_path):
    print("transfer: gain of one and inverted output")
    transfer_case(tmp_path, gain=1.0)
    assert stage_transfer.figures(str(tmp_path))["gain_error_pct"] == pytest.approx(50, rel=1e-6)
    transfer_case(tmp_path, sign=-1.0)
    result = stage_transfer.figures(str(tmp_path))
    assert result["gain_error_pct"] == pytest.approx(200, rel=1e-6)
    assert result["hold_error_pct"] == pytest.approx(100, rel=1e-6)


def test_transfer_common_mode_and_current(tmp_path):
    print("transfer: common mode 30 mV high, 0.4 mA")
    transfer_case(tmp_path, common=0.73, current=4e-4)
    result = stage_transfer.figures(str(tmp_path))
    assert result["vocm_error_mv"] == pytest.approx(30, rel=1e-6)
    assert result["idd_ma"] == pytest.approx(0.4, rel=1e-6)


def test_transfer_known_offset(tmp_path):
    print("transfer: output offset of +12 mV, then -7 mV")
    transfer_case(tmp_path, offset=12e-3)
    result = stage_transfer.figures(str(tmp_path))
    assert result["offset_mv"] == pytest.approx(12, rel=1e-6)
    assert result["offset_signed_mv"] == pytest.approx(12, rel=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert result["hold_error_pct"] == pytest.approx(100 * 12e-3 / 0.6, rel=1e-6)
    transfer_case(tmp_path, offset=-7e-3)
    result = stage_transfer.figures(str(tmp_path))
    assert result["offset_mv"] == pytest.approx(7, rel=1e-6)
    assert result["offset_signed_mv"] == pytest.approx(-7, rel=1e-6)


def test_transfer_offset_is_the_intercept_not_the_worst_error(tmp_path):
    print("transfer: gain 0.5% low with 3 mV of offset")
    transfer_case(tmp_path, gain=2 * 0.995, offset=3e-3)
    result = stage_transfer.figures(str(tmp_path))
    assert result["offset_mv"] == pytest.approx(3, rel=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.5, rel=1e-6)


def test_transfer_offset_of_an_inverted_output(tmp_path):
    print("transfer: inverted output keeps the sign of its offset")
    transfer_case(tmp_path, sign=-1.0, offset=-5e-3)
    result = stage_transfer.figures(str(tmp_path))
    assert result["offset_signed_mv"] == pytest.approx(-5, rel=1e-6)
    assert result["gain_error_pct"] == pytest.approx(200, rel=1e-6)


def test_transfer_inverted_residue_fails(tmp_path):
    print("transfer: the load carries the inverted residue sequence")
    transfer_case(tmp_path, runs=((stage_transfer.WAVE, -1),))
    with pytest.raises(waves.MeasureError):
        stage_transfer.figures(str(tmp_path))


def test_transfer_missing_residue_column_fails(tmp_path):
    print("transfer: no residue columns")
    time = np.arange(0, 1075e-9, STEP)
    write_table(tmp_path / stage_transfer.WAVE, TRANSFER_COLUMNS, [time] * len(TRANSFER_COLUMNS))
    with pytest.raises(waves.MeasureError):
        stage_transfer.figures(str(tmp_path))


# Residue memory

def test_memory_none(tmp_path):
    print("memory: equal holds in both residue runs")
    memory_case(tmp_path)
    result = stage_memory.figures(str(tmp_path))
    assert result["memory_pct"] == pytest.approx(0, abs=1e-9)
    assert result["memory_hold_samples"] == 16


def test_memory_known(tmp_path):
    print("memory: one hold 0.3 mV high, then 0.6 mV low, in the inverted-residue run")
    memory_case(tmp_path, memory=0.3e-3)
    assert stage_memory.figures(str(tmp_path))["memory_pct"] == pytest.approx(100 * 0.3e-3 / 0.6, rel=1e-6)
    memory_case(tmp_path, memory=-0.6e-3)
    assert stage_memory.figures(str(tmp_path))["memory_pct"] == pytest.approx(100 * 0.6e-3 / 0.6, rel=1e-6)


def test_memory_gain_change_in_both_orders(tmp_path):
    print("memory: gain 0.5% low in one run, then in the other")
    for first, second in [((2.0, 0.70), (2 * 0.995, 0.73)), ((2 * 0.995, 0.73), (2.0, 0.70))]:
        memory_case(tmp_path, gain=first[0], common=first[1], inverted=second)
        assert stage_memory.figures(str(tmp_path))["memory_pct"] == pytest.approx(100 * 0.01 * 0.15 / 0.6, rel=1e-6)


def test_memory_swapped_residue_fails(tmp_path):
    print("memory: the runs' residue sequences swapped")
    memory_case(tmp_path)
    first, second = (tmp_path / name for name, _ in stage_memory.RUNS)
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)
    with pytest.raises(waves.MeasureError):
        stage_memory.figures(str(tmp_path))


def test_memory_missing_inverted_run_fails(tmp_path):
    print("memory: no inverted-residue run")
    memory_case(tmp_path)
    (tmp_path / stage_memory.RUNS[1][0]).unlink()
    with pytest.raises(waves.MeasureError):
        stage_memory.figures(str(tmp_path))


def test_memory_different_inputs_fail(tmp_path):
    print("memory: the inverted run sampled another staircase")
    memory_case(tmp_path)
    path = tmp_path / stage_memory.RUNS[1][0]
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    for row in rows:
        row[header.index("v(inp)")] += 1e-3
        row[header.index("v(inn)")] -= 1e-3
    write_table(path, header, list(zip(*rows)))
    with pytest.raises(waves.MeasureError):
        stage_memory.figures(str(tmp_path))


# Residue sequence

def test_residue_include_is_generated():
    print("residue: committed include equals the generator's output")
    with open(residue.INCLUDE) as handle:
        assert handle.read() == residue.include_text()


def test_residue_levels():
    print("residue: seeded levels within 0.15 V, inverted by sign")
    levels = residue.levels()
    assert levels.size == residue.TRANSFER_LEVELS
    assert np.all(np.abs(levels) <= 0.15) and np.ptp(levels) > 0.15
    assert np.array_equal(levels, residue.levels())
    middle = residue.FIRST + residue.EDGE + 3.5 * residue.PERIOD
    assert residue.waveform(middle) == pytest.approx(levels[3])
    assert residue.waveform(middle, -1) == pytest.approx(-levels[3])
    assert residue.waveform(residue.FIRST / 2) == 0
    # Expect each level at both ends of its span, the last at its start only, on each side
    expected = sum(2 * (2 * count - 1) for count in (residue.TRANSFER_LEVELS, residue.STEP_LEVELS))
    assert residue.include_text().count("{0.70") == expected


def test_hold_times_follow_the_rising_edge():
    print("hold times: 28 ns after the rising edge, not the falling one")
    time = np.arange(0, 300e-9, STEP)
    phase = hold_phase(time)
    instants = waves.hold_times(time, phase, 1.2)
    assert instants[0] == pytest.approx(42e-9 + 28e-9 - STEP / 2, abs=STEP)
    falling = waves.crossings(time, phase, 0.6, rising=False)
    assert not np.allclose(instants[: falling.size], falling[: instants.size] + 28e-9, atol=1e-9)


# Missing and garbled inputs

def test_missing_file_fails(tmp_path):
    print("read: missing file")
    with pytest.raises(waves.MeasureError):
        stage_transfer.figures(str(tmp_path))


def test_garbled_file_fails():
    print("read: a row with a value missing")
    with pytest.raises(waves.MeasureError):
        waves.read_table(os.path.join(CASES, "garbled_wave.txt"), TRANSFER_COLUMNS)


def test_missing_column_fails(tmp_path):
    print("read: no supply current column")
    path = tmp_path / "stage_transfer.txt"
    time = np.arange(0, 20) * STEP
    write_table(path, TRANSFER_COLUMNS[:-1], [time] * 6)
    with pytest.raises(waves.MeasureError):
        waves.read_table(str(path), TRANSFER_COLUMNS)


def test_noise_without_total_fails():
    print("noise: file with no integrated output noise")
    with pytest.raises(waves.MeasureError):
        stage_noise.read_noise(os.path.join(CASES, "noise_without_total.txt"))


# Worst picks

def test_worst_in_both_orders():
    print("worst: picks the largest magnitude whatever the order")
    assert waves.worst([0.1, -0.3, 0.2]) == -0.3
    assert waves.worst([0.2, -0.3, 0.1][::-1]) == -0.3
    assert waves.worst([0.3, -0.1]) == 0.3
    assert waves.worst([-0.1, 0.3]) == 0.3


# Settling

def step_case(folder, tau, taus=None, tails=None, tail_tau=10e-9, skip=(), input_shift=0.0, direction=1,
              finals=None, codes=None):
    """The five steps; taus, tails (output common mode at hold start less its final value), finals and held codes per case."""
    time = np.arange(0, 670e-9, 0.05e-9)
    phase = hold_phase(time, length=30e-9)
    last = 167.5e-9
    phase = np.where(time >= last, 1.2, np.where(time < 135e-9, phase, 0.0))
    after = time >= last
    for name, file, sign, input_common, code in stage_step.CASES:
        if name in skip:
            continue
        sign *= direction
        final = (finals or {}).get(name, 0.3 if code is None else 0.15)
        output = np.zeros_like(time)
        output[(time >= 104.75e-9) & (time < 135e-9)] = -final * sign
        output[after] = final * sign * (1 - np.exp(-(time[after] - last) / (taus or {}).get(name, tau)))
        common = np.full_like(time, 0.7)
        common[after] += (tails or {}).get(name, 0.0) * np.exp(-(time[after] - last) / tail_tau)
        swing = np.where(time < 120e-9, -0.075, 0.075) * sign
        input_level = input_common + input_shift
        data = [time, common + output / 2, common - output / 2, phase, input_level + swing, input_level - swing]
        columns = stage_step.COLUMNS
        if code is not None:
            held = (codes or {}).get(name, code)
            data += [np.where(after, 1.2 * (held > 0), 0.0), np.where(after, 1.2 * (held >= 0), 0.0)]
            columns = columns + stage_step.CODE_COLUMNS
        write_table(os.path.join(folder, file), columns, data)


def test_step_known_settling(tmp_path):
    print("step: single time constant of 4 ns")
    tau = 4e-9
    step_case(tmp_path, tau)
    result = stage_step.figures(str(tmp_path))
    expected = 100 * math.exp(-28e-9 / tau) / (1 - math.exp(-(670e-9 - 5e-9 - 167.5e-9) / tau))
    assert result["settle_error_pct"] == pytest.approx(expected, rel=2e-2)
    step_case(tmp_path, 2 * tau)
    assert stage_step.figures(str(tmp_path))["settle_error_pct"] > 10 * expected


def test_step_known_common_mode_tail(tmp_path):
    print("step: output common mode 24 mV low at hold start, 10 ns recovery")
    step_case(tmp_path, 4e-9, tails={"up": -24e-3, "down": -24e-3, "low": -24e-3, "high": -24e-3, "plus": -24e-3})
    result = stage_step.figures(str(tmp_path))
    expected = 24 * math.exp(-28e-9 / 10e-9)
    assert result["cm_error_mv"] == pytest.approx(expected, rel=1e-2)
    assert result["cm_up_mv"] == pytest.approx(expected, rel=1e-2)
    step_case(tmp_path, 4e-9, tails={"high": 48e-3}, tail_tau=5e-9)
    result = stage_step.figures(str(tmp_path))
    assert result["cm_error_mv"] == pytest.approx(48 * math.exp(-28e-9 / 5e-9), rel=1e-2)
    assert result["cm_up_mv"] == pytest.approx(0, abs=1e-6)


def test_step_worst_case_in_both_orders(tmp_path):
    print("step: the slowest case and the largest tail, first in one case, then in another")
    tau = 4e-9
    worst = 100 * math.exp(-28e-9 / (1.5 * tau))
    for slow, tail in [("down", "high"), ("high", "down")]:
        step_case(tmp_path, tau, taus={slow: 1.5 * tau}, tails={tail: 10e-3, "up": 2e-3})
        result = stage_step.figures(str(tmp_path))
        assert result["settle_error_pct"] == pytest.approx(worst, rel=2e-2)
        assert result[f"settle_{slow}_pct"] == pytest.approx(worst, rel=2e-2)
        assert result["settle_up_pct"] < worst / 10
        assert result["cm_error_mv"] == pytest.approx(10 * math.exp(-2.8), rel=1e-2)
        assert result["step_final_v"] == pytest.approx(0.3, rel=1e-3)


def test_step_residue_case_known_figures(tmp_path):
    print("step: the D = +1 step settles with 6 ns and recovers 30 mV of common mode")
    step_case(tmp_path, 4e-9, taus={"plus": 6e-9}, tails={"plus": -30e-3})
    result = stage_step.figures(str(tmp_path))
    expected = 100 * math.exp(-28e-9 / 6e-9)
    assert result["settle_plus_pct"] == pytest.approx(expected, rel=2e-2)
    assert result["settle_error_pct"] == pytest.approx(expected, rel=2e-2)
    assert result["cm_plus_mv"] == pytest.approx(30 * math.exp(-2.8), rel=1e-2)
    assert result["cm_error_mv"] == pytest.approx(30 * math.exp(-2.8), rel=1e-2)
    assert result["settle_up_pct"] < expected / 10


def test_step_residue_case_worst_in_both_orders(tmp_path):
    print("step: the slower of the D = +1 step and the 0.6 V step, either way round")
    tau = 4e-9
    for slow, fast in [("plus", "up"), ("up", "plus")]:
        step_case(tmp_path, tau, taus={slow: 1.5 * tau, fast: 1.2 * tau}, tails={slow: 4e-3, fast: 8e-3})
        result = stage_step.figures(str(tmp_path))
        assert result["settle_error_pct"] == pytest.approx(100 * math.exp(-28e-9 / (1.5 * tau)), rel=2e-2)
        assert result[f"settle_{fast}_pct"] == pytest.approx(100 * math.exp(-28e-9 / (1.2 * tau)), rel=2e-2)
        assert result["cm_error_mv"] == pytest.approx(8 * math.exp(-2.8), rel=1e-2)
        assert result[f"cm_{slow}_mv"] == pytest.approx(4 * math.exp(-2.8), rel=1e-2)


def test_step_missing_case_fails(tmp_path):
    print("step: the 0.65 V common-mode case was not written")
    step_case(tmp_path, 4e-9, skip=("high",))
    with pytest.raises(waves.MeasureError):
        stage_step.figures(str(tmp_path))
    print("step: the D = +1 case was not written")
    step_case(tmp_path, 4e-9)
    os.remove(tmp_path / "stage_step_plus.txt")
    with pytest.raises(waves.MeasureError):
        stage_step.figures(str(tmp_path))


def test_step_residue_case_without_code_fails(tmp_path):
    print("step: the D = +1 case written without the code columns")
    step_case(tmp_path, 4e-9)
    time = np.arange(0, 670e-9, 0.05e-9)
    write_table(tmp_path / "stage_step_plus.txt", stage_step.COLUMNS, [time] * 6)
    with pytest.raises(waves.MeasureError):
        stage_step.figures(str(tmp_path))


def test_step_residue_case_wrong_code_fails(tmp_path):
    print("step: the residue step holds D = 0")
    step_case(tmp_path, 4e-9, codes={"plus": 0})
    with pytest.raises(waves.MeasureError):
        stage_step.figures(str(tmp_path))


def test_step_wrong_final_level_fails(tmp_path):
    print("step: the residue step ends at twice the input, as if no reference were subtracted")
    step_case(tmp_path, 4e-9, finals={"plus": 0.3})
    with pytest.raises(waves.MeasureError):
        stage_step.figures(str(tmp_path))
    print("step: a gain-of-two step ends at half its level")
    step_case(tmp_path, 4e-9, finals={"low": 0.15})
    with pytest.raises(waves.MeasureError):
        stage_step.figures(str(tmp_path))


def test_step_missing_input_column_fails(tmp_path):
    print("step: a case file without the input columns")
    step_case(tmp_path, 4e-9)
    time = np.arange(0, 670e-9, 0.05e-9)
    write_table(tmp_path / "stage_step_down.txt", ["time", "v(outp)", "v(outn)", "v(xdut.p2)"], [time] * 4)
    with pytest.raises(waves.MeasureError):
        stage_step.figures(str(tmp_path))


def test_step_wrong_input_common_mode_fails(tmp_path):
    print("step: every case 50 mV off its input common mode")
    step_case(tmp_path, 4e-9, input_shift=0.05)
    with pytest.raises(waves.MeasureError):
        stage_step.figures(str(tmp_path))


def test_step_wrong_direction_fails(tmp_path):
    print("step: every case runs the other way")
    step_case(tmp_path, 4e-9, direction=-1)
    with pytest.raises(waves.MeasureError):
        stage_step.figures(str(tmp_path))


# Supply ripple

RIPPLE_ORDER = ["mid", "top", "bottom"]


def ripple_level(time):
    """Index into RIPPLE_ORDER of the level on the pins: mid-scale, then the levels in turn from 119.5 ns."""
    turn = np.floor((np.asarray(time) - 119.5e-9) / PERIOD).astype(int) + 1
    return np.where(np.asarray(time) < 119.5e-9, 0, np.mod(turn, 3))


def ripple_case(folder, amplitudes, stop=2.08e-6, start_up=0.0, stray=0.0):
    """One wave file whose input levels take turns, each level's holds with their own ripple amplitude.

    start_up adds a ramp of that many volts that dies out 100 ns into the run, and stray moves the
    top level's input by that many volts.
    """
    time = np.arange(0, stop, 0.25e-9)
    phase = hold_phase(time)
    values = np.array([stage_ripple.LEVELS[name] for name in RIPPLE_ORDER]) + np.array([0.0, stray, 0.0])
    difference = values[ripple_level(time)]
    output = np.zeros_like(time)
    for rise in waves.crossings(time, phase, 0.6, rising=True):
        sample = rise - 3e-9
        index = int(ripple_level(sample))
        inside = (time >= rise) & (phase > 0.6)
        ripple = amplitudes[RIPPLE_ORDER[index]] * math.sin(2 * math.pi * 1e6 * sample)
        output[inside] = 2 * values[index] + ripple + start_up * max(0.0, 1 - sample / 100e-9)
    write_table(os.path.join(folder, stage_ripple.WAVE),
                ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(xdut.p2)"],
                [time, 0.6 + difference / 2, 0.6 - difference / 2, 0.7 + output / 2, 0.7 - output / 2, phase])


def test_ripple_known_amplitude(tmp_path):
    print("ripple: 200 uV peak at the output is 100 uV at the input, 46 dB")
    ripple_case(tmp_path, {"mid": 200e-6, "top": 200e-6, "bottom": 200e-6})
    result = stage_ripple.figures(str(tmp_path))
    assert result["ripple_mid_input_uv"] == pytest.approx(100, rel=1e-3)
    assert result["psrr_db"] == pytest.approx(20 * math.log10(0.02 / 100e-6), abs=0.01)
    ripple_case(tmp_path, {"mid": 400e-6, "top": 400e-6, "bottom": 400e-6})
    assert stage_ripple.figures(str(tmp_path))["psrr_db"] == pytest.approx(20 * math.log10(0.02 / 200e-6), abs=0.01)


def test_ripple_worst_level_in_both_orders(tmp_path):
    print("ripple: the worst of three levels, at either end")
    ripple_case(tmp_path, {"mid": 20e-6, "top": 800e-6, "bottom": 200e-6})
    result = stage_ripple.figures(str(tmp_path))
    assert result["psrr_db"] == pytest.approx(20 * math.log10(0.02 / 400e-6), abs=0.01)
    assert result["psrr_worst_level_mv"] == pytest.approx(150)
    assert result["psrr_bottom_db"] == pytest.approx(20 * math.log10(0.02 / 100e-6), abs=0.01)
    assert result["psrr_mid_db"] == pytest.approx(20 * math.log10(0.02 / 10e-6), abs=0.01)
    ripple_case(tmp_path, {"mid": 20e-6, "top": 200e-6, "bottom": 800e-6})
    result = stage_ripple.figures(str(tmp_path))
    assert result["psrr_db"] == pytest.approx(20 * math.log10(0.02 / 400e-6), abs=0.01)
    assert result["psrr_worst_level_mv"] == pytest.approx(-150)


def test_ripple_start_up_is_left_out(tmp_path):
    print("ripple: 50 mV of start-up in the first 100 ns under 200 uV of ripple")
    ripple_case(tmp_path, {"mid": 200e-6, "top": 200e-6, "bottom": 200e-6}, start_up=0.05)
    result = stage_ripple.figures(str(tmp_path))
    assert result["ripple_top_input_uv"] == pytest.approx(100, rel=1e-3)
    assert [result[f"ripple_{name}_samples"] for name in RIPPLE_ORDER] == [11, 11, 10]


def test_ripple_short_record_fails(tmp_path):
    print("ripple: a record that stops 30 ns short of two ripple periods after the warm-up")
    ripple_case(tmp_path, {"mid": 200e-6, "top": 200e-6, "bottom": 200e-6}, stop=2.04e-6)
    with pytest.raises(waves.MeasureError, match="31 hold samples"):
        stage_ripple.figures(str(tmp_path))


def test_ripple_stray_level_fails(tmp_path):
    print("ripple: the top level sits 5 mV off its place")
    ripple_case(tmp_path, {"mid": 200e-6, "top": 200e-6, "bottom": 200e-6}, stray=5e-3)
    with pytest.raises(waves.MeasureError, match="at no level"):
        stage_ripple.figures(str(tmp_path))


def test_ripple_missing_or_garbled_file_fails(tmp_path):
    print("ripple: no wave file, then one cut off mid-row")
    with pytest.raises(waves.MeasureError):
        stage_ripple.figures(str(tmp_path))
    ripple_case(tmp_path, {"mid": 200e-6, "top": 200e-6, "bottom": 200e-6})
    cut_row(tmp_path / stage_ripple.WAVE, 500)
    with pytest.raises(waves.MeasureError):
        stage_ripple.figures(str(tmp_path))


# Loop gain

def loop_table(path, gain, poles):
    frequency = np.logspace(4, 10, 400)
    loop = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        loop /= 1 + 1j * frequency / pole
    write_table(path, ["frequency", "loop_re", "loop_im"], [frequency, loop.real, loop.imag])


def analytic_margin(gain, poles):
    from scipy.optimize import brentq
    magnitude = lambda f: gain / np.prod([math.hypot(1, f / pole) for pole in poles]) - 1
    crossing = brentq(magnitude, 1e4, 1e10)
    return 180 - sum(math.degrees(math.atan(crossing / pole)) for pole in poles), crossing


def test_phase_margin_two_poles(tmp_path):
    print("loop: two poles with a known margin")
    path = tmp_path / "loop.txt"
    loop_table(path, 1000, [1e5, 200e6])
    phase, crossing = loop_gain.margin(str(path))
    expected_phase, expected_crossing = analytic_margin(1000, [1e5, 200e6])
    assert phase == pytest.approx(expected_phase, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_phase_margin_lowest_in_both_orders(tmp_path):
    print("loop: the lower of two margins, in either order")
    loop_table(tmp_path / "stiff.txt", 1000, [1e5, 1e9])
    loop_table(tmp_path / "soft.txt", 1000, [1e5, 80e6])
    low, _ = analytic_margin(1000, [1e5, 80e6])
    assert loop_gain.figures(str(tmp_path), ["stiff.txt", "soft.txt"])["phase_margin_deg"] == pytest.approx(low, abs=0.3)
    assert loop_gain.figures(str(tmp_path), ["soft.txt", "stiff.txt"])["phase_margin_deg"] == pytest.approx(low, abs=0.3)


def test_phase_margin_residue_state_in_both_orders(tmp_path):
    print("loop: D = 0 and D = +1 hold tables, the lower margin wins")
    low, _ = analytic_margin(1000, [1e5, 80e6])
    high, _ = analytic_margin(1000, [1e5, 1e9])
    for soft, stiff in [("loop_dm_plus.txt", "loop_dm.txt"), ("loop_dm.txt", "loop_dm_plus.txt")]:
        loop_table(tmp_path / soft, 1000, [1e5, 80e6])
        loop_table(tmp_path / stiff, 1000, [1e5, 1e9])
        result = loop_gain.figures(str(tmp_path), ["loop_dm.txt", "loop_dm_plus.txt"])
        assert result["phase_margin_deg"] == pytest.approx(low, abs=0.3)
        assert result[f"{stiff[:-4]}_margin_deg"] == pytest.approx(high, abs=0.3)


def test_phase_margin_missing_residue_state_fails(tmp_path):
    print("loop: a D = +1 hold table that the run did not write")
    loop_table(tmp_path / "loop_dm.txt", 1000, [1e5, 1e9])
    with pytest.raises(waves.MeasureError):
        loop_gain.figures(str(tmp_path), ["loop_dm.txt", "loop_dm_plus.txt"])


def test_phase_margin_rejects_positive_feedback(tmp_path):
    print("loop: inverted loop gain is refused")
    path = tmp_path / "loop.txt"
    loop_table(path, -1000, [1e5, 200e6])
    with pytest.raises(waves.MeasureError):
        loop_gain.margin(str(path))


# Noise

def test_noise_known_total():
    print("noise: 0.4 mV at the output and kT/C of 300 fF at 27 C")
    result = stage_noise.figures(CASES, 27.0)
    sampled = math.sqrt(2 * 1.380649e-23 * 300.15 / 300e-15)
    assert result["hold_noise_mv"] == pytest.approx(0.2, rel=1e-9)
    assert result["input_noise_mv"] == pytest.approx(1000 * math.hypot(0.2e-3, sampled), rel=1e-9)
    assert result["noise_share_xdut_xcore_xota_xm3_pct"] == pytest.approx(75, rel=1e-9)


def test_noise_parasitic_raises_sampled_noise(tmp_path):
    print("noise: 450 fF on the top plate, 300 fF of it signal, at 85 C")
    (tmp_path / "noise_contributions.txt").write_text(open(os.path.join(CASES, "noise_contributions.txt")).read())
    (tmp_path / "sampling_capacitance.txt").write_text("top_plate_ff = 450\nsignal_ff = 300\n")
    result = stage_noise.figures(str(tmp_path), 85.0)
    expected = math.sqrt(2 * 1.380649e-23 * 358.15 * 450e-15) / 300e-15
    assert result["ktc_noise_mv"] == pytest.approx(1000 * expected, rel=1e-9)
    assert result["ktc_noise_mv"] > 1000 * math.sqrt(2 * 1.380649e-23 * 358.15 / 300e-15)


def test_noise_without_capacitance_fails(tmp_path):
    print("noise: no capacitance file, then one with a value missing")
    (tmp_path / "noise_contributions.txt").write_text(open(os.path.join(CASES, "noise_contributions.txt")).read())
    with pytest.raises(waves.MeasureError):
        stage_noise.figures(str(tmp_path), 27.0)
    (tmp_path / "sampling_capacitance.txt").write_text("top_plate_ff = 450\n")
    with pytest.raises(waves.MeasureError):
        stage_noise.figures(str(tmp_path), 27.0)


# Start-up

def startup_case(folder, settled_at):
    time = np.arange(0, 3.5e-6, 0.25e-9)
    phase = hold_phase(time)
    difference = np.full_like(time, 0.1)
    output = held_output(time, phase, lambda t: 0.2 if t >= settled_at else 0.1, 1.0)
    write_table(os.path.join(folder, "stage_startup.txt"), ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(xdut.p2)"],
                [time, 0.6 + difference / 2, 0.6 - difference / 2, 0.7 + output / 2, 0.7 - output / 2, phase])


def test_startup_first_settled_sample(tmp_path):
    print("start-up: settled from the hold after 1.5 us")
    startup_case(tmp_path, 1.5e-6)
    result = stage_startup.figures(str(tmp_path))
    rises = 42e-9 + PERIOD * np.arange(60)
    first = rises[rises - 3e-9 >= 1.5e-6][0]
    assert result["startup_us"] == pytest.approx(1e6 * (first + 28e-9), abs=1e-3)


def test_startup_never_settled_fails(tmp_path):
    print("start-up: never settles within the run")
    startup_case(tmp_path, 10e-6)
    with pytest.raises(waves.MeasureError):
        stage_startup.figures(str(tmp_path))
