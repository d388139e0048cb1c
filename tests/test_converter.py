"""Tests of the model's 7-bit converter on known answers"""
import json
import math
import os
import shutil

import numpy as np
import pytest

from model import converter, parameters, records, stage
from test_model import corner

CASES = os.path.join(os.path.dirname(__file__), "cases", "converter_runs")
VREF = 0.15
LSB = 2 * VREF / 128
EDGE_CASES = [(0.0375, -0.0375)] + list(converter.EDGES)


def ideal_code(sampled):
    return np.clip(np.floor((np.asarray(sampled) + VREF) / LSB), 0, 127).astype(int)


def quiet_corner(**values):
    """A corner with a thousand times the capacitance, so kT/C is near 5 uV."""
    return corner(sampling_capacitance=150e-12, feedback_capacitance=150e-12, hold_top_capacitance=375e-12,
                  sample_top_capacitance=360e-12, **values)


# Digital correction

@pytest.mark.parametrize("high, low", EDGE_CASES)
def test_correction_of_ideal_residues(high, low):
    print(f"correction: ideal residues with thresholds at {1e3 * high:+g} and {1e3 * low:+g} mV")
    sampled = np.linspace(-VREF, VREF, 12801)[1:-1] + 0.3 * LSB / 100
    codes = (sampled > high).astype(int) + (sampled > low).astype(int) - 1
    output = converter.correct(codes, converter.back_end(2 * sampled - codes * VREF, VREF))
    assert np.array_equal(output, ideal_code(sampled))


def test_correction_beyond_the_redundancy_fails():
    print("correction: the high threshold 10 mV beyond the edge, at 85 mV")
    sampled = np.linspace(-VREF, VREF, 12801)[1:-1] + 0.3 * LSB / 100
    codes = (sampled > 0.085).astype(int) + (sampled > -0.0375).astype(int) - 1
    output = converter.correct(codes, converter.back_end(2 * sampled - codes * VREF, VREF))
    wrong = output != ideal_code(sampled)
    assert np.all((sampled[wrong] > 0.075 - LSB) & (sampled[wrong] < 0.085))
    assert np.count_nonzero(wrong) > 0


@pytest.mark.parametrize("offset", [0.011, -0.011])
def test_edges_move_with_the_offset(offset):
    print(f"correction: ideal residues with an output offset of {1e3 * offset:+g} mV, thresholds at each edge")
    shift = -offset / 2
    expected = [(0.075 + shift, -0.075 + shift), (0.075 + shift, shift), (shift, shift), (shift, -0.075 + shift)]
    assert np.allclose(converter.edges(offset), expected, rtol=0, atol=1e-12)
    sampled = np.linspace(-VREF, VREF, 12801)[1:-1] + 0.3 * LSB / 100 + shift
    for high, low in converter.edges(offset):
        codes = (sampled > high).astype(int) + (sampled > low).astype(int) - 1
        output = converter.correct(codes, converter.back_end(2 * sampled + offset - codes * VREF, VREF))
        assert np.array_equal(output, ideal_code(sampled - shift))


def test_offset_takes_its_share_of_the_redundancy():
    print("correction: an output offset of +11 mV with the high threshold at +75 mV, 5.5 mV beyond its edge")
    sampled = np.linspace(-VREF, VREF, 12801)[1:-1] + 0.3 * LSB / 100
    codes = (sampled > 0.075).astype(int) + (sampled > -0.0375).astype(int) - 1
    output = converter.correct(codes, converter.back_end(2 * sampled + 0.011 - codes * VREF, VREF))
    wrong = output != ideal_code(sampled + 0.0055)
    assert np.count_nonzero(wrong) > 0
    assert np.all((sampled[wrong] > 0.0695 - LSB) & (sampled[wrong] < 0.075))


def test_edges_without_offset_are_the_redundancy():
    print("correction: the edges without an offset at 0 and +-75 mV")
    assert np.allclose(converter.EDGES, [(0.075, -0.075), (0.075, 0.0), (0.0, 0.0), (0.0, -0.075)], rtol=0, atol=1e-12)


def test_back_end_and_correction_clip():
    print("correction: residues at and beyond plus and minus Vref, codes at both ends")
    assert list(converter.back_end([-0.2, -VREF, -VREF + 1e-9, 0.0, VREF - 1e-9, VREF, 0.2], VREF)) == [
        0, 0, 0, 32, 63, 63, 63]
    assert list(converter.correct([-1, -1, 0, 0, 1, 1], [0, 63, 0, 63, 0, 63])) == [0, 63, 32, 95, 64, 127]


