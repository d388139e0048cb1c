#!/usr/bin/env python3
"""Plot of the residue transfer run"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import residue_transfer  # noqa: E402

COLOURS = {-1: "tab:blue", 0: "tab:green", 1: "tab:red"}


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_residue.py RESIDUE_TRANSFER_TXT PNG")
    source, target = argv[1], argv[2]
    print(f"plot_residue: reading {source}")
    try:
        _, _, sampled, output, _, codes = residue_transfer.hold_samples(source)
    except residue_transfer.waves.MeasureError as error:
        sys.exit(f"plot_residue: {error}")

    # Draw the ideal sawtooth
    ramp = np.linspace(-0.15, 0.15, 601)
    ideal = 2 * ramp - residue_transfer.ideal_codes(ramp) * residue_transfer.REFERENCE
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.plot(1e3 * ramp, 1e3 * ideal, color="0.6", linewidth=1, label="2 vin - D Vref, ideal thresholds")

    # Draw the hold samples by code
    for code, colour in COLOURS.items():
        chosen = codes == code
        axes.plot(1e3 * sampled[chosen], 1e3 * output[chosen], "o", color=colour, markersize=4,
                  label=f"hold samples, D = {code:+d}")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title("Residue transfer at tt, OTA core extracted")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_residue: wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
