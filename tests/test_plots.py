"""Tests of the plot scripts"""
import importlib.util
import math
import os
import shutil

import numpy as np
import pytest

from measure import waves
from test_measure import CASES, step_case, write_table
from test_residue import staircase_levels, write_wave

POLES = [1e4, 1e8, 1e9]
SCRIPTS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts")


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(SCRIPTS, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_step = load("plot_step")
plot_loops = load("plot_loops")


def assert_fails(main, argv):
    with pytest.raises(SystemExit) as failure:
        main(argv)
    assert failure.value.code not in (0, None)


# Step settling

def test_step_curve_known_settling(tmp_path):
    print("plot_step: single time constant of 4 ns")
    tau = 4e-9
    folder = tmp_path / "ss_hot"
    folder.mkdir()
    step_case(folder, tau)
    corner, into, error, settled = plot_step.settling(str(folder / "stage_step.txt"))
    expected = 100 * math.exp(-28e-9 / tau) / (1 - math.exp(-(670e-9 - 5e-9 - 167.5e-9) / tau))
    assert corner == "ss_hot"
    assert into[0] >= 0 and into[-1] <= 60e-9
    assert np.interp(28e-9, into, error) == pytest.approx(expected, rel=2e-2)
    assert settled == pytest.approx(np.interp(28e-9, into, error), rel=1e-3)
    assert np.interp(10e-9, into, error) == pytest.approx(100 * math.exp(-10e-9 / tau), rel=2e-2)


def test_step_missing_file_fails(tmp_path):
    print("plot_step: missing file")
    assert_fails(plot_step.main, ["plot_step.py", str(tmp_path / "tt" / "stage_step.txt"), str(tmp_path / "step.png")])
    assert not (tmp_path / "step.png").exists()


def test_step_garbled_file_fails(tmp_path):
    print("plot_step: a row with a value missing")
    folder = tmp_path / "tt"
    folder.mkdir()
    shutil.copy(os.path.join(CASES, "garbled_wave.txt"), folder / "stage_step.txt")
    assert_fails(plot_step.main, ["plot_step.py", str(folder / "stage_step.txt"), str(tmp_path / "step.png")])


# Loop gain

def three_pole_loop(path):
    """A return ratio of 60 dB with poles at 10 kHz, 100 MHz and 1 GHz."""
    frequency = np.logspace(4, 10, 241)
    gain = 1e3 / np.prod([1 + 1j * frequency / pole for pole in POLES], axis=0)
    write_table(path, ["frequency", "loop_re", "loop_im"], [frequency, gain.real, gain.imag])


def pole_phase(frequency):
    return -sum(math.degrees(math.atan(frequency / pole)) for pole in POLES)


def test_loop_curve_passes_through_margin(tmp_path):
    print("plot_loops: three-pole loop, margin marker on the curve")
    path = tmp_path / "loop_dm.txt"
    three_pole_loop(path)
    frequency, magnitude, phase, margin, crossover = plot_loops.loop(str(path))
    position = np.log(frequency)
    assert np.interp(math.log(crossover), position, magnitude) == pytest.approx(0, abs=0.05)
    assert np.interp(math.log(crossover), position, phase) == pytest.approx(margin - 180, abs=0.2)
    assert phase[0] == pytest.approx(pole_phase(frequency[0]), abs=0.01)
    assert phase[-1] == pytest.approx(pole_phase(frequency[-1]), abs=0.01)


def test_loops_missing_file_fails(tmp_path):
    print("plot_loops: missing file")
    path = tmp_path / "loop_dm.txt"
    three_pole_loop(path)
    argv = ["plot_loops.py", str(tmp_path / "loops.png"), str(path), str(path), str(tmp_path / "loop_cm_sample.txt")]
    assert_fails(plot_loops.main, argv)
    assert not (tmp_path / "loops.png").exists()


def test_loops_garbled_file_fails(tmp_path):
    print("plot_loops: a value that is not a number")
    path = tmp_path / "loop_dm.txt"
    three_pole_loop(path)
    garbled = tmp_path / "loop_cm_hold.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " 1.2.3"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.MeasureError):
        plot_loops.loop(str(garbled))
    assert_fails(plot_loops.main, ["plot_loops.py", str(tmp_path / "loops.png"), str(path), str(garbled), str(path)])


# Residue transfer

plot_residue = load("plot_residue")


def test_residue_plot_from_a_known_staircase(tmp_path):
    print("plot_residue: exact sawtooth, 20 hold samples")
    source = tmp_path / "residue_transfer.txt"
    write_wave(str(source), staircase_levels())
    target = tmp_path / "residue.png"
    plot_residue.main(["plot_residue.py", str(source), str(target)])
    assert target.stat().st_size > 1000


def test_residue_plot_missing_file_fails(tmp_path):
    print("plot_residue: no wave file")
    assert_fails(plot_residue.main, ["plot_residue.py", str(tmp_path / "none.txt"), str(tmp_path / "out.png")])


def test_residue_plot_swapped_logic_fails(tmp_path):
    print("plot_residue: dhi and dlo swapped")
    source = tmp_path / "residue_transfer.txt"
    write_wave(str(source), staircase_levels(), swap=True)
    assert_fails(plot_residue.main, ["plot_residue.py", str(source), str(tmp_path / "out.png")])
