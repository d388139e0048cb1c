"""Parameter sets from the folders of a sign-off run"""
import dataclasses
import glob
import os
import re

from measure import stage_ripple
from model import parameters
from model.stage import ModelError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RUNS = "build/signoff/incline_hold/spec"
RIPPLE_PEAK = stage_ripple.RIPPLE_PEAK
RIPPLE_FREQUENCY = stage_ripple.RIPPLE_FREQUENCY


def corner_runs(runs, bench, corner):
    """Run folders of a bench at one corner, its mismatch samples and any run without mismatch."""
    folders = sorted(glob.glob(os.path.join(runs, bench, "*")))
    pattern = re.compile(rf"{re.escape(corner)}(_sample_\d+)?")
    return [folder for folder in folders if pattern.fullmatch(os.path.basename(folder))]


def supply_coupling(runs, corner):
    """Worst input-referred ripple per volt of supply ripple over the stage_ripple runs of a corner."""
    folders = corner_runs(runs, "stage_ripple", corner)
    if not folders:
        raise ModelError(f"{runs}: no stage_ripple runs at {corner}; run signoff run signoff/incline_hold.toml first")
    names = [f"ripple_{level}_input_uv" for level in stage_ripple.LEVELS]
    worst, where = 0.0, None
    for folder in folders:
        for value in parameters.read_printed(os.path.join(folder, "post.log"), names).values():
            if value > worst:
                worst, where = value, os.path.basename(folder)
    if where is None:
        raise ModelError(f"{runs}: stage_ripple found no ripple at {corner}")
    return 1e-6 * worst / RIPPLE_PEAK, where


def worst_offset(runs):
    """Output offset in V of largest magnitude over the stage_transfer runs of every corner, and its run."""
    worst, where = None, None
    for corner in CORNERS:
        for folder in corner_runs(runs, "stage_transfer", corner):
            value = parameters.read_printed(os.path.join(folder, "post.log"), ["offset_signed_mv"])["offset_signed_mv"]
            if worst is None or abs(value) > abs(worst):
                worst, where = value, os.path.basename(folder)
    if where is None:
        raise ModelError(f"{runs}: no stage_transfer runs; run signoff run signoff/incline_hold.toml first")
    return 1e-3 * worst, where


def amplifier_noise(runs, corner):
    """Input-referred noise of the hold phase from stage_noise at the corner, V rms."""
    path = os.path.join(runs, "stage_noise", corner, "post.log")
    return 1e-3 * parameters.read_printed(path, ["hold_noise_mv"])["hold_noise_mv"]


def corner_parameters(runs, corner, coupling):
    """The model_agreement parameters of a corner, with the noise and ripple of its benches."""
    path = os.path.join(runs, "model_agreement", corner, "model_parameters.json")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such parameter file; run signoff run signoff/incline_hold.toml first")
    p = parameters.load(path)
    try:
        return parameters.check(dataclasses.replace(p, supply_coupling=coupling,
                                                    amplifier_noise=amplifier_noise(runs, corner)))
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
