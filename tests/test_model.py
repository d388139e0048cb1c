"""Tests of the stage error model on corners with known answers"""
import dataclasses
import json
import math
import os
import re

import numpy as np
import pytest

from model import agreement, parameters, stage

LEVELS = np.linspace(-0.5, 0.5, 101)
DRIVES = np.linspace(-0.2, 0.2, 201)
CROSSOVER = 100e6
FULL_SCALE = 0.6


def corner(gain=1e7, gm=1e-3, peak_current=5e-3, limited=False, **values):
    """One synthetic corner whose OTA has a constant gain across the swing.

    The output current follows a tanh of the drive, or with limited a straight line
    clipped at the peak current.
    """
    if limited:
        current = -gm * np.clip(DRIVES, -peak_current / gm, peak_current / gm)
    else:
        current = -peak_current * np.tanh(DRIVES * gm / peak_current)
    fields = dict(
        corner="tt",
        temperature=27.0,
        sampling_capacitance=150e-15,
        feedback_capacitance=150e-15,
        hold_top_capacitance=375e-15,
        sample_top_capacitance=360e-15,
        capacitor_sigma=0.001,
        top_plate_imbalance=0.0,
        top_plate_shift=0.0,
        output_levels=LEVELS.copy(),
        input_levels=-LEVELS / gain,
        drive_levels=DRIVES.copy(),
        output_current=current,
        crossover=CROSSOVER,
        phase_margin=60.0,
        common_mode_error=0.0,
        common_mode_time_constant=10e-9,
        common_mode_share=0.0,
        common_mode_conversion=0.0,
    )
    fields.update(values)
    return stage.Parameters(**fields)


# Finite gain

def test_finite_gain_known_loop_gain():
    print("finite gain: A of 2000 with Cf over a 375 fF top plate")
    gain, sampling, feedback, top = 2000.0, 150e-15, 150e-15, 375e-15
    p = corner(gain=gain, sampling_capacitance=sampling, feedback_capacitance=feedback, hold_top_capacitance=top)
    sampled = np.array([-0.2, -0.05, 0.1, 0.2])
    ratio = (sampling + feedback) / feedback
    beta = feedback / top
    expected = ratio * sampled / (1 + 1 / (gain * beta))
    assert stage.feedback_factor(p) == pytest.approx(0.4, rel=1e-12)
    assert stage.finite_gain(p, ratio * sampled) == pytest.approx(expected, rel=1e-9)
    assert stage.open_loop_gain(p, [0.1, -0.3]) == pytest.approx([gain, gain], rel=1e-9)


def test_finite_gain_at_the_output_level():
    print("finite gain: A of 1000 within 250 mV, 100 beyond it")
    near, far = 1000.0, 100.0
    gain = np.where(np.abs(LEVELS) <= 0.25, near, far)
    p = corner(input_levels=-LEVELS / gain)
    beta = stage.feedback_factor(p)

    # Check a small output, then one whose input lies in the high-gain part
    # The second would settle on the gain of 1000 if the gain were looked up at the input level.
    small, large = stage.finite_gain(p, [0.1, 0.4])
    assert small == pytest.approx(0.1 / (1 + 1 / (near * beta)), rel=1e-9)
    assert large == pytest.approx(0.4 / (1 + 1 / (far * beta)), rel=1e-9)
    assert stage.finite_gain(p, [-0.4])[0] == pytest.approx(-large, rel=1e-9)


def test_finite_gain_outside_the_table_fails():
    print("finite gain: an output beyond the OTA transfer table")
    with pytest.raises(stage.ModelError, match="outside the OTA transfer table"):
        stage.finite_gain(corner(), [0.6])


# Settling

def test_nondominant_pole_from_margin():
    print("settling: second pole from 60 and 45 deg of margin")
    crossover = 2 * math.pi * CROSSOVER
    assert stage.nondominant_pole(corner()) == pytest.approx(crossover * math.sqrt(3), rel=1e-12)
    assert stage.nondominant_pole(corner(phase_margin=45.0)) == pytest.approx(crossover, rel=1e-12)
    assert stage.nondominant_pole(corner(phase_margin=72.0)) == pytest.approx(
        crossover / math.tan(math.radians(18)), rel=1e-12)


def test_two_pole_small_step_closed_form():
    print("settling: 1 mV steps follow the two-pole step response")
    p = corner()
    crossover = 2 * math.pi * CROSSOVER
    pole = stage.nondominant_pole(p)
    natural = math.sqrt(crossover * pole)
    damping = pole / (2 * natural)
    ringing = natural * math.sqrt(1 - damping ** 2)
    target = np.array([1e-3, -1e-3])
    for time in (1e-9, 2.5e-9, 5e-9, 8e-9, 12e-9):
        envelope = math.exp(-damping * natural * time)
        remaining = target * envelope * (math.cos(ringing * time)
                                         + damping / math.sqrt(1 - damping ** 2) * math.sin(ringing * time))
        output = stage.two_pole_settling(p, [0.0, 0.0], target, time)
        assert np.all(np.abs((target - output) - remaining) <= 1e-4 * 1e-3 * envelope), time