# Code density

@pytest.mark.parametrize("order", ["wide first", "missing first"])
def test_code_density_known_widths(order):
    print(f"code density: code 50 twice as wide and code 51 missing, {order}")
    counts = np.full(128, 10)
    wide, missing = (50, 51) if order == "wide first" else (51, 50)
    counts[wide], counts[missing] = 20, 0
    dnl, inl = converter.code_density(np.repeat(np.arange(128), counts))
    assert dnl[wide - 1] == pytest.approx(1, abs=1e-12)
    assert dnl[missing - 1] == pytest.approx(-1, abs=1e-12)
    assert np.max(np.abs(np.delete(dnl, [wide - 1, missing - 1]))) < 1e-12
    assert inl[min(wide, missing) - 1] == pytest.approx(1 if order == "wide first" else -1, abs=1e-12)
    assert inl[-1] == pytest.approx(0, abs=1e-12)


def test_code_density_bad_ramps_fail():
    print("code density: a short ramp, a code of 128, and a ramp stuck on the end codes")
    with pytest.raises(stage.ModelError):
        converter.code_density(np.arange(100))
    with pytest.raises(stage.ModelError):
        converter.code_density(np.append(np.arange(128), 128))
    with pytest.raises(stage.ModelError, match="never leaves the end codes"):
        converter.code_density(np.repeat([0, 127], 100))


# Sine

