"""Residue error of the short residue staircase that the mismatch samples run"""
import os

import numpy as np

from measure import residue_transfer, waves

WAVE = "residue_mismatch.txt"
LEVELS = 12


def figures(folder):
    path = os.path.join(folder, WAVE)
    _, _, sampled, output, _, code = residue_transfer.hold_samples(path)
    if sampled.size < LEVELS:
        raise waves.MeasureError(f"{path}: only {sampled.size} hold samples, not {LEVELS}")
    for value in residue_transfer.CODE_NAMES:
        if not np.any(code == value):
            raise waves.MeasureError(f"{path}: no hold sample with D = {value:+d}")

    # Judge each hold against the code that the stage decided
    error = output - (waves.CLOSED_LOOP_GAIN * sampled - code * residue_transfer.REFERENCE)
    return {
        "residue_error_mv": 1000 * float(np.max(np.abs(error))),
        "residue_offset_mv": 1000 * float(np.mean(error)),
        "hold_samples": sampled.size,
    }


if __name__ == "__main__":
    waves.main(figures)