def test_slewing_ramp():
    print("slewing: 0.8 V step on 20 uA of peak current")
    peak, gm = 20e-6, 2e-3
    p = corner(gm=gm, peak_current=peak, limited=True)
    beta = stage.feedback_factor(p)
    crossover = 2 * math.pi * CROSSOVER
    assert stage.transconductance(p) == pytest.approx(gm, rel=1e-9)
    assert stage.slew_rate(p) == pytest.approx(2 * peak / stage.load_capacitance(p), rel=1e-12)
    assert stage.slew_rate(p) == pytest.approx(peak * crossover / (gm * beta), rel=1e-9)

    # Take the ramp between 15 and 30 ns, well before the output nears its target
    early, late = 15e-9, 30e-9
    first = stage.two_pole_settling(p, [-0.4], [0.4], early)[0]
    second = stage.two_pole_settling(p, [-0.4], [0.4], late)[0]
    assert 0.4 - second > 10 * peak / (gm * beta)
    assert (second - first) / (late - early) == pytest.approx(stage.slew_rate(p), rel=0.02)


def test_load_capacitance_from_crossover():
    print("settling: load for 1 mS at a feedback factor of 0.4 and 100 MHz")
    p = corner(gm=1e-3, peak_current=5e-3)
    expected = 2 * 1e-3 * 0.4 / (2 * math.pi * CROSSOVER)
    assert stage.transconductance(p) == pytest.approx(1e-3, rel=1e-4)
    assert stage.load_capacitance(p) == pytest.approx(expected, rel=1e-4)


# Capacitors

def test_capacitor_ratio_sets_the_gain():
    print("capacitors: Cs of twice Cf gives a gain of three")
    p = corner(sampling_capacitance=200e-15, feedback_capacitance=100e-15)
    sampled = np.array([-0.15, 0.05, 0.1])
    assert stage.capacitor_ratio(p) == pytest.approx(3, rel=1e-12)
    assert stage.hold_output(p, sampled) == pytest.approx(3 * sampled, rel=1e-5)
    assert stage.capacitor_ratio(corner()) == pytest.approx(2, rel=1e-12)
    assert stage.hold_output(corner(), sampled) == pytest.approx(2 * sampled, rel=1e-5)


def test_capacitor_mismatch_without_spread():
    print("capacitors: no mismatch with a sigma of zero")
    p = corner(capacitor_sigma=0.0)
    rng = np.random.default_rng(7)
    assert all(stage.capacitor_mismatch(p, rng) == 1.0 for _ in range(20))


def test_capacitor_mismatch_spread():
    print("capacitors: spread of the differential gain for 1% capacitors")
    sigma = 0.01
    p = corner(sampling_capacitance=200e-15, feedback_capacitance=100e-15, capacitor_sigma=sigma)
    rng = np.random.default_rng(11)
    draws = np.array([stage.capacitor_mismatch(p, rng) for _ in range(20000)])

    # Derive the expected sigma of the differential gain
    # One side varies by ratio * sigma * sqrt(2) over 1 + ratio, and the mean of two sides by sqrt(2) less.
    ratio = 2.0
    expected = ratio * sigma / (1 + ratio)
    assert np.mean(draws) == pytest.approx(1, abs=3 * expected / math.sqrt(draws.size))
    assert np.std(draws) == pytest.approx(expected, rel=0.03)


def test_top_plate_offset_and_sign():
    print("capacitors: 3 fF more on the p top plate, which moves 50 mV")
    p = corner(top_plate_imbalance=3e-15, top_plate_shift=0.05)
    assert stage.top_plate_offset(p) == pytest.approx(3e-15 * 0.05 / 150e-15, rel=1e-12)
    assert stage.top_plate_offset(p) > 0
    assert stage.top_plate_offset(dataclasses.replace(p, top_plate_shift=-0.05)) < 0
    assert stage.top_plate_offset(dataclasses.replace(p, top_plate_imbalance=-3e-15)) < 0
    assert stage.hold_output(p, [0.0])[0] == pytest.approx(1e-3, rel=1e-5)


# Noise and supply

def test_ktc_noise_known_capacitance():
    print("noise: kT/C of a 360 fF top plate over 300 fF at 85 C")
    p = corner(temperature=85.0, amplifier_noise=0.1e-3)
    expected = math.sqrt(2 * 1.380649e-23 * 358.15 * 360e-15) / 300e-15
    assert stage.ktc_noise(p) == pytest.approx(expected, rel=1e-12)
    assert stage.input_noise(p) == pytest.approx(math.hypot(expected, 0.1e-3), rel=1e-12)


def test_supply_ripple_shifts_the_output():
    print("supply: coupling of 0.02 on ripple of 50 mV and -30 mV")
    coupling = 0.02
    p = corner(supply_coupling=coupling)
    ripple = np.array([0.05, -0.03, 0.0])
    sampled = np.array([0.1, -0.1, 0.1])
    assert stage.supply_coupling(p, ripple) == pytest.approx(coupling * ripple, rel=1e-12)
    shift = stage.hold_output(p, sampled, ripple=ripple) - stage.hold_output(p, sampled)
    assert shift == pytest.approx(2 * coupling * ripple, abs=1e-8)


# Output common mode

def test_common_mode_conversion_known_answer():
    print("common mode: 4 mV low at 28 ns, 10 ns to recover, 0.07 per volt into a 0.3 V output")
    p = corner(common_mode_error=-4e-3, common_mode_time_constant=10e-9, common_mode_conversion=0.07)
    settled = np.array([0.3, -0.3, 0.0])
    expected = 0.07 * settled * -4e-3
    assert stage.common_mode_conversion(p, settled) == pytest.approx(expected, rel=1e-12)
    assert stage.common_mode_conversion(p, settled, time=38e-9) == pytest.approx(expected / math.e, rel=1e-12)
    assert stage.common_mode_conversion(p, settled, time=18e-9) == pytest.approx(expected * math.e, rel=1e-12)
    assert abs(stage.common_mode_conversion(p, settled, time=500e-9)[0]) < 1e-20
    fixed = corner(common_mode_error=-4e-3, common_mode_share=0.003, common_mode_conversion=0.07)
    assert stage.common_mode_conversion(fixed, settled) == pytest.approx(expected + 0.003 * -4e-3, rel=1e-12)