def test_sine_of_an_ideal_quantizer():
    print("sine: 7 and 6 bits of ideal quantization of a coherent full-scale sine")
    sampled = converter.sine_input(quiet_corner())
    seven = converter.sine_figures(ideal_code(sampled))
    six = converter.sine_figures(ideal_code(sampled) // 2 * 2)
    assert seven["sndr_db"] == pytest.approx(6.02 * 7 + 1.76, abs=0.5)
    assert seven["enob"] == pytest.approx(7, abs=0.1)
    assert six["sndr_db"] == pytest.approx(seven["sndr_db"] - 6.02, abs=0.6)


def test_sine_bad_records_fail():
    print("sine: a tone outside the band and a record of the tone alone")
    with pytest.raises(stage.ModelError, match="outside the band"):
        converter.sine_figures(ideal_code(converter.sine_input(quiet_corner())), tone_bin=2048)
    tone = 1000 * np.sin(2 * math.pi * 1021 * np.arange(4096) / 4096)
    with pytest.raises(stage.ModelError, match="nothing but the tone"):
        converter.sine_figures(tone)


# Whole converter from the model

@pytest.mark.parametrize("thresholds", EDGE_CASES)
def test_model_converter_at_every_edge(thresholds):
    print(f"converter: the model's defaults with thresholds at {1e3 * thresholds[0]:+g}, {1e3 * thresholds[1]:+g} mV")
    result = converter.run(quiet_corner(), thresholds, length=1024, tone_bin=251, steps=50)
    assert result["sndr_db"] == pytest.approx(6.02 * 7 + 1.76, abs=0.5)
    assert abs(result["dnl_lsb"]) < 0.025
    assert abs(result["inl_lsb"]) < 0.025
    assert result["missing_codes"] == 0
    assert result["residue_pct"] == pytest.approx(100, abs=0.1)


def test_model_converter_on_the_model_defaults():
    print("converter: the model's own defaults, with the default corner's kT/C")
    p = corner()
    assert (p.threshold_high, p.threshold_low, p.reference_voltage) == (0.0375, -0.0375, 0.15)
    result = converter.run(p, length=1024, tone_bin=251, steps=50)
    noise = math.hypot(LSB / math.sqrt(12), stage.input_noise(p))
    assert result["sndr_db"] == pytest.approx(20 * math.log10(VREF / math.sqrt(2) / noise), abs=0.5)
    assert result["missing_codes"] == 0


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_model_converter_reference_error(factor):
    print(f"converter: the reference gain {100 * (factor - 1):+g} %, 0.32 LSB at each threshold")
    result = converter.run(quiet_corner(), reference_factor=factor, length=1024, tone_bin=251, steps=100)
    assert abs(result["dnl_lsb"]) == pytest.approx(32 * abs(factor - 1), abs=0.03)
    assert result["missing_codes"] == 0


def test_model_converter_beyond_the_edge():
    print("converter: the high threshold at 85 mV, 10 mV beyond the edge")
    result = converter.run(quiet_corner(), (0.085, -0.0375), length=1024, tone_bin=251, steps=50)
    assert result["missing_codes"] == 4
    assert result["dnl_lsb"] > 3
    assert result["residue_pct"] > 110


@pytest.mark.parametrize("offset", [0.011, -0.011])
def test_model_converter_with_an_output_offset(offset):
    print(f"converter: an output offset of {1e3 * offset:+g} mV, 2.35 LSB at the input, thresholds at each edge")
    plain = converter.run(quiet_corner(), length=1024, tone_bin=251, steps=50)
    assert plain["lost_codes"] == 0
    for thresholds in converter.edges(offset):
        result = converter.run(quiet_corner(), thresholds, offset=offset, length=1024, tone_bin=251, steps=50)
        assert result["missing_codes"] == 0
        assert abs(result["dnl_lsb"]) < 0.05
        assert abs(result["inl_lsb"]) < 0.05
        assert result["lost_codes"] == 2
        assert result["residue_pct"] == pytest.approx(100 + 100 * abs(offset) / VREF, abs=0.2)
        assert result["sndr_db"] < plain["sndr_db"] - 3


def test_model_converter_offset_beyond_what_is_left():
    print("converter: an output offset of +11 mV with the high threshold at +75 mV, beyond what the offset leaves")
    result = converter.run(quiet_corner(), (0.075, -0.0375), offset=0.011, length=1024, tone_bin=251, steps=50)
    assert result["missing_codes"] == 2
    assert result["dnl_lsb"] == pytest.approx(0.0055 / LSB, abs=0.1)


@pytest.mark.parametrize("offset", [math.nan, 0.15, -0.2])
def test_model_converter_bad_offset_fails(offset):
    print(f"converter: an output offset of {offset} V")
    with pytest.raises(stage.ModelError, match="not within"):
        converter.run(quiet_corner(), offset=offset, length=256, tone_bin=101, steps=8)


# Parameters of a run

def copy_cases(folder):
    shutil.copytree(CASES, folder, dirs_exist_ok=True)
    return str(folder)


def edit_parameters(runs, corner_name, change):
    path = os.path.join(runs, "model_agreement", corner_name, "model_parameters.json")
    with open(path) as handle:
        values = json.load(handle)
    change(values)
    with open(path, "w") as handle:
        json.dump(values, handle)


def test_case_parameters_carry_the_residue_mode():
    print("runs: the test cases' thresholds and code common modes at every corner")
    for name in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        p = converter.residue_parameters(CASES, name)
        assert p.corner == name
        assert -0.075 <= p.threshold_low < p.threshold_high <= 0.075
        assert p.common_mode_error_plus is not None
        assert p.amplifier_noise > 0


@pytest.mark.parametrize("name", ["threshold_low", "common_mode_error_plus"])
def test_missing_residue_parameter_fails(tmp_path, name):
    print(f"runs: ss_hot without {name}, then with it null")
    runs = copy_cases(tmp_path)
    edit_parameters(runs, "ss_hot", lambda values: values.pop(name))
    with pytest.raises(stage.ModelError, match=f"no {name}"):
        converter.residue_parameters(runs, "ss_hot")
    edit_parameters(runs, "ss_hot", lambda values: values.update({name: None}))
    with pytest.raises(stage.ModelError, match=f"no {name}|{name} is not a number"):
        converter.residue_parameters(runs, "ss_hot")


def test_missing_corner_fails(tmp_path):
    print("runs: no ff_hot parameters, then no ff_hot noise")
    runs = copy_cases(tmp_path)
    shutil.rmtree(os.path.join(runs, "model_agreement", "ff_hot"))
    with pytest.raises(stage.ModelError, match="no such parameter file"):
        converter.residue_parameters(runs, "ff_hot")
    runs = copy_cases(tmp_path / "again")
    shutil.rmtree(os.path.join(runs, "stage_noise", "ff_hot"))
    with pytest.raises(stage.ModelError, match="no such file"):
        converter.residue_parameters(runs, "ff_hot")


def short_runs(monkeypatch):
    original = converter.run
    monkeypatch.setattr(converter, "run", lambda p, thresholds, offset=0.0: original(
        p, thresholds, offset=offset, length=256, tone_bin=101, steps=8))


def test_main_prints_every_corner_and_edge(tmp_path, capsys, monkeypatch):
    print("main: ten rows a corner from the test cases, five with the offset, on short records")
    short_runs(monkeypatch)
    monkeypatch.setattr("sys.argv", ["converter", "--runs", CASES, "--offset-mv", "11"])
    converter.main()
    lines = capsys.readouterr().out.splitlines()
    rows = [line for line in lines if line.startswith("| ") and "---" not in line][1:]
    assert len(rows) == 40
    assert sum("as found" in row for row in rows) == 8
    assert sum("offset +11.0 mV" in row for row in rows) == 20
    assert "| tt | +38.6, -36.9 as found |" in rows[0]
    assert "| tt | +69.5, -80.5 edge, offset +11.0 mV |" in rows[6]
    assert lines[-1].startswith("converter: output offset +11.0 mV, thresholds at the edges of what it leaves of "
                                "the redundancy (high -5.5 to +69.5 mV, low -80.5 to -5.5 mV): SNDR ")
    assert lines[-1].endswith("missing codes 0, codes lost at full scale 2")


def test_main_with_an_unreadable_offset_fails(capsys, monkeypatch):
    print("main: an offset argument that is not a number")
    monkeypatch.setattr("sys.argv", ["converter", "--runs", CASES, "--offset-mv", "eleven"])
    with pytest.raises(SystemExit) as stop:
        converter.main()
    assert stop.value.code == 2
    assert "--offset-mv" in capsys.readouterr().err


def write_offsets(runs, offsets):
    """stage_transfer run folders that print the given signed output offsets in mV."""
    for name, value in offsets.items():
        folder = os.path.join(runs, "stage_transfer", name)
        os.makedirs(folder)
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(f"offset_mv = {abs(value)}\noffset_signed_mv = {value}\n")


@pytest.mark.parametrize("offsets, expected", [({"tt": 0.1, "tt_sample_2": -9.0, "ff_hot_sample_6": 11.0}, 0.011),
                                               ({"tt": 0.1, "ss_hot_sample_1": -11.0, "ff_hot": 9.0}, -0.011)])
def test_worst_offset_of_the_run(tmp_path, offsets, expected):
    print(f"records: the output offset of largest magnitude among {offsets}")
    runs = copy_cases(tmp_path)
    write_offsets(runs, offsets)
    offset, where = records.worst_offset(runs)
    assert offset == pytest.approx(expected)
    assert where in offsets and abs(offsets[where]) == 11.0


def test_main_takes_the_offset_from_the_run(tmp_path, capsys, monkeypatch):
    print("main: no offset argument, the run's stage_transfer samples give -11 mV")
    short_runs(monkeypatch)
    runs = copy_cases(tmp_path)
    write_offsets(runs, {"tt": 0.1, "ss_cold_sample_4": -11.0})
    monkeypatch.setattr("sys.argv", ["converter", "--runs", runs])
    converter.main()
    lines = capsys.readouterr().out.splitlines()
    assert "converter: output offset -11.00 mV, the largest of stage_transfer (ss_cold_sample_4)" in lines
    assert lines[-1].startswith("converter: output offset -11.0 mV")


def test_main_without_offset_or_runs_fails(capsys, monkeypatch):
    print("main: no offset argument and no stage_transfer runs in the test cases")
    monkeypatch.setattr("sys.argv", ["converter", "--runs", CASES])
    with pytest.raises(SystemExit) as stop:
        converter.main()
    assert stop.value.code == 1
    assert "no stage_transfer runs" in capsys.readouterr().err


def test_main_with_an_offset_beyond_vref_fails(capsys, monkeypatch):
    print("main: an output offset of 200 mV")
    short_runs(monkeypatch)
    monkeypatch.setattr("sys.argv", ["converter", "--runs", CASES, "--offset-mv", "200"])
    with pytest.raises(SystemExit) as stop:
        converter.main()
    assert stop.value.code == 1
    assert "not within +-Vref" in capsys.readouterr().err


def test_main_without_thresholds_fails(tmp_path, capsys, monkeypatch):
    print("main: tt parameters without threshold_high")
    runs = copy_cases(tmp_path)
    edit_parameters(runs, "tt", lambda values: values.pop("threshold_high"))
    monkeypatch.setattr("sys.argv", ["converter", "--runs", runs, "--offset-mv", "11"])
    with pytest.raises(SystemExit) as stop:
        converter.main()
    assert stop.value.code == 1
    assert "no threshold_high" in capsys.readouterr().err


def test_broken_thresholds_fail():
    print("parameters: the low threshold above the high one")
    with pytest.raises(stage.ModelError, match="lies above threshold_high"):
        converter.run(quiet_corner(), (-0.01, 0.01), length=256, tone_bin=101, steps=8)
    with pytest.raises(stage.ModelError, match="lies above threshold_high"):
        parameters.check(corner(threshold_high=-0.04))
