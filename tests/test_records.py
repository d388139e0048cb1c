"""Tests of the model's spectra, linearity, budget and run records on known answers"""
import dataclasses
import math
import os

import numpy as np
import pytest

from model import agreement, budget, linearity, parameters, records, spectra, stage
from test_model import corner

FULL_SCALE = 0.6
LSB = FULL_SCALE / 2 ** 7
LENGTH = 4096
TONE_BIN = 1021
TONE = 0.3
BOLTZMANN = 1.380649e-23


def sine(amplitude, bin_index, length=LENGTH, phase=0.0):
    return amplitude * np.sin(2 * math.pi * bin_index * np.arange(length) / length + phase)


def large_capacitors(**values):
    """A corner with every capacitor a thousand times larger, so kT/C is about 32 times smaller.

    The feedback factor and the gain are unchanged, so the settling is too.
    """
    return corner(sampling_capacitance=150e-12, feedback_capacitance=150e-12, hold_top_capacitance=375e-12,
                  sample_top_capacitance=360e-12, **values)


# Spectra

def test_spectrum_ripple_alone():
    print("spectrum: 300 mV tone with 1 mV of ripple at bin 256 and a 20 mV offset")
    ripple = 1e-3
    samples = 0.02 + sine(TONE, TONE_BIN, phase=0.3) + sine(ripple, 256, phase=1.1)
    power = spectra.spectrum(samples)
    assert power.size == LENGTH // 2 + 1
    assert power[TONE_BIN] == pytest.approx(TONE ** 2 / 2, rel=1e-9)
    result = spectra.figures(power, TONE_BIN, 256)
    expected = 20 * math.log10(ripple / TONE)
    assert result["ripple_spur_dbc"] == pytest.approx(expected, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(-expected, abs=0.01)
    assert result["sndr_db"] == pytest.approx(-expected, abs=0.01)
    assert result["largest_spur_bin"] == 256


def test_spectrum_dc_and_nyquist_bins():
    print("spectrum: 20 mV of DC, a 300 mV tone and 10 mV at half the sample rate")
    nyquist = 0.01 * (-1.0) ** np.arange(LENGTH)
    power = spectra.spectrum(0.02 + sine(TONE, TONE_BIN) + nyquist)
    assert power[0] == pytest.approx(0.02 ** 2, rel=1e-9)
    assert power[TONE_BIN] == pytest.approx(TONE ** 2 / 2, rel=1e-9)
    assert power[-1] == pytest.approx(0.01 ** 2, rel=1e-9)


def test_spectrum_white_noise():
    print("spectrum: 300 mV tone in 0.2 mV rms of white noise")
    rms = 0.2e-3
    samples = sine(TONE, TONE_BIN) + rms * np.random.default_rng(3).standard_normal(LENGTH)
    power = spectra.spectrum(samples)
    assert np.sum(power) == pytest.approx(np.mean(samples ** 2), rel=1e-9)
    result = spectra.figures(power, TONE_BIN, 256)
    assert result["sndr_db"] == pytest.approx(20 * math.log10(TONE / math.sqrt(2) / rms), abs=0.5)
    assert result["enob"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02, rel=1e-12)
    assert result["sfdr_db"] > result["sndr_db"] + 20


@pytest.mark.parametrize("larger", [300, 1700])
def test_spectrum_largest_spur_in_both_orders(larger):
    print(f"spectrum: spurs of 2 mV and 1 mV, the larger at bin {larger}")
    smaller = 1700 if larger == 300 else 300
    ripple = 0.5e-3
    samples = (0.02 + sine(TONE, TONE_BIN) + sine(2e-3, larger, phase=0.7) + sine(1e-3, smaller, phase=2.0)
               + sine(ripple, 256))
    result = spectra.figures(spectra.spectrum(samples), TONE_BIN, 256)
    assert result["largest_spur_bin"] == larger
    assert result["sfdr_db"] == pytest.approx(20 * math.log10(TONE / 2e-3), abs=0.01)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(TONE ** 2 / (2e-3 ** 2 + 1e-3 ** 2 + ripple ** 2)),
                                              abs=0.01)
    assert result["ripple_spur_dbc"] == pytest.approx(20 * math.log10(ripple / TONE), abs=0.01)