def test_common_mode_conversion_moves_the_hold_output():
    print("common mode: the hold output moves by the conversion term, with the sign of the signal")
    sampled = np.array([0.15, -0.15])
    quiet = corner()
    p = corner(common_mode_error=-4e-3, common_mode_conversion=0.07)
    shift = stage.hold_output(p, sampled) - stage.hold_output(quiet, sampled)
    assert shift == pytest.approx(0.07 * 2 * sampled * -4e-3, rel=1e-4)
    assert shift[0] < 0 < shift[1]
    late = stage.hold_output(p, sampled, time=400e-9) - stage.hold_output(quiet, sampled, time=400e-9)
    assert np.max(np.abs(late)) < 1e-12


HOLD_START = 170e-9


def common_mode_wave(path, signal, error, time_constant, conversion, fixed_share, shift=0.0, overshoot=0.0):
    """A stretched hold whose common mode recovers exponentially and leaks into the differential output.

    shift moves the settled common mode, and overshoot adds a slower tail of the opposite sign.
    """
    time = np.arange(0, 330e-9, 0.1e-9)
    phase = np.zeros_like(time)
    for start in (42e-9, 104.5e-9, HOLD_START):
        end = start + 30e-9 if start < HOLD_START else time[-1] + 1
        phase += 1.2 * np.clip((time - start) / 1e-9 + 0.5, 0, 1) * (time < end)
    into = np.clip(time - HOLD_START, 0, None)
    common_error = (error * math.exp(stage.HOLD_TIME / time_constant) * np.exp(-into / time_constant)
                    - overshoot * np.exp(-into / (3 * time_constant)))
    differential = signal * (1 - np.exp(-into / 1e-9)) + (fixed_share + conversion * signal) * (common_error + shift)
    common = 0.7 + shift + common_error
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outn) v(xdut.p2)\n")
        for row in zip(time, common + differential / 2, common - differential / 2, phase):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


def common_mode_case(folder, error=-3.8e-3, time_constant=10e-9, conversion=0.072, fixed_share=0.003, shift=-10e-3,
                     signals=(0.3, -0.3), overshoot=0.0):
    for level, signal in zip(("top", "bottom"), signals):
        common_mode_wave(os.path.join(folder, f"model_common_{level}.txt"), signal, error, time_constant,
                         conversion, fixed_share, overshoot=overshoot)
        common_mode_wave(os.path.join(folder, f"model_common_{level}_shift.txt"), signal, error, time_constant,
                         conversion, fixed_share, shift, overshoot)


def test_common_mode_fit_known_answer(tmp_path):
    print("common mode fit: 3.8 mV low at 28 ns, 10 ns, 0.072 per volt with 0.003 at mid-scale")
    common_mode_case(str(tmp_path))
    result = parameters.common_mode(str(tmp_path))
    assert result["error"] == pytest.approx(-3.8e-3, rel=1e-3)
    assert result["time_constant"] == pytest.approx(10e-9, rel=1e-3)
    assert result["conversion"] == pytest.approx(0.072, rel=1e-3)
    assert result["share"] == pytest.approx(0.003, rel=1e-2)
    assert result["shares"] == pytest.approx([0.003 + 0.072 * 0.3, 0.003 - 0.072 * 0.3], rel=1e-3)

    # Swap the sign of the conversion and double the time constant
    # The end of the stretched hold is still 7 uV short of settled at 20 ns, so the fit is 0.3 % short.
    common_mode_case(str(tmp_path), time_constant=20e-9, conversion=-0.036)
    result = parameters.common_mode(str(tmp_path))
    assert result["time_constant"] == pytest.approx(20e-9, rel=1e-2)
    assert result["conversion"] == pytest.approx(-0.036, rel=1e-2)


def test_common_mode_fit_with_overshoot(tmp_path):
    print("common mode fit: 5 ns recovery with a slower tail that takes it 0.32 mV high at 28 ns")
    common_mode_case(str(tmp_path), error=-0.3e-3, time_constant=5e-9, overshoot=-4e-3)
    result = parameters.common_mode(str(tmp_path))
    expected = -0.3e-3 + 4e-3 * math.exp(-28 / 15)
    assert expected > 0
    assert result["error"] == pytest.approx(expected, rel=2e-3)
    assert 2e-9 < result["time_constant"] < 10e-9
    assert result["conversion"] == pytest.approx(0.072, rel=1e-3)


def test_common_mode_fit_bad_runs_fail(tmp_path):
    print("common mode fit: a missing shifted run, a shift that does not land, no common-mode error, equal levels")
    folder = str(tmp_path)
    common_mode_case(folder)
    os.remove(os.path.join(folder, "model_common_bottom_shift.txt"))
    with pytest.raises(stage.ModelError, match="no such file"):
        parameters.common_mode(folder)
    common_mode_case(folder, shift=-1e-3)
    with pytest.raises(stage.ModelError, match="the vocm shift moves the top output common mode by only"):
        parameters.common_mode(folder)
    common_mode_case(folder, error=0.0)
    with pytest.raises(stage.ModelError, match="vanishes or changes sign"):
        parameters.common_mode(folder)
    common_mode_case(folder, signals=(0.3, 0.3))
    with pytest.raises(stage.ModelError, match="top and bottom holds settle at"):
        parameters.common_mode(folder)


