#!/usr/bin/env python3
"""Plot of the full-scale step settling"""
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import stage_step, waves  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "incline_hold.limits.toml")
WAVE_NAME = "stage_step.txt"
COLUMNS = ["time", "v(outp)", "v(outn)", waves.PHASE_COLUMN]
WINDOW = 60e-9


def limits(path=LIMITS):
    """Settling limit and stretch goal in percent, from the locked limits."""
    with open(path, "rb") as handle:
        specs = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    return specs["settling"]["max"], specs["settling_stretch"]["max"]


def settling(path):
    """Corner, time into the last hold, error against the final value in percent, and the figure of this step.

    The file holds the -FS to +FS step at 0.6 V input common mode, so its figure is settle_up_pct,
    not settle_error_pct, which is the worst of the four steps.
    """
    if os.path.basename(path) != WAVE_NAME:
        raise waves.MeasureError(f"{path}: the step file must be named {WAVE_NAME}")
    table = waves.read_table(path, COLUMNS)

    # Take the final value and this step's figure at 28 ns from the sign-off measurement
    settled = stage_step.figures(os.path.dirname(path))
    final = settled["step_final_v"]

    # Error over the start of the last hold
    time, phase = table["time"], table[waves.PHASE_COLUMN]
    start = waves.crossings(time, phase, float(np.max(phase)) / 2, rising=True)[-1]
    output = table["v(outp)"] - table["v(outn)"]
    inside = (time >= start) & (time <= start + WINDOW)
    error = 100 * np.abs(output[inside] - final) / abs(final)
    corner = os.path.basename(os.path.dirname(os.path.abspath(path)))
    return corner, time[inside] - start, error, settled["settle_up_pct"]


def main(argv):
    if len(argv) < 3 or not argv[-1].endswith(".png"):
        sys.exit("usage: plot_step.py STAGE_STEP_TXT [STAGE_STEP_TXT ...] PNG")
    sources, target = argv[1:-1], argv[-1]
    limit, stretch = limits()

    # Read every corner
    curves = []
    for source in sources:
        print(f"plot_step: reading {source}")
        try:
            curves.append(settling(source))
        except waves.MeasureError as error:
            sys.exit(f"plot_step: {error}")
        corner, _, _, at_delay = curves[-1]
        print(f"plot_step: {corner}, {at_delay:.4g} % at {waves.HOLD_DELAY * 1e9:g} ns")

    # Draw the curves against the limits
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner, into, error, at_delay in curves:
        axes.semilogy(into * 1e9, error, linewidth=1.2, label=f"{corner}, {at_delay:.2g} % at 28 ns")
    axes.axvline(waves.HOLD_DELAY * 1e9, color="0.3", linestyle=":", linewidth=1)
    axes.text(waves.HOLD_DELAY * 1e9 + 0.6, 1.6e-4, "hold sample, 28 ns", fontsize=8, color="0.3")
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label=f"limit, {limit:g} %")
    axes.axhline(stretch, color="tab:red", linestyle=":", linewidth=1, label=f"stretch goal, {stretch:g} %")
    axes.set_xlim(0, WINDOW * 1e9)
    axes.set_ylim(1e-4, 200)
    axes.set_xlabel("time into hold (ns)")
    axes.set_ylabel("error against final value (%)")
    axes.set_title("Full-scale step settling")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    figure.savefig(target)
    print(f"plot_step: wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