@pytest.mark.parametrize("length", [4095, 63, 62])
def test_spectrum_short_or_odd_record_fails(length):
    print(f"spectrum: a record of {length} samples")
    with pytest.raises(stage.ModelError, match="even record of at least 64"):
        spectra.spectrum(np.ones(length))


@pytest.mark.parametrize("tone_bin, ripple_bin", [(256, 256), (0, 256), (TONE_BIN, LENGTH // 2)])
def test_spectrum_bins_outside_or_shared_fail(tone_bin, ripple_bin):
    print(f"spectrum: tone at bin {tone_bin}, ripple at bin {ripple_bin}")
    power = spectra.spectrum(sine(TONE, TONE_BIN) + sine(1e-3, 256))
    with pytest.raises(stage.ModelError, match="distinct bins"):
        spectra.figures(power, tone_bin, ripple_bin)


def test_spectrum_nan_sample_fails():
    print("spectrum: a record with one NaN sample")
    samples = sine(TONE, TONE_BIN)
    samples[100] = math.nan
    with pytest.raises(stage.ModelError):
        spectra.figures(spectra.spectrum(samples), TONE_BIN, 256)


# Model record

def test_record_ripple_spur():
    print("record: coupling of 0.01 on 20 mV of ripple, 256 samples")
    coupling, length, tone_bin = 0.01, 256, 101
    ripple_bin = spectra.RIPPLE_FREQUENCY * length / spectra.SAMPLE_RATE
    assert ripple_bin == int(ripple_bin)
    p = large_capacitors(supply_coupling=coupling)
    assert stage.ktc_noise(p) < 6e-6
    amplitude = spectra.INPUT_PEAK * 10 ** (spectra.TONE_LEVEL_DBFS / 20)
    samples = spectra.record(p, length=length, tone_bin=tone_bin)
    power = spectra.spectrum(samples)
    result = spectra.figures(power, tone_bin, int(ripple_bin))
    assert result["ripple_spur_dbc"] == pytest.approx(20 * math.log10(coupling * records.RIPPLE_PEAK / amplitude),
                                                      abs=0.1)
    assert result["largest_spur_bin"] == ripple_bin
    assert power[tone_bin] == pytest.approx((2 * amplitude) ** 2 / 2, rel=1e-3)

    # Compare with the same record and noise without ripple
    # The difference must be twice the input-referred ripple, sampled at the hold instant.
    quiet = spectra.record(p, ripple_peak=0.0, length=length, tone_bin=tone_bin)
    instants = np.arange(length) / spectra.SAMPLE_RATE + stage.HOLD_TIME
    expected = 2 * coupling * records.RIPPLE_PEAK * np.sin(2 * math.pi * spectra.RIPPLE_FREQUENCY * instants)
    assert np.max(np.abs(samples - quiet - expected)) < 1e-3 * coupling * records.RIPPLE_PEAK


def test_record_noise_floor():
    print("record: 1 mV rms of hold noise with kT/C and no ripple")
    p = corner(amplifier_noise=1e-3)
    amplitude = spectra.INPUT_PEAK * 10 ** (spectra.TONE_LEVEL_DBFS / 20)
    result = spectra.figures(spectra.spectrum(spectra.record(p)), spectra.TONE_BIN, 256)
    expected = 20 * math.log10(amplitude / math.sqrt(2) / stage.input_noise(p))
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert result["enob"] == pytest.approx((expected - 1.76) / 6.02, abs=0.1)


# Integral nonlinearity

def test_inl_of_a_line_is_zero():
    print("INL: a straight line with gain 2 and a 5 mV offset")
    sampled = np.linspace(-0.15, 0.15, 101)
    inl = linearity.integral_nonlinearity(sampled, 2 * sampled + 5e-3)
    assert np.max(np.abs(inl)) < 1e-9


@pytest.mark.parametrize("cubic", [2.0, -2.0])
def test_inl_of_a_known_cubic(cubic):
    print(f"INL: {cubic:g} V/V3 of cubic on a gain of 2")
    edge = 0.15
    sampled = np.linspace(-edge, edge, 2001)
    inl = linearity.integral_nonlinearity(sampled, 2 * sampled + cubic * sampled ** 3)

    # Take the end-point deviation a x (x2 - X2), largest at x = X / sqrt(3)
    assert inl == pytest.approx(cubic * sampled * (sampled ** 2 - edge ** 2) / LSB, abs=1e-9)
    worst = int(np.argmax(np.abs(inl)))
    assert abs(inl[worst]) == pytest.approx(2 * abs(cubic) * edge ** 3 / (3 * math.sqrt(3)) / LSB, rel=1e-5)
    assert np.sign(inl[worst]) == -np.sign(cubic * sampled[worst])


def test_inl_of_a_cubic_on_an_uneven_range():
    print("INL: cubic from -0.1 V to 0.2 V")
    low, high = -0.1, 0.2
    sampled = np.linspace(low, high, 301)
    inl = linearity.integral_nonlinearity(sampled, 2 * sampled + 1.5 * sampled ** 3, bits=8)
    expected = 1.5 * (sampled - low) * (sampled - high) * (sampled + low + high) / (FULL_SCALE / 256)
    assert inl == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("sampled", [[0.0, 0.1], [0.1, 0.0, 0.1]], ids=["two points", "zero range"])
def test_inl_bad_sweep_fails(sampled):
    print(f"INL: input sweep {sampled}")
    with pytest.raises(stage.ModelError, match="at least three points over a nonzero range"):
        linearity.integral_nonlinearity(sampled, 2 * np.asarray(sampled))


def test_inl_unequal_columns_fail():
    print("INL: five inputs and four outputs")
    with pytest.raises(stage.ModelError):
        linearity.integral_nonlinearity(np.linspace(-0.15, 0.15, 5), np.linspace(-0.3, 0.3, 4))


def test_transfer_of_a_linear_stage():
    print("INL: transfer of a stage with an OTA gain of 10^7")
    sampled, output = linearity.transfer(corner(), points=1025)
    assert sampled[0] == pytest.approx(-0.15, rel=1e-12)
    assert sampled[-1] == pytest.approx(0.15, rel=1e-12)
    assert output == pytest.approx(2 * sampled, abs=1e-6)
    assert np.max(np.abs(linearity.integral_nonlinearity(sampled, output))) < 1e-3


# Error budget

def test_budget_finite_gain_term():
    print("budget: OTA gain of 2000 at a feedback factor of 0.4")
    gain = 2000.0
    p = corner(gain=gain, capacitor_sigma=0.0)
    beta = stage.feedback_factor(p)
    assert beta == pytest.approx(0.4, rel=1e-12)
    ideal = 2 * 0.15
    expected = abs(ideal / (1 + 1 / (gain * beta)) - ideal)
    terms = budget.static_terms(p, draws=10)
    assert terms["finite gain"] == pytest.approx(100 * expected / FULL_SCALE, rel=1e-6)
    assert terms["capacitor mismatch, 3 sigma"] == 0
    assert terms["top-plate offset"] == 0
    assert terms["supply ripple, worst sample"] == 0
    assert 0 <= terms["settling and slewing at 28 ns"] < 1e-3


@pytest.mark.parametrize("low_side", ["positive", "negative"])
def test_budget_finite_gain_worst_edge(low_side):
    print(f"budget: OTA gain of 500 on {low_side} outputs and 2000 on the others")
    low, high = 500.0, 2000.0
    levels = corner().output_levels
    lower = levels > 0 if low_side == "positive" else levels < 0
    gain = np.where(lower, low, high)
    p = corner(input_levels=-levels / gain, capacitor_sigma=0.0)
    ideal = 2 * 0.15
    expected = abs(ideal / (1 + 1 / (low * stage.feedback_factor(p))) - ideal)
    assert budget.static_terms(p, draws=10)["finite gain"] == pytest.approx(100 * expected / FULL_SCALE, rel=1e-6)


def test_budget_mismatch_term():
    print("budget: 1% capacitors give 3 sigma of 0.5% in gain")
    p = corner(capacitor_sigma=0.01)
    expected = 3 * 0.01 / 2 * 2 * 0.15
    assert budget.static_terms(p)["capacitor mismatch, 3 sigma"] == pytest.approx(100 * expected / FULL_SCALE,
                                                                                  rel=0.03)


def test_budget_supply_term():
    print("budget: coupling of 0.004 on 20 mV of ripple")
    coupling = 0.004
    terms = budget.static_terms(corner(supply_coupling=coupling), draws=10)
    assert terms["supply ripple, worst sample"] == pytest.approx(100 * 2 * coupling * 0.02 / FULL_SCALE, rel=1e-12)


@pytest.mark.parametrize("conversion", [0.07, -0.05])
def test_budget_common_mode_term(conversion):
    print(f"budget: 4 mV of common mode at 28 ns, {conversion} per volt into a 0.3 V output")
    p = corner(common_mode_error=-4e-3, common_mode_conversion=conversion, capacitor_sigma=0.0)
    terms = budget.static_terms(p, draws=10)
    settled = stage.finite_gain(p, [0.3])[0]
    assert terms["output common mode at 28 ns"] == pytest.approx(100 * abs(conversion) * settled * 4e-3 / FULL_SCALE,
                                                                 rel=1e-9)
    assert budget.static_terms(corner(), draws=10)["output common mode at 28 ns"] == 0


@pytest.mark.parametrize("imbalance, shift", [(3e-15, 0.05), (-3e-15, 0.05), (3e-15, -0.05)])
def test_budget_top_plate_term(imbalance, shift):
    print(f"budget: {1e15 * imbalance:g} fF of imbalance on a {1e3 * shift:g} mV shift")
    p = corner(top_plate_imbalance=imbalance, top_plate_shift=shift, capacitor_sigma=0.0)
    expected = abs(imbalance * shift / 150e-15)
    terms = budget.static_terms(p, draws=10)
    assert terms["top-plate offset"] == pytest.approx(100 * expected / FULL_SCALE, rel=1e-12)


def test_budget_noise_terms():
    print("budget: kT/C of 360 fF over 300 fF at 27 C and 0.12 mV of hold noise")
    terms = budget.noise_terms(corner(amplifier_noise=0.12e-3))
    ktc = math.sqrt(2 * BOLTZMANN * 300.15 * 360e-15) / 300e-15
    assert terms["kT/C"] == pytest.approx(1e3 * ktc, rel=1e-9)
    assert terms["hold phase"] == pytest.approx(0.12, rel=1e-12)


# Run records

def write_log(path, values):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value}\n")


def ripple_log(runs, sample, mid, top, bottom):
    values = {}
    for level, ripple in (("mid", mid), ("top", top), ("bottom", bottom)):
        values[f"psrr_{level}_db"] = 50.0
        values[f"ripple_{level}_input_uv"] = ripple
        values[f"ripple_{level}_samples"] = 47
    write_log(os.path.join(runs, "stage_ripple", sample, "post.log"), values)


@pytest.mark.parametrize("worst_sample", ["tt_sample_1", "tt_sample_2"])
def test_supply_coupling_worst_sample(tmp_path, worst_sample):
    print(f"records: ripple of 71.4 uV in {worst_sample}, under 65 uV elsewhere")
    runs = str(tmp_path)
    if worst_sample == "tt_sample_1":
        ripple_log(runs, "tt_sample_1", 71.4, 63.5, 64.3)
        ripple_log(runs, "tt_sample_2", 63.8, 63.5, 64.9)
    else:
        ripple_log(runs, "tt_sample_1", 64.9, 63.5, 64.3)
        ripple_log(runs, "tt_sample_2", 63.8, 63.5, 71.4)
    coupling, where = records.supply_coupling(runs, "tt")
    assert coupling == pytest.approx(71.4e-6 / 0.020, rel=1e-12)
    assert where == worst_sample


@pytest.mark.parametrize("worse", ["tt", "ss_cold"])
def test_supply_coupling_of_each_corner(tmp_path, worse):
    print(f"records: 90 uV of ripple at {worse}, 60 uV at the other corner, each corner takes its own")
    runs = str(tmp_path)
    ripple = {"tt": 60.0, "ss_cold": 60.0}
    ripple[worse] = 90.0
    for name, value in ripple.items():
        ripple_log(runs, f"{name}_sample_1", value, 50.0, 40.0)
        ripple_log(runs, f"{name}_sample_2", 45.0, value / 2, 40.0)
    for name, value in ripple.items():
        coupling, where = records.supply_coupling(runs, name)
        assert coupling == pytest.approx(value * 1e-6 / 0.020, rel=1e-12)
        assert where == f"{name}_sample_1"


def test_supply_coupling_of_a_corner_without_runs_fails(tmp_path):
    print("records: stage_ripple runs at tt and ss_hot, none at ss_cold or ff_hot")
    ripple_log(str(tmp_path), "tt_sample_1", 63.8, 63.5, 64.3)
    ripple_log(str(tmp_path), "ss_hot_sample_1", 63.8, 63.5, 64.3)
    for name in ("ss_cold", "ff_hot", "ss"):
        with pytest.raises(stage.ModelError, match=f"no stage_ripple runs at {name};"):
            records.supply_coupling(str(tmp_path), name)


def test_supply_coupling_without_runs_fails(tmp_path):
    print("records: no stage_ripple folder")
    with pytest.raises(stage.ModelError, match="no stage_ripple runs"):
        records.supply_coupling(str(tmp_path), "tt")


def test_supply_coupling_missing_level_fails(tmp_path):
    print("records: a post.log with no bottom level")
    ripple_log(str(tmp_path), "tt_sample_1", 63.8, 63.5, 64.3)
    write_log(str(tmp_path / "stage_ripple" / "tt_sample_2" / "post.log"),
              {"ripple_mid_input_uv": 63.8, "ripple_top_input_uv": 63.5})
    with pytest.raises(stage.ModelError, match="no ripple_bottom_input_uv"):
        records.supply_coupling(str(tmp_path), "tt")


def test_supply_coupling_unreadable_value_fails(tmp_path):
    print("records: a ripple printed as 6x.5")
    ripple_log(str(tmp_path), "tt_sample_1", 63.8, "6x.5", 64.3)
    with pytest.raises(stage.ModelError, match="unreadable value"):
        records.supply_coupling(str(tmp_path), "tt")


def test_supply_coupling_nan_value_fails(tmp_path):
    print("records: a ripple printed as nan in the second sample")
    ripple_log(str(tmp_path), "tt_sample_1", 63.8, 63.5, 64.3)
    ripple_log(str(tmp_path), "tt_sample_2", "nan", 63.5, 64.3)
    with pytest.raises(stage.ModelError):
        records.supply_coupling(str(tmp_path), "tt")


def test_amplifier_noise_in_volts(tmp_path):
    print("records: hold noise of 0.21 mV at ss_hot")
    write_log(str(tmp_path / "stage_noise" / "ss_hot" / "post.log"), {"onoise_mv": 0.42, "hold_noise_mv": 0.21})
    assert records.amplifier_noise(str(tmp_path), "ss_hot") == pytest.approx(0.21e-3, rel=1e-12)


def test_amplifier_noise_missing_fails(tmp_path):
    print("records: no stage_noise log, then one without hold_noise_mv")
    with pytest.raises(stage.ModelError, match="no such file"):
        records.amplifier_noise(str(tmp_path), "tt")
    write_log(str(tmp_path / "stage_noise" / "tt" / "post.log"), {"onoise_mv": 0.42})
    with pytest.raises(stage.ModelError, match="no hold_noise_mv"):
        records.amplifier_noise(str(tmp_path), "tt")


def test_amplifier_noise_nan_fails(tmp_path):
    print("records: hold noise printed as nan")
    write_log(str(tmp_path / "stage_noise" / "tt" / "post.log"), {"hold_noise_mv": "nan"})
    with pytest.raises(stage.ModelError):
        records.amplifier_noise(str(tmp_path), "tt")


def agreement_parameters(runs, corner_name, p):
    folder = os.path.join(runs, "model_agreement", corner_name)
    os.makedirs(folder)
    parameters.save(p, os.path.join(folder, "model_parameters.json"))


def test_corner_parameters_replace_noise_and_coupling(tmp_path):
    print("records: ss_cold parameters with 0.25 mV of noise and a coupling of 0.0032")
    runs = str(tmp_path)
    fitted = corner(corner="ss_cold", temperature=-40.0, top_plate_shift=0.031, supply_coupling=0.5)
    agreement_parameters(runs, "ss_cold", fitted)
    write_log(os.path.join(runs, "stage_noise", "ss_cold", "post.log"), {"hold_noise_mv": 0.25})
    p = records.corner_parameters(runs, "ss_cold", 0.0032)
    assert p.supply_coupling == 0.0032
    assert p.amplifier_noise == pytest.approx(0.25e-3, rel=1e-12)
    for field in dataclasses.fields(stage.Parameters):
        if field.name in ("supply_coupling", "amplifier_noise"):
            continue
        value, expected = getattr(p, field.name), getattr(fitted, field.name)
        if field.name in parameters.TABLES:
            assert np.array_equal(value, expected), field.name
        else:
            assert value == expected, field.name


def test_corner_parameters_missing_file_fails(tmp_path):
    print("records: no model_agreement parameters for ff_hot")
    write_log(str(tmp_path / "stage_noise" / "ff_hot" / "post.log"), {"hold_noise_mv": 0.25})
    with pytest.raises(stage.ModelError, match="no such parameter file; run signoff"):
        records.corner_parameters(str(tmp_path), "ff_hot", 0.0)


def test_corner_parameters_garbled_file_fails(tmp_path):
    print("records: a parameter file cut off mid-value")
    agreement_parameters(str(tmp_path), "tt", corner())
    write_log(str(tmp_path / "stage_noise" / "tt" / "post.log"), {"hold_noise_mv": 0.25})
    path = tmp_path / "model_agreement" / "tt" / "model_parameters.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(stage.ModelError, match="not a parameter file"):
        records.corner_parameters(str(tmp_path), "tt", 0.0)


def test_corner_parameters_without_noise_fails(tmp_path):
    print("records: tt parameters but no stage_noise log")
    agreement_parameters(str(tmp_path), "tt", corner())
    with pytest.raises(stage.ModelError, match="no such file"):
        records.corner_parameters(str(tmp_path), "tt", 0.0)


@pytest.mark.parametrize("worse", ["ss_cold", "ff_hot"])
def test_budget_takes_each_corner_coupling(tmp_path, capsys, monkeypatch, worse):
    print(f"budget: 100 uV of ripple at {worse}, 50 uV at the other corners")
    runs = str(tmp_path)
    for name in records.CORNERS:
        agreement_parameters(runs, name, corner(corner=name))
        write_log(os.path.join(runs, "stage_noise", name, "post.log"), {"hold_noise_mv": 0.2})
        ripple = 100.0 if name == worse else 50.0
        ripple_log(runs, f"{name}_sample_1", ripple, 40.0, 30.0)
        ripple_log(runs, f"{name}_sample_2", 30.0, 40.0, 30.0)
    monkeypatch.setattr("sys.argv", ["budget", "--runs", runs])
    budget.main()
    output = capsys.readouterr().out
    row = next(line for line in output.splitlines() if line.startswith("| supply coupling (dB)"))
    expected = [f"{20 * math.log10((100.0 if name == worse else 50.0) * 1e-6 / 0.020):.1f}" for name in records.CORNERS]
    assert row.split("|")[2:-1] == [f" {value} " for value in expected]
    assert f"budget: {worse} at full-scale input, supply coupling from stage_ripple {worse}_sample_1" in output


def test_budget_without_a_corner_ripple_fails(tmp_path, capsys, monkeypatch):
    print("budget: every corner has its parameters, ss_hot has no stage_ripple run")
    runs = str(tmp_path)
    for name in records.CORNERS:
        agreement_parameters(runs, name, corner(corner=name))
        write_log(os.path.join(runs, "stage_noise", name, "post.log"), {"hold_noise_mv": 0.2})
        if name != "ss_hot":
            ripple_log(runs, f"{name}_sample_1", 50.0, 40.0, 30.0)
    monkeypatch.setattr("sys.argv", ["budget", "--runs", runs])
    with pytest.raises(SystemExit) as stop:
        budget.main()
    assert stop.value.code == 1
    assert "no stage_ripple runs at ss_hot" in capsys.readouterr().err


# Agreement figure

@pytest.mark.parametrize("staircase, step", [(0.12, 0.31), (0.31, 0.12)])
def test_largest_error_in_both_orders(staircase, step):
    print(f"agreement: staircase {staircase}%, step {step}%")
    result = {"staircase_error_pct": staircase, "step_error_pct": step, "ideal_error_pct": 0.9}
    assert agreement.largest_error(result) == 0.31