def test_common_mode_fit_garbled_run_fails(tmp_path):
    print("common mode fit: a quiet top run with nan in it")
    folder = str(tmp_path)
    common_mode_case(folder)
    path = tmp_path / "model_common_top.txt"
    lines = path.read_text().splitlines()
    lines[1500] = " ".join(lines[1500].split()[:2] + ["nan", lines[1500].split()[3]])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(stage.ModelError, match="not finite"):
        parameters.common_mode(folder)


def test_code_common_mode_known_answer(tmp_path):
    print("common mode by code: D = +1 2.1 mV low and D = -1 1.4 mV high at 28 ns, D = 0 takes the gain-of-two error")
    folder = str(tmp_path)
    common_mode_wave(os.path.join(folder, "model_common_plus.txt"), 0.15, -2.1e-3, 10e-9, 0.072, 0.003)
    common_mode_wave(os.path.join(folder, "model_common_minus.txt"), -0.15, 1.4e-3, 10e-9, 0.072, 0.003)
    found = parameters.code_common_mode(folder, -3.8e-3)
    assert found["common_mode_error_zero"] == -3.8e-3
    assert found["common_mode_error_plus"] == pytest.approx(-2.1e-3, rel=1e-3)
    assert found["common_mode_error_minus"] == pytest.approx(1.4e-3, rel=1e-3)
    os.remove(os.path.join(folder, "model_common_minus.txt"))
    with pytest.raises(stage.ModelError, match="no such file"):
        parameters.code_common_mode(folder, -3.8e-3)


# Agreement figures

@pytest.mark.parametrize("order", ["first", "last"])
def test_unexplained_ratio_known_answer(order):
    print(f"agreement: model 0.2 mV off where the transistors are 0.8 mV off a gain of two, largest {order}")
    sampled = np.linspace(-0.15, 0.15, 8)
    error = np.array([0.8e-3, 0.3e-3, -0.2e-3, 0.1e-3, -0.5e-3, 0.2e-3, 0.4e-3, -0.6e-3])
    missed = np.array([-0.2e-3, 0.05e-3, 0.1e-3, -0.1e-3, 0.0, 0.15e-3, -0.05e-3, 0.1e-3])
    if order == "last":
        error, missed = error[::-1], missed[::-1]
    transistor = 2 * sampled + error
    assert agreement.unexplained_ratio(sampled, transistor, transistor + missed) == pytest.approx(0.25, rel=1e-9)
    assert agreement.unexplained_ratio(sampled, transistor, 2 * sampled) == pytest.approx(1, rel=1e-9)
    assert agreement.unexplained_ratio(sampled, transistor, transistor) == 0


def test_unexplained_ratio_bad_inputs_fail():
    print("agreement: unequal lengths, a nan sample, and transistors exactly at a gain of two")
    sampled = np.linspace(-0.15, 0.15, 8)
    transistor = 2 * sampled + 1e-4
    with pytest.raises(stage.ModelError, match="inputs against"):
        agreement.unexplained_ratio(sampled, transistor[:7], transistor)
    with pytest.raises(stage.ModelError, match="inputs against"):
        agreement.unexplained_ratio([], [], [])
    broken = transistor.copy()
    broken[3] = np.nan
    with pytest.raises(stage.ModelError, match="not finite"):
        agreement.unexplained_ratio(sampled, transistor, broken)
    with pytest.raises(stage.ModelError, match="nothing to compare against"):
        agreement.unexplained_ratio(sampled, 2 * sampled, transistor)


def write_step(path, final=0.3, lacking=0.001, stretch=500e-9):
    """Three holds and a stretched fourth, the last settling exponentially to final with 10 ns left at 28 ns."""
    time = np.arange(0, 166e-9 + stretch, 0.05e-9)
    phase = np.zeros_like(time)
    for start in (42e-9, 104.5e-9, HOLD_START):
        end = start + 30e-9 if start < HOLD_START else time[-1] + 1
        phase += 1.2 * np.clip((time - start) / 1e-9 + 0.5, 0, 1) * (time < end)
    into = time - HOLD_START
    output = np.where(into > 0, final * (1 - lacking * np.exp(-(into - stage.HOLD_TIME) / 10e-9)), -final)
    level = np.where(time < 120e-9, -final / 4, final / 4)
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outn) v(xdut.p2) v(inp) v(inn)\n")
        for row in zip(time, 0.7 + output / 2, 0.7 - output / 2, phase, 0.6 + level, 0.6 - level):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


def test_step_figures_known_answer(tmp_path):
    print("agreement: transistors 0.1 % short at 28 ns, the model 84 uV short from its common-mode term")
    write_step(str(tmp_path / "stage_step.txt"))
    p = corner(common_mode_error=-4e-3, common_mode_conversion=0.07)
    result, (sampled, transistor, modelled) = agreement.step_figures(p, str(tmp_path))
    assert sampled == pytest.approx(0.15, rel=1e-9)
    assert result["settle_transistor_pct"] == pytest.approx(0.1, rel=1e-4)
    assert result["settle_model_pct"] == pytest.approx(100 * 0.07 * 4e-3, rel=1e-3)
    assert result["settling_ratio"] == pytest.approx(0.28, rel=1e-3)
    assert transistor == pytest.approx(0.3 * 0.999, rel=1e-6)
    assert result["step_error_pct"] == pytest.approx(100 * abs(modelled - transistor) / FULL_SCALE, rel=1e-9)


