"""Tests of the core-minutes count of a sign-off run folder"""
import importlib.util
import os

import pytest

SCRIPTS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts")
spec = importlib.util.spec_from_file_location("core_minutes", os.path.join(SCRIPTS, "core_minutes.py"))
core_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_minutes)


def make_run(root, relative, start, seconds):
    """A run folder whose command file is dated start and whose last file is dated start + seconds."""
    folder = os.path.join(root, *relative.split("/"))
    os.makedirs(folder, exist_ok=True)
    for name, when in ((core_minutes.STARTS[0], start), ("run.log", start + seconds / 2), ("post.log", start + seconds)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (when, when))
    return folder


def test_runs_add_up_per_bench(tmp_path):
    print("two ripple samples of 6 and 3 minutes, one step run of 1 minute")
    make_run(tmp_path, "spec/stage_ripple/tt/1", 1000, 360)
    make_run(tmp_path, "spec/stage_ripple/tt/2", 5000, 180)
    make_run(tmp_path, "spec/stage_step/ff_hot", 9000, 60)
    times = core_minutes.bench_times(str(tmp_path))
    assert times[("spec", "stage_ripple")] == (2, pytest.approx(9.0))
    assert times[("spec", "stage_step")] == (1, pytest.approx(1.0))


def test_nested_runs_count_inside_their_command(tmp_path):
    print("a command bench whose own simulations sit in folders below it")
    folder = make_run(tmp_path, "spec/model_agreement/tt", 0, 120)
    os.rename(os.path.join(folder, core_minutes.STARTS[0]), os.path.join(folder, core_minutes.STARTS[1]))
    inner = os.path.join(folder, "stage_step")
    os.makedirs(inner)
    late = os.path.join(inner, "run.log")
    open(late, "w").close()
    os.utime(late, (600, 600))
    assert core_minutes.bench_times(str(tmp_path))[("spec", "model_agreement")] == (1, pytest.approx(10.0))


def test_folder_without_runs_fails(tmp_path):
    print("a folder with no command file and a missing folder")
    os.makedirs(tmp_path / "spec" / "stage_step" / "tt")
    with pytest.raises(ValueError):
        core_minutes.bench_times(str(tmp_path))
    with pytest.raises(FileNotFoundError):
        core_minutes.bench_times(str(tmp_path / "missing"))
