"""Phase margin from loop-gain tables"""
import os
import sys

from measure import waves


def margin(path):
    table = waves.read_table(path, ["frequency", "loop_re", "loop_im"])
    return waves.phase_margin(table["frequency"], table["loop_re"], table["loop_im"])


def figures(folder, names):
    result = {}
    margins = []
    for name in names:
        print(f"loop_gain: reading {name}", file=sys.stderr)
        phase, crossing = margin(os.path.join(folder, name))
        label = os.path.splitext(name)[0]
        result[f"{label}_margin_deg"] = phase
        result[f"{label}_crossover_mhz"] = crossing / 1e6
        margins.append(phase)
    result["phase_margin_deg"] = min(margins)
    return result


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m measure.loop_gain TABLE [TABLE ...]")
    waves.main(lambda folder: figures(folder, sys.argv[1:]))