def test_step_figures_bad_runs_fail(tmp_path):
    print("agreement: a step to negative full scale, a hold not stretched, and no step file")
    p = corner()
    write_step(str(tmp_path / "stage_step.txt"), final=-0.3)
    with pytest.raises(stage.ModelError, match="not a step to positive full scale"):
        agreement.step_figures(p, str(tmp_path))
    write_step(str(tmp_path / "stage_step.txt"), stretch=200e-9)
    with pytest.raises(stage.ModelError, match="not stretched"):
        agreement.step_figures(p, str(tmp_path))
    os.remove(tmp_path / "stage_step.txt")
    with pytest.raises(stage.ModelError, match="no such file"):
        agreement.step_figures(p, str(tmp_path))


def test_settling_ratio_known_answer_and_bad_inputs():
    print("agreement: model settling 0.03 % against 0.045 %, then a zero and a nan reference")
    assert agreement.ratio(0.03, 0.045, "settling") == pytest.approx(2 / 3, rel=1e-12)
    assert agreement.ratio(0.045, 0.03, "settling") == pytest.approx(1.5, rel=1e-12)
    with pytest.raises(stage.ModelError, match="nothing to compare against"):
        agreement.ratio(0.03, 0.0, "settling")
    with pytest.raises(stage.ModelError, match="not finite"):
        agreement.ratio(math.nan, 0.045, "settling")
    with pytest.raises(stage.ModelError, match="not finite"):
        agreement.ratio(0.03, math.inf, "settling")



def test_agreement_worst_error_in_both_orders():
    print("agreement: a 1.8 mV difference first, then last")
    p = corner()
    sampled = np.linspace(-0.15, 0.15, 8)
    modelled = stage.hold_output(p, sampled)
    differences = np.array([1.8e-3, -0.4e-3, 0.7e-3, 0.2e-3, -0.9e-3, 0.1e-3, 0.5e-3, -0.3e-3])
    for ordered in (differences, np.roll(differences, -1), -differences[::-1]):
        result = agreement.figures(p, sampled, modelled + ordered)
        assert result["staircase_error_pct"] == pytest.approx(100 * 1.8e-3 / FULL_SCALE, rel=1e-6)
        assert result["hold_samples"] == 8


def test_agreement_catches_sign_flip():
    print("agreement: transistor output of the opposite sign")
    p = corner()
    sampled = np.linspace(-0.15, 0.15, 8)
    modelled = stage.hold_output(p, sampled)
    result = agreement.figures(p, sampled, -modelled)
    assert result["staircase_error_pct"] == pytest.approx(100 * 2 * 0.3 / FULL_SCALE, rel=1e-5)
    assert result["ideal_error_pct"] == pytest.approx(100, rel=1e-5)
    ideal = agreement.figures(p, sampled, 2 * sampled)
    assert ideal["ideal_error_pct"] == pytest.approx(0, abs=1e-12)
    assert ideal["staircase_error_pct"] < 1e-3
    assert ideal["open_loop_gain_rest_db"] == pytest.approx(140, abs=1e-6)


# Parameter file

def parameter_values(path):
    parameters.save(corner(), path)
    return json.loads(open(path).read())


def test_parameter_file_round_trip(tmp_path):
    print("parameter file: save then load")
    p = corner(top_plate_imbalance=-1.5e-15, top_plate_shift=0.031, supply_coupling=0.004,
               common_mode_error=-3.8e-3, common_mode_time_constant=9.5e-9, common_mode_share=0.003,
               common_mode_conversion=0.072)
    path = str(tmp_path / "model_parameters.json")
    parameters.save(p, path)
    loaded = parameters.load(path)
    for field in dataclasses.fields(stage.Parameters):
        value, expected = getattr(loaded, field.name), getattr(p, field.name)
        if field.name in parameters.TABLES:
            assert isinstance(value, np.ndarray)
            assert np.array_equal(value, expected), field.name
        else:
            assert value == expected, field.name


def drop(name):
    def change(values):
        del values[name]
    return change


def assign(name, value):
    def change(values):
        values[name] = value
    return change


def shorten(values):
    values["output_levels"] = values["output_levels"][:4]
    values["input_levels"] = values["input_levels"][:4]


def swap_levels(values):
    levels = values["output_levels"]
    levels[40], levels[41] = levels[41], levels[40]


BROKEN_FILES = [
    ("no field crossover", drop("crossover"), "no crossover"),
    ("unknown field", assign("loop_gain", 1000.0), "unknown parameter loop_gain"),
    ("crossover as a string", assign("crossover", "100e6"), "crossover is not a number"),
    ("four output levels", shorten, "output_levels needs at least five"),
    ("output levels out of order", swap_levels, "does not rise monotonically"),
    ("phase margin of 95 deg", assign("phase_margin", 95.0), "phase_margin of 95 deg is not between 0 and 90"),
    ("negative Cf", assign("feedback_capacitance", -150e-15), "feedback_capacitance is not positive"),
    ("hold top plate under Cs plus Cf", assign("hold_top_capacitance", 250e-15),
     "top plate holds less than its sampling and feedback"),
    ("no common-mode conversion", drop("common_mode_conversion"), "no common_mode_conversion"),
    ("common-mode time constant of zero", assign("common_mode_time_constant", 0.0),
     "common_mode_time_constant is not positive"),
    ("common-mode error of nan", assign("common_mode_error", math.nan), "common_mode_error is not finite"),
]


