#!/usr/bin/env python3
"""Plot of the differential and common-mode loop gains"""
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import waves  # noqa: E402

COLUMNS = ["frequency", "loop_re", "loop_im"]
LOOPS = [("differential", "tab:blue"), ("common mode, hold", "tab:green"), ("common mode, sampling", "tab:purple")]


def loop(path):
    """Frequency, magnitude in dB, phase in deg, phase margin and crossover of one return ratio."""
    table = waves.read_table(path, COLUMNS)
    frequency = table["frequency"]
    try:
        margin, crossover = waves.phase_margin(frequency, table["loop_re"], table["loop_im"])
    except waves.MeasureError as error:
        raise waves.MeasureError(f"{path}: {error}") from None
    gain = table["loop_re"] + 1j * table["loop_im"]

    # Unwrap onto the branch that phase_margin uses, so the margin marker sits on the curve
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(phase), margin, crossover


def main(argv):
    if len(argv) != 5 or not argv[1].endswith(".png"):
        sys.exit("usage: plot_loops.py PNG LOOP_DM_TXT LOOP_CM_HOLD_TXT LOOP_CM_SAMPLE_TXT")
    target, sources = argv[1], argv[2:]
    corner = os.path.basename(os.path.dirname(os.path.abspath(sources[0])))

    # Read the three loops
    loops = []
    for source, (name, _) in zip(sources, LOOPS):
        print(f"plot_loops: reading {source}")
        try:
            loops.append(loop(source))
        except waves.MeasureError as error:
            sys.exit(f"plot_loops: {error}")
        margin, crossover = loops[-1][3:]
        print(f"plot_loops: {name}, crossover {crossover / 1e6:.4g} MHz, phase margin {margin:.4g} deg")

    # Draw magnitude and phase with each crossover marked
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
    for (frequency, magnitude, phase, margin, crossover), (name, colour) in zip(loops, LOOPS):
        label = f"{name}, {crossover / 1e6:.3g} MHz, {margin:.1f} deg"
        magnitude_axes.semilogx(frequency, magnitude, color=colour, linewidth=1.2, label=label)
        magnitude_axes.plot(crossover, 0, "o", color=colour, markersize=4)
        phase_axes.semilogx(frequency, phase, color=colour, linewidth=1.2)
        phase_axes.vlines(crossover, -180, margin - 180, color=colour, linewidth=2.5, alpha=0.6)
        phase_axes.plot(crossover, margin - 180, "o", color=colour, markersize=4)
    magnitude_axes.axhline(0, color="0.3", linewidth=0.8)
    phase_axes.axhline(-180, color="0.3", linewidth=0.8)
    magnitude_axes.set_ylim(-60, 80)
    magnitude_axes.set_ylabel("loop gain (dB)")
    magnitude_axes.set_title(f"Loop gains, {corner}")
    magnitude_axes.legend(loc="lower left", fontsize=8)
    phase_axes.set_ylim(-360, 0)
    phase_axes.set_yticks(range(-360, 1, 45))
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude_axes, phase_axes):
        axes.set_xlim(loops[0][0][0], loops[0][0][-1])
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    figure.savefig(target)
    print(f"plot_loops: wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
