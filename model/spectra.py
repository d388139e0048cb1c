"""Coherent output spectra of the stage from the model, with supply ripple"""
import argparse
import math
import sys

import numpy as np

from model import records, stage

SAMPLE_RATE = 16e6
RECORD = 4096
TONE_BIN = 1021
RIPPLE_FREQUENCY = records.RIPPLE_FREQUENCY
INPUT_PEAK = 0.15
TONE_LEVEL_DBFS = -1.0
CONVERTER_BITS = 7
SEED = 20261225


def record(p, ripple_peak=records.RIPPLE_PEAK, seed=SEED, length=RECORD, tone_bin=TONE_BIN):
    """Hold samples of a coherent tone with supply ripple and sampled noise."""
    instants = np.arange(length) / SAMPLE_RATE
    amplitude = INPUT_PEAK * 10 ** (TONE_LEVEL_DBFS / 20)
    sampled = amplitude * np.sin(2 * math.pi * tone_bin * instants * SAMPLE_RATE / length + 0.3)

    # Take the ripple at each hold instant
    ripple = ripple_peak * np.sin(2 * math.pi * RIPPLE_FREQUENCY * (instants + stage.HOLD_TIME))
    noise = stage.input_noise(p) * np.random.default_rng(seed).standard_normal(length)
    return stage.hold_output(p, sampled, ripple=ripple, noise=noise)


def spectrum(samples):
    """Power in each bin from DC to half the sample rate, one-sided and windowless."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 64 or samples.size % 2:
        raise stage.ModelError(f"a spectrum needs an even record of at least 64 samples, not {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise stage.ModelError("the record holds a sample that is not finite")
    amplitude = np.abs(np.fft.rfft(samples)) / samples.size
    power = amplitude ** 2
    power[1:-1] *= 2
    return power


def figures(power, tone_bin, ripple_bin):
    """SNDR, SFDR, ripple spur and effective bits of a coherent record."""
    if not 0 < tone_bin < power.size - 1 or not 0 < ripple_bin < power.size - 1 or tone_bin == ripple_bin:
        raise stage.ModelError("tone and ripple must fall in distinct bins inside the band")
    signal = power[tone_bin]
    rest = power.copy()
    rest[[0, tone_bin]] = 0
    spur = int(np.argmax(rest))
    sndr = 10 * math.log10(signal / np.sum(rest))
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / rest[spur]),
        "largest_spur_bin": spur,
        "ripple_spur_dbc": 10 * math.log10(power[ripple_bin] / signal),
        "enob": (sndr - 1.76) / 6.02,
    }


def plot(power, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency = np.arange(power.size) * SAMPLE_RATE / (2 * (power.size - 1)) / 1e6
    level = 10 * np.log10(np.maximum(power / power[TONE_BIN], 1e-16))
    figure, axes = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(frequency[1:], level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.set_title(f"Model output at {corner}, {RECORD} hold samples, 20 mV of 1 MHz ripple on VDD", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    print(f"spectra: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=records.RUNS, help="spec folder of a signoff run")
    parser.add_argument("--plot", help="PNG of the typical spectrum")
    arguments = parser.parse_args()
    ripple_bin = round(RIPPLE_FREQUENCY * RECORD / SAMPLE_RATE)
    need = 6.02 * CONVERTER_BITS + 1.76
    try:
        print(f"spectra: tone at bin {TONE_BIN} ({TONE_BIN * SAMPLE_RATE / RECORD / 1e6:.4f} MHz), "
              f"{TONE_LEVEL_DBFS:g} dBFS, ripple at bin {ripple_bin}, {RECORD} samples, no window")
        print(f"| corner | supply coupling (dB), worst stage_ripple run | SNDR (dB) | SFDR (dB) | ripple spur (dBc) "
              f"| ENOB | margin over {CONVERTER_BITS} bits (dB) |")
        print("|---|---|---|---|---|---|---|")
        powers = {}
        for corner in records.CORNERS:
            coupling, where = records.supply_coupling(arguments.runs, corner)
            p = records.corner_parameters(arguments.runs, corner, coupling)
            powers[corner] = spectrum(record(p))
            result = figures(powers[corner], TONE_BIN, ripple_bin)
            print(f"| {corner} | {20 * math.log10(coupling):.1f}, {where} | {result['sndr_db']:.1f} "
                  f"| {result['sfdr_db']:.1f} | {result['ripple_spur_dbc']:.1f} "
                  f"| {result['enob']:.2f} | {result['sndr_db'] - need:.1f} |", flush=True)

        # Plot the typical corner
        if arguments.plot:
            plot(powers["tt"], arguments.plot, "tt")
    except stage.ModelError as error:
        print(f"spectra: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