@pytest.mark.parametrize("case, change, message", BROKEN_FILES, ids=[case[0] for case in BROKEN_FILES])
def test_parameter_file_broken_field(tmp_path, case, change, message):
    print(f"parameter file: {case}")
    path = str(tmp_path / "model_parameters.json")
    values = parameter_values(path)
    change(values)
    with open(path, "w") as handle:
        json.dump(values, handle)
    with pytest.raises(stage.ModelError, match=re.escape(message)) as error:
        parameters.load(path)
    assert "model_parameters.json" in str(error.value)


def test_parameter_file_unreadable(tmp_path):
    print("parameter file: missing, not JSON, and a JSON list")
    path = tmp_path / "model_parameters.json"
    with pytest.raises(stage.ModelError, match="no such parameter file"):
        parameters.load(str(path))
    path.write_text("corner = tt\ncrossover = 100e6\n")
    with pytest.raises(stage.ModelError, match="not a parameter file"):
        parameters.load(str(path))
    path.write_text("[1.0, 2.0, 3.0]\n")
    with pytest.raises(stage.ModelError, match="not a parameter file"):
        parameters.load(str(path))


# Capacitor mismatch from the kit

KIT_CAPACITOR = """* MIM capacitor with area mismatch
.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=1
.param sf=1E-6
R1 PLUS 1 r=55m
.param cap_carea_mm={spread}
C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
"""
GAUSSIAN = "'agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'"


def write_kit(root, spread=GAUSSIAN):
    path = os.path.join(root, parameters.KIT_MISMATCH)
    os.makedirs(os.path.dirname(path))
    with open(path, "w") as handle:
        handle.write(KIT_CAPACITOR.format(spread=spread))


def write_sampling(path, instances):
    with open(path, "w") as handle:
        handle.write(".subckt sampling xp xn bsp bsn\n" + "\n".join(instances) + "\n.ends sampling\n")


def test_capacitor_sigma_from_kit(tmp_path):
    print("kit: 1% over the root of a 9.95 um square")
    kit = str(tmp_path / "kit")
    write_kit(kit)
    netlist = str(tmp_path / "sampling.spice")
    write_sampling(netlist, ["XCsp xp bsp cap_cmim w=9.95u l=9.95u", "XCsn xn bsn cap_cmim w=9.95u l=9.95u"])
    assert parameters.capacitor_sigma(netlist, kit) == pytest.approx(0.01 / 9.95, rel=1e-12)
    write_sampling(netlist, ["XCsp xp bsp cap_cmim w=20u l=5u"])
    assert parameters.capacitor_sigma(netlist, kit) == pytest.approx(0.01 / 10, rel=1e-12)


def test_capacitor_sigma_bad_inputs_fail(tmp_path):
    print("kit: no kit file, no gaussian spread, and no XCsp")
    netlist = str(tmp_path / "sampling.spice")
    write_sampling(netlist, ["XCsp xp bsp cap_cmim w=9.95u l=9.95u"])
    with pytest.raises(stage.ModelError, match="no such kit file"):
        parameters.capacitor_sigma(netlist, str(tmp_path / "nokit"))
    flat = str(tmp_path / "flat")
    write_kit(flat, spread="1")
    with pytest.raises(stage.ModelError, match="not a unit gaussian"):
        parameters.capacitor_sigma(netlist, flat)
    kit = str(tmp_path / "kit")
    write_kit(kit)
    write_sampling(netlist, ["XCsn xn bsn cap_cmim w=9.95u l=9.95u"])
    with pytest.raises(stage.ModelError, match="no cap_cmim instance XCsp"):
        parameters.capacitor_sigma(netlist, kit)


# Deck composition

def cell_netlist(folder):
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        handle.write(".subckt ota_core vdd vss xp xn outp outn\n.ends ota_core\n"
                     ".subckt bias vdd vss iref vbn\n.ends bias\n")
    return path


def test_compose_model_ota(tmp_path):
    print("compose: model_ota with the corner's cells and an input common mode of 650 mV")
    header = str(tmp_path / "corner.spice")
    netlist = cell_netlist(str(tmp_path))
    source = open(os.path.join(agreement.ROOT, "benches", "model_ota.sp")).read().splitlines()
    deck = agreement.compose("model_ota", header, netlist, {"input_common": 0.65}).splitlines()
    assert deck[:3] == [source[0], f".include {header}", f".include {netlist}"]
    assert not any("ota_core.spice" in line or "bias.spice" in line for line in deck)
    assert not any(re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE) for line in deck)
    assert ".param input_common=0.65" in deck
    assert not any("input_common=0.72" in line for line in deck)

    # Check that only the two includes and the supply went
    assert len(deck) == len(source) - 3 + 2
    assert deck[-1] == ".end"


def test_compose_stage_transfer_keeps_stage(tmp_path):
    print("compose: stage_transfer keeps the stage cell as an absolute path")
    header = str(tmp_path / "corner.spice")
    netlist = cell_netlist(str(tmp_path))
    deck = agreement.compose("stage_transfer", header, netlist).splitlines()
    stage_cell = os.path.join(agreement.ROOT, "spice", "incline_hold.spice")
    assert os.path.isabs(stage_cell)
    assert f".include {stage_cell}" in deck
    assert not any("ota_core.spice" in line for line in deck)
    assert not any("../spice" in line for line in deck)


def test_compose_model_runs(tmp_path):
    print("compose: stage_step with only the run that the model reads")
    header = str(tmp_path / "corner.spice")
    netlist = cell_netlist(str(tmp_path))
    for bench in ("stage_step",):
        source = open(os.path.join(agreement.ROOT, "benches", f"{bench}.sp")).read().splitlines()
        assert ".param model_runs=0" in source
        assert "if model_runs = 0" in source
        deck = agreement.compose(bench, header, netlist, agreement.MODEL_RUNS[bench]).splitlines()
        assert ".param model_runs=1" in deck
        assert ".param model_runs=0" not in deck


