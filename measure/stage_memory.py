"""Hold-sample memory of the next stage's residue"""
import os

import numpy as np

from measure import stage_transfer, waves

# wave file, sign of the residue sequence
RUNS = [("stage_memory.txt", 1), ("stage_memory_inverted.txt", -1)]


def memory(first, second):
    """Largest change of a hold sample's error between two runs, in percent of output full scale."""
    if first["starts"].size != second["starts"].size or np.max(np.abs(first["starts"] - second["starts"])) > 1e-9:
        raise waves.MeasureError("the two staircase runs have different hold instants")
    if np.max(np.abs(first["sampled"] - second["sampled"])) > 1e-3:
        raise waves.MeasureError("the two staircase runs sampled different inputs")
    return 100 * float(np.max(np.abs(first["error"] - second["error"]))) / waves.OUTPUT_FULL_SCALE


def figures(folder):
    runs = [stage_transfer.run_figures(folder, name, sign) for name, sign in RUNS]
    return {
        "memory_pct": memory(*runs),
        "memory_hold_samples": runs[0]["starts"].size,
    }


if __name__ == "__main__":
    waves.main(figures)
