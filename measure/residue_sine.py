"""Residue range over a coherent sine"""
import os

import numpy as np

from measure import residue_transfer, waves

WAVE = "residue_sine.txt"
INPUT_PEAK = 0.15
INPUT_TOLERANCE = 0.05
MINIMUM_SAMPLES = 16


def figures(folder):
    path = os.path.join(folder, WAVE)
    _, _, sampled, output, _, _ = residue_transfer.hold_samples(path)
    if sampled.size < MINIMUM_SAMPLES:
        raise waves.MeasureError(f"{path}: only {sampled.size} hold samples, not {MINIMUM_SAMPLES}")

    # Check that the samples reach the full scale
    # A missing or wrong input would otherwise pass with a small residue.
    peak = float(np.max(np.abs(sampled)))
    if abs(peak / INPUT_PEAK - 1) > INPUT_TOLERANCE:
        raise waves.MeasureError(f"{path}: the largest sampled input is {1e3 * peak:.1f} mV, "
                                 f"not {1e3 * INPUT_PEAK:g} mV")
    return {
        "residue_range_pct": 100 * float(np.max(np.abs(output))) / residue_transfer.REFERENCE,
        "input_peak_mv": 1000 * peak,
        "residue_sine_samples": sampled.size,
    }


if __name__ == "__main__":
    waves.main(figures)
