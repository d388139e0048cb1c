#!/usr/bin/env python3
"""Plot of the stage transfer run"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import stage_transfer, waves  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_transfer.py STAGE_TRANSFER_TXT PNG")
    source, target = argv[1], argv[2]
    print(f"plot_transfer: reading {source}")
    try:
        table = waves.read_table(source, stage_transfer.COLUMNS)
    except waves.MeasureError as error:
        sys.exit(f"plot_transfer: {error}")

    time = table["time"] * 1e9
    phase = table[waves.PHASE_COLUMN]
    instants = waves.hold_times(table["time"], phase, float(phase.max()), after=stage_transfer.WARM_UP)
    differential_in = table["v(inp)"] - table["v(inn)"]
    differential_out = table["v(outp)"] - table["v(outn)"]
    held = waves.at(table["time"], differential_out, instants)

    # Draw input, output and hold samples
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.plot(time, 2 * differential_in, color="0.6", label="2 x input")
    axes.plot(time, differential_out, color="tab:blue", label="output")
    axes.plot(instants * 1e9, held, "o", color="tab:red", markersize=4, label="hold samples")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential voltage (V)")
    axes.set_title("Stage transfer, tt, OTA core extracted")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_transfer: wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