# Residue mode

RESIDUE_LEVELS = np.array([-0.15, -0.1, -0.0376, -0.0374, 0.0, 0.0374, 0.0376, 0.1, 0.15])
RESIDUE_CODES = np.array([-1, -1, -1, 0, 0, 0, 1, 1, 1])


def test_sub_converter_thresholds():
    print("residue: codes at the default thresholds, then with the high threshold at 50 mV")
    assert np.array_equal(stage.sub_converter(corner(), RESIDUE_LEVELS), RESIDUE_CODES)
    assert list(stage.sub_converter(corner(), [0.0375, -0.0375])) == [0, -1]
    moved = corner(threshold_high=0.05)
    assert list(stage.sub_converter(moved, [0.045, 0.0376, 0.051])) == [0, 0, 1]


def test_residue_output_ideal():
    print("residue: 2 vin - D Vref with an OTA gain of 10^7")
    codes, residue = stage.residue_output(corner(), RESIDUE_LEVELS)
    assert np.array_equal(codes, RESIDUE_CODES)
    assert residue == pytest.approx(2 * RESIDUE_LEVELS - RESIDUE_CODES * 0.15, abs=1e-6)
    assert np.max(np.abs(residue)) <= 0.15 + 1e-6


def test_residue_output_decides_on_its_own_input():
    print("residue: the comparators see 40 mV while the capacitors hold 30 mV")
    codes, residue = stage.residue_output(corner(), [0.03], decided=[0.04])
    assert list(codes) == [1]
    assert residue[0] == pytest.approx(0.06 - 0.15, abs=1e-6)


def test_residue_reference_gain_and_mismatch():
    print("residue: Cs of twice Cf takes off 2 D Vref, and a reference 1 % high takes off 1 % more")
    p = corner(sampling_capacitance=200e-15, feedback_capacitance=100e-15)
    assert stage.reference_gain(p) == pytest.approx(2, rel=1e-12)
    sampled = np.array([0.1, -0.1])
    codes = np.array([1, -1])
    assert stage.hold_output(p, sampled, codes=codes) == pytest.approx(3 * sampled - 2 * codes * 0.15, abs=1e-6)
    shift = stage.hold_output(corner(), sampled, codes=codes, reference_factor=1.01) - stage.hold_output(
        corner(), sampled, codes=codes)
    assert shift == pytest.approx(-0.01 * 0.15 * codes, rel=1e-4)
    lower = corner(reference_voltage=0.14)
    assert stage.hold_output(lower, sampled, codes=codes) == pytest.approx(2 * sampled - 0.14 * codes, abs=1e-6)


def test_residue_finite_gain_as_gain_of_two():
    print("residue: A of 2000 takes the same share off the residue as off the gain-of-two output")
    p = corner(gain=2000.0)
    sampled = np.array([0.1, 0.02, -0.1])
    codes = np.array([1, 0, -1])
    beta = stage.feedback_factor(p)
    expected = (2 * sampled - codes * 0.15) / (1 + 1 / (2000 * beta))
    assert stage.hold_output(p, sampled, codes=codes) == pytest.approx(expected, rel=1e-6)


def test_capacitor_draw_keeps_the_gain_draw():
    print("capacitors: the signal gain of a draw is the one that capacitor_mismatch gives, 1% capacitors")
    p = corner(capacitor_sigma=0.01)
    first, second = np.random.default_rng(11), np.random.default_rng(11)
    draws = [stage.capacitor_draw(p, first) for _ in range(20000)]
    assert [signal for signal, _ in draws[:50]] == [stage.capacitor_mismatch(p, second) for _ in range(50)]

    # Check the reference spread, the mean of two sides each off by sigma times root two
    reference = np.array([value for _, value in draws])
    assert np.std(reference) == pytest.approx(0.01, rel=0.03)
    signal = np.array([value for value, _ in draws])
    assert signal == pytest.approx((1 + reference) / 2, rel=1e-12)


def test_code_common_mode_by_code():
    print("residue: common-mode errors of -2, 0.5 and 3 mV by code, 0.07 per volt into the output")
    p = corner(common_mode_error=0.5e-3, common_mode_error_minus=-2e-3, common_mode_error_plus=3e-3,
               common_mode_conversion=0.07)
    assert list(stage.code_common_mode(p, [-1, 0, 1])) == [-2e-3, 0.5e-3, 3e-3]
    assert list(stage.code_common_mode(corner(common_mode_error=0.5e-3), [-1, 0, 1])) == [0.5e-3] * 3
    sampled = np.array([-0.1, 0.02, 0.1])
    codes = np.array([-1, 0, 1])
    quiet = stage.hold_output(corner(), sampled, codes=codes)
    shift = stage.hold_output(p, sampled, codes=codes) - quiet
    assert shift == pytest.approx(0.07 * quiet * np.array([-2e-3, 0.5e-3, 3e-3]), rel=1e-4)


def test_gain_of_two_mode_is_unchanged_by_codes():
    print("residue: no codes gives the gain-of-two output, and D = 0 without code errors gives it too")
    p = corner(gain=2000.0, common_mode_error=-4e-3, common_mode_conversion=0.07, top_plate_imbalance=3e-15,
               top_plate_shift=0.05, threshold_high=0.01)
    sampled = np.linspace(-0.15, 0.15, 7)
    assert np.array_equal(stage.hold_output(p, sampled), stage.hold_output(p, sampled, codes=np.zeros(7, int)))


