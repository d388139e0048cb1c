"""Integral nonlinearity of the stage from the model"""
import argparse
import sys

import numpy as np

from model import records, stage
from measure import waves

POINTS = 4097
CONVERTER_BITS = 7


def transfer(p, points=POINTS):
    """Settled hold output across the input range, with no noise or ripple."""
    sampled = np.linspace(-waves.OUTPUT_FULL_SCALE / 4, waves.OUTPUT_FULL_SCALE / 4, points)
    return sampled, stage.hold_output(p, sampled)


def integral_nonlinearity(sampled, output, bits=CONVERTER_BITS):
    """Deviation from the line through the end points, in LSB of the converter's output range."""
    sampled, output = np.asarray(sampled, dtype=float), np.asarray(output, dtype=float)
    if sampled.shape != output.shape:
        raise stage.ModelError(f"{sampled.size} inputs against {output.size} outputs")
    if sampled.size < 3 or sampled[-1] == sampled[0]:
        raise stage.ModelError("an INL needs at least three points over a nonzero range")
    line = output[0] + (output[-1] - output[0]) * (sampled - sampled[0]) / (sampled[-1] - sampled[0])
    return (output - line) / (waves.OUTPUT_FULL_SCALE / 2 ** bits)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=records.RUNS, help="spec folder of a signoff run")
    arguments = parser.parse_args()
    try:
        print(f"linearity: {POINTS} input levels across the full scale, end-point line, "
              f"LSB of {CONVERTER_BITS} bits = {1e3 * waves.OUTPUT_FULL_SCALE / 2 ** CONVERTER_BITS:.3f} mV at the output")
        print("| corner | INL (LSB) | at input (mV) | end-point gain error (%) |")
        print("|---|---|---|---|")
        for corner in records.CORNERS:
            p = records.corner_parameters(arguments.runs, corner, 0.0)
            sampled, output = transfer(p)
            inl = integral_nonlinearity(sampled, output)
            worst = int(np.argmax(np.abs(inl)))
            gain = (output[-1] - output[0]) / (sampled[-1] - sampled[0])
            print(f"| {corner} | {inl[worst]:.2e} | {1e3 * sampled[worst]:.1f} "
                  f"| {100 * (gain / waves.CLOSED_LOOP_GAIN - 1):.4f} |", flush=True)
    except stage.ModelError as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