def test_residue_bad_code_fails():
    print("residue: a code of 2")
    with pytest.raises(stage.ModelError, match="code outside"):
        stage.hold_output(corner(), [0.1], codes=[2])


def test_residue_parameter_file_round_trip(tmp_path):
    print("parameter file: thresholds, reference and code errors saved and loaded, one code error left unset")
    p = corner(threshold_high=0.0391, threshold_low=-0.0352, reference_voltage=0.1497,
               common_mode_error_minus=-1.1e-3, common_mode_error_plus=-0.7e-3)
    path = str(tmp_path / "model_parameters.json")
    parameters.save(p, path)
    loaded = parameters.load(path)
    for name in ("threshold_high", "threshold_low", "reference_voltage", "common_mode_error_minus",
                 "common_mode_error_zero", "common_mode_error_plus"):
        assert getattr(loaded, name) == getattr(p, name), name
    assert loaded.common_mode_error_zero is None


RESIDUE_BROKEN = [
    ("low threshold above the high one", assign("threshold_low", 0.05), "lies above threshold_high"),
    ("threshold as a string", assign("threshold_high", "0.0375"), "threshold_high is not a number"),
    ("threshold of nan", assign("threshold_low", math.nan), "threshold_low is not finite"),
    ("reference of zero", assign("reference_voltage", 0.0), "reference_voltage is not positive"),
    ("code error of infinity", assign("common_mode_error_plus", math.inf), "common_mode_error_plus is not finite"),
    ("code error as a string", assign("common_mode_error_minus", "low"), "common_mode_error_minus is not a number"),
]


@pytest.mark.parametrize("case, change, message", RESIDUE_BROKEN, ids=[case[0] for case in RESIDUE_BROKEN])
def test_residue_parameter_file_broken_field(tmp_path, case, change, message):
    print(f"parameter file: {case}")
    path = str(tmp_path / "model_parameters.json")
    values = parameter_values(path)
    change(values)
    with open(path, "w") as handle:
        json.dump(values, handle)
    with pytest.raises(stage.ModelError, match=re.escape(message)):
        parameters.load(path)


# Residue agreement

def residue_wave(folder, **options):
    from test_residue import staircase_levels, write_wave
    levels = staircase_levels()
    write_wave(os.path.join(folder, "residue_transfer.txt"), levels, **options)
    return np.array(levels)


def test_residue_agreement_known_answer(tmp_path):
    print("agreement: transistors at 2 vin - D Vref, then 1.2 mV off on one hold")
    from test_residue import FOUND_HIGH, FOUND_LOW
    path = str(tmp_path / "residue_transfer.txt")
    residue_wave(str(tmp_path))
    result = agreement.residue_figures(corner(), path, (FOUND_HIGH, FOUND_LOW))
    assert result["residue_max_error_pct"] < 1e-4
    assert result["residue_ideal_error_pct"] == pytest.approx(0, abs=1e-6)
    assert result["residue_code_mismatches"] == 0
    assert result["residue_hold_samples"] == 20
    error = np.zeros(20)
    error[13] = 1.2e-3
    residue_wave(str(tmp_path), error=error)
    result = agreement.residue_figures(corner(), path, (FOUND_HIGH, FOUND_LOW))
    assert result["residue_max_error_pct"] == pytest.approx(100 * 1.2e-3 / FULL_SCALE, rel=1e-3)
    assert result["residue_ideal_error_pct"] == pytest.approx(100 * 1.2e-3 / FULL_SCALE, rel=1e-6)


def test_residue_agreement_codes_and_sign(tmp_path):
    print("agreement: model thresholds 0.1 mV above the transistors', then a residue of the opposite sign")
    from test_residue import FOUND_HIGH, FOUND_LOW
    path = str(tmp_path / "residue_transfer.txt")
    residue_wave(str(tmp_path))
    result = agreement.residue_figures(corner(), path, (FOUND_HIGH + 0.1e-3, FOUND_LOW + 0.1e-3))
    assert result["residue_code_mismatches"] == 2
    assert result["residue_max_error_pct"] < 1e-4
    residue_wave(str(tmp_path), gain=-2.0, reference=-0.15)
    result = agreement.residue_figures(corner(), path, (FOUND_HIGH, FOUND_LOW))
    assert result["residue_max_error_pct"] == pytest.approx(100 * 2 * 0.15 / FULL_SCALE, rel=1e-4)


def test_residue_agreement_bad_inputs_fail(tmp_path):
    print("agreement: no residue wave, then thresholds swapped")
    from test_residue import FOUND_HIGH, FOUND_LOW
    from measure import waves
    path = str(tmp_path / "residue_transfer.txt")
    with pytest.raises(waves.MeasureError, match="no such file"):
        agreement.residue_figures(corner(), path, (FOUND_HIGH, FOUND_LOW))
    residue_wave(str(tmp_path))
    with pytest.raises(stage.ModelError, match="lies above threshold_high"):
        agreement.residue_figures(corner(), path, (FOUND_LOW, FOUND_HIGH))


@pytest.mark.parametrize("line, failed", [
    ("Warning: singular matrix:  check nodes outn and vbreakn#branch", False),
    ("Note: Dynamic gmin stepping completed", False),
    ("Error: singular matrix", True),
    ("singular matrix in op", True),
    ("tran simulation(s) aborted", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 2.3e-09", True),
    ("Error: no such vector v(xp)", True),
])
def test_simulation_failure_lines(line, failed):
    print(f"agreement: is '{line}' a failed simulation")
    assert bool(agreement.FAILURE.search(line)) is failed
